// fsig netlist commands
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "app/commands.h"
#include "common/output_path.h"
#include "netlist/access.h"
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

struct SetAccessOptions {
    std::string input;
    std::string output;
    std::string policy;
    std::string ext;
    ReadOptions read;
};

struct CheckAccessOptions {
    std::string ext;
    std::vector<std::string> plain;
    std::vector<std::string> rc;
    ReadOptions read;
};

AccessPolicy access_policy(const std::string& name) {
    if (name == "plain")
        return AccessPolicy::plain;
    if (name == "rc")
        return AccessPolicy::rc;
    throw std::runtime_error(fmt::format("access policy {} is neither plain nor rc", name));
}

void run_set_access(const SetAccessOptions& options) {
    AccessPolicy policy = access_policy(options.policy);
    if (policy == AccessPolicy::plain && options.ext.empty())
        throw std::runtime_error("set-access --policy plain needs --ext, the Magic extraction of the cell");
    check_output_path(options.output, {options.input});
    Netlist netlist = read_netlist(options.input, options.read);
    DiffusionNets contacts;
    if (!options.ext.empty())
        contacts = read_ext_contacts(options.ext);

    // Set the terminals, check them as the netlist check will, then write
    int zeroed = set_access(netlist, policy, options.ext.empty() ? nullptr : &contacts);
    int judged = check_access(netlist, policy, options.ext.empty() ? nullptr : &contacts);
    std::string note = fmt::format("* access resistance: fsig set-access --policy {}{} from {}", options.policy,
                                   options.ext.empty() ? "" : " --ext " + options.ext, options.input);
    netlist.entries.insert(netlist.entries.begin() + (netlist.entries.empty() ? 0 : 1),
                           Netlist::Entry{Netlist::EntryKind::text, note, 0});
    write_netlist_file(netlist, options.output);
    std::cout << fmt::format("set-access: {}: {} of {} drain and source terminals at nrd or nrs 0 ({} policy)\n",
                             options.output, zeroed, judged, options.policy);
}

// Check every netlist before failing, so one run names all the bad ones
void run_check_access(const CheckAccessOptions& options) {
    if (options.plain.empty() && options.rc.empty())
        throw std::runtime_error("check-access needs a --plain or an --rc netlist");
    if (!options.plain.empty() && options.ext.empty())
        throw std::runtime_error("check-access --plain needs --ext, the Magic extraction of the cell");
    DiffusionNets contacts;
    if (!options.ext.empty())
        contacts = read_ext_contacts(options.ext);
    std::size_t failures = 0;
    auto check = [&](const std::string& path, AccessPolicy policy, const char* name) {
        try {
            int judged = check_access(read_netlist(path, options.read), policy,
                                      options.ext.empty() ? nullptr : &contacts);
            std::cout << fmt::format("check-access: {}: {} drain and source terminals follow the {} rule\n", path,
                                     judged, name);
        } catch (const std::runtime_error& error) {
            std::cout << fmt::format("check-access: {}: FAILED\n", path);
            std::cerr << "check-access: " << error.what() << "\n";
            ++failures;
        }
    };
    for (const std::string& path : options.plain)
        check(path, AccessPolicy::plain, "plain");
    for (const std::string& path : options.rc)
        check(path, AccessPolicy::rc, "RC");
    if (failures > 0)
        throw std::runtime_error(fmt::format("{} of {} netlists fail the access resistance check", failures,
                                             options.plain.size() + options.rc.size()));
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

    auto set = std::make_shared<SetAccessOptions>();
    CLI::App* set_command = app.add_subcommand(
        "set-access", "give each transistor terminal its access resistance once: nrd and nrs by the policy");
    set_command->add_option("input", set->input, "netlist written by flow/extract.tcl")->required();
    set_command->add_option("-o,--output", set->output, "netlist to write")->required();
    set_command->add_option("--policy", set->policy, "plain (defaults on contacted terminals, 0 on the others) or "
                                                     "rc (0 on every terminal, whose network is extracted)")
        ->required();
    set_command->add_option("--ext", set->ext, "Magic .ext file of the same run, which tells the contacted nets");
    add_pattern_options(set_command, set->read);
    set_command->callback([set] { run_set_access(*set); });

    auto access = std::make_shared<CheckAccessOptions>();
    CLI::App* access_command = app.add_subcommand(
        "check-access", "check that every transistor terminal carries its access resistance exactly once");
    access_command->add_option("--ext", access->ext, "Magic .ext file of the cell, needed by --plain");
    access_command->add_option("--plain", access->plain, "plain netlist");
    access_command->add_option("--rc", access->rc, "coupled, grounded or reduced netlist");
    add_pattern_options(access_command, access->read);
    access_command->callback([access] { run_check_access(*access); });
}

}  // namespace fsig
