// Liberty function expressions
#pragma once

#include <map>
#include <string>
#include <vector>

namespace fsig {

// Variables of an expression, sorted
std::vector<std::string> function_variables(const std::string& expression);

bool evaluate_function(const std::string& expression, const std::map<std::string, bool>& values);

// True when both expressions agree on every assignment of their variables
bool same_function(const std::string& first, const std::string& second);

}  // namespace fsig
