// NLDM table interpolation
#pragma once

#include "liberty/model.h"

namespace fsig {

// Bilinear in the index values as OpenSTA does it, with linear extrapolation from the end
// interval. An axis of one entry holds the table constant along that axis, and a table
// without axes is a constant.
double interpolate(const Table& table, double slew, double load);

}  // namespace fsig
