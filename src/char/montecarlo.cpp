// Monte Carlo sigma of a characterised cell
#include "char/montecarlo.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "char/toml_file.h"
#include "common/output_path.h"
#include "common/text_file.h"

namespace fsig {

namespace fs = std::filesystem;

namespace {

const char* const table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

const std::optional<Table>& table_of(const TimingGroup& group, const std::string& kind) {
    if (kind == "cell_rise") return group.cell_rise;
    if (kind == "cell_fall") return group.cell_fall;
    if (kind == "rise_transition") return group.rise_transition;
    if (kind == "fall_transition") return group.fall_transition;
    throw std::logic_error("no table kind " + kind);
}

std::string group_name(const TimingGroup& group) {
    return fmt::format("{} {}{}", group.related_pin, group.timing_sense,
                       group.when.empty() ? "" : " when " + group.when);
}

bool same_arc(const TimingGroup& first, const TimingGroup& second) {
    return first.related_pin == second.related_pin && first.timing_sense == second.timing_sense &&
           first.timing_type == second.timing_type && first.when == second.when;
}

// Position of a sigma point on a nominal axis, which must hold it
std::size_t position_on(const std::vector<double>& axis, double value, const std::string& what) {
    for (std::size_t k = 0; k < axis.size(); ++k)
        if (std::fabs(axis[k] - value) <= 1e-9 * std::max(std::fabs(value), 1e-12)) return k;
    throw std::runtime_error(fmt::format("sigma point {} {} is not a point of the nominal table", what, value));
}

Pin& timed_output(Cell& cell) {
    Pin* found = nullptr;
    for (Pin& pin : cell.pins)
        if (!pin.timing.empty()) {
            if (found) throw std::runtime_error(cell.name + ": Monte Carlo takes a cell with one timed output");
            found = &pin;
        }
    if (!found) throw std::runtime_error(cell.name + ": the nominal cell has no timing group");
    return *found;
}

}  // namespace

MonteCarloPlan read_montecarlo_plan(const std::string& cells_path) {
    toml::table table = read_toml_file(cells_path, "twin table", "give the project's cells.toml with --cells");
    const auto* plan = table["montecarlo"].as_table();
    if (!plan) throw std::runtime_error(cells_path + " has no [montecarlo] table");
    const auto seed = (*plan)["seed"].value<int64_t>();
    const auto samples = (*plan)["samples"].value<int64_t>();
    if (!seed || !samples) throw std::runtime_error(cells_path + ": [montecarlo] needs integer seed and samples");
    if (*seed < 1 || *seed > 1000000000)
        throw std::runtime_error(fmt::format("{}: [montecarlo] seed {} is not from 1 to 10^9", cells_path, *seed));
    if (*samples < static_cast<int64_t>(least_sigma_samples) || *samples > 100000)
        throw std::runtime_error(fmt::format("{}: [montecarlo] samples {} is not from {} to 100000", cells_path,
                                             *samples, least_sigma_samples));
    return {static_cast<long>(*seed), static_cast<std::size_t>(*samples)};
}

Axes sigma_axes(const Axes& axes) { return {sigma_axis(axes.slew), sigma_axis(axes.load)}; }

Deck render_sample_deck(const CharSetup& setup, const DeckSpec& spec, const MonteCarloPlan& plan, std::size_t sample) {
    DeckSpec drawn = spec;
    drawn.seed = plan.seed + static_cast<long>(sample);
    drawn.title = fmt::format("{}, Monte Carlo sample {} of {}", spec.title, sample, plan.samples);
    return render_deck(drawn, setup.deck_template, setup.state_template,
                       fmt::format("{}.sample-{}", setup.job_name, sample));
}

namespace {

DeckSpec sample_spec(const CharSetup& setup, const Axes& grid) {
    std::vector<DeckPoint> points;
    for (double slew : grid.slew)
        for (double load : grid.load) points.push_back({slew, load});
    return make_spec(setup, points);
}

// Write every sample deck into a folder that fsig mc made or makes now
std::vector<Deck> write_sample_decks(const CharSetup& setup, const DeckSpec& spec, const MonteCarloPlan& plan,
                                     const std::string& deck_folder) {
    std::vector<Deck> decks;
    for (std::size_t sample = 0; sample < plan.samples; ++sample)
        decks.push_back(render_sample_deck(setup, spec, plan, sample));
    prepare_deck_folder(deck_folder);
    for (std::size_t sample = 0; sample < decks.size(); ++sample)
        write_text_file(fs::path(deck_folder) / fmt::format("sample-{}.sp", sample), decks[sample].text);
    return decks;
}

bool is_sample_name(const std::string& name) {
    const std::string head = "sample-", tail = ".sp";
    if (name.size() <= head.size() + tail.size() || name.compare(0, head.size(), head) != 0 ||
        name.compare(name.size() - tail.size(), tail.size(), tail) != 0)
        return false;
    const std::string digits = name.substr(head.size(), name.size() - head.size() - tail.size());
    return digits.find_first_not_of("0123456789") == std::string::npos;
}

bool is_marked_folder(const fs::path& folder) {
    return fs::is_directory(folder) && fs::is_regular_file(fs::symlink_status(folder / deck_folder_marker));
}

}  // namespace

void check_deck_folder(const std::string& deck_folder, const std::vector<RolePath>& paths) {
    if (deck_folder.empty()) throw std::runtime_error("the deck folder is an empty path");

    // Keep the folder apart from every input and output, because fsig mc clears it
    for (const RolePath& other : paths) {
        if (other.path.empty()) continue;
        const Placement placement = placement_of(deck_folder, other.path);
        if (placement == Placement::apart) continue;
        const char* relation = placement == Placement::same    ? "is"
                               : placement == Placement::holds ? "holds"
                                                               : "lies inside";
        throw std::runtime_error(fmt::format("the deck folder {} {} {} {}; give a folder of its own to --deck-dir",
                                             deck_folder, relation, other.role, other.path));
    }

    // Take an existing path only when fsig mc made it
    const fs::path folder(deck_folder);
    if (fs::exists(fs::symlink_status(folder))) {
        if (!fs::is_directory(folder))
            throw std::runtime_error("the deck folder " + deck_folder + " exists and is not a folder");
        if (!is_marked_folder(folder))
            throw std::runtime_error(fmt::format("the deck folder {} exists and was not made by fsig mc (it holds no "
                                                 "{} file), so fsig mc will not clear it; give a new path",
                                                 deck_folder, deck_folder_marker));
        const std::string failure = creation_failure(deck_folder);
        if (!failure.empty())
            throw std::runtime_error("the deck folder " + deck_folder + " cannot be written, because " + failure);
        return;
    }

    // Probe the nearest folder that exists, where the new one will be made
    fs::path existing = fs::absolute(folder).parent_path();
    while (!fs::exists(existing) && existing.has_relative_path()) existing = existing.parent_path();
    const std::string failure = creation_failure(existing.string());
    if (!failure.empty())
        throw std::runtime_error(fmt::format("the deck folder {} cannot be made in {}, because {}", deck_folder,
                                             existing.string(), failure));
}

void prepare_deck_folder(const std::string& deck_folder) {
    const fs::path folder(deck_folder);
    if (!fs::exists(fs::symlink_status(folder))) {
        fs::create_directories(folder);
    } else {
        if (!is_marked_folder(folder))
            throw std::runtime_error(fmt::format("the deck folder {} was not made by fsig mc (it holds no {} file), "
                                                 "so it is left as it is", deck_folder, deck_folder_marker));

        // Remove the marker and the sample decks of the last run, and keep anything else
        std::vector<fs::path> written;
        for (const auto& entry : fs::directory_iterator(folder)) {
            const std::string name = entry.path().filename().string();
            if (name != deck_folder_marker && !is_sample_name(name)) continue;
            if (entry.is_directory())
                throw std::runtime_error(entry.path().string() + " is a folder, and fsig mc writes only files there");
            written.push_back(entry.path());
        }
        for (const fs::path& path : written) fs::remove(path);
    }
    write_text_file(folder / deck_folder_marker,
                    "fsig mc made this folder for its sample decks, and clears them before each run.\n");
}

MonteCarloResult run_montecarlo(const CharSetup& setup, const Axes& axes, const Cell& nominal,
                                const MonteCarloPlan& plan, const std::string& deck_folder, const DeckPool& pool) {
    const Axes grid = sigma_axes(axes);
    const DeckSpec spec = sample_spec(setup, grid);
    const std::vector<Deck> decks = write_sample_decks(setup, spec, plan, deck_folder);

    // Count the samples as they finish
    DeckPool counted = pool;
    counted.report_progress([](std::size_t ended, std::size_t total) {
        if (ended % 10 == 0 || ended == total)
            std::cout << fmt::format("mc: {} of {} samples done", ended, total) << std::endl;
    });
    const auto measured = run_decks(counted, decks);

    // Keep the slowest side state of each group in every sample
    std::vector<std::vector<TimingGroup>> samples;
    for (std::size_t sample = 0; sample < measured.size(); ++sample) {
        std::vector<std::vector<PointResult>> results;
        for (std::size_t state = 0; state < spec.states.size(); ++state)
            results.push_back(decode_state(spec, state, measured[sample]));
        samples.push_back(group_tables(spec, grid, results));
    }
    return estimate_sigma(nominal, grid, samples);
}

MonteCarloResult estimate_sigma(const Cell& nominal, const Axes& sigma_grid,
                                const std::vector<std::vector<TimingGroup>>& samples) {
    if (samples.empty()) throw std::runtime_error(nominal.name + ": no Monte Carlo sample");
    MonteCarloResult result;
    result.cell = nominal;
    Pin& output = timed_output(result.cell);

    for (TimingGroup& group : output.timing) {
        if (!group.sigma.empty())
            throw std::runtime_error(fmt::format("{} {}: the nominal cell already carries sigma", nominal.name,
                                                 group_name(group)));

        // Find this group in every sample
        std::vector<const TimingGroup*> drawn;
        for (std::size_t sample = 0; sample < samples.size(); ++sample) {
            const auto& groups = samples[sample];
            const auto match = std::find_if(groups.begin(), groups.end(),
                                            [&](const TimingGroup& other) { return same_arc(group, other); });
            if (match == groups.end())
                throw std::runtime_error(fmt::format("{}: sample {} has no group {}", nominal.name, sample,
                                                     group_name(group)));
            drawn.push_back(&*match);
        }

        for (const char* kind : table_kinds) {
            const std::optional<Table>& table = table_of(group, kind);
            if (!table) continue;
            Table early{sigma_grid.slew, sigma_grid.load, {}}, late = early;
            for (std::size_t i = 0; i < sigma_grid.slew.size(); ++i) {
                early.values.emplace_back();
                late.values.emplace_back();
                const std::size_t row = position_on(table->index_1, sigma_grid.slew[i], "slew");
                for (std::size_t j = 0; j < sigma_grid.load.size(); ++j) {
                    const std::size_t column = position_on(table->index_2, sigma_grid.load[j], "load");

                    // Gather the entry over the samples, and take its sigma about the nominal value
                    std::vector<double> values;
                    for (const TimingGroup* sample : drawn) {
                        const std::optional<Table>& drawn_table = table_of(*sample, kind);
                        if (!drawn_table) throw std::runtime_error(fmt::format("{}: a sample lacks {} of {}",
                                                                               nominal.name, kind, group_name(group)));
                        values.push_back(drawn_table->values.at(i).at(j));
                    }
                    SigmaEntry entry{group.related_pin, group.timing_sense, group.when, kind,
                                     sigma_grid.slew[i], sigma_grid.load[j], table->values[row][column], {}, {}};
                    try {
                        entry.moments = sample_moments(values);
                        entry.sigma = sigma_about(entry.moments, entry.nominal);
                    } catch (const std::exception& error) {
                        throw std::runtime_error(fmt::format("{} {} {} at {} ns and {} pF: {}", nominal.name,
                                                             group_name(group), kind, entry.slew, entry.load,
                                                             error.what()));
                    }
                    early.values.back().push_back(entry.sigma.early);
                    late.values.back().push_back(entry.sigma.late);
                    result.entries.push_back(entry);
                }
            }
            group.sigma.push_back({kind, "early", early});
            group.sigma.push_back({kind, "late", late});
        }
    }
    return result;
}

}  // namespace fsig
