// Grid refinement by probes at the thirds
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "char/cellchar.h"

namespace fsig {

// A probe at the thirds must stay within share of the bound (5% or 2 ps), because the error of a
// smooth table at an interval's centre is about 1.125 times that at its thirds, which keeps the
// centre below 80% of the bound
struct GridBound {
    double percent = 5.0;
    double picoseconds = 2.0;
    double share = 0.7;
    std::size_t max_points = 13;
};

// Worst miss of one probe, for the report
struct ProbeMiss {
    std::string setup;          // corner and policy of the deck
    std::string table;          // e.g. A positive_unate cell_rise
    double slew = 0.0;
    double load = 0.0;
    double simulated = 0.0;     // ns
    double interpolated = 0.0;  // ns
    double ratio = 0.0;         // error over the bound
};

struct GridOutcome {
    Axes axes;
    int passes = 0;
    ProbeMiss worst;            // worst probe of the last pass
    std::vector<std::string> log;
};

enum class ProbeKind { SlewEdge, LoadEdge, Inside };

// A probe tests the slew interval, the load interval or both that it lies in
struct Probe {
    DeckPoint point;
    ProbeKind kind = ProbeKind::Inside;
    std::size_t slew_interval = 0;
    std::size_t load_interval = 0;
};

// Worst error of one probe over every table, as a share of the bound
struct ProbeResult {
    Probe probe;
    double ratio = 0.0;
};

// Axes split at the midpoints of the intervals whose probes miss, worst first, up to the point limit
struct Growth {
    Axes axes;
    std::size_t refused = 0;
};
Growth grow_axes(const Axes& axes, const std::vector<ProbeResult>& results, const GridBound& bound);

// Error of an interpolated value against its simulation, as a share of the bound
double bound_ratio(double simulated, double interpolated, const GridBound& bound);

// Probes of one pass: one third and two thirds along every interval of each axis at every grid
// value of the other, and one third and two thirds of the way across every grid cell in both axes.
// No probe lies at the centre of an interval, where signoff's points between the grid lie.
std::vector<Probe> make_probes(const Axes& axes);

// Raise each probe's ratio to its worst over the tables of one setup, whose results hold the grid
// points first and then the probes, and keep the worst probe
void judge_probes(const std::string& setup_title, const DeckSpec& spec, const Axes& axes,
                  const std::vector<std::vector<PointResult>>& results, std::size_t grid_count,
                  const GridBound& bound, std::vector<ProbeResult>& probe_ratios, ProbeMiss& worst);

// Axes of one corner of a grid file, which holds a table of axes per corner; each axis must rise
// strictly from a positive slew or a load of zero or more, with 2 to max_points entries
Axes read_grid_file(const std::string& path, const std::string& cell, const std::string& corner,
                    std::size_t max_points);

// Axes of one corner, in the order that the file lists them
struct CornerAxes {
    std::string corner;
    Axes axes;
};

// Grid file text, with its comment lines first, written through a temporary name
std::string format_grid(const std::string& cell, const std::vector<CornerAxes>& corners,
                        const std::vector<std::string>& comments);
void write_grid_file(const std::filesystem::path& path, const std::string& cell,
                     const std::vector<CornerAxes>& corners, const std::vector<std::string>& comments);

// Refine one set of axes against every setup (corner and policy) at once, so that each axis takes
// the union of the points that the setups need
GridOutcome refine_grid(const std::vector<const CharSetup*>& setups, Axes axes, const DeckPool& pool,
                        const GridBound& bound);

}  // namespace fsig
