// ============================================================================
// session.h   persistent ngspice process fed on standard input
// ============================================================================
#pragma once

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

// A measure sent after the transient as `meas tran NAME SPEC`
struct MeasureCommand {
    std::string name;
    std::string spec;
};

// One transient point on the loaded circuit
struct PointRequest {
    std::vector<Alter>          alters;
    std::vector<MeasureCommand> measures;
    double tstop = 0;        // s
    double tmax  = 0;        // s, maximum step
    bool   gear  = false;    // Gear integration in place of trapezoidal

    // Node voltages written after the measures to waveform_file in the run
    // folder, when any are named
    std::vector<std::string> waveforms;
    std::string              waveform_file = "wave.txt";
};

// The commands that run a point on the loaded deck, also its cache key
std::string point_text(const PointRequest& point);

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

    // Runs one point and returns its part of the log. Throws when ngspice exits.
    std::string run(const PointRequest& point);

    const std::string& deck_text() const { return deck_; }
    int points_run() const { return points_; }

private:
    std::string read_until(const std::string& sentinel);
    void        send(const std::string& text);

    std::string deck_;
    std::string run_dir_;
    int         pid_      = -1;
    int         to_child_ = -1;
    int         from_child_ = -1;
    int         points_   = 0;
    std::string pending_;
};

// The kit's own ngspice init, spinit beside its models library, with one
// thread a session
std::string spiceinit_text(const std::string& model_library);

// The version line ngspice prints (`ngspice -v`), read once
const std::string& ngspice_version();

}  // namespace bm::spice
