// Deck rendering for combinational arcs
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/arcs.h"
#include "char/measure.h"
#include "liberty/header.h"

namespace fsig {

struct DeckPoint {
    double slew = 0.0;   // ns
    double load = 0.0;   // pF, outside the cell
};

struct DeckState {
    SideState state;
    std::vector<DeckPoint> points;
};

struct DeckSpec {
    std::string title;
    std::string cell;
    std::vector<std::string> ports;        // subcircuit order
    std::string netlist_text;              // the subcircuit, written into the deck
    std::string models;                    // loaded through the run folder's model link, by file name
    std::string section;
    double vdd = 1.8;
    double temp = 25.0;
    std::string ngspice_version;
    std::string model_fingerprint;
    std::vector<std::string> inputs;
    std::map<std::string, double> supplies;   // pg pin to volts
    std::string output;
    Thresholds thresholds;                 // fractions of the swing, from the hd header
    double derate = 1.0;                   // slew_derate_from_library
    double ramp_factor = 1.0 / 0.6;        // full-swing ramp per unit of Liberty slew
    double drive_ohms = 0.0;               // measured drive resistance, which sets each hold time
    double settle_cap = 5e-15;             // farads of the cell's own output, added to the load in the hold
    std::optional<long> seed;              // mismatch seed of a Monte Carlo sample, none for a nominal deck
    std::vector<DeckState> states;
};

// Input load of one edge in pF: the charge up to the delay threshold over the swing to it, and the whole edge's
// charge over the whole swing
struct EdgeLoad {
    double to_threshold = 0.0;
    double whole_edge = 0.0;
};

// Results of one point, by output edge, in ns and pF
struct PointResult {
    double cell_rise = 0.0;
    double cell_fall = 0.0;
    double rise_transition = 0.0;
    double fall_transition = 0.0;
    double input_rise_capacitance = 0.0;  // weighted from the two loads below by whole_edge_weight in deck.cpp
    double input_fall_capacitance = 0.0;
    EdgeLoad input_rise_load;
    EdgeLoad input_fall_load;
};

Deck render_deck(const DeckSpec& spec, const std::string& deck_template, const std::string& state_template,
                 const std::string& job_name);

// Deck of the drive transient: one point per state, whose settling times the drive template prints
Deck render_drive_deck(const DeckSpec& spec, const std::string& deck_template, const std::string& drive_template,
                       const std::string& job_name);

// RC time constants in each hold: twice the time that an RC output takes to settle within 1% of its rail
double hold_time_constants();

// Drive resistance from the settling times of a drive deck: the slowest state and edge, taken as an RC
// that settles within 1% of the rail in that time at the load of the point plus the own output guess, which may not
// exceed the drive resistance that the deck was rendered with
double decode_drive(const DeckSpec& spec, const Measurements& values);

// Map the raw measurements of one state to rise and fall figures; a level that did not settle throws.
// A table transition is the measured threshold-to-threshold time divided by the derate.
std::vector<PointResult> decode_state(const DeckSpec& spec, std::size_t state_index,
                                      const Measurements& values);

std::string spice_number(double value);

// Refuse a header whose time or load unit is not the ns and pF that every written value uses
void check_written_units(const LibraryHeader& header);

// Replace every {{NAME}} of a template; a field left unfilled throws
std::string fill_template(std::string text, const std::map<std::string, std::string>& fields);

}  // namespace fsig
