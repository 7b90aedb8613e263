// Grid refinement by midpoint probes
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "char/cellchar.h"

namespace fsig {

struct GridBound {
    double percent = 5.0;       // the specification's between-point bound
    double picoseconds = 2.0;
    double share = 0.8;         // a probe must stay within this share of the bound
    std::size_t max_points = 13;
};

// Worst miss of one probe, for the report
struct ProbeMiss {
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

enum class ProbeKind { SlewEdge, LoadEdge, Centre };

// A probe tests the slew interval, the load interval or both that it lies in
struct Probe {
    DeckPoint point;
    ProbeKind kind = ProbeKind::Centre;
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

// Probes of one pass: edge midpoints and cell centres (arithmetic and geometric)
std::vector<Probe> make_probes(const Axes& axes);

// Axes of a grid file; each must rise strictly from a positive slew or a load of zero or more,
// with 2 to max_points entries
Axes read_grid_file(const std::string& path, const std::string& cell, std::size_t max_points);

// Grid file text, with its comment lines first, written through a temporary name
std::string format_grid(const std::string& cell, const Axes& axes, const std::vector<std::string>& comments);
void write_grid_file(const std::filesystem::path& path, const std::string& cell, const Axes& axes,
                     const std::vector<std::string>& comments);

GridOutcome refine_grid(const CharSetup& setup, Axes axes, const DeckPool& pool, const GridBound& bound);

}  // namespace fsig
