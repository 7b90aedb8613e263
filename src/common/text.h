// Small text helpers
#pragma once

#include <cstddef>
#include <string>
#include <string_view>
#include <vector>

namespace fsig {

// Copy of the text in lower case, byte by byte
std::string lower_case(std::string_view text);

// Words of the text, split at white space
std::vector<std::string> split_words(const std::string& text);

// Offset of the first byte that is not text, or npos. Text is UTF-8 with no control character but the tab.
std::size_t first_non_text(std::string_view text);

// At most limit bytes of the text for a message, with every byte outside printable ASCII written as \xNN
// and "..." after a cut
std::string escape_bytes(std::string_view text, std::size_t limit);

}  // namespace fsig
