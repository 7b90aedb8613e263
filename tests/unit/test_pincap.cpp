// Pin capacitance against a second simulation
#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <fmt/format.h>
#include <iostream>

#include "char/cellchar.h"
#include "liberty/reader.h"
#include "run/pool.h"
#include "common/text_file.h"

namespace fs = std::filesystem;

// Charge over swing from the transient deck must match the small-signal capacitance integrated
// over the swing, at the same side state and load, within 25%, which catches a factor of 2
TEST_CASE("pincap: charge over swing agrees with an AC sweep", "[pincap][sim]") {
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

    // Measure charge over swing through the product's deck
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
    std::cout << fmt::format("pincap: transient gives {:.4f} fF rising and {:.4f} fF falling", rise * 1e3,
                             fall * 1e3)
              << std::endl;

    // Sweep the small-signal capacitance across the swing
    const int steps = 90;
    std::string ports;
    for (const auto& port : setup.ports) ports += (ports.empty() ? "" : " ") + port;
    const std::string deck = fsig::fill_template(
        fsig::read_text_file(fs::path(source) / "tests/cases/pincap/ac_sweep.sp"),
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
         {"STEPS", std::to_string(steps)},
         {"VDD", "1.8"}});

    std::set<fsig::MeasureKey> expected;
    for (int k = 0; k <= steps; ++k) expected.insert({std::to_string(k), "cap"});
    const auto values = fsig::run_decks(fsig::DeckPool(work / "ac", work / "cache", 1), {{"pincap-ac", deck, expected}}).at(0);

    // Integrate by the trapezoid rule and divide by the swing
    double charge = 0.0;
    for (int k = 0; k < steps; ++k)
        charge += 0.5 * (values.at({std::to_string(k), "cap"}) + values.at({std::to_string(k + 1), "cap"})) *
                  (1.8 / steps);
    const double swing_average = charge / 1.8 * 1e12;
    std::cout << fmt::format("pincap: AC sweep gives {:.4f} fF over the swing", swing_average * 1e3) << std::endl;

    CHECK(rise > 0.75 * swing_average);
    CHECK(rise < 1.25 * swing_average);
    CHECK(fall > 0.75 * swing_average);
    CHECK(fall < 1.25 * swing_average);
}
