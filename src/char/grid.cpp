// Grid refinement by midpoint probes
#include "char/grid.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

#include "liberty/interpolate.h"

namespace fsig {

namespace {

enum class ProbeKind { SlewEdge, LoadEdge, Centre };

struct Probe {
    DeckPoint point;
    ProbeKind kind;
};

std::vector<Probe> make_probes(const Axes& axes) {
    std::vector<Probe> probes;
    const auto& s = axes.slew;
    const auto& l = axes.load;
    for (std::size_t i = 0; i + 1 < s.size(); ++i) {
        const double slew_mid = 0.5 * (s[i] + s[i + 1]);
        const double slew_geo = std::sqrt(s[i] * s[i + 1]);
        for (std::size_t j = 0; j < l.size(); ++j) probes.push_back({{slew_mid, l[j]}, ProbeKind::SlewEdge});
        for (std::size_t j = 0; j + 1 < l.size(); ++j) {
            const double load_mid = 0.5 * (l[j] + l[j + 1]);
            probes.push_back({{slew_mid, load_mid}, ProbeKind::Centre});
            if (l[j] > 0.0) probes.push_back({{slew_geo, std::sqrt(l[j] * l[j + 1])}, ProbeKind::Centre});
        }
    }
    for (std::size_t i = 0; i < s.size(); ++i)
        for (std::size_t j = 0; j + 1 < l.size(); ++j)
            probes.push_back({{s[i], 0.5 * (l[j] + l[j + 1])}, ProbeKind::LoadEdge});
    return probes;
}

void add_point(std::vector<double>& axis, double value) {
    if (std::find(axis.begin(), axis.end(), value) == axis.end()) axis.push_back(value);
}

}  // namespace

double bound_ratio(double simulated, double interpolated, const GridBound& bound) {
    const double allowed = std::max(bound.percent / 100.0 * std::fabs(simulated), bound.picoseconds * 1e-3);
    return std::fabs(interpolated - simulated) / allowed;
}

std::vector<DeckPoint> probe_points(const Axes& axes) {
    std::vector<DeckPoint> points;
    for (const auto& probe : make_probes(axes)) points.push_back(probe.point);
    return points;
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

        Axes grown = axes;
        ProbeMiss worst;
        int misses = 0;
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
                    if (ratio > worst.ratio)
                        worst = {fmt::format("{} {} {}", group.related_pin, group.timing_sense, table_name),
                                 at.slew, at.load, simulated, interpolated, ratio};
                    if (ratio <= bound.share) continue;

                    // Add the probe's coordinates to the axis that it tests
                    ++misses;
                    if (probes[p].kind != ProbeKind::LoadEdge) add_point(grown.slew, at.slew);
                    if (probes[p].kind != ProbeKind::SlewEdge) add_point(grown.load, at.load);
                }
            }
        }
        outcome.worst = worst;
        outcome.log.push_back(fmt::format(
            "pass {}: {} x {} grid, {} probes, {} misses, worst {:.2f} of the bound at {} (slew {:.4g} ns, load {:.4g} pF)",
            outcome.passes, axes.slew.size(), axes.load.size(), probes.size(), misses, worst.ratio, worst.table,
            worst.slew, worst.load));

        // Stop when nothing grows or an axis would pass its limit
        std::sort(grown.slew.begin(), grown.slew.end());
        std::sort(grown.load.begin(), grown.load.end());
        if (grown.slew == axes.slew && grown.load == axes.load) break;
        if (grown.slew.size() > bound.max_points || grown.load.size() > bound.max_points) {
            outcome.log.push_back(fmt::format("stopped: the grid would grow to {} x {}, past the {}-point limit",
                                              grown.slew.size(), grown.load.size(), bound.max_points));
            break;
        }
        axes = grown;
    }
    outcome.axes = axes;
    return outcome;
}

}  // namespace fsig
