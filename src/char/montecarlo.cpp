// Monte Carlo sigma of a characterised cell
#include "char/montecarlo.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <stdexcept>

#include "char/toml_file.h"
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

// Write every sample deck into a fresh folder
std::vector<Deck> write_sample_decks(const CharSetup& setup, const DeckSpec& spec, const MonteCarloPlan& plan,
                                     const std::string& deck_folder) {
    std::vector<Deck> decks;
    for (std::size_t sample = 0; sample < plan.samples; ++sample)
        decks.push_back(render_sample_deck(setup, spec, plan, sample));
    fs::remove_all(deck_folder);
    fs::create_directories(deck_folder);
    for (std::size_t sample = 0; sample < decks.size(); ++sample)
        write_text_file(fs::path(deck_folder) / fmt::format("sample-{}.sp", sample), decks[sample].text);
    return decks;
}

}  // namespace

MonteCarloResult run_montecarlo(const CharSetup& setup, const Axes& axes, const Cell& nominal,
                                const MonteCarloPlan& plan, const std::string& deck_folder, const DeckPool& pool) {
    const Axes grid = sigma_axes(axes);
    const DeckSpec spec = sample_spec(setup, grid);
    const std::vector<Deck> decks = write_sample_decks(setup, spec, plan, deck_folder);
    const auto measured = run_decks(pool, decks);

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
