// ============================================================================
// session.h   persistent ngspice process fed on standard input
// ============================================================================
#pragma once

#include <map>
#include <string>

namespace bm::spice {

// One transient point on the loaded circuit
struct PointRequest {
    std::map<std::string, double> params;   // alterparam values, SI units
    double      tstop  = 0;                  // s
    double      tmax   = 0;                  // s, maximum step
    bool        gear   = false;              // Gear integration in place of trapezoidal
};

// The commands that run a point on the loaded deck, also its cache key
std::string point_text(const PointRequest& point);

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

// The version line ngspice prints (`ngspice -v`), read once
const std::string& ngspice_version();

}  // namespace bm::spice
