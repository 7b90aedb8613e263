// Policy shift report tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>

#include "common/text_file.h"
#include "report/shift_report.h"
#include "report/shifts.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

namespace fs = std::filesystem;

const std::string corner = "tt_025C_1v80";
const std::string cell = "made_up_nand2";

std::string cases() {
    return std::string(FSIG_SOURCE_DIR) + "/tests/cases/report";
}

std::string cell_lib(const std::string& policy) {
    return cases() + "/hd/" + policy + "/" + cell + "." + corner + ".lib";
}

fsig::Cell read_policy(const std::string& policy) {
    return fsig::read_policy_cell(cell_lib(policy), cell, corner);
}

fsig::ShiftRequest request_for(const std::vector<std::string>& pairs) {
    fsig::ShiftRequest request;
    request.cells = cases() + "/cells.toml";
    request.corner = corner;
    request.cell_lib = cases() + "/{lib}/{policy}/{cell}.{corner}.lib";
    request.libraries = {"hd"};
    request.pairs.clear();
    for (const auto& pair : pairs) request.pairs.push_back(fsig::parse_policy_pair(pair));
    return request;
}

const fsig::Table& table_of(const fsig::Cell& cell_model, const std::string& related,
                            std::optional<fsig::Table> fsig::TimingGroup::*kind) {
    for (const auto& pin : cell_model.pins)
        for (const auto& group : pin.timing)
            if (group.related_pin == related) return *(group.*kind);
    throw std::runtime_error("no arc from " + related);
}

const fsig::PointShift& point_at(const std::vector<fsig::PointShift>& points, double slew, double load) {
    for (const auto& point : points)
        if (point.slew == slew && point.load == load) return point;
    throw std::runtime_error("no point at the slew and load");
}

const fsig::ShiftFigure& figure_of(const std::vector<fsig::ShiftFigure>& figures, const std::string& related,
                                   const std::string& quantity, const std::string& statistic) {
    for (const auto& figure : figures)
        if (figure.related_pin == related && figure.quantity == quantity && figure.statistic == statistic)
            return figure;
    throw std::runtime_error("no figure " + related + " " + quantity + " " + statistic);
}

std::string failure_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    FAIL("the call did not fail");
    return {};
}

std::vector<fsig::ShiftFigure> coupled_against_plain() {
    const fsig::ShiftContext context{"hd", corner, {"coupled", "plain"}, cell_lib("coupled"), cell_lib("plain")};
    return fsig::compare_cells(read_policy("coupled"), read_policy("plain"), context);
}

}  // namespace

TEST_CASE("report: a shift at one point is first minus second", "[report]") {
    std::cout << "report: shift at a point" << std::endl;
    const auto points = fsig::table_shifts(table_of(read_policy("coupled"), "A", &fsig::TimingGroup::cell_rise),
                                           table_of(read_policy("plain"), "A", &fsig::TimingGroup::cell_rise));
    REQUIRE(points.size() == 6);

    // Coupled 0.150 ns against plain 0.142 ns
    const auto& point = point_at(points, 0.01, 0.01);
    CHECK(point.shift == Approx(0.008));
    CHECK(point.percent == Approx(100.0 * 0.008 / 0.142));

    // Pin capacitance, coupled 2.0 fF against plain 1.6 fF
    const auto figures = coupled_against_plain();
    const auto& rise = figures.at(figures.size() - 4);
    CHECK(rise.pin == "A");
    CHECK(rise.quantity == "rise_capacitance");
    CHECK(rise.shift == Approx(0.4));
    CHECK(rise.percent == Approx(25.0));
}

TEST_CASE("report: the median of an even count is the mean of the middle two", "[report]") {
    std::cout << "report: median" << std::endl;
    CHECK(fsig::median({4, 8, 12, 20, 6, 30}) == Approx(10.0));
    CHECK(fsig::median({3, -1, 2}) == Approx(2.0));
    CHECK_THROWS(fsig::median({}));

    // Shifts of 4, 8, 12, 20, 6 and 30 ps
    const auto& figure = figure_of(coupled_against_plain(), "A", "cell_rise", "median");
    CHECK(figure.shift == Approx(10.0));
    CHECK_FALSE(figure.slew);
}

TEST_CASE("report: the worst is the largest absolute shift with its sign, in either order", "[report]") {
    std::cout << "report: worst" << std::endl;
    CHECK(fsig::worst_index({9, -2, 1, -8}) == 0);
    CHECK(fsig::worst_index({-8, 1, -2, 9}) == 3);
    CHECK(fsig::worst_index({-9, 2, -1, 8}) == 0);
    CHECK(fsig::worst_index({8, -1, 2, -9}) == 3);

    // Largest positive first: +9, -2, +1, -8, +3, 0 ps
    const auto figures = coupled_against_plain();
    const auto& positive = figure_of(figures, "A", "cell_fall", "worst");
    CHECK(positive.shift == Approx(9.0));
    CHECK(*positive.slew == 0.01);
    CHECK(*positive.load == 0.001);
    CHECK(positive.percent == Approx(100.0 * 9.0 / 41.0));

    // Largest negative first: -9, +2, -1, +8, 0, +3 ps
    const auto& negative = figure_of(figures, "B", "cell_rise", "worst");
    CHECK(negative.shift == Approx(-9.0));
    CHECK(*negative.slew == 0.01);
    CHECK(*negative.load == 0.001);
    CHECK(negative.percent == Approx(-100.0 * 9.0 / 119.0));
    CHECK(*negative.first_value == Approx(110.0));
    CHECK(*negative.second_value == Approx(119.0));
}

TEST_CASE("report: a missing cell file fails and names every one", "[report]") {
    std::cout << "report: missing file" << std::endl;
    const auto twins = fsig::read_ci_twins(cases() + "/cells.toml");
    const std::string message = failure_of([&] {
        fsig::collect_shifts(request_for({"grounded:coupled", "reduced:coupled", "coupled:plain"}), twins);
    });
    CHECK_THAT(message, ContainsSubstring(cell_lib("grounded")));
    CHECK_THAT(message, ContainsSubstring(cell_lib("reduced")));
    CHECK_THAT(message, !ContainsSubstring(cell_lib("plain")));

    CHECK_NOTHROW(fsig::collect_shifts(request_for({"coupled:plain"}), twins));
}

TEST_CASE("report: a garbled cell file fails and names it", "[report]") {
    std::cout << "report: garbled file" << std::endl;
    const auto twins = fsig::read_ci_twins(cases() + "/cells.toml");
    const std::string message =
        failure_of([&] { fsig::collect_shifts(request_for({"coupled:garbled"}), twins); });
    CHECK_THAT(message, StartsWith(cell_lib("garbled")));

    // A corner that the table lacks, or a file of another corner, is refused too
    fsig::ShiftRequest request = request_for({"coupled:plain"});
    request.corner = "ss_n40C_1v44";
    CHECK_THAT(failure_of([&] { fsig::collect_shifts(request, twins); }), ContainsSubstring("ss_n40C_1v44"));
    CHECK_THAT(failure_of([&] { fsig::read_policy_cell(cell_lib("plain"), cell, "ss_n40C_1v44"); }),
               ContainsSubstring("default_operating_conditions"));
}

TEST_CASE("report: an arc in one policy only fails and names it", "[report]") {
    std::cout << "report: missing arc" << std::endl;
    const auto twins = fsig::read_ci_twins(cases() + "/cells.toml");
    for (const char* pair : {"coupled:no_arc", "no_arc:coupled"}) {
        const std::string message = failure_of([&] { fsig::collect_shifts(request_for({pair}), twins); });
        CHECK_THAT(message, ContainsSubstring("B to Y (negative_unate)"));
        CHECK_THAT(message, ContainsSubstring("missing from"));
        CHECK_THAT(message, ContainsSubstring(cell_lib("no_arc")));
    }
}

TEST_CASE("report: other axes are interpolated off the grid and in the last interval", "[report]") {
    std::cout << "report: interpolation" << std::endl;
    const fsig::Cell coarse_cell = read_policy("coarse");
    const fsig::Table& coarse = table_of(coarse_cell, "A", &fsig::TimingGroup::cell_rise);
    REQUIRE(coarse.values.front().front() != coarse.values.front().back());
    REQUIRE(coarse.values.back().front() != coarse.values.back().back());
    REQUIRE(coarse.values.front().front() != coarse.values.back().back());
    const auto points =
        fsig::table_shifts(table_of(read_policy("coupled"), "A", &fsig::TimingGroup::cell_rise), coarse);

    // Slew 0.4 is 3/4 of the way from 0.1 to 0.5, load 0.04 half way from 0.02 to 0.06
    const auto& last = point_at(points, 0.4, 0.04);
    const double expected = 0.25 * 0.5 * 0.300 + 0.25 * 0.5 * 0.500 + 0.75 * 0.5 * 0.700 + 0.75 * 0.5 * 1.100;
    CHECK(last.second == Approx(expected));
    CHECK(last.second == Approx(0.775));
    CHECK(last.shift == Approx(0.800 - 0.775));
    CHECK(last.percent == Approx(100.0 * 0.025 / 0.775));

    // Slew 0.01 and load 0.01 in the first interval of each axis
    const double along_slew = (0.01 - 0.005) / (0.1 - 0.005);
    const double along_load = (0.01 - 0.0005) / (0.02 - 0.0005);
    const double first = (1 - along_slew) * (1 - along_load) * 0.080 + (1 - along_slew) * along_load * 0.200 +
                         along_slew * (1 - along_load) * 0.100 + along_slew * along_load * 0.300;
    CHECK(point_at(points, 0.01, 0.01).second == Approx(first));
    CHECK(point_at(points, 0.01, 0.01).shift == Approx(0.150 - first));
}

TEST_CASE("report: a three-state group or output is refused in plain words", "[report]") {
    std::cout << "report: three-state" << std::endl;
    const auto twins = fsig::read_ci_twins(cases() + "/cells.toml");
    const std::string message = failure_of([&] { fsig::collect_shifts(request_for({"three_state:plain"}), twins); });
    CHECK_THAT(message, ContainsSubstring("three_state_enable"));
    CHECK_THAT(message, ContainsSubstring("total load"));
    CHECK_THAT(message, ContainsSubstring(cell_lib("three_state")));

    // An output with a three_state attribute
    fsig::Cell first = read_policy("coupled");
    fsig::Cell second = read_policy("plain");
    for (auto& pin : first.pins)
        if (pin.name == "Y") pin.three_state = "!A";
    const fsig::ShiftContext context{"hd", corner, {"coupled", "plain"}, "first.lib", "second.lib"};
    CHECK_THAT(failure_of([&] { fsig::compare_cells(first, second, context); }),
               ContainsSubstring("three-state output"));
}

TEST_CASE("report: both files are written whole, and an input is never an output", "[report]") {
    std::cout << "report: files" << std::endl;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "report";
    fs::remove_all(folder);
    fs::create_directories(folder / "hd");
    for (const char* policy : {"coupled", "plain"})
        fs::copy(cases() + "/hd/" + policy, folder / "hd" / policy, fs::copy_options::recursive);
    fs::copy_file(cases() + "/cells.toml", folder / "cells.toml");

    fsig::ShiftRequest request = request_for({"coupled:plain"});
    request.cells = (folder / "cells.toml").string();
    request.cell_lib = (folder / "{lib}/{policy}/{cell}.{corner}.lib").string();
    fsig::ShiftOutputs outputs{(folder / "out/shifts.csv").string(), (folder / "out/shifts.md").string(),
                               "test run on commit 0000000", "fsig report shifts --pair coupled:plain",
                               "2026-01-01 00:00 UTC"};
    REQUIRE(fsig::write_shift_report(request, outputs) == 12);

    // Check the head of the summary and the rows of the CSV
    const std::string markdown = fsig::read_text_file(outputs.markdown);
    CHECK_THAT(markdown, StartsWith("# Policy shifts at tt_025C_1v80\n"));
    CHECK_THAT(markdown, ContainsSubstring("test run on commit 0000000"));
    CHECK_THAT(markdown, ContainsSubstring("`fsig report shifts --pair coupled:plain`"));
    CHECK_THAT(markdown, ContainsSubstring("2026-01-01 00:00 UTC"));
    CHECK_THAT(markdown, ContainsSubstring("not equivalent"));
    CHECK_THAT(markdown, ContainsSubstring("| Library | Cell | Arc | Table | coupled:plain median, ps (%) | "
                                           "worst, ps |"));
    CHECK_THAT(markdown, ContainsSubstring("| hd | made_up_nand2 | A to Y (negative) | cell_rise | +10.00 ("));
    const std::string csv = fsig::read_text_file(outputs.csv);
    CHECK(std::count(csv.begin(), csv.end(), '\n') == 13);
    CHECK_THAT(csv, StartsWith("library,cell,corner,first,second,kind,"));
    for (const auto& entry : fs::directory_iterator(folder / "out"))
        CHECK(entry.path().filename().string().find(".tmp") == std::string::npos);

    // Refuse an input, a link to one, and one file for both outputs
    const std::string input = (folder / "hd/plain" / (cell + "." + corner + ".lib")).string();
    const std::string before = fsig::read_text_file(input);
    fs::create_symlink(input, folder / "link.csv");
    for (const std::string& output : {input, (folder / "link.csv").string(), request.cells}) {
        fsig::ShiftOutputs refused = outputs;
        refused.csv = output;
        CHECK_THROWS_AS(fsig::write_shift_report(request, refused), std::runtime_error);
        refused = outputs;
        refused.markdown = output;
        CHECK_THROWS_AS(fsig::write_shift_report(request, refused), std::runtime_error);
    }
    fsig::ShiftOutputs same = outputs;
    same.markdown = same.csv;
    CHECK_THROWS_AS(fsig::write_shift_report(request, same), std::runtime_error);
    CHECK(fsig::read_text_file(input) == before);
}

TEST_CASE("report: pairs, patterns and the twin table are checked", "[report]") {
    std::cout << "report: options" << std::endl;
    CHECK(fsig::parse_policy_pair("grounded:coupled").label() == "grounded:coupled");
    for (const char* bad : {"coupled", "coupled:", ":plain", "a:b:c", "plain:plain"})
        CHECK_THROWS_AS(fsig::parse_policy_pair(bad), std::runtime_error);
    CHECK(fsig::default_policy_pairs().size() == 3);

    CHECK(fsig::cell_lib_path("b/{lib}/{policy}/{cell}.{corner}.lib", "hd", "plain", "c", "tt") == "b/hd/plain/c.tt.lib");
    CHECK_THROWS(fsig::cell_lib_path("b/{lib}/{cell}.lib", "hd", "plain", "c", "tt"));
    CHECK_THROWS(fsig::cell_lib_path("b/{policy}/{cell}.{process}.lib", "hd", "plain", "c", "tt"));

    const auto twins = fsig::read_ci_twins(cases() + "/cells.toml");
    REQUIRE(twins.size() == 1);
    CHECK(twins.front().cell("hd") == "made_up_nand2");
    CHECK(twins.front().cell("hdll") == "made_up_nand2_hdll");
    CHECK_THROWS(fsig::read_ci_twins(cases() + "/absent.toml"));
}

namespace {

std::vector<fsig::ShiftFigure> sigma_against(const std::string& first, const std::string& second) {
    const fsig::ShiftContext context{"hd", corner, {first, second}, cell_lib(first), cell_lib(second)};
    return fsig::compare_cells(read_policy(first), read_policy(second), context);
}

const fsig::ShiftFigure& sigma_figure(const std::vector<fsig::ShiftFigure>& figures, const std::string& related,
                                      const std::string& quantity, const std::string& sigma_type,
                                      const std::string& statistic) {
    for (const auto& figure : figures)
        if (figure.kind == "sigma" && figure.related_pin == related && figure.quantity == quantity &&
            figure.sigma_type == sigma_type && figure.statistic == statistic)
            return figure;
    throw std::runtime_error("no sigma figure " + related + " " + quantity + " " + sigma_type + " " + statistic);
}

}  // namespace

TEST_CASE("report: sigma in both policies gives a median and a worst per table and type", "[report]") {
    std::cout << "report: sigma figures" << std::endl;
    const auto figures = sigma_against("sigma_coupled", "sigma_plain");
    REQUIRE(figures.size() == 28);
    CHECK(std::count_if(figures.begin(), figures.end(), [](const auto& f) { return f.kind == "sigma"; }) == 16);
    for (const auto& figure : figures)
        CHECK((figure.kind == "sigma") == (figure.sigma_type == "early" || figure.sigma_type == "late"));

    // Early shifts of 1, 1, 2, 1, 1 and 3 ps, late shifts of 2, 2, 4, 2, 3 and 6 ps
    const auto& early = sigma_figure(figures, "A", "cell_rise", "early", "median");
    CHECK(early.shift == Approx(1.0));
    CHECK_FALSE(early.slew);
    const auto& early_worst = sigma_figure(figures, "A", "cell_rise", "early", "worst");
    CHECK(early_worst.shift == Approx(3.0));
    CHECK(*early_worst.slew == 0.4);
    CHECK(*early_worst.load == 0.04);
    CHECK(*early_worst.first_value == Approx(30.0));
    CHECK(*early_worst.second_value == Approx(27.0));
    CHECK(early_worst.percent == Approx(100.0 * 3.0 / 27.0));
    CHECK(sigma_figure(figures, "A", "cell_rise", "late", "median").shift == Approx(2.5));
    CHECK(sigma_figure(figures, "A", "cell_rise", "late", "worst").shift == Approx(6.0));
    CHECK(sigma_figure(figures, "A", "cell_rise", "late", "worst").percent == Approx(100.0 * 6.0 / 27.0));

    // B carries the same sigma in both policies
    CHECK(sigma_figure(figures, "B", "cell_fall", "late", "worst").shift == Approx(0.0));
    CHECK(sigma_figure(figures, "B", "cell_rise", "early", "median").shift == Approx(0.0));
}

TEST_CASE("report: the worst sigma point is the same whichever of -5 and +4 ps comes first", "[report]") {
    std::cout << "report: worst sigma" << std::endl;
    const auto figures = sigma_against("sigma_coupled", "sigma_plain");

    // Early shifts -5, +2, +1, +4, 0, +3 ps and late shifts +4, +2, +1, +3, 0, -5 ps
    const auto& early = sigma_figure(figures, "A", "cell_fall", "early", "worst");
    CHECK(early.shift == Approx(-5.0));
    CHECK(*early.slew == 0.01);
    CHECK(*early.load == 0.001);
    CHECK(early.percent == Approx(-100.0 * 5.0 / 11.0));
    const auto& late = sigma_figure(figures, "A", "cell_fall", "late", "worst");
    CHECK(late.shift == Approx(-5.0));
    CHECK(*late.slew == 0.4);
    CHECK(*late.load == 0.04);
    CHECK(*late.first_value == Approx(18.0));
    CHECK(*late.second_value == Approx(23.0));
    CHECK(sigma_figure(figures, "A", "cell_fall", "early", "median").shift == Approx(1.5));
    CHECK(sigma_figure(figures, "A", "cell_fall", "late", "median").shift == Approx(1.5));
}

TEST_CASE("report: sigma in one policy only fails and names both files", "[report]") {
    std::cout << "report: sigma in one policy" << std::endl;
    const std::vector<std::pair<std::string, std::string>> pairs{
        {"sigma_coupled", "plain"}, {"plain", "sigma_coupled"}, {"sigma_coupled", "sigma_partial"},
        {"sigma_partial", "sigma_coupled"}};
    for (const auto& [first, second] : pairs) {
        const std::string message = failure_of([&] { sigma_against(first, second); });
        CHECK_THAT(message, ContainsSubstring("sigma of cell_"));
        CHECK_THAT(message, ContainsSubstring("missing from"));
        CHECK_THAT(message, ContainsSubstring(cell_lib(first)));
        CHECK_THAT(message, ContainsSubstring(cell_lib(second)));
    }
    CHECK_THAT(failure_of([&] { sigma_against("sigma_coupled", "sigma_partial"); }),
               ContainsSubstring("late sigma of cell_fall of arc B to Y"));
}

TEST_CASE("report: cells without sigma in either policy give no sigma figure", "[report]") {
    std::cout << "report: no sigma" << std::endl;
    const auto figures = coupled_against_plain();
    REQUIRE(figures.size() == 12);
    for (const auto& figure : figures) {
        CHECK(figure.kind != "sigma");
        CHECK(figure.sigma_type.empty());
    }
}

TEST_CASE("report: the summary has a sigma part, or says that there is no sigma", "[report]") {
    std::cout << "report: sigma summary" << std::endl;
    fsig::ReportStamp stamp;
    stamp.run = "test run on commit 0000000";
    stamp.command = "fsig report shifts";
    stamp.date = "2026-01-01 00:00 UTC";
    stamp.corner = corner;
    stamp.csv = "shifts.csv";
    stamp.pairs = {fsig::parse_policy_pair("sigma_coupled:sigma_plain")};

    const std::string with_sigma = fsig::shifts_markdown(sigma_against("sigma_coupled", "sigma_plain"), stamp);
    CHECK_THAT(with_sigma, ContainsSubstring("\n## Sigma\n"));
    CHECK_THAT(with_sigma, ContainsSubstring("| Library | Cell | Arc | Table | Sigma | sigma_coupled:sigma_plain "
                                             "median, ps (%) | worst, ps |\n|---|---|---|---|---|---|---|\n"));
    CHECK_THAT(with_sigma, ContainsSubstring("| hd | made_up_nand2 | A to Y (negative) | cell_rise | late | "
                                             "+2.50 (+21.11%) | +6.00 |"));
    CHECK_THAT(with_sigma, ContainsSubstring("| hd | made_up_nand2 | A to Y (negative) | cell_fall | early | "
                                             "+1.50 ("));
    CHECK_THAT(with_sigma, !ContainsSubstring("No sigma"));
    CHECK_THAT(with_sigma, ContainsSubstring("The compared cells are the twins of the ci sample"));

    // The delay table keeps its own rows
    CHECK_THAT(with_sigma, ContainsSubstring("| hd | made_up_nand2 | A to Y (negative) | cell_rise | +10.00 ("));

    stamp.pairs = {fsig::parse_policy_pair("coupled:plain")};
    const std::string without = fsig::shifts_markdown(coupled_against_plain(), stamp);
    CHECK_THAT(without, ContainsSubstring("\n## Sigma\n\nNo sigma: the compared libraries carry no LVF.\n"));
    CHECK_THAT(without, !ContainsSubstring("| Sigma |"));
}

TEST_CASE("report: the CSV gives the sigma type of each sigma figure and of no other", "[report]") {
    std::cout << "report: sigma CSV" << std::endl;
    const std::string csv = fsig::shifts_csv(sigma_against("sigma_coupled", "sigma_plain"));
    CHECK_THAT(csv, StartsWith("library,cell,corner,first,second,kind,pin,related_pin,timing_sense,when,quantity,"
                               "sigma_type,statistic,shift,unit,percent,slew_ns,load_pf,first_value,second_value\n"));
    CHECK_THAT(csv, ContainsSubstring("hd,made_up_nand2,tt_025C_1v80,sigma_coupled,sigma_plain,sigma,Y,A,"
                                      "negative_unate,,cell_fall,late,worst,-5,ps,"));
    CHECK_THAT(csv, ContainsSubstring("hd,made_up_nand2,tt_025C_1v80,sigma_coupled,sigma_plain,delay,Y,A,"
                                      "negative_unate,,cell_rise,,median,10,ps,"));
    CHECK_THAT(csv, ContainsSubstring(",capacitance,A,,,,rise_capacitance,,value,"));
}

TEST_CASE("report: the full sample reads [full] twins", "[report]") {
    std::cout << "report: samples" << std::endl;
    const std::string cells = cases() + "/cells_sigma.toml";
    const auto ci = fsig::read_twins(cells, "ci");
    REQUIRE(ci.size() == 1);
    CHECK(ci.front().function == "nand2");
    const auto full = fsig::read_twins(cells, "full");
    REQUIRE(full.size() == 2);
    CHECK(full.back().hd == "made_up_unused");
    CHECK_THAT(failure_of([&] { fsig::read_twins(cells, "nightly"); }), ContainsSubstring("ci or full"));
    CHECK_THAT(failure_of([&] { fsig::read_twins(cases() + "/cells.toml", "full"); }),
               ContainsSubstring("[full] twins"));

    // The full sample asks for the files of every one of its twins
    fsig::ShiftRequest request = request_for({"sigma_coupled:sigma_plain"});
    request.cells = cells;
    CHECK_NOTHROW(fsig::collect_shifts(request, fsig::read_twins(cells, "ci")));
    request.sample = "full";
    const std::string message = failure_of([&] { fsig::collect_shifts(request, fsig::read_twins(cells, "full")); });
    CHECK_THAT(message, ContainsSubstring("made_up_unused"));
}

namespace {

const std::string when_cell = "made_up_when2";

std::string when_lib(const std::string& policy) {
    return cases() + "/hd/" + policy + "/" + when_cell + "." + corner + ".lib";
}

std::vector<fsig::ShiftFigure> when_against(const fsig::Cell& first, const fsig::Cell& second) {
    const fsig::ShiftContext context{"hd", corner, {"when_coupled", "when_plain"}, when_lib("when_coupled"),
                                     when_lib("when_plain")};
    return fsig::compare_cells(first, second, context);
}

fsig::Cell read_when(const std::string& policy) {
    return fsig::read_policy_cell(when_lib(policy), when_cell, corner);
}

const fsig::ShiftFigure& when_figure(const std::vector<fsig::ShiftFigure>& figures, const std::string& when,
                                     const std::string& quantity, const std::string& statistic) {
    const fsig::ShiftFigure* found = nullptr;
    for (const auto& figure : figures)
        if (figure.when == when && figure.quantity == quantity && figure.statistic == statistic) {
            if (found) throw std::runtime_error("two figures when " + when + " " + quantity + " " + statistic);
            found = &figure;
        }
    if (!found) throw std::runtime_error("no figure when " + when + " " + quantity + " " + statistic);
    return *found;
}

fsig::TimingGroup& group_when(fsig::Cell& cell_model, const std::string& when) {
    for (auto& pin : cell_model.pins)
        for (auto& group : pin.timing)
            if (group.when == when) return group;
    throw std::runtime_error("no group when " + when);
}

}  // namespace

TEST_CASE("report: two groups of one pin and sense that differ only in when each get their own rows", "[report]") {
    std::cout << "report: conditioned groups" << std::endl;
    const fsig::Cell first = read_when("when_coupled");
    const fsig::Cell second = read_when("when_plain");
    const auto figures = when_against(first, second);

    // Two groups of two tables, a median and a worst each, and six capacitances
    REQUIRE(figures.size() == 14);

    // Coupled minus plain is +6 and +2 ps when B&C, -3 and -1 ps when B&!C|!B&C, and the plain file lists them
    // in the other order
    for (const char* statistic : {"median", "worst"}) {
        CHECK(when_figure(figures, "B&C", "cell_rise", statistic).shift == Approx(6.0));
        CHECK(when_figure(figures, "B&C", "cell_fall", statistic).shift == Approx(2.0));
        CHECK(when_figure(figures, "B&!C|!B&C", "cell_rise", statistic).shift == Approx(-3.0));
        CHECK(when_figure(figures, "B&!C|!B&C", "cell_fall", statistic).shift == Approx(-1.0));
    }
    for (const auto& figure : figures) {
        if (figure.kind == "capacitance") CHECK(figure.when.empty());
        else CHECK((figure.when == "B&C" || figure.when == "B&!C|!B&C"));
    }

    // Check the when column of the CSV and the arc names of the summary
    const std::string csv = fsig::shifts_csv(figures);
    CHECK_THAT(csv, StartsWith("library,cell,corner,first,second,kind,pin,related_pin,timing_sense,when,quantity,"));
    CHECK_THAT(csv, ContainsSubstring(",delay,Y,A,negative_unate,B&C,cell_rise,,median,6,ps,"));
    CHECK_THAT(csv, ContainsSubstring(",delay,Y,A,negative_unate,B&!C|!B&C,cell_rise,,median,-3,ps,"));
    CHECK_THAT(csv, ContainsSubstring(",delay,Y,A,negative_unate,B&!C|!B&C,cell_fall,,worst,-1,ps,"));
    CHECK_THAT(csv, ContainsSubstring(",capacitance,C,,,,rise_capacitance,,value,"));

    fsig::ReportStamp stamp;
    stamp.run = "test run on commit 0000000";
    stamp.corner = corner;
    stamp.csv = "shifts.csv";
    stamp.pairs = {fsig::parse_policy_pair("when_coupled:when_plain")};
    const std::string markdown = fsig::shifts_markdown(figures, stamp);
    CHECK_THAT(markdown, ContainsSubstring("| hd | made_up_when2 | A to Y (negative, when B&C) | cell_rise | +6.00 ("));
    CHECK_THAT(markdown, ContainsSubstring("| hd | made_up_when2 | A to Y (negative, when B&!C\\|!B&C) | cell_fall | "
                                           "-1.00 ("));
}

TEST_CASE("report: two groups of one pin, sense and when are refused, and a when in one policy only", "[report]") {
    std::cout << "report: doubled and unmatched conditioned groups" << std::endl;
    const fsig::Cell first = read_when("when_coupled");
    const fsig::Cell second = read_when("when_plain");
    CHECK_NOTHROW(when_against(first, second));

    // The same when twice, in either policy
    for (const bool in_first : {true, false}) {
        fsig::Cell doubled = in_first ? first : second;
        group_when(doubled, "B&!C|!B&C").when = "B&C";
        const std::string message = failure_of([&] {
            if (in_first) when_against(doubled, second);
            else when_against(first, doubled);
        });
        CHECK_THAT(message, ContainsSubstring("A to Y (negative_unate, when B&C) of made_up_when2 is given twice"));
        CHECK_THAT(message, ContainsSubstring(when_lib(in_first ? "when_coupled" : "when_plain")));
    }

    // A when that the other policy lacks, in either policy
    for (const bool in_first : {true, false}) {
        fsig::Cell changed = in_first ? first : second;
        group_when(changed, "B&!C|!B&C").when = "B^C";
        const std::string message = failure_of([&] {
            if (in_first) when_against(changed, second);
            else when_against(first, changed);
        });
        CHECK_THAT(message, ContainsSubstring("missing from"));
        CHECK_THAT(message, ContainsSubstring("when B"));
    }
}
