// NLDM table interpolation
#include "liberty/interpolate.h"

#include <cmath>
#include <cstddef>
#include <stdexcept>

#include <fmt/format.h>

namespace fsig {

namespace {

void check_axis(const std::vector<double>& axis, const char* name) {
    if (axis.empty())
        throw std::runtime_error(fmt::format("cannot interpolate: {} is empty", name));
    for (std::size_t index = 1; index < axis.size(); ++index)
        if (!(axis[index] > axis[index - 1]))
            throw std::runtime_error(fmt::format("cannot interpolate: {} is not strictly increasing at entry {}",
                                                 name, index + 1));
}

// Lower index of the interval used for a value, the end interval outside the axis
std::size_t interval(const std::vector<double>& axis, double value) {
    if (axis.size() < 2 || value <= axis.front())
        return 0;
    if (value >= axis.back())
        return axis.size() - 2;
    std::size_t lower = 0;
    std::size_t upper = axis.size() - 1;
    while (upper - lower > 1) {
        std::size_t middle = (lower + upper) / 2;
        if (value >= axis[middle])
            lower = middle;
        else
            upper = middle;
    }
    return lower;
}

double fraction(const std::vector<double>& axis, std::size_t lower, double value) {
    if (axis.size() < 2)
        return 0.0;
    return (value - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

}  // namespace

double interpolate(const Table& table, double slew, double load) {
    if (!std::isfinite(slew) || !std::isfinite(load))
        throw std::runtime_error("cannot interpolate at a non-finite point");

    // Return the single value of a table without axes
    if (table.index_1.empty() && table.index_2.empty()) {
        if (table.values.size() != 1 || table.values.front().size() != 1)
            throw std::runtime_error("cannot interpolate: a table without axes must hold exactly one value");
        return table.values.front().front();
    }

    check_axis(table.index_1, "index_1");
    check_axis(table.index_2, "index_2");
    if (table.values.size() != table.index_1.size())
        throw std::runtime_error(fmt::format("cannot interpolate: {} rows for {} slews", table.values.size(),
                                             table.index_1.size()));
    for (const std::vector<double>& row : table.values)
        if (row.size() != table.index_2.size())
            throw std::runtime_error(fmt::format("cannot interpolate: a row has {} values for {} loads", row.size(),
                                                 table.index_2.size()));
    std::size_t row = interval(table.index_1, slew);
    std::size_t column = interval(table.index_2, load);
    double along_slew = fraction(table.index_1, row, slew);
    double along_load = fraction(table.index_2, column, load);
    std::size_t next_row = table.index_1.size() < 2 ? row : row + 1;
    std::size_t next_column = table.index_2.size() < 2 ? column : column + 1;

    double y00 = table.values[row][column];
    double y01 = table.values[row][next_column];
    double y10 = table.values[next_row][column];
    double y11 = table.values[next_row][next_column];
    return (1 - along_slew) * (1 - along_load) * y00 + (1 - along_slew) * along_load * y01 +
           along_slew * (1 - along_load) * y10 + along_slew * along_load * y11;
}

}  // namespace fsig
