// Grid refinement by midpoint probes
#include "char/grid.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <stdexcept>

#include "liberty/interpolate.h"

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
