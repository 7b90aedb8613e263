// ngspice measurement parser
#include "char/measure.h"

#include "common/text.h"

#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace fsig {

namespace {

double parse_number(const std::string& text, int line_number) {
    const char* begin = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0')
        throw std::runtime_error("measurement line " + std::to_string(line_number) +
                                 ": value '" + text + "' is not a number");
    if (!std::isfinite(value))
        throw std::runtime_error("measurement line " + std::to_string(line_number) +
                                 ": value '" + text + "' is not finite");
    return value;
}

}  // namespace

Measurements parse_measurements(const std::string& lines, const std::set<MeasureKey>& expected) {
    Measurements values;
    std::istringstream in(lines);
    std::string line;
    int line_number = 0;

    while (std::getline(in, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;

        // Check the shape of a measurement line
        const auto tokens = split_words(line);
        if (tokens.size() != 4 || tokens[0] != "fsig")
            throw std::runtime_error("measurement line " + std::to_string(line_number) +
                                     " is garbled: '" + line + "'");
        const MeasureKey key{tokens[1], tokens[2]};
        if (!expected.count(key))
            throw std::runtime_error("measurement line " + std::to_string(line_number) +
                                     " is not expected: '" + line + "'");
        if (values.count(key))
            throw std::runtime_error("measurement line " + std::to_string(line_number) +
                                     " repeats " + key.first + " " + key.second);
        values[key] = parse_number(tokens[3], line_number);
    }

    // Require every expected measurement
    for (const auto& key : expected)
        if (!values.count(key))
            throw std::runtime_error("measurement " + key.first + " " + key.second + " is missing");
    return values;
}

std::vector<Measurements> run_decks(const DeckPool& pool, const std::vector<Deck>& decks) {
    // Keep the measurements that each check parses, cached or fresh
    std::vector<Measurements> results(decks.size());
    std::vector<DeckJob> jobs;
    for (std::size_t k = 0; k < decks.size(); ++k)
        jobs.push_back({decks[k].name, decks[k].text, [&results, &decks, k](const std::string& lines) {
                            results[k] = parse_measurements(lines, decks[k].expected);
                        }});
    pool.run(jobs);
    return results;
}

}  // namespace fsig
