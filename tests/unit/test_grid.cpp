// Grid bound and probe tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <iostream>

#include "char/grid.h"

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

TEST_CASE("grid: probes lie at the midpoints of every interval", "[grid]") {
    std::cout << "grid: probe points" << std::endl;
    const fsig::Axes axes{{0.01, 0.04, 0.16}, {0.001, 0.004}};
    const auto points = fsig::probe_points(axes);

    // Slew edges (2 x 2), centres (2 x 1, arithmetic and geometric) and load edges (3 x 1)
    REQUIRE(points.size() == 4 + 4 + 3);
    CHECK(points[0].slew == Catch::Approx(0.025));
    CHECK(points[0].load == Catch::Approx(0.001));
    CHECK(points[2].slew == Catch::Approx(0.025));
    CHECK(points[2].load == Catch::Approx(0.0025));
    CHECK(points[3].slew == Catch::Approx(0.02));
    CHECK(points[3].load == Catch::Approx(0.002));
    CHECK(points.back().slew == Catch::Approx(0.16));
    CHECK(points.back().load == Catch::Approx(0.0025));
}
