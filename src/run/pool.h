// ngspice job pool
#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "run/cache.h"

namespace fsig {

struct DeckJob {
    std::string name;                  // used for the failure copy and progress lines
    std::string text;
    // Throws when the measurement lines are not what the deck should print, so that such a run
    // fails and is never cached
    std::function<void(const std::string&)> check;
};

// Worker count from FSIG_WORKERS, default two
int default_workers();

// The first line that `ngspice --version` prints
std::string ngspice_version();

// Compatibility mode of every run: the kit's own ngspice start-up file sets it, and signoff simulates in it.
// It is given on the command line because runs skip every start-up file.
constexpr const char* ngspice_behaviour = "hsa";

// Version and compatibility mode of the runs, for the deck text, so that a change of either changes the cache key
std::string simulator_identity();

// Keep only the `fsig POINT QUANTITY VALUE` lines of an ngspice log
std::string measurement_lines(const std::string& log);

// Throw on the first ngspice error line of a log, naming its line number
void check_simulator_log(const std::string& log);

// The first ngspice error line of a log with the lines that explain it, joined by " | ", or empty when
// the log has no error line
std::string first_simulator_error(const std::string& log);

class DeckPool {
public:
    // Each worker's run folder links the model folder under the name that the decks load it by
    DeckPool(std::filesystem::path run_root, std::filesystem::path cache_root, int workers,
             std::filesystem::path model_folder = {});

    // Run every deck and hand back its measurement lines; throws after all have ended when any
    // failed, naming each with its log. A stop ends the running decks, starts no more and caches none
    // of them, and throws Interrupted naming both.
    std::vector<std::string> run(const std::vector<DeckJob>& jobs) const;

    // Called with the count of ended decks and the total after each deck ends, under the lock of the
    // progress lines
    using ProgressReport = std::function<void(std::size_t ended, std::size_t total)>;
    void report_progress(ProgressReport report) { progress_ = std::move(report); }

private:
    std::filesystem::path run_root_;
    DeckCache cache_;
    int workers_;
    std::filesystem::path model_folder_;
    ProgressReport progress_;
};

}  // namespace fsig
