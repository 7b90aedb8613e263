// Liberty writer
#pragma once

#include <string>
#include <vector>

#include "liberty/header.h"
#include "liberty/model.h"

namespace fsig {

std::string format_library(const std::string& name, const LibraryHeader& header, const std::vector<Cell>& cells);

// Writes to a temporary name beside the path and renames it into place, with an optional
// first comment line that names the generator
void write_library(const std::string& path, const std::string& name, const LibraryHeader& header,
                   const std::vector<Cell>& cells, const std::string& generator = "");

}  // namespace fsig
