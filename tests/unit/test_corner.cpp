// Corner table tests
#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>

#include "char/corner.h"

namespace {

std::string case_file(const std::string& name) { return std::string(FSIG_SOURCE_DIR) + "/tests/cases/corner/" + name; }

std::string hd_tt_path() {
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") +
           "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

}  // namespace

TEST_CASE("corner: section, supply and temperature come from the table by name", "[corner]") {
    std::cout << "corner: read by name" << std::endl;
    const fsig::Corner slow = fsig::read_corner(case_file("cells.toml"), "ss_n40C_1v44");
    CHECK(slow.section == "ss");
    CHECK(slow.mismatch == "ss_mm");
    CHECK(slow.vdd == 1.44);
    CHECK(slow.temp == -40.0);
    const fsig::Corner typical = fsig::read_corner(case_file("cells.toml"), "tt_025C_1v80");
    CHECK(typical.section == "tt");
    CHECK(typical.temp == 25.0);
}

TEST_CASE("corner: an unknown name, a missing field or a garbled table fails", "[corner]") {
    std::cout << "corner: bad tables" << std::endl;
    CHECK_THROWS_AS(fsig::read_corner(case_file("cells.toml"), "xx_000C_0v00"), std::runtime_error);
    CHECK_THROWS_AS(fsig::read_corner(case_file("cells.toml"), "ff_100C_1v95"), std::runtime_error);
    CHECK_THROWS_AS(fsig::read_corner(case_file("no_supply.toml"), "tt_025C_1v80"), std::runtime_error);
    CHECK_THROWS_AS(fsig::read_corner(case_file("garbled.toml"), "tt_025C_1v80"), std::runtime_error);
    CHECK_THROWS_AS(fsig::read_corner(case_file("absent.toml"), "tt_025C_1v80"), std::runtime_error);
    CHECK_THROWS_AS(fsig::read_corner(case_file("no_volts.toml"), "tt_025C_1v80"), std::runtime_error);
}

TEST_CASE("corner: a header of another corner is refused field by field", "[corner]") {
    std::cout << "corner: header against corner" << std::endl;
    const fsig::LibraryHeader header = fsig::read_header_file(hd_tt_path());
    const fsig::Corner typical = fsig::read_corner(case_file("cells.toml"), "tt_025C_1v80");
    CHECK_NOTHROW(fsig::check_header_corner(header, typical));

    // The tt header against the ss corner, and a corner at another temperature
    CHECK_THROWS_AS(fsig::check_header_corner(header, fsig::read_corner(case_file("cells.toml"), "ss_n40C_1v44")),
                    std::runtime_error);
    fsig::Corner hot = typical;
    hot.temp = 100.0;
    CHECK_THROWS_AS(fsig::check_header_corner(header, hot), std::runtime_error);

    // A supply or temperature just past agreement fails, and one within rounding passes
    fsig::Corner near = typical;
    near.vdd = 1.8 * (1.0 + 1e-12);
    CHECK_NOTHROW(fsig::check_header_corner(header, near));
    near.vdd = 1.8 * (1.0 + 1e-6);
    CHECK_THROWS_AS(fsig::check_header_corner(header, near), std::runtime_error);
    near = typical;
    near.temp = 25.001;
    CHECK_THROWS_AS(fsig::check_header_corner(header, near), std::runtime_error);

    // Each header field on its own
    auto changed = [&](auto change) {
        fsig::LibraryHeader copy = header;
        change(copy);
        return copy;
    };
    CHECK_THROWS_AS(fsig::check_header_corner(changed([](auto& h) { h.nom_voltage = 1.81; }), typical),
                    std::runtime_error);
    CHECK_THROWS_AS(fsig::check_header_corner(changed([](auto& h) { h.nom_temperature = 26.0; }), typical),
                    std::runtime_error);
    CHECK_THROWS_AS(
        fsig::check_header_corner(changed([](auto& h) { h.operating_conditions.front().voltage = 1.6; }), typical),
        std::runtime_error);
    CHECK_THROWS_AS(
        fsig::check_header_corner(changed([](auto& h) { h.operating_conditions.front().temperature = 0.0; }), typical),
        std::runtime_error);
    CHECK_THROWS_AS(
        fsig::check_header_corner(changed([](auto& h) { h.default_operating_conditions = "ss_n40C_1v44"; }), typical),
        std::runtime_error);
}
