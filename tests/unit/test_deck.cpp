// Deck rendering and decoding tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <iostream>
#include <optional>
#include <stdexcept>

#include "char/cellchar.h"
#include "char/deck.h"

using Catch::Approx;

namespace {

fsig::DeckSpec two_state_spec() {
    fsig::DeckSpec spec;
    spec.title = "test";
    spec.models = "/made/up/models/sky130.lib.spice";
    spec.model_fingerprint = "made-up fingerprint";
    spec.vdd = 1.8;
    spec.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8};
    spec.derate = 1.0;
    spec.drive_ohms = 10e3;
    spec.states = {{{"A", "Y", "positive_unate", {}}, {{0.01, 0.0005}}},
                   {{"A", "Y", "negative_unate", {}}, {{0.01, 0.0005}}}};
    return spec;
}

// Measurements of one point. Each whole edge's charge defaults to twice the charge up to its 50% threshold, so that
// both loads of an edge are equal at the 50% thresholds of two_state_spec.
fsig::Measurements raw(std::size_t state, double level1, double level2, double charge1, double charge2,
                       std::optional<double> whole1 = {}, std::optional<double> whole2 = {}) {
    const std::string point = std::to_string(state * 10000);
    return {{{point, "delay1"}, 10e-12},
            {{point, "slew1"}, 20e-12},
            {{point, "delay2"}, 30e-12},
            {{point, "slew2"}, 40e-12},
            {{point, "charge1"}, charge1},
            {{point, "charge2"}, charge2},
            {{point, "whole1"}, whole1.value_or(2 * charge1)},
            {{point, "whole2"}, whole2.value_or(2 * charge2)},
            {{point, "level1"}, level1},
            {{point, "level2"}, level2}};
}

}  // namespace

TEST_CASE("deck: edges map to rise and fall by sense", "[deck]") {
    std::cout << "deck: edge mapping" << std::endl;
    const auto spec = two_state_spec();

    // A positive state rises on the input rise
    const auto positive = fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, -3.6e-15, 3.0e-15));
    CHECK(positive[0].cell_rise == Approx(0.010));
    CHECK(positive[0].cell_fall == Approx(0.030));
    CHECK(positive[0].rise_transition == Approx(0.020));
    CHECK(positive[0].fall_transition == Approx(0.040));
    CHECK(positive[0].input_rise_capacitance == Approx(0.004));
    CHECK(positive[0].input_fall_capacitance == Approx(3.0e-15 / 0.9 * 1e12));

    // A negative state falls on the input rise
    const auto negative = fsig::decode_state(spec, 1, raw(1, 0.0, 1.8, -3.6e-15, 3.0e-15));
    CHECK(negative[0].cell_fall == Approx(0.010));
    CHECK(negative[0].cell_rise == Approx(0.030));
    CHECK(negative[0].fall_transition == Approx(0.020));
    CHECK(negative[0].rise_transition == Approx(0.040));
}

TEST_CASE("deck: a transition is the measured time divided by the derate", "[deck]") {
    std::cout << "deck: slew derate" << std::endl;
    auto spec = two_state_spec();
    auto values = raw(0, 1.8, 0.0, -3.6e-15, 3.0e-15);
    values[{"0", "slew1"}] = 60e-12;
    values[{"0", "slew2"}] = 45e-12;

    // At derate 1 the table holds the 20% to 80% time itself
    spec.derate = 1.0;
    const auto plain = fsig::decode_state(spec, 0, values);
    CHECK(plain[0].rise_transition == Approx(0.060));
    CHECK(plain[0].fall_transition == Approx(0.045));

    // At derate 0.6 the table value times 0.6 is the 20% to 80% time
    spec.derate = 0.6;
    const auto derated = fsig::decode_state(spec, 0, values);
    CHECK(derated[0].rise_transition == Approx(0.100));
    CHECK(derated[0].fall_transition == Approx(0.075));
    CHECK(derated[0].cell_rise == Approx(0.010));
}

TEST_CASE("deck: a header in other units than ns and pF is refused", "[deck]") {
    std::cout << "deck: header units" << std::endl;
    fsig::LibraryHeader header;
    header.time_unit = "1ns";
    header.capacitive_load_scale = 1.0;
    header.capacitive_load_unit = "pf";
    header.slew_derate_from_library = 1.0;
    CHECK_NOTHROW(fsig::check_written_units(header));

    auto other = header;
    other.time_unit = "1ps";
    CHECK_THROWS_AS(fsig::check_written_units(other), std::runtime_error);
    other = header;
    other.capacitive_load_unit = "ff";
    CHECK_THROWS_AS(fsig::check_written_units(other), std::runtime_error);
    other = header;
    other.capacitive_load_scale = 1000.0;
    CHECK_THROWS_AS(fsig::check_written_units(other), std::runtime_error);
    other = header;
    other.capacitive_load_scale = 1.001;
    CHECK_THROWS_AS(fsig::check_written_units(other), std::runtime_error);
    other = header;
    other.capacitive_load_unit = "pF";
    CHECK_NOTHROW(fsig::check_written_units(other));

    // The derate lies in (0, 1]: just inside and just past each end
    other = header;
    other.slew_derate_from_library = 0.0;
    CHECK_THROWS_AS(fsig::check_written_units(other), std::runtime_error);
    other.slew_derate_from_library = 0.001;
    CHECK_NOTHROW(fsig::check_written_units(other));
    other.slew_derate_from_library = 1.001;
    CHECK_THROWS_AS(fsig::check_written_units(other), std::runtime_error);
}

TEST_CASE("deck: an output that did not settle fails", "[deck]") {
    std::cout << "deck: settle check" << std::endl;
    const auto spec = two_state_spec();

    // Just inside and just past 1% of the swing
    CHECK_NOTHROW(fsig::decode_state(spec, 0, raw(0, 1.8 - 0.0179, 0.0179, -1e-15, 1e-15)));
    CHECK_THROWS_AS(fsig::decode_state(spec, 0, raw(0, 1.8 - 0.0181, 0.0, -1e-15, 1e-15)), std::runtime_error);
    CHECK_THROWS_AS(fsig::decode_state(spec, 0, raw(0, 1.8, 0.0181, -1e-15, 1e-15)), std::runtime_error);
    CHECK_THROWS_AS(fsig::decode_state(spec, 1, raw(1, 1.8, 0.0, -1e-15, 1e-15)), std::runtime_error);
}

TEST_CASE("deck: pin capacitance weighs the loads up to the delay threshold and over the whole edge", "[deck]") {
    std::cout << "deck: pin capacitance thresholds" << std::endl;
    auto spec = two_state_spec();
    spec.thresholds.output_rise = 0.4;
    spec.thresholds.output_fall = 0.7;

    // Divide each charge up to the threshold by the swing from its rail to its own threshold, 0.72 V rising and
    // 0.54 V falling, and each whole edge's charge by 1.8 V
    const auto results = fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, -3.6e-15, 3.0e-15, -10.8e-15, 7.2e-15));
    CHECK(results[0].input_rise_load.to_threshold == Approx(0.005));
    CHECK(results[0].input_fall_load.to_threshold == Approx(3.0e-15 / 0.54 * 1e12));
    CHECK(results[0].input_rise_load.whole_edge == Approx(0.006));
    CHECK(results[0].input_fall_load.whole_edge == Approx(0.004));
    // Write 0.55 of the load up to the threshold and 0.45 of the whole edge's
    CHECK(results[0].input_rise_capacitance == Approx(0.00545));
    CHECK(results[0].input_fall_capacitance == Approx(0.55 * 3.0e-15 / 0.54 * 1e12 + 0.45 * 0.004));

    // Take each edge's whole charge from its own edge, in both orders of the two
    const auto swapped = fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, -3.6e-15, 3.0e-15, -7.2e-15, 10.8e-15));
    CHECK(swapped[0].input_rise_capacitance == Approx(0.00455));
    CHECK(swapped[0].input_fall_capacitance == Approx(0.55 * 3.0e-15 / 0.54 * 1e12 + 0.45 * 0.006));

    // End each charge window at the input's own threshold crossing, 40% into the rise and 30% into the fall
    spec.states.resize(1);
    const auto deck = fsig::render_deck(spec, "{{TITLE}}\n{{BODY}}",
                                        "charge1 to {{START}} + ramp * {{CHARGE_RISE}}\n"
                                        "charge2 to edge2 + ramp * {{CHARGE_FALL}}\n",
                                        "thresholds");
    CHECK(deck.text.find("charge1 to 50p + ramp * 0.4\n") != std::string::npos);
    CHECK(deck.text.find("charge2 to edge2 + ramp * 0.3\n") != std::string::npos);

    // Refuse a threshold on a rail, and take one just inside it
    for (double* level : {&spec.thresholds.output_rise, &spec.thresholds.output_fall}) {
        const double kept = *level;
        for (double outside : {0.0, 1.0}) {
            *level = outside;
            CHECK_THROWS_AS(fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, -3.6e-15, 3.0e-15)), std::runtime_error);
        }
        for (double inside : {0.001, 0.999}) {
            *level = inside;
            CHECK_NOTHROW(fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, -3.6e-15, 3.0e-15)));
        }
        *level = kept;
    }
}

TEST_CASE("deck: input charge of the wrong sign fails", "[deck]") {
    std::cout << "deck: charge sign" << std::endl;
    const auto spec = two_state_spec();
    CHECK_THROWS_AS(fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, 3.6e-15, 3.0e-15)), std::runtime_error);
    CHECK_THROWS_AS(fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, -3.6e-15, -3.0e-15)), std::runtime_error);

    // Fail on a whole edge's charge of the wrong sign, though the charge up to the threshold is right
    CHECK_THROWS_AS(fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, -3.6e-15, 3.0e-15, 7.2e-15, 6.0e-15)),
                    std::runtime_error);
    CHECK_THROWS_AS(fsig::decode_state(spec, 0, raw(0, 1.8, 0.0, -3.6e-15, 3.0e-15, -7.2e-15, -6.0e-15)),
                    std::runtime_error);
}

TEST_CASE("deck: a missing measurement fails decoding", "[deck]") {
    std::cout << "deck: missing measurement" << std::endl;
    const auto spec = two_state_spec();
    for (const char* quantity : {"slew2", "whole1", "whole2"}) {
        auto values = raw(0, 1.8, 0.0, -1e-15, 1e-15);
        values.erase({"0", quantity});
        CHECK_THROWS_AS(fsig::decode_state(spec, 0, values), std::runtime_error);
    }
}

TEST_CASE("deck: templates render fully or fail", "[deck]") {
    std::cout << "deck: template fields" << std::endl;
    auto spec = two_state_spec();
    spec.cell = "cell";
    spec.inputs = {"A"};
    spec.output = "Y";
    const std::string deck = "* {{TITLE}}\n{{DUT}}\n{{BODY}}\n";
    const auto job = fsig::render_deck(spec, deck, "{{STATE}} {{EDGE1}} {{OUT1_MID}}\n", "t");
    CHECK(job.text.find("0 rise 0.9") != std::string::npos);
    CHECK(job.text.find("1 fall 0.9") != std::string::npos);
    CHECK(job.expected.size() == 20);
    CHECK_THROWS_AS(fsig::render_deck(spec, deck + "{{UNKNOWN}}", "{{STATE}}\n", "t"), std::runtime_error);

    // Load the models through the run folder's link, and refuse a deck without a model file or fingerprint
    const auto models = fsig::render_deck(spec, ".lib \"{{MODELS}}\" tt\n* models {{MODEL_FINGERPRINT}}\n{{BODY}}",
                                          "{{STATE}}\n", "t");
    CHECK(models.text.rfind(".lib \"models/sky130.lib.spice\" tt\n* models made-up fingerprint\n", 0) == 0);
    for (const auto& [file, fingerprint] : {std::pair{"", "made-up fingerprint"}, std::pair{"/made/up/models/", ""},
                                            std::pair{"/made/up/models/sky130.lib.spice", ""}}) {
        auto unloaded = spec;
        unloaded.models = file;
        unloaded.model_fingerprint = fingerprint;
        CHECK_THROWS_AS(fsig::render_deck(unloaded, deck, "{{STATE}}\n", "t"), std::runtime_error);
    }
    spec.states.clear();
    CHECK_THROWS_AS(fsig::render_deck(spec, deck, "{{STATE}}\n", "t"), std::runtime_error);
}

namespace {

fsig::Measurements settling(double first_rise, double first_fall, double second_rise, double second_fall) {
    return {{{"0", "settle1"}, first_rise}, {{"0", "settle2"}, first_fall},
            {{"10000", "settle1"}, second_rise}, {{"10000", "settle2"}, second_fall}};
}

}  // namespace

TEST_CASE("deck: the drive is the slowest settling state and edge as an RC", "[deck]") {
    std::cout << "deck: drive resistance" << std::endl;
    auto spec = two_state_spec();
    for (auto& state : spec.states) state.points = {{0.01, 0.095}};
    spec.drive_ohms = fsig::drive_probe_ohms;

    // Settling within 1% takes ln(100) RC, here at 95 fF plus the 5 fF guess
    const double rc_share = std::log(100.0) * 100e-15;
    CHECK(fsig::decode_drive(spec, settling(1e-9, 2e-9, 3e-9, 4e-9)) == Approx(4e-9 / rc_share));
    CHECK(fsig::decode_drive(spec, settling(4e-9, 3e-9, 2e-9, 1e-9)) == Approx(4e-9 / rc_share));
    CHECK(fsig::decode_drive(spec, settling(1e-9, 5e-9, 2e-9, 1e-9)) == Approx(5e-9 / rc_share));

    // Each hold holds twice that settling time at its load
    CHECK(fsig::hold_time_constants() == Approx(2.0 * std::log(100.0)));
}

TEST_CASE("deck: a missing or unphysical settling time fails the drive", "[deck]") {
    std::cout << "deck: drive failures" << std::endl;
    auto spec = two_state_spec();
    for (auto& state : spec.states) state.points = {{0.01, 0.095}};
    auto values = settling(1e-9, 2e-9, 3e-9, 4e-9);
    values.erase({"10000", "settle2"});
    CHECK_THROWS_AS(fsig::decode_drive(spec, values), std::runtime_error);
    CHECK_THROWS_AS(fsig::decode_drive(spec, settling(1e-9, 0.0, 3e-9, 4e-9)), std::runtime_error);
    CHECK_THROWS_AS(fsig::decode_drive(spec, settling(1e-9, 2e-9, -3e-9, 4e-9)), std::runtime_error);

    // A drive just past the one that the deck was rendered with fails, and one just inside passes
    const double limit = spec.drive_ohms * std::log(100.0) * 100e-15;
    CHECK_NOTHROW(fsig::decode_drive(spec, settling(1e-9, 0.999 * limit, 1e-9, 1e-9)));
    CHECK_THROWS_AS(fsig::decode_drive(spec, settling(1e-9, 1.001 * limit, 1e-9, 1e-9)), std::runtime_error);
}

TEST_CASE("deck: a drive deck takes one point per state and the settle-check levels", "[deck]") {
    std::cout << "deck: drive deck" << std::endl;
    auto spec = two_state_spec();
    spec.cell = "cell";
    spec.inputs = {"A"};
    spec.output = "Y";
    const std::string deck = "* {{TITLE}}\n{{DUT}}\n{{BODY}}\n";
    const auto job = fsig::render_drive_deck(spec, deck, "{{STATE}} {{SETTLE1}} {{SETTLE2}} {{SETTLE_OHMS}}\n", "t");
    CHECK(job.text.find("0 1.782 0.018 92103.4037") != std::string::npos);
    CHECK(job.text.find("1 0.018 1.782 92103.4037") != std::string::npos);
    CHECK(job.expected.size() == 4);

    // Two points in one state, or no drive at all, are refused
    auto two = spec;
    two.states[0].points.push_back({0.02, 0.001});
    CHECK_THROWS_AS(fsig::render_drive_deck(two, deck, "{{STATE}}\n", "t"), std::runtime_error);
    auto undriven = spec;
    undriven.drive_ohms = 0.0;
    CHECK_THROWS_AS(fsig::render_deck(undriven, deck, "{{STATE}}\n", "t"), std::runtime_error);
}

TEST_CASE("deck: a state of more points than compose takes is rendered in blocks", "[deck]") {
    std::cout << "deck: compose blocks" << std::endl;
    auto spec = two_state_spec();
    spec.cell = "cell";
    spec.inputs = {"A"};
    spec.output = "Y";
    spec.states.resize(1);
    spec.states[0].points.clear();
    for (int k = 0; k < 2000; ++k) spec.states[0].points.push_back({0.01 + 1e-5 * k, 0.001});
    const std::string block = "compose slews{{VECTOR}} values {{SLEWS}}\ncount {{STATE}} {{FIRST}}{{COUNT}}\n";
    const auto job = fsig::render_deck(spec, "{{BODY}}", block, "t");

    // Three blocks of at most 997 points and a trailing entry, each numbered on from the one before
    CHECK(job.text.find("compose slews0 values") != std::string::npos);
    CHECK(job.text.find("compose slews0b1 values") != std::string::npos);
    CHECK(job.text.find("compose slews0b2 values") != std::string::npos);
    CHECK(job.text.find("count 0 997\n") != std::string::npos);
    CHECK(job.text.find("count 0 997 + 997\n") != std::string::npos);
    CHECK(job.text.find("count 0 1994 + 6\n") != std::string::npos);
    std::size_t longest = 0, start = 0;
    while (start < job.text.size()) {
        const auto end = job.text.find('\n', start);
        const std::string line = job.text.substr(start, end - start);
        if (line.rfind("compose", 0) == 0) {
            std::size_t values = 0;
            for (std::size_t at = line.find("values") + 6; at < line.size(); ++at)
                if (line[at] != ' ' && (line[at - 1] == ' ')) ++values;
            longest = std::max(longest, values);
        }
        start = end == std::string::npos ? job.text.size() : end + 1;
    }
    CHECK(longest == 998);

    // Every point keeps one expected key of its own
    CHECK(job.expected.size() == 2000 * 10);
    CHECK(job.expected.count({"0", "delay1"}) == 1);
    CHECK(job.expected.count({"997", "delay1"}) == 1);
    CHECK(job.expected.count({"1999", "level2"}) == 1);
    CHECK(job.expected.count({"2000", "delay1"}) == 0);
}
