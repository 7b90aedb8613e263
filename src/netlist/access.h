// Access resistance of transistor terminals
#pragma once

#include <iosfwd>
#include <map>
#include <string>

#include "netlist/netlist.h"

namespace fsig {

// Diffusion nets of one Magic extraction, each with whether a contact lands on it
struct DiffusionNets {
    std::string source;
    std::map<std::string, bool> contacted;
};

// Read the node records of a Magic .ext file of the sky130A extraction style. A net is a
// diffusion net when it has diffusion area, and contacted when it also has local
// interconnect or metal area, which only a contact can join to diffusion.
DiffusionNets parse_ext_contacts(std::istream& input, const std::string& source);
DiffusionNets read_ext_contacts(const std::string& path);

// A plain netlist keeps the models' default nrd and nrs on contacted terminals and gets
// zero on uncontacted ones; an RC netlist carries every terminal's extracted network and
// gets zero on every terminal
enum class AccessPolicy { plain, rc };

// Set nrd and nrs on every transistor, and give the number of terminals set to zero
int set_access(Netlist& netlist, AccessPolicy policy, const DiffusionNets* contacts);

// Throw, naming the line, unless every transistor's nrd and nrs follow the policy
// (contacts is needed for the plain policy); give the number of terminals judged
int check_access(const Netlist& netlist, AccessPolicy policy, const DiffusionNets* contacts);

}  // namespace fsig
