// Small text helpers
#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace fsig {

// Copy of the text in lower case, byte by byte
std::string lower_case(std::string_view text);

// Words of the text, split at white space
std::vector<std::string> split_words(const std::string& text);

}  // namespace fsig
