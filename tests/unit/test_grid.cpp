// Grid bound and probe tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

using Catch::Approx;

#include <algorithm>
#include <filesystem>
#include <stdexcept>
#include <iostream>

#include "char/grid.h"
#include "point_results.h"
#include "common/text_file.h"

namespace fs = std::filesystem;

TEST_CASE("grid: the bound is 5% or 2 ps, whichever is larger", "[grid]") {
    std::cout << "grid: bound" << std::endl;
    const fsig::GridBound bound;

    // Just inside and just past 5% of 100 ps
    CHECK(fsig::bound_ratio(0.100, 0.1049, bound) < 1.0);
    CHECK(fsig::bound_ratio(0.100, 0.1051, bound) > 1.0);
    CHECK(fsig::bound_ratio(0.100, 0.0949, bound) > 1.0);

    // Just inside and just past 2 ps on a 10 ps value
    CHECK(fsig::bound_ratio(0.010, 0.0119, bound) < 1.0);
    CHECK(fsig::bound_ratio(0.010, 0.0121, bound) > 1.0);
    CHECK(fsig::bound_ratio(0.010, 0.0079, bound) > 1.0);
}

TEST_CASE("grid: probes lie at the thirds of every interval and never at a centre", "[grid]") {
    std::cout << "grid: probe points" << std::endl;
    const fsig::Axes axes{{0.01, 0.04, 0.16}, {0.003, 0.006}};
    const auto probes = fsig::make_probes(axes);

    // Slew edges (2 intervals x 2 thirds x 2 loads), load edges (1 x 2 x 3 slews), insides (2 x 1 x 2)
    REQUIRE(probes.size() == 8 + 6 + 4);
    CHECK(probes[0].point.slew == Approx(0.02));
    CHECK(probes[0].point.load == Approx(0.003));
    CHECK(probes[0].kind == fsig::ProbeKind::SlewEdge);
    CHECK(probes[3].point.slew == Approx(0.03));
    CHECK(probes[3].point.load == Approx(0.006));
    CHECK(probes[7].point.slew == Approx(0.12));
    CHECK(probes[7].slew_interval == 1);
    CHECK(probes[8].point.slew == Approx(0.01));
    CHECK(probes[8].point.load == Approx(0.004));
    CHECK(probes[8].kind == fsig::ProbeKind::LoadEdge);
    CHECK(probes[13].point.slew == Approx(0.16));
    CHECK(probes[13].point.load == Approx(0.005));
    CHECK(probes[14].point.slew == Approx(0.02));
    CHECK(probes[14].point.load == Approx(0.004));
    CHECK(probes[14].kind == fsig::ProbeKind::Inside);
    CHECK(probes.back().point.slew == Approx(0.12));
    CHECK(probes.back().point.load == Approx(0.005));
    CHECK(probes.back().slew_interval == 1);
    CHECK(probes.back().load_interval == 0);

    // No probe sits at the centre of an interval in either axis
    for (const auto& probe : probes) {
        for (std::size_t i = 0; i + 1 < axes.slew.size(); ++i)
            CHECK(probe.point.slew != Approx(0.5 * (axes.slew[i] + axes.slew[i + 1])));
        CHECK(probe.point.load != Approx(0.0045));
    }
}

namespace {

fsig::ProbeResult missed(fsig::ProbeKind kind, std::size_t slew_interval, std::size_t load_interval, double ratio) {
    return {{{0.0, 0.0}, kind, slew_interval, load_interval}, ratio};
}

}  // namespace

TEST_CASE("grid: a probe just past 70% of the bound splits its interval", "[grid]") {
    std::cout << "grid: split threshold" << std::endl;
    const fsig::Axes axes{{0.01, 0.03, 0.07}, {0.001, 0.003}};
    const fsig::GridBound bound;

    auto none = fsig::grow_axes(axes, {missed(fsig::ProbeKind::SlewEdge, 1, 0, 0.70)}, bound);
    CHECK(none.axes.slew == axes.slew);
    CHECK(none.axes.load == axes.load);

    auto slew = fsig::grow_axes(axes, {missed(fsig::ProbeKind::SlewEdge, 1, 0, 0.71)}, bound);
    CHECK(slew.axes.slew == std::vector<double>{0.01, 0.03, 0.05, 0.07});
    CHECK(slew.axes.load == axes.load);

    auto load = fsig::grow_axes(axes, {missed(fsig::ProbeKind::LoadEdge, 2, 0, 0.71)}, bound);
    CHECK(load.axes.slew == axes.slew);
    CHECK(load.axes.load == std::vector<double>{0.001, 0.002, 0.003});

    auto both = fsig::grow_axes(axes, {missed(fsig::ProbeKind::Inside, 0, 0, 2.0)}, bound);
    CHECK(both.axes.slew == std::vector<double>{0.01, 0.02, 0.03, 0.07});
    CHECK(both.axes.load == std::vector<double>{0.001, 0.002, 0.003});
}

TEST_CASE("grid: a full axis takes the worst midpoint first", "[grid]") {
    std::cout << "grid: point limit" << std::endl;
    fsig::Axes axes;
    for (int k = 0; k < 12; ++k) axes.slew.push_back(0.01 * (k + 1));
    axes.load = {0.001, 0.002};
    fsig::GridBound bound;

    // Unequal misses in both orders; only the worse fits the thirteenth point
    const auto small = missed(fsig::ProbeKind::SlewEdge, 2, 0, 0.9);
    const auto large = missed(fsig::ProbeKind::SlewEdge, 7, 0, 1.5);
    for (const auto& results : {std::vector<fsig::ProbeResult>{small, large},
                                std::vector<fsig::ProbeResult>{large, small}}) {
        const auto growth = fsig::grow_axes(axes, results, bound);
        REQUIRE(growth.axes.slew.size() == 13);
        CHECK(growth.refused == 1);
        CHECK(std::find(growth.axes.slew.begin(), growth.axes.slew.end(), Approx(0.085)) != growth.axes.slew.end());
    }

    // A thirteen-point axis takes nothing more
    axes.slew.push_back(0.13);
    const auto full = fsig::grow_axes(axes, {large}, bound);
    CHECK(full.axes.slew == axes.slew);
    CHECK(full.refused == 1);
}

namespace {

fs::path grid_case(const std::string& name, const std::string& text) {
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "grid-files";
    fs::create_directories(folder);
    const fs::path path = folder / (name + ".toml");
    fsig::write_text_file(path, text);
    return path;
}

std::string axis_of(int count) {
    std::string text;
    for (int k = 0; k < count; ++k) text += (k ? ", " : "") + std::to_string(0.01 * (k + 1));
    return "[" + text + "]";
}

}  // namespace

TEST_CASE("grid: grid files round trip", "[grid]") {
    std::cout << "grid: file round trip" << std::endl;
    const fsig::Axes axes{{0.01, 0.0230506, 1.5}, {0.0, 0.00113824, 0.0695901}};
    const fsig::Axes other{{0.01, 0.0281727, 3.4}, {0.0005, 0.0011, 0.0262609}};
    const fs::path path = fs::path(FSIG_BINARY_DIR) / "test-output" / "grid-files" / "round.toml";
    fsig::write_grid_file(path, "cell", {{"tt_025C_1v80", axes}, {"ss_n40C_1v44", other}}, {"Made by the grid test"});

    // Each corner reads back its own axes
    const auto read = fsig::read_grid_file(path.string(), "cell", "tt_025C_1v80", 13);
    CHECK(read.slew == axes.slew);
    CHECK(read.load == axes.load);
    const auto slow = fsig::read_grid_file(path.string(), "cell", "ss_n40C_1v44", 13);
    CHECK(slow.slew == other.slew);
    CHECK(slow.load == other.load);
    CHECK(fsig::read_text_file(path).rfind("# Made by the grid test\n", 0) == 0);

    // A corner that the file does not hold fails
    CHECK_THROWS_AS(fsig::read_grid_file(path.string(), "cell", "ff_100C_1v95", 13), std::runtime_error);
    CHECK_THROWS_AS(fsig::write_grid_file(path, "cell", {}, {}), std::runtime_error);
}

TEST_CASE("grid: a missing or garbled grid file fails", "[grid]") {
    std::cout << "grid: bad files" << std::endl;
    const std::string good_load = "load = [0.0005, 0.001]\n";
    auto read = [](const fs::path& path) { return fsig::read_grid_file(path.string(), "cell", "tt", 13); };

    CHECK_THROWS_AS(fsig::read_grid_file("no/such/grid.toml", "cell", "tt", 13), std::runtime_error);
    CHECK_THROWS_AS(read(grid_case("garbled", "cell = \"cell\"\n[tt]\nslew = [0.01, \n")), std::runtime_error);
    CHECK_THROWS_AS(read(grid_case("other", "cell = \"other\"\n[tt]\nslew = [0.01, 0.02]\n" + good_load)),
                    std::runtime_error);
    CHECK_THROWS_AS(read(grid_case("word", "cell = \"cell\"\n[tt]\nslew = [0.01, \"x\"]\n" + good_load)),
                    std::runtime_error);
    CHECK_THROWS_AS(read(grid_case("falling", "cell = \"cell\"\n[tt]\nslew = [0.02, 0.01]\n" + good_load)),
                    std::runtime_error);
    CHECK_THROWS_AS(read(grid_case("single", "cell = \"cell\"\n[tt]\nslew = [0.01]\n" + good_load)), std::runtime_error);
    CHECK_THROWS_AS(read(grid_case("no-load", "cell = \"cell\"\n[tt]\nslew = [0.01, 0.02]\n")), std::runtime_error);
    CHECK_THROWS_AS(read(grid_case("no-corner", "cell = \"cell\"\nslew = [0.01, 0.02]\n" + good_load)), std::runtime_error);

    // Slews start above zero, loads may start at zero
    CHECK_THROWS_AS(read(grid_case("zero-slew", "cell = \"cell\"\n[tt]\nslew = [0.0, 0.02]\n" + good_load)),
                    std::runtime_error);
    CHECK_NOTHROW(read(grid_case("zero-load", "cell = \"cell\"\n[tt]\nslew = [0.01, 0.02]\nload = [0.0, 0.001]\n")));
    CHECK_THROWS_AS(read(grid_case("negative-load", "cell = \"cell\"\n[tt]\nslew = [0.01, 0.02]\nload = [-0.001, 0.001]\n")),
                    std::runtime_error);
}

TEST_CASE("grid: a grid file holds at most 13 points an axis", "[grid]") {
    std::cout << "grid: file point limit" << std::endl;
    const std::string load = "load = [0.0005, 0.001]\n";
    CHECK(fsig::read_grid_file(grid_case("thirteen", "cell = \"cell\"\n[tt]\nslew = " + axis_of(13) + "\n" + load).string(),
                               "cell", "tt", 13)
              .slew.size() == 13);
    CHECK_THROWS_AS(
        fsig::read_grid_file(grid_case("fourteen", "cell = \"cell\"\n[tt]\nslew = " + axis_of(14) + "\n" + load).string(),
                             "cell", "tt", 13),
        std::runtime_error);
}

TEST_CASE("grid: a probe takes its worst table over every setup, in either order", "[grid]") {
    std::cout << "grid: worst over setups" << std::endl;
    fsig::DeckSpec spec;
    spec.states = {{{"A", "Y", "positive_unate", {}}, {}}};
    const fsig::Axes axes{{0.1, 0.2}, {0.001, 0.002}};
    const fsig::GridBound bound;

    // Flat grid tables, so each table interpolates to its grid value at the probe
    const fsig::PointResult flat = fsig_test::timing_point(0.100, 0.200, 0.300, 0.400);
    const std::vector<fsig::PointResult> grid(4, flat);

    // One setup misses in fall_transition by 1.2 of the bound, the other in cell_rise by 0.5
    auto results_with = [&](const fsig::PointResult& probe) {
        auto state = grid;
        state.push_back(probe);
        return std::vector<std::vector<fsig::PointResult>>{state};
    };
    const auto transition_miss = results_with(fsig_test::timing_point(0.100, 0.200, 0.300, 0.400 / (1.0 - 0.06)));
    const auto delay_miss = results_with(fsig_test::timing_point(0.100 / (1.0 - 0.025), 0.200, 0.300, 0.400));

    const fsig::Probe probe{{0.15, 0.0015}, fsig::ProbeKind::Inside, 0, 0};
    using Setup = std::pair<std::string, std::vector<std::vector<fsig::PointResult>>>;
    for (const auto& order : {std::vector<Setup>{{"first", transition_miss}, {"second", delay_miss}},
                              std::vector<Setup>{{"second", delay_miss}, {"first", transition_miss}}}) {
        std::vector<fsig::ProbeResult> ratios{{probe, 0.0}};
        fsig::ProbeMiss worst;
        for (const auto& [title, results] : order)
            fsig::judge_probes(title, spec, axes, results, grid.size(), bound, ratios, worst);
        CHECK(ratios[0].ratio == Approx(1.2).epsilon(1e-6));
        CHECK(worst.setup == "first");
        CHECK(worst.table == "A positive_unate fall_transition");
        CHECK(worst.interpolated == Approx(0.400));
    }

    // A state short of its probe result fails
    std::vector<fsig::ProbeResult> ratios{{probe, 0.0}};
    fsig::ProbeMiss worst;
    CHECK_THROWS_AS(fsig::judge_probes("short", spec, axes, {grid}, grid.size(), bound, ratios, worst),
                    std::runtime_error);
}
