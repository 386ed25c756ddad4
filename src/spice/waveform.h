// ============================================================================
// waveform.h   node waveforms written by ngspice wrdata
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace bm::spice {

// Node voltages on one shared time axis, s and V
struct Waveforms {
    std::vector<double>                        time;
    std::map<std::string, std::vector<double>> nodes;   // keyed by node name, without v( )

    // The node's samples; throws when the node is missing
    const std::vector<double>& at(const std::string& node) const;
};

// Reads the table that `wrdata` writes under wr_singlescale and wr_vecnames:
// a header line "time v(a) v(b) ...", then one row of numbers a time point.
// Throws on a missing file, a header without time or without one of the
// nodes, a row of the wrong width, an unparsed or non-finite number, time
// that does not rise, fewer than two rows, or a last row short of tstop
// (relative 1e-6), which is how a truncated file shows.
Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& nodes, double tstop);

// Linear interpolation at t; t outside the time span throws
double value_at(const std::vector<double>& time, const std::vector<double>& values, double t);

// First time at or after `after` where the samples reach `level`, from
// either side, by linear interpolation; throws when they never do
double first_crossing(const std::vector<double>& time, const std::vector<double>& values, double level,
                      double after);

// Last time the samples reach `level`, from either side, by linear
// interpolation, as ngspice's cross=last; throws when they never do
double last_crossing(const std::vector<double>& time, const std::vector<double>& values, double level);

}  // namespace bm::spice
