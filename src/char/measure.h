// ngspice measurement parser
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "run/pool.h"

namespace fsig {

// A measurement is keyed by its point and its quantity
using MeasureKey = std::pair<std::string, std::string>;
using Measurements = std::map<MeasureKey, double>;

// Read the `fsig POINT QUANTITY VALUE` lines that the pool hands back. Every expected key must
// appear exactly once with a finite number; any other line, or a missing or repeated key, throws.
Measurements parse_measurements(const std::string& lines, const std::set<MeasureKey>& expected);

// A rendered deck and the measurements that it must print
struct Deck {
    std::string name;
    std::string text;
    std::set<MeasureKey> expected;
};

// Run decks on the pool, each checked before it is cached, and parse their measurements
std::vector<Measurements> run_decks(const DeckPool& pool, const std::vector<Deck>& decks);

}  // namespace fsig
