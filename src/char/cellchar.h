// Cell characterisation on a grid
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/deck.h"
#include "liberty/header.h"
#include "liberty/interface.h"
#include "liberty/model.h"
#include "run/pool.h"

namespace fsig {

struct Axes {
    std::vector<double> slew;   // ns
    std::vector<double> load;   // pF
};

struct CharSetup {
    std::string title;                 // cell, corner and policy, for the deck title
    std::string job_name;
    CellInterface interface;           // from the kit's Liberty: pins, function, area, axes
    LibraryHeader header;              // from the hd Liberty of the corner
    std::string netlist_text;
    std::string policy;                // from the netlist's first line
    std::vector<std::string> ports;
    std::string models;
    std::string section;
    double vdd = 1.8;
    double temp = 25.0;
    double drive_ohms = 0.0;           // measured by measure_drives before any grid deck
    std::string ngspice_version;
    std::string model_fingerprint;
    std::string deck_template;
    std::string state_template;
    std::string drive_template;
};

// Upper bound of the drive resistance that the drive transient allows for; its hold is long enough
// for an output of this resistance to settle
constexpr double drive_probe_ohms = 1e6;

// The one output pin and the input pins of a combinational cell
const PinInterface& single_output(const CellInterface& cell);
std::vector<std::string> input_pins(const CellInterface& cell);

// Base axes of the output pin from the kit's index values, which must agree across its tables
Axes kit_axes(const CellInterface& cell);

// Deck of every side state at the given points
DeckSpec make_spec(const CharSetup& setup, const std::vector<DeckPoint>& points);

// Measure the drive resistance of every setup by one transient per side state at the largest load and
// smallest slew, run side by side on the pool, and store it in the setup
void measure_drives(const std::vector<CharSetup*>& setups, const Axes& axes, const DeckPool& pool);

// Per state, per point results of a spec
std::vector<std::vector<PointResult>> simulate(const DeckSpec& spec, const CharSetup& setup,
                                               const DeckPool& pool);

// Per state, per point results of several specs, run side by side on the pool
std::vector<std::vector<std::vector<PointResult>>> simulate_all(const std::vector<DeckSpec>& specs,
                                                                const std::vector<const CharSetup*>& setups,
                                                                const DeckPool& pool);

// Rise and fall capacitance of one input: midway between the least and the largest over its side states at the
// point of the middle slew (nearest the geometric centre of the slew axis) and the first load
struct PinCapacitance {
    double rise = 0.0;
    double fall = 0.0;
};
PinCapacitance pin_capacitance(const DeckSpec& spec, const Axes& axes,
                               const std::vector<std::vector<PointResult>>& results, const std::string& pin);

// Simulate the full grid and build the Liberty cell, each group holding the slowest state
Cell characterise(const CharSetup& setup, const Axes& axes, const DeckPool& pool);

// Timing groups from per-state grid results, one for each related pin and sense
std::vector<TimingGroup> group_tables(const DeckSpec& spec, const Axes& axes,
                                      const std::vector<std::vector<PointResult>>& results);

// Policies that a netlist's first line can name, `* CELL POLICY, ...`
const std::vector<std::string>& netlist_policies();

// Refuse a policy name that is not one of them
void check_policy_name(const std::string& policy);

// Cell and policy that the first line of a netlist names; throws when the line is not of that form
struct NetlistTitle {
    std::string cell;
    std::string policy;
};
NetlistTitle parse_netlist_title(const std::string& line, const std::string& path);

// Read a netlist through the parasitic reader, check that its first line and its subcircuit name the
// setup's cell, and fill the setup, its policy from that line
void load_netlist(CharSetup& setup, const std::string& path);

}  // namespace fsig
