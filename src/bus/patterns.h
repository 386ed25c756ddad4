// ============================================================================
// patterns.h   coupled bus patterns, pickers and skew rule
// ============================================================================
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace bm::bus {

// What drives a neighbour of the victim
enum class Source { held, driver, fast, slow };

enum class Pattern {
    quiet,
    in_phase,
    out_of_phase,
    in_phase_fast,
    out_of_phase_fast,
    in_phase_slow,
    out_of_phase_slow,
    in_phase_fast_slow,
    out_of_phase_fast_slow,
    in_phase_slow_fast,
    out_of_phase_slow_fast,
    glitch,
    glitch_fast
};

// The eleven delay patterns and the two glitch patterns, in table order
const std::vector<Pattern>& delay_patterns();
const std::vector<Pattern>& glitch_patterns();

const char* pattern_name(Pattern pattern);
const char* source_name(Source source);   // held, driver, fast, slow
bool        is_glitch(Pattern pattern);

// Source of the left (lower bit) and right neighbour
Source left_source(Pattern pattern);
Source right_source(Pattern pattern);

// Direction of a neighbour against the victim's: +1 with it, -1 against it,
// 0 held. Glitch patterns give +1: the neighbours move towards the rail the
// victim is not held at, the edge a switching victim would make.
int neighbour_sense(Pattern pattern);

// Boolean switch factor: +1 in phase, 0 quiet, -1 out of phase; throws for
// the glitch patterns, whose victim does not switch
int boolean_switch_factor(Pattern pattern);

// A pattern's coupled delay, s
struct PatternDelay {
    Pattern pattern;
    double  delay;
};

// Index of the smallest and of the largest delay; the earlier entry wins a
// tie. An empty list, a glitch pattern or a non-finite delay throws.
size_t fastest_pattern(const std::vector<PatternDelay>& delays);
size_t slowest_pattern(const std::vector<PatternDelay>& delays);

// Entries whose delay lies within max(1% of the extreme's delay, 2 ps) of
// the entry at index extreme, itself included, in list order. These near
// ties all stand for the extreme when a model is scored, so that a pick
// decided by a fraction of a picosecond does not decide a score.
constexpr double near_fraction = 0.01;
constexpr double near_floor    = 2e-12;   // s
std::vector<size_t> near_extreme(const std::vector<PatternDelay>& delays, size_t extreme);

// Skew rule at the driving point: a fast source's near-end slew must reach
// at most 0.8 and a slow one's at least 1.5 times the near-end slew of the
// victim driver's output in the quiet pattern
constexpr double fast_skew_limit = 0.8;
constexpr double slow_skew_limit = 1.5;

// Whether a source's ratio meets its limit; held, driver, a non-finite or
// non-positive ratio throws
bool skew_met(Source source, double ratio);

// Whether a neighbour's slew ratio along the wire lies outside the band
// between the two limits; a ratio strictly inside it marks a skewed case
// "not skewed along the wire". A non-finite or non-positive ratio throws.
bool skewed_along_wire(double ratio);

// The pattern of a name, as pattern_name gives it; an unknown name throws
Pattern pattern_from_name(const std::string& name);

// Thevenin resistance whose Elmore estimate on the source's own net gives
// target_slew from 20% to 80%: ln(4) x (R (c_wire + c_load) + R_wire
// (c_wire / 2 + c_load)) = target_slew, with c_wire the net's ground and
// coupling capacitance, coupling counted once. Throws when no positive
// resistance reaches the target or an input is not finite and positive.
double slow_source_resistance(double target_slew, double wire_ohm, double wire_f, double load_f);

}  // namespace bm::bus
