// Library merge and header check
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/header.h"

namespace fsig {

// What fsig char or fsig mc says of a cell file in its first comment
struct CellStamp {
    std::string tool;                     // char, mc
    std::string cell;
    std::string corner;
    std::string policy;
    std::optional<long> seed;             // fsig mc only
    std::optional<std::size_t> samples;
};

// Read the stamp from the first line of a cell file; a missing or garbled one throws
CellStamp read_cell_stamp(const std::string& path, const std::string& text);

// What the merged header comment names beyond the cell files' own stamps
struct MergeRecord {
    std::string commit = "unknown";       // short hash, or unknown outside git
    std::optional<long> seed;             // [montecarlo] of cells.toml, which every LVF cell must match
    std::optional<std::size_t> samples;
};

// Merges per-cell libraries under the header of the hd kit library, and names their policy, corner,
// commit and LVF in the header comment
void merge_libraries(const std::string& header_path, const std::string& name, const std::string& output,
                     const std::vector<std::string>& inputs, const MergeRecord& record = {});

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
