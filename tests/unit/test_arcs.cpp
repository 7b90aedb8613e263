// Arc enumeration tests
#include <catch2/catch_test_macros.hpp>

#include <iostream>
#include <stdexcept>

#include "char/arcs.h"

using fsig::BoolExpr;
using fsig::enumerate_side_states;

TEST_CASE("arcs: xnor2 gives four side states", "[arcs]") {
    std::cout << "arcs: xnor2_1" << std::endl;
    const auto states = enumerate_side_states(BoolExpr::parse("(!A&!B) | (A&B)"), "Y", {"A", "B"});
    REQUIRE(states.size() == 4);

    // A with B low inverts, A with B high follows
    CHECK(states[0].input == "A");
    CHECK(states[0].side.at("B") == false);
    CHECK(states[0].sense == "negative_unate");
    CHECK(states[1].input == "A");
    CHECK(states[1].side.at("B") == true);
    CHECK(states[1].sense == "positive_unate");
    CHECK(states[2].input == "B");
    CHECK(states[2].sense == "negative_unate");
    CHECK(states[3].input == "B");
    CHECK(states[3].sense == "positive_unate");
    CHECK(fsig::side_label(states[0]) == "!B");
    CHECK(fsig::sdf_condition(states[0]) == "B == 1'b0");
    CHECK(fsig::sdf_condition(states[3]) == "A == 1'b1");
}

TEST_CASE("arcs: a three-input function gives its side states", "[arcs]") {
    std::cout << "arcs: (A&B) | !C" << std::endl;
    // A controls only with B=1 C=1, B only with A=1 C=1, C whenever A&B is 0
    const auto states = enumerate_side_states(BoolExpr::parse("(A&B) | !C"), "Y", {"A", "B", "C"});
    REQUIRE(states.size() == 5);
    CHECK(states[0].input == "A");
    CHECK(fsig::side_label(states[0]) == "B&C");
    CHECK(states[0].sense == "positive_unate");
    CHECK(states[1].input == "B");
    CHECK(fsig::side_label(states[1]) == "A&C");
    CHECK(states[1].sense == "positive_unate");
    CHECK(states[2].input == "C");
    CHECK(fsig::side_label(states[2]) == "!A&!B");
    CHECK(states[3].input == "C");
    CHECK(fsig::side_label(states[3]) == "!A&B");
    CHECK(states[4].input == "C");
    CHECK(fsig::side_label(states[4]) == "A&!B");
    for (int k = 2; k < 5; ++k) CHECK(states[k].sense == "negative_unate");
    CHECK(fsig::sdf_condition(states[4]) == "A == 1'b1 && B == 1'b0");

    // An input with no other input has no condition to write
    const auto alone = enumerate_side_states(BoolExpr::parse("!A"), "Y", {"A"});
    REQUIRE(alone.size() == 1);
    CHECK(fsig::side_label(alone[0]) == "1");
    CHECK_THROWS_AS(fsig::sdf_condition(alone[0]), std::runtime_error);
}

TEST_CASE("arcs: Liberty operators evaluate", "[arcs]") {
    std::cout << "arcs: operators" << std::endl;
    const auto expr = BoolExpr::parse("A' B + (C ^ D)");
    CHECK(expr.eval({{"A", false}, {"B", true}, {"C", false}, {"D", false}}));
    CHECK_FALSE(expr.eval({{"A", true}, {"B", true}, {"C", true}, {"D", true}}));
    CHECK(expr.eval({{"A", true}, {"B", false}, {"C", true}, {"D", false}}));
}

TEST_CASE("arcs: garbled functions fail", "[arcs]") {
    std::cout << "arcs: garbled functions" << std::endl;
    REQUIRE_THROWS_AS(BoolExpr::parse("A&(B"), std::runtime_error);
    REQUIRE_THROWS_AS(BoolExpr::parse("A&"), std::runtime_error);
    REQUIRE_THROWS_AS(BoolExpr::parse(""), std::runtime_error);
    REQUIRE_THROWS_AS(enumerate_side_states(BoolExpr::parse("A&Z"), "Y", {"A", "B"}), std::runtime_error);
}
