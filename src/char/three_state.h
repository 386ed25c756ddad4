// ============================================================================
// three_state.h   three-state enable, disable and output capacitance benches
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/characterise.h"
#include "char/testbench.h"

namespace bm::characterise {

// ----------------------------------------------------------------------------
// Fixture constants
// ----------------------------------------------------------------------------

constexpr double preset_open        = 20e-12;    // preset switch opens
constexpr double enable_ramp_start  = 1.02e-9;   // 1 ns after it opens
constexpr double preset_resistance  = 10;        // ohm, switch closed
constexpr double fixture_rc_stops   = 7;         // stop at least ramp end + 7 x fixture RC
constexpr double disable_fraction   = 0.1;       // driver off at 10% of its steady current
constexpr double preset_limit       = 0.01;      // output within 1% of the swing of its preset
constexpr double disable_ramp_start = 20e-12;    // enable pin ramps on the disable and release decks
constexpr double release_pull       = 30e3;      // ohm, the release's pull to the opposite rail
constexpr double release_move       = 0.1;       // share of the supply that Z moves on release

// Disable candidates, in order of preference. Each holds Z with an ideal
// source at a share of the supply from the rail that the driver drives Z to.
struct DisableCandidate {
    const char* name;
    double      share;
};
constexpr DisableCandidate disable_candidates[] = {
    {"hold_near_rail", 0.10},
    {"hold_quarter",   0.25},
    {"hold_mid",       0.50},
};

// The candidate whose tables `char` characterises and reports
constexpr DisableCandidate characterised_disable = disable_candidates[2];

// Decks of a cell with a three-state output, and its enable pin
struct ThreeStatePlan {
    std::string enable_pin;
    std::string enable_deck;
    std::string disable_deck;
    std::string release_deck;
};

// Throws when the cell has no three-state output or when the three_state
// function names other than one input
ThreeStatePlan plan_three_state(const CharContext& context, const CellPlan& plan);

// ----------------------------------------------------------------------------
// Disable measure
// ----------------------------------------------------------------------------

// The driver's current into the holding source before the enable pin moves
// must be non-zero and flow in the sense of the driven level: out of the
// driver (positive in ngspice) when Z is driven high
void check_steady_current(double current, bool driven_high);

struct DisableCheck {
    double steady      = 0;   // A, into the holding source, enable pin still enabling
    double input_cross = 0;   // s
    double ramp_end    = 0;   // s
    double fraction    = disable_fraction;
    std::string charge_measure;   // empty where the point takes no charge
    double      charge_end = 0;
};

// Delay from the input threshold to the current's last fall through the
// fraction of its steady value, which may be negative; slew is the time
// from its first fall through 90% to then, used for the step only. Throws
// PointFailure when the current before the edge is not the steady one, or
// when it ends above the fraction.
PointValue evaluate_disable(const spice::Measures& measures, const DisableCheck& check);

// ----------------------------------------------------------------------------
// Benches
// ----------------------------------------------------------------------------

// Enable: the stimulus pin is the enable pin and output_edge the edge Z makes
Bench enable_bench(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state);

// Disable: steady holds the steady current of each side state, keyed by
// state_text, measured by measure_steady_current with the same candidate
// before the points run
using SteadyCurrents = std::map<std::string, double>;
Bench disable_bench(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state,
                    const SteadyCurrents& steady, const DisableCandidate& candidate = characterised_disable);

double measure_steady_current(const CharContext& context, const CellPlan& plan,
                              const ThreeStatePlan& three_state, const std::map<std::string, bool>& sides,
                              spice::JobContext& job, const DisableCandidate& candidate = characterised_disable);

// Time at which a stimulus ramp from start crosses its input threshold
double input_cross(const CharContext& context, const Stimulus& stimulus, double start);

// A source vector that holds one level from the start
std::string hold_vector(double volts);

// Level of the holding source, V
double hold_level(const CharContext& context, const DisableCandidate& candidate, bool driven_high);

// The level that the driver drives the output to in a state of the other inputs
bool driven_level(const CellPlan& plan, const std::string& enable_pin, std::map<std::string, bool> levels);

// The enable pin's level that enables the output in a state
bool enabling_level(const CellPlan& plan, const std::string& enable_pin, std::map<std::string, bool> levels);

// Output capacitance with the driver off: the holding source ramps Z, the
// load is removed, and the stimulus pin names the output
Bench output_charge_bench(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state);

// Enable pin's disabling edge on the enable deck: Z preset to its driven
// level and left on the load when the switch opens. Z must start within 1%
// of that level and end short of the slew threshold on its side.
Bench disabling_charge_bench(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state);

// ----------------------------------------------------------------------------
// Jobs
// ----------------------------------------------------------------------------

spice::Job three_state_arc_job(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state,
                               const ArcEdge& arc, ArcResult& result);

// Enable pin on the enable deck, both edges, in every state of the other
// inputs; Z switches on the enabling edge and holds its level on the other
spice::Job enable_pin_capacitance_job(const CharContext& context, const CellPlan& plan,
                                      const ThreeStatePlan& three_state, PinCapacitance& slot, StepSummary& steps);

// The output with the driver off, on the disable deck
spice::Job output_capacitance_job(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state,
                                  PinCapacitance& slot, StepSummary& steps);

}  // namespace bm::characterise
