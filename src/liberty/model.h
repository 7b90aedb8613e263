// Cell model shared by the characteriser and the Liberty writer
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace fsig {

// One NLDM table: values[i][j] at index_1[i] (input slew, ns) and index_2[j] (load, pF).
// A table with both indices empty holds one value and is written with the scalar template.
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

// One LVF table: the early or late sigma of a delay or transition table, on its own sub-grid
struct SigmaTable {
    std::string kind;                     // cell_rise, cell_fall, rise_transition, fall_transition
    std::string sigma_type;               // early, late
    Table table;
};

// One timing group of an output pin
struct TimingGroup {
    std::string related_pin;
    std::string timing_sense;             // positive_unate, negative_unate, non_unate
    std::string timing_type;              // empty for combinational
    std::string when;                     // side state in Liberty syntax, empty for every state
    std::string sdf_cond;                 // the same state as an SDF condition, given with when
    std::optional<Table> cell_rise;
    std::optional<Table> cell_fall;
    std::optional<Table> rise_transition;
    std::optional<Table> fall_transition;
    std::vector<SigmaTable> sigma;        // written as ocv_sigma_KIND with sigma_type
};

struct Pin {
    std::string name;
    std::string direction;                // input, output, inout
    std::string function;                 // outputs only
    std::string three_state;              // outputs only, may be empty
    std::optional<double> capacitance;    // pF
    std::optional<double> rise_capacitance;
    std::optional<double> fall_capacitance;
    std::optional<double> max_capacitance;
    std::optional<double> max_transition;  // ns
    std::vector<TimingGroup> timing;
};

struct Cell {
    std::string name;
    double area = 0.0;
    std::vector<std::string> pg_pins;     // VGND VNB VPB VPWR as in the kit
    std::vector<Pin> pins;
};

}  // namespace fsig
