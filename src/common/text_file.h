// Whole-file text reads and writes
#pragma once

#include <filesystem>
#include <string>

namespace fsig {

std::string read_text_file(const std::filesystem::path& path);
void write_text_file(const std::filesystem::path& path, const std::string& text);

// Write to a temporary name beside the path and rename it into place, so a failed write leaves
// neither the file nor the temporary
void replace_text_file(const std::filesystem::path& path, const std::string& text);

}  // namespace fsig
