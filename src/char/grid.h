// Grid refinement by midpoint probes
#pragma once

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

// Error of an interpolated value against its simulation, as a share of the bound
double bound_ratio(double simulated, double interpolated, const GridBound& bound);

// Probe points of one pass: cell centres (arithmetic and geometric) and edge midpoints
std::vector<DeckPoint> probe_points(const Axes& axes);

GridOutcome refine_grid(const CharSetup& setup, Axes axes, const DeckPool& pool, const GridBound& bound);

}  // namespace fsig
