// Timing shifts between netlist policies
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace fsig {

// Two policies of one comparison, the shift being first minus second
struct PolicyPair {
    std::string first;
    std::string second;

    std::string label() const { return first + ":" + second; }
};

// Reads "grounded:coupled"
PolicyPair parse_policy_pair(const std::string& text);

// The pairs of the report when none is named
std::vector<PolicyPair> default_policy_pairs();

// One table point, the second table read at the first table's slew and load
struct PointShift {
    double slew = 0.0;      // ns
    double load = 0.0;      // pF
    double first = 0.0;     // ns
    double second = 0.0;    // ns
    double shift = 0.0;     // ns
    double percent = 0.0;   // of the second value
};

// Shift at every point of the first table. Equal axes are compared point by point, and
// otherwise the second table is interpolated at the first table's points.
std::vector<PointShift> table_shifts(const Table& first, const Table& second);

double median(std::vector<double> values);

// Index of the largest absolute value, the first one on a tie
std::size_t worst_index(const std::vector<double>& values);

// One figure of the report
struct ShiftFigure {
    std::string library;
    std::string cell;
    std::string corner;
    std::string first;
    std::string second;
    std::string kind;          // delay, transition, sigma or capacitance
    std::string pin;           // the output of a table, the input of a capacitance
    std::string related_pin;
    std::string timing_sense;
    std::string when;          // condition of a conditioned timing group, else empty
    std::string quantity;      // cell_rise, ..., rise_capacitance, fall_capacitance
    std::string sigma_type;    // early or late for a sigma figure, else empty
    std::string statistic;     // median, worst or value
    double shift = 0.0;        // ps, or fF for a capacitance
    double percent = 0.0;
    std::optional<double> slew;          // ns
    std::optional<double> load;          // pF
    std::optional<double> first_value;   // ps or fF
    std::optional<double> second_value;
};

// Names of one comparison, for the figures and the messages
struct ShiftContext {
    std::string library;
    std::string corner;
    PolicyPair pair;
    std::string first_path;
    std::string second_path;
};

// Every figure of one cell in two policies. An arc, table, sigma table or pin capacitance present
// in one policy only fails, and so does a three-state output.
std::vector<ShiftFigure> compare_cells(const Cell& first, const Cell& second, const ShiftContext& context);

}  // namespace fsig
