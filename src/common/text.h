// Small text helpers
#pragma once

#include <string>
#include <string_view>

namespace fsig {

// Copy of the text in lower case, byte by byte
std::string lower_case(std::string_view text);

}  // namespace fsig
