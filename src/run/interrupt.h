// Stop signals of a run
#pragma once

#include <sys/types.h>

#include <exception>
#include <string>
#include <vector>

namespace fsig {

// A run that SIGINT or SIGTERM stopped, thrown once every child that it started has ended
class Interrupted : public std::exception {
public:
    Interrupted(int signal, std::vector<std::string> left);

    int signal() const { return signal_; }
    int exit_status() const { return 128 + signal_; }
    const std::vector<std::string>& left() const { return left_; }
    void add(const std::string& line);
    const char* what() const noexcept override { return text_.c_str(); }

private:
    int signal_;
    std::vector<std::string> left_;
    std::string text_;
};

// SIGINT, SIGTERM or the number of another signal
std::string signal_name(int signal);

// Block SIGINT and SIGTERM in the calling thread, and so in every thread that it starts later, and take them
// on a watcher thread that passes each on to the running children. Call it before the first thread starts.
// A signal that the process was started with ignored stays ignored.
void watch_stop_signals();

// Note a stop and pass the signal on to every running child; a second stop kills them
void request_stop(int signal);

// The signal of the first stop, or 0
int stop_signal();

// Forget a stop, for a process that goes on after one, such as a test
void clear_stop();

// Throw Interrupted with the given lines when a stop has been requested
void check_stop(const std::vector<std::string>& left);

// Fork a child that a stop reaches: the pid in the parent, 0 in the child, whose signal mask is cleared,
// and -1 without forking when a stop came first
pid_t fork_stoppable();

// Wait for a child of fork_stoppable and reap it, returning its wait status
int wait_stoppable(pid_t child);

}  // namespace fsig
