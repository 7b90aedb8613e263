// Floating elimination and grounding
#pragma once

#include <string>
#include <vector>

#include "policy/network.h"

namespace fsig {

struct GroundResult {
    Network network;
    std::vector<std::string> log;     // one line per eliminated conductor and a summary
};

// Eliminate every floating conductor by star-mesh, fewest neighbours first. A floating
// conductor with a resistor, or a node above the neighbour limit at its turn, stops it.
void eliminate_floating(Network& network, std::vector<std::string>& log);

// Move each capacitance between two different conductors, neither of them the reference,
// to the reference's port node from each of its ends, at its full value
void ground_coupling(Network& network, std::vector<std::string>& log);

GroundResult ground_network(const Netlist& netlist, const NetworkOptions& options);

}  // namespace fsig
