// Small text helpers
#include "common/text.h"

#include <fmt/format.h>

#include <cctype>
#include <sstream>

namespace fsig {

std::string lower_case(std::string_view text) {
    std::string result(text);
    for (char& character : result)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return result;
}

std::vector<std::string> split_words(const std::string& text) {
    std::vector<std::string> words;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

namespace {

// Length of the UTF-8 sequence that starts at the offset, or zero when it is malformed
std::size_t sequence_length(std::string_view text, std::size_t start) {
    const auto lead = static_cast<unsigned char>(text[start]);
    std::size_t length = 0;
    unsigned char low = 0x80, high = 0xbf;
    if (lead >= 0xc2 && lead <= 0xdf) {
        length = 2;
    } else if (lead >= 0xe0 && lead <= 0xef) {
        length = 3;
        if (lead == 0xe0) low = 0xa0;
        if (lead == 0xed) high = 0x9f;
    } else if (lead >= 0xf0 && lead <= 0xf4) {
        length = 4;
        if (lead == 0xf0) low = 0x90;
        if (lead == 0xf4) high = 0x8f;
    } else {
        return 0;
    }
    if (start + length > text.size()) return 0;

    // Bound the second byte as the lead requires, and every later one to a plain continuation
    for (std::size_t k = 1; k < length; ++k) {
        const auto byte = static_cast<unsigned char>(text[start + k]);
        if (byte < (k == 1 ? low : 0x80) || byte > (k == 1 ? high : 0xbf)) return 0;
    }
    return length;
}

}  // namespace

std::size_t first_non_text(std::string_view text) {
    for (std::size_t at = 0; at < text.size();) {
        const auto byte = static_cast<unsigned char>(text[at]);
        if (byte < 0x80) {
            if ((byte < 0x20 && byte != '\t') || byte == 0x7f) return at;
            ++at;
            continue;
        }
        const std::size_t length = sequence_length(text, at);
        if (length == 0) return at;
        at += length;
    }
    return std::string_view::npos;
}

std::string escape_bytes(std::string_view text, std::size_t limit) {
    std::string shown;
    for (std::size_t at = 0; at < text.size() && at < limit; ++at) {
        const auto byte = static_cast<unsigned char>(text[at]);
        if (byte >= 0x20 && byte < 0x7f && byte != '\\')
            shown += static_cast<char>(byte);
        else
            shown += fmt::format("\\x{:02x}", byte);
    }
    if (text.size() > limit) shown += "...";
    return shown;
}

}  // namespace fsig
