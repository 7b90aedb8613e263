// Liberty tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <unistd.h>

#include "liberty/function.h"
#include "liberty/header.h"
#include "liberty/interface.h"
#include "liberty/interpolate.h"
#include "liberty/merge.h"
#include "liberty/model_reader.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "common/text_file.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

std::string case_path(const std::string& name) {
    return std::string(FSIG_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string kit_path(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        FAIL("PDK_ROOT is not set, so the kit libraries cannot be found");
    std::string path = std::string(root) + "/" + relative;
    if (!fs::exists(path))
        FAIL("kit file is missing: " << path);
    return path;
}

std::string hd_tt_path() {
    return kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

struct TempDir {
    fs::path path;
    TempDir() {
        static int count = 0;
        path = fs::temp_directory_path() / ("fsig_liberty_" + std::to_string(::getpid()) + "_" + std::to_string(count++));
        fs::create_directories(path);
    }
    ~TempDir() {
        std::error_code error;
        fs::remove_all(path, error);
    }
    std::string file(const std::string& name) const { return (path / name).string(); }
};

const fsig::LibertyFile& hd_tt() {
    static const fsig::LibertyFile file = fsig::read_liberty(hd_tt_path());
    return file;
}

// Unpack the gzipped hdll kit library into a temporary file once
const std::string& hdll_tt_path() {
    static TempDir directory;
    static std::string path;
    if (path.empty()) {
        std::string packed = kit_path("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz");
        std::string target = directory.file("sky130_fd_sc_hdll__tt_025C_1v80.lib");
        std::string command = "zcat '" + packed + "' > '" + target + "'";
        if (std::system(command.c_str()) != 0)
            FAIL("zcat failed on " << packed);
        path = target;
    }
    return path;
}

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "(no error)";
}

std::vector<fsig::Cell> made_up_cells() {
    return fsig::read_cells(fsig::read_liberty(case_path("made_up_cells.lib")));
}

const fsig::Cell& cell_named(const std::vector<fsig::Cell>& cells, const std::string& name) {
    for (const fsig::Cell& cell : cells)
        if (cell.name == name)
            return cell;
    FAIL("no cell " << name);
    return cells.front();
}

// Run a command with its output in a log and return the exit status
int run_logged(const std::string& command, const std::string& log, std::string& output) {
    int status = std::system((command + " > '" + log + "' 2>&1").c_str());
    output = fsig::read_text_file(log);
    return status;
}

bool tool_on_path(const std::string& tool) {
    return std::system(("command -v " + tool + " > /dev/null 2>&1").c_str()) == 0;
}

}  // namespace

// Reader

TEST_CASE("liberty reader: hd tt kit file parses", "[liberty]") {
    std::cout << "liberty: parse the hd tt kit library\n";
    fsig::LibertyFile file = fsig::read_liberty(hd_tt_path());
    CHECK(file.library.name() == "sky130_fd_sc_hd__tt_025C_1v80");
    CHECK(file.library.children("cell").size() > 400);
}

TEST_CASE("liberty reader: attributes, groups, comments and continuations", "[liberty]") {
    std::cout << "liberty: parse a small library with every construct\n";
    std::string text =
        "/* title\n   comment */\n"
        "library (demo) {\n"
        "  define(driver_model, library, string);\n"
        "  time_unit : \"1ns\" ;\n"
        "  nom_voltage : 1.8;\n"
        "  default_wire_load_mode : top;\n"
        "  capacitive_load_unit(1.0, \"pf\");\n"
        "  cell (\"x\") {\n"
        "    pin (A) { direction : input; }\n"
        "    values(\"1, 2\", \\\n"
        "           \"3, 4\");\n"
        "    long_name : \"a;b\";\n"
        "    index_1 (\"1, \\\n 2\");\n"
        "  }\n"
        "}\n";
    fsig::LibertyFile file = fsig::parse_liberty(text, "demo.lib");
    const fsig::LibertyGroup& library = file.library;
    CHECK(library.name() == "demo");
    CHECK(library.line == 3);

    const fsig::LibertyAttribute* define = library.attribute("define");
    REQUIRE(define != nullptr);
    CHECK(define->complex);
    CHECK(define->values == std::vector<std::string>{"driver_model", "library", "string"});
    CHECK(library.attribute("time_unit")->values.front() == "1ns");
    CHECK(fsig::simple_number(file, *library.attribute("nom_voltage")) == 1.8);
    CHECK(library.attribute("default_wire_load_mode")->values.front() == "top");
    CHECK(library.attribute("capacitive_load_unit")->values == std::vector<std::string>{"1.0", "pf"});

    const fsig::LibertyGroup& cell = *library.children("cell").front();
    CHECK(cell.name() == "x");
    CHECK(cell.line == 9);
    CHECK(cell.children("pin").front()->attribute("direction")->values.front() == "input");
    const fsig::LibertyAttribute* values = cell.attribute("values");
    REQUIRE(values != nullptr);
    CHECK(values->values == std::vector<std::string>{"1, 2", "3, 4"});
    CHECK(fsig::parse_number_list(file, values->line, values->values[1]) == std::vector<double>{3.0, 4.0});
    CHECK(cell.attribute("long_name")->values.front() == "a;b");
    CHECK(cell.attribute("long_name")->line == 13);
    CHECK(fsig::complex_number_list(file, *cell.attribute("index_1")) == std::vector<double>{1.0, 2.0});
}

TEST_CASE("liberty reader: garbled input fails with file and line", "[liberty]") {
    std::cout << "liberty: unbalanced braces, missing semicolon and missing file\n";
    CHECK_THAT(error_of([] { fsig::read_liberty(case_path("unbalanced_brace.lib")); }),
               ContainsSubstring("unbalanced_brace.lib:2:") && ContainsSubstring("is not closed"));
    CHECK_THAT(error_of([] { fsig::read_liberty(case_path("extra_brace.lib")); }),
               ContainsSubstring("extra_brace.lib:8:") && ContainsSubstring("unexpected '}'"));
    CHECK_THAT(error_of([] { fsig::read_liberty(case_path("missing_semicolon.lib")); }),
               ContainsSubstring("missing_semicolon.lib:3:") && ContainsSubstring("missing ';'"));
    CHECK_THAT(error_of([] { fsig::read_liberty(case_path("nokit.lib")); }),
               ContainsSubstring("nokit.lib") && ContainsSubstring("cannot open"));

    CHECK_THAT(error_of([] { fsig::parse_liberty("library (a) {\n  x : \"open;\n}\n", "s.lib"); }),
               ContainsSubstring("s.lib:2:") && ContainsSubstring("quoted string is not closed"));
    CHECK_THAT(error_of([] { fsig::parse_liberty("library (a) {\n  /* open\n}\n", "c.lib"); }),
               ContainsSubstring("c.lib:2:") && ContainsSubstring("comment is not closed"));
    CHECK_THAT(error_of([] { fsig::parse_liberty("library (a) {\n  x y;\n}\n", "w.lib"); }),
               ContainsSubstring("w.lib:2:") && ContainsSubstring("expected ':' or '('"));
    CHECK_THAT(error_of([] { fsig::parse_liberty("library (a) {\n  x (1,,2);\n}\n", "e.lib"); }),
               ContainsSubstring("e.lib:2:") && ContainsSubstring("empty argument"));
    CHECK_THAT(error_of([] { fsig::parse_liberty("cell (a) {\n}\n", "t.lib"); }),
               ContainsSubstring("t.lib:1:") && ContainsSubstring("expected 'library'"));
    CHECK_THAT(error_of([] { fsig::parse_liberty("", "empty.lib"); }), ContainsSubstring("empty.lib:1:"));

    fsig::LibertyFile file = fsig::parse_liberty("library (a) {\n\n  nom_voltage : 1.8x;\n}\n", "n.lib");
    CHECK_THAT(error_of([&] { fsig::simple_number(file, *file.library.attribute("nom_voltage")); }),
               ContainsSubstring("n.lib:3:") && ContainsSubstring("is not a number"));
}

// Header

TEST_CASE("liberty header: hd tt values and accessors", "[liberty]") {
    std::cout << "liberty: read the hd tt header\n";
    fsig::LibraryHeader header = fsig::read_header(hd_tt());
    CHECK(header.input_threshold_pct_rise == 50.0);
    CHECK(header.output_threshold_pct_fall == 50.0);
    CHECK(header.slew_lower_threshold_pct_rise == 20.0);
    CHECK(header.slew_upper_threshold_pct_fall == 80.0);
    CHECK(header.slew_derate_from_library == 1.0);
    CHECK(header.time_unit == "1ns");
    CHECK(header.voltage_unit == "1V");
    CHECK(header.current_unit == "1mA");
    CHECK(header.pulling_resistance_unit == "1kohm");
    CHECK(header.leakage_power_unit == "1nW");
    CHECK(header.capacitive_load_scale == 1.0);
    CHECK(header.capacitive_load_unit == "pf");
    CHECK(header.nominal_voltage() == 1.8);
    CHECK(header.nominal_temperature() == 25.0);
    CHECK(header.nom_process == 1.0);
    CHECK(header.default_operating_conditions == "tt_025C_1v80");
    REQUIRE(header.operating_conditions.size() == 1);
    CHECK(header.operating_conditions.front().voltage == 1.8);
    CHECK(header.operating_conditions.front().tree_type == "balanced_tree");
    CHECK(header.voltage_map.size() == 8);
    CHECK(header.driver_model == std::optional<std::string>("ramp"));
    REQUIRE(header.driver_waveform.has_value());
    CHECK(header.driver_waveform->template_name == "driver_waveform_template");
    CHECK(header.driver_waveform->name == "ramp");
    CHECK(header.driver_waveform->index_1.size() == 8);

    fsig::Thresholds fractions = header.thresholds();
    CHECK(fractions.input_rise == 0.5);
    CHECK(fractions.input_fall == 0.5);
    CHECK(fractions.output_rise == 0.5);
    CHECK(fractions.slew_lower_fall == 0.2);
    CHECK(fractions.slew_upper_rise == 0.8);
    CHECK(header.slew_derate() == 1.0);
}

TEST_CASE("liberty header: hd driver waveform is a full-swing ramp of slew / 0.6", "[liberty]") {
    std::cout << "liberty: driver waveform of hd tt on, between and beyond the slew index\n";
    fsig::LibraryHeader header = fsig::read_header(hd_tt());
    // The kit rounds its slew index to seven digits but not its times, hence the 1e-6 tolerance
    for (double slew : {0.01, 0.0531329, 0.09, 0.5, 1.2, 1.5, 2.5}) {
        std::vector<fsig::WaveformPoint> points = header.driver_ramp(slew);
        REQUIRE(points.size() == 3);
        for (const fsig::WaveformPoint& point : points)
            CHECK(point.time == Approx(point.voltage * slew / (0.8 - 0.2)).epsilon(1e-6).margin(1e-12));
        CHECK(points.front().voltage == 0.0);
        CHECK(points.back().voltage == 1.0);
    }
    CHECK_THAT(error_of([&] { header.driver_ramp(0.0); }), ContainsSubstring("must be positive"));
}

TEST_CASE("liberty header: hd and hdll tt agree except for the three kit differences", "[liberty]") {
    std::cout << "liberty: compare the hd and hdll tt headers\n";
    using namespace fsig::header_fields;
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    fsig::LibraryHeader hdll = fsig::read_header_file(hdll_tt_path());

    CHECK(fsig::compare_headers(hd, hdll, thresholds | units | nom | operating_conditions).empty());
    CHECK(fsig::compare_headers(hdll, hd, thresholds | units | nom | operating_conditions).empty());

    std::vector<fsig::HeaderDifference> differences = fsig::compare_headers(hd, hdll, derate | driver | voltage_map);
    std::vector<std::string> fields;
    for (const fsig::HeaderDifference& difference : differences)
        fields.push_back(difference.field);
    CHECK(fields == std::vector<std::string>{"slew_derate_from_library", "driver_model", "normalized_driver_waveform",
                                            "voltage_map VSS", "voltage_map KAPWR", "voltage_map LOWLVPWR",
                                            "voltage_map VPWRIN"});
    CHECK(differences[0].first == "1");
    CHECK(differences[0].second == "0.75");
    CHECK(differences[1].second == "snps_predriver");
    CHECK(differences[2].second == "absent");

    CHECK_THAT(error_of([&] { hdll.driver_ramp(0.1); }),
               ContainsSubstring("no normalized_driver_waveform") && ContainsSubstring("snps_predriver"));

    fsig::HeaderCheck check = fsig::check_headers(hd, hdll, {{"written", hd}});
    for (const std::string& line : check.kit_differences)
        std::cout << "liberty: kit difference: " << line << "\n";
    CHECK(check.passed());
    CHECK(check.kit_differences.size() == 7);

    // A check with no written header compares nothing, so it fails
    fsig::HeaderCheck empty = fsig::check_headers(hd, hdll, {});
    CHECK_FALSE(empty.passed());
    CHECK(empty.mismatches == std::vector<std::string>{"no written library was given to compare with hd"});
}

TEST_CASE("liberty header: written header equals hd, a changed threshold fails", "[liberty]") {
    std::cout << "liberty: header check on written libraries\n";
    TempDir directory;
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    fsig::LibraryHeader hdll = fsig::read_header_file(hdll_tt_path());
    std::vector<fsig::Cell> cells = made_up_cells();

    std::string good = directory.file("good.lib");
    fsig::write_library(good, "good", hd, cells);
    fsig::LibraryHeader written = fsig::read_header_file(good);
    CHECK(fsig::compare_headers(hd, written, fsig::header_fields::all).empty());
    CHECK(fsig::check_headers(hd, hdll, {{good, written}}).passed());

    fsig::LibraryHeader changed = hd;
    changed.slew_upper_threshold_pct_rise = 81.0;
    std::string bad = directory.file("bad.lib");
    fsig::write_library(bad, "bad", changed, cells);
    fsig::HeaderCheck check = fsig::check_headers(hd, hdll, {{good, written}, {bad, fsig::read_header_file(bad)}});
    CHECK_FALSE(check.passed());
    REQUIRE(check.mismatches.size() == 1);
    CHECK_THAT(check.mismatches.front(), ContainsSubstring("slew_upper_threshold_pct_rise: 80 in hd, 81 in"));

    // Fail hd against hdll on a shared field, in both orders
    fsig::LibraryHeader shifted = hdll;
    shifted.nom_temperature = 26.0;
    CHECK(fsig::check_headers(hd, shifted, {{"written", hd}}).mismatches.size() == 1);
    CHECK(fsig::check_headers(shifted, hd, {{"written", shifted}}).mismatches.size() == 1);

    // Treat ten significant digits as equal, and a change just past them as a difference
    fsig::LibraryHeader nudged = hd;
    nudged.nom_voltage *= 1.0 + 2e-10;
    CHECK(fsig::compare_headers(hd, nudged, fsig::header_fields::all).empty());
    nudged.nom_voltage = hd.nom_voltage * (1.0 + 2e-9);
    CHECK(fsig::compare_headers(hd, nudged, fsig::header_fields::all).size() == 1);
    CHECK(fsig::compare_headers(nudged, hd, fsig::header_fields::all).size() == 1);

    // Fail on a waveform that differs in one value only
    fsig::LibraryHeader bent = hd;
    bent.driver_waveform->values[3][1] *= 1.001;
    CHECK(fsig::compare_headers(hd, bent, fsig::header_fields::all).size() == 1);
}

TEST_CASE("liberty header: a missing field is an error", "[liberty]") {
    std::cout << "liberty: header lacking nom_voltage, default_operating_conditions or its waveform template\n";
    std::vector<fsig::Cell> cells = made_up_cells();
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    std::string text = fsig::format_library("demo", hd, cells);

    std::string no_voltage = text;
    no_voltage.erase(no_voltage.find("    nom_voltage"), std::string("    nom_voltage : 1.8;\n").size());
    CHECK_THAT(error_of([&] { fsig::read_header(fsig::parse_liberty(no_voltage, "demo.lib")); }),
               ContainsSubstring("demo.lib:1:") && ContainsSubstring("lacks 'nom_voltage'"));

    std::string no_default = text;
    std::size_t at = no_default.find("    default_operating_conditions");
    no_default.erase(at, no_default.find('\n', at) - at + 1);
    CHECK_THAT(error_of([&] { fsig::read_header(fsig::parse_liberty(no_default, "demo.lib")); }),
               ContainsSubstring("lacks 'default_operating_conditions'"));

    fsig::LibraryHeader without_waveform = hd;
    without_waveform.driver_waveform.reset();
    without_waveform.driver_model.reset();
    fsig::LibraryHeader read_back =
        fsig::read_header(fsig::parse_liberty(fsig::format_library("demo", without_waveform, cells), "demo.lib"));
    CHECK_FALSE(read_back.driver_model.has_value());
    CHECK_FALSE(read_back.driver_waveform.has_value());

    std::string no_template = text;
    no_template.replace(no_template.find("lu_table_template (\"driver_waveform_template\")"),
                        std::string("lu_table_template (\"driver_waveform_template\")").size(),
                        "lu_table_template (\"other_template\")");
    CHECK_THAT(error_of([&] { fsig::read_header(fsig::parse_liberty(no_template, "demo.lib")); }),
               ContainsSubstring("driver_waveform_template of normalized_driver_waveform is not defined"));
}

// Interface

TEST_CASE("liberty interface: xnor2_1 of hd tt", "[liberty]") {
    std::cout << "liberty: interface of sky130_fd_sc_hd__xnor2_1\n";
    fsig::CellInterface cell = fsig::read_cell_interface(hd_tt(), "sky130_fd_sc_hd__xnor2_1");
    CHECK(cell.area == 8.7584);
    CHECK(cell.pg_pins == std::vector<std::string>{"VGND", "VNB", "VPB", "VPWR"});
    REQUIRE(cell.pins.size() == 3);
    CHECK(cell.pin("A").direction == "input");
    CHECK(cell.pin("B").direction == "input");
    CHECK(cell.pin("Y").direction == "output");
    CHECK(cell.pin("Y").function == "(!A&!B) | (A&B)");
    CHECK(cell.pin("Y").three_state.empty());
    CHECK_FALSE(cell.ff.has_value());

    const std::vector<double> slews = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
    const std::vector<double> loads = {0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901};
    const fsig::PinInterface& output = cell.pin("Y");
    REQUIRE(output.timing.size() == 4);
    CHECK(output.timing[0].related_pin == "A");
    CHECK(output.timing[0].timing_sense == "negative_unate");
    CHECK(output.timing[1].timing_sense == "positive_unate");
    CHECK(output.timing[2].related_pin == "B");
    for (const fsig::TimingInterface& timing : output.timing) {
        CHECK(timing.timing_type == "combinational");
        REQUIRE(timing.tables.size() == 4);
        for (const fsig::TableAxes& table : timing.tables) {
            CHECK(table.template_name == "del_1_7_7");
            CHECK(table.variable_1 == "input_net_transition");
            CHECK(table.index_1 == slews);
            CHECK(table.index_2 == loads);
        }
    }

    std::vector<fsig::ArcAxes> axes = fsig::union_axes(cell);
    REQUIRE(axes.size() == 2);
    CHECK(axes[0].pin == "Y");
    CHECK(axes[0].related_pin == "A");
    CHECK(axes[1].related_pin == "B");
    CHECK(axes[0].slew == slews);
    CHECK(axes[1].load == loads);
}

TEST_CASE("liberty interface: einvp_2 three-state output", "[liberty]") {
    std::cout << "liberty: interface of sky130_fd_sc_hd__einvp_2\n";
    fsig::CellInterface cell = fsig::read_cell_interface(hd_tt(), "sky130_fd_sc_hd__einvp_2");
    const fsig::PinInterface& output = cell.pin("Z");
    CHECK(output.direction == "output");
    CHECK(output.three_state == "(TE')");
    CHECK(fsig::same_function(output.three_state, "!TE"));
    CHECK_FALSE(fsig::same_function(output.three_state, "TE"));

    std::vector<std::string> types;
    for (const fsig::TimingInterface& timing : output.timing)
        types.push_back(timing.related_pin + " " + timing.timing_type);
    CHECK(types == std::vector<std::string>{"A combinational", "TE three_state_enable", "TE three_state_disable"});

    // The disable group has scalar transition tables, which carry no axes
    const fsig::TimingInterface& disable = output.timing[2];
    for (const fsig::TableAxes& table : disable.tables) {
        if (table.kind == "rise_transition" || table.kind == "fall_transition") {
            CHECK(table.template_name == "scalar");
            CHECK(table.index_1.empty());
        } else {
            CHECK(table.index_1.size() == 7);
        }
    }

    std::vector<fsig::ArcAxes> axes = fsig::union_axes(cell);
    REQUIRE(axes.size() == 2);
    CHECK(axes[1].related_pin == "TE");
    CHECK(axes[1].slew.size() == 7);
    CHECK(axes[1].load.size() == 7);
    CHECK(axes[1].load.front() == 0.0029373);
}

TEST_CASE("liberty interface: sdfrtp_1 flip-flop and constraint axes", "[liberty]") {
    std::cout << "liberty: interface of sky130_fd_sc_hd__sdfrtp_1\n";
    fsig::CellInterface cell = fsig::read_cell_interface(hd_tt(), "sky130_fd_sc_hd__sdfrtp_1");
    REQUIRE(cell.ff.has_value());
    CHECK(cell.ff->state == "IQ");
    CHECK(cell.ff->state_inverted == "IQ_N");
    CHECK(cell.ff->clocked_on == "CLK");
    CHECK(cell.ff->next_state == "(D&!SCE) | (SCD&SCE)");
    CHECK(cell.ff->clear == "!RESET_B");
    CHECK(cell.ff->preset.empty());

    const fsig::TimingInterface& setup = cell.pin("D").timing.front();
    CHECK(setup.related_pin == "CLK");
    CHECK(setup.timing_type == "setup_rising");
    REQUIRE(setup.tables.size() == 2);
    CHECK(setup.tables[0].kind == "rise_constraint");
    CHECK(setup.tables[0].variable_2 == "constrained_pin_transition");
    CHECK(setup.tables[0].index_1.size() == 3);
    CHECK(setup.tables[0].index_2.size() == 3);

    std::vector<fsig::ArcAxes> axes = fsig::union_axes(cell);
    REQUIRE(axes.size() == 2);
    CHECK(axes[0].related_pin == "CLK");
    CHECK(axes[1].related_pin == "RESET_B");
}

TEST_CASE("liberty interface: an unknown cell fails", "[liberty]") {
    std::cout << "liberty: interface of a cell that does not exist\n";
    CHECK_THAT(error_of([] { fsig::read_cell_interface(hd_tt(), "sky130_fd_sc_hd__nokit_1"); }),
               ContainsSubstring("no cell named sky130_fd_sc_hd__nokit_1"));
    fsig::CellInterface cell = fsig::read_cell_interface(hd_tt(), "sky130_fd_sc_hd__xnor2_1");
    CHECK_THAT(error_of([&] { cell.pin("Q"); }), ContainsSubstring("has no pin Q"));

    fsig::LibertyFile file = fsig::parse_liberty(
        "library (a) {\n  cell (c) {\n    area : 1;\n    pin (Y) {\n      direction : output;\n"
        "      timing () {\n        related_pin : A;\n        cell_rise (missing) { index_1 (\"1\"); }\n"
        "      }\n    }\n  }\n}\n",
        "t.lib");
    CHECK_THAT(error_of([&] { fsig::read_cell_interface(file, "c"); }),
               ContainsSubstring("t.lib:8:") && ContainsSubstring("undefined template missing"));
}

TEST_CASE("liberty function: expressions compare by truth table", "[liberty]") {
    std::cout << "liberty: function expressions\n";
    CHECK(fsig::same_function("(!A&!B) | (A&B)", "!(A^B)"));
    CHECK(fsig::same_function("A B + C'", "(A&B)|!C"));
    CHECK_FALSE(fsig::same_function("(!A&!B) | (A&B)", "A^B"));
    CHECK(fsig::function_variables("(D&!SCE) | (SCD&SCE)") == std::vector<std::string>{"D", "SCD", "SCE"});
    CHECK(fsig::evaluate_function("A^B&C", {{"A", true}, {"B", true}, {"C", false}}) == false);
    CHECK_THAT(error_of([] { fsig::same_function("(A&B", "A"); }), ContainsSubstring("missing ')'"));
    CHECK_THAT(error_of([] { fsig::same_function("A &", "A"); }), ContainsSubstring("unexpected end"));
    CHECK_THAT(error_of([] { fsig::same_function("A # B", "A"); }), ContainsSubstring("unexpected '#'"));

    // Compare up to 20 variables, and refuse 21
    std::string twenty;
    for (int index = 0; index < 20; ++index)
        twenty += (index ? "&X" : "X") + std::to_string(index);
    CHECK(fsig::same_function(twenty, twenty));
    CHECK_THAT(error_of([&] { fsig::same_function(twenty + "&X20", twenty); }),
               ContainsSubstring("more than 20 variables"));
}

// Writer

TEST_CASE("liberty writer: round trip of the made-up cells", "[liberty]") {
    std::cout << "liberty: write the made-up cells and read them back\n";
    TempDir directory;
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    std::vector<fsig::Cell> cells = made_up_cells();
    REQUIRE(cells.size() == 2);

    std::string path = directory.file("round_trip.lib");
    fsig::write_library(path, "fsig_round_trip", hd, cells);
    std::string text = fsig::read_text_file(path);
    CHECK_THAT(text, ContainsSubstring("lu_table_template (\"fsig_delay_7x7\")"));
    CHECK_THAT(text, ContainsSubstring("lu_table_template (\"fsig_delay_4x4\")"));
    CHECK_THAT(text, ContainsSubstring("variable_2 : \"total_output_net_capacitance\";"));
    CHECK_THAT(text, ContainsSubstring("pg_type : \"nwell\";"));
    CHECK(fs::directory_iterator(directory.path) != fs::directory_iterator());
    for (const auto& entry : fs::directory_iterator(directory.path))
        CHECK(entry.path().filename() == "round_trip.lib");

    fsig::LibertyFile file = fsig::read_liberty(path);
    CHECK(file.library.name() == "fsig_round_trip");
    std::vector<fsig::Cell> back = fsig::read_cells(file);
    REQUIRE(back.size() == cells.size());
    for (std::size_t index = 0; index < cells.size(); ++index) {
        const fsig::Cell& written = cells[index];
        const fsig::Cell& read = back[index];
        CHECK(read.name == written.name);
        CHECK(read.area == written.area);
        CHECK(read.pg_pins == written.pg_pins);
        REQUIRE(read.pins.size() == written.pins.size());
        for (std::size_t pin = 0; pin < written.pins.size(); ++pin) {
            const fsig::Pin& expected = written.pins[pin];
            const fsig::Pin& actual = read.pins[pin];
            CHECK(actual.name == expected.name);
            CHECK(actual.direction == expected.direction);
            CHECK(actual.function == expected.function);
            CHECK(actual.three_state == expected.three_state);
            CHECK(actual.capacitance == expected.capacitance);
            CHECK(actual.rise_capacitance == expected.rise_capacitance);
            CHECK(actual.fall_capacitance == expected.fall_capacitance);
            CHECK(actual.max_capacitance == expected.max_capacitance);
            CHECK(actual.max_transition == expected.max_transition);
            REQUIRE(actual.timing.size() == expected.timing.size());
            for (std::size_t arc = 0; arc < expected.timing.size(); ++arc) {
                const fsig::TimingGroup& left = expected.timing[arc];
                const fsig::TimingGroup& right = actual.timing[arc];
                CHECK(right.related_pin == left.related_pin);
                CHECK(right.timing_sense == left.timing_sense);
                CHECK(right.timing_type == left.timing_type);
                CHECK(right.when == left.when);
                CHECK(right.sdf_cond == left.sdf_cond);
                for (auto [first, second] : {std::pair(&left.cell_rise, &right.cell_rise),
                                             std::pair(&left.cell_fall, &right.cell_fall),
                                             std::pair(&left.rise_transition, &right.rise_transition),
                                             std::pair(&left.fall_transition, &right.fall_transition)}) {
                    REQUIRE(first->has_value() == second->has_value());
                    if (!first->has_value())
                        continue;
                    CHECK((*first)->index_1 == (*second)->index_1);
                    CHECK((*first)->index_2 == (*second)->index_2);
                    CHECK((*first)->values == (*second)->values);
                }
            }
        }
    }

    // Check the side-state conditions and the slew limits, the library's being the least
    const fsig::Pin& y = cell_named(back, "sky130_fd_sc_hd__xnor2_1").pins[2];
    CHECK(y.timing[0].when == "!B");
    CHECK(y.timing[0].sdf_cond == "B == 1'b0");
    CHECK(y.timing[3].when == "A");
    CHECK(y.max_transition == 1.5);
    CHECK_THAT(text, ContainsSubstring("default_max_transition : 1.2;"));
    CHECK_THAT(text, ContainsSubstring("when : \"!B\";\n                sdf_cond : \"B == 1'b0\";"));

    const fsig::Pin& z = cell_named(back, "sky130_fd_sc_hd__einvp_2").pins[2];
    CHECK(z.three_state == "!TE");
    CHECK(z.timing[2].timing_type == "three_state_disable");
    REQUIRE(z.timing[2].rise_transition.has_value());
    CHECK(z.timing[2].rise_transition->index_1.empty());
    CHECK(z.timing[2].rise_transition->values == std::vector<std::vector<double>>{{0.0}});
}

TEST_CASE("liberty writer: OpenSTA and Yosys read the written library", "[liberty]") {
    std::cout << "liberty: read a written library in OpenSTA and Yosys\n";
    REQUIRE(tool_on_path("sta"));
    REQUIRE(tool_on_path("yosys"));
    TempDir directory;
    std::string path = directory.file("tools.lib");
    fsig::write_library(path, "fsig_tools", fsig::read_header(hd_tt()), made_up_cells());

    std::string output;
    std::string command = "FSIG_LIBERTY='" + path + "' sta -no_init -exit '" + case_path("read_liberty.tcl") + "'";
    int status = run_logged(command, directory.file("sta.log"), output);
    std::cout << output;
    CHECK(status == 0);
    CHECK_THAT(output, ContainsSubstring("fsig: 2 cells read"));
    CHECK_THAT(output, !ContainsSubstring("Warning") && !ContainsSubstring("Error"));

    command = "yosys -p 'read_liberty -lib " + path + "'";
    status = run_logged(command, directory.file("yosys.log"), output);
    CHECK(status == 0);
    CHECK_THAT(output, ContainsSubstring("Imported 2 cell types from liberty file."));
    CHECK_THAT(output, !ContainsSubstring("Warning") && !ContainsSubstring("ERROR"));
}

TEST_CASE("liberty writer: bad cells are refused", "[liberty]") {
    std::cout << "liberty: writer refuses malformed cells\n";
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    std::vector<fsig::Cell> cells = made_up_cells();
    auto refuse = [&](const std::function<void(std::vector<fsig::Cell>&)>& change) {
        std::vector<fsig::Cell> broken = cells;
        change(broken);
        return error_of([&] { fsig::format_library("bad", hd, broken); });
    };

    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].timing[0].cell_rise->values[3].pop_back(); }),
               ContainsSubstring("a row has 6 values for 7 loads"));
    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].timing[0].cell_rise->values.pop_back(); }),
               ContainsSubstring("6 rows for 7 slews"));
    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].timing[0].cell_rise->index_2[3] = 0.001; }),
               ContainsSubstring("index_2 is not strictly increasing at entry 4"));
    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].timing[0].cell_fall->values[0][0] = std::nan(""); }),
               ContainsSubstring("non-finite"));
    CHECK_THAT(refuse([](auto& c) { c[0].pg_pins.push_back("KAPWR"); }), ContainsSubstring("pg_pin KAPWR"));
    CHECK_THAT(refuse([](auto& c) { c[1].name = c[0].name; }), ContainsSubstring("is given twice"));
    CHECK_THAT(refuse([](auto& c) { c[0].pins[0].direction = "in"; }), ContainsSubstring("has direction 'in'"));
    CHECK_THAT(refuse([](auto& c) {
                   fsig::TimingGroup& timing = c[0].pins[2].timing[0];
                   timing.cell_rise.reset();
                   timing.cell_fall.reset();
                   timing.rise_transition.reset();
                   timing.fall_transition.reset();
               }),
               ContainsSubstring("has no table"));

    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].timing[0].rise_transition.reset(); }),
               ContainsSubstring("needs cell_rise and rise_transition together"));
    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].timing[1].sdf_cond.clear(); }),
               ContainsSubstring("needs when and sdf_cond together"));
    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].timing[1].when.clear(); }),
               ContainsSubstring("needs when and sdf_cond together"));
    CHECK_THAT(refuse([](auto& c) {
                   c[0].pins[2].timing[1].when = c[0].pins[2].timing[0].when;
                   c[0].pins[2].timing[1].timing_sense = c[0].pins[2].timing[0].timing_sense;
               }),
               ContainsSubstring("is given twice for sense 'negative_unate' and when '!B'"));
    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].max_transition = 0.0; }), ContainsSubstring("max_transition 0"));
    CHECK_THAT(refuse([](auto& c) { c[0].pins[2].max_transition = std::nan(""); }),
               ContainsSubstring("max_transition nan"));
    CHECK_THAT(refuse([](auto& c) { c[1].pins[2].timing[2].fall_transition->values = {{0.0, 0.0}}; }),
               ContainsSubstring("must hold exactly one value"));

    fsig::LibraryHeader small = hd;
    for (auto entry = small.voltage_map.begin(); entry != small.voltage_map.end(); ++entry)
        if (entry->first == "VPWR") {
            small.voltage_map.erase(entry);
            break;
        }
    CHECK_THAT(error_of([&] { fsig::format_library("bad", small, cells); }),
               ContainsSubstring("pg_pin VPWR is not in the voltage_map"));
}

// Interpolation

TEST_CASE("liberty interpolation: bilinear with end-interval extrapolation", "[liberty]") {
    std::cout << "liberty: interpolate a 3 x 3 table off grid, on grid and beyond its ends\n";
    // Corners all differ and y00 + y11 != y01 + y10 in every cell, so the table is not a plane
    fsig::Table table;
    table.index_1 = {0.1, 0.3, 0.7};
    table.index_2 = {0.001, 0.005, 0.02};
    table.values = {{1.0, 2.0, 4.0}, {3.0, 5.0, 11.0}, {6.0, 10.0, 25.0}};

    // Expected values from (1-u)(1-v) y00 + (1-u) v y01 + u (1-v) y10 + u v y11, evaluated apart from the code
    CHECK(fsig::interpolate(table, 0.2, 0.003) == Approx(2.75));      // u = 0.5, v = 0.5
    CHECK(fsig::interpolate(table, 0.5, 0.002) == Approx(5.25));      // u = 0.5, v = 0.25
    CHECK(fsig::interpolate(table, 0.6, 0.0125) == Approx(15.125));   // last intervals, u = 0.75, v = 0.5
    CHECK(fsig::interpolate(table, 0.3, 0.005) == Approx(5.0));       // grid point
    CHECK(fsig::interpolate(table, 0.7, 0.02) == Approx(25.0));       // last grid point
    CHECK(fsig::interpolate(table, 1.1, 0.03) == Approx(55.0));       // beyond both ends, u = 2, v = 5/3
    CHECK(fsig::interpolate(table, 0.05, 0.0005) == Approx(0.40625)); // below both starts, u = -0.25, v = -0.125
    CHECK(fsig::interpolate(table, 0.2, 0.03) == Approx(61.0 / 6.0)); // inside in slew, beyond in load, v = 5/3

    // The plane through y00, y01 and y10 would give 2.5 at the first cell centre
    CHECK(fsig::interpolate(table, 0.2, 0.003) != Approx(2.5));
}

TEST_CASE("liberty interpolation: one-entry axes and bad tables", "[liberty]") {
    std::cout << "liberty: interpolate tables with one row or one column, and refuse bad ones\n";
    fsig::Table row;
    row.index_1 = {0.2};
    row.index_2 = {0.001, 0.005};
    row.values = {{2.0, 6.0}};
    CHECK(fsig::interpolate(row, 0.9, 0.003) == Approx(4.0));
    CHECK(fsig::interpolate(row, 0.01, 0.007) == Approx(8.0));

    fsig::Table column;
    column.index_1 = {0.1, 0.5};
    column.index_2 = {0.002};
    column.values = {{1.0}, {3.0}};
    CHECK(fsig::interpolate(column, 0.3, 0.5) == Approx(2.0));
    CHECK(fsig::interpolate(column, 0.7, 0.0) == Approx(4.0));

    fsig::Table bad = column;
    bad.index_1 = {0.5, 0.5};
    CHECK_THAT(error_of([&] { fsig::interpolate(bad, 0.3, 0.002); }), ContainsSubstring("not strictly increasing"));
    bad = column;
    bad.values.pop_back();
    CHECK_THAT(error_of([&] { fsig::interpolate(bad, 0.3, 0.002); }), ContainsSubstring("1 rows for 2 slews"));
    bad = column;
    bad.index_2.clear();
    CHECK_THAT(error_of([&] { fsig::interpolate(bad, 0.3, 0.002); }), ContainsSubstring("index_2 is empty"));

    fsig::Table scalar;
    scalar.values = {{0.25}};
    CHECK(fsig::interpolate(scalar, 0.3, 0.002) == 0.25);
    scalar.values = {{0.25, 0.5}};
    CHECK_THAT(error_of([&] { fsig::interpolate(scalar, 0.3, 0.002); }), ContainsSubstring("exactly one value"));
    CHECK_THAT(error_of([&] { fsig::interpolate(column, std::nan(""), 0.002); }), ContainsSubstring("non-finite"));
}

// Merge

namespace {

std::string char_stamp(const std::string& cell, const std::string& policy = "coupled",
                       const std::string& corner = "tt_025C_1v80") {
    return "Generated by fsig char of fringe-sigma: " + cell + " at " + corner + " in the " + policy + " policy";
}

std::string mc_stamp(const std::string& cell, std::size_t samples = 100, long seed = 1000) {
    return "Generated by fsig mc of fringe-sigma: " + cell + " at tt_025C_1v80 in the coupled policy, " +
           std::to_string(samples) + " samples from seed " + std::to_string(seed) + " on the tt_mm section";
}

// Give a cell early and late sigma on each of its delay tables
fsig::Cell with_sigma(fsig::Cell cell) {
    for (fsig::Pin& pin : cell.pins)
        for (fsig::TimingGroup& timing : pin.timing)
            for (const auto& [kind, table] : {std::pair{"cell_rise", timing.cell_rise},
                                              std::pair{"cell_fall", timing.cell_fall}})
                if (table)
                    for (const char* type : {"early", "late"}) timing.sigma.push_back({kind, type, *table});
    return cell;
}

std::string first_line(const std::string& path) {
    const std::string text = fsig::read_text_file(path);
    return text.substr(0, text.find('\n'));
}

}  // namespace

TEST_CASE("liberty merge: two cells under one header", "[liberty]") {
    std::cout << "liberty: merge two per-cell libraries\n";
    TempDir directory;
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    std::vector<fsig::Cell> cells = made_up_cells();
    std::string xnor = directory.file("xnor2_1.lib");
    std::string einvp = directory.file("einvp_2.lib");
    fsig::write_library(xnor, "cell_xnor", hd, {cells[0]}, char_stamp(cells[0].name));
    fsig::write_library(einvp, "cell_einvp", hd, {cells[1]}, char_stamp(cells[1].name));

    std::string merged = directory.file("merged.lib");
    fsig::merge_libraries(hd_tt_path(), "fsig_merged", merged, {xnor, einvp});
    fsig::LibertyFile file = fsig::read_liberty(merged);
    CHECK(file.library.name() == "fsig_merged");
    CHECK(fsig::compare_headers(hd, fsig::read_header(file), fsig::header_fields::all).empty());
    std::vector<fsig::Cell> back = fsig::read_cells(file);
    REQUIRE(back.size() == 2);
    CHECK(back[0].name == "sky130_fd_sc_hd__xnor2_1");
    CHECK(back[1].name == "sky130_fd_sc_hd__einvp_2");
    CHECK(back[1].pins[2].timing[1].cell_rise->values == cells[1].pins[2].timing[1].cell_rise->values);
}

TEST_CASE("liberty merge: different headers, a duplicate cell and overwriting fail", "[liberty]") {
    std::cout << "liberty: merge refuses mixed headers, duplicate cells and its own input\n";
    TempDir directory;
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    std::vector<fsig::Cell> cells = made_up_cells();
    std::string xnor = directory.file("xnor2_1.lib");
    std::string einvp = directory.file("einvp_2.lib");
    std::string einvp_derated = directory.file("einvp_2_derated.lib");
    std::string xnor_again = directory.file("xnor2_1_again.lib");
    fsig::write_library(xnor, "cell_xnor", hd, {cells[0]}, char_stamp(cells[0].name));
    fsig::write_library(einvp, "cell_einvp", hd, {cells[1]}, char_stamp(cells[1].name));
    fsig::write_library(xnor_again, "cell_xnor", hd, {cells[0]}, char_stamp(cells[0].name));
    fsig::LibraryHeader derated = hd;
    derated.slew_derate_from_library = 0.75;
    fsig::write_library(einvp_derated, "cell_einvp", derated, {cells[1]}, char_stamp(cells[1].name));

    std::string merged = directory.file("merged.lib");
    CHECK_THAT(error_of([&] { fsig::merge_libraries(hd_tt_path(), "m", merged, {xnor, einvp_derated}); }),
               ContainsSubstring("header differs from") && ContainsSubstring("slew_derate_from_library"));
    CHECK_THAT(error_of([&] { fsig::merge_libraries(hd_tt_path(), "m", merged, {einvp_derated, xnor}); }),
               ContainsSubstring("header differs from") && ContainsSubstring("slew_derate_from_library"));
    CHECK_THAT(error_of([&] { fsig::merge_libraries(hd_tt_path(), "m", merged, {xnor, einvp, xnor_again}); }),
               ContainsSubstring("cell sky130_fd_sc_hd__xnor2_1 is in both"));
    CHECK_FALSE(fs::exists(merged));

    CHECK_THAT(error_of([&] { fsig::merge_libraries(hd_tt_path(), "m", xnor, {xnor, einvp}); }),
               ContainsSubstring("is the input"));
    fs::create_hard_link(xnor, directory.file("link.lib"));
    CHECK_THAT(error_of([&] { fsig::merge_libraries(hd_tt_path(), "m", directory.file("link.lib"), {xnor, einvp}); }),
               ContainsSubstring("is the input"));
    CHECK_THAT(error_of([&] { fsig::merge_libraries(hd_tt_path(), "m", merged, {}); }),
               ContainsSubstring("at least one"));

    // A written library carrying a group the model does not hold must not be merged
    std::string text = fsig::read_text_file(einvp);
    text.insert(text.find("        pin (\"A\")"), "        leakage_power () {\n            value : 1;\n        }\n");
    std::string extra = directory.file("einvp_2_leakage.lib");
    fsig::write_text_file(extra, text);
    CHECK_THAT(error_of([&] { fsig::merge_libraries(hd_tt_path(), "m", merged, {xnor, extra}); }),
               ContainsSubstring("group 'leakage_power'") && ContainsSubstring("not supported"));
}

TEST_CASE("liberty merge: the header comment names the policy, corner, commit and LVF", "[liberty]") {
    std::cout << "liberty: merge names its policy, corner, commit and LVF cells\n";
    TempDir directory;
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    std::vector<fsig::Cell> cells = made_up_cells();
    fsig::Cell einvp_4 = cells[1];
    einvp_4.name = "sky130_fd_sc_hd__einvp_4";
    const fsig::Cell xnor_sigma = with_sigma(cells[0]);
    std::string xnor = directory.file("xnor2_1.lib");
    std::string xnor_lvf = directory.file("xnor2_1.lvf.lib");
    std::string einvp = directory.file("einvp_2.lib");
    std::string einvp_lvf = directory.file("einvp_2.lvf.lib");
    std::string four = directory.file("einvp_4.lib");
    fsig::write_library(xnor, "cell", hd, {cells[0]}, char_stamp(cells[0].name));
    fsig::write_library(xnor_lvf, "cell", hd, {xnor_sigma}, mc_stamp(cells[0].name));
    fsig::write_library(einvp, "cell", hd, {cells[1]}, char_stamp(cells[1].name));
    fsig::write_library(einvp_lvf, "cell", hd, {with_sigma(cells[1])}, mc_stamp(cells[1].name));
    fsig::write_library(four, "cell", hd, {einvp_4}, char_stamp(einvp_4.name));

    // Name the cells that carry LVF, and those that carry none
    fsig::MergeRecord record;
    record.commit = "b5b2583";
    record.seed = 1000;
    record.samples = 100;
    std::string merged = directory.file("merged.lib");
    fsig::merge_libraries(hd_tt_path(), "m", merged, {xnor_lvf, einvp, four}, record);
    CHECK(first_line(merged) ==
          "/* Merged by fsig merge of fringe-sigma on commit b5b2583 from 3 cell files in the coupled policy at "
          "tt_025C_1v80, with LVF (early and late ocv_sigma) from 100 Monte Carlo samples from seed 1000 for "
          "sky130_fd_sc_hd__xnor2_1 only; sky130_fd_sc_hd__einvp_2 and sky130_fd_sc_hd__einvp_4 carry none */");

    // Change nothing but the comment
    const std::string text = fsig::read_text_file(merged);
    CHECK(text.substr(text.find('\n') + 1) == fsig::format_library("m", hd, {xnor_sigma, cells[1], einvp_4}));

    fsig::merge_libraries(hd_tt_path(), "m", merged, {einvp, xnor_lvf}, record);
    CHECK_THAT(first_line(merged), ContainsSubstring("for sky130_fd_sc_hd__xnor2_1 only; sky130_fd_sc_hd__einvp_2 "
                                                     "carries none */"));
    fsig::merge_libraries(hd_tt_path(), "m", merged, {xnor_lvf, einvp_lvf}, record);
    CHECK_THAT(first_line(merged), ContainsSubstring("seed 1000 for every cell */"));

    // Say so when no cell carries LVF, and name no commit outside git
    fsig::merge_libraries(hd_tt_path(), "m", merged, {xnor, einvp});
    CHECK(first_line(merged) == "/* Merged by fsig merge of fringe-sigma on commit unknown from 2 cell files in the "
                                "coupled policy at tt_025C_1v80, with no LVF */");
}

TEST_CASE("liberty merge: a missing or garbled stamp, mixed stamps and a foreign sample plan fail", "[liberty]") {
    std::cout << "liberty: merge refuses cell files whose stamps are missing, garbled or disagree\n";
    TempDir directory;
    fsig::LibraryHeader hd = fsig::read_header(hd_tt());
    std::vector<fsig::Cell> cells = made_up_cells();
    const std::string xnor = cells[0].name, einvp = cells[1].name;
    auto write = [&](const std::string& file, const fsig::Cell& cell, const std::string& stamp) {
        fsig::write_library(directory.file(file), "cell", hd, {cell}, stamp);
        return directory.file(file);
    };
    std::string merged = directory.file("merged.lib");
    auto merge = [&](const std::vector<std::string>& inputs, const fsig::MergeRecord& record = {}) {
        return error_of([&] { fsig::merge_libraries(hd_tt_path(), "m", merged, inputs, record); });
    };
    const std::string plain = write("plain.lib", cells[0], char_stamp(xnor));
    const std::string lvf = write("lvf.lib", with_sigma(cells[1]), mc_stamp(einvp));

    // A file without the stamp, or with a garbled one
    const std::string refused = "does not begin with the comment that fsig char or fsig mc writes";
    CHECK_THAT(merge({plain, write("none.lib", cells[1], "")}), ContainsSubstring(refused));
    for (const std::string& stamp :
         {"Generated by fsig char of fringe-sigma: " + einvp + " at tt_025C_1v80", "Generated by fsig grid of "
          "fringe-sigma: " + einvp + " at tt_025C_1v80 in the coupled policy", char_stamp(einvp) + ", 100 samples "
          "from seed 1000 on the tt_mm section", "Generated by fsig mc of fringe-sigma: " + einvp + " at "
          "tt_025C_1v80 in the coupled policy", mc_stamp(einvp) + " ", mc_stamp(einvp, 1000000000)})
        CHECK_THAT(merge({plain, write("garbled.lib", cells[1], stamp)}), ContainsSubstring(refused));
    CHECK_THAT(merge({plain, write("other.lib", cells[1], char_stamp("sky130_fd_sc_hd__inv_1"))}),
               ContainsSubstring("names sky130_fd_sc_hd__inv_1 alone"));

    // Mixed policies or corners, in both orders
    const std::string grounded = write("grounded.lib", cells[1], char_stamp(einvp, "grounded"));
    CHECK_THAT(merge({plain, grounded}), ContainsSubstring("in the coupled policy, and " + grounded));
    CHECK_THAT(merge({grounded, plain}), ContainsSubstring("in the grounded policy, and " + plain));
    const std::string slow = write("slow.lib", cells[1], char_stamp(einvp, "coupled", "ss_n40C_1v44"));
    CHECK_THAT(merge({plain, slow}), ContainsSubstring("at tt_025C_1v80 in the coupled policy, and " + slow));
    CHECK_THAT(merge({slow, plain}), ContainsSubstring("at ss_n40C_1v44 in the coupled policy, and " + plain));

    // Sigma tables without the Monte Carlo stamp, and the stamp without them
    CHECK_THAT(merge({plain, write("unstamped.lib", with_sigma(cells[1]), char_stamp(einvp))}),
               ContainsSubstring("written by fsig char and carries sigma tables"));
    CHECK_THAT(merge({plain, write("undrawn.lib", cells[1], mc_stamp(einvp))}),
               ContainsSubstring("written by fsig mc and has no sigma tables"));

    // Two cells drawn with another seed or sample count, in both orders
    const std::string reseeded = write("reseeded.lib", with_sigma(cells[0]), mc_stamp(xnor, 100, 1001));
    const std::string fewer = write("fewer.lib", with_sigma(cells[0]), mc_stamp(xnor, 99, 1000));
    CHECK_THAT(merge({lvf, reseeded}), ContainsSubstring("from seed 1000, and " + reseeded + " holds 100 Monte Carlo "
                                                         "samples from seed 1001"));
    CHECK_THAT(merge({reseeded, lvf}), ContainsSubstring("from seed 1001, and " + lvf + " holds 100 Monte Carlo "
                                                         "samples from seed 1000"));
    CHECK_THAT(merge({lvf, fewer}), ContainsSubstring("and " + fewer + " holds 99 Monte Carlo samples"));
    CHECK_THAT(merge({fewer, lvf}), ContainsSubstring("and " + lvf + " holds 100 Monte Carlo samples"));

    // A drawn cell just off the [montecarlo] table of cells.toml
    fsig::MergeRecord record;
    record.seed = 1000;
    record.samples = 100;
    CHECK(merge({plain, lvf}, record) == "(no error)");
    CHECK_THAT(merge({plain, reseeded}, record), ContainsSubstring("gives 100 samples from seed 1000"));
    CHECK_THAT(merge({plain, fewer}, record), ContainsSubstring("gives 100 samples from seed 1000"));
    record.samples = 101;
    CHECK_THAT(merge({plain, lvf}, record), ContainsSubstring("gives 101 samples from seed 1000"));
    record.samples = 100;
    record.seed = 999;
    CHECK_THAT(merge({plain, lvf}, record), ContainsSubstring("gives 100 samples from seed 999"));

    // A commit that is neither a short hash nor unknown
    record.seed = 1000;
    for (const char* commit : {"abc", "B5B2583", "b5b2583 */", "", "nokit"}) {
        record.commit = commit;
        CHECK_THAT(merge({plain, lvf}, record), ContainsSubstring("is neither a hexadecimal hash nor unknown"));
    }
    record.commit = "abcd";
    CHECK(merge({plain, lvf}, record) == "(no error)");
    fs::remove(merged);
    record.commit = "abc";
    merge({plain, lvf}, record);
    CHECK_FALSE(fs::exists(merged));
}
