// Model library subset
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "netlist/netlist.h"

namespace fsig {

// Files of one section of a written subset, by path relative to the kit library's folder
struct SubsetSection {
    std::string name;
    std::vector<std::string> copied;    // written whole
    std::vector<std::string> pruned;    // written with the needed subcircuits only
    std::vector<std::string> dropped;   // include line left out
};

struct SubsetSummary {
    std::filesystem::path library;
    std::vector<SubsetSection> sections;
    std::vector<std::string> subcircuits;   // every kept subcircuit, in lower case
};

// Write a folder holding the named sections of the kit's model library with only the subcircuits that the
// devices need, laid out as the kit is. The folder replaces an older subset, and it may neither lie in or
// above the kit's folder nor hold or equal any of the protected inputs.
// A device that no section defines is refused at the first X card of the netlists that calls it.
SubsetSummary write_model_subset(const std::filesystem::path& kit, const std::vector<std::string>& sections,
                                 const std::vector<std::string>& devices, const std::filesystem::path& output,
                                 const std::vector<std::string>& protected_inputs = {},
                                 const std::vector<Netlist>& netlists = {});

// Subcircuit names of the X instances that no given netlist defines, each once in its first spelling
std::vector<std::string> used_subcircuits(const std::vector<Netlist>& netlists);

// Refuse every card of a netlist file that names a model other than a subcircuit: D, Q, J and M cards, and R or C
// cards with a model name in place of or after the value. The subset holds device subcircuits only, and ngspice
// would otherwise fail on the missing model far from the netlist.
void check_model_cards(const std::filesystem::path& netlist);

}  // namespace fsig
