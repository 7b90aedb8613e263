// Output paths that must not be inputs
#include "common/output_path.h"

#include <sys/stat.h>

#include <cerrno>
#include <cstring>
#include <stdexcept>

namespace fsig {

void check_output_path(const std::string& output, const std::vector<std::string>& inputs) {
    struct stat target {};
    if (::stat(output.c_str(), &target) != 0) {
        if (errno == ENOENT) return;
        throw std::runtime_error("cannot examine the output " + output + ": " + std::strerror(errno));
    }

    // Compare with every input
    for (const std::string& input : inputs) {
        struct stat source {};
        if (::stat(input.c_str(), &source) != 0)
            throw std::runtime_error("cannot read the input " + input + ": " + std::strerror(errno));
        if (source.st_dev == target.st_dev && source.st_ino == target.st_ino)
            throw std::runtime_error("the output " + output + " is the input " + input +
                                     ", and no command writes over its input");
    }
}

}  // namespace fsig
