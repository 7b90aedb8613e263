// fsig policy commands
#include <iostream>
#include <memory>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "app/commands.h"
#include "common/output_path.h"
#include "netlist/netlist.h"
#include "policy/admittance.h"
#include "policy/ground.h"
#include "policy/reduce.h"

namespace fsig {

namespace {

struct PolicyOptions {
    std::string input;
    std::string output;
    NetworkOptions network;
    ReadOptions read;
    double tau = default_tau;
};

struct CheckOptions {
    std::string original;
    std::string reduced;
    std::string reference;
    ReadOptions read;
};

void add_common_options(CLI::App* command, PolicyOptions& options) {
    command->add_option("input", options.input, "coupled netlist")->required();
    command->add_option("-o,--output", options.output, "netlist to write")->required();
    command->add_option("--reference", options.network.reference,
                        "substrate net with all its distributed nodes (VNB in sky130 cells)")
        ->required();
    command->add_option("--keep", options.network.keep, "node kept as if it were a device terminal");
    add_pattern_options(command, options.read);
}

void run_ground(const PolicyOptions& options) {
    check_output_path(options.output, {options.input});
    Netlist input = read_netlist(options.input, options.read);
    check_substrate(input, options.network.reference);
    GroundResult result = ground_network(input, options.network);
    for (const std::string& line : result.log)
        std::cout << "ground: " << line << "\n";

    std::string note = fmt::format("grounded, written by fsig ground --reference {} from {}",
                                   options.network.reference, options.input);
    write_netlist_file(write_network(input, result.network, true, note), options.output);
    std::cout << fmt::format("ground: wrote {}\n", options.output);
}

void run_reduce(const PolicyOptions& options) {
    check_output_path(options.output, {options.input});
    Netlist input = read_netlist(options.input, options.read);
    check_substrate(input, options.network.reference);
    ReduceResult result = reduce_network(input, options.network, options.tau);
    for (const std::string& line : result.log)
        std::cout << "reduce: " << line << "\n";

    std::string note = fmt::format("reduced, written by fsig reduce --reference {} --tau {} from {}",
                                   options.network.reference, options.tau, options.input);
    write_netlist_file(write_network(input, result.network, false, note), options.output);
    std::cout << fmt::format("reduce: eliminated {} of {} nodes ({} fast nodes kept by the neighbour limit), "
                             "wrote {}\n",
                             result.eliminated, result.network.size(), result.kept_fast, options.output);
}

void run_check(const CheckOptions& options) {
    if (same_file(options.original, options.reduced))
        throw std::runtime_error(fmt::format("--original {} and --reduced {} are the same file, and a netlist "
                                             "compared with itself checks nothing; give the netlist written by "
                                             "fsig reduce as --reduced",
                                             options.original, options.reduced));
    Netlist original = read_netlist(options.original, options.read);
    Netlist reduced = read_netlist(options.reduced, options.read);
    check_substrate(original, options.reference);
    check_substrate(reduced, options.reference);
    ReductionCheck check = check_reduction(original, reduced, options.reference);
    std::cout << fmt::format("check-reduction: {}: {} nodes before, {} after, {} ports, {} entries judged at DC "
                             "and 10 frequencies to 35 GHz\n",
                             options.reduced, check.nodes_before, check.nodes_after, check.ports, check.entries);
    std::cout << fmt::format("check-reduction: worst error {:.4f}% at {} (bound {}%): {}\n", check.worst * 100.0,
                             check.worst_where, reduction_bound * 100.0, check.passed() ? "PASS" : "FAIL");
    if (!check.passed())
        throw std::runtime_error(fmt::format("{} misses the reduction bound: {:.4f}% at {}", options.reduced,
                                             check.worst * 100.0, check.worst_where));
}

}  // namespace

void add_policy_commands(CLI::App& app) {
    auto ground = std::make_shared<PolicyOptions>();
    CLI::App* ground_command = app.add_subcommand(
        "ground", "eliminate floating conductors and ground inter-net coupling at both ends");
    add_common_options(ground_command, *ground);
    ground_command->callback([ground] { run_ground(*ground); });

    auto reduce = std::make_shared<PolicyOptions>();
    CLI::App* reduce_command = app.add_subcommand("reduce", "eliminate fast internal RC nodes by TICER");
    add_common_options(reduce_command, *reduce);
    reduce_command->add_option("--tau", reduce->tau, "time constant below which a node goes (s)")
        ->capture_default_str();
    reduce_command->callback([reduce] { run_reduce(*reduce); });

    auto check = std::make_shared<CheckOptions>();
    CLI::App* check_command =
        app.add_subcommand("check-reduction", "compare the port admittance of a reduced netlist with its original");
    check_command->add_option("--original", check->original, "netlist that was reduced")->required();
    check_command->add_option("--reduced", check->reduced, "reduced netlist")->required();
    check_command->add_option("--reference", check->reference, "substrate net")->required();
    add_pattern_options(check_command, check->read);
    check_command->callback([check] { run_check(*check); });
}

}  // namespace fsig
