// Output path tests
#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "common/output_path.h"
#include "common/text_file.h"

namespace fs = std::filesystem;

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
