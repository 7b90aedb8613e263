// Output paths that must not be inputs
#include "common/output_path.h"

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <stdexcept>

namespace fsig {

namespace fs = std::filesystem;

namespace {

struct stat examine_input(const std::string& input) {
    struct stat source {};
    if (::stat(input.c_str(), &source) != 0)
        throw std::runtime_error("cannot read the input " + input + ": " + std::strerror(errno));
    return source;
}

fs::path resolved(const std::string& path) {
    if (path.empty()) throw std::runtime_error("an empty path names no file");
    return fs::weakly_canonical(fs::absolute(path));
}

bool same_place(const fs::path& first, const fs::path& second) {
    struct stat one {}, other {};
    if (::stat(first.c_str(), &one) == 0 && ::stat(second.c_str(), &other) == 0)
        return one.st_dev == other.st_dev && one.st_ino == other.st_ino;
    return first == second;
}

// Whether a folder is the path or one of its parents
bool encloses(const fs::path& folder, fs::path path) {
    for (;;) {
        if (same_place(folder, path)) return true;
        const fs::path up = path.parent_path();
        if (up.empty() || up == path) return false;
        path = up;
    }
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

std::string creation_failure(const std::string& folder) {
    struct stat status {};
    if (::stat(folder.c_str(), &status) != 0) return std::string("it cannot be examined: ") + std::strerror(errno);
    if (!S_ISDIR(status.st_mode)) return "it is not a folder";

    // Make and remove a probe file, which also catches a read-only file system and a full quota of files
    const std::string probe = (fs::path(folder) / (".fsig-probe-" + std::to_string(::getpid()))).string();
    const int descriptor = ::open(probe.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0600);
    if (descriptor < 0) return std::string("no file can be made in it: ") + std::strerror(errno);
    ::close(descriptor);
    ::unlink(probe.c_str());
    return "";
}

void check_output_writable(const std::string& output) {
    if (output.empty()) throw std::runtime_error("an output path is empty");
    const std::string directory_message = "the output " + output + " names a directory; give a file path";
    if (output.back() == '/') throw std::runtime_error(directory_message);
    struct stat target {};
    if (::stat(output.c_str(), &target) == 0 && S_ISDIR(target.st_mode))
        throw std::runtime_error(directory_message);

    // Probe the folder that will take the file
    const fs::path parent = fs::path(output).parent_path();
    const std::string folder = parent.empty() ? "." : parent.string();
    if (!fs::exists(folder))
        throw std::runtime_error("the folder " + folder + " of the output " + output + " does not exist");
    const std::string failure = creation_failure(folder);
    if (!failure.empty())
        throw std::runtime_error("the output " + output + " cannot be written in " + folder + ", because " + failure);
}

void check_outputs_differ(const std::vector<std::string>& outputs) {
    for (std::size_t first = 0; first < outputs.size(); ++first)
        for (std::size_t second = first + 1; second < outputs.size(); ++second)
            if (same_place(resolved(outputs[first]), resolved(outputs[second])))
                throw std::runtime_error("the outputs " + outputs[first] + " and " + outputs[second] +
                                         " are one file; give each output a path of its own");
}

bool same_file(const std::string& first, const std::string& second) {
    struct stat one = examine_input(first);
    struct stat other = examine_input(second);
    return one.st_dev == other.st_dev && one.st_ino == other.st_ino;
}

Placement placement_of(const std::string& path, const std::string& other) {
    const fs::path mine = resolved(path);
    const fs::path theirs = resolved(other);
    if (same_place(mine, theirs)) return Placement::same;
    if (encloses(mine, theirs.parent_path())) return Placement::holds;
    if (encloses(theirs, mine.parent_path())) return Placement::inside;
    return Placement::apart;
}

}  // namespace fsig
