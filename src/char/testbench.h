// ============================================================================
// testbench.h   cell testbench, point stimulus and point rules
// ============================================================================
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "char/arcs.h"
#include "kit/corner.h"
#include "kit/kit_library.h"
#include "spice/measure.h"
#include "spice/pool.h"

namespace bm::characterise {

// Library units in SI
struct Units {
    double time = 1e-9;          // seconds per time_unit
    double capacitance = 1e-12;  // farads per capacitive_load_unit
};
Units library_units(const kit::KitHeader& header);

// What every deck and point of one corner is built from
struct CharContext {
    kit::Kit       kit;
    kit::Corner    corner;
    std::string    corner_name;
    kit::KitHeader header;
    Units          units;
};

// One loaded circuit per cell: every input an ideal PWL source, the output
// loaded by an ideal capacitor, both set by `alter` for each point
struct CellPlan {
    const kit::KitCell*      cell = nullptr;
    std::string              output;
    std::vector<std::string> inputs;
    std::vector<ArcEdge>     arcs;
    std::string              deck;
};
CellPlan plan_cell(const CharContext& context, const kit::KitCell& cell);

// A cell testbench from a template: every input an ideal PWL source vin_PIN,
// the rails, models and cell filled in, and the extra values given
std::string render_cell_deck(const CharContext& context, const kit::KitCell& cell, const std::string& output,
                             const std::vector<std::string>& inputs, const std::string& template_name,
                             std::map<std::string, std::string> values);

// Input pin's source name as the testbenches spell it (vin_te_b)
std::string source_name(const std::string& pin);

// One point: the switching pin, the side levels and the table indices
struct Stimulus {
    std::string                 pin;
    Edge                        input_edge  = Edge::rise;
    Edge                        output_edge = Edge::rise;
    std::map<std::string, bool> sides;
    double                      slew = 0;        // library units
    double                      load = 0;        // library units
    bool                        charge = false;  // also integrate the pin's source current
};

// Stop time, maximum step and the output edge they were set for, seconds
struct PointTiming {
    double tstop = 0;
    double tmax  = 0;
    double edge  = 0;
};

// What a point is judged against
struct PointCheck {
    double vdd = 0;
    Edge   output_edge = Edge::rise;
    double input_cross = 0;   // s, input at its delay threshold
    double input_slew = 0;    // s, the table's slew value
    double ramp_end = 0;      // s, input at its final rail
    double derate = 1;
    std::string charge_measure;   // empty where the point takes no charge
    double      charge_end = 0;   // s, end of the charge window
};

struct PointValue {
    double delay = 0;   // s
    double slew  = 0;   // s, derated
    double tail  = 0;   // s, output crossing after the ramp ends (negative within the ramp)
    double charge = 0;  // C, pin source current integrated over the charge window
};

// A charge point integrates its pin's source current from the ramp start to
// 1 ns after the ramp ends, whatever the stop time
constexpr double charge_settle = 1e-9;

struct PointFailure : std::runtime_error {
    PointFailure(const std::string& what, bool unsettled_output)
        : std::runtime_error(what), unsettled(unsettled_output)
    {
    }
    bool unsettled;
};

// Fraction of the swing by which the output may miss its final rail
constexpr double settle_limit = 0.01;

// Settle, single crossing, edge order and causality, and for a charge point
// the window it was integrated over; throws PointFailure
PointValue evaluate_point(const spice::Measures& measures, const PointCheck& check);

// Alters, transient and measures of one point, with its check. evaluate
// throws PointFailure; unsettled tells, from the measures of a failed run,
// whether a longer stop time may help.
struct Prepared {
    spice::PointRequest                                request;
    PointCheck                                         check;
    std::function<PointValue(const spice::Measures&)>  evaluate;
    std::function<bool(const spice::Measures&)>        unsettled;
};
Prepared prepare(const CharContext& context, const CellPlan& plan, const Stimulus& stimulus,
                 const PointTiming& timing, bool gear);

// The same with the input ramp starting at `start` seconds
Prepared prepare_at(const CharContext& context, const CellPlan& plan, const Stimulus& stimulus,
                    const PointTiming& timing, bool gear, double start);

// PWL alters of every input: the stimulus pin ramps from `start`, the others
// hold their side levels
std::vector<spice::Alter> input_alters(const CharContext& context, const std::vector<std::string>& inputs,
                                       const Stimulus& stimulus, double start);

// A testbench as the point runner sees it: how a point is prepared, when its
// input ramp ends, and the least stop time its fixture needs (seconds)
struct Bench {
    std::string                                                          deck;
    std::function<Prepared(const Stimulus&, const PointTiming&, bool)> prepare;
    std::function<double(const Stimulus&)>                               ramp_end;
    std::function<double(const Stimulus&)>                               stop_floor;
};

// The combinational testbench of templates/cell_arc.sp
Bench combinational_bench(const CharContext& context, const CellPlan& plan);

// Input ramp of a point in seconds, 0 to 100%
double ramp_seconds(const CharContext& context, const Stimulus& stimulus);

// Stop time and step from the output's own time, learned per point as an
// effective resistance: the output part (its slew, or its crossing after the
// input ramp when that is later) and its slew, each over the load plus a
// guessed 2 fF of output node. The nearest point already run is used (same
// slew and the next smaller load where there is one). Before any point a
// weak 10 kohm driver is assumed, so the first stop time errs long.
// The maximum step is the smaller of the stop time and the expected output
// edge, each divided by its count
struct StepLimits {
    double steps_per_stop = 1000;
    double steps_per_edge = 40;
};

class EdgeEstimator {
public:
    PointTiming timing(double slew, double ramp_end, double load, const StepLimits& limits) const;
    void        learn(double slew, double load, const PointValue& value);

    struct Learned {
        double output = 0;   // ohm, output part per farad
        double edge   = 0;   // ohm, output slew per farad
    };
    Learned nearest(double slew, double load) const;

private:
    std::map<std::pair<double, double>, Learned> learned_;
};

// Two runs of one point, the second with a 4x smaller step, agree when delay
// and slew each differ by at most 0.5% or 0.2 ps, whichever is larger.
// Returns the disagreement, or an empty string.
std::string step_disagreement(const PointValue& coarse, const PointValue& fine);

// A job whose step check failed; its points run again with a finer step
struct StepDisagreement : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct PointOutcome {
    PointValue       value;
    spice::Measures  measures;
    PointTiming      timing;         // that the kept run used, after any rerun
    bool             gear = false;
};

// Step checks by count: the first point and every step_check_every-th after
// it, counted separately for each switching pin, input edge and side state,
// so that each state of a group is checked on its own step
class StepCheckSchedule {
public:
    bool due(const std::string& key);

private:
    std::map<std::string, int> asked_;
};

// Runs a job's points by the step rules. Stop time and step are learned
// separately for each switching pin, input edge and side state. A point whose edge came out under
// half the expected one runs again with the step set from its own edge. The
// points that StepCheckSchedule names run again with a 4x smaller step, and
// a disagreement throws StepDisagreement.
class PointRunner {
public:
    PointRunner(const CharContext& context, const Bench& bench, spice::JobContext& job, const StepLimits& limits);

    PointOutcome run(const Stimulus& stimulus, const std::string& label);

    int reruns() const { return reruns_; }
    int edge_reruns() const { return edge_reruns_; }
    int step_checks() const { return step_checks_; }

private:
    PointOutcome attempt(const Stimulus& stimulus, PointTiming timing, bool gear, const std::string& label);

    const CharContext& context_;
    const Bench&       bench_;
    spice::JobContext& job_;
    StepLimits         limits_;
    std::map<std::string, EdgeEstimator> estimators_;   // one per pin, edge and side state
    StepCheckSchedule  schedule_;
    int                reruns_      = 0;
    int                edge_reruns_ = 0;
    int                step_checks_ = 0;
};

constexpr int step_check_every    = 32;
constexpr int max_step_reductions = 2;

struct StepSummary {
    StepLimits limits;            // that passed the step check
    int        reductions  = 0;
    int        step_checks = 0;
    int        reruns      = 0;   // after a failed point
    int        edge_reruns = 0;   // after an edge under half the expected one
};

// Runs a job body with a fresh PointRunner, and again with both step counts
// 4x larger after each StepDisagreement, at most max_step_reductions times.
// A job that still disagrees throws with the point and both values.
StepSummary run_with_step_control(const CharContext& context, const Bench& bench, spice::JobContext& job,
                                  const std::function<void(PointRunner&)>& body);

}  // namespace bm::characterise
