// Port admittance check of a reduced network
#pragma once

#include <complex>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "policy/network.h"

namespace fsig {

// The error bound and the share of the row's diagonal below which an entry is not judged
constexpr double reduction_bound = 0.01;
constexpr double entry_floor = 1e-3;

// A row whose expected diagonal lies below this admittance (1 uS, 4.5 aF at 35 GHz) is judged
// entry by entry against it, since a share of its diagonal would judge nothing
constexpr double admittance_floor = 1e-6;

// DC and ten frequencies up to the 35 GHz band
std::vector<double> check_frequencies();

// Admittance G + sC seen at the given nodes, every other node eliminated exactly by sparse LU.
// At DC a node without conductance is left out, because nothing flows through it.
Eigen::MatrixXcd port_admittance(const Network& network, const std::vector<int>& ports, double frequency);

struct ReductionCheck {
    int nodes_before = 0;
    int nodes_after = 0;
    int ports = 0;
    int entries = 0;                  // judged entries over every frequency
    double worst = 0.0;
    std::string worst_where;
    bool passed() const { return worst < reduction_bound; }
};

// Compare the two networks at the original's ports, device terminals, globals and reference nodes
ReductionCheck check_reduction(const Netlist& original, const Netlist& reduced, const std::string& reference);

}  // namespace fsig
