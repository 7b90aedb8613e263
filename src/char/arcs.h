// Delay arcs by Boolean difference
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/function.h"

namespace fsig {

// One side state in which an input controls an output
struct SideState {
    std::string input;
    std::string output;
    std::string sense;                     // positive_unate or negative_unate
    std::map<std::string, bool> side;      // every other input
};

// Every side state of every input, by Boolean difference
std::vector<SideState> enumerate_side_states(const BoolExpr& function, const std::string& output,
                                             const std::vector<std::string>& inputs);

// A `when` style label such as "!A&B" for a side state
std::string side_label(const SideState& state);

// The same side state as an SDF condition, such as "A == 1'b0 && B == 1'b1"
std::string sdf_condition(const SideState& state);

}  // namespace fsig
