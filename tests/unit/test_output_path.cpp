// Output path tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <iostream>
#include <stdexcept>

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
