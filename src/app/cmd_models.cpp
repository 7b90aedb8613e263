// fsig models command
#include <iostream>
#include <memory>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "app/commands.h"
#include "char/model_subset.h"
#include "netlist/netlist.h"

namespace fsig {

namespace {

struct ModelsOptions {
    std::string models;
    std::vector<std::string> sections;
    std::vector<std::string> netlists;
    std::string output;
    ReadOptions read;
};

std::string listed(const std::vector<std::string>& names) {
    return names.empty() ? "none" : fmt::format("{}", fmt::join(names, " "));
}

void run_models(const ModelsOptions& options) {
    // Refuse a model that the subset would not hold, then collect the devices of every netlist
    std::vector<Netlist> netlists;
    for (const std::string& path : options.netlists) {
        check_model_cards(path);
        netlists.push_back(read_netlist(path, options.read));
    }
    const std::vector<std::string> devices = used_subcircuits(netlists);
    const char* verb = netlists.size() == 1 ? "netlist uses" : "netlists use";
    std::cout << fmt::format("models: {} {} {}\n", netlists.size(), verb, listed(devices));

    // Write the subset and account for every include of each section
    const SubsetSummary summary =
        write_model_subset(options.models, options.sections, devices, options.output, options.netlists, netlists);
    for (const SubsetSection& section : summary.sections) {
        std::cout << fmt::format("models: {}: copied {}\n", section.name, listed(section.copied));
        std::cout << fmt::format("models: {}: pruned {}\n", section.name, listed(section.pruned));
        std::cout << fmt::format("models: {}: dropped {}\n", section.name, listed(section.dropped));
    }
    std::cout << fmt::format("models: {}: {} subcircuits ({}) in {} sections\n", summary.library.string(),
                             summary.subcircuits.size(), listed(summary.subcircuits), summary.sections.size());
}

}  // namespace

void add_models_command(CLI::App& app) {
    auto options = std::make_shared<ModelsOptions>();
    CLI::App* command =
        app.add_subcommand("models", "write the sections of the kit's model library that the netlists need");
    command->add_option("--models", options->models, "kit model library")->required();
    command->add_option("--section", options->sections, "library section, repeated for more")->required();
    command->add_option("--netlist", options->netlists, "cell netlist, repeated for more")->required();
    command->add_option("-o,--output", options->output, "output folder")->required();
    add_pattern_options(command, options->read);
    command->callback([options] { run_models(*options); });
}

}  // namespace fsig
