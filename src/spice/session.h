// ============================================================================
// session.h   persistent ngspice process fed on standard input
// ============================================================================
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace bm::spice {

// An instance value set before a point: a device (cload) or a device
// parameter (@vin_a[pwl]), with a number or a vector as its value
struct Alter {
    std::string target;
    std::string value;
};

// A measure sent after the transient as `meas tran NAME SPEC`, or with
// final set, the last sample of the vector SPEC (v(Y)) printed as NAME
struct MeasureCommand {
    std::string name;
    std::string spec;
    bool        final = false;
};

// One transient point on the loaded circuit
struct PointRequest {
    std::vector<Alter>          alters;
    std::vector<MeasureCommand> measures;
    double tstop = 0;        // s
    double tmax  = 0;        // s, maximum step
    bool   gear  = false;    // Gear integration in place of trapezoidal

    // Measured stop: each entry is one breakpoint whose conditions (v(y) >
    // 1.4925, time > 1e-9) must all hold, and the transient ends at the first
    // breakpoint met; tstop stays the limit when none is
    std::vector<std::vector<std::string>> stops;

    // Node voltages written after the measures to waveform_file in the run
    // folder, when any are named
    std::vector<std::string> waveforms;
    std::string              waveform_file = "wave.txt";
};

// Relative rounding of a value that ngspice prints to seven digits
constexpr double print_tolerance = 1e-6;

// Stop conditions that hold while a vector (v(y)) lies within margin of a level
std::vector<std::string> within(const std::string& vector, double level, double margin);

// The commands that run a point on the loaded deck, also its cache key.
// Throws when a value holds a line break.
std::string point_text(const PointRequest& point);

// A line that starts with ngspice's prompt inside an open control block
// ('> ' one deep, '>> ' two deep)
bool in_block(const std::string& line);

// Names of the point's measures, in order
std::vector<std::string> measure_names(const PointRequest& point);

// PWL vector text for `alter @source[pwl]`, from (time, value) pairs
std::string pwl_vector(const std::vector<std::pair<double, double>>& corners);

class Session {
public:
    // Writes the deck and .spiceinit into run_dir and starts `ngspice -p` there
    Session(const std::string& run_dir, const std::string& deck_text,
            const std::string& spiceinit_text);
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Runs one point and returns its part of the log. Throws when ngspice
    // exits or waits inside a control block that the commands left open;
    // the session then takes no more commands, and its process is killed.
    std::string run(const PointRequest& point);

    // Control commands, one a line, followed by the session's sentinel
    std::string run_commands(const std::string& commands);

    int pid() const { return pid_; }

    const std::string& deck_text() const { return deck_; }
    int points_run() const { return points_; }

    // Cost of the last point: wall time of its commands, ngspice's own
    // transient time, and the time its transient reached (s); the last two
    // are NaN where the point's log held no profile
    struct PointCost {
        double wall      = 0;
        double transient = 0;
        double reached   = 0;
    };
    const PointCost& last_cost() const { return last_cost_; }

    // Wall time from the start of ngspice to the circuit loaded (s)
    double load_seconds() const { return load_seconds_; }

private:
    std::string read_until(const std::string& sentinel);
    void        send(const std::string& text);
    void        end_process();

    std::string deck_;
    std::string run_dir_;
    int         pid_      = -1;
    int         to_child_ = -1;
    int         from_child_ = -1;
    int         points_   = 0;
    bool        broken_   = false;
    std::string pending_;
    double      load_seconds_ = 0;
    double      transient_total_ = 0;   // ngspice's count, which runs on over the session
    PointCost   last_cost_;
};

// The two profile lines that Session::run asks ngspice for after a point:
// the session's transient time so far and the point's last time point.
// Empty when either is missing or garbled, as after a failed transient.
struct ProfileLines {
    double transient_total = 0;   // s
    double reached         = 0;   // s
};
std::optional<ProfileLines> parse_profile(const std::string& log);

// The kit's own ngspice init, spinit beside its models library, with one
// thread a session
std::string spiceinit_text(const std::string& model_library);

// The version line ngspice prints (`ngspice -v`), read once
const std::string& ngspice_version();

}  // namespace bm::spice
