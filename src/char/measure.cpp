// ngspice measurement parser
#include "char/measure.h"

#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace fsig {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> tokens;
    std::string token;
    while (in >> token) tokens.push_back(token);
    return tokens;
}

bool is_error_line(const std::string& line) {
    static const char* const markers[] = {"Error", "ERROR", "error:", "failed", "aborted",
                                          "Timestep too small", "singular matrix"};
    for (const char* marker : markers)
        if (line.find(marker) != std::string::npos) return true;
    return false;
}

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

std::string measurement_lines(const std::string& log) {
    std::istringstream in(log);
    std::string line;
    std::string out;
    while (std::getline(in, line))
        if (line.rfind("fsig", 0) == 0) out += line + "\n";
    return out;
}

Measurements parse_measurements(const std::string& log, const std::set<MeasureKey>& expected) {
    Measurements values;
    std::istringstream in(log);
    std::string line;
    int line_number = 0;

    while (std::getline(in, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();

        // Fail on any simulator error
        if (is_error_line(line))
            throw std::runtime_error("ngspice line " + std::to_string(line_number) + ": " + line);
        if (line.rfind("fsig", 0) != 0) continue;

        // Check the shape of a measurement line
        const auto tokens = split(line);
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

}  // namespace fsig
