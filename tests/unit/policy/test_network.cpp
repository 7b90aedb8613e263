// Parasitic network tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <sstream>
#include <stdexcept>

#include "policy/ground.h"
#include "policy/network.h"
#include "policy_cases.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace policy_test;

TEST_CASE("policy: conductors join over resistors, and a conductor with a terminal is retained", "[policy]") {
    fsig::Network network = fsig::build_network(read_case("ground_distributed.spice"), {"VNB", {}});

    CHECK(network.conductor[node(network, "A")] == network.conductor[node(network, "A.t0")]);
    CHECK(network.conductor[node(network, "VNB")] == network.conductor[node(network, "VNB.t0")]);
    CHECK(network.conductor[node(network, "A")] != network.conductor[node(network, "B")]);
    CHECK(network.retained[network.conductor[node(network, "A.n0")]]);
    CHECK_FALSE(network.terminal[node(network, "A.n0")]);
    CHECK(network.terminal[node(network, "A.t0")]);
    CHECK_FALSE(network.retained[network.conductor[node(network, "F1")]]);
    CHECK_FALSE(network.retained[network.conductor[node(network, "F2")]]);
    CHECK(network.on_reference(node(network, "VNB.t0")));

    // Check that the matrices hold the elements with zero row sums
    CHECK(between(network.conductance, network, "A", "A.n0") == Approx(1.0 / 120));
    CHECK(between(network.capacitance, network, "F1", "F2") == Approx(0.4e-15));
    Eigen::MatrixXd dense(network.capacitance);
    CHECK(dense.rowwise().sum().cwiseAbs().maxCoeff() < 1e-30);
}

TEST_CASE("policy: a kept node is retained, and an unknown one fails", "[policy]") {
    fsig::Netlist netlist = read_case("star_two.spice");
    fsig::Network network = fsig::build_network(netlist, {"VNB", {"F"}});
    CHECK(network.retained[network.conductor[node(network, "F")]]);
    CHECK_THROWS_WITH(fsig::build_network(netlist, {"VNB", {"G"}}), ContainsSubstring("kept node G"));
}

TEST_CASE("policy: the reference is the substrate, required, and never node 0 unless named", "[policy]") {
    fsig::Netlist netlist = read_case("node_zero.spice");

    // Refuse a missing or absent reference
    CHECK_THROWS_WITH(fsig::build_network(netlist, {"", {}}), ContainsSubstring("reference net is required"));
    CHECK_THROWS_WITH(fsig::build_network(netlist, {"VSUB", {}}), ContainsSubstring("reference VSUB is not a node"));

    // Ground the coupling to node 0 like any other net
    fsig::GroundResult result = fsig::ground_network(netlist, {"VNB", {}});
    const fsig::Network& network = result.network;
    CHECK(network.reference_node == node(network, "VNB"));
    CHECK_FALSE(network.on_reference(node(network, "0")));
    CHECK(between(network.capacitance, network, "A", "0") == 0.0);
    CHECK(between(network.capacitance, network, "A", "VNB") == Approx(3e-15));
    CHECK(between(network.capacitance, network, "0", "VNB") == Approx(1e-15));

    // Take node 0 when it is named
    fsig::Network named = fsig::build_network(netlist, {"0", {}});
    CHECK(named.reference_node == node(named, "0"));
}

TEST_CASE("policy: the reference is the net of the n-channel bodies", "[policy]") {
    auto expect_refusal = [](const fsig::Netlist& netlist, const std::string& reference, const std::string& words) {
        try {
            fsig::check_substrate(netlist, reference);
            FAIL(netlist.source << " was accepted with reference " << reference);
        } catch (const std::runtime_error& error) {
            std::cout << "policy:   refused with \"" << error.what() << "\"\n";
            CHECK_THAT(error.what(), ContainsSubstring(words));
        }
    };

    // Accept VNB over its distributed body nodes, and refuse any other net
    fsig::Netlist distributed = read_case("substrate_distributed.spice");
    CHECK_NOTHROW(fsig::check_substrate(distributed, "VNB"));
    CHECK_NOTHROW(fsig::check_substrate(distributed, "VNB.t1"));
    expect_refusal(distributed, "Y", "reference Y is not the substrate net");
    expect_refusal(distributed, "VPB", "which is VNB (the body of n-channel device X0 is VNB.t0)");
    expect_refusal(distributed, "VSUB", "reference VSUB is not a node");

    // Refuse bodies on two nets, whether on another port or on a body node that lost its resistor
    expect_refusal(read_case("substrate_mixed.spice"), "VNB",
                   "substrate_mixed.spice:5: n-channel bodies are on more than one net: X0 has body VNB.t0 and X2 "
                   "has body VGND");
    expect_refusal(read_case("substrate_unjoined.spice"), "VNB", "X2 has body VNB.t1");

    // Refuse a netlist without an n-channel device, and one whose n-channel device has no body
    expect_refusal(read_case("substrate_pfet_only.spice"), "VNB", "no n-channel device");
    expect_refusal(read_case("star_two.spice"), "VNB", "no n-channel device");
    std::istringstream three_nodes(".subckt demo A VNB\nX0 A A VNB sky130_fd_pr__nfet_01v8\nC1 A VNB 1f\n.ends\n");
    expect_refusal(fsig::parse_netlist(three_nodes, "inline.spice"), "VNB", "inline.spice:2: n-channel device X0");

    // Check both extracted samples, whose bodies lie on VNB.t# nodes
    for (const char* name : {"sky130_fd_sc_hd__xnor2_1.coupled.spice", "sky130_fd_sc_hdll__xnor2_1.coupled.spice"}) {
        fsig::Netlist sample = fsig::read_netlist(std::string(FSIG_SOURCE_DIR) + "/tests/cases/netlist/" + name);
        CHECK_NOTHROW(fsig::check_substrate(sample, "VNB"));
        expect_refusal(sample, "Y", "which is VNB");
        expect_refusal(sample, "VGND", "which is VNB");
    }
}
