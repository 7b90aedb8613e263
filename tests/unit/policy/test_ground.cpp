// Floating elimination and grounding tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sstream>
#include <string>
#include <vector>

#include "policy/ground.h"
#include "policy/reduce.h"
#include "policy_cases.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace policy_test;

TEST_CASE("policy: star-mesh is exact", "[policy]") {
    SECTION("2 fF to F and 2 fF from F to the reference leave 1 fF") {
        fsig::GroundResult result = fsig::ground_network(read_case("star_two.spice"), {"VNB", {}});
        CHECK(between(result.network.capacitance, result.network, "A", "VNB") == Approx(1e-15).epsilon(1e-12));
        CHECK(fsig::neighbours(result.network.capacitance, node(result.network, "F")).empty());
    }

    SECTION("a node with three neighbours matches a dense Schur complement") {
        fsig::Network network = fsig::build_network(read_case("star_three.spice"), {"VNB", {}});
        std::vector<int> kept;
        Eigen::MatrixXd expected = dense_schur(network.capacitance, {node(network, "F")}, kept);
        std::vector<std::string> log;
        fsig::eliminate_floating(network, log);

        Eigen::MatrixXd found(network.capacitance);
        for (std::size_t row = 0; row < kept.size(); ++row)
            for (std::size_t column = 0; column < kept.size(); ++column)
                CHECK(found(kept[row], kept[column]) == Approx(expected(row, column)).margin(1e-30));
        CHECK(between(network.capacitance, network, "A", "B") == Approx(0.5e-15 + 1e-15 * 2e-15 / 6e-15));
        REQUIRE(log.size() == 1);
        CHECK_THAT(log.front(), ContainsSubstring("F (3 neighbours)"));
    }
}

TEST_CASE("policy: grounding takes full values", "[policy]") {
    SECTION("A to B 2 fF, A 1 fF and B 3 fF give 3 fF at A and 5 fF at B") {
        fsig::GroundResult result = fsig::ground_network(read_case("ground_full.spice"), {"VNB", {}});
        const fsig::Network& network = result.network;
        CHECK(between(network.capacitance, network, "A", "B") == 0.0);
        CHECK(between(network.capacitance, network, "A", "VNB") == Approx(3e-15));
        CHECK(between(network.capacitance, network, "B", "VNB") == Approx(5e-15));
    }

    SECTION("the diagonal at every retained node matches a dense Schur complement of the coupled matrix") {
        fsig::Netlist netlist = read_case("ground_distributed.spice");
        fsig::Network coupled = fsig::build_network(netlist, {"VNB", {}});
        std::vector<int> kept;
        Eigen::MatrixXd expected =
            dense_schur(coupled.capacitance, {node(coupled, "F1"), node(coupled, "F2")}, kept);
        fsig::GroundResult result = fsig::ground_network(netlist, {"VNB", {}});
        const fsig::Network& network = result.network;

        int compared = 0;
        for (std::size_t position = 0; position < kept.size(); ++position) {
            int index = kept[position];
            if (network.on_reference(index))
                continue;
            INFO("node " << network.nodes[index]);
            CHECK(network.capacitance.coeff(index, index) == Approx(expected(position, position)));
            ++compared;
        }
        CHECK(compared == 6);

        // Check that no coupling is left between two conductors off the reference
        for (int first = 0; first < network.size(); ++first)
            for (int second : fsig::neighbours(network.capacitance, first))
                if (!network.on_reference(first) && !network.on_reference(second))
                    CHECK(network.conductor[first] == network.conductor[second]);

        // Check that capacitance on a distributed node of the reference stays there
        int distributed = node(network, "VNB.t0");
        for (std::size_t position = 0; position < kept.size(); ++position) {
            int index = kept[position];
            if (index == distributed)
                continue;
            std::size_t column = std::find(kept.begin(), kept.end(), distributed) - kept.begin();
            INFO("node " << network.nodes[index]);
            CHECK(network.capacitance.coeff(index, distributed) == Approx(expected(position, column)).margin(1e-30));
        }
        CHECK(between(network.capacitance, network, "B.t0", "VNB.t0") > 0.35e-15);
    }
}

TEST_CASE("policy: same-net capacitance stays", "[policy]") {
    fsig::GroundResult result = fsig::ground_network(read_case("same_net.spice"), {"VNB", {}});
    const fsig::Network& network = result.network;
    CHECK(between(network.capacitance, network, "A", "A.n0") == Approx(0.4e-15));
    CHECK(between(network.capacitance, network, "A.n0", "B") == 0.0);
    CHECK(between(network.capacitance, network, "A.n0", "VNB") == Approx(0.6e-15));
    CHECK(between(network.capacitance, network, "B", "VNB") == Approx(1.6e-15));
}

TEST_CASE("policy: grounding keeps every resistor line", "[policy]") {
    fsig::Netlist input = read_case("ground_distributed.spice");
    fsig::GroundResult result = fsig::ground_network(input, {"VNB", {}});
    fsig::Netlist output = round_trip(fsig::write_network(input, result.network, true, "grounded"));

    std::size_t found = 0;
    for (const fsig::Parasitic& resistor : input.parasitics) {
        if (resistor.kind != fsig::ParasiticKind::resistor)
            continue;
        for (const fsig::Parasitic& written : output.parasitics)
            if (written.name == resistor.name && written.first == resistor.first &&
                written.second == resistor.second && written.value == resistor.value)
                ++found;
    }
    CHECK(found == 4);
    CHECK(output.count(fsig::ParasiticKind::resistor) == 4);
    CHECK(output.devices.size() == input.devices.size());
}

TEST_CASE("policy: a floating island with resistance fails by name", "[policy]") {
    CHECK_THROWS_WITH(fsig::ground_network(read_case("island.spice"), {"VNB", {}}),
                      ContainsSubstring("floating conductor {I1 I2} contains a resistor"));
}

TEST_CASE("policy: floating elimination stops above 64 neighbours", "[policy]") {
    fsig::GroundResult result = fsig::ground_network(read_case("fan_floating_64.spice"), {"VNB", {}});
    CHECK_THAT(result.log.front(), ContainsSubstring("F (64 neighbours)"));
    CHECK_THROWS_WITH(fsig::ground_network(read_case("fan_floating_65.spice"), {"VNB", {}}),
                      ContainsSubstring("floating node F has 65 neighbours") &&
                          ContainsSubstring("coupled netlist instead"));
}

TEST_CASE("policy: a written netlist names its cell and policy on the first line", "[policy]") {
    fsig::Netlist input = read_case("substrate_distributed.spice");
    const std::string header = "* Substrate case: n-channel bodies on two distributed nodes of VNB, joined to it by "
                               "resistors";
    REQUIRE(input.entries.front().text == header);

    // Put the policy line first and keep the input's header after it
    auto first_lines = [](const fsig::Netlist& netlist) {
        std::ostringstream text;
        fsig::write_netlist(netlist, text);
        std::istringstream lines(text.str());
        std::vector<std::string> result(3);
        for (std::string& line : result)
            std::getline(lines, line);
        return result;
    };
    fsig::GroundResult grounded = fsig::ground_network(input, {"VNB", {}});
    std::vector<std::string> lines = first_lines(fsig::write_network(
        input, grounded.network, true, "grounded, written by fsig ground --reference VNB from substrate.spice"));
    CHECK(lines[0] == "* substrate grounded, written by fsig ground --reference VNB from substrate.spice");
    CHECK(lines[1] == header);
    CHECK(lines[2].rfind(".subckt substrate ", 0) == 0);

    fsig::ReduceResult reduced = fsig::reduce_network(input, {"VNB", {}}, fsig::default_tau);
    lines = first_lines(fsig::write_network(input, reduced.network, false,
                                            "reduced, written by fsig reduce --reference VNB --tau 4.5e-14 from "
                                            "substrate.spice"));
    CHECK(lines[0] == "* substrate reduced, written by fsig reduce --reference VNB --tau 4.5e-14 from substrate.spice");
    CHECK(lines[1] == header);
}
