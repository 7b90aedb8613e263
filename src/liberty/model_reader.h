// Cell models from a written library
#pragma once

#include <vector>

#include "liberty/model.h"
#include "liberty/reader.h"

namespace fsig {

// Reads every cell of a library written by write_library, values included
std::vector<Cell> read_cells(const LibertyFile& file);

}  // namespace fsig
