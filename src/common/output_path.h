// Output paths that must not be inputs
#pragma once

#include <string>
#include <vector>

namespace fsig {

// Refuse an output that names a directory or is one of the inputs: the same path, a symbolic link to
// one or a hard link of one. Files are compared by device and inode, and an output that does not
// exist yet passes.
void check_output_path(const std::string& output, const std::vector<std::string>& inputs);

// Refuse an output that cannot be written before any work starts: it must not be a directory, and its
// folder must exist and take a new file
void check_output_writable(const std::string& output);

// Refuse two outputs of one command that are one file
void check_outputs_differ(const std::vector<std::string>& outputs);

// Whether two paths name one file, compared by device and inode. A path that cannot be examined fails.
bool same_file(const std::string& first, const std::string& second);

// Where a path lies against another once symbolic links are resolved. Places are compared by device
// and inode where both exist, and by canonical path otherwise.
enum class Placement { apart, same, holds, inside };
Placement placement_of(const std::string& path, const std::string& other);

// Empty when a new file can be made in the folder, else the reason
std::string creation_failure(const std::string& folder);

}  // namespace fsig
