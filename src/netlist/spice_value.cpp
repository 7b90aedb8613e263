// SPICE numbers
#include "netlist/spice_value.h"

#include "common/text.h"

#include <cctype>
#include <cstdlib>
#include <stdexcept>
#include <string_view>

#include <fmt/format.h>

namespace fsig {

namespace {

bool is_digit(char character) {
    return std::isdigit(static_cast<unsigned char>(character)) != 0;
}

// Return the length of the leading decimal number, or 0
std::size_t number_length(std::string_view text) {
    std::size_t position = 0;
    if (position < text.size() && (text[position] == '+' || text[position] == '-'))
        ++position;

    std::size_t digits = 0;
    while (position < text.size() && is_digit(text[position])) {
        ++position;
        ++digits;
    }
    if (position < text.size() && text[position] == '.') {
        ++position;
        while (position < text.size() && is_digit(text[position])) {
            ++position;
            ++digits;
        }
    }
    if (digits == 0)
        return 0;

    // Take an exponent only when digits follow it
    if (position < text.size() && (text[position] == 'e' || text[position] == 'E')) {
        std::size_t exponent = position + 1;
        if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-'))
            ++exponent;
        if (exponent < text.size() && is_digit(text[exponent])) {
            while (exponent < text.size() && is_digit(text[exponent]))
                ++exponent;
            position = exponent;
        }
    }
    return position;
}

}  // namespace

double parse_spice_value(const std::string& text, ValueUnit unit) {
    std::size_t length = number_length(text);
    if (length == 0) {
        if (!text.empty() && (text.front() == '{' || std::isalpha(static_cast<unsigned char>(text.front()))))
            throw std::runtime_error(fmt::format("'{}' is symbolic, and only numeric values are accepted", text));
        throw std::runtime_error(fmt::format("'{}' is not a number", text));
    }

    double value = std::strtod(text.substr(0, length).c_str(), nullptr);
    std::string rest = lower_case(std::string_view(text).substr(length));

    // Read the scale factor, meg before m
    double scale = 1.0;
    std::size_t used = 0;
    if (rest.compare(0, 3, "meg") == 0) {
        scale = 1e6;
        used = 3;
    } else if (!rest.empty()) {
        used = 1;
        switch (rest.front()) {
        case 't': scale = 1e12; break;
        case 'g': scale = 1e9; break;
        case 'k': scale = 1e3; break;
        case 'm': scale = 1e-3; break;
        case 'u': scale = 1e-6; break;
        case 'n': scale = 1e-9; break;
        case 'p': scale = 1e-12; break;
        case 'f': scale = 1e-15; break;
        case 'a': scale = 1e-18; break;
        default: used = 0; break;
        }
    }
    rest.erase(0, used);

    // Accept the unit of the element and nothing else
    bool unit_ok = rest.empty() || (unit == ValueUnit::farad && rest == "f") ||
                   (unit == ValueUnit::ohm && rest == "ohm");
    if (!unit_ok)
        throw std::runtime_error(fmt::format("'{}' has unknown text '{}' after the number", text, rest));
    return value * scale;
}

}  // namespace fsig
