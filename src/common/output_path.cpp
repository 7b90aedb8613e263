// Output paths that must not be inputs
#include "common/output_path.h"

#include <sys/stat.h>

#include <cerrno>
#include <cstring>
#include <stdexcept>

namespace fsig {

namespace {

struct stat examine_input(const std::string& input) {
    struct stat source {};
    if (::stat(input.c_str(), &source) != 0)
        throw std::runtime_error("cannot read the input " + input + ": " + std::strerror(errno));
    return source;
}

}  // namespace

void check_output_path(const std::string& output, const std::vector<std::string>& inputs) {
    const std::string directory_message = "the output " + output + " names a directory; give a file path";
    if (!output.empty() && output.back() == '/')
        throw std::runtime_error(directory_message);
    struct stat target {};
    if (::stat(output.c_str(), &target) != 0) {
        if (errno == ENOENT) return;
        throw std::runtime_error("cannot examine the output " + output + ": " + std::strerror(errno));
    }
    if (S_ISDIR(target.st_mode))
        throw std::runtime_error(directory_message);

    // Compare with every input
    for (const std::string& input : inputs) {
        struct stat source = examine_input(input);
        if (source.st_dev == target.st_dev && source.st_ino == target.st_ino)
            throw std::runtime_error("the output " + output + " is the input " + input +
                                     ", and no command writes over its input");
    }
}

bool same_file(const std::string& first, const std::string& second) {
    struct stat one = examine_input(first);
    struct stat other = examine_input(second);
    return one.st_dev == other.st_dev && one.st_ino == other.st_ino;
}

}  // namespace fsig
