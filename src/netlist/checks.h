// Port and device checks of extracted netlists
#pragma once

#include <string>
#include <vector>

#include "netlist/netlist.h"

namespace fsig {

// Ports of the cell's .subckt line in a CDL file, in order
std::vector<std::string> read_cdl_ports(const std::string& path, const std::string& cell);

// Throw unless the subcircuit is the cell and its ports equal the CDL's, in order
void check_ports(const Netlist& netlist, const std::string& cell, const std::vector<std::string>& cdl_ports);

// Net of a node, without Magic's .t# (device terminal) or .n# (wire) suffix
std::string base_net(const std::string& node);

// Throw unless the plain netlist has no R or C and its devices match the
// coupled ones one to one on model, nodes (coupled nodes taken as their
// net), W, L, AD, AS, PD and PS
void check_plain(const Netlist& coupled, const Netlist& plain);

}  // namespace fsig
