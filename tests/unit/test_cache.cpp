// Deck cache tests
#include <catch2/catch_test_macros.hpp>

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
