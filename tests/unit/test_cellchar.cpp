// Table grouping and kit axes tests
#include <catch2/catch_test_macros.hpp>

#include <iostream>
#include <stdexcept>

#include "char/cellchar.h"

namespace {

fsig::PointResult result(double delay) {
    fsig::PointResult r;
    r.cell_rise = delay;
    r.cell_fall = delay + 0.001;
    r.rise_transition = 2 * delay;
    r.fall_transition = 3 * delay;
    return r;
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

    // State 0 is slower at the first point and state 1 at the second, so both orders are seen
    const std::vector<std::vector<fsig::PointResult>> results{
        {result(0.050), result(0.060)}, {result(0.040), result(0.070)}, {result(0.020), result(0.030)}};
    const auto groups = fsig::group_tables(spec, grid, results);
    REQUIRE(groups.size() == 2);
    CHECK(groups[0].related_pin == "A");
    CHECK(groups[0].timing_sense == "positive_unate");
    CHECK(groups[0].cell_rise->values[0] == std::vector<double>{0.050, 0.070});
    CHECK(groups[0].fall_transition->values[0] == std::vector<double>{3 * 0.050, 3 * 0.070});
    CHECK(groups[1].related_pin == "B");
    CHECK(groups[1].timing_sense == "negative_unate");
    CHECK(groups[1].cell_rise->values[0] == std::vector<double>{0.020, 0.030});

    // A state short of results fails
    auto short_results = results;
    short_results[1].pop_back();
    CHECK_THROWS_AS(fsig::group_tables(spec, grid, short_results), std::runtime_error);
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
