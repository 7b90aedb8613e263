// Cell characterisation on a grid
#include "char/cellchar.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include "common/text.h"
#include "netlist/netlist.h"

namespace fsig {

namespace {

// Full-swing ramp duration per unit of Liberty slew, from the library's driver waveform
double ramp_factor(const LibraryHeader& header) {
    const double slew = 0.1;
    const auto points = header.driver_ramp(slew);
    if (points.size() < 2) throw std::runtime_error("driver waveform has fewer than two points");
    const auto& first = points.front();
    const auto& last = points.back();
    if (std::fabs(first.voltage) > 1e-9 || std::fabs(last.voltage - 1.0) > 1e-9 || !(last.time > first.time))
        throw std::runtime_error("driver waveform does not run from 0 to 1 of the swing");
    for (const auto& point : points) {
        const double straight = first.time + (last.time - first.time) * point.voltage;
        if (std::fabs(point.time - straight) > 1e-6 * (last.time - first.time))
            throw std::runtime_error("driver waveform is not a straight ramp, which the decks need");
    }
    return (last.time - first.time) / slew;
}

}  // namespace

const PinInterface& single_output(const CellInterface& cell) {
    if (cell.ff)
        throw std::runtime_error(cell.name + " is a flip-flop, and sequential cells are not characterised yet; this "
                                 "release characterises combinational cells with one output");
    const PinInterface* output = nullptr;
    for (const auto& pin : cell.pins)
        if (pin.direction == "output") {
            if (output) throw std::runtime_error(cell.name + " has more than one output pin");
            output = &pin;
        }
    if (!output) throw std::runtime_error(cell.name + " has no output pin");
    if (output->function.empty()) throw std::runtime_error(cell.name + " output " + output->name + " has no function");
    if (!output->three_state.empty())
        throw std::runtime_error(cell.name + ": three-state outputs (" + output->name +
                                 ") are not characterised yet; this release characterises combinational cells "
                                 "with one output");
    return *output;
}

std::vector<std::string> input_pins(const CellInterface& cell) {
    std::vector<std::string> names;
    for (const auto& pin : cell.pins)
        if (pin.direction == "input") names.push_back(pin.name);
    return names;
}

Axes kit_axes(const CellInterface& cell) {
    const PinInterface& output = single_output(cell);
    std::optional<Axes> axes;
    for (const auto& timing : output.timing)
        for (const auto& table : timing.tables) {
            if (table.variable_1 != "input_net_transition" || table.variable_2 != "total_output_net_capacitance")
                throw std::runtime_error(cell.name + ": table " + table.kind + " of " + timing.related_pin +
                                         " has variables " + table.variable_1 + ", " + table.variable_2 +
                                         ", not input_net_transition, total_output_net_capacitance");
            Axes found{table.index_1, table.index_2};
            if (!axes) {
                axes = found;
            } else if (axes->slew != found.slew || axes->load != found.load) {
                throw std::runtime_error(cell.name + ": the kit's tables of " + output.name +
                                         " disagree on their index, so a grid file is needed");
            }
        }
    if (!axes || axes->slew.size() < 2 || axes->load.size() < 2)
        throw std::runtime_error(cell.name + ": the kit gives no two-axis delay table for " + output.name);
    return *axes;
}

const std::vector<std::string>& netlist_policies() {
    static const std::vector<std::string> names{"plain", "coupled", "grounded", "reduced"};
    return names;
}

namespace {

std::string known_policies() {
    const auto& names = netlist_policies();
    std::string text;
    for (std::size_t k = 0; k < names.size(); ++k)
        text += (k == 0 ? "" : k + 1 == names.size() ? " or " : ", ") + names[k];
    return text;
}

bool is_policy(const std::string& name) {
    const auto& names = netlist_policies();
    return std::find(names.begin(), names.end(), name) != names.end();
}

}  // namespace

void check_policy_name(const std::string& policy) {
    if (!is_policy(policy))
        throw std::runtime_error("unknown policy '" + policy + "': a policy is " + known_policies());
}

NetlistTitle parse_netlist_title(const std::string& line, const std::string& path) {
    const auto words = split_words(line);
    const bool shaped = words.size() >= 3 && words[0] == "*" && words[2].size() > 1 && words[2].back() == ',';
    if (!shaped || !is_policy(words[2].substr(0, words[2].size() - 1)))
        throw std::runtime_error(path + ": first line '" + line + "' is not `* CELL POLICY, ...` with POLICY one of " +
                                 known_policies());
    return {words[1], words[2].substr(0, words[2].size() - 1)};
}

void load_netlist(CharSetup& setup, const std::string& path) {
    const Netlist netlist = read_netlist(path);
    if (netlist.name != setup.interface.name)
        throw std::runtime_error(path + " holds subcircuit " + netlist.name + ", not " + setup.interface.name);

    // Take the policy from the first line, which must name the same cell
    std::ifstream in(path);
    std::string line;
    std::getline(in, line);
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const NetlistTitle title = parse_netlist_title(line, path);
    if (title.cell != setup.interface.name)
        throw std::runtime_error(path + ": first line names cell " + title.cell + ", not " + setup.interface.name);
    setup.policy = title.policy;

    std::ostringstream text;
    write_netlist(netlist, text);
    setup.netlist_text = text.str();
    setup.ports = netlist.ports;
}

DeckSpec make_spec(const CharSetup& setup, const std::vector<DeckPoint>& points) {
    const CellInterface& cell = setup.interface;
    const PinInterface& output = single_output(cell);
    const auto inputs = input_pins(cell);
    const auto states = enumerate_side_states(BoolExpr::parse(output.function), output.name, inputs);
    if (states.empty()) throw std::runtime_error(cell.name + ": no input controls " + output.name);

    DeckSpec spec;
    spec.title = setup.title;
    spec.cell = cell.name;
    spec.ports = setup.ports;
    spec.netlist_text = setup.netlist_text;
    spec.models = setup.models;
    spec.section = setup.section;
    spec.vdd = setup.vdd;
    spec.temp = setup.temp;
    spec.ngspice_version = setup.ngspice_version;
    spec.model_fingerprint = setup.model_fingerprint;
    spec.inputs = inputs;
    spec.output = output.name;
    spec.drive_ohms = setup.drive_ohms;

    // Tie the supply pins by their kind
    for (const auto& pin : cell.pg_pins) {
        if (pin == "VPWR" || pin == "VPB") spec.supplies[pin] = setup.vdd;
        else if (pin == "VGND" || pin == "VNB") spec.supplies[pin] = 0.0;
        else throw std::runtime_error(cell.name + ": supply pin " + pin + " has no known level");
    }
    for (const auto& port : setup.ports) {
        const bool known = spec.supplies.count(port) || port == output.name ||
                           std::find(inputs.begin(), inputs.end(), port) != inputs.end();
        if (!known) throw std::runtime_error(cell.name + ": netlist port " + port + " is not a pin of the kit's cell");
    }

    // Take thresholds and the ramp from the hd header
    check_written_units(setup.header);
    spec.thresholds = setup.header.thresholds();
    spec.derate = setup.header.slew_derate();
    spec.ramp_factor = ramp_factor(setup.header);

    for (const auto& state : states) spec.states.push_back({state, points});
    return spec;
}

std::vector<std::vector<std::vector<PointResult>>> simulate_all(const std::vector<DeckSpec>& specs,
                                                                const std::vector<const CharSetup*>& setups,
                                                                const DeckPool& pool) {
    if (specs.size() != setups.size()) throw std::logic_error("simulate_all needs one setup for each spec");
    std::vector<Deck> decks;
    for (std::size_t k = 0; k < specs.size(); ++k)
        decks.push_back(render_deck(specs[k], setups[k]->deck_template, setups[k]->state_template,
                                    setups[k]->job_name));
    const auto measured = run_decks(pool, decks);

    // Decode every state of every deck
    std::vector<std::vector<std::vector<PointResult>>> results(specs.size());
    for (std::size_t k = 0; k < specs.size(); ++k)
        for (std::size_t state = 0; state < specs[k].states.size(); ++state)
            results[k].push_back(decode_state(specs[k], state, measured[k]));
    return results;
}

void measure_drives(const std::vector<CharSetup*>& setups, const Axes& axes, const DeckPool& pool) {
    if (axes.slew.empty() || axes.load.empty()) throw std::runtime_error("drive transient needs the cell's axes");
    const DeckPoint point{*std::min_element(axes.slew.begin(), axes.slew.end()),
                          *std::max_element(axes.load.begin(), axes.load.end())};

    // Render one drive deck per setup with the probe's long hold
    std::vector<DeckSpec> specs;
    std::vector<Deck> decks;
    for (CharSetup* setup : setups) {
        CharSetup probe = *setup;
        probe.drive_ohms = drive_probe_ohms;
        specs.push_back(make_spec(probe, {point}));
        decks.push_back(render_drive_deck(specs.back(), setup->deck_template, setup->drive_template,
                                          setup->job_name + ".drive"));
    }
    const auto measured = run_decks(pool, decks);

    // Keep each setup's slowest state and edge
    for (std::size_t k = 0; k < setups.size(); ++k) setups[k]->drive_ohms = decode_drive(specs[k], measured[k]);
}

std::vector<std::vector<PointResult>> simulate(const DeckSpec& spec, const CharSetup& setup,
                                               const DeckPool& pool) {
    return simulate_all({spec}, {&setup}, pool).at(0);
}

std::vector<TimingGroup> group_tables(const DeckSpec& spec, const Axes& axes,
                                      const std::vector<std::vector<PointResult>>& results) {
    const std::size_t rows = axes.slew.size(), columns = axes.load.size();
    std::vector<TimingGroup> groups;

    // Find the related pins whose side state selects the sense
    std::map<std::string, std::set<std::string>> senses;
    for (const auto& entry : spec.states) senses[entry.state.input].insert(entry.state.sense);

    for (std::size_t index = 0; index < spec.states.size(); ++index) {
        const SideState& state = spec.states[index].state;
        if (results.at(index).size() != rows * columns)
            throw std::runtime_error("state " + std::to_string(index) + " has no result for every grid point");

        // Give each such state its own group with its condition, so that an SDF COND reads back onto it.
        // The other states of one pin and sense share a group that holds the slowest, with no condition.
        const bool conditional = senses[state.input].size() > 1;
        const std::string when = conditional ? side_label(state) : std::string();

        // Find or open the group of this related pin, sense and condition
        auto group = std::find_if(groups.begin(), groups.end(), [&](const TimingGroup& candidate) {
            return candidate.related_pin == state.input && candidate.timing_sense == state.sense &&
                   candidate.when == when;
        });
        if (group == groups.end()) {
            TimingGroup fresh;
            fresh.related_pin = state.input;
            fresh.timing_sense = state.sense;
            fresh.when = when;
            if (conditional) fresh.sdf_cond = sdf_condition(state);
            const Table empty{axes.slew, axes.load,
                              std::vector<std::vector<double>>(rows, std::vector<double>(columns, -1e30))};
            fresh.cell_rise = fresh.cell_fall = fresh.rise_transition = fresh.fall_transition = empty;
            groups.push_back(fresh);
            group = groups.end() - 1;
        }

        // Keep the slowest state at each point
        for (std::size_t i = 0; i < rows; ++i)
            for (std::size_t j = 0; j < columns; ++j) {
                const PointResult& point = results[index][i * columns + j];
                auto keep = [&](std::optional<Table>& table, double value) {
                    table->values[i][j] = std::max(table->values[i][j], value);
                };
                keep(group->cell_rise, point.cell_rise);
                keep(group->cell_fall, point.cell_fall);
                keep(group->rise_transition, point.rise_transition);
                keep(group->fall_transition, point.fall_transition);
            }
    }
    return groups;
}

PinCapacitance pin_capacitance(const DeckSpec& spec, const Axes& axes,
                               const std::vector<std::vector<PointResult>>& results, const std::string& pin) {
    // Find the middle slew
    std::size_t middle = 0;
    const double centre = std::sqrt(axes.slew.front() * axes.slew.back());
    for (std::size_t i = 0; i < axes.slew.size(); ++i)
        if (std::fabs(std::log(axes.slew[i] / centre)) < std::fabs(std::log(axes.slew[middle] / centre))) middle = i;
    const std::size_t point = middle * axes.load.size();

    // Find the least and the largest over the pin's side states
    PinCapacitance least{std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
    PinCapacitance largest;
    std::size_t states = 0;
    for (std::size_t index = 0; index < spec.states.size(); ++index)
        if (spec.states[index].state.input == pin) {
            const PointResult& measured = results.at(index).at(point);
            // Refuse a value that is not finite and positive
            for (const double value : {measured.input_rise_capacitance, measured.input_fall_capacitance})
                if (!(value > 0.0) || !std::isfinite(value))
                    throw std::runtime_error(spec.cell + ": input " + pin +
                                             " has a capacitance that is not finite and positive");
            least.rise = std::min(least.rise, measured.input_rise_capacitance);
            least.fall = std::min(least.fall, measured.input_fall_capacitance);
            largest.rise = std::max(largest.rise, measured.input_rise_capacitance);
            largest.fall = std::max(largest.fall, measured.input_fall_capacitance);
            ++states;
        }
    if (states == 0)
        throw std::runtime_error(spec.cell + ": input " + pin + " controls no arc, so its capacitance is unmeasured");

    // Write the value midway between them, which misses the two outer states by the same charge and any other by less
    return {0.5 * (least.rise + largest.rise), 0.5 * (least.fall + largest.fall)};
}

Cell characterise(const CharSetup& setup, const Axes& axes, const DeckPool& pool) {
    const CellInterface& kit = setup.interface;
    std::vector<DeckPoint> points;
    for (double slew : axes.slew)
        for (double load : axes.load) points.push_back({slew, load});
    const DeckSpec spec = make_spec(setup, points);
    const auto results = simulate(spec, setup, pool);

    Cell cell;
    cell.name = kit.name;
    cell.area = kit.area;
    cell.pg_pins = kit.pg_pins;

    for (const auto& kit_pin : kit.pins) {
        Pin pin;
        pin.name = kit_pin.name;
        pin.direction = kit_pin.direction;
        if (kit_pin.direction == "input") {
            const PinCapacitance measured = pin_capacitance(spec, axes, results, pin.name);
            pin.rise_capacitance = measured.rise;
            pin.fall_capacitance = measured.fall;
            pin.capacitance = 0.5 * (measured.rise + measured.fall);
        } else {
            pin.function = kit_pin.function;
            pin.max_capacitance = axes.load.back();
            pin.max_transition = axes.slew.back();
            pin.timing = group_tables(spec, axes, results);
        }
        cell.pins.push_back(pin);
    }
    return cell;
}

}  // namespace fsig
