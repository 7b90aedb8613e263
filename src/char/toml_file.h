// TOML input files
#pragma once

#include <string>

#include <toml++/toml.hpp>

namespace fsig {

// Parse a TOML file, naming it and what it holds when it is missing or garbled, with a hint
// for a missing one when there is one to give
toml::table read_toml_file(const std::string& path, const std::string& what, const std::string& hint = "");

}  // namespace fsig
