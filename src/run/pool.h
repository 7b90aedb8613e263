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

// The first line that `ngspice --version` prints, for the deck text
std::string ngspice_version();

// Keep only the `fsig POINT QUANTITY VALUE` lines of an ngspice log
std::string measurement_lines(const std::string& log);

// Throw on the first ngspice error line of a log, naming its line number
void check_simulator_log(const std::string& log);

class DeckPool {
public:
    DeckPool(std::filesystem::path run_root, std::filesystem::path cache_root, int workers);

    // Run every deck and hand back its measurement lines; throws after all have ended when any
    // failed, naming each with its log
    std::vector<std::string> run(const std::vector<DeckJob>& jobs) const;

private:
    std::filesystem::path run_root_;
    DeckCache cache_;
    int workers_;
};

}  // namespace fsig
