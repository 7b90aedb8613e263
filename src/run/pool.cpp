// ngspice job pool
#include "run/pool.h"
#include "common/text_file.h"
#include "run/interrupt.h"

#include <sys/file.h>
#include <sys/wait.h>
#include <fcntl.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <mutex>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <thread>

namespace fsig {

namespace fs = std::filesystem;

namespace {

// Run ngspice in batch in its own folder with one thread; returns its exit status, or nothing when a
// stop came before it started.
// -n keeps a .spiceinit in HOME or in the run folder out of the run, because the cache key
// sees only the deck text.
std::optional<int> run_ngspice(const fs::path& folder, const std::string& deck, const std::string& log) {
    const std::string behaviour = std::string("ngbehavior=") + ngspice_behaviour;
    const pid_t child = fork_stoppable();
    if (child < 0) return std::nullopt;
    if (child == 0) {
        if (::chdir(folder.c_str()) != 0) ::_exit(126);
        const int output = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (output < 0) ::_exit(126);
        ::dup2(output, 1);
        ::dup2(output, 2);
        const int input = ::open("/dev/null", O_RDONLY);
        if (input >= 0) ::dup2(input, 0);
        ::setenv("OMP_NUM_THREADS", "1", 1);
        ::execlp("ngspice", "ngspice", "-n", "-D", behaviour.c_str(), "-b", deck.c_str(), static_cast<char*>(nullptr));

        // Leave the cause in the log for the failure message. Only fixed text is written, because the
        // child of a threaded process must not allocate.
        static const char missing[] = "Error: cannot start ngspice: no ngspice on PATH\n";
        static const char refused[] = "Error: cannot start ngspice: exec failed\n";
        const bool absent = errno == ENOENT;
        [[maybe_unused]] const ssize_t written =
            absent ? ::write(2, missing, sizeof missing - 1) : ::write(2, refused, sizeof refused - 1);
        ::_exit(127);
    }
    const int status = wait_stoppable(child);
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

// Note that ngspice 45 drops a top-level device line with too few nodes with only a warning
// ("'r1 in' is not a valid resistor instance line, ignored!") and exits 0, so that warning counts as an error.
bool is_error_line(const std::string& line) {
    static const char* const markers[] = {"Error", "ERROR", "error:", "failed", "aborted",
                                          "Timestep too small", "singular matrix", "instance line, ignored"};
    for (const char* marker : markers)
        if (line.find(marker) != std::string::npos) return true;
    return false;
}

std::string trimmed(const std::string& line) {
    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return line.substr(first, line.find_last_not_of(" \t\r") - first + 1);
}

}  // namespace

std::string measurement_lines(const std::string& log) {
    std::istringstream in(log);
    std::string line;
    std::string out;
    while (std::getline(in, line))
        if (line.rfind("fsig", 0) == 0) out += line + "\n";
    return out;
}

void check_simulator_log(const std::string& log) {
    std::istringstream in(log);
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (is_error_line(line)) throw std::runtime_error("ngspice line " + std::to_string(line_number) + ": " + line);
    }
}

std::string first_simulator_error(const std::string& log) {
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (!is_error_line(line)) continue;

        // Take up to two more lines, which name the card and the reason, until a blank line or the next error
        std::string excerpt = trimmed(line);
        for (int extra = 0; extra < 2 && std::getline(in, line); ++extra) {
            const std::string text = trimmed(line);
            if (text.empty() || is_error_line(text) || text.rfind("Simulation interrupted", 0) == 0) break;
            excerpt += " | " + text;
        }
        return excerpt;
    }
    return "";
}

int default_workers() {
    const char* text = std::getenv("FSIG_WORKERS");
    if (!text || !*text) return 2;
    char* end = nullptr;
    const long count = std::strtol(text, &end, 10);
    if (*end != '\0' || count < 1 || count > 256)
        throw std::runtime_error(std::string("FSIG_WORKERS must be a count from 1 to 256, not '") + text + "'");
    return static_cast<int>(count);
}

std::string simulator_identity() { return ngspice_version() + " with ngbehavior=" + ngspice_behaviour; }

std::string ngspice_version() {
    // Read the version through a pipe from a child that a stop reaches
    int ends[2];
    if (::pipe2(ends, O_CLOEXEC) != 0) throw std::runtime_error("cannot run ngspice --version");
    pid_t child = -1;
    try {
        child = fork_stoppable();
    } catch (...) {
        ::close(ends[0]);
        ::close(ends[1]);
        throw;
    }
    if (child < 0) {
        ::close(ends[0]);
        ::close(ends[1]);
        check_stop({});
        throw std::runtime_error("ngspice --version was not started");
    }
    if (child == 0) {
        ::dup2(ends[1], 1);
        ::dup2(ends[1], 2);
        ::execlp("ngspice", "ngspice", "--version", static_cast<char*>(nullptr));
        ::_exit(127);
    }
    ::close(ends[1]);
    std::string text;
    char buffer[512];
    for (;;) {
        const ssize_t count = ::read(ends[0], buffer, sizeof buffer);
        if (count > 0) text.append(buffer, static_cast<std::size_t>(count));
        else if (count == 0 || errno != EINTR) break;
    }
    ::close(ends[0]);
    const int wait_status = wait_stoppable(child);
    check_stop({});
    const int status = WIFEXITED(wait_status) ? WEXITSTATUS(wait_status) : 128 + WTERMSIG(wait_status);

    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        if (line.find("ngspice-") != std::string::npos) {
            const auto start = line.find("ngspice-");
            const auto end = line.find_first_of(" :", start);
            return line.substr(start, end == std::string::npos ? std::string::npos : end - start);
        }
    throw std::runtime_error("ngspice --version gave no version (status " + std::to_string(status) + ")");
}

DeckPool::DeckPool(fs::path run_root, fs::path cache_root, int workers, fs::path model_folder)
    : run_root_(std::move(run_root)), cache_(std::move(cache_root)), workers_(workers),
      model_folder_(std::move(model_folder)) {
    if (workers_ < 1) throw std::runtime_error("the pool needs at least one worker");
}

namespace {

// Exclusive hold on a run root for the life of one pool run, released when the descriptor closes
class RunRootLock {
public:
    explicit RunRootLock(const fs::path& root) {
        fs::create_directories(root);
        const fs::path path = root / "lock";
        descriptor_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (descriptor_ < 0) throw std::runtime_error("cannot open " + path.string());
        if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
            ::close(descriptor_);
            throw std::runtime_error("run folder " + root.string() + " is in use by another fsig run of the same "
                                     "cell; run one at a time");
        }
    }
    ~RunRootLock() { ::close(descriptor_); }
    RunRootLock(const RunRootLock&) = delete;
    RunRootLock& operator=(const RunRootLock&) = delete;

private:
    int descriptor_ = -1;
};

}  // namespace

std::vector<std::string> DeckPool::run(const std::vector<DeckJob>& jobs) const {
    // Refuse a second run on the same run folders, whose decks and logs would mix
    const RunRootLock lock(run_root_);
    std::vector<std::string> results(jobs.size());
    std::vector<std::string> failures(jobs.size());
    enum class Progress { waiting, stopped, ended };
    std::vector<Progress> progress(jobs.size(), Progress::waiting);
    std::atomic<std::size_t> next{0};
    std::mutex print_lock;
    std::size_t ended = 0;

    auto worker = [&](int index) {
        const fs::path folder = run_root_ / ("w" + std::to_string(index));
        fs::create_directories(folder);
        for (std::size_t k = next++; k < jobs.size() && !stop_signal(); k = next++) {
            const DeckJob& job = jobs[k];
            const auto start = std::chrono::steady_clock::now();
            const std::string key = DeckCache::key_of(job.text);
            std::string how = "cached";
            try {
                // Take a cached result when there is one
                if (auto cached = cache_.get(key)) {
                    if (job.check) job.check(*cached);
                    results[k] = *cached;
                } else {
                    how = "ran";

                    // Clear the last deck's files, so that a failure never reports them as this deck's
                    std::error_code ignored;
                    fs::remove(folder / "deck.sp", ignored);
                    fs::remove(folder / "deck.log", ignored);
                    write_text_file(folder / "deck.sp", job.text);
                    const std::optional<int> status = run_ngspice(folder, "deck.sp", "deck.log");
                    if (!status) break;

                    // Keep nothing of a run that a stop may have cut short, whatever its status
                    if (stop_signal()) {
                        progress[k] = Progress::stopped;
                        std::lock_guard<std::mutex> hold(print_lock);
                        std::cout << "pool: " << job.name << " stopped by " << signal_name(stop_signal())
                                  << " on worker " << index << std::endl;
                        break;
                    }
                    const std::string log = read_text_file(folder / "deck.log");
                    if (*status != 0) {
                        const std::string cause = first_simulator_error(log);
                        throw std::runtime_error("ngspice exited with status " + std::to_string(*status) +
                                                 (cause.empty() ? " and printed no error line" : ": " + cause));
                    }
                    check_simulator_log(log);
                    const std::string lines = measurement_lines(log);
                    if (job.check) job.check(lines);
                    cache_.put(key, lines);
                    results[k] = lines;
                }
            } catch (const std::exception& error) {
                // Keep the deck and its log beside the run folders, and name both. A cached result that
                // fails has no run of its own, so its cache entry is named instead.
                if (how == "ran") {
                    const fs::path kept = run_root_ / "failed";
                    fs::create_directories(kept);
                    std::string kept_files;
                    for (const char* kind : {"deck", "log"}) {
                        const std::string suffix = kind == std::string("deck") ? ".sp" : ".log";
                        const fs::path copy = kept / (job.name + suffix);
                        std::error_code error_code;
                        fs::copy_file(folder / ("deck" + suffix), copy, fs::copy_options::overwrite_existing,
                                      error_code);
                        if (!error_code) kept_files += (kept_files.empty() ? "" : ", ") + std::string(kind) + " " +
                                                       copy.string();
                    }
                    failures[k] = job.name + ": " + error.what() +
                                  (kept_files.empty() ? " (no deck or log was kept)" : " (" + kept_files + ")");
                } else {
                    failures[k] = job.name + ": " + error.what() + " (cached result " + cache_.path_of(key).string() +
                                  ")";
                }
                how = "FAILED";
            }
            progress[k] = Progress::ended;
            const double seconds =
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::lock_guard<std::mutex> hold(print_lock);
            std::cout << "pool: " << job.name << " " << how << " on worker " << index << " in "
                      << static_cast<int>(seconds * 10) / 10.0 << " s" << std::endl;
            if (progress_) progress_(++ended, jobs.size());
        }
    };

    // Link the models into every worker's folder before the first deck starts
    std::vector<std::thread> threads;
    const int count = std::min<int>(workers_, static_cast<int>(std::max<std::size_t>(jobs.size(), 1)));
    if (!model_folder_.empty())
        for (int index = 0; index < count; ++index)
            place_model_link(run_root_ / ("w" + std::to_string(index)), model_folder_);
    for (int index = 0; index < count; ++index) threads.emplace_back(worker, index);
    for (auto& thread : threads) thread.join();

    // Name what a stop left undone, once every child has ended
    if (const int signal = stop_signal()) {
        std::vector<std::string> stopped, waiting, failed;
        for (std::size_t k = 0; k < jobs.size(); ++k) {
            if (progress[k] == Progress::stopped) stopped.push_back(jobs[k].name);
            if (progress[k] == Progress::waiting) waiting.push_back(jobs[k].name);
            if (!failures[k].empty()) failed.push_back(failures[k]);
        }
        if (!stopped.empty() || !waiting.empty()) {
            auto join = [](const std::vector<std::string>& names) {
                std::string text;
                for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
                return text;
            };
            std::vector<std::string> left;
            if (!stopped.empty()) left.push_back("ngspice stopped while running " + join(stopped));
            if (!waiting.empty()) left.push_back("not started: " + join(waiting));
            for (const auto& failure : failed) left.push_back("failed: " + failure);
            throw Interrupted(signal, left);
        }
    }

    std::string message;
    for (const auto& failure : failures)
        if (!failure.empty()) message += "\n  " + failure;
    if (!message.empty()) throw std::runtime_error("decks failed:" + message);
    return results;
}

}  // namespace fsig
