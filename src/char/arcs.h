// Boolean functions and delay arcs
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace fsig {

// Parsed Liberty function: ! ' & * | + ^ and parentheses, with space or juxtaposition as AND
class BoolExpr {
public:
    static BoolExpr parse(const std::string& text);

    bool eval(const std::map<std::string, bool>& values) const;
    const std::vector<std::string>& variables() const { return variables_; }

    struct Node;

private:
    std::shared_ptr<const Node> root_;
    std::vector<std::string> variables_;
};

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

}  // namespace fsig
