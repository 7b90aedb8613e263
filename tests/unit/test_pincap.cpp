// Pin capacitance against a second simulation
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>

#include "char/cellchar.h"
#include "liberty/reader.h"
#include "run/pool.h"
#include "common/text_file.h"

namespace fs = std::filesystem;

// Each written capacitance must load a resistive driver as an ideal capacitor of that value does, both at the delay
// threshold of its own edge and over the 20% to 80% transition, within the 10% bound on whole timed paths. The
// driver is one step through 23 kohm, which gives this pin a 20% to 80% time near the middle slew at which the
// capacitance is measured. The load up to the delay threshold alone must also give the 50% time within 5%, which
// catches a swapped rise and fall, because the two edges' loads of this pin differ by 14%.
TEST_CASE("pincap: each edge's capacitance loads a driver as its ideal capacitor does, to the delay and over the "
          "transition", "[pincap][sim]") {
    std::cout << "pincap: hd xnor2_1 pin A with B low" << std::endl;
    const std::string source = FSIG_SOURCE_DIR;
    const std::string pdk = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "/opt/pdk";
    const std::string kit = pdk + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    const std::string cell = "sky130_fd_sc_hd__xnor2_1";
    const fs::path netlist = fs::path(source) / "tests/cases/netlist" / (cell + ".coupled.spice");

    fsig::CharSetup setup;
    setup.title = "pin capacitance test";
    setup.job_name = "pincap";
    setup.interface = fsig::read_cell_interface(fsig::read_liberty(kit), cell);
    setup.header = fsig::read_header_file(kit);
    fsig::load_netlist(setup, netlist.string());
    setup.models = pdk + "/sky130A/libs.tech/combined/sky130.lib.spice";
    setup.section = "tt";
    setup.ngspice_version = fsig::simulator_identity();
    setup.model_fingerprint = "test";
    setup.deck_template = fsig::read_text_file(fs::path(source) / "decks/comb.sp");
    setup.state_template = fsig::read_text_file(fs::path(source) / "decks/comb_state.sp");

    // Take the drive that the drive transient measures for this cell at tt, to skip that run here
    setup.drive_ohms = 12.2e3;

    // Measure both capacitances through the product's deck at the middle slew and the first load
    const double load = 0.0005;
    const auto spec = fsig::make_spec(setup, {{0.1224745, load}});
    const fs::path work = fs::path(FSIG_BINARY_DIR) / "test-output" / "pincap";
    fs::remove_all(work);
    const fsig::DeckPool pool(work / "run", work / "cache", 1, fs::path(setup.models).parent_path());
    const auto results = fsig::simulate(spec, setup, pool);
    REQUIRE(spec.states[0].state.input == "A");
    REQUIRE(spec.states[0].state.side.at("B") == false);
    const double rise = results[0][0].input_rise_capacitance;
    const double fall = results[0][0].input_fall_capacitance;
    const fsig::EdgeLoad rise_load = results[0][0].input_rise_load, fall_load = results[0][0].input_fall_load;
    std::cout << fmt::format("pincap: the product's deck writes {:.4f} fF rising and {:.4f} fF falling, from "
                             "{:.4f} and {:.4f} fF up to the threshold and {:.4f} and {:.4f} fF over the whole edge",
                             rise * 1e3, fall * 1e3, rise_load.to_threshold * 1e3, fall_load.to_threshold * 1e3,
                             rise_load.whole_edge * 1e3, fall_load.whole_edge * 1e3)
              << std::endl;

    // Drive the pin and both ideal capacitors through equal resistors from one step
    const double vdd = 1.8, start = 50e-12, width = 2e-9, ohms = 23e3;
    const auto thresholds = setup.header.thresholds();
    std::string ports;
    for (const auto& port : setup.ports) ports += (ports.empty() ? "" : " ") + port;
    const std::string deck = fsig::fill_template(
        fsig::read_text_file(fs::path(source) / "tests/cases/pincap/resistor_driver.sp"),
        {{"DUT", setup.netlist_text},
         {"CELL", cell},
         {"PIN", "A"},
         {"PIN_NODE", "A"},
         {"OUTPUT_NODE", "Y"},
         {"PORTS", ports},
         {"MODELS", setup.models},
         {"SUPPLIES", "vvpwr VPWR 0 1.8\nvvpb VPB 0 1.8\nvvgnd VGND 0 0\nvvnb VNB 0 0"},
         {"SIDE", "vb B 0 0"},
         {"LOAD", "0.5f"},
         {"VDD", fsig::spice_number(vdd)},
         {"START", fsig::spice_number(start)},
         {"WIDTH", fsig::spice_number(width)},
         {"STOP", fsig::spice_number(2 * width + start)},
         {"OHMS", fsig::spice_number(ohms)},
         {"RISE_CAP", fsig::spice_number(rise * 1e-12)},
         {"FALL_CAP", fsig::spice_number(fall * 1e-12)},
         {"MID_RISE", fsig::spice_number(thresholds.output_rise * vdd)},
         {"MID_FALL", fsig::spice_number(thresholds.output_fall * vdd)},
         {"LOW_RISE", fsig::spice_number(thresholds.slew_lower_rise * vdd)},
         {"HIGH_RISE", fsig::spice_number(thresholds.slew_upper_rise * vdd)},
         {"LOW_FALL", fsig::spice_number(thresholds.slew_lower_fall * vdd)},
         {"HIGH_FALL", fsig::spice_number(thresholds.slew_upper_fall * vdd)}});
    std::set<fsig::MeasureKey> expected;
    for (const char* node : {"pin", "cap"})
        for (const char* quantity : {"_rise", "_fall", "_rise_slew", "_fall_slew"})
            expected.insert({"0", std::string(node) + quantity});
    const auto values =
        fsig::run_decks(fsig::DeckPool(work / "driver", work / "cache", 1), {{"pincap-driver", deck, expected}}).at(0);

    // Take each delay from the step's own 50% crossing, 0.5 ps into its 1 ps edge
    const double rise_step = start + 0.5e-12, fall_step = start + 1e-12 + width + 0.5e-12;
    const double pin_rise = values.at({"0", "pin_rise"}) - rise_step;
    const double cap_rise = values.at({"0", "cap_rise"}) - rise_step;
    const double pin_fall = values.at({"0", "pin_fall"}) - fall_step;
    const double cap_fall = values.at({"0", "cap_fall"}) - fall_step;
    REQUIRE(cap_rise > 0.0);
    REQUIRE(cap_fall > 0.0);

    // Hold the delay and the transition of each edge to those of its ideal capacitor within the path bound
    const double pin_rise_slew = values.at({"0", "pin_rise_slew"}), cap_rise_slew = values.at({"0", "cap_rise_slew"});
    const double pin_fall_slew = values.at({"0", "pin_fall_slew"}), cap_fall_slew = values.at({"0", "cap_fall_slew"});
    REQUIRE(cap_rise_slew > 0.0);
    REQUIRE(cap_fall_slew > 0.0);
    std::cout << fmt::format("pincap: the pin's delay and transition against its capacitor's: rising {:+.2f}% and "
                             "{:+.2f}%, falling {:+.2f}% and {:+.2f}%",
                             100 * (pin_rise / cap_rise - 1), 100 * (pin_rise_slew / cap_rise_slew - 1),
                             100 * (pin_fall / cap_fall - 1), 100 * (pin_fall_slew / cap_fall_slew - 1))
              << std::endl;
    CHECK(std::fabs(pin_rise / cap_rise - 1.0) < 0.10);
    CHECK(std::fabs(pin_rise_slew / cap_rise_slew - 1.0) < 0.10);
    CHECK(std::fabs(pin_fall / cap_fall - 1.0) < 0.10);
    CHECK(std::fabs(pin_fall_slew / cap_fall_slew - 1.0) < 0.10);

    // Scale each capacitor to the load that gives the pin's own 50% time, and hold the load up to the threshold to it
    const double effective_rise = rise * pin_rise / cap_rise, effective_fall = fall * pin_fall / cap_fall;
    std::cout << fmt::format("pincap: the driver sees {:.4f} fF rising and {:.4f} fF falling up to the threshold",
                             effective_rise * 1e3, effective_fall * 1e3)
              << std::endl;
    CHECK(std::fabs(effective_rise / rise_load.to_threshold - 1.0) < 0.05);
    CHECK(std::fabs(effective_fall / fall_load.to_threshold - 1.0) < 0.05);

    // Keep the two edges' loads up to the threshold far enough apart that a swap misses the bound
    CHECK(std::fabs(rise_load.to_threshold / fall_load.to_threshold - 1.0) > 0.1);
}
