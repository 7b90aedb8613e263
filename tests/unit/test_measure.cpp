// Measurement parser tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <stdexcept>

#include "char/measure.h"

using fsig::parse_measurements;

namespace {

const std::set<fsig::MeasureKey> expected{{"0", "delay1"}, {"0", "slew1"}, {"1", "delay1"}};

const std::string good_log =
    "fsig 0 delay1 2.75665E-11\n"
    "fsig 0 slew1 1.5e-11\n"
    "fsig 1 delay1 -3.0E-12\n";

}  // namespace

TEST_CASE("measure: complete lines parse", "[measure]") {
    std::cout << "measure: complete lines" << std::endl;
    const auto values = parse_measurements(good_log, expected);
    REQUIRE(values.size() == 3);
    CHECK(values.at({"0", "delay1"}) == 2.75665e-11);
    CHECK(values.at({"1", "delay1"}) == -3.0e-12);
}

TEST_CASE("measure: a missing line fails", "[measure]") {
    std::cout << "measure: missing line" << std::endl;
    const std::string log = "fsig 0 delay1 1e-11\nfsig 0 slew1 1e-11\n";
    REQUIRE_THROWS_WITH(parse_measurements(log, expected), Catch::Matchers::Equals("measurement 1 delay1 is missing"));
}

TEST_CASE("measure: a duplicate line fails", "[measure]") {
    std::cout << "measure: duplicate line" << std::endl;
    REQUIRE_THROWS_AS(parse_measurements(good_log + "fsig 0 slew1 1.6e-11\n", expected), std::runtime_error);
}

TEST_CASE("measure: a failed measurement fails", "[measure]") {
    std::cout << "measure: failed measurement" << std::endl;
    const std::string log = good_log + " meas tran slew1 trig v(y) val=0.36 rise=1 failed!\n";
    REQUIRE_THROWS_AS(parse_measurements(log, expected), std::runtime_error);
    const std::string word = "fsig 0 delay1 failed\nfsig 0 slew1 1e-11\nfsig 1 delay1 1e-11\n";
    REQUIRE_THROWS_AS(parse_measurements(word, expected), std::runtime_error);
}

TEST_CASE("measure: nan and inf fail", "[measure]") {
    std::cout << "measure: nan" << std::endl;
    const std::string log = "fsig 0 delay1 nan\nfsig 0 slew1 1e-11\nfsig 1 delay1 1e-11\n";
    REQUIRE_THROWS_WITH(parse_measurements(log, expected), Catch::Matchers::Equals("measurement line 1: value 'nan' is not finite"));
    const std::string infinite = "fsig 0 delay1 1e-11\nfsig 0 slew1 inf\nfsig 1 delay1 1e-11\n";
    REQUIRE_THROWS_AS(parse_measurements(infinite, expected), std::runtime_error);
}

TEST_CASE("measure: garbled lines fail", "[measure]") {
    std::cout << "measure: garbled lines" << std::endl;
    const std::string number = "fsig 0 delay1 2.7x-11\nfsig 0 slew1 1e-11\nfsig 1 delay1 1e-11\n";
    REQUIRE_THROWS_WITH(parse_measurements(number, expected), Catch::Matchers::Equals("measurement line 1: value '2.7x-11' is not a number"));
    const std::string short_line = "fsig 0 delay1\nfsig 0 slew1 1e-11\nfsig 1 delay1 1e-11\n";
    REQUIRE_THROWS_AS(parse_measurements(short_line, expected), std::runtime_error);
    const std::string stranger = good_log + "fsig 7 delay1 1e-11\n";
    REQUIRE_THROWS_AS(parse_measurements(stranger, expected), std::runtime_error);
}

TEST_CASE("measure: a line that is not a measurement fails", "[measure]") {
    std::cout << "measure: stray line" << std::endl;
    REQUIRE_THROWS_AS(parse_measurements("Circuit: test\n" + good_log, expected), std::runtime_error);
    REQUIRE_THROWS_AS(parse_measurements(good_log + "fsig: 1 delay1 1e-11\n", expected), std::runtime_error);
}
