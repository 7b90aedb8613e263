// Output paths that must not be inputs
#pragma once

#include <string>
#include <vector>

namespace fsig {

// Refuse an output that names a directory or is one of the inputs: the same path, a symbolic link to
// one or a hard link of one. Files are compared by device and inode, and an output that does not
// exist yet passes.
void check_output_path(const std::string& output, const std::vector<std::string>& inputs);

// Whether two paths name one file, compared by device and inode. A path that cannot be examined fails.
bool same_file(const std::string& first, const std::string& second);

}  // namespace fsig
