// Sigma estimator and LVF tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <limits>
#include <string>
#include <unistd.h>

#include "char/montecarlo.h"
#include "char/deck.h"
#include "char/sigma.h"
#include "common/text_file.h"
#include "liberty/header.h"
#include "liberty/model_reader.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "(no error)";
}

struct TempDir {
    fs::path path;
    TempDir() {
        static int count = 0;
        path = fs::temp_directory_path() / ("fsig_sigma_" + std::to_string(::getpid()) + "_" + std::to_string(count++));
        fs::create_directories(path);
    }
    ~TempDir() {
        std::error_code error;
        fs::remove_all(path, error);
    }
    std::string file(const std::string& name) const { return (path / name).string(); }
};

// A two-level sample: 30 values of 0 and 10 of 1, whose moments have a closed form
std::vector<double> two_level_sample() {
    std::vector<double> values(30, 0.0);
    values.insert(values.end(), 10, 1.0);
    return values;
}

// A sample of skewness near 2: the quantiles of a unit exponential at (k + 0.5) / n
std::vector<double> exponential_sample(std::size_t count, double scale, double shift) {
    std::vector<double> values;
    for (std::size_t k = 0; k < count; ++k)
        values.push_back(shift - scale * std::log(1.0 - (static_cast<double>(k) + 0.5) / static_cast<double>(count)));
    return values;
}

fsig::Table grid_table(double value) {
    return {{0.01, 0.1, 0.5, 1.5}, {0.001, 0.004, 0.02, 0.07}, std::vector<std::vector<double>>(4, std::vector<double>(4, value))};
}

// A nominal cell with one group of the four tables on the 4 by 4 grid
fsig::Cell nominal_cell(double nominal) {
    fsig::Cell cell;
    cell.name = "fsig_test_inv";
    cell.area = 1.0;
    cell.pg_pins = {"VGND", "VNB", "VPB", "VPWR"};
    fsig::Pin input;
    input.name = "A";
    input.direction = "input";
    input.capacitance = 0.002;
    fsig::Pin output;
    output.name = "Y";
    output.direction = "output";
    output.function = "!A";
    fsig::TimingGroup group;
    group.related_pin = "A";
    group.timing_sense = "negative_unate";
    group.cell_rise = group.cell_fall = group.rise_transition = group.fall_transition = grid_table(nominal);
    output.timing.push_back(group);
    cell.pins = {input, output};
    return cell;
}

// Per-sample groups whose every entry takes the sample's value
std::vector<std::vector<fsig::TimingGroup>> sample_groups(const fsig::Cell& cell, const std::vector<double>& values) {
    std::vector<std::vector<fsig::TimingGroup>> samples;
    for (double value : values) {
        fsig::TimingGroup group = cell.pins[1].timing[0];
        group.cell_rise = group.cell_fall = group.rise_transition = group.fall_transition = grid_table(value);
        samples.push_back({group});
    }
    return samples;
}

fsig::Axes sigma_grid() { return {{0.01, 0.1, 0.5, 1.5}, {0.001, 0.004, 0.02, 0.07}}; }

const fsig::SigmaTable& sigma_table(const fsig::TimingGroup& group, const std::string& kind, const std::string& type) {
    for (const auto& table : group.sigma)
        if (table.kind == kind && table.sigma_type == type) return table;
    FAIL("no " << kind << " " << type << " sigma table");
    return group.sigma.front();
}

fsig::LibraryHeader hd_header() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') FAIL("PDK_ROOT is not set");
    return fsig::read_header_file(std::string(root) +
                                  "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

}  // namespace

TEST_CASE("sigma: moments of a two-level sample have their closed form", "[sigma]") {
    std::cout << "sigma: moments of 30 zeros and 10 ones\n";
    const fsig::Moments moments = fsig::sample_moments(two_level_sample());
    CHECK(moments.count == 40);
    CHECK(moments.mean == Approx(0.25));
    CHECK(moments.deviation == Approx(std::sqrt(7.5 / 39.0)));
    CHECK(moments.skewness == Approx(2.0 / std::sqrt(3.0)));

    // Reversing the levels flips the skewness only
    std::vector<double> flipped;
    for (double value : two_level_sample()) flipped.push_back(1.0 - value);
    const fsig::Moments other = fsig::sample_moments(flipped);
    CHECK(other.mean == Approx(0.75));
    CHECK(other.deviation == Approx(moments.deviation));
    CHECK(other.skewness == Approx(-moments.skewness));
}

TEST_CASE("sigma: a known skewed sample gives the expected early and late", "[sigma]") {
    std::cout << "sigma: early and late of a skewed sample about a nominal below its mean\n";
    const fsig::Sigma sigma = fsig::sigma_about(fsig::sample_moments(two_level_sample()), 0.2);
    const double deviation = std::sqrt(7.5 / 39.0), skewness = 2.0 / std::sqrt(3.0);
    CHECK(sigma.late == Approx(0.05 / 3.0 + deviation * (1.0 + 4.0 * skewness / 9.0)));
    CHECK(sigma.early == Approx(-0.05 / 3.0 + deviation * (1.0 - 4.0 * skewness / 9.0)));
    CHECK(sigma.late > sigma.early);

    // The architecture's example: nominal 100, mean 104, deviation 10, skewness 0.5 gives late 13.56
    fsig::Moments example;
    example.count = 100;
    example.mean = 104.0;
    example.deviation = 10.0;
    example.skewness = 0.5;
    const fsig::Sigma worked = fsig::sigma_about(example, 100.0);
    CHECK(worked.late == Approx(4.0 / 3.0 + 10.0 * (1.0 + 2.0 / 9.0)));
    CHECK(worked.late == Approx(13.5556).epsilon(1e-4));
    CHECK(worked.early == Approx(-4.0 / 3.0 + 10.0 * (1.0 - 2.0 / 9.0)));
}

TEST_CASE("sigma: a symmetric sample centred on nominal gives both equal to its deviation", "[sigma]") {
    std::cout << "sigma: symmetric sample\n";
    std::vector<double> values;
    for (int k = -20; k <= 20; ++k) values.push_back(0.3 + 0.001 * k);
    const fsig::Moments moments = fsig::sample_moments(values);
    CHECK(std::fabs(moments.skewness) < 1e-9);
    const fsig::Sigma sigma = fsig::sigma_about(moments, 0.3);
    CHECK(sigma.early == Approx(moments.deviation));
    CHECK(sigma.late == Approx(moments.deviation));
}

TEST_CASE("sigma: too few, non-finite and all-equal samples fail", "[sigma]") {
    std::cout << "sigma: bad samples\n";
    std::vector<double> values = exponential_sample(fsig::least_sigma_samples, 1.0, 0.0);
    CHECK_NOTHROW(fsig::sample_moments(values));
    values.pop_back();
    CHECK_THAT(error_of([&] { fsig::sample_moments(values); }), ContainsSubstring("at least 30 samples"));

    values = exponential_sample(40, 1.0, 0.0);
    values[7] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THAT(error_of([&] { fsig::sample_moments(values); }), ContainsSubstring("sample 7"));
    values[7] = std::numeric_limits<double>::infinity();
    CHECK_THAT(error_of([&] { fsig::sample_moments(values); }), ContainsSubstring("not a finite number"));

    CHECK_THAT(error_of([&] { fsig::sample_moments(std::vector<double>(100, 0.25)); }), ContainsSubstring("all equal"));
}

TEST_CASE("sigma: a nominal outside the quantiles at three sigma fails", "[sigma]") {
    std::cout << "sigma: nominal beyond the sample\n";
    const fsig::Moments moments = fsig::sample_moments(two_level_sample());
    const double low = fsig::cornish_fisher(moments, -3.0), high = fsig::cornish_fisher(moments, 3.0);
    CHECK_NOTHROW(fsig::sigma_about(moments, low + 1e-9));
    CHECK_THAT(error_of([&] { fsig::sigma_about(moments, low - 1e-6); }), ContainsSubstring("outside"));
    CHECK_NOTHROW(fsig::sigma_about(moments, high - 1e-9));
    CHECK_THAT(error_of([&] { fsig::sigma_about(moments, high + 1e-6); }), ContainsSubstring("outside"));
    CHECK_THAT(error_of([&] { fsig::sigma_about(moments, std::nan("")); }), ContainsSubstring("finite"));
}

TEST_CASE("sigma: the sigma axis holds both ends and spreads by position", "[sigma]") {
    std::cout << "sigma: sub-grid of refined axes\n";
    const std::vector<double> nine{1, 2, 3, 4, 5, 6, 7, 8, 9};
    CHECK(fsig::sigma_axis(nine) == std::vector<double>{1, 4, 6, 9});
    const std::vector<double> twelve{1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12};
    CHECK(fsig::sigma_axis(twelve) == std::vector<double>{1, 5, 8, 12});
    const std::vector<double> four{1, 2, 3, 4};
    CHECK(fsig::sigma_axis(four) == four);
    CHECK_THAT(error_of([] { fsig::sigma_axis({1, 2, 3}); }), ContainsSubstring("cannot hold"));
}

TEST_CASE("lvf: early and late reach the right groups through the writer and back", "[lvf]") {
    std::cout << "lvf: a sample of skewness near 2 through the estimator, the writer and the reader\n";
    const double nominal = 0.100;
    const std::vector<double> values = exponential_sample(100, 0.004, 0.096);
    const fsig::Moments moments = fsig::sample_moments(values);
    CHECK(moments.skewness > 1.5);
    const fsig::Sigma expected = fsig::sigma_about(moments, nominal);
    CHECK(expected.late > 5.0 * expected.early);

    const fsig::Cell cell = nominal_cell(nominal);
    const fsig::MonteCarloResult result = fsig::estimate_sigma(cell, sigma_grid(), sample_groups(cell, values));
    CHECK(result.entries.size() == 4 * 16);

    // Write the cell and read it back
    TempDir directory;
    const std::string path = directory.file("lvf.lib");
    fsig::write_library(path, "fsig_lvf", hd_header(), {result.cell});
    const std::vector<fsig::Cell> read = fsig::read_cells(fsig::read_liberty(path));
    REQUIRE(read.size() == 1);
    const fsig::TimingGroup& group = read[0].pins[1].timing.at(0);
    REQUIRE(group.sigma.size() == 8);
    for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const fsig::SigmaTable& early = sigma_table(group, kind, "early");
        const fsig::SigmaTable& late = sigma_table(group, kind, "late");
        CHECK(early.table.index_1 == sigma_grid().slew);
        CHECK(early.table.index_2 == sigma_grid().load);
        CHECK(early.table.values[2][1] == Approx(expected.early).epsilon(1e-8));
        CHECK(late.table.values[2][1] == Approx(expected.late).epsilon(1e-8));
    }
    const std::string text = fsig::read_text_file(path);
    CHECK_THAT(text, ContainsSubstring("ocv_sigma_cell_rise (\"fsig_delay_4x4\") {"));
    CHECK_THAT(text, ContainsSubstring("sigma_type : \"late\";"));
}

TEST_CASE("lvf: OpenSTA and Yosys read a library with sigma tables with no warning", "[lvf]") {
    std::cout << "lvf: read the sigma tables in OpenSTA and Yosys\n";
    REQUIRE(std::system("command -v sta > /dev/null 2>&1") == 0);
    REQUIRE(std::system("command -v yosys > /dev/null 2>&1") == 0);
    const fsig::Cell cell = nominal_cell(0.1);
    const fsig::MonteCarloResult result =
        fsig::estimate_sigma(cell, sigma_grid(), sample_groups(cell, exponential_sample(40, 0.004, 0.096)));
    TempDir directory;
    const std::string path = directory.file("lvf.lib");
    fsig::write_library(path, "fsig_lvf", hd_header(), {result.cell});

    const std::string script = directory.file("read.tcl");
    fsig::write_text_file(script, "sta::set_pocv_mode normal\nread_liberty " + path + "\nputs \"fsig: read\"\nexit\n");
    const std::string log = directory.file("sta.log");
    CHECK(std::system(("sta -no_init -exit " + script + " > " + log + " 2>&1").c_str()) == 0);
    std::string output = fsig::read_text_file(log);
    std::cout << output;
    CHECK_THAT(output, ContainsSubstring("fsig: read"));
    CHECK_THAT(output, !ContainsSubstring("Warning") && !ContainsSubstring("Error"));

    CHECK(std::system(("yosys -p 'read_liberty -lib " + path + "' > " + log + " 2>&1").c_str()) == 0);
    output = fsig::read_text_file(log);
    CHECK_THAT(output, ContainsSubstring("Imported 1 cell types"));
    CHECK_THAT(output, !ContainsSubstring("Warning") && !ContainsSubstring("ERROR"));
}

TEST_CASE("lvf: the writer refuses half, doubled and negative sigma tables", "[lvf]") {
    std::cout << "lvf: bad sigma tables\n";
    const fsig::Cell cell = nominal_cell(0.1);
    const fsig::MonteCarloResult result =
        fsig::estimate_sigma(cell, sigma_grid(), sample_groups(cell, exponential_sample(40, 0.004, 0.096)));
    const fsig::LibraryHeader header = hd_header();
    auto write = [&](const fsig::Cell& changed) { fsig::format_library("fsig_lvf", header, {changed}); };
    CHECK_NOTHROW(write(result.cell));

    fsig::Cell half = result.cell;
    half.pins[1].timing[0].sigma.pop_back();
    CHECK_THAT(error_of([&] { write(half); }), ContainsSubstring("fall_transition has early sigma without late"));

    fsig::Cell doubled = result.cell;
    doubled.pins[1].timing[0].sigma.push_back(doubled.pins[1].timing[0].sigma.front());
    CHECK_THAT(error_of([&] { write(doubled); }), ContainsSubstring("given twice"));

    fsig::Cell negative = result.cell;
    negative.pins[1].timing[0].sigma[3].table.values[1][2] = -1e-4;
    CHECK_THAT(error_of([&] { write(negative); }), ContainsSubstring("cannot be negative"));

    fsig::Cell unknown = result.cell;
    unknown.pins[1].timing[0].sigma[0].sigma_type = "mean";
    CHECK_THAT(error_of([&] { write(unknown); }), ContainsSubstring("early or late"));

    fsig::Cell orphan = result.cell;
    orphan.pins[1].timing[0].cell_rise.reset();
    orphan.pins[1].timing[0].rise_transition.reset();
    CHECK_THAT(error_of([&] { write(orphan); }), ContainsSubstring("no nominal cell_rise"));
}

TEST_CASE("lvf: the reader refuses an unknown sigma_type and a doubled sigma group", "[lvf]") {
    std::cout << "lvf: bad sigma groups read back\n";
    const fsig::Cell cell = nominal_cell(0.1);
    const fsig::MonteCarloResult result =
        fsig::estimate_sigma(cell, sigma_grid(), sample_groups(cell, exponential_sample(40, 0.004, 0.096)));
    const std::string text = fsig::format_library("fsig_lvf", hd_header(), {result.cell});
    CHECK_NOTHROW(fsig::read_cells(fsig::parse_liberty(text, "good.lib")));

    std::string garbled = text;
    garbled.replace(garbled.find("sigma_type : \"late\""), 19, "sigma_type : \"mean\"");
    CHECK_THAT(error_of([&] { fsig::read_cells(fsig::parse_liberty(garbled, "garbled.lib")); }),
               ContainsSubstring("not early or late"));

    std::string doubled = text;
    doubled.replace(doubled.find("sigma_type : \"late\""), 19, "sigma_type : \"early\"");
    CHECK_THAT(error_of([&] { fsig::read_cells(fsig::parse_liberty(doubled, "doubled.lib")); }),
               ContainsSubstring("given twice"));
}

TEST_CASE("lvf: the estimator takes each entry about its nominal and refuses a mismatched sample", "[lvf]") {
    std::cout << "lvf: estimator on groups\n";
    fsig::Cell cell = nominal_cell(0.1);
    const std::vector<double> values = exponential_sample(50, 0.004, 0.096);
    auto samples = sample_groups(cell, values);

    // An entry whose nominal differs from its neighbours moves only its own sigma
    cell.pins[1].timing[0].cell_fall->values[3][0] = 0.098;
    const fsig::MonteCarloResult result = fsig::estimate_sigma(cell, sigma_grid(), samples);
    const fsig::Moments moments = fsig::sample_moments(values);
    const auto& group = result.cell.pins[1].timing[0];
    CHECK(sigma_table(group, "cell_fall", "late").table.values[3][0] ==
          Approx(fsig::sigma_about(moments, 0.098).late));
    CHECK(sigma_table(group, "cell_fall", "late").table.values[0][3] ==
          Approx(fsig::sigma_about(moments, 0.1).late));

    // A sample without the group, and a sigma point off the nominal grid, fail
    auto missing = samples;
    missing[4].clear();
    CHECK_THAT(error_of([&] { fsig::estimate_sigma(cell, sigma_grid(), missing); }),
               ContainsSubstring("sample 4 has no group A negative_unate"));
    fsig::Axes off = sigma_grid();
    off.load[2] = 0.021;
    CHECK_THAT(error_of([&] { fsig::estimate_sigma(cell, off, samples); }), ContainsSubstring("not a point"));
}

TEST_CASE("lvf: the Monte Carlo plan comes from cells.toml", "[lvf]") {
    std::cout << "lvf: [montecarlo] table\n";
    TempDir directory;
    auto plan_of = [&](const std::string& text) {
        const std::string path = directory.file("cells.toml");
        fsig::write_text_file(path, text);
        return fsig::read_montecarlo_plan(path);
    };
    const fsig::MonteCarloPlan plan = plan_of("[montecarlo]\nseed = 1000\nsamples = 100\n");
    CHECK(plan.seed == 1000);
    CHECK(plan.samples == 100);
    CHECK(plan_of("[montecarlo]\nseed = 1\nsamples = 30\n").samples == 30);
    CHECK_THAT(error_of([&] { plan_of("[montecarlo]\nseed = 1\nsamples = 29\n"); }), ContainsSubstring("samples 29"));
    CHECK_THAT(error_of([&] { plan_of("[montecarlo]\nseed = 0\nsamples = 100\n"); }), ContainsSubstring("seed 0"));
    CHECK_THAT(error_of([&] { plan_of("[montecarlo]\nseed = 1000\n"); }), ContainsSubstring("needs integer"));
    CHECK_THAT(error_of([&] { plan_of("[ci]\n"); }), ContainsSubstring("no [montecarlo]"));
}

TEST_CASE("lvf: every sample deck carries its own seed, read back by the direct check", "[lvf]") {
    std::cout << "lvf: render the sample decks of cells.toml and read their seeds back with scripts/direct_mc.py\n";
    const fs::path root(FSIG_SOURCE_DIR);
    const fsig::MonteCarloPlan plan = fsig::read_montecarlo_plan((root / "cells.toml").string());

    // Render every sample of a small two-state cell with the project's deck templates
    fsig::CharSetup setup;
    setup.job_name = "fsig_test_inv.tt.coupled";
    setup.deck_template = fsig::read_text_file(root / "decks/comb.sp");
    setup.state_template = fsig::read_text_file(root / "decks/comb_state.sp");
    fsig::DeckSpec spec;
    spec.title = "fsig_test_inv";
    spec.cell = "fsig_test_inv";
    spec.ports = {"A", "Y", "VGND", "VPWR"};
    spec.inputs = {"A"};
    spec.output = "Y";
    spec.supplies = {{"VPWR", 1.8}, {"VGND", 0.0}};
    spec.section = "tt_mm";
    spec.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8};
    spec.drive_ohms = 10e3;
    spec.states = {{{"A", "Y", "negative_unate", {}}, {{0.01, 0.0005}, {1.5, 0.07}}}};
    TempDir directory;
    for (std::size_t sample = 0; sample < plan.samples; ++sample) {
        const fsig::Deck deck = fsig::render_sample_deck(setup, spec, plan, sample);
        CHECK_THAT(deck.text, ContainsSubstring(".lib \"\" tt_mm"));
        fsig::write_text_file(directory.path / ("sample-" + std::to_string(sample) + ".sp"), deck.text);
    }

    // Read the seeds back as the direct check does before it simulates
    const std::string log = directory.file("seeds.log");
    const std::string command = "python3 '" + (root / "scripts/direct_mc.py").string() + "' --cells '" +
                                (root / "cells.toml").string() + "' --entries '" + (root / "flow/direct_mc.toml").string() +
                                "' --seeds-only --decks '" + directory.path.string() + "' > '" + log + "' 2>&1";
    const int status = std::system(command.c_str());
    const std::string output = fsig::read_text_file(log);
    std::cout << output;
    CHECK(status == 0);
    CHECK_THAT(output, ContainsSubstring("direct-mc: seeds: PASS"));
}
