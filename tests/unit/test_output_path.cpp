// Output path tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "char/montecarlo.h"
#include "common/output_path.h"
#include "common/text_file.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("output path: an input, a link to one or a missing input is refused", "[output]") {
    std::cout << "output: paths" << std::endl;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "output-path";
    fs::remove_all(folder);
    fs::create_directories(folder);
    const fs::path input = folder / "input.lib";
    const fs::path other = folder / "other.lib";
    fsig::write_text_file(input, "input\n");
    fsig::write_text_file(other, "other\n");
    fs::create_symlink(input, folder / "symbolic.lib");
    fs::create_hard_link(input, folder / "hard.lib");

    // A new output and an existing file that is no input pass
    CHECK_NOTHROW(fsig::check_output_path((folder / "new.lib").string(), {input.string()}));
    CHECK_NOTHROW(fsig::check_output_path(other.string(), {input.string()}));

    // The input itself and both kinds of link fail, in either place of the input list
    for (const char* name : {"input.lib", "symbolic.lib", "hard.lib"}) {
        const std::string output = (folder / name).string();
        CHECK_THROWS_AS(fsig::check_output_path(output, {input.string(), other.string()}), std::runtime_error);
        CHECK_THROWS_AS(fsig::check_output_path(output, {other.string(), input.string()}), std::runtime_error);
    }

    // An input that cannot be read fails rather than passing unchecked
    CHECK_THROWS_AS(fsig::check_output_path(other.string(), {(folder / "absent.lib").string()}), std::runtime_error);
}

TEST_CASE("output path: a directory is refused and left as it was", "[output]") {
    std::cout << "output: directories" << std::endl;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "output-directory";
    fs::remove_all(folder);
    fs::create_directories(folder / "taken");
    const fs::path input = folder / "input.spice";
    fsig::write_text_file(input, "input\n");
    fs::create_directory_symlink(folder / "taken", folder / "linked");

    // Refuse a directory, a link to one and a path ending in a slash, naming the path
    for (const fs::path& output : {folder / "taken", folder / "linked", folder / "absent/"}) {
        INFO(output.string());
        CHECK_THROWS_WITH(fsig::check_output_path(output.string(), {input.string()}),
                          ContainsSubstring(output.string() + " names a directory; give a file path"));
    }
    CHECK(fs::is_empty(folder / "taken"));
    CHECK_FALSE(fs::exists(folder / "absent"));

    // Accept a file path inside the directory
    CHECK_NOTHROW(fsig::check_output_path((folder / "taken" / "out.spice").string(), {input.string()}));
}

TEST_CASE("output path: two paths are one file by device and inode", "[output]") {
    std::cout << "output: same file" << std::endl;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "same-file";
    fs::remove_all(folder);
    fs::create_directories(folder);
    const fs::path original = folder / "original.spice";
    const fs::path copy = folder / "copy.spice";
    fsig::write_text_file(original, "netlist\n");
    fsig::write_text_file(copy, "netlist\n");
    fs::create_hard_link(original, folder / "hard.spice");
    fs::create_symlink(original, folder / "symbolic.spice");

    // Match the file itself, a hard link and a symbolic link in either order, and never an equal copy
    for (const char* name : {"original.spice", "hard.spice", "symbolic.spice"}) {
        INFO(name);
        CHECK(fsig::same_file(original.string(), (folder / name).string()));
        CHECK(fsig::same_file((folder / name).string(), original.string()));
    }
    CHECK_FALSE(fsig::same_file(original.string(), copy.string()));
    CHECK_FALSE(fsig::same_file(copy.string(), original.string()));

    // Fail on a path that cannot be examined
    CHECK_THROWS_WITH(fsig::same_file(original.string(), (folder / "absent.spice").string()),
                      ContainsSubstring("absent.spice"));
}

TEST_CASE("output path: a replaced file is written whole or not at all", "[output]") {
    std::cout << "output: replace" << std::endl;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "replace";
    fs::remove_all(folder);
    fs::create_directories(folder);

    // Replace an existing file and leave no temporary behind
    const fs::path target = folder / "out.txt";
    fsig::write_text_file(target, "old\n");
    fsig::replace_text_file(target, "new\n");
    CHECK(fsig::read_text_file(target) == "new\n");

    // Fail in a folder that does not exist, leaving nothing
    const fs::path absent = folder / "absent" / "out.txt";
    CHECK_THROWS(fsig::replace_text_file(absent, "text\n"));
    CHECK_FALSE(fs::exists(absent));

    // Fail on a target that is a folder, leaving the folder and no temporary
    fs::create_directories(folder / "taken" / "inside");
    CHECK_THROWS(fsig::replace_text_file(folder / "taken", "text\n"));
    CHECK(fs::is_directory(folder / "taken"));
    std::size_t files = 0;
    for (const auto& entry : fs::directory_iterator(folder)) {
        INFO(entry.path().string());
        CHECK(entry.path().filename().string().find(".tmp") == std::string::npos);
        ++files;
    }
    CHECK(files == 2);
}

TEST_CASE("output path: two outputs of one command must differ", "[output]") {
    std::cout << "output: outputs differ" << std::endl;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "outputs-differ";
    fs::remove_all(folder);
    fs::create_directories(folder / "sub");
    fsig::write_text_file(folder / "old.lib", "old\n");
    fs::create_hard_link(folder / "old.lib", folder / "hard.lib");
    fs::create_symlink(folder / "old.lib", folder / "symbolic.lib");
    fs::create_directory_symlink(folder / "sub", folder / "linked");
    const std::string path = folder.string();

    // Refuse one file under two names in both orders, whether it exists or not
    const std::vector<std::pair<std::string, std::string>> same{
        {path + "/new.lib", path + "/new.lib"}, {path + "/new.lib", path + "/./sub/../new.lib"},
        {path + "/old.lib", path + "/hard.lib"}, {path + "/old.lib", path + "/symbolic.lib"},
        {path + "/sub/new.csv", path + "/linked/new.csv"}};
    for (const auto& [first, second] : same) {
        INFO(first << " and " << second);
        CHECK_THROWS_WITH(fsig::check_outputs_differ({first, second}), ContainsSubstring("are one file"));
        CHECK_THROWS_WITH(fsig::check_outputs_differ({second, first}), ContainsSubstring("are one file"));
        CHECK_THROWS_WITH(fsig::check_outputs_differ({path + "/third.lib", first, second}),
                          ContainsSubstring("are one file"));
    }

    // Accept different files, and an equal copy
    fsig::write_text_file(folder / "copy.lib", "old\n");
    CHECK_NOTHROW(fsig::check_outputs_differ({path + "/old.lib", path + "/copy.lib"}));
    CHECK_NOTHROW(fsig::check_outputs_differ({path + "/new.lib", path + "/new.csv"}));
    CHECK_NOTHROW(fsig::check_outputs_differ({path + "/new.lib"}));
    CHECK_THROWS(fsig::check_outputs_differ({path + "/new.lib", ""}));
}

TEST_CASE("output path: an output that cannot be written is refused before any work", "[output]") {
    std::cout << "output: writable" << std::endl;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "output-writable";
    fs::remove_all(folder);
    fs::create_directories(folder / "taken");
    fsig::write_text_file(folder / "file.lib", "file\n");

    // Accept a new file and an existing one in a folder that takes files, and leave no probe behind
    CHECK_NOTHROW(fsig::check_output_writable((folder / "new.lib").string()));
    CHECK_NOTHROW(fsig::check_output_writable((folder / "file.lib").string()));
    std::size_t entries = 0;
    for (const auto& entry : fs::directory_iterator(folder)) {
        INFO(entry.path().string());
        ++entries;
    }
    CHECK(entries == 2);

    // Refuse a missing folder, a folder, a path below a file and a folder that takes no file
    CHECK_THROWS_WITH(fsig::check_output_writable((folder / "absent" / "out.lib").string()),
                      ContainsSubstring("absent of the output " + (folder / "absent" / "out.lib").string() +
                                        " does not exist"));
    CHECK_THROWS_WITH(fsig::check_output_writable((folder / "taken").string()), ContainsSubstring("names a directory"));
    CHECK_THROWS_WITH(fsig::check_output_writable((folder / "taken").string() + "/"),
                      ContainsSubstring("names a directory"));
    CHECK_THROWS(fsig::check_output_writable((folder / "file.lib" / "out.lib").string()));
    CHECK_THROWS_WITH(fsig::check_output_writable("/proc/fsig-out.lib"), ContainsSubstring("cannot be written in /proc"));
    CHECK_THROWS(fsig::check_output_writable(""));
    CHECK(fsig::creation_failure((folder / "file.lib").string()) == "it is not a folder");
    CHECK(fsig::creation_failure(folder.string()).empty());
}

TEST_CASE("output path: placement of one path against another", "[output]") {
    std::cout << "output: placement" << std::endl;
    using fsig::Placement;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "placement";
    fs::remove_all(folder);
    fs::create_directories(folder / "inputs" / "deep");
    fsig::write_text_file(folder / "inputs" / "deep" / "netlist.spice", "netlist\n");
    fs::create_directory_symlink(folder / "inputs", folder / "linked");
    const std::string path = folder.string();

    // Swap each pair to check both directions
    CHECK(fsig::placement_of(path + "/inputs", path + "/inputs/deep/netlist.spice") == Placement::holds);
    CHECK(fsig::placement_of(path + "/inputs/deep/netlist.spice", path + "/inputs") == Placement::inside);
    CHECK(fsig::placement_of(path + "/linked", path + "/inputs/deep/netlist.spice") == Placement::holds);
    CHECK(fsig::placement_of(path + "/inputs/deep/netlist.spice", path + "/linked") == Placement::inside);
    CHECK(fsig::placement_of(path + "/linked/deep", path + "/inputs/deep") == Placement::same);
    CHECK(fsig::placement_of(path + "/absent/decks", path + "/absent") == Placement::inside);
    CHECK(fsig::placement_of(path + "/absent", path + "/absent/decks") == Placement::holds);
    CHECK(fsig::placement_of(path + "/linked/new", path + "/inputs/new/more") == Placement::holds);

    // A shared prefix of the name is no folder
    CHECK(fsig::placement_of(path + "/input", path + "/inputs/deep/netlist.spice") == Placement::apart);
    CHECK(fsig::placement_of(path + "/inputs/deep/netlist.spice", path + "/input") == Placement::apart);
    CHECK(fsig::placement_of(path + "/decks", path + "/inputs") == Placement::apart);
}

TEST_CASE("output path: fsig mc clears only a deck folder it made, and only its own files", "[output]") {
    std::cout << "output: deck folder" << std::endl;
    using Catch::Matchers::ContainsSubstring;
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / "deck-folder";
    fs::remove_all(folder);
    fs::create_directories(folder / "unmarked");
    fsig::write_text_file(folder / "unmarked" / "sample-0.sp", "deck\n");
    fsig::write_text_file(folder / "outside.sp", "outside\n");

    // Make a new folder, then clear it of the marker and sample decks, keeping other names and link targets
    const fs::path decks = folder / "made" / "decks";
    fsig::check_deck_folder(decks.string(), {});
    fsig::prepare_deck_folder(decks.string());
    CHECK(fs::is_regular_file(decks / fsig::deck_folder_marker));
    for (const char* name : {"sample-1.sp", "sample-.sp", "sample-1.spice", "sample-x.sp", "notes.txt"})
        fsig::write_text_file(decks / name, "kept\n");
    fs::create_symlink(folder / "outside.sp", decks / "sample-2.sp");
    fsig::check_deck_folder(decks.string(), {{"the netlist", (folder / "outside.sp").string()}});
    fsig::prepare_deck_folder(decks.string());
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(decks)) names.push_back(entry.path().filename().string());
    std::sort(names.begin(), names.end());
    CHECK(names == std::vector<std::string>{fsig::deck_folder_marker, "notes.txt", "sample-.sp", "sample-1.spice",
                                            "sample-x.sp"});
    CHECK(fsig::read_text_file(folder / "outside.sp") == "outside\n");

    // Refuse a sample name that is a folder, leaving it
    fs::create_directories(decks / "sample-3.sp");
    CHECK_THROWS_WITH(fsig::prepare_deck_folder(decks.string()), ContainsSubstring("is a folder"));
    CHECK(fs::is_directory(decks / "sample-3.sp"));

    // Refuse an unmarked folder, a dangling link and a file, and change none
    CHECK_THROWS_WITH(fsig::check_deck_folder((folder / "unmarked").string(), {}),
                      ContainsSubstring("was not made by fsig mc"));
    CHECK_THROWS_WITH(fsig::prepare_deck_folder((folder / "unmarked").string()),
                      ContainsSubstring("was not made by fsig mc"));
    CHECK(fsig::read_text_file(folder / "unmarked" / "sample-0.sp") == "deck\n");
    fs::create_symlink(folder / "absent", folder / "dangling");
    CHECK_THROWS_WITH(fsig::check_deck_folder((folder / "dangling").string(), {}),
                      ContainsSubstring("exists and is not a folder"));
    CHECK_THROWS_WITH(fsig::check_deck_folder((folder / "outside.sp").string(), {}),
                      ContainsSubstring("exists and is not a folder"));
    CHECK_THROWS_WITH(fsig::check_deck_folder("", {}), ContainsSubstring("empty path"));

    // Name the role of the path that the folder is, holds or lies inside
    CHECK_THROWS_WITH(fsig::check_deck_folder(folder.string(), {{"the netlist", (folder / "outside.sp").string()}}),
                      ContainsSubstring("holds the netlist"));
    CHECK_THROWS_WITH(fsig::check_deck_folder((folder / "run" / "decks").string(),
                                              {{"the output", ""}, {"the run root", (folder / "run").string()}}),
                      ContainsSubstring("lies inside the run root"));
    CHECK_THROWS_WITH(fsig::check_deck_folder(decks.string(), {{"the cache", decks.string()}}),
                      ContainsSubstring("is the cache"));
}
