// ngspice job pool
#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "char/measure.h"
#include "run/cache.h"

namespace fsig {

struct DeckJob {
    std::string name;                  // used for the failure copy and progress lines
    std::string text;
    std::set<MeasureKey> expected;
};

// Worker count from FSIG_WORKERS, default two
int default_workers();

// The first line that `ngspice --version` prints, for the deck text
std::string ngspice_version();

class DeckPool {
public:
    DeckPool(std::filesystem::path run_root, std::filesystem::path cache_root, int workers);

    // Run every deck; throws after all have ended when any failed, naming each with its log
    std::vector<Measurements> run(const std::vector<DeckJob>& jobs) const;

private:
    std::filesystem::path run_root_;
    DeckCache cache_;
    int workers_;
};

}  // namespace fsig
