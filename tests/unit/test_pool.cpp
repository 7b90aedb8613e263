// Job pool tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/file.h>
#include <fcntl.h>
#include <signal.h>
#include <unistd.h>

#include <cerrno>
#include <cstdlib>
#include <filesystem>
#include <future>
#include <iostream>
#include <stdexcept>
#include <thread>

#include "char/measure.h"
#include "common/text_file.h"
#include "run/interrupt.h"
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

const std::set<fsig::MeasureKey> t50_key{{"0", "t50"}};

fsig::DeckJob rc_job(const std::string& name, const std::string& target) {
    return {name, rc_deck(target), [](const std::string& lines) { fsig::parse_measurements(lines, t50_key); }};
}

double t50_of(const std::string& lines) { return fsig::parse_measurements(lines, t50_key).at({"0", "t50"}); }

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

// A start-up file that shunts every node, which moves the RC step's 50% point by about 5%
void plant_spiceinit(const fs::path& folder) {
    fs::create_directories(folder);
    fsig::write_text_file(folder / ".spiceinit", "option rshunt=10k\n");
}

}  // namespace

TEST_CASE("pool: a deck runs, is cached and is read back", "[pool][sim]") {
    std::cout << "pool: RC deck on two workers" << std::endl;
    const fs::path folder = fresh_folder("pool-pass");
    const fsig::DeckPool pool(folder / "run", folder / "cache", 2);
    const auto job = rc_job("rc", "0.5");

    // The 50% point of a 1 ns RC step lies at 1 ns plus RC ln 2
    const auto first = pool.run({job});
    CHECK(t50_of(first.at(0)) == Catch::Approx(1.0e-9 + 0.693e-9).epsilon(0.01));
    CHECK(cache_entries(folder / "cache") == 1);

    const auto second = pool.run({job});
    CHECK(second.at(0) == first.at(0));
}

TEST_CASE("pool: a planted cache entry is served without running ngspice", "[pool]") {
    std::cout << "pool: cache hit" << std::endl;
    const fs::path folder = fresh_folder("pool-hit");
    const auto job = rc_job("planted", "0.5");

    // Plant a value that no simulation of this deck gives
    const fsig::DeckCache cache(folder / "cache");
    cache.put(fsig::DeckCache::key_of(job.text), "fsig 0 t50 4.25e-07\n");

    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);
    const auto lines = pool.run({job});
    CHECK(t50_of(lines.at(0)) == 4.25e-07);
    CHECK_FALSE(fs::exists(folder / "run" / "w0" / "deck.sp"));
}

TEST_CASE("pool: a failed deck fails and is never cached", "[pool][sim]") {
    std::cout << "pool: failing deck" << std::endl;
    const fs::path folder = fresh_folder("pool-fail");
    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);

    // The output never reaches 2 V, so the measurement fails
    CHECK_THROWS_AS(pool.run({rc_job("never", "2")}), std::runtime_error);
    CHECK(cache_entries(folder / "cache") == 0);
    CHECK(fs::exists(folder / "run" / "failed" / "never.log"));
}

TEST_CASE("pool: lines that the job's check refuses fail and are never cached", "[pool][sim]") {
    std::cout << "pool: refused lines" << std::endl;
    const fs::path folder = fresh_folder("pool-refused");
    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);
    fsig::DeckJob job = rc_job("refused", "0.5");
    job.check = [](const std::string& lines) {
        fsig::parse_measurements(lines, {{"0", "t50"}, {"0", "t90"}});
    };
    CHECK_THROWS_AS(pool.run({job}), std::runtime_error);
    CHECK(cache_entries(folder / "cache") == 0);
}

TEST_CASE("pool: a .spiceinit in HOME or in the run folder changes nothing", "[pool][sim]") {
    std::cout << "pool: start-up files" << std::endl;
    const fs::path folder = fresh_folder("pool-spiceinit");
    const fs::path home = folder / "home";
    plant_spiceinit(home);
    const char* saved_home = std::getenv("HOME");
    const std::string old_home = saved_home ? saved_home : "";
    ::setenv("HOME", home.c_str(), 1);

    // Show that the planted file moves a plain batch run
    const fs::path plain = folder / "plain";
    fs::create_directories(plain);
    fsig::write_text_file(plain / "deck.sp", rc_deck("0.5"));
    const int status = std::system(("cd '" + plain.string() + "' && ngspice -b deck.sp > deck.log 2>&1").c_str());
    REQUIRE(status == 0);
    const double shunted = t50_of(fsig::measurement_lines(fsig::read_text_file(plain / "deck.log")));
    std::cout << "pool: plain ngspice -b with the planted file gives " << shunted << " s" << std::endl;
    CHECK(shunted > 1.01 * (1.0e-9 + 0.693e-9));

    // Plant the file in the workers' folders too, then run through the pool
    plant_spiceinit(folder / "run" / "w0");
    plant_spiceinit(folder / "run" / "w1");
    const fsig::DeckPool pool(folder / "run", folder / "cache", 2);
    const auto lines = pool.run({rc_job("home", "0.5"), rc_job("again", "0.50")});
    for (const auto& line : lines) {
        std::cout << "pool: the pool with the planted files gives " << t50_of(line) << " s" << std::endl;
        CHECK(t50_of(line) == Catch::Approx(1.0e-9 + 0.693e-9).epsilon(0.005));
    }

    if (saved_home) ::setenv("HOME", old_home.c_str(), 1);
    else ::unsetenv("HOME");
}

TEST_CASE("pool: an ngspice error line fails the log", "[pool]") {
    std::cout << "pool: error lines" << std::endl;
    const std::string good = "Circuit: test\nfsig 0 t50 1e-9\nDoing analysis at TEMP = 25.000000\n";
    CHECK_NOTHROW(fsig::check_simulator_log(good));
    CHECK_THROWS_AS(fsig::check_simulator_log(good + "Error: &t50: no such variable.\n"), std::runtime_error);
    CHECK_THROWS_AS(fsig::check_simulator_log("doAnalyses: TRAN:  Timestep too small\n" + good), std::runtime_error);
    CHECK_THROWS_AS(fsig::check_simulator_log(good + " meas tran t50 when v(out)=2 rise=1 failed!\n"),
                    std::runtime_error);
    CHECK_THROWS_AS(fsig::check_simulator_log(good + "Warning: 'r1 in' is not a valid resistor instance line, "
                                                     "ignored!\n"),
                    std::runtime_error);
    CHECK_NOTHROW(fsig::check_simulator_log(good + "Warning: Eta0 = -0.0328129 is negative.\n"));
}

TEST_CASE("pool: the first ngspice error is taken with the lines that explain it", "[pool]") {
    std::cout << "pool: first error of a log" << std::endl;

    // Logs of ngspice 45 for an unknown subcircuit and for an M card without its model
    const std::string unknown = "Error: unknown subckt: x0.x1 in out nosuchcell\n"
                                "    in line no. 3 from file deck.sp\n"
                                "    Simulation interrupted due to error!\n\n"
                                "Error: incomplete or empty netlist\n";
    const std::string short_card = "\nNote: Compatibility modes selected: hs a\n\n"
                                   "Circuit: * short card\n\n"
                                   "Error on line 3 or its substitute:\n"
                                   "  m.x0.m1 in 0\n"
                                   "could not find a valid modelname\n"
                                   "    Simulation interrupted due to error!\n";
    CHECK(fsig::first_simulator_error(unknown) ==
          "Error: unknown subckt: x0.x1 in out nosuchcell | in line no. 3 from file deck.sp");
    CHECK(fsig::first_simulator_error(short_card) ==
          "Error on line 3 or its substitute: | m.x0.m1 in 0 | could not find a valid modelname");

    // Take whichever error comes first, in both orders
    CHECK(fsig::first_simulator_error("Error: first\n\nError: second\n") == "Error: first");
    CHECK(fsig::first_simulator_error("Error: second\n\nError: first\n") == "Error: second");
    CHECK(fsig::first_simulator_error("Error: first\nError: second\n") == "Error: first");

    // Take at most two explaining lines, and nothing from a log without an error
    CHECK(fsig::first_simulator_error("Error: a\none\ntwo\nthree\n") == "Error: a | one | two");
    CHECK(fsig::first_simulator_error("Circuit: test\nfsig 0 t50 1e-9\n").empty());
    CHECK(fsig::first_simulator_error("").empty());
}

TEST_CASE("pool: a failed run names ngspice's first error and the kept deck", "[pool][sim]") {
    std::cout << "pool: broken decks" << std::endl;
    using Catch::Matchers::ContainsSubstring;
    const fs::path folder = fresh_folder("pool-broken");
    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);
    const std::string control = ".control\ntran 10p 1n\necho fsig 0 t50 1\nquit\n.endc\n.end\n";

    // An unknown subcircuit and a short M card end ngspice with status 1
    const fsig::DeckJob unknown{"unknown", "* unknown subcircuit\nv1 in 0 1\nx1 in out nosuchcell\nr1 out 0 1k\n" +
                                               control, nullptr};
    CHECK_THROWS_WITH(pool.run({unknown}),
                      ContainsSubstring("unknown: ngspice exited with status 1: Error: unknown subckt: x1 in out "
                                        "nosuchcell | in line no. 3 from file deck.sp (deck " +
                                        (folder / "run" / "failed" / "unknown.sp").string() + ", log "));
    CHECK(fsig::read_text_file(folder / "run" / "failed" / "unknown.sp") == unknown.text);
    const fsig::DeckJob short_card{"short", "* short card\nv1 in 0 1\nm1 in 0\nr1 in 0 1k\n" + control, nullptr};
    CHECK_THROWS_WITH(pool.run({short_card}),
                      ContainsSubstring("short: ngspice exited with status 1: Error on line 3 or its substitute: | "
                                        "m1 in 0 | could not find a valid modelname"));

    // A resistor line with one node is dropped with a warning and status 0, which must fail too
    const fsig::DeckJob dropped{"dropped", "* dropped card\nv1 in 0 1\nr1 in\nc1 in 0 1p\n" + control, nullptr};
    CHECK_THROWS_WITH(pool.run({dropped}), ContainsSubstring("is not a valid resistor instance line, ignored!"));
    CHECK(cache_entries(folder / "cache") == 0);
}

TEST_CASE("pool: a missing ngspice is named as the cause", "[pool]") {
    std::cout << "pool: no ngspice on PATH" << std::endl;
    using Catch::Matchers::ContainsSubstring;
    const fs::path folder = fresh_folder("pool-no-ngspice");
    fs::create_directories(folder / "empty");
    const char* path = std::getenv("PATH");
    const std::string saved = path ? path : "";
    ::setenv("PATH", (folder / "empty").c_str(), 1);
    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);
    CHECK_THROWS_WITH(pool.run({rc_job("missing", "0.5")}),
                      ContainsSubstring("ngspice exited with status 127: Error: cannot start ngspice: no ngspice on PATH"));
    ::setenv("PATH", saved.c_str(), 1);
}

TEST_CASE("pool: progress counts every ended deck, and a failed cached result names its entry", "[pool]") {
    std::cout << "pool: progress and cached failures" << std::endl;
    using Catch::Matchers::ContainsSubstring;
    const fs::path folder = fresh_folder("pool-progress");
    const fsig::DeckCache cache(folder / "cache");
    std::vector<fsig::DeckJob> jobs;
    for (const char* target : {"0.5", "0.6", "0.7"}) {
        jobs.push_back(rc_job(std::string("planted-") + target, target));
        cache.put(fsig::DeckCache::key_of(jobs.back().text), "fsig 0 t50 4.25e-07\n");
    }

    // Count three cached decks on two workers, in order
    fsig::DeckPool pool(folder / "run", folder / "cache", 2);
    std::vector<std::pair<std::size_t, std::size_t>> reports;
    pool.report_progress([&reports](std::size_t ended, std::size_t total) { reports.push_back({ended, total}); });
    pool.run(jobs);
    CHECK(reports == std::vector<std::pair<std::size_t, std::size_t>>{{1, 3}, {2, 3}, {3, 3}});

    // Name the cache entry of a cached result that the check refuses, which has no deck of its own
    fsig::DeckJob refused = jobs[0];
    refused.check = [](const std::string&) { throw std::runtime_error("refused"); };
    CHECK_THROWS_WITH(pool.run({refused}),
                      ContainsSubstring("refused (cached result " +
                                        cache.path_of(fsig::DeckCache::key_of(refused.text)).string() + ")"));
    CHECK(reports.size() == 4);
}

TEST_CASE("pool: the cache keeps only measurement lines", "[pool]") {
    std::cout << "pool: measurement lines" << std::endl;
    const std::string log = "Circuit: test\nfsig 0 delay1 2.75665E-11\nnote\nfsig 1 delay1 -3.0E-12\n";
    CHECK(fsig::measurement_lines(log) == "fsig 0 delay1 2.75665E-11\nfsig 1 delay1 -3.0E-12\n");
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

TEST_CASE("pool: a second run on the same run folders is refused while the first holds them", "[pool]") {
    std::cout << "pool: run folder lock" << std::endl;
    const fs::path folder = fresh_folder("pool-lock");
    const auto job = rc_job("locked", "0.5");
    const fsig::DeckCache cache(folder / "cache");
    cache.put(fsig::DeckCache::key_of(job.text), "fsig 0 t50 4.25e-07\n");

    // Hold the lock as another fsig run would
    fs::create_directories(folder / "run");
    const int holder = ::open((folder / "run" / "lock").c_str(), O_RDWR | O_CREAT, 0644);
    REQUIRE(holder >= 0);
    REQUIRE(::flock(holder, LOCK_EX | LOCK_NB) == 0);
    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);
    CHECK_THROWS_AS(pool.run({job}), std::runtime_error);

    // Released, the same run goes ahead
    ::close(holder);
    CHECK(t50_of(pool.run({job}).at(0)) == 4.25e-07);
}

TEST_CASE("pool: every run is in the kit's compatibility mode, which the deck text names", "[pool][sim]") {
    std::cout << "pool: ngspice compatibility mode" << std::endl;
    const fs::path folder = fresh_folder("pool-mode");
    const std::string deck = "* mode test\n.control\nif $?ngbehavior\n  echo fsig 0 mode $ngbehavior\nelse\n"
                             "  echo fsig 0 mode none\nend\nquit\n.endc\n.end\n";
    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);
    const auto lines = pool.run({{"mode", deck, nullptr}});
    CHECK(lines.at(0) == "fsig 0 mode hsa\n");
    CHECK(fsig::simulator_identity().find("ngbehavior=hsa") != std::string::npos);
}

namespace {

// A stand-in ngspice first on PATH that notes its pid and blocks until it is stopped, and a stop
// cleared again, for as long as the object lives
class BlockingSimulator {
public:
    explicit BlockingSimulator(const fs::path& folder) : pids_(folder / "pids") {
        fs::create_directories(folder / "bin");
        fsig::write_text_file(folder / "bin" / "ngspice", "#!/bin/sh\n# Stand-in ngspice of the pool stop test\n"
                                                          "echo $$ >> '" + pids_.string() + "'\n"
                                                          "exec sleep infinity\n");
        fs::permissions(folder / "bin" / "ngspice", fs::perms::owner_all);
        const char* path = std::getenv("PATH");
        saved_path_ = path ? path : "";
        ::setenv("PATH", ((folder / "bin").string() + ":" + saved_path_).c_str(), 1);
    }
    ~BlockingSimulator() {
        ::setenv("PATH", saved_path_.c_str(), 1);
        fsig::clear_stop();
    }

    // Lines of the pid file, polled a bounded number of times until it holds the count
    std::vector<pid_t> wait_for(std::size_t count) const {
        std::vector<pid_t> pids;
        for (int poll = 0; poll < 3000 && pids.size() < count; ++poll) {
            std::this_thread::sleep_for(std::chrono::milliseconds(10));
            pids = read();
        }
        return pids;
    }

    std::vector<pid_t> read() const {
        std::vector<pid_t> pids;
        if (!fs::exists(pids_)) return pids;
        const std::string text = fsig::read_text_file(pids_);
        std::size_t start = 0;
        for (std::size_t end = text.find('\n'); end != std::string::npos; start = end + 1, end = text.find('\n', start))
            pids.push_back(static_cast<pid_t>(std::stol(text.substr(start, end - start))));
        return pids;
    }

private:
    fs::path pids_;
    std::string saved_path_;
};

bool process_exists(pid_t pid) { return ::kill(pid, 0) == 0 || errno != ESRCH; }

}  // namespace

TEST_CASE("pool: a stop ends the running deck, starts no other and caches nothing", "[pool]") {
    std::cout << "pool: stop during a run" << std::endl;
    using Catch::Matchers::ContainsSubstring;
    const fs::path folder = fresh_folder("pool-stop");
    const BlockingSimulator simulator(folder);
    const fsig::DeckPool pool(folder / "run", folder / "cache", 1);
    const std::vector<fsig::DeckJob> jobs{rc_job("first", "0.5"), rc_job("second", "0.6")};

    // Stop the pool while its one worker runs the first deck
    auto run = std::async(std::launch::async, [&] { return pool.run(jobs); });
    const auto pids = simulator.wait_for(1);
    REQUIRE(pids.size() == 1);
    fsig::request_stop(SIGTERM);
    try {
        run.get();
        FAIL("the stopped run returned");
    } catch (const fsig::Interrupted& stop) {
        std::cout << "pool: " << stop.what() << std::endl;
        CHECK(stop.signal() == SIGTERM);
        CHECK(stop.exit_status() == 143);
        CHECK(stop.left() == std::vector<std::string>{"ngspice stopped while running first", "not started: second"});
    }
    CHECK_FALSE(process_exists(pids[0]));
    CHECK(cache_entries(folder / "cache") == 0);
    CHECK_FALSE(fs::exists(folder / "run" / "failed"));

    // Start nothing more once stopped
    CHECK_THROWS_WITH(pool.run(jobs), ContainsSubstring("not started: first, second"));
    CHECK(simulator.read().size() == 1);
}
