// ngspice measurement parser
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>

namespace fsig {

// A measurement is keyed by its point and its quantity
using MeasureKey = std::pair<std::string, std::string>;
using Measurements = std::map<MeasureKey, double>;

// Read the `fsig POINT QUANTITY VALUE` lines of an ngspice log. Every expected key must appear
// exactly once with a finite number; anything else, or an ngspice error line, throws.
Measurements parse_measurements(const std::string& log, const std::set<MeasureKey>& expected);

// Keep only the measurement lines of a log, for the cache
std::string measurement_lines(const std::string& log);

}  // namespace fsig
