// Model subset tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/model_subset.h"
#include "common/text_file.h"
#include "netlist/netlist.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

const fs::path cases = fs::path(FSIG_SOURCE_DIR) / "tests/cases/models";
const fs::path kit_folder = cases / "kit";
const fs::path kit = kit_folder / "sky130.lib.spice";

fs::path fresh_folder(const std::string& name) {
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

std::vector<std::string> files_under(const fs::path& folder) {
    std::vector<std::string> names;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file()) names.push_back(entry.path().lexically_relative(folder).generic_string());
    std::sort(names.begin(), names.end());
    return names;
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

}  // namespace

TEST_CASE("model subset: kept and dropped files of two sections", "[models]") {
    std::cout << "models: subset of tt and tt_mm" << std::endl;
    const fs::path folder = fresh_folder("models-subset");
    const fs::path output = folder / "models";
    const fsig::SubsetSummary summary = fsig::write_model_subset(kit, {"tt", "tt_mm"}, {"demo_nfet"}, output);

    // Write the library and the kept files only, at the kit's relative paths
    CHECK(summary.library == fs::weakly_canonical(output) / "sky130.lib.spice");
    CHECK(files_under(output) == std::vector<std::string>{"continuous/models_fet.spice",
                                                          "continuous/models_global.spice",
                                                          "parameters/fet_tt.spice", "sky130.lib.spice"});
    CHECK(summary.subcircuits == std::vector<std::string>{"demo_nfet"});
    REQUIRE(summary.sections.size() == 2);
    for (const fsig::SubsetSection& section : summary.sections) {
        INFO(section.name);
        CHECK(section.copied == std::vector<std::string>{"parameters/fet_tt.spice", "continuous/models_global.spice"});
        CHECK(section.pruned == std::vector<std::string>{"continuous/models_fet.spice"});
        CHECK(section.dropped == std::vector<std::string>{"continuous/models_hv.spice",
                                                          "continuous/models_diodes.spice", "corners/tt.spice"});
    }
    CHECK(summary.sections[0].name == "tt");
    CHECK(summary.sections[1].name == "tt_mm");

    // Copy the parameter and global files byte for byte
    for (const char* name : {"parameters/fet_tt.spice", "continuous/models_global.spice"})
        CHECK(fsig::read_text_file(output / name) == fsig::read_text_file(kit_folder / name));

    // Keep the top-level lines and the used subcircuit, and no other
    const std::string fet = fsig::read_text_file(output / "continuous/models_fet.spice");
    CHECK(fet == "* Made-up FET models of the fsig models tests\n"
                 ".param demo_fet_global=1\n"
                 "\n"
                 ".subckt demo_nfet d g s b mult=1\n"
                 ".param l=1 w=1\n"
                 "msky130 d g s b demo_nfet__model l={l} w={w}\n"
                 ".model demo_nfet__model nmos level=54 vth0={0.4+demo_nfet_vth0_diff}\n"
                 ".ends demo_nfet\n"
                 "\n"
                 "* Unused p-type device\n"
                 "\n"
                 "* End of the FET models\n");

    // Keep every section line but the dropped includes, after the header and the licence block
    const std::string library = fsig::read_text_file(output / "sky130.lib.spice");
    CHECK_THAT(library, StartsWith("* Subset of " + kit.string() +
                                   " written by fsig models: sections tt tt_mm, devices demo_nfet\n"
                                   "* Made-up model library of the fsig models tests\n"
                                   "* Licence block, kept in every subset\n\n.lib tt\n"));
    CHECK(contains(library, ".lib tt\n.param mc_mm_switch=0\n.param corner_factor=1\n\n"
                            ".include parameters/fet_tt.spice\n.include continuous/models_global.spice\n"
                            ".include continuous/models_fet.spice\n.endl tt\n"));
    CHECK(contains(library, ".LIB tt_mm\n.param mc_mm_switch=1\n.param corner_factor=1\n\n"
                            ".include parameters/fet_tt.spice\n.include \"continuous/models_global.spice\"\n"
                            ".inc continuous/models_fet.spice\n.ENDL tt_mm\n"));
    CHECK_FALSE(contains(library, "corners/tt.spice"));
    CHECK_FALSE(contains(library, "models_diodes"));
    CHECK_FALSE(contains(library, "Typical corner"));
}

TEST_CASE("model subset: names compare in any case, and instanced subcircuits are kept", "[models]") {
    std::cout << "models: case and instanced subcircuits" << std::endl;
    const fs::path output = fresh_folder("models-case") / "models";
    const fsig::SubsetSummary summary = fsig::write_model_subset(kit, {"TT"}, {"DEMO_NFET", "Demo_HV"}, output);

    CHECK(summary.subcircuits == std::vector<std::string>{"demo_hv", "demo_hv_base", "demo_nfet"});
    REQUIRE(summary.sections.size() == 1);
    CHECK(summary.sections[0].pruned ==
          std::vector<std::string>{"continuous/models_fet.spice", "continuous/models_hv.spice"});
    const std::string hv = fsig::read_text_file(output / "continuous/models_hv.spice");
    CHECK(contains(hv, ".subckt demo_hv d g s b mult=1\nxbase d g s b\n+ demo_hv_base w = 2 l=1\n.ends demo_hv\n"));
    CHECK(contains(hv, ".subckt demo_hv_base "));
    CHECK_FALSE(contains(hv, "demo_hv_spare"));
    CHECK_THAT(fsig::read_text_file(output / "sky130.lib.spice"),
               StartsWith("* Subset of " + kit.string() + " written by fsig models: sections tt, devices Demo_HV "
                          "DEMO_NFET\n"));
}

TEST_CASE("model subset: a device missing or defined twice fails, naming it", "[models]") {
    std::cout << "models: missing and twice defined devices" << std::endl;
    const fs::path output = fresh_folder("models-missing") / "models";

    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt", "tt_mm"}, {"demo_nfet", "demo_nfet_hvt"}, output),
                      ContainsSubstring("device demo_nfet_hvt is defined by no subcircuit of section tt in"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt_mm"}, {"demo_diode"}, output),
                      ContainsSubstring("device demo_diode is defined by no subcircuit of section tt_mm"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit_folder / "duplicate.lib.spice", {"tt"}, {"demo_nfet"}, output),
                      ContainsSubstring("device demo_nfet is defined 2 times in section tt"));
    CHECK_FALSE(fs::exists(output));
    CHECK(fs::is_empty(output.parent_path()));
}

TEST_CASE("model subset: a garbled or incomplete library fails and writes nothing", "[models]") {
    std::cout << "models: garbled libraries" << std::endl;
    const fs::path output = fresh_folder("models-garbled") / "models";

    CHECK_THROWS_WITH(fsig::write_model_subset(kit_folder / "garbled.lib.spice", {"ss"}, {"demo_nfet"}, output),
                      ContainsSubstring("section ss begins inside section tt, which has no .endl"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit_folder / "unclosed.lib.spice", {"tt"}, {"demo_nfet"}, output),
                      ContainsSubstring("section tt has no .endl"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit_folder / "missing.lib.spice", {"tt"}, {"demo_nfet"}, output),
                      ContainsSubstring("continuous/models_absent.spice, included at"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt", "ss"}, {"demo_nfet"}, output),
                      ContainsSubstring("has no section ss"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt", "tt"}, {"demo_nfet"}, output),
                      ContainsSubstring("section tt is requested twice"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit_folder / "nokit.lib.spice", {"tt"}, {"demo_nfet"}, output),
                      ContainsSubstring("cannot read the kit library"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {}, output), ContainsSubstring("no device subcircuit"));
    CHECK(fs::is_empty(output.parent_path()));
}

TEST_CASE("model subset: an output on an input or in the kit is refused", "[models]") {
    std::cout << "models: refused outputs" << std::endl;
    const fs::path folder = fresh_folder("models-refused");
    const fs::path netlist = folder / "cell.spice";
    fsig::write_text_file(netlist, "* cell\n");

    // Refuse the kit library, its folder, a folder inside or above it, and an input or the folder holding it
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, kit),
                      ContainsSubstring("lies in the kit's folder"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, kit_folder),
                      ContainsSubstring("lies in the kit's folder"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, kit_folder / "subset"),
                      ContainsSubstring("lies in the kit's folder"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, cases),
                      ContainsSubstring("holds the kit's folder"));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, netlist, {netlist.string()}),
                      ContainsSubstring("is or holds the input " + netlist.string()));
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, folder, {netlist.string()}),
                      ContainsSubstring("is or holds the input"));
    CHECK_FALSE(fs::exists(kit_folder / "subset"));
    CHECK(files_under(folder) == std::vector<std::string>{"cell.spice"});
}

TEST_CASE("model subset: an older subset is replaced and another folder is kept", "[models]") {
    std::cout << "models: replacing a folder" << std::endl;
    const fs::path folder = fresh_folder("models-replace");
    const fs::path output = folder / "models";

    // Replace an older subset, leaving no temporary folder
    fsig::write_model_subset(kit, {"tt"}, {"demo_nfet", "demo_hv"}, output);
    CHECK(fs::exists(output / "continuous/models_hv.spice"));
    fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, output);
    CHECK_FALSE(fs::exists(output / "continuous/models_hv.spice"));
    CHECK(fs::exists(output / "continuous/models_fet.spice"));
    std::vector<std::string> entries;
    for (const auto& entry : fs::directory_iterator(folder))
        entries.push_back(entry.path().filename().string());
    CHECK(entries == std::vector<std::string>{"models"});

    // Keep a folder that holds no subset, and a file
    const fs::path other = folder / "other";
    fs::create_directories(other);
    fsig::write_text_file(other / "sky130.lib.spice", "* not a subset\n");
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, other),
                      ContainsSubstring("holds no subset written by fsig models"));
    CHECK(files_under(other) == std::vector<std::string>{"sky130.lib.spice"});
    fsig::write_text_file(folder / "plain", "text\n");
    CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet"}, folder / "plain"),
                      ContainsSubstring("exists and is not a folder"));

    // Leave the older subset whole when a new one fails
    const std::string before = fsig::read_text_file(output / "sky130.lib.spice");
    CHECK_THROWS(fsig::write_model_subset(kit, {"tt"}, {"demo_nfet_hvt"}, output));
    CHECK(fsig::read_text_file(output / "sky130.lib.spice") == before);
}

TEST_CASE("model subset: used devices are the X instances no netlist defines", "[models]") {
    std::cout << "models: used devices" << std::endl;
    const fsig::Netlist top = fsig::read_netlist((cases / "cell_top.spice").string());
    const fsig::Netlist inner = fsig::read_netlist((cases / "cell_inner.spice").string());
    CHECK(fsig::used_subcircuits({top, inner}) == std::vector<std::string>{"demo_nfet", "demo_pfet", "demo_hv"});
    CHECK(fsig::used_subcircuits({inner, top}) == std::vector<std::string>{"DEMO_NFET", "demo_hv", "demo_pfet"});
    CHECK(fsig::used_subcircuits({top}) ==
          std::vector<std::string>{"demo_nfet", "demo_pfet", "demo_inner"});

    const fsig::Netlist mosfet = fsig::read_netlist((cases / "cell_mosfet.spice").string());
    CHECK_THROWS_WITH(fsig::used_subcircuits({top, mosfet}), ContainsSubstring("M0 is an M card of model"));
    CHECK_THROWS_WITH(fsig::used_subcircuits({}), ContainsSubstring("no device subcircuit"));
}

TEST_CASE("model subset: a card naming a model that the subset would not hold is refused", "[models]") {
    std::cout << "models: model cards" << std::endl;
    const std::string reason = ", which the subset would not hold, because fsig models keeps device subcircuits only";
    const std::vector<std::pair<std::string, std::string>> refused{
        {"cell_diode.spice", ":4: D0 names model demo_diode"},
        {"cell_resistor.spice", ":4: R0 names model demo_res_po"},
        {"cell_resistor_value.spice", ":4: R0 names model demo_res_po"},
        {"cell_capacitor.spice", ":4: C0 names model demo_cap_mim"},
        {"cell_bipolar.spice", ":4: Q0 names model demo_pnp"},
        {"cell_jfet.spice", ":4: J0 names model demo_jfet"},
        {"cell_mosfet.spice", ":3: M0 names model demo_nfet__model"},
    };
    for (const auto& [name, message] : refused) {
        INFO(name);
        const fs::path path = cases / name;
        CHECK_THROWS_WITH(fsig::check_model_cards(path), path.string() + message + reason);
    }

    // Refuse a garbled card, a stray continuation and a missing file
    CHECK_THROWS_WITH(fsig::check_model_cards(cases / "cell_no_model.spice"),
                      ContainsSubstring("cell_no_model.spice:4: D0 is a D card that names no model"));
    CHECK_THROWS_WITH(fsig::check_model_cards(cases / "cell_stray.spice"),
                      ContainsSubstring("cell_stray.spice:5: continuation line follows no card"));
    CHECK_THROWS_WITH(fsig::check_model_cards(cases / "nokit.spice"), ContainsSubstring("cannot read netlist"));
}

TEST_CASE("model subset: plain R and C cards, X calls and the extracted netlists are accepted", "[models]") {
    std::cout << "models: accepted model cards" << std::endl;
    for (const fs::path& path :
         {cases / "cell_plain_rc.spice", cases / "cell_top.spice", cases / "cell_inner.spice",
          fs::path(FSIG_SOURCE_DIR) / "tests/cases/netlist/sky130_fd_sc_hd__xnor2_1.coupled.spice",
          fs::path(FSIG_SOURCE_DIR) / "tests/cases/netlist/sky130_fd_sc_hd__xnor2_1.plain.spice",
          fs::path(FSIG_SOURCE_DIR) / "tests/cases/netlist/sky130_fd_sc_hdll__xnor2_1.coupled.spice"}) {
        INFO(path.string());
        CHECK_NOTHROW(fsig::check_model_cards(path));
    }
}

TEST_CASE("model subset: an X call of a subcircuit that no section defines names its card", "[models]") {
    std::cout << "models: unknown subcircuit" << std::endl;
    const fs::path output = fresh_folder("models-unknown") / "models";
    const fsig::Netlist inner = fsig::read_netlist((cases / "cell_inner.spice").string());
    const fsig::Netlist unknown = fsig::read_netlist((cases / "cell_unknown.spice").string());
    const std::string message = (cases / "cell_unknown.spice").string() +
                                ":4: X1 calls demo_nfet_hvt, which no subcircuit of section tt in " + kit.string() +
                                " defines, so the subset would not hold it";

    // Name the card whichever netlist comes first
    for (const std::vector<fsig::Netlist>& netlists : {std::vector<fsig::Netlist>{inner, unknown},
                                                       std::vector<fsig::Netlist>{unknown, inner}}) {
        const std::vector<std::string> devices = fsig::used_subcircuits(netlists);
        CHECK_THROWS_WITH(fsig::write_model_subset(kit, {"tt"}, devices, output, {}, netlists), message);
    }
    CHECK_FALSE(fs::exists(output));
}
