// Delay arcs by Boolean difference
#include "char/arcs.h"

#include <algorithm>
#include <stdexcept>

namespace fsig {

std::vector<SideState> enumerate_side_states(const BoolExpr& function, const std::string& output,
                                             const std::vector<std::string>& inputs) {
    for (const auto& name : function.variables())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error("function of " + output + " names " + name + ", which is not an input");
    if (inputs.size() > 16) throw std::runtime_error("too many inputs for side-state enumeration");

    std::vector<SideState> states;
    for (const auto& input : inputs) {
        std::vector<std::string> others;
        for (const auto& name : inputs)
            if (name != input) others.push_back(name);

        // Walk every assignment of the other inputs
        for (unsigned code = 0; code < (1u << others.size()); ++code) {
            std::map<std::string, bool> values;
            for (std::size_t k = 0; k < others.size(); ++k)
                values[others[k]] = (code >> (others.size() - 1 - k)) & 1u;
            values[input] = false;
            const bool low = function.eval(values);
            values[input] = true;
            const bool high = function.eval(values);
            if (low == high) continue;

            SideState state;
            state.input = input;
            state.output = output;
            state.sense = high ? "positive_unate" : "negative_unate";
            values.erase(input);
            state.side = values;
            states.push_back(state);
        }
    }
    return states;
}

std::string side_label(const SideState& state) {
    std::string label;
    for (const auto& [name, value] : state.side) {
        if (!label.empty()) label += "&";
        label += (value ? "" : "!") + name;
    }
    return label.empty() ? "1" : label;
}

std::string sdf_condition(const SideState& state) {
    if (state.side.empty()) throw std::runtime_error("a side state of " + state.input + " has no other input");
    std::string condition;
    for (const auto& [name, value] : state.side) {
        if (!condition.empty()) condition += " && ";
        condition += name + (value ? " == 1'b1" : " == 1'b0");
    }
    return condition;
}

}  // namespace fsig
