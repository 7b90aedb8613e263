// fsig netlist commands
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "app/commands.h"
#include "netlist/checks.h"
#include "netlist/netlist.h"

namespace fsig {

namespace {

struct PortCheckOptions {
    std::string cdl;
    std::string cell;
    std::vector<std::string> netlists;
    ReadOptions read;
};

struct PlainCheckOptions {
    std::string coupled;
    std::string plain;
    ReadOptions read;
};

// Check every netlist before failing, so one run names all the bad ones
void run_port_check(const PortCheckOptions& options) {
    std::vector<std::string> ports = read_cdl_ports(options.cdl, options.cell);
    std::size_t failures = 0;
    for (const std::string& path : options.netlists) {
        try {
            check_ports(read_netlist(path, options.read), options.cell, ports);
            std::cout << fmt::format("check-ports: {}: {} ports in CDL order\n", path, ports.size());
        } catch (const std::runtime_error& error) {
            std::cout << fmt::format("check-ports: {}: FAILED\n", path);
            std::cerr << "check-ports: " << error.what() << "\n";
            ++failures;
        }
    }
    if (failures > 0)
        throw std::runtime_error(
            fmt::format("{} of {} netlists fail the port check of {}", failures, options.netlists.size(), options.cell));
}

void run_plain_check(const PlainCheckOptions& options) {
    Netlist coupled = read_netlist(options.coupled, options.read);
    Netlist plain = read_netlist(options.plain, options.read);
    check_plain(coupled, plain);
    std::cout << fmt::format("check-plain: {}: {} devices match {}\n", options.plain, plain.devices.size(),
                             options.coupled);
}

}  // namespace

void add_pattern_options(CLI::App* command, ReadOptions& read) {
    command->add_option("--resistors", read.resistor_pattern, "name pattern of parasitic resistors")
        ->capture_default_str();
    command->add_option("--capacitors", read.capacitor_pattern, "name pattern of parasitic capacitors")
        ->capture_default_str();
}

void add_netlist_commands(CLI::App& app) {
    auto ports = std::make_shared<PortCheckOptions>();
    CLI::App* ports_command =
        app.add_subcommand("check-ports", "check the subcircuit name and port order against the kit CDL");
    ports_command->add_option("--cdl", ports->cdl, "kit CDL")->required();
    ports_command->add_option("--cell", ports->cell, "cell name")->required();
    ports_command->add_option("netlists", ports->netlists, "extracted netlists")->required();
    add_pattern_options(ports_command, ports->read);
    ports_command->callback([ports] { run_port_check(*ports); });

    auto plain = std::make_shared<PlainCheckOptions>();
    CLI::App* plain_command =
        app.add_subcommand("check-plain", "check that a plain netlist has the devices of its coupled twin");
    plain_command->add_option("--coupled", plain->coupled, "coupled netlist")->required();
    plain_command->add_option("--plain", plain->plain, "plain netlist")->required();
    add_pattern_options(plain_command, plain->read);
    plain_command->callback([plain] { run_plain_check(*plain); });
}

}  // namespace fsig
