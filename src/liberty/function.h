// Liberty function expressions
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

// Variables of an expression, sorted
std::vector<std::string> function_variables(const std::string& expression);

bool evaluate_function(const std::string& expression, const std::map<std::string, bool>& values);

// True when both expressions agree on every assignment of their variables
bool same_function(const std::string& first, const std::string& second);

}  // namespace fsig
