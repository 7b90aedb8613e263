// Grid refinement by midpoint probes
#include "char/grid.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "liberty/interpolate.h"
#include "run/text_file.h"

namespace fsig {

std::vector<Probe> make_probes(const Axes& axes) {
    std::vector<Probe> probes;
    const auto& s = axes.slew;
    const auto& l = axes.load;
    for (std::size_t i = 0; i + 1 < s.size(); ++i) {
        const double slew_mid = 0.5 * (s[i] + s[i + 1]);
        const double slew_geo = std::sqrt(s[i] * s[i + 1]);
        for (std::size_t j = 0; j < l.size(); ++j) probes.push_back({{slew_mid, l[j]}, ProbeKind::SlewEdge, i, 0});
        for (std::size_t j = 0; j + 1 < l.size(); ++j) {
            const double load_mid = 0.5 * (l[j] + l[j + 1]);
            probes.push_back({{slew_mid, load_mid}, ProbeKind::Centre, i, j});
            if (l[j] > 0.0)
                probes.push_back({{slew_geo, std::sqrt(l[j] * l[j + 1])}, ProbeKind::Centre, i, j});
        }
    }
    for (std::size_t i = 0; i < s.size(); ++i)
        for (std::size_t j = 0; j + 1 < l.size(); ++j)
            probes.push_back({{s[i], 0.5 * (l[j] + l[j + 1])}, ProbeKind::LoadEdge, 0, j});
    return probes;
}

Growth grow_axes(const Axes& axes, const std::vector<ProbeResult>& results, const GridBound& bound) {
    // Collect the midpoints that missing probes ask for, each with its worst ratio
    std::map<double, double> slew_wanted, load_wanted;
    for (const auto& result : results) {
        if (result.ratio <= bound.share) continue;
        const Probe& probe = result.probe;
        if (probe.kind != ProbeKind::LoadEdge) {
            const double middle = 0.5 * (axes.slew.at(probe.slew_interval) + axes.slew.at(probe.slew_interval + 1));
            slew_wanted[middle] = std::max(slew_wanted[middle], result.ratio);
        }
        if (probe.kind != ProbeKind::SlewEdge) {
            const double middle = 0.5 * (axes.load.at(probe.load_interval) + axes.load.at(probe.load_interval + 1));
            load_wanted[middle] = std::max(load_wanted[middle], result.ratio);
        }
    }

    // Add each axis's worst wanted points while it has room
    Growth growth{axes, 0};
    auto grow = [&](std::vector<double>& axis, const std::map<double, double>& wanted) {
        std::vector<std::pair<double, double>> order;
        for (const auto& [value, ratio] : wanted) order.push_back({ratio, value});
        std::sort(order.begin(), order.end(), std::greater<>());
        for (const auto& entry : order) {
            if (axis.size() >= bound.max_points) {
                ++growth.refused;
                continue;
            }
            axis.push_back(entry.second);
        }
        std::sort(axis.begin(), axis.end());
    };
    grow(growth.axes.slew, slew_wanted);
    grow(growth.axes.load, load_wanted);
    return growth;
}

double bound_ratio(double simulated, double interpolated, const GridBound& bound) {
    const double allowed = std::max(bound.percent / 100.0 * std::fabs(simulated), bound.picoseconds * 1e-3);
    return std::fabs(interpolated - simulated) / allowed;
}

namespace {

std::vector<double> grid_axis(const toml::table& table, const std::string& key, const std::string& path,
                              double least, std::size_t max_points) {
    const auto* array = table[key].as_array();
    if (!array) throw std::runtime_error(path + ": '" + key + "' is missing or not a list");
    std::vector<double> values;
    for (const auto& item : *array) {
        const auto value = item.value<double>();
        if (!value) throw std::runtime_error(path + ": '" + key + "' holds a value that is not a number");
        values.push_back(*value);
    }
    if (values.size() < 2 || values.size() > max_points)
        throw std::runtime_error(fmt::format("{}: '{}' holds {} points, not 2 to {}", path, key, values.size(),
                                             max_points));
    if (values.front() < least) throw std::runtime_error(path + ": '" + key + "' starts below its least value");
    for (std::size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1])) throw std::runtime_error(path + ": '" + key + "' must rise strictly");
    return values;
}

std::string axis_text(const std::vector<double>& axis) {
    std::string text;
    for (double value : axis) text += (text.empty() ? "" : ", ") + fmt::format("{:.7g}", value);
    return "[" + text + "]";
}

}  // namespace

Axes read_grid_file(const std::string& path, const std::string& cell, std::size_t max_points) {
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ": " + std::string(error.description()));
    }
    if (table["cell"].value_or(std::string()) != cell) throw std::runtime_error(path + " is not the grid of " + cell);

    // Slews must be positive, loads may start at zero
    const double least_slew = std::nextafter(0.0, 1.0);
    return {grid_axis(table, "slew", path, least_slew, max_points), grid_axis(table, "load", path, 0.0, max_points)};
}

std::string format_grid(const std::string& cell, const Axes& axes, const std::vector<std::string>& comments) {
    std::string text;
    for (const auto& comment : comments) text += "# " + comment + "\n";
    text += "cell = \"" + cell + "\"\n";
    text += "slew = " + axis_text(axes.slew) + "   # ns\n";
    text += "load = " + axis_text(axes.load) + "   # pF\n";
    return text;
}

void write_grid_file(const std::filesystem::path& path, const std::string& cell, const Axes& axes,
                     const std::vector<std::string>& comments) {
    if (path.has_parent_path()) std::filesystem::create_directories(path.parent_path());
    const std::filesystem::path temporary = path.string() + ".tmp";
    write_text_file(temporary, format_grid(cell, axes, comments));
    std::filesystem::rename(temporary, path);
}

GridOutcome refine_grid(const CharSetup& setup, Axes axes, const DeckPool& pool, const GridBound& bound) {
    GridOutcome outcome;
    for (;;) {
        ++outcome.passes;
        const auto probes = make_probes(axes);

        // Simulate grid and probes in one deck
        std::vector<DeckPoint> points;
        for (double slew : axes.slew)
            for (double load : axes.load) points.push_back({slew, load});
        const std::size_t grid_count = points.size();
        for (const auto& probe : probes) points.push_back(probe.point);
        const DeckSpec spec = make_spec(setup, points);
        const auto results = simulate(spec, setup, pool);

        // Build the grid tables and the probes' slowest states
        std::vector<std::vector<PointResult>> grid_results, probe_results;
        for (const auto& state_results : results) {
            grid_results.emplace_back(state_results.begin(), state_results.begin() + grid_count);
            probe_results.emplace_back(state_results.begin() + grid_count, state_results.end());
        }
        const auto groups = group_tables(spec, axes, grid_results);

        // Find each probe's worst table
        std::vector<ProbeResult> probe_ratios;
        for (const auto& probe : probes) probe_ratios.push_back({probe, 0.0});
        ProbeMiss worst;
        for (const auto& group : groups) {
            const std::pair<const char*, const std::optional<Table> TimingGroup::*> tables[] = {
                {"cell_rise", &TimingGroup::cell_rise},
                {"cell_fall", &TimingGroup::cell_fall},
                {"rise_transition", &TimingGroup::rise_transition},
                {"fall_transition", &TimingGroup::fall_transition}};
            for (const auto& [table_name, member] : tables) {
                const Table& table = *(group.*member);
                for (std::size_t p = 0; p < probes.size(); ++p) {
                    // Take the slowest state of this group at the probe
                    double simulated = -1e30;
                    for (std::size_t s = 0; s < spec.states.size(); ++s) {
                        const SideState& state = spec.states[s].state;
                        if (state.input != group.related_pin || state.sense != group.timing_sense) continue;
                        const PointResult& r = probe_results[s][p];
                        const double value = member == &TimingGroup::cell_rise ? r.cell_rise
                                           : member == &TimingGroup::cell_fall ? r.cell_fall
                                           : member == &TimingGroup::rise_transition ? r.rise_transition
                                                                                      : r.fall_transition;
                        simulated = std::max(simulated, value);
                    }
                    const DeckPoint& at = probes[p].point;
                    const double interpolated = interpolate(table, at.slew, at.load);
                    const double ratio = bound_ratio(simulated, interpolated, bound);
                    probe_ratios[p].ratio = std::max(probe_ratios[p].ratio, ratio);
                    if (ratio > worst.ratio)
                        worst = {fmt::format("{} {} {}", group.related_pin, group.timing_sense, table_name),
                                 at.slew, at.load, simulated, interpolated, ratio};
                }
            }
        }
        int misses = 0;
        for (const auto& result : probe_ratios)
            if (result.ratio > bound.share) ++misses;
        const Growth growth = grow_axes(axes, probe_ratios, bound);
        const Axes& grown = growth.axes;
        const std::size_t refused = growth.refused;
        outcome.worst = worst;
        outcome.log.push_back(fmt::format(
            "pass {}: {} x {} grid, {} probes, {} misses, worst {:.2f} of the bound at {} (slew {:.4g} ns, load {:.4g} pF)",
            outcome.passes, axes.slew.size(), axes.load.size(), probes.size(), misses, worst.ratio, worst.table,
            worst.slew, worst.load));

        if (refused)
            outcome.log.push_back(fmt::format("{} wanted points were refused at the {}-point limit", refused,
                                              bound.max_points));

        // Stop when nothing grows
        if (grown.slew == axes.slew && grown.load == axes.load) break;
        axes = grown;
    }
    outcome.axes = axes;
    return outcome;
}

}  // namespace fsig
