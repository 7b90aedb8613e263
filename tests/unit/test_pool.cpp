// Job pool tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "run/pool.h"

namespace fs = std::filesystem;

namespace {

// An RC step needs no device models, so the deck runs in a fraction of a second
std::string rc_deck(const std::string& target) {
    return "* pool test\n"
           "v1 in 0 pwl(0 0 1n 0 1.001n 1)\n"
           "r1 in out 1k\n"
           "c1 out 0 1p\n"
           ".control\n"
           "set num_threads=1\n"
           "tran 10p 10n\n"
           "meas tran t50 when v(out)=" + target + " rise=1\n"
           "echo fsig 0 t50 $&t50\n"
           "quit\n"
           ".endc\n"
           ".end\n";
}

fs::path fresh_folder(const std::string& name) {
    const fs::path folder = fs::path(FSIG_BINARY_DIR) / "test-output" / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

std::size_t cache_entries(const fs::path& folder) {
    std::size_t count = 0;
    if (!fs::exists(folder)) return 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file()) ++count;
    return count;
}

}  // namespace

TEST_CASE("pool: a deck runs, is cached and is read back", "[pool][sim]") {
    std::cout << "pool: RC deck on two workers" << std::endl;
    const fs::path folder = fresh_folder("pool-pass");
    const fsig::DeckPool pool(folder / "run", folder / "cache", 2);
    const fsig::DeckJob job{"rc", rc_deck("0.5"), {{"0", "t50"}}};

    // The 50% point of a 1 ns RC step lies at 1 ns plus RC ln 2
    const auto first = pool.run({job});
    CHECK(first.at(0).at({"0", "t50"}) == Catch::Approx(1.0e-9 + 0.693e-9).epsilon(0.01));
    CHECK(cache_entries(folder / "cache") == 1);

    const auto second = pool.run({job});
    CHECK(second.at(0).at({"0", "t50"}) == first.at(0).at({"0", "t50"}));
}

TEST_CASE("pool: a failed deck fails and is never cached", "[pool][sim]") {
    std::cout << "pool: failing deck" << std::endl;
    const fs::path folder = fresh_folder("pool-fail");
    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);

    // The output never reaches 2 V, so the measurement fails
    const fsig::DeckJob job{"never", rc_deck("2"), {{"0", "t50"}}};
    CHECK_THROWS_AS(pool.run({job}), std::runtime_error);
    CHECK(cache_entries(folder / "cache") == 0);
    CHECK(fs::exists(folder / "run" / "failed" / "never.log"));
}

TEST_CASE("pool: the worker count must be a count", "[pool]") {
    std::cout << "pool: FSIG_WORKERS" << std::endl;
    ::setenv("FSIG_WORKERS", "3", 1);
    CHECK(fsig::default_workers() == 3);
    ::setenv("FSIG_WORKERS", "0", 1);
    CHECK_THROWS_AS(fsig::default_workers(), std::runtime_error);
    ::setenv("FSIG_WORKERS", "2x", 1);
    CHECK_THROWS_AS(fsig::default_workers(), std::runtime_error);
    ::unsetenv("FSIG_WORKERS");
    CHECK(fsig::default_workers() == 2);
    CHECK_THROWS_AS(fsig::DeckPool("a", "b", 0), std::runtime_error);
}
