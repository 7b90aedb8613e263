// Small text helpers
#include "common/text.h"

#include <cctype>

namespace fsig {

std::string lower_case(std::string_view text) {
    std::string result(text);
    for (char& character : result)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return result;
}

}  // namespace fsig
