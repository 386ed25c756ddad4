// ============================================================================
// disable_compare.h   disable candidates against Z released through a pull
// ============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "char/characterise.h"
#include "char/three_state.h"

namespace bm::characterise {

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

constexpr double disable_ratio_low  = 0.8;   // candidate delay over the driver's release time
constexpr double disable_ratio_high = 1.6;
constexpr double release_settle     = 1e-9;  // s after the ramp, for Z to make its move

// ----------------------------------------------------------------------------
// Release
// ----------------------------------------------------------------------------

// Z released through the pull while the enable pin turns the driver off,
// and the same move from the same level behind an ideal switch that opens
// at the enable pin's threshold, both timed from that threshold
struct ReleaseFigures {
    double driven      = 0;   // V, Z against the pull with the driver on
    double release     = 0;   // s
    double switch_move = 0;   // s

    // The driver's own part of the release
    double net() const { return release - switch_move; }
};

// One release at a stimulus of a disable arc (the enable pin's disabling
// edge, its sides, slew and load); throws PointFailure when Z never makes
// its move or the switch does not hold Z at the driven level
ReleaseFigures measure_release(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state,
                               const Stimulus& stimulus, spice::JobContext& job);

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

// Both disable edges at one slew and the smallest load; index 0 is 0 to Z
// (cell_rise), 1 is 1 to Z (cell_fall)
struct DisablePoint {
    double                           slew = 0;   // library units
    double                           load = 0;
    ReleaseFigures                   release[2];
    std::vector<std::array<double, 2>> delay;      // s, one pair a candidate, in candidate order
};

struct DisableComparison {
    std::vector<DisablePoint> points;   // smallest, middle and largest slew
    std::string               error;    // the run that failed, where one did
};

// Kind of a candidate's first miss
enum class DisableMiss { none, band, order, release };

struct CandidateVerdict {
    bool        pass  = false;
    std::string reason;                     // the first miss, where it fails
    DisableMiss miss  = DisableMiss::none;
    size_t      point = 0;                  // index of the point of the first miss
};

// A candidate passes when, at every point, both edges lie within the ratio
// band of the release and both kinds order the two edges alike. A release
// that is not positive gives no ratio and fails as a miss of the release.
// Throws when a point lacks the candidate's figures.
CandidateVerdict judge_candidate(const DisableComparison& comparison, size_t candidate);

// Index of the first candidate that passes, or -1
int first_passing(const DisableComparison& comparison);

// Every candidate and the release at the smallest, middle and largest slew
// of the disable arcs' grid, at its smallest load: one job on the release
// deck and one on the disable deck
std::vector<spice::Job> disable_comparison_jobs(const CharContext& context, const CellPlan& plan,
                                                const ThreeStatePlan& three_state, DisableComparison& result);

// Why the disable arcs are not written, or empty when the candidate that
// `char` characterises is the first that passes
std::string disable_left_out(const DisableComparison& comparison);

// Report section of the comparison
std::string comparison_text(const DisableComparison& comparison, const Units& units);

}  // namespace bm::characterise
