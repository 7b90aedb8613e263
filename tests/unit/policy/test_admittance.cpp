// Reduction check tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "policy/admittance.h"
#include "policy_cases.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace policy_test;

TEST_CASE("policy: reduction check bound", "[policy]") {
    fsig::Netlist original = read_case("chain_original.spice");

    SECTION("an error of 0.99% passes") {
        fsig::ReductionCheck check = fsig::check_reduction(original, read_case("chain_inside.spice"), "VNB");
        CHECK(check.worst == Approx(0.0099).epsilon(1e-6));
        CHECK(check.passed());
        CHECK(check.nodes_before == 4);
        CHECK(check.nodes_after == 3);
    }
    SECTION("an error of 1.01% fails") {
        fsig::ReductionCheck check = fsig::check_reduction(original, read_case("chain_past.spice"), "VNB");
        CHECK(check.worst == Approx(0.0101).epsilon(1e-6));
        CHECK_FALSE(check.passed());
    }
}

TEST_CASE("policy: a port whose expected row is zero is judged against the admittance floor", "[policy]") {
    fsig::Netlist original = read_case("zero_row_original.spice");

    // Check 4e-20 F and 5e-20 F on the zero row at 35 GHz: 0.88% and 1.10% of the 1 uS floor
    fsig::ReductionCheck inside = fsig::check_reduction(original, read_case("zero_row_inside.spice"), "VNB");
    fsig::ReductionCheck past = fsig::check_reduction(original, read_case("zero_row_past.spice"), "VNB");
    CHECK(inside.worst == Approx(2 * 3.14159265358979 * 35e9 * 4e-20 / 1e-6).epsilon(1e-6));
    CHECK(inside.passed());
    CHECK(past.worst == Approx(2 * 3.14159265358979 * 35e9 * 5e-20 / 1e-6).epsilon(1e-6));
    CHECK_FALSE(past.passed());
    CHECK_THAT(past.worst_where, ContainsSubstring("Y(T, "));
}

TEST_CASE("policy: reduction check takes the same worst in either order", "[policy]") {
    fsig::Netlist original = read_case("chains_original.spice");
    fsig::ReductionCheck small_first = fsig::check_reduction(original, read_case("chains_small_first.spice"), "VNB");
    fsig::ReductionCheck large_first = fsig::check_reduction(original, read_case("chains_large_first.spice"), "VNB");
    CHECK(small_first.worst == Approx(0.008).epsilon(1e-6));
    CHECK(large_first.worst == Approx(0.008).epsilon(1e-6));
    CHECK_THAT(small_first.worst_where, ContainsSubstring("P2"));
    CHECK_THAT(large_first.worst_where, ContainsSubstring("P1"));
}

TEST_CASE("policy: a check without error names the first entry it judged", "[policy]") {
    fsig::Netlist original = read_case("chain_original.spice");
    fsig::ReductionCheck check = fsig::check_reduction(original, round_trip(original), "VNB");
    CHECK(check.worst == 0.0);
    CHECK(check.passed());
    CHECK(check.worst_where == "Y(P, P) at 0 GHz");
}

TEST_CASE("policy: reduction check refuses a missing or garbled netlist", "[policy]") {
    fsig::Netlist original = read_case("chain_original.spice");
    CHECK_THROWS_WITH(fsig::read_netlist(case_path("chain_absent.spice")), ContainsSubstring("cannot open"));
    CHECK_THROWS_WITH(read_case("chain_garbled.spice"), ContainsSubstring("R1"));
    CHECK_THROWS_WITH(fsig::check_reduction(original, read_case("chain_missing_port.spice"), "VNB"),
                      ContainsSubstring("node Q"));
    CHECK_THROWS_WITH(fsig::check_reduction(original, read_case("chain_inside.spice"), "VSUB"),
                      ContainsSubstring("reference VSUB"));
}

TEST_CASE("policy: port admittance equals a hand calculation", "[policy]") {
    fsig::Network network = fsig::build_network(read_case("chain_original.spice"), {"VNB", {}});
    std::vector<int> ports{node(network, "P"), node(network, "Q"), node(network, "VNB")};
    Eigen::MatrixXcd direct = fsig::port_admittance(network, ports, 0.0);
    CHECK(direct(0, 1).real() == Approx(-1.0 / 400));
    CHECK(direct(0, 0).real() == Approx(1.0 / 400));

    // Check the capacitive part at 35 GHz
    Eigen::MatrixXcd high = fsig::port_admittance(network, ports, 35e9);
    CHECK(high(0, 2).imag() == Approx(-2 * 3.14159265358979 * 35e9 * 1e-15));
    CHECK(high(0, 1).real() == Approx(-1.0 / 400));
}
