// SPICE numbers
#pragma once

#include <string>

namespace fsig {

// Unit text that may follow the scale factor of a value
enum class ValueUnit { none, farad, ohm };

// Parse a SPICE number such as 1.5f, 2.3e-15, 0.7fF, 1meg or 10kOhm.
// The scale factors are t g meg k m u n p f a, in any case, so 1M is a
// milli and 1F is a femto, exactly as SPICE reads them. The only text
// accepted after the scale factor is the unit (F or Ohm), because SPICE
// would silently ignore a misspelt one. Throws std::runtime_error.
double parse_spice_value(const std::string& text, ValueUnit unit = ValueUnit::none);

}  // namespace fsig
