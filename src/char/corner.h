// Corner table of cells.toml
#pragma once

#include <string>

#include "liberty/header.h"

namespace fsig {

struct Corner {
    std::string name;            // tt_025C_1v80
    std::string section;         // nominal model section
    std::string mismatch;        // Monte Carlo model section
    double vdd = 0.0;            // V
    double temp = 0.0;           // C
};

// The corner of that name in the [[corner]] table of a cells.toml
Corner read_corner(const std::string& path, const std::string& name);

// Refuse a header whose default operating conditions, nom_voltage or nom_temperature disagree
// with the corner
void check_header_corner(const LibraryHeader& header, const Corner& corner);

}  // namespace fsig
