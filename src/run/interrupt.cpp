// Stop signals of a run
#include "run/interrupt.h"

#include <pthread.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cstring>
#include <mutex>
#include <set>
#include <stdexcept>
#include <thread>

namespace fsig {

namespace {

// Running children and the first stop. Never destroyed, because the watcher thread can outlive the
// static objects at exit.
struct StopState {
    std::mutex lock;
    std::set<pid_t> children;
    std::atomic<int> signal{0};
};

StopState& stop_state() {
    static StopState* const shared = new StopState;
    return *shared;
}

std::runtime_error wait_error(pid_t child) {
    return std::runtime_error("cannot wait for child " + std::to_string(child) + ": " + std::strerror(errno));
}

}  // namespace

Interrupted::Interrupted(int signal, std::vector<std::string> left)
    : signal_(signal), left_(std::move(left)), text_("stopped by " + signal_name(signal)) {
    for (const auto& line : left_) text_ += "\n  " + line;
}

void Interrupted::add(const std::string& line) {
    left_.push_back(line);
    text_ += "\n  " + line;
}

std::string signal_name(int signal) {
    if (signal == SIGINT) return "SIGINT";
    if (signal == SIGTERM) return "SIGTERM";
    return "signal " + std::to_string(signal);
}

void watch_stop_signals() {
    static std::once_flag started;
    std::call_once(started, [] {
        // Leave an inherited ignore in place, as a shell asks of a background job
        sigset_t watched;
        sigemptyset(&watched);
        for (const int signal : {SIGINT, SIGTERM}) {
            struct sigaction action {};
            if (::sigaction(signal, nullptr, &action) == 0 && action.sa_handler == SIG_IGN) continue;
            sigaddset(&watched, signal);
        }
        if (!sigismember(&watched, SIGINT) && !sigismember(&watched, SIGTERM)) return;

        // Block them here, so that every later thread inherits the mask and only the watcher takes them
        const int error = ::pthread_sigmask(SIG_BLOCK, &watched, nullptr);
        if (error != 0)
            throw std::runtime_error(std::string("cannot block SIGINT and SIGTERM: ") + std::strerror(error));
        std::thread([watched] {
            for (;;) {
                int signal = 0;
                if (::sigwait(&watched, &signal) == 0) request_stop(signal);
            }
        }).detach();
    });
}

void request_stop(int signal) {
    StopState& stop = stop_state();
    const std::lock_guard<std::mutex> hold(stop.lock);
    int none = 0;
    const bool first = stop.signal.compare_exchange_strong(none, signal);
    for (const pid_t child : stop.children) ::kill(child, first ? signal : SIGKILL);
}

int stop_signal() { return stop_state().signal.load(); }

void clear_stop() {
    StopState& stop = stop_state();
    const std::lock_guard<std::mutex> hold(stop.lock);
    stop.signal = 0;
}

void check_stop(const std::vector<std::string>& left) {
    if (const int signal = stop_signal()) throw Interrupted(signal, left);
}

pid_t fork_stoppable() {
    // Fork under the lock, so that a stop either finds the child or comes before the fork
    StopState& stop = stop_state();
    std::unique_lock<std::mutex> hold(stop.lock);
    if (stop.signal != 0) return -1;
    const pid_t child = ::fork();
    if (child < 0) throw std::runtime_error(std::string("cannot fork: ") + std::strerror(errno));
    if (child == 0) {
        // Leave the parent's lock alone, and give the child back the signals that the watcher takes
        hold.release();
        sigset_t none;
        sigemptyset(&none);
        ::pthread_sigmask(SIG_SETMASK, &none, nullptr);
        return 0;
    }
    stop.children.insert(child);
    return child;
}

int wait_stoppable(pid_t child) {
    // Wait without reaping, so that the pid cannot be taken by another process while a stop may still signal it
    siginfo_t info{};
    while (::waitid(P_PID, static_cast<id_t>(child), &info, WEXITED | WNOWAIT) != 0)
        if (errno != EINTR) throw wait_error(child);
    {
        StopState& stop = stop_state();
        const std::lock_guard<std::mutex> hold(stop.lock);
        stop.children.erase(child);
    }

    int status = 0;
    while (::waitpid(child, &status, 0) < 0)
        if (errno != EINTR) throw wait_error(child);
    return status;
}

}  // namespace fsig
