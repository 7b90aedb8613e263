// Table grouping and kit axes tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <limits>
#include <stdexcept>

#include "char/cellchar.h"
#include "common/text_file.h"
#include "point_results.h"

namespace {

using fsig_test::timing_point;

fsig::PointResult capacitance(double rise, double fall) {
    fsig::PointResult point;
    point.input_rise_capacitance = rise;
    point.input_fall_capacitance = fall;
    return point;
}

// Two side states of A in one sense and one of B, on a 1 x 2 grid
fsig::DeckSpec three_states() {
    fsig::DeckSpec spec;
    spec.states = {{{"A", "Y", "positive_unate", {{"B", true}, {"C", false}}}, {}},
                   {{"A", "Y", "positive_unate", {{"B", false}, {"C", true}}}, {}},
                   {{"B", "Y", "negative_unate", {{"A", true}, {"C", true}}}, {}}};
    return spec;
}

fsig::CellInterface cell_with_tables(const std::vector<fsig::TableAxes>& tables) {
    fsig::CellInterface cell;
    cell.name = "cell";
    fsig::PinInterface output;
    output.name = "Y";
    output.direction = "output";
    output.function = "!A";
    output.timing.push_back({"A", "negative_unate", "", tables});
    fsig::PinInterface input;
    input.name = "A";
    input.direction = "input";
    cell.pins = {input, output};
    return cell;
}

fsig::TableAxes axes(const std::string& kind, std::vector<double> slew, std::vector<double> load,
                     const std::string& variable_2 = "total_output_net_capacitance") {
    fsig::TableAxes table;
    table.kind = kind;
    table.variable_1 = "input_net_transition";
    table.variable_2 = variable_2;
    table.index_1 = std::move(slew);
    table.index_2 = std::move(load);
    return table;
}

}  // namespace

TEST_CASE("cellchar: each group holds its slowest state at each point", "[cellchar]") {
    std::cout << "cellchar: slowest side state" << std::endl;
    const auto spec = three_states();
    const fsig::Axes grid{{0.01}, {0.001, 0.002}};

    // Every quantity has its own values, and the slower A state changes between quantities and points
    const std::vector<std::vector<fsig::PointResult>> results{
        {timing_point(0.050, 0.081, 0.032, 0.047), timing_point(0.060, 0.094, 0.039, 0.058)},
        {timing_point(0.040, 0.083, 0.035, 0.044), timing_point(0.070, 0.091, 0.036, 0.061)},
        {timing_point(0.021, 0.025, 0.012, 0.017), timing_point(0.031, 0.033, 0.013, 0.018)}};
    const auto groups = fsig::group_tables(spec, grid, results);
    REQUIRE(groups.size() == 2);
    CHECK(groups[0].related_pin == "A");
    CHECK(groups[0].timing_sense == "positive_unate");
    CHECK(groups[0].cell_rise->values[0] == std::vector<double>{0.050, 0.070});
    CHECK(groups[0].cell_fall->values[0] == std::vector<double>{0.083, 0.094});
    CHECK(groups[0].rise_transition->values[0] == std::vector<double>{0.035, 0.039});
    CHECK(groups[0].fall_transition->values[0] == std::vector<double>{0.047, 0.061});
    CHECK(groups[1].related_pin == "B");
    CHECK(groups[1].timing_sense == "negative_unate");
    CHECK(groups[1].cell_rise->values[0] == std::vector<double>{0.021, 0.031});
    CHECK(groups[1].cell_fall->values[0] == std::vector<double>{0.025, 0.033});
    CHECK(groups[1].rise_transition->values[0] == std::vector<double>{0.012, 0.013});
    CHECK(groups[1].fall_transition->values[0] == std::vector<double>{0.017, 0.018});
    CHECK(groups[0].when.empty());
    CHECK(groups[1].when.empty());
    CHECK(groups[0].cell_rise->index_1 == grid.slew);
    CHECK(groups[0].cell_rise->index_2 == grid.load);

    // A state short of results fails
    auto short_results = results;
    short_results[1].pop_back();
    CHECK_THROWS_AS(fsig::group_tables(spec, grid, short_results), std::runtime_error);
}

TEST_CASE("cellchar: a side state that selects the sense gets its own group and condition", "[cellchar]") {
    std::cout << "cellchar: side-state conditions" << std::endl;

    // A is positive in two states and negative in one, B is negative in one state only
    fsig::DeckSpec spec;
    spec.states = {{{"A", "Y", "positive_unate", {{"B", true}, {"C", false}}}, {}},
                   {{"A", "Y", "negative_unate", {{"B", false}, {"C", false}}}, {}},
                   {{"A", "Y", "positive_unate", {{"B", true}, {"C", true}}}, {}},
                   {{"B", "Y", "negative_unate", {{"A", true}, {"C", true}}}, {}}};
    const fsig::Axes grid{{0.01}, {0.001}};
    const std::vector<std::vector<fsig::PointResult>> results{{timing_point(0.050, 0.081, 0.032, 0.047)},
                                                              {timing_point(0.040, 0.083, 0.035, 0.044)},
                                                              {timing_point(0.060, 0.071, 0.031, 0.048)},
                                                              {timing_point(0.021, 0.025, 0.012, 0.017)}};
    const auto groups = fsig::group_tables(spec, grid, results);
    REQUIRE(groups.size() == 4);

    // Split every state of A, each with its own tables
    CHECK(groups[0].when == "B&!C");
    CHECK(groups[0].sdf_cond == "B == 1'b1 && C == 1'b0");
    CHECK(groups[0].cell_rise->values[0][0] == 0.050);
    CHECK(groups[1].timing_sense == "negative_unate");
    CHECK(groups[1].when == "!B&!C");
    CHECK(groups[1].sdf_cond == "B == 1'b0 && C == 1'b0");
    CHECK(groups[1].cell_fall->values[0][0] == 0.083);
    CHECK(groups[2].when == "B&C");
    CHECK(groups[2].cell_rise->values[0][0] == 0.060);

    // Keep B unconditioned, as its one sense needs no state to select it
    CHECK(groups[3].related_pin == "B");
    CHECK(groups[3].when.empty());
    CHECK(groups[3].sdf_cond.empty());
}

TEST_CASE("cellchar: pin capacitance lies midway between the least and largest state at the middle slew and first "
          "load", "[cellchar]") {
    std::cout << "cellchar: pin capacitance pick" << std::endl;

    // The slew nearest the geometric centre is 0.1 (row 1); the arithmetic centre would pick 1.0
    const fsig::Axes grid{{0.01, 0.1, 1.0, 1.5}, {0.001, 0.002}};
    auto state_values = [](double rise, double fall) {
        std::vector<fsig::PointResult> points;
        for (int point = 0; point < 8; ++point) points.push_back(capacitance(0.0010 + 0.0001 * point, 0.0020));
        points[2] = capacitance(rise, fall);
        return points;
    };
    const auto first = state_values(0.0042, 0.0040);
    const auto second = state_values(0.0030, 0.0044);
    const auto third = state_values(0.0034, 0.0037);
    const auto other = state_values(0.0030, 0.0031);

    // Three states of A in several orders give the value midway between the least and the largest, not their mean
    fsig::DeckSpec spec = three_states();
    spec.states.insert(spec.states.begin() + 2,
                       fsig::DeckState{{"A", "Y", "positive_unate", {{"B", true}, {"C", true}}}, {}});
    using Results = std::vector<std::vector<fsig::PointResult>>;
    for (const auto& order : {Results{first, second, third, other}, Results{second, first, third, other},
                              Results{third, second, first, other}}) {
        const auto pin_a = fsig::pin_capacitance(spec, grid, order, "A");
        CHECK(std::fabs(pin_a.rise - 0.0036) < 1e-12);
        CHECK(std::fabs(pin_a.fall - 0.00405) < 1e-12);
        const auto pin_b = fsig::pin_capacitance(spec, grid, order, "B");
        CHECK(pin_b.rise == 0.0030);
        CHECK(pin_b.fall == 0.0031);
    }

    // A pin that controls no arc has no measured capacitance
    CHECK_THROWS_AS(fsig::pin_capacitance(three_states(), grid, {first, second, first}, "C"), std::runtime_error);

    // Refuse a state whose capacitance is zero, negative or not a finite number, first or last in the order
    for (const double wrong : {0.0, -0.0010, std::numeric_limits<double>::infinity(),
                               std::numeric_limits<double>::quiet_NaN()})
        for (const auto& order : {Results{state_values(wrong, 0.0040), second, third, other},
                                  Results{first, second, state_values(0.0034, wrong), other}})
            CHECK_THROWS_AS(fsig::pin_capacitance(spec, grid, order, "A"), std::runtime_error);

    // Accept a value just above zero, inside the limit, as the least state
    const auto tiny = fsig::pin_capacitance(spec, grid, {state_values(1e-9, 0.0040), second, third, other}, "A");
    CHECK(std::fabs(tiny.rise - 0.5 * (1e-9 + 0.0034)) < 1e-12);
}

TEST_CASE("cellchar: kit axes must agree and be two-axis delay tables", "[cellchar]") {
    std::cout << "cellchar: kit axes" << std::endl;
    const std::vector<double> slew{0.01, 0.02}, load{0.001, 0.002};
    const auto good = fsig::kit_axes(cell_with_tables({axes("cell_rise", slew, load), axes("cell_fall", slew, load)}));
    CHECK(good.slew == slew);
    CHECK(good.load == load);

    CHECK_THROWS_AS(fsig::kit_axes(cell_with_tables({axes("cell_rise", slew, load),
                                                     axes("cell_fall", slew, {0.001, 0.003})})),
                    std::runtime_error);
    CHECK_THROWS_AS(fsig::kit_axes(cell_with_tables({axes("cell_rise", slew, load, "output_net_length")})),
                    std::runtime_error);
    CHECK_THROWS_AS(fsig::kit_axes(cell_with_tables({axes("cell_rise", {0.01}, load)})), std::runtime_error);
    CHECK_THROWS_AS(fsig::kit_axes(cell_with_tables({})), std::runtime_error);
}

TEST_CASE("cellchar: sequential and three-state cells are refused in plain words", "[cellchar]") {
    std::cout << "cellchar: unsupported cells" << std::endl;
    auto sequential = cell_with_tables({axes("cell_rise", {0.01, 0.02}, {0.001, 0.002})});
    sequential.ff = fsig::FlipFlopInterface{"IQ", "IQ_N", "CLK", "D", "", ""};
    REQUIRE_THROWS_WITH(fsig::single_output(sequential),
                        Catch::Matchers::ContainsSubstring("sequential cells are not characterised yet"));

    auto three_state = cell_with_tables({axes("cell_rise", {0.01, 0.02}, {0.001, 0.002})});
    three_state.pins[1].three_state = "!TE";
    REQUIRE_THROWS_WITH(fsig::single_output(three_state),
                        Catch::Matchers::ContainsSubstring("three-state outputs (Y) are not characterised yet"));
}

TEST_CASE("cellchar: a netlist's first line names its cell and policy", "[cellchar]") {
    std::cout << "cellchar: netlist first line" << std::endl;
    using Catch::Matchers::ContainsSubstring;

    // Read the lines that extraction and the policy commands write
    const auto coupled =
        fsig::parse_netlist_title("* sky130_fd_sc_hd__inv_1 coupled, generated by flow/extract.tcl", "a");
    CHECK(coupled.cell == "sky130_fd_sc_hd__inv_1");
    CHECK(coupled.policy == "coupled");
    const auto grounded = fsig::parse_netlist_title(
        "* sky130_fd_sc_hd__inv_1 grounded, written by fsig ground --reference VNB from coupled/inv_1.spice", "a");
    CHECK(grounded.policy == "grounded");
    CHECK(fsig::parse_netlist_title("* cell reduced,", "a").policy == "reduced");
    CHECK(fsig::parse_netlist_title("* cell plain, generated", "a").policy == "plain");

    // Refuse a line of any other form, naming the file, the line and the policies
    for (const char* line : {"* just a title", "", "* cell banana, generated", "* cell coupled generated",
                             "* cell coupled", "*cell coupled, generated", ".subckt cell A Y", "* cell ,"})
        CHECK_THROWS_WITH(fsig::parse_netlist_title(line, "cell.spice"),
                          ContainsSubstring("cell.spice: first line '" + std::string(line) + "'") &&
                              ContainsSubstring("plain, coupled, grounded or reduced"));

    // Name the known policies when an unknown one is asked for
    for (const auto& policy : fsig::netlist_policies()) CHECK_NOTHROW(fsig::check_policy_name(policy));
    CHECK_THROWS_WITH(fsig::check_policy_name("banana"),
                      ContainsSubstring("banana") && ContainsSubstring("plain, coupled, grounded or reduced"));
    CHECK_THROWS(fsig::check_policy_name("Coupled"));
}

TEST_CASE("cellchar: a netlist whose first line names another cell or no policy is refused", "[cellchar]") {
    std::cout << "cellchar: netlist loading" << std::endl;
    using Catch::Matchers::ContainsSubstring;
    const std::filesystem::path folder = std::filesystem::path(FSIG_BINARY_DIR) / "test-output" / "cellchar-netlist";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    const std::string body = ".subckt cell A VGND VPWR Y\nC1 A VGND 1f\n.ends\n";
    fsig::CharSetup setup;
    setup.interface.name = "cell";

    // Take the policy from the first line
    const std::string good = (folder / "good.spice").string();
    fsig::write_text_file(good, "* cell grounded, written by the cellchar test\r\n" + body);
    fsig::load_netlist(setup, good);
    CHECK(setup.policy == "grounded");
    CHECK(setup.ports == std::vector<std::string>{"A", "VGND", "VPWR", "Y"});

    // Refuse another cell on the first line, and a netlist without the line
    const std::string other = (folder / "other.spice").string();
    fsig::write_text_file(other, "* other_cell coupled, written by the cellchar test\n" + body);
    CHECK_THROWS_WITH(fsig::load_netlist(setup, other),
                      ContainsSubstring("first line names cell other_cell, not cell"));
    const std::string bare = (folder / "bare.spice").string();
    fsig::write_text_file(bare, body);
    CHECK_THROWS_WITH(fsig::load_netlist(setup, bare), ContainsSubstring("bare.spice: first line '.subckt cell"));
}
