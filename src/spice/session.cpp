// ============================================================================
// session.cpp   persistent ngspice process fed on standard input
// ============================================================================
#include "spice/session.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/deck.h"
#include "spice/interrupt.h"

namespace fs = std::filesystem;

namespace bm::spice {

std::vector<std::string> within(const std::string& vector, double level, double margin)
{
    if (!(margin > 0))
        throw std::runtime_error(fmt::format("a stop band around {} needs a positive margin", vector));
    return {fmt::format("{} > {}", vector, spice_number(level - margin)),
            fmt::format("{} < {}", vector, spice_number(level + margin))};
}

namespace {

// ngspice reads a command a line and splits a line at ';', so a value
// holding either would run its second half as a command of its own
void one_line(const std::string& text, const char* what)
{
    if (text.find_first_of("\n\r;") != std::string::npos)
        throw std::runtime_error(fmt::format("the point's {} '{}' holds a line break or ';'", what, text));
}

void check_one_line(const PointRequest& point)
{
    for (const auto& alter : point.alters) {
        one_line(alter.target, "alter target");
        one_line(alter.value, "alter value");
    }
    for (const auto& measure : point.measures) {
        one_line(measure.name, "measure name");
        one_line(measure.spec, "measure");
    }
    for (const auto& breakpoint : point.stops)
        for (const auto& condition : breakpoint)
            one_line(condition, "stop condition");
    for (const auto& node : point.waveforms)
        one_line(node, "waveform node");
    one_line(point.waveform_file, "waveform file");
}

}  // namespace

bool in_block(const std::string& line)
{
    size_t depth = line.find_first_not_of('>');
    return depth != std::string::npos && depth > 0 && line[depth] == ' ';
}

std::string point_text(const PointRequest& point)
{
    check_one_line(point);
    std::string text;
    for (const auto& alter : point.alters)
        text += fmt::format("alter {}={}\n", alter.target, alter.value);
    // The method is set on every point because an option holds in the session
    text += fmt::format("option method={}\n", point.gear ? "gear" : "trap");

    // Measured stop
    for (const auto& breakpoint : point.stops) {
        if (breakpoint.empty())
            throw std::runtime_error("a stop breakpoint needs a condition");
        text += "stop";
        for (const auto& condition : breakpoint)
            text += " when " + condition;
        text += "\n";
    }
    text += fmt::format("tran {} {} 0 {}\n", spice_number(point.tmax), spice_number(point.tstop),
                        spice_number(point.tmax));
    for (const auto& measure : point.measures) {
        if (measure.final)
            text += fmt::format("let {} = {}[length(time)-1]\necho @@meas {}\nprint {}\n", measure.name,
                                measure.spec, measure.name, measure.name);
        else
            text += fmt::format("echo @@meas {}\nmeas tran {} {}\n", measure.name, measure.name, measure.spec);
    }

    // One time column for every node, ten digits after the point
    if (!point.waveforms.empty()) {
        text += "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n";
        text += "wrdata " + point.waveform_file;
        for (const auto& node : point.waveforms)
            text += fmt::format(" v({})", node);
        text += "\n";
    }

    // A breakpoint outlives its run in the session
    if (!point.stops.empty())
        text += "delete all\n";
    return text;
}

std::vector<std::string> measure_names(const PointRequest& point)
{
    std::vector<std::string> names;
    for (const auto& measure : point.measures)
        names.push_back(measure.name);
    return names;
}

std::string pwl_vector(const std::vector<std::pair<double, double>>& corners)
{
    std::string text = "[";
    for (const auto& [time, value] : corners)
        text += fmt::format(" {} {}", spice_number(time), spice_number(value));
    return text + " ]";
}

Session::Session(const std::string& run_dir, const std::string& deck_text,
                 const std::string& spiceinit_text)
    : deck_(deck_text), run_dir_(run_dir)
{
    fs::create_directories(run_dir);
    {
        std::ofstream deck(fs::path(run_dir) / "deck.sp");
        deck << deck_text;
        std::ofstream init(fs::path(run_dir) / ".spiceinit");
        init << spiceinit_text;
        if (!deck || !init)
            throw std::runtime_error(fmt::format("cannot write the deck in {}", run_dir));
    }

    // Close-on-exec, so no session's ngspice holds another's input open
    int to_child[2];
    int from_child[2];
    if (pipe2(to_child, O_CLOEXEC) != 0)
        throw std::runtime_error("cannot create pipes for ngspice");
    if (pipe2(from_child, O_CLOEXEC) != 0) {
        close(to_child[0]);
        close(to_child[1]);
        throw std::runtime_error("cannot create pipes for ngspice");
    }

    try {
        pid_ = fork_child("ngspice");
    } catch (...) {
        for (int fd : {to_child[0], to_child[1], from_child[0], from_child[1]})
            close(fd);
        throw;
    }
    if (pid_ == 0) {
        // Child: one thread, run folder, merged output
        dup2(to_child[0], STDIN_FILENO);
        dup2(from_child[1], STDOUT_FILENO);
        dup2(from_child[1], STDERR_FILENO);
        close(to_child[0]);
        close(to_child[1]);
        close(from_child[0]);
        close(from_child[1]);
        if (chdir(run_dir.c_str()) != 0)
            _exit(126);
        setenv("OMP_NUM_THREADS", "1", 1);
        // The prompt's line editor redraws long commands by the terminal
        // type, so a fixed type keeps the logs alike on every machine
        setenv("TERM", "dumb", 1);
        execlp("ngspice", "ngspice", "-p", "deck.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    close(to_child[0]);
    close(from_child[1]);
    to_child_   = to_child[1];
    from_child_ = from_child[0];
    signal(SIGPIPE, SIG_IGN);

    // Circuit loaded; a failed load ends the process here, since no
    // destructor runs for a constructor that throws
    auto start = std::chrono::steady_clock::now();
    try {
        send("echo @@bay-miller-loaded\n");
        read_until("@@bay-miller-loaded");
    } catch (...) {
        end_process();
        throw;
    }
    load_seconds_ = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

Session::~Session()
{
    end_process();
}

// A session that failed is killed, because ngspice left inside an open
// block prints its prompt without end once its input closes
void Session::end_process()
{
    if (broken_ && pid_ > 0) {
        kill(-pid_, SIGKILL);
        kill(pid_, SIGKILL);
    }
    if (to_child_ >= 0) {
        if (!broken_) {
            const char quit[] = "quit\n";
            ssize_t ignored = write(to_child_, quit, sizeof(quit) - 1);
            (void)ignored;
        }
        close(to_child_);
        to_child_ = -1;
    }
    if (from_child_ >= 0) {
        std::array<char, 4096> buffer;
        while (true) {
            ssize_t got = read(from_child_, buffer.data(), buffer.size());
            if (got > 0 || (got < 0 && errno == EINTR))
                continue;
            break;
        }
        close(from_child_);
        from_child_ = -1;
    }
    if (pid_ > 0) {
        wait_child(pid_);
        pid_ = -1;
    }
}

void Session::send(const std::string& text)
{
    size_t done = 0;
    while (done < text.size()) {
        ssize_t wrote = write(to_child_, text.data() + done, text.size() - done);
        if (wrote < 0) {
            if (errno == EINTR)
                continue;
            broken_ = true;
            throw std::runtime_error("ngspice closed its input");
        }
        done += static_cast<size_t>(wrote);
    }
}

std::string Session::read_until(const std::string& sentinel)
{
    std::array<char, 65536> buffer;
    std::string log;
    bool        blocked = false;
    while (true) {
        // Whole lines only, so the sentinel is matched as a line of its own
        size_t line_end;
        while ((line_end = pending_.find('\n')) != std::string::npos) {
            std::string line = pending_.substr(0, line_end);
            pending_.erase(0, line_end + 1);
            if (!line.empty() && line.back() == '\r')
                line.pop_back();
            if (line == sentinel)
                return log;
            log += line;
            log += '\n';
            if (in_block(line)) {
                blocked = true;
                break;
            }
        }

        // ngspice prompts with '>' once a line, '>>' two deep, inside an
        // unclosed control block. The point's own commands open none, so the
        // sentinel's echo went into the block and will never be printed.
        if (blocked || in_block(pending_)) {
            broken_ = true;
            throw std::runtime_error(fmt::format(
                "ngspice in {} waits for input inside an unclosed control block, so the point cannot end; "
                "last output:\n{}{}",
                run_dir_, log.size() > 2000 ? log.substr(log.size() - 2000) : log, pending_.substr(0, 200)));
        }

        ssize_t got = read(from_child_, buffer.data(), buffer.size());
        if (got < 0 && errno == EINTR)
            continue;
        if (got <= 0) {
            broken_ = true;
            throw std::runtime_error(fmt::format(
                "ngspice in {} exited before the point ended; last output:\n{}", run_dir_,
                log.size() > 2000 ? log.substr(log.size() - 2000) : log));
        }
        pending_.append(buffer.data(), static_cast<size_t>(got));
    }
}

std::string Session::run_commands(const std::string& commands)
{
    if (broken_)
        throw std::runtime_error(fmt::format("the ngspice session in {} has failed and takes no more commands",
                                             run_dir_));
    ++points_;
    std::string sentinel = fmt::format("@@bay-miller-point-{}", points_);
    std::string text = commands;
    if (!text.empty() && text.back() != '\n')
        text += '\n';
    text += fmt::format("echo {}\n", sentinel);
    send(text);
    return read_until(sentinel);
}

std::string Session::run(const PointRequest& point)
{
    // The cache key is this same text, so a point is keyed by what ran; the
    // profile lines follow it and stay out of the key
    std::string commands = point_text(point);
    commands += "echo @@profile\nrusage trantime\nprint time[length(time)-1]\n";
    commands += "destroy all\n";

    auto start = std::chrono::steady_clock::now();
    std::string log = run_commands(commands);
    last_cost_.wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    // A run that failed before its transient ended has no profile
    if (auto profile = parse_profile(log)) {
        last_cost_.transient = profile->transient_total - transient_total_;
        last_cost_.reached = profile->reached;
        transient_total_ = profile->transient_total;
    } else {
        last_cost_.transient = NAN;
        last_cost_.reached = NAN;
    }

    std::ofstream out(fs::path(run_dir_) / "point.log");
    out << commands << "----\n" << log;
    return log;
}

std::optional<ProfileLines> parse_profile(const std::string& log)
{
    size_t at = log.rfind("\n@@profile\n");
    if (at == std::string::npos && log.compare(0, 10, "@@profile\n") != 0)
        return std::nullopt;
    std::istringstream lines(log.substr(at == std::string::npos ? 0 : at + 1));
    std::string line;
    std::optional<double> transient, reached;
    auto number_after = [](const std::string& text, const std::string& head) -> std::optional<double> {
        if (text.compare(0, head.size(), head) != 0)
            return std::nullopt;
        std::string rest = text.substr(head.size());
        char* end = nullptr;
        double value = std::strtod(rest.c_str(), &end);
        if (end == rest.c_str() || rest.find_first_not_of(" \t", end - rest.c_str()) != std::string::npos
            || !std::isfinite(value))
            return std::nullopt;
        return value;
    };
    while (std::getline(lines, line)) {
        if (auto value = number_after(line, "Transient analysis time = "))
            transient = value;
        if (auto value = number_after(line, "time[length(time)-1] = "))
            reached = value;
    }
    if (!transient || !reached)
        return std::nullopt;
    return ProfileLines{*transient, *reached};
}

std::string spiceinit_text(const std::string& model_library)
{
    std::filesystem::path path = std::filesystem::path(model_library).parent_path() / "spinit";
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read the kit's ngspice init {}", path.string()));
    std::ostringstream text;
    text << in.rdbuf();

    // ngspice starts a second, busy thread unless told otherwise, which costs
    // a core per session for no speed (8.2 s against 9.1 s for 200 points)
    text << "\nset num_threads=1\n";
    return text.str();
}

const std::string& ngspice_version()
{
    static std::once_flag once;
    static std::string version;
    std::call_once(once, [] {
        // Through fork_child, so an interrupt ends this ngspice as well
        int output[2];
        if (pipe2(output, O_CLOEXEC) != 0)
            throw std::runtime_error("cannot create a pipe for ngspice -v");
        pid_t pid;
        try {
            pid = fork_child("ngspice");
        } catch (...) {
            close(output[0]);
            close(output[1]);
            throw;
        }
        if (pid == 0) {
            int nothing = open("/dev/null", O_RDONLY);
            if (nothing >= 0)
                dup2(nothing, STDIN_FILENO);
            dup2(output[1], STDOUT_FILENO);
            dup2(output[1], STDERR_FILENO);
            execlp("ngspice", "ngspice", "-v", static_cast<char*>(nullptr));
            _exit(127);
        }
        close(output[1]);
        std::string text;
        std::array<char, 512> buffer;
        while (true) {
            ssize_t got = read(output[0], buffer.data(), buffer.size());
            if (got > 0)
                text.append(buffer.data(), static_cast<size_t>(got));
            else if (!(got < 0 && errno == EINTR))
                break;
        }
        close(output[0]);
        int status = wait_child(pid);

        std::istringstream lines(text);
        std::string line;
        while (std::getline(lines, line))
            if (line.find("ngspice-") != std::string::npos) {
                while (!line.empty() && line.back() == '\r')
                    line.pop_back();
                version = line;
                break;
            }
        if (version.empty() || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
            throw std::runtime_error("ngspice -v printed no version line; is ngspice installed?");
    });
    return version;
}

}  // namespace bm::spice
