// Netlist reader, writer and checks
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <random>
#include <sstream>
#include <string>

#include "common/text.h"
#include "netlist/checks.h"
#include "netlist/netlist.h"
#include "netlist/spice_value.h"

using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string& name) {
    return std::string(FSIG_SOURCE_DIR) + "/tests/cases/netlist/" + name;
}

fsig::Netlist parse_text(const std::string& text, const fsig::ReadOptions& options = {}) {
    std::istringstream input(text);
    return fsig::parse_netlist(input, "inline.spice", options);
}

// Wrap one card in a subcircuit, so the card sits on line 3
std::string one_card(const std::string& card) {
    return "* inline case\n.subckt demo A Y\n" + card + "\n.ends\n";
}

int error_line(const std::string& text) {
    try {
        parse_text(text);
    } catch (const fsig::NetlistError& error) {
        std::cout << "netlist:   rejected with \"" << error.what() << "\"\n";
        return error.line();
    }
    return 0;
}

void require_same_elements(const fsig::Netlist& first, const fsig::Netlist& second) {
    REQUIRE(first.name == second.name);
    REQUIRE(first.ports == second.ports);
    REQUIRE(first.devices.size() == second.devices.size());
    for (std::size_t index = 0; index < first.devices.size(); ++index) {
        CHECK(first.devices[index].name == second.devices[index].name);
        CHECK(first.devices[index].nodes == second.devices[index].nodes);
        CHECK(first.devices[index].model == second.devices[index].model);
        CHECK(first.devices[index].text == second.devices[index].text);
    }
    REQUIRE(first.parasitics.size() == second.parasitics.size());
    for (std::size_t index = 0; index < first.parasitics.size(); ++index) {
        const fsig::Parasitic& left = first.parasitics[index];
        const fsig::Parasitic& right = second.parasitics[index];
        CHECK(left.kind == right.kind);
        CHECK(left.name == right.name);
        CHECK(left.first == right.first);
        CHECK(left.second == right.second);
        CHECK(left.value == right.value);
    }
}

std::vector<std::string> texts(const fsig::Netlist& netlist) {
    std::vector<std::string> result;
    for (const fsig::Netlist::Entry& entry : netlist.entries)
        if (entry.kind == fsig::Netlist::EntryKind::text)
            result.push_back(entry.text);
    return result;
}

fsig::Netlist round_trip(const fsig::Netlist& netlist) {
    std::ostringstream output;
    fsig::write_netlist(netlist, output);
    return parse_text(output.str());
}

}  // namespace

TEST_CASE("netlist: values with SPICE suffixes", "[netlist]") {
    std::cout << "netlist: value suffixes\n";
    using fsig::parse_spice_value;
    using fsig::ValueUnit;

    CHECK(parse_spice_value("1.5f") == 1.5 * 1e-15);
    CHECK(parse_spice_value("2.3e-15") == 2.3e-15);
    CHECK(parse_spice_value("0.7fF", ValueUnit::farad) == 0.7 * 1e-15);
    CHECK(parse_spice_value("4.7p") == 4.7 * 1e-12);
    CHECK(parse_spice_value("3n") == 3 * 1e-9);
    CHECK(parse_spice_value("2u") == 2 * 1e-6);
    CHECK(parse_spice_value("12a") == 12 * 1e-18);
    CHECK(parse_spice_value("10k") == 10 * 1e3);
    CHECK(parse_spice_value("1g") == 1e9);
    CHECK(parse_spice_value("2T") == 2 * 1e12);
    CHECK(parse_spice_value("-1.25") == -1.25);
    CHECK(parse_spice_value(".5") == 0.5);
    CHECK(parse_spice_value("1e3") == 1e3);

    // meg is a million and m a thousandth, in any case
    CHECK(parse_spice_value("1meg") == 1e6);
    CHECK(parse_spice_value("1MEG") == 1e6);
    CHECK(parse_spice_value("1Meg") == 1e6);
    CHECK(parse_spice_value("1m") == 1e-3);
    CHECK(parse_spice_value("1M") == 1e-3);
    CHECK(parse_spice_value("2.5megohm", ValueUnit::ohm) == 2.5e6);
    CHECK(parse_spice_value("10Ohm", ValueUnit::ohm) == 10.0);
    CHECK(parse_spice_value("1kOhm", ValueUnit::ohm) == 1e3);

    // A bare F is the femto scale factor, as SPICE reads it
    CHECK(parse_spice_value("1F", ValueUnit::farad) == 1e-15);

    // Text other than the element's unit is rejected
    CHECK_THROWS_WITH(parse_spice_value("0.7fF"), ContainsSubstring("unknown text"));
    CHECK_THROWS_WITH(parse_spice_value("10Ohm", ValueUnit::farad), ContainsSubstring("unknown text"));
    CHECK_THROWS_WITH(parse_spice_value("1fFF", ValueUnit::farad), ContainsSubstring("unknown text"));
    CHECK_THROWS_WITH(parse_spice_value("1mil"), ContainsSubstring("unknown text"));
    CHECK_THROWS_WITH(parse_spice_value("1x"), ContainsSubstring("unknown text"));
    CHECK_THROWS_WITH(parse_spice_value("1.2.3"), ContainsSubstring("unknown text"));
    CHECK_THROWS_WITH(parse_spice_value("1e"), ContainsSubstring("unknown text"));
    CHECK_THROWS_WITH(parse_spice_value(""), ContainsSubstring("not a number"));
    CHECK_THROWS_WITH(parse_spice_value("-"), ContainsSubstring("not a number"));
    CHECK_THROWS_WITH(parse_spice_value("{cval}"), ContainsSubstring("symbolic"));
    CHECK_THROWS_WITH(parse_spice_value("cval"), ContainsSubstring("symbolic"));
    CHECK_THROWS_WITH(parse_spice_value("nan"), ContainsSubstring("symbolic"));
}

TEST_CASE("netlist: round trip keeps elements, values and nodes", "[netlist]") {
    std::cout << "netlist: round trip of round_trip.spice\n";
    fsig::Netlist netlist = fsig::read_netlist(case_path("round_trip.spice"));

    REQUIRE(netlist.name == "demo_cell");
    REQUIRE(netlist.ports == std::vector<std::string>{"A", "Y", "VGND", "VNB", "VPB", "VPWR"});
    REQUIRE(netlist.devices.size() == 2);
    CHECK(netlist.devices[0].nodes == std::vector<std::string>{"Y.t0", "A.t1", "VPWR.t0", "VPB.t0"});
    CHECK(netlist.devices[0].model == "sky130_fd_pr__pfet_01v8_hvt");
    CHECK(netlist.devices[0].number("w") == 1.0);
    CHECK(netlist.devices[0].number("AS") == 0.26);
    CHECK(netlist.devices[0].number("nf") == std::nullopt);
    CHECK(netlist.devices[1].number("l") == 0.15);

    REQUIRE(netlist.count(fsig::ParasiticKind::resistor) == 7);
    REQUIRE(netlist.count(fsig::ParasiticKind::capacitor) == 6);
    CHECK(netlist.parasitics[1].value == 1.5e3);
    CHECK(netlist.parasitics[2].value == 250.0);
    CHECK(netlist.parasitics[3].value == 2.5e6);
    CHECK(netlist.parasitics[5].value == 3 * 1e-3);
    CHECK(netlist.parasitics[8].value == 2.3e-15);
    CHECK(netlist.parasitics[9].value == 0.7 * 1e-15);
    CHECK(netlist.parasitics[10].value == 0.0);
    CHECK(netlist.parasitics[11].value == 12 * 1e-18);
    CHECK(netlist.parasitics[12].first == "VGND");
    CHECK(netlist.parasitics[12].value == 0.0421 * 1e-15);
    CHECK(netlist.parasitics[12].line == 21);
    CHECK(netlist.node_count() == 15);

    fsig::Netlist again = round_trip(netlist);
    require_same_elements(netlist, again);
    CHECK(texts(again) == texts(netlist));

    // Write a changed block in place of the old one
    netlist.parasitics.resize(2);
    netlist.parasitics[1].value = 7.25;
    fsig::Netlist changed = round_trip(netlist);
    require_same_elements(netlist, changed);
    CHECK(texts(changed) == texts(netlist));
}

TEST_CASE("netlist: round trip of the extracted xnor2_1 samples", "[netlist]") {
    for (const std::string cell : {"sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hdll__xnor2_1"}) {
        std::cout << "netlist: round trip of the " << cell << " sample\n";
        fsig::Netlist netlist = fsig::read_netlist(case_path(cell + ".coupled.spice"));
        REQUIRE(netlist.name == cell);
        REQUIRE(netlist.devices.size() == 10);
        REQUIRE(netlist.count(fsig::ParasiticKind::resistor) > 0);
        REQUIRE(netlist.count(fsig::ParasiticKind::capacitor) > 0);
        require_same_elements(netlist, round_trip(netlist));
    }
}

TEST_CASE("netlist: a block is placed before .ends when none was read", "[netlist]") {
    std::cout << "netlist: parasitic block added to a device-only netlist\n";
    fsig::Netlist netlist = parse_text(one_card("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"));
    REQUIRE(netlist.parasitics.empty());
    netlist.parasitics.push_back({fsig::ParasiticKind::capacitor, "C0", "Y", "VNB", 1e-15, 0});

    std::ostringstream output;
    fsig::write_netlist(netlist, output);
    CHECK_THAT(output.str(), ContainsSubstring("C0 Y VNB 1e-15\n.ends"));
    require_same_elements(netlist, parse_text(output.str()));
}

TEST_CASE("netlist: errors carry their line number", "[netlist]") {
    std::cout << "netlist: symbolic value, missing node and unknown card\n";
    auto expect_line = [](const std::string& name, int line, const std::string& words) {
        std::cout << "netlist:   " << name << "\n";
        try {
            fsig::read_netlist(case_path(name));
            FAIL(name << " was accepted");
        } catch (const fsig::NetlistError& error) {
            CHECK(error.line() == line);
            CHECK_THAT(error.what(), ContainsSubstring(name + ":" + std::to_string(line) + ":"));
            CHECK_THAT(error.what(), ContainsSubstring(words));
        }
    };
    expect_line("symbolic_value.spice", 5, "symbolic");
    expect_line("missing_node.spice", 5, "two nodes and a value");
    expect_line("unknown_card.spice", 5, "unknown card L1");

    CHECK(error_line(one_card("C1 A Y cval")) == 3);
    CHECK(error_line(one_card("Q1 Y A VGND npn")) == 3);
    CHECK(error_line(one_card("V1 A 0 1.8")) == 3);
    CHECK(error_line(one_card("D1 A VGND diode")) == 3);
}

TEST_CASE("netlist: limits of each card", "[netlist]") {
    std::cout << "netlist: node counts and value limits\n";

    // Capacitance may be zero, never negative
    CHECK(error_line(one_card("C1 A Y 0")) == 0);
    CHECK(error_line(one_card("C1 A Y -1a")) == 3);

    // Resistance must be positive
    CHECK(error_line(one_card("R1 A Y 1a")) == 0);
    CHECK(error_line(one_card("R1 A Y 0")) == 3);

    // Two nodes and a value, nothing after
    CHECK(error_line(one_card("R1 A Y")) == 3);
    CHECK(error_line(one_card("R1 A Y 5 tc1=0.1")) == 3);
    CHECK(error_line(one_card("C1 A Y=1 1f")) == 3);

    // An M card has exactly four nodes
    CHECK(error_line(one_card("M1 Y A VGND VNB nfet w=1 l=0.15")) == 0);
    CHECK(error_line(one_card("M1 Y A VGND nfet w=1 l=0.15")) == 3);
    CHECK(error_line(one_card("M1 Y A VGND VNB VNB nfet w=1 l=0.15")) == 3);

    // An X card has at least one node and a model
    CHECK(error_line(one_card("X1 Y inverter")) == 0);
    CHECK(error_line(one_card("X1 inverter w=1")) == 3);
    CHECK(error_line(one_card("X1 Y A nfet w=1 stray")) == 3);
}

TEST_CASE("netlist: garbled files fail", "[netlist]") {
    std::cout << "netlist: structure errors\n";
    CHECK(error_line("* no subcircuit\n") == 1);
    CHECK(error_line("* open\n.subckt demo A\nC1 A 0 1f\n") == 3);
    CHECK(error_line("C1 A 0 1f\n.subckt demo A\n.ends\n") == 1);
    CHECK(error_line(".subckt demo A\n.subckt inner B\n.ends\n.ends\n") == 2);
    CHECK(error_line(".subckt demo A\n.ends\n.subckt other B\n.ends\n") == 3);
    CHECK(error_line(".subckt demo A\n.ends\nC1 A 0 1f\n") == 3);
    CHECK(error_line(".ends\n") == 1);
    CHECK(error_line(".subckt demo A\n+ B\nC1 A 0 1f\n.ends\n") == 0);
    CHECK(error_line("* title\n+ B\n.subckt demo A\n.ends\n") == 2);
    CHECK(error_line(".subckt demo A\nC1 A 0 1f\nc1 A 0 2f\n.ends\n") == 3);
    CHECK_THROWS_WITH(fsig::read_netlist(case_path("nokit.spice")), ContainsSubstring("cannot open"));
}

TEST_CASE("netlist: a parasitic node that touches nothing else is refused", "[netlist]") {
    std::cout << "netlist: dangling nodes\n";

    // Refuse a node with one element, and accept it with two
    try {
        fsig::read_netlist(case_path("dangling_one.spice"));
        FAIL("dangling_one.spice was accepted");
    } catch (const fsig::NetlistError& error) {
        std::cout << "netlist:   rejected with \"" << error.what() << "\"\n";
        CHECK(error.line() == 6);
        CHECK_THAT(error.what(), ContainsSubstring("dangling_one.spice:6:") && ContainsSubstring("R999") &&
                                     ContainsSubstring("nowhere_node"));
    }
    fsig::Netlist two = fsig::read_netlist(case_path("dangling_two.spice"));
    CHECK(two.count(fsig::ParasiticKind::resistor) == 2);

    // Take a port, a global, node 0 or a device terminal as touched from elsewhere
    CHECK(error_line(one_card("R1 A Y 100")) == 0);
    CHECK(error_line(".global VPWR\n.subckt demo A\nC1 A VPWR 1f\n.ends\n") == 0);
    CHECK(error_line(".global vpwr\n.subckt demo A\nC1 A VPWR 1f\n.ends\n") == 0);
    CHECK(error_line(".subckt demo A\nC1 A 0 1f\n.ends\n") == 0);
    CHECK(error_line(".subckt demo A\nX0 n A A A nfet\nR1 n A 5\n.ends\n") == 0);

    // Refuse either end, a node held only by a resistor to itself, and an element name that is no node
    CHECK(error_line(one_card("R1 far Y 100")) == 3);
    CHECK(error_line(one_card("C1 A far 1f")) == 3);
    CHECK(error_line(".subckt demo A\nR1 n n 5\nC1 A n 1f\n.ends\n") == 0);
    CHECK(error_line(".subckt demo A\nR1 n n 5\n.ends\n") == 2);
    CHECK(error_line(".subckt demo A\nX0 A A A A nfet\nC1 X0 A 1f\n.ends\n") == 3);

    // Refuse the extracted sample with one resistor to a new node, naming its line
    std::ifstream sample(case_path("sky130_fd_sc_hd__xnor2_1.coupled.spice"));
    std::string text((std::istreambuf_iterator<char>(sample)), std::istreambuf_iterator<char>());
    std::size_t ends = text.find(".ends");
    REQUIRE(ends != std::string::npos);
    int line = static_cast<int>(std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(ends), '\n')) + 1;
    CHECK(error_line(text) == 0);
    CHECK(error_line(text.insert(ends, "R999 Y nowhere_node 100\n")) == line);
}

TEST_CASE("netlist: name patterns select the parasitics", "[netlist]") {
    std::cout << "netlist: resistor and capacitor patterns\n";
    CHECK(fsig::matches_pattern("Rw12", "rw*"));
    CHECK(fsig::matches_pattern("C3", "C?"));
    CHECK_FALSE(fsig::matches_pattern("C13", "C?"));
    CHECK_FALSE(fsig::matches_pattern("Rload", "RW*"));

    fsig::ReadOptions options;
    options.resistor_pattern = "RW*";
    fsig::Netlist netlist = parse_text(".subckt demo A Y\nRW1 A A.n0 5\nRload Y 0 1k\nC1 A.n0 Y 1f\n.ends\n", options);
    REQUIRE(netlist.parasitics.size() == 2);
    REQUIRE(netlist.devices.size() == 1);
    CHECK(netlist.devices[0].name == "Rload");
    CHECK(netlist.devices[0].value == "1k");

    options.capacitor_pattern = "X*";
    CHECK_THROWS_WITH(parse_text(".subckt demo A\n.ends\n", options), ContainsSubstring("must begin with C"));
}

TEST_CASE("netlist: port check against the CDL", "[netlist]") {
    std::cout << "netlist: check-ports pass and fail\n";
    std::vector<std::string> ports = fsig::read_cdl_ports(case_path("ports.cdl"), "demo_cell");
    REQUIRE(ports == std::vector<std::string>{"A", "Y", "VGND", "VNB", "VPB", "VPWR"});

    fsig::check_ports(fsig::read_netlist(case_path("round_trip.spice")), "demo_cell", ports);

    auto expect_failure = [&ports](const std::string& name, const std::string& words) {
        std::cout << "netlist:   " << name << "\n";
        fsig::Netlist netlist = fsig::read_netlist(case_path(name));
        CHECK_THROWS_WITH(fsig::check_ports(netlist, "demo_cell", ports), ContainsSubstring(words));
    };
    expect_failure("ports_wrong_order.spice", "the order differs");
    expect_failure("ports_missing.spice", "missing Y");
    expect_failure("ports_wrong_name.spice", "subcircuit is other_cell, expected demo_cell");

    CHECK_THROWS_WITH(fsig::read_cdl_ports(case_path("ports.cdl"), "nokit_cell"), ContainsSubstring("no .subckt"));
    CHECK_THROWS_WITH(fsig::read_cdl_ports(case_path("ports_twice.cdl"), "demo_cell"),
                      ContainsSubstring("defined again"));
    CHECK_THROWS_WITH(fsig::read_cdl_ports(case_path("nokit.cdl"), "demo_cell"), ContainsSubstring("cannot open"));
}

TEST_CASE("netlist: plain netlist has the coupled devices", "[netlist]") {
    std::cout << "netlist: check-plain pass and fail\n";
    fsig::Netlist coupled = fsig::read_netlist(case_path("plain_coupled.spice"));

    CHECK(fsig::base_net("A.t12") == "A");
    CHECK(fsig::base_net("a_1_1.n0") == "a_1_1");
    CHECK(fsig::base_net("A") == "A");
    CHECK(fsig::base_net("A.t") == "A.t");
    CHECK(fsig::base_net("A.x1") == "A.x1");
    CHECK(fsig::base_net("A.t1b") == "A.t1b");

    fsig::check_plain(coupled, fsig::read_netlist(case_path("plain_ok.spice")));

    auto expect_failure = [&coupled](const std::string& name, const std::string& words) {
        std::cout << "netlist:   " << name << "\n";
        fsig::Netlist plain = fsig::read_netlist(case_path(name));
        CHECK_THROWS_WITH(fsig::check_plain(coupled, plain), ContainsSubstring(words));
    };
    expect_failure("plain_w_differs.spice", "differs in w (0.65 against 0.7)");
    expect_failure("plain_extra_device.spice", "has 3 devices and");
    expect_failure("plain_with_capacitor.spice", "holds C0");

    // A plain node on another net fails too
    fsig::Netlist moved = fsig::read_netlist(case_path("plain_ok.spice"));
    moved.devices[1].nodes[0] = "Y";
    CHECK_THROWS_WITH(fsig::check_plain(coupled, moved), ContainsSubstring("node 1 (a_1_1 against Y)"));

    // A garbled W cannot be compared
    fsig::Netlist garbled = fsig::read_netlist(case_path("plain_ok.spice"));
    for (fsig::Parameter& parameter : garbled.devices[0].parameters)
        if (parameter.key == "w")
            parameter.value = "{wide}";
    CHECK_THROWS_WITH(fsig::check_plain(coupled, garbled), ContainsSubstring("symbolic"));
}

TEST_CASE("netlist: a line that is not text is named and shown escaped", "[netlist]") {
    std::cout << "netlist: binary lines\n";
    using fsig::first_non_text;
    const auto npos = std::string_view::npos;

    // Accept printable ASCII, the tab and well-formed UTF-8, and refuse the bytes just past each bound
    CHECK(first_non_text("* plain \t text ~") == npos);
    CHECK(first_non_text(std::string("a\x1f", 2)) == 1);
    CHECK(first_non_text(std::string("a\x20", 2)) == npos);
    CHECK(first_non_text(std::string("a\x7e", 2)) == npos);
    CHECK(first_non_text(std::string("a\x7f", 2)) == 1);
    CHECK(first_non_text(std::string("a\0b", 3)) == 1);
    CHECK(first_non_text("* 0.5 \xc2\xb5m") == npos);
    CHECK(first_non_text("* \xf4\x8f\xbf\xbf") == npos);
    CHECK(first_non_text("* \xf4\x90\x80\x80") == 2);
    CHECK(first_non_text("* \xc0\x80") == 2);
    CHECK(first_non_text("* \xc1\xbf") == 2);
    CHECK(first_non_text("* \xed\xa0\x80") == 2);
    CHECK(first_non_text("* \xe2\x82") == 2);
    CHECK(first_non_text("* \x80") == 2);

    // Show at most the limit, escaping every byte outside printable ASCII
    CHECK(fsig::escape_bytes("ab\x01\xff\\", 5) == "ab\\x01\\xff\\x5c");
    CHECK(fsig::escape_bytes("abcdef", 6) == "abcdef");
    CHECK(fsig::escape_bytes("abcdefg", 6) == "abcdef...");

    // Name the first line that is not text, after good lines and before bad ones
    for (const auto& [text, line] : std::vector<std::pair<std::string, int>>{
             {"* title\n.subckt demo A\nC1 A 0 1f\x01\n.ends\n", 3},
             {"* title\x02\n.subckt demo A\nC1 A 0 1f\x01\n.ends\n", 1},
             {"* title\n.subckt demo A\nC1 A 0 1f\n.ends\n\xfe\n", 5}}) {
        CHECK(error_line(text) == line);
        CHECK_THROWS_WITH(parse_text(text), ContainsSubstring("line " + std::to_string(line) + " is not text"));
    }
    CHECK(error_line("* title \xc2\xb5\n.subckt demo A\nC1 A 0 1f\n.ends\n") == 0);

    // Write bytes from a fixed seed, and refuse them without echoing a raw byte
    const std::filesystem::path folder = std::filesystem::path(FSIG_BINARY_DIR) / "test-output" / "netlist-bytes";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    const std::string path = (folder / "random.spice").string();
    std::mt19937 generator(20250);
    std::uniform_int_distribution<int> byte(0, 255);
    {
        std::ofstream out(path, std::ios::binary);
        for (int k = 0; k < 4096; ++k) out.put(static_cast<char>(byte(generator)));
    }
    try {
        fsig::read_netlist(path);
        FAIL("random bytes were read as a netlist");
    } catch (const fsig::NetlistError& error) {
        const std::string message = error.what();
        std::cout << "netlist:   rejected with \"" << message << "\"\n";
        CHECK_THAT(message, ContainsSubstring(path + ":" + std::to_string(error.line()) + ": line " +
                                              std::to_string(error.line()) + " is not text (byte 0x"));
        CHECK(message.size() < path.size() + 120);
        CHECK(std::all_of(message.begin(), message.end(), [](char character) {
            return character >= 0x20 && character < 0x7f;
        }));
    }
}
