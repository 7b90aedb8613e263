// Access resistance of transistor terminals
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <sstream>
#include <string>

#include "common/text_file.h"
#include "netlist/access.h"
#include "netlist/netlist.h"

using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_text(const std::string& name) {
    return fsig::read_text_file(std::string(FSIG_SOURCE_DIR) + "/tests/cases/netlist/" + name);
}

fsig::DiffusionNets contacts_of(const std::string& text) {
    std::istringstream input(text);
    return fsig::parse_ext_contacts(input, "inline.ext");
}

fsig::Netlist netlist_of(const std::string& text) {
    std::istringstream input(text);
    return fsig::parse_netlist(input, "inline.spice");
}

// Replace the one place where a text occurs
std::string replaced(std::string text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    REQUIRE(text.find(from, at + 1) == std::string::npos);
    return text.replace(at, from.size(), to);
}

// Give the message of a refused check, or an empty text when it passes
std::string refusal(const fsig::Netlist& netlist, fsig::AccessPolicy policy, const fsig::DiffusionNets* contacts) {
    try {
        fsig::check_access(netlist, policy, contacts);
    } catch (const std::runtime_error& error) {
        std::cout << "access:   refused with \"" << error.what() << "\"\n";
        return error.what();
    }
    return "";
}

const std::string xnor_ext = case_text("sky130_fd_sc_hd__xnor2_1.ext");

// The plain hd xnor2_1 with its access resistance set as the flow sets it
std::string plain_xnor() {
    fsig::DiffusionNets contacts = contacts_of(xnor_ext);
    fsig::Netlist netlist = netlist_of(case_text("sky130_fd_sc_hd__xnor2_1.plain.spice"));
    fsig::set_access(netlist, fsig::AccessPolicy::plain, &contacts);
    std::ostringstream output;
    fsig::write_netlist(netlist, output);
    return output.str();
}

}  // namespace

TEST_CASE("access: Magic's records tell the contacted diffusion nets of xnor2_1", "[access]") {
    fsig::DiffusionNets contacts = contacts_of(xnor_ext);

    // Check the stack nodes, which carry no contact, against nets with one
    CHECK(contacts.contacted.at("a_129_47") == false);
    CHECK(contacts.contacted.at("a_377_297") == false);
    CHECK(contacts.contacted.at("a_285_47") == true);
    CHECK(contacts.contacted.at("a_47_47") == true);
    CHECK(contacts.contacted.at("Y") == true);
    CHECK(contacts.contacted.at("VGND") == true);
    CHECK(contacts.contacted.count("A") == 0);
    CHECK(contacts.contacted.size() == 7);
}

TEST_CASE("access: the plain xnor2_1 keeps defaults on contacted terminals only", "[access]") {
    fsig::DiffusionNets contacts = contacts_of(xnor_ext);
    fsig::Netlist netlist = netlist_of(plain_xnor());
    CHECK(fsig::check_access(netlist, fsig::AccessPolicy::plain, &contacts) == 20);

    // Check the two devices on a_129_47: X2's drain and X5's source
    const fsig::Device& x2 = netlist.devices.at(2);
    const fsig::Device& x5 = netlist.devices.at(5);
    REQUIRE(x2.name == "X2");
    CHECK(x2.number("nrd") == 0.0);
    CHECK_FALSE(x2.number("nrs").has_value());
    CHECK(x5.number("nrs") == 0.0);
    CHECK_FALSE(x5.number("nrd").has_value());
    std::cout << "access: " << x2.text << "\n";
}

TEST_CASE("access: the plain check on a_129_47, just inside and just past", "[access]") {
    fsig::DiffusionNets contacts = contacts_of(xnor_ext);
    const std::string good = plain_xnor();
    const std::string x2 = "X2 a_129_47 B a_47_47 VNB sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.86 as=0.169 "
                           "ps=1.82 w=0.65 l=0.15";

    // Accept zero on the uncontacted node, and refuse the default or a little above zero
    CHECK(refusal(netlist_of(good), fsig::AccessPolicy::plain, &contacts).empty());
    CHECK_THAT(refusal(netlist_of(replaced(good, x2 + " nrd=0", x2)), fsig::AccessPolicy::plain, &contacts),
               ContainsSubstring("a_129_47") && ContainsSubstring("no contact") &&
                   ContainsSubstring("the models' default"));
    CHECK_THAT(refusal(netlist_of(replaced(good, x2 + " nrd=0", x2 + " nrd=1e-6")), fsig::AccessPolicy::plain,
                       &contacts),
               ContainsSubstring("a_129_47") && ContainsSubstring("nrd 1e-06"));

    // Refuse any nrs on the contacted source a_47_47, zero included, and accept the default
    CHECK_THAT(refusal(netlist_of(replaced(good, x2 + " nrd=0", x2 + " nrd=0 nrs=0")), fsig::AccessPolicy::plain,
                       &contacts),
               ContainsSubstring("source terminal a_47_47") && ContainsSubstring("contacted"));
}

TEST_CASE("access: the RC check on an extracted xnor2_1, just inside and just past", "[access]") {
    const std::string good = case_text("sky130_fd_sc_hd__xnor2_1.coupled.spice");
    CHECK(fsig::check_access(netlist_of(good), fsig::AccessPolicy::rc, nullptr) == 20);
    const std::string x2 = "X2 a_129_47.t1 B.t1 a_47_47.t1 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.86 "
                           "as=0.169 ps=1.82 w=0.65 l=0.15";

    // Refuse the default and a value a little above zero on a terminal with its network
    CHECK_THAT(refusal(netlist_of(replaced(good, x2 + " nrd=0 nrs=0", x2 + " nrs=0")), fsig::AccessPolicy::rc,
                       nullptr),
               ContainsSubstring("a_129_47.t1") && ContainsSubstring("counts twice") &&
                   ContainsSubstring("the models' default"));
    CHECK_THAT(refusal(netlist_of(replaced(good, x2 + " nrd=0 nrs=0", x2 + " nrd=0 nrs=1e-6")),
                       fsig::AccessPolicy::rc, nullptr),
               ContainsSubstring("a_47_47.t1") && ContainsSubstring("nrs 1e-06"));

    // Refuse a terminal that no extracted resistor touches
    CHECK_THAT(refusal(netlist_of(replaced(good, "R59 a_129_47.t0 a_129_47.t1 38.7697", "R59 a_129_47.t0 B.t1 38.7697")),
                       fsig::AccessPolicy::rc, nullptr),
               ContainsSubstring("a_129_47.t1 of X2 has no extracted network"));
}

TEST_CASE("access: garbled device lines and records fail", "[access]") {
    fsig::DiffusionNets contacts = contacts_of(xnor_ext);
    const std::string good = plain_xnor();
    const std::string x2 = "X2 a_129_47 B a_47_47 VNB sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.86 as=0.169 "
                           "ps=1.82 w=0.65 l=0.15 nrd=0";

    // Refuse an unreadable value, a value given twice, a foreign model and a net Magic did not record
    CHECK_THAT(refusal(netlist_of(replaced(good, x2, replaced(x2, "nrd=0", "nrd=zero"))), fsig::AccessPolicy::plain,
                       &contacts),
               ContainsSubstring("inline.spice:5") && ContainsSubstring("nrd"));
    CHECK_THAT(refusal(netlist_of(replaced(good, x2, x2 + " nrd=0")), fsig::AccessPolicy::plain, &contacts),
               ContainsSubstring("gives nrd 2 times"));
    CHECK_THAT(refusal(netlist_of(replaced(good, "sky130_fd_pr__nfet_01v8 ad=0.06825", "nokit_nfet ad=0.06825")),
                       fsig::AccessPolicy::plain, &contacts),
               ContainsSubstring("not a sky130 transistor"));
    CHECK_THAT(refusal(netlist_of(replaced(good, x2, replaced(x2, "a_129_47", "a_999_47"))),
                       fsig::AccessPolicy::plain, &contacts),
               ContainsSubstring("a_999_47, which is no diffusion net"));

    // Refuse a node record with a field missing, an unreadable area, another technology or other classes
    std::string node = "node \"a_129_47#\" 371 0 129 47 ndif 0 0 0 0 0 0 0 0 5460 344";
    CHECK_THROWS_WITH(contacts_of(replaced(xnor_ext, node, "node \"a_129_47#\" 371 0 129 47 ndif 0 0 0 0")),
                      ContainsSubstring("fields"));
    CHECK_THROWS_WITH(contacts_of(replaced(xnor_ext, node, replaced(node, "5460", "54x0"))),
                      ContainsSubstring("54x0"));
    CHECK_THROWS_WITH(contacts_of(replaced(xnor_ext, "tech sky130A", "tech nokit")), ContainsSubstring("technology"));
    CHECK_THROWS_WITH(contacts_of(replaced(xnor_ext, "resistclasses 4400000", "resistclasses 4400001")),
                      ContainsSubstring("resist classes"));
    CHECK_THROWS_WITH(fsig::read_ext_contacts("/nonexistent/none.ext"), ContainsSubstring("cannot open"));
    CHECK_THROWS_WITH(contacts_of(""), ContainsSubstring("no tech"));
}
