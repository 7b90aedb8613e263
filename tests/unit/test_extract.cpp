// Magic extraction of the xnor2_1 twins
#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <string>

#include "netlist/access.h"
#include "netlist/checks.h"
#include "netlist/netlist.h"
#include "common/text_file.h"

namespace {

namespace fs = std::filesystem;

std::string kit_file(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        FAIL("PDK_ROOT is not set, so the kit cannot be found");
    std::string path = std::string(root) + "/" + relative;
    if (!fs::exists(path))
        FAIL("kit file is missing: " << path);
    return path;
}

void extract_and_check(const std::string& cell, const std::string& gds, const std::string& cdl) {
    std::cout << "extract: running Magic on " << cell << "\n";
    std::string magicrc = kit_file("sky130A/libs.tech/magic/sky130A.magicrc");
    std::string gds_path = kit_file(gds);
    std::string cdl_path = kit_file(cdl);
    if (std::system("command -v magic > /dev/null 2>&1") != 0)
        FAIL("magic is not on PATH");

    // Run in a fresh folder under the build tree
    fs::path folder = fs::path(FSIG_BINARY_DIR) / "extract_test" / cell;
    fs::remove_all(folder);
    fs::create_directories(folder);
    std::string command = "cd '" + folder.string() + "' && FSIG_CELL=" + cell + " FSIG_GDS='" + gds_path +
                          "' FSIG_CDL='" + cdl_path +
                          "' FSIG_OUT_COUPLED=coupled.spice FSIG_OUT_PLAIN=plain.spice"
                          " magic -dnull -noconsole -rcfile '" + magicrc + "' '" + FSIG_SOURCE_DIR +
                          "/flow/extract.tcl' > magic.log 2>&1 < /dev/null";
    int status = std::system(command.c_str());
    INFO("Magic log:\n" << fsig::read_text_file(folder / "magic.log"));
    REQUIRE(status == 0);

    // Check ports, devices and wiring
    std::cout << "extract: checking the " << cell << " netlists\n";
    fsig::Netlist coupled = fsig::read_netlist((folder / "coupled.spice").string());
    fsig::Netlist plain = fsig::read_netlist((folder / "plain.spice").string());
    std::vector<std::string> ports = fsig::read_cdl_ports(cdl_path, cell);
    fsig::check_ports(coupled, cell, ports);
    fsig::check_ports(plain, cell, ports);
    fsig::check_plain(coupled, plain);
    REQUIRE(coupled.count(fsig::ParasiticKind::resistor) > 0);

    // Give each terminal its access resistance once, as the flow does, and check both netlists
    fsig::DiffusionNets contacts = fsig::read_ext_contacts((folder / (cell + ".ext")).string());
    fsig::set_access(coupled, fsig::AccessPolicy::rc, nullptr);
    fsig::set_access(plain, fsig::AccessPolicy::plain, &contacts);
    CHECK(fsig::check_access(coupled, fsig::AccessPolicy::rc, nullptr) == 2 * static_cast<int>(coupled.devices.size()));
    CHECK(fsig::check_access(plain, fsig::AccessPolicy::plain, &contacts) == 2 * static_cast<int>(plain.devices.size()));
    REQUIRE(coupled.count(fsig::ParasiticKind::capacitor) > 0);

    // Every capacitor node lies on a port net or a device net
    std::set<std::string> nets(ports.begin(), ports.end());
    for (const fsig::Device& device : coupled.devices)
        for (const std::string& node : device.nodes)
            nets.insert(fsig::base_net(node));
    for (const fsig::Parasitic& parasitic : coupled.parasitics) {
        INFO(parasitic.name << " on line " << parasitic.line);
        CHECK(nets.count(fsig::base_net(parasitic.first)) == 1);
        CHECK(nets.count(fsig::base_net(parasitic.second)) == 1);
    }
    std::cout << "extract: " << cell << " has " << coupled.count(fsig::ParasiticKind::resistor) << " R, "
              << coupled.count(fsig::ParasiticKind::capacitor) << " C and " << coupled.node_count() << " nodes\n";
}

}  // namespace

TEST_CASE("extract: hd xnor2_1", "[extract]") {
    extract_and_check("sky130_fd_sc_hd__xnor2_1", "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
                      "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl");
}

TEST_CASE("extract: hdll xnor2_1", "[extract]") {
    extract_and_check("sky130_fd_sc_hdll__xnor2_1", "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
                      "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl");
}
