// Cell interface from a kit library
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/reader.h"

namespace fsig {

// Axes of one timing table, whose values are never read
struct TableAxes {
    std::string kind;                     // cell_rise, cell_fall, rise_transition, ...
    std::string template_name;
    std::string variable_1;
    std::string variable_2;
    std::vector<double> index_1;          // empty for a scalar table
    std::vector<double> index_2;
};

struct TimingInterface {
    std::string related_pin;
    std::string timing_sense;
    std::string timing_type;
    std::vector<TableAxes> tables;
};

struct PinInterface {
    std::string name;
    std::string direction;
    std::string function;
    std::string three_state;
    std::vector<TimingInterface> timing;
};

struct FlipFlopInterface {
    std::string state;                    // first ff argument (IQ)
    std::string state_inverted;           // second ff argument (IQ_N)
    std::string clocked_on;
    std::string next_state;
    std::string clear;
    std::string preset;
};

struct CellInterface {
    std::string name;
    double area = 0.0;
    std::vector<std::string> pg_pins;
    std::vector<PinInterface> pins;
    std::optional<FlipFlopInterface> ff;

    const PinInterface& pin(const std::string& pin_name) const;
};

// Union of the delay table axes of one output pin against one related pin
struct ArcAxes {
    std::string pin;
    std::string related_pin;
    std::vector<double> slew;             // ns
    std::vector<double> load;             // pF
};

CellInterface read_cell_interface(const LibertyFile& file, const std::string& cell_name);
std::vector<ArcAxes> union_axes(const CellInterface& cell);

}  // namespace fsig
