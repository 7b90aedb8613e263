// Grid refinement by probes at the thirds
#include "char/grid.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <stdexcept>

#include "char/toml_file.h"

#include "liberty/interpolate.h"
#include "common/text_file.h"

namespace fsig {

std::vector<Probe> make_probes(const Axes& axes) {
    static const double thirds[] = {1.0 / 3.0, 2.0 / 3.0};
    const auto& slews = axes.slew;
    const auto& loads = axes.load;
    auto along = [](const std::vector<double>& axis, std::size_t interval, double share) {
        return axis[interval] + share * (axis[interval + 1] - axis[interval]);
    };
    std::vector<Probe> probes;

    // Probe the slew intervals at every grid load
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
        for (double share : thirds)
            for (double load : loads) probes.push_back({{along(slews, i, share), load}, ProbeKind::SlewEdge, i, 0});

    // Probe the load intervals at every grid slew
    for (std::size_t j = 0; j + 1 < loads.size(); ++j)
        for (double share : thirds)
            for (double slew : slews) probes.push_back({{slew, along(loads, j, share)}, ProbeKind::LoadEdge, 0, j});

    // Probe inside every grid cell
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < loads.size(); ++j)
            for (double share : thirds)
                probes.push_back({{along(slews, i, share), along(loads, j, share)}, ProbeKind::Inside, i, j});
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

// Value of one table kind at one point
double table_value(const PointResult& point, const std::optional<Table> TimingGroup::*member) {
    if (member == &TimingGroup::cell_rise) return point.cell_rise;
    if (member == &TimingGroup::cell_fall) return point.cell_fall;
    if (member == &TimingGroup::rise_transition) return point.rise_transition;
    return point.fall_transition;
}

std::string axis_text(const std::vector<double>& axis) {
    std::string text;
    for (double value : axis) text += (text.empty() ? "" : ", ") + fmt::format("{:.7g}", value);
    return "[" + text + "]";
}

}  // namespace

Axes read_grid_file(const std::string& path, const std::string& cell, const std::string& corner,
                    std::size_t max_points) {
    toml::table table = read_toml_file(path, "grid file");
    if (table["cell"].value_or(std::string()) != cell) throw std::runtime_error(path + " is not the grid of " + cell);
    const toml::table* axes = table[corner].as_table();
    if (!axes)
        throw std::runtime_error(path + " holds no axes for corner " + corner + "; make grid writes every corner's");

    // Slews must be positive, loads may start at zero
    const std::string where = path + " [" + corner + "]";
    const double least_slew = std::nextafter(0.0, 1.0);
    return {grid_axis(*axes, "slew", where, least_slew, max_points), grid_axis(*axes, "load", where, 0.0, max_points)};
}

std::string format_grid(const std::string& cell, const std::vector<CornerAxes>& corners,
                        const std::vector<std::string>& comments) {
    std::string text;
    for (const auto& comment : comments) text += "# " + comment + "\n";
    text += "cell = \"" + cell + "\"\n";
    for (const auto& [corner, axes] : corners) {
        text += "\n[" + corner + "]\n";
        text += "slew = " + axis_text(axes.slew) + "   # ns\n";
        text += "load = " + axis_text(axes.load) + "   # pF\n";
    }
    return text;
}

void write_grid_file(const std::filesystem::path& path, const std::string& cell,
                     const std::vector<CornerAxes>& corners, const std::vector<std::string>& comments) {
    if (corners.empty()) throw std::runtime_error("grid file " + path.string() + " needs at least one corner");
    if (path.has_parent_path()) std::filesystem::create_directories(path.parent_path());
    replace_text_file(path, format_grid(cell, corners, comments));
}

void judge_probes(const std::string& setup_title, const DeckSpec& spec, const Axes& axes,
                  const std::vector<std::vector<PointResult>>& results, std::size_t grid_count,
                  const GridBound& bound, std::vector<ProbeResult>& probe_ratios, ProbeMiss& worst) {
    std::vector<std::vector<PointResult>> grid_results, probe_results;
    for (const auto& state_results : results) {
        if (state_results.size() != grid_count + probe_ratios.size())
            throw std::runtime_error(fmt::format("{}: a state has {} results for {} grid points and {} probes",
                                                 setup_title, state_results.size(), grid_count, probe_ratios.size()));
        grid_results.emplace_back(state_results.begin(), state_results.begin() + grid_count);
        probe_results.emplace_back(state_results.begin() + grid_count, state_results.end());
    }
    const auto groups = group_tables(spec, axes, grid_results);

    const std::pair<const char*, const std::optional<Table> TimingGroup::*> tables[] = {
        {"cell_rise", &TimingGroup::cell_rise},
        {"cell_fall", &TimingGroup::cell_fall},
        {"rise_transition", &TimingGroup::rise_transition},
        {"fall_transition", &TimingGroup::fall_transition}};
    for (const auto& group : groups)
        for (const auto& [table_name, member] : tables) {
            const Table& table = *(group.*member);
            for (std::size_t p = 0; p < probe_ratios.size(); ++p) {
                // Take the slowest state of this group at the probe
                double simulated = -1e30;
                for (std::size_t index = 0; index < spec.states.size(); ++index) {
                    const SideState& state = spec.states[index].state;
                    if (state.input == group.related_pin && state.sense == group.timing_sense)
                        simulated = std::max(simulated, table_value(probe_results[index][p], member));
                }
                const DeckPoint& at = probe_ratios[p].probe.point;
                const double interpolated = interpolate(table, at.slew, at.load);
                const double ratio = bound_ratio(simulated, interpolated, bound);
                probe_ratios[p].ratio = std::max(probe_ratios[p].ratio, ratio);
                if (ratio > worst.ratio)
                    worst = {setup_title, fmt::format("{} {} {}", group.related_pin, group.timing_sense, table_name),
                             at.slew, at.load, simulated, interpolated, ratio};
            }
        }
}

GridOutcome refine_grid(const std::vector<const CharSetup*>& setups, Axes axes, const DeckPool& pool,
                        const GridBound& bound) {
    if (setups.empty()) throw std::runtime_error("grid refinement needs at least one corner and policy");
    GridOutcome outcome;
    for (;;) {
        ++outcome.passes;
        const auto probes = make_probes(axes);

        // Simulate grid and probes of every setup, one deck each
        std::vector<DeckPoint> points;
        for (double slew : axes.slew)
            for (double load : axes.load) points.push_back({slew, load});
        const std::size_t grid_count = points.size();
        for (const auto& probe : probes) points.push_back(probe.point);
        std::vector<DeckSpec> specs;
        for (const CharSetup* setup : setups) specs.push_back(make_spec(*setup, points));
        const auto all_results = simulate_all(specs, setups, pool);

        // Take each probe's worst ratio over every setup and table
        std::vector<ProbeResult> probe_ratios;
        for (const auto& probe : probes) probe_ratios.push_back({probe, 0.0});
        ProbeMiss worst;
        for (std::size_t k = 0; k < setups.size(); ++k)
            judge_probes(setups[k]->title, specs[k], axes, all_results[k], grid_count, bound, probe_ratios, worst);

        int misses = 0;
        for (const auto& result : probe_ratios)
            if (result.ratio > bound.share) ++misses;
        const Growth growth = grow_axes(axes, probe_ratios, bound);
        outcome.worst = worst;
        outcome.log.push_back(fmt::format(
            "pass {}: {} x {} grid, {} probes in {} decks, {} misses, worst {:.2f} of the bound at {}, {} "
            "(slew {:.4g} ns, load {:.4g} pF)",
            outcome.passes, axes.slew.size(), axes.load.size(), probes.size(), setups.size(), misses, worst.ratio,
            worst.setup, worst.table, worst.slew, worst.load));
        if (growth.refused)
            outcome.log.push_back(fmt::format("{} wanted points were refused at the {}-point limit", growth.refused,
                                              bound.max_points));

        // Stop when nothing grows
        if (growth.axes.slew == axes.slew && growth.axes.load == axes.load) break;
        axes = growth.axes;
    }
    outcome.axes = axes;
    return outcome;
}

}  // namespace fsig
