// TICER reduction of fast internal nodes
#pragma once

#include <string>
#include <vector>

#include "policy/network.h"

namespace fsig {

// 1% at 35 GHz, the band of the fastest input edge (10 ps, 20% to 80%)
constexpr double default_tau = 45e-15;

struct ReduceResult {
    Network network;
    int eliminated = 0;
    int kept_fast = 0;                // fast nodes kept by the neighbour limit
    std::vector<std::string> log;
};

// A node that is no port, global, device terminal, kept node or node of the reference
bool is_internal(const Network& network, int node);

// Total capacitance over total conductance, or infinity for a node without conductance
double time_constant(const Network& network, int node);

// Eliminate one node: conductances by star-mesh, and each capacitance at the node moved to
// the node's resistive neighbours in proportion to their conductances
void ticer_eliminate(Network& network, int node);

// Eliminate internal nodes faster than tau, fastest first, keeping those above the neighbour limit
ReduceResult reduce_network(const Netlist& netlist, const NetworkOptions& options, double tau);

}  // namespace fsig
