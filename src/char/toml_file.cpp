// TOML input files
#include "char/toml_file.h"

#include <fstream>
#include <stdexcept>

namespace fsig {

toml::table read_toml_file(const std::string& path, const std::string& what, const std::string& hint) {
    if (!std::ifstream(path))
        throw std::runtime_error("cannot read the " + what + " " + path + (hint.empty() ? "" : "; " + hint));
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ": " + std::string(error.description()));
    }
}

}  // namespace fsig
