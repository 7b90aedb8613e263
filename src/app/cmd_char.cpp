// fsig char and grid commands
#include <fmt/format.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <toml++/toml.hpp>

#include "app/commands.h"
#include "char/cellchar.h"
#include "char/grid.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "run/cache.h"
#include "run/pool.h"
#include "run/text_file.h"

namespace fsig {

namespace fs = std::filesystem;

namespace {

struct CharOptions {
    std::string cell;
    std::string kit_lib;
    std::string header_lib;
    std::string netlist;
    std::string corner;
    std::string section;
    double vdd = 0.0;
    double temp = 0.0;
    std::string models;
    std::string policy;
    std::string grid;
    std::string decks = "decks";
    std::string run_root = "build/run";
    std::string cache = "build/cache";
    std::string library_name;
    std::string output;
    double settle_ohms = 25e3;
};

void add_setup_options(CLI::App* command, CharOptions& options) {
    command->add_option("--cell", options.cell, "cell name as in the kit")->required();
    command->add_option("--kit-lib", options.kit_lib, "the kit's Liberty of the cell's library and corner")->required();
    command->add_option("--header-lib", options.header_lib, "the hd Liberty of the corner, for the header")->required();
    command->add_option("--netlist", options.netlist, "the policy's netlist of the cell")->required();
    command->add_option("--corner", options.corner, "corner name")->required();
    command->add_option("--section", options.section, "model section, e.g. tt")->required();
    command->add_option("--vdd", options.vdd, "supply in volts")->required();
    command->add_option("--temp", options.temp, "temperature in C")->required();
    command->add_option("--models", options.models, "the kit's combined model library")->required();
    command->add_option("--policy", options.policy, "netlist policy")->required();
    command->add_option("--grid", options.grid, "refined axes of the cell (TOML)");
    command->add_option("--decks", options.decks, "deck template folder");
    command->add_option("--run-root", options.run_root, "run folders of the workers");
    command->add_option("--cache", options.cache, "result cache folder");
    command->add_option("--settle-ohms", options.settle_ohms, "drive resistance guess for stop times");
}

CharSetup make_setup(const CharOptions& options) {
    CharSetup setup;
    const LibertyFile kit = read_liberty(options.kit_lib);
    setup.interface = read_cell_interface(kit, options.cell);
    setup.header = read_header_file(options.header_lib);
    load_netlist(setup, options.netlist);
    setup.models = fs::absolute(options.models).string();
    setup.section = options.section;
    setup.vdd = options.vdd;
    setup.temp = options.temp;
    setup.settle_ohms = options.settle_ohms;
    setup.title = fmt::format("{} at {} in the {} policy", options.cell, options.corner, options.policy);
    setup.job_name = fmt::format("{}.{}.{}", options.cell, options.corner, options.policy);
    setup.ngspice_version = ngspice_version();
    setup.model_fingerprint = folder_fingerprint(fs::path(setup.models).parent_path());
    setup.deck_template = read_text_file((fs::path(options.decks) / "comb.sp").string());
    setup.state_template = read_text_file((fs::path(options.decks) / "comb_state.sp").string());

    // Check the supply against the corner's header
    if (std::fabs(setup.header.nominal_voltage() - options.vdd) > 1e-9)
        throw std::runtime_error(fmt::format("--vdd {} differs from the header's nom_voltage {}", options.vdd,
                                             setup.header.nominal_voltage()));
    return setup;
}

std::vector<double> toml_axis(const toml::table& table, const std::string& key, const std::string& path) {
    const auto* array = table[key].as_array();
    if (!array || array->empty()) throw std::runtime_error(path + ": '" + key + "' is missing or empty");
    std::vector<double> values;
    for (const auto& item : *array) {
        const auto value = item.value<double>();
        if (!value) throw std::runtime_error(path + ": '" + key + "' holds a value that is not a number");
        values.push_back(*value);
    }
    for (std::size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1])) throw std::runtime_error(path + ": '" + key + "' must rise strictly");
    return values;
}

Axes read_grid(const std::string& path, const std::string& cell) {
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ": " + std::string(error.description()));
    }
    if (table["cell"].value_or(std::string()) != cell)
        throw std::runtime_error(path + " is not the grid of " + cell);
    return {toml_axis(table, "slew", path), toml_axis(table, "load", path)};
}

std::string axis_text(const std::vector<double>& axis) {
    std::string text;
    for (double value : axis) text += (text.empty() ? "" : ", ") + fmt::format("{:.7g}", value);
    return "[" + text + "]";
}

}  // namespace

void add_char_commands(CLI::App& app) {
    auto options = std::make_shared<CharOptions>();

    // Characterise one cell, corner and policy
    CLI::App* character = app.add_subcommand("char", "characterise one cell at one corner in one policy");
    add_setup_options(character, *options);
    character->add_option("--library-name", options->library_name, "library name of the written file")->required();
    character->add_option("-o,--output", options->output, "Liberty file to write")->required();
    character->callback([options] {
        const CharSetup setup = make_setup(*options);
        const Axes axes = options->grid.empty() ? kit_axes(setup.interface) : read_grid(options->grid, options->cell);
        std::cout << fmt::format("char: {} on a {} x {} grid", setup.title, axes.slew.size(), axes.load.size())
                  << std::endl;
        const DeckPool pool(fs::path(options->run_root) / setup.job_name, options->cache, default_workers());
        const Cell cell = characterise(setup, axes, pool);
        write_library(options->output, options->library_name, setup.header, {cell},
                      fmt::format("Generated by fsig char of fringe-sigma: {}", setup.title));
        std::cout << "char: wrote " << options->output << std::endl;
    });

    // Refine the grid of one cell
    auto grid_output = std::make_shared<std::string>();
    auto command_line = std::make_shared<std::string>();
    CLI::App* grid = app.add_subcommand("grid", "refine the axes of one cell by midpoint probes");
    add_setup_options(grid, *options);
    grid->add_option("-o,--output", *grid_output, "grid TOML file to write")->required();
    grid->add_option("--command", *command_line, "the command that made the file, for its header");
    grid->callback([options, grid_output, command_line] {
        const CharSetup setup = make_setup(*options);
        const Axes start = options->grid.empty() ? kit_axes(setup.interface) : read_grid(options->grid, options->cell);
        const DeckPool pool(fs::path(options->run_root) / (setup.job_name + ".grid"), options->cache,
                            default_workers());
        const GridOutcome outcome = refine_grid(setup, start, pool, GridBound{});
        for (const auto& line : outcome.log) std::cout << "grid: " << line << std::endl;

        std::ostringstream text;
        text << "# Refined axes of " << options->cell << ", generated by fsig grid";
        if (!command_line->empty()) text << " through `" << *command_line << "`";
        text << "\n# Do not edit. Every other step reads these axes.\n";
        text << fmt::format("# Refined at {} in the {} policy in {} passes; worst probe of the last pass: {:.2f} of "
                            "the bound at {}\n",
                            options->corner, options->policy, outcome.passes, outcome.worst.ratio, outcome.worst.table);
        text << "cell = \"" << options->cell << "\"\n";
        text << "slew = " << axis_text(outcome.axes.slew) << "   # ns\n";
        text << "load = " << axis_text(outcome.axes.load) << "   # pF\n";

        const fs::path target(*grid_output);
        if (target.has_parent_path()) fs::create_directories(target.parent_path());
        const fs::path temporary = target.string() + ".tmp";
        {
            std::ofstream out(temporary);
            out << text.str();
            if (!out) throw std::runtime_error("cannot write " + temporary.string());
        }
        fs::rename(temporary, target);
        std::cout << "grid: wrote " << target.string() << std::endl;
    });
}

}  // namespace fsig
