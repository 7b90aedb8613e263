// Liberty function expressions
#include "liberty/function.h"

#include <algorithm>
#include <stdexcept>

#include "char/arcs.h"

namespace fsig {

std::vector<std::string> function_variables(const std::string& expression) {
    auto names = BoolExpr::parse(expression).variables();
    std::sort(names.begin(), names.end());
    return names;
}

bool evaluate_function(const std::string& expression, const std::map<std::string, bool>& values) {
    return BoolExpr::parse(expression).eval(values);
}

bool same_function(const std::string& first, const std::string& second) {
    const BoolExpr left = BoolExpr::parse(first);
    const BoolExpr right = BoolExpr::parse(second);

    // Walk the union of both variable sets
    std::vector<std::string> names = left.variables();
    for (const auto& name : right.variables())
        if (std::find(names.begin(), names.end(), name) == names.end()) names.push_back(name);
    if (names.size() > 20) throw std::runtime_error("functions with more than 20 variables are not compared");

    for (unsigned long code = 0; code < (1ul << names.size()); ++code) {
        std::map<std::string, bool> values;
        for (std::size_t k = 0; k < names.size(); ++k) values[names[k]] = (code >> k) & 1ul;
        if (left.eval(values) != right.eval(values)) return false;
    }
    return true;
}

}  // namespace fsig
