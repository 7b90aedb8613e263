// TICER reduction tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "policy/admittance.h"
#include "policy/reduce.h"
#include "policy_cases.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace policy_test;

TEST_CASE("policy: TICER shares capacitance in proportion to conductance", "[policy]") {
    fsig::ReduceResult result = fsig::reduce_network(read_case("ticer_chain.spice"), {"VNB", {}}, 200e-15);
    const fsig::Network& network = result.network;
    REQUIRE(result.eliminated == 1);

    // Check the series conductance and the shares of 100 and 300 ohm
    CHECK(1.0 / between(network.conductance, network, "P", "Q") == Approx(400.0));
    CHECK(between(network.capacitance, network, "P", "VNB") == Approx(2e-15 + 0.75e-15));
    CHECK(between(network.capacitance, network, "Q", "VNB") == Approx(0.25e-15));

    // Check that the coupling to B moved with its node
    CHECK(between(network.capacitance, network, "P", "B") == Approx(0.375e-15));
    CHECK(between(network.capacitance, network, "Q", "B") == Approx(0.125e-15));
    CHECK(fsig::all_neighbours(network, node(network, "n")).empty());
}

TEST_CASE("policy: TICER takes a node just below tau and keeps one just above", "[policy]") {
    fsig::Netlist netlist = read_case("ticer_chain.spice");
    fsig::Network network = fsig::build_network(netlist, {"VNB", {}});
    REQUIRE(fsig::time_constant(network, node(network, "n")) == Approx(112.5e-15));

    CHECK(fsig::reduce_network(netlist, {"VNB", {}}, 112.6e-15).eliminated == 1);
    CHECK(fsig::reduce_network(netlist, {"VNB", {}}, 112.4e-15).eliminated == 0);
    CHECK(fsig::reduce_network(netlist, {"VNB", {"n"}}, 200e-15).eliminated == 0);
    CHECK_THROWS(fsig::reduce_network(netlist, {"VNB", {}}, 0.0));
}

TEST_CASE("policy: TICER never takes a port, a device terminal or a node of the reference", "[policy]") {
    fsig::Netlist netlist = read_case("ground_distributed.spice");
    fsig::ReduceResult result = fsig::reduce_network(netlist, {"VNB", {}}, 1.0);
    const fsig::Network& network = result.network;
    CHECK(result.eliminated == 1);
    CHECK(fsig::all_neighbours(network, node(network, "A.n0")).empty());
    for (const char* name : {"A", "A.t0", "B", "B.t0", "Y", "VNB", "VNB.t0"})
        CHECK_FALSE(fsig::all_neighbours(network, node(network, name)).empty());
}

TEST_CASE("policy: TICER keeps a node above 64 neighbours", "[policy]") {
    fsig::ReduceResult passed = fsig::reduce_network(read_case("fan_internal_64.spice"), {"VNB", {}}, 45e-15);
    CHECK(passed.eliminated == 1);
    CHECK(passed.kept_fast == 0);

    fsig::ReduceResult kept = fsig::reduce_network(read_case("fan_internal_65.spice"), {"VNB", {}}, 45e-15);
    CHECK(kept.eliminated == 0);
    CHECK(kept.kept_fast == 1);
    REQUIRE(kept.log.size() == 1);
    CHECK_THAT(kept.log.front(), ContainsSubstring("kept n") && ContainsSubstring("65 neighbours"));
}

TEST_CASE("policy: the reduced xnor2_1 keeps its terminals and passes the admittance check", "[policy]") {
    for (const char* name : {"sky130_fd_sc_hd__xnor2_1.coupled.spice", "sky130_fd_sc_hdll__xnor2_1.coupled.spice"}) {
        fsig::Netlist input = fsig::read_netlist(std::string(FSIG_SOURCE_DIR) + "/tests/cases/netlist/" + name);
        fsig::ReduceResult result = fsig::reduce_network(input, {"VNB", {}}, fsig::default_tau);
        fsig::Netlist output = round_trip(fsig::write_network(input, result.network, false, "reduced"));
        fsig::ReductionCheck check = fsig::check_reduction(input, output, "VNB");
        std::cout << "policy: " << name << ": " << check.nodes_before << " nodes before, " << check.nodes_after
                  << " after, worst " << check.worst * 100 << "% at " << check.worst_where << "\n";
        CHECK(result.eliminated > 0);
        CHECK(check.passed());
        CHECK(output.devices.size() == input.devices.size());
    }
}
