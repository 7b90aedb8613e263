// fsig char and grid commands
#include <fmt/format.h>
#include <unistd.h>

#include <filesystem>
#include <future>
#include <iostream>
#include <memory>
#include <stdexcept>

#include "app/commands.h"
#include "char/cellchar.h"
#include "char/corner.h"
#include "char/grid.h"
#include "char/montecarlo.h"
#include "common/output_path.h"
#include "common/text_file.h"
#include "liberty/model_reader.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "run/cache.h"
#include "run/interrupt.h"
#include "run/pool.h"

namespace fsig {

namespace fs = std::filesystem;

namespace {

// Options that char and grid share
struct CommonOptions {
    std::string cell;
    std::string cells = "cells.toml";
    std::string models;
    std::string grid;
    bool kit_axes = false;
    std::string decks;
    std::string run_root = "build/run";
    std::string cache = "build/cache";
    std::string output;
};

struct CharOptions : CommonOptions {
    std::string kit_lib;
    std::string header_lib;
    std::string netlist;
    std::string corner;
    std::string policy;
    std::string library_name;
};

struct MonteCarloOptions : CharOptions {
    std::string nominal;
    std::string deck_folder;
    std::string moments;
};

struct GridOptions : CommonOptions {
    std::string kit_lib;        // may hold {corner}
    std::string header_lib;     // may hold {corner}
    std::string netlist;        // may hold {policy}
    std::vector<std::string> corners;
    std::vector<std::string> policies;
    std::string command_line;
};

// Deck templates are installed beside the executable by the build
std::string default_deck_folder() {
    std::error_code error;
    const fs::path executable = fs::read_symlink("/proc/self/exe", error);
    if (error) return "decks";
    return (executable.parent_path() / "decks").string();
}

void add_common_options(CLI::App* command, CommonOptions& options) {
    command->add_option("--cell", options.cell, "cell name as in the kit")->required();
    command->add_option("--cells", options.cells, "the twin table, whose [[corner]] entries give section, supply "
                                                  "and temperature")
        ->capture_default_str();
    command->add_option("--models", options.models, "the kit's combined model library")->required();
    auto* grid = command->add_option("--grid", options.grid, "refined axes of the cell (TOML, from make grid)");
    auto* kit = command->add_flag("--kit-axes", options.kit_axes,
                                  "start from the kit's own index axes instead of a grid file");
    grid->excludes(kit);
    options.decks = default_deck_folder();
    command->add_option("--decks", options.decks, "deck template folder")->capture_default_str();
    command->add_option("--run-root", options.run_root, "run folders of the workers")->capture_default_str();
    command->add_option("--cache", options.cache, "result cache folder")->capture_default_str();
}

std::string expand(std::string pattern, const std::string& field, const std::string& value) {
    for (std::size_t at = pattern.find(field); at != std::string::npos; at = pattern.find(field, at + value.size()))
        pattern.replace(at, field.size(), value);
    return pattern;
}

// One corner and policy of one cell
struct SetupPaths {
    std::string kit_lib;
    std::string header_lib;
    std::string netlist;
    std::string corner;
    std::string policy;
};

std::vector<std::string> deck_files(const CommonOptions& options) {
    return {(fs::path(options.decks) / "comb.sp").string(), (fs::path(options.decks) / "comb_state.sp").string(),
            (fs::path(options.decks) / "drive_state.sp").string()};
}

CharSetup make_setup(const CommonOptions& options, const SetupPaths& paths) {
    const Corner corner = read_corner(options.cells, paths.corner);
    CharSetup setup;
    setup.interface = read_cell_interface(read_liberty(paths.kit_lib), options.cell);
    setup.header = read_header_file(paths.header_lib);
    check_header_corner(setup.header, corner);
    load_netlist(setup, paths.netlist);
    if (setup.policy != paths.policy)
        throw std::runtime_error(fmt::format("{} is a {} netlist by its first line, not {} as --policy gives",
                                             paths.netlist, setup.policy, paths.policy));
    setup.models = fs::absolute(options.models).string();
    setup.section = corner.section;
    setup.vdd = corner.vdd;
    setup.temp = corner.temp;
    setup.title = fmt::format("{} at {} in the {} policy", options.cell, corner.name, paths.policy);
    setup.job_name = fmt::format("{}.{}.{}", options.cell, corner.name, paths.policy);
    setup.ngspice_version = simulator_identity();
    setup.model_fingerprint = folder_fingerprint(fs::path(setup.models).parent_path());
    const auto decks = deck_files(options);
    setup.deck_template = read_text_file(decks[0]);
    setup.state_template = read_text_file(decks[1]);
    setup.drive_template = read_text_file(decks[2]);
    return setup;
}

// Refuse to guess the axes when no grid file is given
void require_axes_choice(const CommonOptions& options) {
    if (!options.kit_axes && options.grid.empty())
        throw std::runtime_error("give the cell's axes with --grid grids/LIB/CELL.toml, or --kit-axes to start from "
                                 "the kit's own index on purpose");
}

// Axes of the corner from the grid file, or the kit's of that corner when asked for on purpose
Axes start_axes(const CommonOptions& options, const CellInterface& cell, const std::string& corner) {
    require_axes_choice(options);
    if (options.kit_axes) return kit_axes(cell);
    return read_grid_file(options.grid, options.cell, corner, GridBound{}.max_points);
}

// Every file that a command reads, which its output must not be
std::vector<std::string> input_files(const CommonOptions& options, const std::vector<SetupPaths>& setups) {
    std::vector<std::string> inputs = deck_files(options);
    inputs.push_back(options.cells);
    if (!options.grid.empty()) inputs.push_back(options.grid);
    for (const auto& paths : setups) {
        inputs.push_back(paths.kit_lib);
        inputs.push_back(paths.header_lib);
        inputs.push_back(paths.netlist);
    }
    inputs.push_back(options.models);
    return inputs;
}

// Every path that fsig mc reads or writes, which its deck folder must keep apart from. The folder of the
// model library is among them, because its whole content is hashed into every cache key.
std::vector<RolePath> montecarlo_paths(const MonteCarloOptions& options) {
    return {{"the netlist", options.netlist},
            {"the nominal library", options.nominal},
            {"the kit Liberty", options.kit_lib},
            {"the header Liberty", options.header_lib},
            {"the twin table", options.cells},
            {"the grid file", options.grid},
            {"the model library", options.models},
            {"the folder of the model library", fs::absolute(options.models).parent_path().string()},
            {"the deck template folder", options.decks},
            {"the cache", options.cache},
            {"the run root", options.run_root},
            {"the output", options.output},
            {"the moments file", options.moments}};
}

void print_drive(const CharSetup& setup) {
    std::cout << fmt::format("drive: {} drives {:.3g} kohm", setup.title, setup.drive_ohms / 1e3) << std::endl;
}

void run_char(const CharOptions& options) {
    watch_stop_signals();
    require_axes_choice(options);
    check_policy_name(options.policy);
    const SetupPaths paths{options.kit_lib, options.header_lib, options.netlist, options.corner, options.policy};
    check_output_path(options.output, input_files(options, {paths}));
    check_output_writable(options.output);

    // Name what a stop leaves undone at each step, and write the library only once every deck has finished
    std::string undone = "no deck was started";
    try {
        CharSetup setup = make_setup(options, paths);
        const Axes axes = start_axes(options, setup.interface, options.corner);
        std::cout << fmt::format("char: {} on a {} x {} grid", setup.title, axes.slew.size(), axes.load.size())
                  << std::endl;

        // Measure the drive that sets every hold time
        const DeckPool pool(fs::path(options.run_root) / setup.job_name, options.cache, default_workers(),
                            fs::path(setup.models).parent_path());
        undone = "not started: " + setup.job_name + ", the grid deck that follows the drive";
        measure_drives({&setup}, axes, pool);
        undone.clear();
        print_drive(setup);

        const Cell cell = characterise(setup, axes, pool);
        check_stop({"every deck had finished"});
        write_library(options.output, options.library_name, setup.header, {cell},
                      fmt::format("Generated by fsig char of fringe-sigma: {}", setup.title));
    } catch (Interrupted& stop) {
        if (!undone.empty()) stop.add(undone);
        stop.add("no library was written to " + options.output);
        throw;
    }
    std::cout << "char: wrote " << options.output << std::endl;
}

// The cell of a nominal library that fsig char wrote for the same cell, corner and policy
Cell read_nominal_cell(const std::string& path, const CharSetup& setup) {
    const std::string text = read_text_file(path);
    const std::string stamp = "/* Generated by fsig char of fringe-sigma: " + setup.title + " */";
    if (text.compare(0, stamp.size(), stamp) != 0)
        throw std::runtime_error(path + " does not begin with `" + stamp + "`, so it is not the nominal library of " +
                                 setup.title);
    for (const Cell& cell : read_cells(parse_liberty(text, path)))
        if (cell.name == setup.interface.name) return cell;
    throw std::runtime_error(path + " holds no cell " + setup.interface.name);
}

void write_moments(const std::string& path, const std::string& cell, const std::vector<SigmaEntry>& entries) {
    std::string text = "cell,related_pin,timing_sense,when,table,slew_ns,load_pf,samples,nominal_ns,mean_ns,"
                       "deviation_ns,skewness,early_ns,late_ns\n";
    for (const SigmaEntry& entry : entries)
        text += fmt::format("{},{},{},{},{},{},{},{},{:.9g},{:.9g},{:.9g},{:.6g},{:.9g},{:.9g}\n", cell,
                            entry.related_pin, entry.timing_sense, entry.when, entry.kind, entry.slew, entry.load,
                            entry.moments.count, entry.nominal, entry.moments.mean, entry.moments.deviation,
                            entry.moments.skewness, entry.sigma.early, entry.sigma.late);
    replace_text_file(path, text);
}

void run_montecarlo_command(const MonteCarloOptions& options) {
    watch_stop_signals();
    require_axes_choice(options);
    check_policy_name(options.policy);
    const SetupPaths paths{options.kit_lib, options.header_lib, options.netlist, options.corner, options.policy};
    std::vector<std::string> inputs = input_files(options, {paths});
    inputs.push_back(options.nominal);

    // Check every output before the first deck runs
    std::vector<std::string> outputs{options.output};
    if (!options.moments.empty()) outputs.push_back(options.moments);
    for (const auto& output : outputs) check_output_path(output, inputs);
    check_outputs_differ(outputs);
    for (const auto& output : outputs) check_output_writable(output);
    check_deck_folder(options.deck_folder, montecarlo_paths(options));
    const MonteCarloPlan plan = read_montecarlo_plan(options.cells);

    std::string undone = "no deck was started";
    try {
        // Draw on the corner's mismatch section, after measuring the drive on the nominal one
        CharSetup setup = make_setup(options, paths);
        const Axes axes = start_axes(options, setup.interface, options.corner);
        const Corner corner = read_corner(options.cells, options.corner);
        const Cell nominal = read_nominal_cell(options.nominal, setup);
        const DeckPool pool(fs::path(options.run_root) / (setup.job_name + ".mc"), options.cache, default_workers(),
                            fs::path(setup.models).parent_path());
        undone = "not started: the " + std::to_string(plan.samples) + " sample decks that follow the drive";
        measure_drives({&setup}, axes, pool);
        print_drive(setup);
        setup.section = corner.mismatch;
        const Axes grid = sigma_axes(axes);
        std::cout << fmt::format("mc: {} on the {} section, {} samples from seed {} on a {} x {} sigma grid",
                                 setup.title, setup.section, plan.samples, plan.seed, grid.slew.size(),
                                 grid.load.size()) << std::endl;
        undone.clear();
        const MonteCarloResult result = run_montecarlo(setup, axes, nominal, plan, options.deck_folder, pool);
        check_stop({"every deck had finished"});

        // Write the cell with its sigma tables
        write_library(options.output, options.library_name, setup.header, {result.cell},
                      fmt::format("Generated by fsig mc of fringe-sigma: {}, {} samples from seed {} on the {} "
                                  "section", setup.title, plan.samples, plan.seed, setup.section));
        if (!options.moments.empty()) write_moments(options.moments, setup.interface.name, result.entries);
    } catch (Interrupted& stop) {
        if (!undone.empty()) stop.add(undone);
        stop.add("no library was written to " + options.output);
        throw;
    }
    std::cout << "mc: wrote " << options.output << std::endl;
}

void run_grid(const GridOptions& options) {
    watch_stop_signals();
    for (const auto& policy : options.policies) check_policy_name(policy);
    std::vector<SetupPaths> every;
    for (const auto& corner : options.corners)
        for (const auto& policy : options.policies)
            every.push_back({expand(options.kit_lib, "{corner}", corner), expand(options.header_lib, "{corner}", corner),
                             expand(options.netlist, "{policy}", policy), corner, policy});
    require_axes_choice(options);
    check_output_path(options.output, input_files(options, every));

    // Refine each corner from its own kit axes against every policy at once
    std::vector<CharSetup> setups;
    try {
        for (const auto& paths : every) setups.push_back(make_setup(options, paths));
    } catch (Interrupted& stop) {
        stop.add("no deck was started");
        stop.add("no grid file was written to " + options.output);
        throw;
    }
    auto join = [](const std::vector<std::string>& names) {
        std::string text;
        for (std::size_t k = 0; k < names.size(); ++k)
            text += (k == 0 ? "" : k + 1 == names.size() ? " and " : ", ") + names[k];
        return text;
    };
    std::string header = "Refined axes of " + options.cell + ", generated by fsig grid";
    if (!options.command_line.empty()) header += " through `" + options.command_line + "`";
    std::vector<std::string> comments{
        header, "Do not edit. Every other step reads these axes.",
        fmt::format("Each corner starts from the kit's axes of that corner and is refined in the {} {}",
                    join(options.policies), options.policies.size() == 1 ? "policy" : "policies")};

    // Run the corners side by side, each on a pool and run folders of its own
    struct CornerRun {
        std::string corner;
        std::vector<CharSetup*> setups;
        Axes start;
    };
    std::vector<CornerRun> runs;
    for (std::size_t first = 0; first < setups.size(); first += options.policies.size()) {
        CornerRun run{every[first].corner, {}, {}};
        for (std::size_t k = first; k < first + options.policies.size(); ++k) run.setups.push_back(&setups[k]);
        run.start = start_axes(options, setups[first].interface, run.corner);
        runs.push_back(run);
    }
    std::vector<std::future<GridOutcome>> outcomes;
    for (const CornerRun& run : runs)
        outcomes.push_back(std::async(std::launch::async, [&options, &run] {
            const DeckPool pool(fs::path(options.run_root) / (options.cell + ".grid") / run.corner, options.cache,
                                default_workers(), fs::path(run.setups.front()->models).parent_path());

            // Measure each drive at the largest load, which refinement never moves
            measure_drives(run.setups, run.start, pool);
            const std::vector<const CharSetup*> pointers(run.setups.begin(), run.setups.end());
            return refine_grid(pointers, run.start, pool, GridBound{});
        }));

    // Collect every corner before a failure is thrown, so that no run is left behind
    std::vector<CornerAxes> corners;
    std::vector<std::string> failures;
    std::vector<std::string> stopped;
    for (std::size_t k = 0; k < runs.size(); ++k) {
        try {
            const GridOutcome outcome = outcomes[k].get();
            for (const CharSetup* setup : runs[k].setups) print_drive(*setup);
            for (const auto& line : outcome.log) std::cout << "grid: " << runs[k].corner << ": " << line << std::endl;
            corners.push_back({runs[k].corner, outcome.axes});
            comments.push_back(fmt::format("{}: {} passes, worst probe of the last pass {:.2f} of the bound at {}, {}",
                                           runs[k].corner, outcome.passes, outcome.worst.ratio, outcome.worst.setup,
                                           outcome.worst.table));
        } catch (const Interrupted& stop) {
            for (const auto& line : stop.left()) stopped.push_back(runs[k].corner + " refinement: " + line);
        } catch (const std::exception& error) {
            failures.push_back(runs[k].corner + ": " + error.what());
        }
    }

    // Write the grid only once every corner has finished, and say what a stop left undone
    if (const int signal = stop_signal()) {
        Interrupted stop(signal, stopped.empty() ? std::vector<std::string>{"every deck had finished"} : stopped);
        for (const auto& failure : failures) stop.add("failed: " + failure);
        stop.add("no grid file was written to " + options.output);
        throw stop;
    }
    std::string message;
    for (const auto& failure : failures) message += "\n  " + failure;
    if (!failures.empty()) throw std::runtime_error("grid refinement failed:" + message);

    write_grid_file(options.output, options.cell, corners, comments);
    std::cout << "grid: wrote " << options.output << std::endl;
}

}  // namespace

void add_char_commands(CLI::App& app) {
    // Characterise one cell, corner and policy
    auto char_options = std::make_shared<CharOptions>();
    CLI::App* character = app.add_subcommand("char", "characterise one cell at one corner in one policy");
    add_common_options(character, *char_options);
    character->add_option("--kit-lib", char_options->kit_lib, "the kit's Liberty of the cell's library and corner")
        ->required();
    character->add_option("--header-lib", char_options->header_lib, "the hd Liberty of the corner, for the header")
        ->required();
    character->add_option("--netlist", char_options->netlist, "the policy's netlist of the cell")->required();
    character->add_option("--corner", char_options->corner, "corner name, as in the [[corner]] table")->required();
    character->add_option("--policy", char_options->policy, "netlist policy")->required();
    character->add_option("--library-name", char_options->library_name, "library name of the written file")
        ->required();
    character->add_option("-o,--output", char_options->output, "Liberty file to write")->required();
    character->callback([char_options] { run_char(*char_options); });

    // Draw the sigma of one cell, corner and policy
    auto mc_options = std::make_shared<MonteCarloOptions>();
    CLI::App* montecarlo = app.add_subcommand("mc", "add early and late sigma to a characterised cell by Monte Carlo "
                                                    "on the corner's mismatch section");
    add_common_options(montecarlo, *mc_options);
    montecarlo->add_option("--kit-lib", mc_options->kit_lib, "the kit's Liberty of the cell's library and corner")
        ->required();
    montecarlo->add_option("--header-lib", mc_options->header_lib, "the hd Liberty of the corner, for the header")
        ->required();
    montecarlo->add_option("--netlist", mc_options->netlist, "the policy's netlist of the cell")->required();
    montecarlo->add_option("--corner", mc_options->corner, "corner name, as in the [[corner]] table")->required();
    montecarlo->add_option("--policy", mc_options->policy, "netlist policy")->required();
    montecarlo->add_option("--nominal", mc_options->nominal, "the cell's nominal Liberty, written by fsig char")
        ->required();
    montecarlo->add_option("--deck-dir", mc_options->deck_folder, "folder that keeps every rendered sample deck")
        ->required();
    montecarlo->add_option("--moments", mc_options->moments, "CSV of every sigma entry's moments");
    montecarlo->add_option("--library-name", mc_options->library_name, "library name of the written file")
        ->required();
    montecarlo->add_option("-o,--output", mc_options->output, "Liberty file to write")->required();
    montecarlo->callback([mc_options] { run_montecarlo_command(*mc_options); });

    // Refine the grid of one cell over corners and policies
    auto grid_options = std::make_shared<GridOptions>();
    CLI::App* grid = app.add_subcommand("grid", "refine the axes of one cell by probes at the thirds");
    add_common_options(grid, *grid_options);
    grid->add_option("--kit-lib", grid_options->kit_lib, "the kit's Liberty of each corner, with {corner}")
        ->required();
    grid->add_option("--header-lib", grid_options->header_lib, "the hd Liberty of each corner, with {corner}")
        ->required();
    grid->add_option("--netlist", grid_options->netlist, "the netlist of each policy, with {policy}")->required();
    grid->add_option("--corner", grid_options->corners, "a corner to refine at (repeat for each)")->required();
    grid->add_option("--policy", grid_options->policies, "a policy to refine in (repeat for each)")->required();
    grid->add_option("-o,--output", grid_options->output, "grid TOML file to write")->required();
    grid->add_option("--command", grid_options->command_line, "the command that made the file, for its header");
    grid->callback([grid_options] { run_grid(*grid_options); });
}

}  // namespace fsig
