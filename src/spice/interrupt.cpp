// ============================================================================
// interrupt.cpp   child processes and unfinished files ended on signal
// ============================================================================
#include "spice/interrupt.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>
#include <stdexcept>
#include <thread>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace bm::spice {

namespace {

std::mutex            registry;
bool                  closing = false;
std::set<pid_t>       children;
std::set<std::string> temporaries;

sigset_t ending_signals()
{
    sigset_t set;
    sigemptyset(&set);
    sigaddset(&set, SIGINT);
    sigaddset(&set, SIGTERM);
    sigaddset(&set, SIGHUP);
    return set;
}

// Signals waited for: a signal that the run was started ignoring (nohup,
// a script's background job) stays ignored, because a blocked signal is
// queued for sigwait even when its action is to ignore it
sigset_t waited_signals()
{
    sigset_t set;
    sigemptyset(&set);
    for (int signal_number : {SIGINT, SIGTERM, SIGHUP}) {
        struct sigaction action {};
        if (sigaction(signal_number, nullptr, &action) == 0 && action.sa_handler == SIG_IGN)
            continue;
        sigaddset(&set, signal_number);
    }
    return set;
}

// The lock is kept to the exit, so no thread can start a child or rename a
// file into place once the children are gone
[[noreturn]] void end_run(int signal_number)
{
    registry.lock();
    closing = true;
    for (pid_t pid : children) {
        kill(-pid, SIGKILL);
        kill(pid, SIGKILL);
    }
    for (pid_t pid : children)
        while (waitpid(pid, nullptr, 0) < 0 && errno == EINTR) {
        }
    int removed = 0;
    for (const auto& path : temporaries)
        if (unlink(path.c_str()) == 0)
            ++removed;
    std::fflush(stdout);
    std::fprintf(stderr,
                 "bay-miller: stopped by SIG%s; %zu child processes ended, %d unfinished files removed, and no "
                 "library or cache entry of an unfinished point was written\n",
                 sigabbrev_np(signal_number) ? sigabbrev_np(signal_number) : "?", children.size(), removed);
    std::fflush(stderr);
    _exit(128 + signal_number);
}

}  // namespace

pid_t fork_child(const char* program)
{
    std::lock_guard<std::mutex> lock(registry);
    if (closing)
        throw std::runtime_error(fmt::format("the run is stopping; {} is not started", program));
    pid_t pid = fork();
    if (pid < 0)
        throw std::runtime_error(fmt::format("cannot fork {}: {}", program, std::strerror(errno)));
    if (pid == 0) {
        // Own group, so one kill reaches the program's own children; the
        // mask and SIGPIPE are the parent's choices, not the program's
        setpgid(0, 0);
        sigset_t set = ending_signals();
        sigprocmask(SIG_UNBLOCK, &set, nullptr);
        signal(SIGPIPE, SIG_DFL);
        return 0;
    }

    // Set here as well, so the group exists before the lock is released
    setpgid(pid, pid);
    children.insert(pid);
    return pid;
}

int wait_child(pid_t pid)
{
    // Wait for the exit without reaping, so the process id cannot be taken
    // by another process while it is still on the record
    siginfo_t info {};
    while (waitid(P_PID, static_cast<id_t>(pid), &info, WEXITED | WNOWAIT) < 0 && errno == EINTR) {
    }

    std::lock_guard<std::mutex> lock(registry);
    int status = 0;
    pid_t reaped;
    while ((reaped = waitpid(pid, &status, 0)) < 0 && errno == EINTR) {
    }
    children.erase(pid);
    return reaped == pid ? status : -1;
}

// The file is made while the lock is held, so an interrupt finds every
// temporary file on the record and no file appears after it
std::string begin_temporary(const std::string& path)
{
    static std::atomic<unsigned> serial{0};
    std::string temporary = fmt::format("{}.{}.{}.tmp", path, getpid(), serial++);
    std::lock_guard<std::mutex> lock(registry);
    int file = open(temporary.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0644);
    if (file < 0)
        throw std::runtime_error(fmt::format("cannot write {}: {}", path, std::strerror(errno)));
    close(file);
    temporaries.insert(temporary);
    return temporary;
}

void commit_temporary(const std::string& temporary, const std::string& path)
{
    std::lock_guard<std::mutex> lock(registry);
    std::error_code error;
    fs::rename(temporary, path, error);
    temporaries.erase(temporary);
    if (error) {
        fs::remove(temporary, error);
        throw std::runtime_error(fmt::format("cannot move {} into place: {}", path, error.message()));
    }
}

void drop_temporary(const std::string& temporary)
{
    std::lock_guard<std::mutex> lock(registry);
    std::error_code ignored;
    fs::remove(temporary, ignored);
    temporaries.erase(temporary);
}

void write_file_whole(const std::string& path, const std::string& text)
{
    std::string temporary = begin_temporary(path);
    {
        std::ofstream out(temporary, std::ios::binary);
        out << text;
        out.close();
        if (!out) {
            drop_temporary(temporary);
            throw std::runtime_error(fmt::format("cannot write {}", path));
        }
    }
    commit_temporary(temporary, path);
}

void check_out_folder(const std::string& folder)
{
    std::error_code error;
    fs::create_directories(folder, error);
    if (error || !fs::is_directory(folder))
        throw std::runtime_error(fmt::format("--out: cannot make the folder {}: {}", folder,
                                             error ? error.message() : "a file stands in its path"));
    try {
        drop_temporary(begin_temporary((fs::path(folder) / ".write_check").string()));
    } catch (const std::runtime_error&) {
        throw std::runtime_error(fmt::format("--out: cannot write into {}", folder));
    }
}

void end_children_on_signals()
{
    sigset_t set = waited_signals();
    if (sigisemptyset(&set))
        return;
    pthread_sigmask(SIG_BLOCK, &set, nullptr);
    std::thread([set] {
        int signal_number = 0;
        while (sigwait(&set, &signal_number) != 0) {
        }
        end_run(signal_number);
    }).detach();
}

int recorded_children()
{
    std::lock_guard<std::mutex> lock(registry);
    return static_cast<int>(children.size());
}

int recorded_temporaries()
{
    std::lock_guard<std::mutex> lock(registry);
    return static_cast<int>(temporaries.size());
}

}  // namespace bm::spice
