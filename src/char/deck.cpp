// Deck rendering for combinational arcs
#include "char/deck.h"

#include "common/text.h"
#include "run/cache.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <stdexcept>

namespace fsig {

namespace {

const char* const quantities[] = {"delay1", "slew1", "delay2", "slew2", "charge1",
                                  "charge2", "whole1", "whole2", "level1", "level2"};

const char* const drive_quantities[] = {"settle1", "settle2"};

// Settled output must lie within this share of the swing from its rail
constexpr double settle_tolerance = 0.01;

// Weight of the whole edge's load in a written pin capacitance, the rest going to the load up to the delay
// threshold: a fitted value, whose range the section "Decks" of the characterisation method gives
constexpr double whole_edge_weight = 0.45;

std::string replace_all(std::string text, const std::string& from, const std::string& to) {
    std::size_t position = 0;
    while ((position = text.find(from, position)) != std::string::npos) {
        text.replace(position, from.size(), to);
        position += to.size();
    }
    return text;
}

// ngspice's compose takes at most 998 values, one of which is the trailing unused entry
constexpr std::size_t block_points = 997;

// Keep every point number below 10^6, which ngspice's echo would print in exponent form
constexpr std::size_t most_states = 100;

std::string point_name(std::size_t state, std::size_t point) {
    return std::to_string(state * 10000 + point);
}

}  // namespace

std::string spice_number(double value) { return fmt::format("{:.9g}", value); }

void check_written_units(const LibraryHeader& header) {
    if (header.time_unit != "1ns")
        throw std::runtime_error("header time_unit is " + header.time_unit + ", and fsig writes every time in 1ns");
    if (header.capacitive_load_scale != 1.0 || lower_case(header.capacitive_load_unit) != "pf")
        throw std::runtime_error(fmt::format("header capacitive_load_unit is ({}, {}), and fsig writes every load in "
                                             "(1, pf)", header.capacitive_load_scale, header.capacitive_load_unit));
    if (!(header.slew_derate() > 0.0) || header.slew_derate() > 1.0)
        throw std::runtime_error(fmt::format("header slew_derate_from_library {} is not in (0, 1]",
                                             header.slew_derate()));
}

std::string fill_template(std::string text, const std::map<std::string, std::string>& fields) {
    for (const auto& [name, value] : fields) text = replace_all(text, "{{" + name + "}}", value);
    const auto left = text.find("{{");
    if (left != std::string::npos)
        throw std::runtime_error("deck template leaves " + text.substr(left, text.find("}}", left) - left + 2) +
                                 " unfilled");
    return text;
}

double hold_time_constants() { return 2.0 * std::log(1.0 / settle_tolerance); }

namespace {

template <typename Quantities>
Deck render_any(const DeckSpec& spec, const std::string& deck_template, const std::string& state_template,
                const std::string& job_name, const Quantities& quantities) {
    if (spec.states.empty()) throw std::runtime_error("deck " + job_name + " has no state to measure");
    if (!(spec.drive_ohms > 0.0)) throw std::runtime_error("deck " + job_name + " has no drive resistance");
    const std::string model_file = std::filesystem::path(spec.models).filename().string();
    if (model_file.empty() || spec.model_fingerprint.empty())
        throw std::runtime_error("deck " + job_name + " needs a model file and its fingerprint");
    const double vdd = spec.vdd;
    const Thresholds& levels = spec.thresholds;
    Deck deck;
    deck.name = job_name;

    // Render each side state
    std::string body;
    for (std::size_t index = 0; index < spec.states.size(); ++index) {
        const DeckState& deck_state = spec.states[index];
        const SideState& state = deck_state.state;
        if (deck_state.points.empty() || deck_state.points.size() >= 10000)
            throw std::runtime_error("state " + std::to_string(index) + " needs 1 to 9999 points");
        if (index >= most_states)
            throw std::runtime_error(fmt::format("a deck holds at most {} states", most_states));

        std::string alter_side;
        for (const auto& [pin, value] : state.side) {
            const double level = value ? vdd : 0.0;
            alter_side += fmt::format("alter @v{}[pulse] = [ {} {} 0 1p 1p 1 2 ]\n", lower_case(pin),
                                      spice_number(level), spice_number(level));
        }

        for (const auto& point : deck_state.points)
            if (!(point.slew > 0.0) || !(point.load >= 0.0))
                throw std::runtime_error("deck point needs a positive slew and a load of zero or more");

        // Edge 1 is the input rise; a negative unate output falls on it
        const bool positive = state.sense == "positive_unate";
        if (!positive && state.sense != "negative_unate")
            throw std::runtime_error("state sense must be positive_unate or negative_unate");
        const double out1_mid = (positive ? levels.output_rise : levels.output_fall) * vdd;
        const double out2_mid = (positive ? levels.output_fall : levels.output_rise) * vdd;
        const double rise_from = levels.slew_lower_rise * vdd, rise_to = levels.slew_upper_rise * vdd;
        const double fall_from = levels.slew_upper_fall * vdd, fall_to = levels.slew_lower_fall * vdd;

        std::map<std::string, std::string> fields{
            {"INPUT", lower_case(state.input)},
            {"OUTPUT", lower_case(state.output)},
            {"SENSE", state.sense},
            {"SIDE", side_label(state)},
            {"ALTER_SIDE", alter_side},
            {"RAMP_FACTOR", spice_number(spec.ramp_factor)},
            {"SETTLE_BASE", "100p"},
            {"SETTLE_OHMS", spice_number(spec.drive_ohms * hold_time_constants())},
            {"SETTLE_CAP", spice_number(spec.settle_cap)},
            {"START", "50p"},
            {"CHARGE_RISE", spice_number(levels.output_rise)},
            {"CHARGE_FALL", spice_number(1.0 - levels.output_fall)},
            {"VDD", spice_number(vdd)},
            {"IN_RISE", spice_number(levels.input_rise * vdd)},
            {"IN_FALL", spice_number(levels.input_fall * vdd)},
            {"OUT1_MID", spice_number(out1_mid)},
            {"OUT2_MID", spice_number(out2_mid)},
            {"OUT1_FROM", spice_number(positive ? rise_from : fall_from)},
            {"OUT1_TO", spice_number(positive ? rise_to : fall_to)},
            {"OUT2_FROM", spice_number(positive ? fall_from : rise_from)},
            {"OUT2_TO", spice_number(positive ? fall_to : rise_to)},
            {"EDGE1", positive ? "rise" : "fall"},
            {"EDGE2", positive ? "fall" : "rise"},
            {"SETTLE1", spice_number((positive ? 1.0 - settle_tolerance : settle_tolerance) * vdd)},
            {"SETTLE2", spice_number((positive ? settle_tolerance : 1.0 - settle_tolerance) * vdd)},
        };

        // Render the points in blocks that compose can take
        for (std::size_t first = 0; first < deck_state.points.size(); first += block_points) {
            const std::size_t last = std::min(first + block_points, deck_state.points.size());
            std::string slews, loads;
            for (std::size_t k = first; k < last; ++k) {
                slews += " " + spice_number(deck_state.points[k].slew * 1e-9);
                loads += " " + spice_number(deck_state.points[k].load * 1e-12);
            }
            // Name each later block's vectors apart, and number its points on from the block before
            fields["STATE"] = std::to_string(index);
            fields["VECTOR"] = first == 0 ? std::to_string(index) : fmt::format("{}b{}", index, first / block_points);
            fields["FIRST"] = first == 0 ? "" : fmt::format("{} + ", first);
            // A trailing unused entry keeps a one-point list a vector, which ngspice can index
            fields["SLEWS"] = slews.substr(1) + " 0";
            fields["LOADS"] = loads.substr(1) + " 0";
            fields["COUNT"] = std::to_string(last - first);
            body += fill_template(state_template, fields);
        }

        for (std::size_t k = 0; k < deck_state.points.size(); ++k)
            for (const char* quantity : quantities) deck.expected.insert({point_name(index, k), quantity});
    }

    // Render the deck around them
    std::string ports, supplies, inputs;
    for (const auto& port : spec.ports) ports += (ports.empty() ? "" : " ") + lower_case(port);
    for (const auto& [pin, volts] : spec.supplies)
        supplies += fmt::format("v{} {} 0 {}\n", lower_case(pin), lower_case(pin), spice_number(volts));
    for (const auto& pin : spec.inputs)
        inputs += fmt::format("v{} {} 0 pulse(0 0 0 1p 1p 1 2)\n", lower_case(pin), lower_case(pin));

    std::map<std::string, std::string> fields{
        {"TITLE", spec.title},
        {"NGSPICE_VERSION", spec.ngspice_version},
        {"MODEL_FINGERPRINT", spec.model_fingerprint},
        {"MODELS", std::string(model_link) + "/" + model_file},
        {"SECTION", spec.section},
        {"TEMP", spice_number(spec.temp)},
        {"DUT", spec.netlist_text},
        {"PORTS", ports},
        {"CELL", spec.cell},
        {"SUPPLIES", supplies},
        {"INPUTS", inputs},
        {"OUTPUT", lower_case(spec.output)},
        {"MISMATCH", spec.seed ? fmt::format(".option seed={}", *spec.seed) : "* nominal, no mismatch seed"},
    };
    // Fill the body last, so text inside the netlist is never taken for a field
    const std::string text = fill_template(replace_all(deck_template, "{{BODY}}", "\x01"), fields);
    deck.text = replace_all(text, "\x01", body);
    return deck;
}

}  // namespace

Deck render_deck(const DeckSpec& spec, const std::string& deck_template, const std::string& state_template,
                 const std::string& job_name) {
    return render_any(spec, deck_template, state_template, job_name, quantities);
}

Deck render_drive_deck(const DeckSpec& spec, const std::string& deck_template, const std::string& drive_template,
                       const std::string& job_name) {
    for (const auto& deck_state : spec.states)
        if (deck_state.points.size() != 1)
            throw std::runtime_error("drive deck " + job_name + " needs exactly one point per state");
    return render_any(spec, deck_template, drive_template, job_name, drive_quantities);
}

double decode_drive(const DeckSpec& spec, const Measurements& values) {
    double slowest = 0.0;
    for (std::size_t index = 0; index < spec.states.size(); ++index) {
        const DeckPoint& point = spec.states[index].points.at(0);
        for (const char* quantity : drive_quantities) {
            const auto found = values.find({point_name(index, 0), quantity});
            if (found == values.end())
                throw std::runtime_error(fmt::format("{}: drive measurement {} of state {} is missing", spec.title,
                                                     quantity, index));
            if (!(found->second > 0.0))
                throw std::runtime_error(fmt::format("{}: drive measurement {} of state {} is {:.4g} s, not a "
                                                     "positive time", spec.title, quantity, index, found->second));

            // Take the edge as an RC settling within the tolerance of its rail
            const double farads = point.load * 1e-12 + spec.settle_cap;
            slowest = std::max(slowest, found->second / (std::log(1.0 / settle_tolerance) * farads));
        }
    }
    if (!(slowest > 0.0)) throw std::runtime_error(spec.title + ": the drive deck has no state");

    // Refuse a drive beyond the one that the deck's own hold allowed for
    if (slowest > spec.drive_ohms)
        throw std::runtime_error(fmt::format("{}: drive resistance {:.4g} ohm is above the {:.4g} ohm that the drive "
                                             "deck's hold allows for", spec.title, slowest, spec.drive_ohms));
    return slowest;
}

std::vector<PointResult> decode_state(const DeckSpec& spec, std::size_t state_index,
                                      const Measurements& values) {
    const DeckState& deck_state = spec.states.at(state_index);
    const bool positive = deck_state.state.sense == "positive_unate";
    const double vdd = spec.vdd;
    const Thresholds& levels = spec.thresholds;
    if (!(levels.output_rise > 0.0 && levels.output_rise < 1.0 && levels.output_fall > 0.0 &&
          levels.output_fall < 1.0))
        throw std::runtime_error(fmt::format("{}: output thresholds {} and {} do not lie inside the swing, so no pin "
                                             "capacitance can be taken up to them", spec.title, levels.output_rise,
                                             levels.output_fall));
    std::vector<PointResult> results;

    for (std::size_t k = 0; k < deck_state.points.size(); ++k) {
        const std::string point = point_name(state_index, k);
        auto get = [&](const char* quantity) {
            const auto found = values.find({point, quantity});
            if (found == values.end())
                throw std::runtime_error("measurement " + point + " " + quantity + " is missing");
            return found->second;
        };

        // Check that each edge settled at its rail
        const double level1 = get("level1"), level2 = get("level2");
        const double rail1 = positive ? vdd : 0.0, rail2 = positive ? 0.0 : vdd;
        if (std::fabs(level1 - rail1) > settle_tolerance * vdd || std::fabs(level2 - rail2) > settle_tolerance * vdd)
            throw std::runtime_error(fmt::format(
                "{} point {} (slew {} ns, load {} pF): output settled at {:.4g} V and {:.4g} V, not at its rails",
                spec.title, k, deck_state.points[k].slew, deck_state.points[k].load, level1, level2));

        // Convert seconds to ns
        const double delay1 = get("delay1") * 1e9, delay2 = get("delay2") * 1e9;
        const double slew1 = get("slew1") * 1e9 / spec.derate;
        const double slew2 = get("slew2") * 1e9 / spec.derate;
        PointResult result;
        result.cell_rise = positive ? delay1 : delay2;
        result.cell_fall = positive ? delay2 : delay1;
        result.rise_transition = positive ? slew1 : slew2;
        result.fall_transition = positive ? slew2 : slew1;

        // Convert each edge's charge up to the delay threshold to pF over the swing from the rail to that threshold,
        // and the whole edge's charge over the whole swing
        result.input_rise_load = {-get("charge1") / (levels.output_rise * vdd) * 1e12, -get("whole1") / vdd * 1e12};
        result.input_fall_load = {get("charge2") / ((1.0 - levels.output_fall) * vdd) * 1e12,
                                  get("whole2") / vdd * 1e12};
        for (const EdgeLoad& load : {result.input_rise_load, result.input_fall_load})
            if (!(load.to_threshold > 0.0) || !(load.whole_edge > 0.0))
                throw std::runtime_error(fmt::format("{} point {}: input charge has the wrong sign", spec.title, k));

        // Write a value between the two: the first sets the driver's delay, and the driver's transition also
        // carries the charge that the pin draws after its delay threshold
        auto written = [](const EdgeLoad& load) {
            return (1.0 - whole_edge_weight) * load.to_threshold + whole_edge_weight * load.whole_edge;
        };
        result.input_rise_capacitance = written(result.input_rise_load);
        result.input_fall_capacitance = written(result.input_fall_load);
        results.push_back(result);
    }
    return results;
}

}  // namespace fsig
