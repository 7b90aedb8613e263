// Deck cache tests
#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "char/cellchar.h"
#include "char/deck.h"
#include "run/cache.h"
#include "common/text_file.h"

namespace fs = std::filesystem;

namespace {

fs::path fresh_folder(const std::string& name) {
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

}  // namespace

TEST_CASE("cache: SHA-256 of a known text", "[cache]") {
    std::cout << "cache: known digest" << std::endl;
    CHECK(fsig::sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST_CASE("cache: the key changes when the netlist changes under the same path", "[cache]") {
    std::cout << "cache: key changes with the netlist" << std::endl;
    const fs::path folder = fresh_folder("cache-key");
    const fs::path netlist = folder / "cell.spice";
    fsig::CharSetup setup;
    setup.interface.name = "cell";

    fsig::DeckSpec spec;
    spec.title = "test";
    spec.cell = "cell";
    spec.models = (folder / "models/sky130.lib.spice").string();
    spec.model_fingerprint = "made-up fingerprint";
    spec.inputs = {"A"};
    spec.output = "Y";
    spec.supplies = {{"VGND", 0.0}, {"VPWR", 1.8}};
    spec.drive_ohms = 10e3;
    spec.states = {{{"A", "Y", "negative_unate", {}}, {{0.01, 0.0005}}}};
    const std::string deck = "* {{TITLE}}\n{{DUT}}\n{{PORTS}} {{CELL}} {{SUPPLIES}} {{INPUTS}} {{OUTPUT}}\n"
                             "{{MODELS}} {{SECTION}} {{TEMP}} {{NGSPICE_VERSION}} {{MODEL_FINGERPRINT}}\n{{BODY}}";
    const std::string state = "{{STATE}} {{INPUT}} {{SLEWS}}\n";

    // Render from the file, change it in place, render again
    auto render = [&](const std::string& capacitance) {
        fsig::write_text_file(netlist, "* cell coupled, written by the cache test\n"
                                       ".subckt cell A VGND VPWR Y\nC1 A VGND " + capacitance + "\n.ends\n");
        fsig::load_netlist(setup, netlist.string());
        spec.ports = setup.ports;
        spec.netlist_text = setup.netlist_text;
        return fsig::DeckCache::key_of(fsig::render_deck(spec, deck, state, "a").text);
    };
    const std::string first = render("1f");
    const std::string second = render("1.1f");
    CHECK(first != second);
    CHECK(render("1f") == first);

    // The model fingerprint is part of the key too
    spec.model_fingerprint = "other";
    CHECK(render("1f") != first);
}

TEST_CASE("cache: a deck and its key are the same wherever the tree lies", "[cache]") {
    std::cout << "cache: deck text and key of two tree locations" << std::endl;
    const fs::path root = fresh_folder("cache-tree");
    const std::string source = FSIG_SOURCE_DIR;

    // Lay out the same netlist and models in two trees, one deeper than the other
    auto render = [&](const fs::path& tree, const std::string& model_text) {
        fs::create_directories(tree / "models/continuous");
        fsig::write_text_file(tree / "models/sky130.lib.spice", ".lib tt\n.include continuous/fet.spice\n.endl tt\n");
        fsig::write_text_file(tree / "models/continuous/fet.spice", model_text);
        fsig::write_text_file(tree / "cell.spice", "* cell coupled, written by the cache test\n"
                                                   ".subckt cell A VGND VPWR Y\nC1 A Y 1f\n.ends\n");
        fsig::CharSetup setup;
        setup.interface.name = "cell";
        fsig::load_netlist(setup, (tree / "cell.spice").string());

        fsig::DeckSpec spec;
        spec.title = "cell at tt_025C_1v80 in the coupled policy";
        spec.cell = "cell";
        spec.ports = setup.ports;
        spec.netlist_text = setup.netlist_text;
        spec.models = fs::absolute(tree / "models/sky130.lib.spice").string();
        spec.model_fingerprint = fsig::folder_fingerprint(tree / "models");
        spec.section = "tt";
        spec.ngspice_version = "ngspice-45 with ngbehavior=hsa";
        spec.inputs = {"A"};
        spec.output = "Y";
        spec.supplies = {{"VGND", 0.0}, {"VPWR", 1.8}};
        spec.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8};
        spec.drive_ohms = 10e3;
        spec.states = {{{"A", "Y", "negative_unate", {}}, {{0.01, 0.0005}, {0.1, 0.002}}}};
        return fsig::render_deck(spec, fsig::read_text_file(source + "/decks/comb.sp"),
                                 fsig::read_text_file(source + "/decks/comb_state.sp"), "cell").text;
    };
    const std::string near = render(root / "a", "* fet models\n");
    const std::string far = render(root / "b/copy/of/the/tree", "* fet models\n");

    // Name the models through the run folder's link, never by the place of the tree
    CHECK(near == far);
    CHECK(fsig::DeckCache::key_of(near) == fsig::DeckCache::key_of(far));
    CHECK(near.find(".lib \"models/sky130.lib.spice\" tt\n") != std::string::npos);
    CHECK(near.find(root.string()) == std::string::npos);

    // Change the key with any model file, through the fingerprint
    const std::string changed = render(root / "b/copy/of/the/tree", "* fet models, changed\n");
    CHECK(fsig::DeckCache::key_of(changed) != fsig::DeckCache::key_of(near));
}

TEST_CASE("cache: the model link of a run folder follows the model folder", "[cache]") {
    std::cout << "cache: model link" << std::endl;
    const fs::path root = fresh_folder("cache-link");
    for (const char* tree : {"a", "b"}) {
        fs::create_directories(root / tree / "models/continuous");
        fsig::write_text_file(root / tree / "models/sky130.lib.spice",
                              ".lib tt\n.include continuous/value.spice\n.endl tt\n");
        fsig::write_text_file(root / tree / "models/continuous/value.spice",
                              std::string(".param value=") + (tree[0] == 'a' ? "1" : "2") + "\n");
    }

    // Link the first tree, then point the link at the second
    const fs::path run = root / "run/w0";
    fsig::place_model_link(run, root / "a/models");
    CHECK(fs::read_symlink(run / fsig::model_link) == fs::absolute(root / "a/models"));
    fsig::place_model_link(run, root / "b/models");
    CHECK(fs::read_symlink(run / fsig::model_link) == fs::absolute(root / "b/models"));
    std::size_t entries = 0;
    for (const auto& entry : fs::directory_iterator(run)) entries += entry.path().filename() != "deck.log";
    CHECK(entries == 1);

    // Let ngspice load the models and their includes through the link, from the run folder
    fsig::write_text_file(run / "deck.sp", "* link test\n.lib \"models/sky130.lib.spice\" tt\nr1 a 0 {value*1k}\n"
                                           "v1 a 0 1\n.control\nop\nlet current = -v1#branch\n"
                                           "echo fsig current $&current\nquit\n.endc\n.end\n");
    const std::string command = "cd '" + run.string() + "' && ngspice -n -b deck.sp > deck.log 2>&1";
    REQUIRE(std::system(command.c_str()) == 0);
    CHECK(fsig::read_text_file(run / "deck.log").find("fsig current 0.0005\n") != std::string::npos);

    // Refuse a missing model folder, and a folder that stands where the link goes
    CHECK_THROWS_AS(fsig::place_model_link(run, root / "nokit/models"), std::runtime_error);
    const fs::path other = root / "run/w1";
    fs::create_directories(other / fsig::model_link);
    CHECK_THROWS_AS(fsig::place_model_link(other, root / "a/models"), std::runtime_error);
    CHECK(fs::is_directory(fs::symlink_status(other / fsig::model_link)));
}

TEST_CASE("cache: entries round trip and a torn entry is never read", "[cache]") {
    std::cout << "cache: torn entry" << std::endl;
    const fs::path folder = fresh_folder("cache");
    const fsig::DeckCache cache(folder);
    const std::string key = fsig::DeckCache::key_of("deck text");
    CHECK_FALSE(cache.get(key).has_value());

    cache.put(key, "fsig 0 delay1 1e-11\n");
    REQUIRE(cache.get(key).has_value());
    CHECK(*cache.get(key) == "fsig 0 delay1 1e-11\n");

    // Cut the closing line off
    {
        std::ofstream torn(cache.path_of(key), std::ios::trunc);
        torn << "fsig-cache 1\nfsig 0 delay1 1e-11\n";
    }
    CHECK_FALSE(cache.get(key).has_value());

    // Leave no temporary name behind
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        CHECK(entry.path().string().find(".tmp") == std::string::npos);
}

TEST_CASE("cache: a write that fails leaves neither an entry nor a temporary", "[cache]") {
    std::cout << "cache: failed write" << std::endl;
    const fs::path folder = fresh_folder("cache-failed-write");
    const fsig::DeckCache cache(folder);
    const std::string key = fsig::DeckCache::key_of("deck text");

    // Stand a folder where the entry goes, so that the rename fails
    fs::create_directories(cache.path_of(key));
    CHECK_THROWS(cache.put(key, "fsig 0 delay1 1e-11\n"));
    CHECK_FALSE(cache.get(key).has_value());
    std::size_t files = 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file()) ++files;
    CHECK(files == 0);
}
