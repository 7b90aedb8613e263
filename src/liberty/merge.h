// Library merge and header check
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "liberty/header.h"

namespace fsig {

// Merges per-cell libraries under the header of the hd kit library
void merge_libraries(const std::string& header_path, const std::string& name, const std::string& output,
                     const std::vector<std::string>& inputs);

struct HeaderCheck {
    std::vector<std::string> kit_differences;
    std::vector<std::string> mismatches;
    bool passed() const { return mismatches.empty(); }
};

// hd and hdll must agree on thresholds, units, nom_* and operating conditions, and every
// written header must equal hd on every field; a check without a written header fails
HeaderCheck check_headers(const LibraryHeader& hd, const LibraryHeader& hdll,
                          const std::vector<std::pair<std::string, LibraryHeader>>& written);

}  // namespace fsig
