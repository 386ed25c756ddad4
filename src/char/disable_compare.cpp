// ============================================================================
// disable_compare.cpp   disable candidates against Z released through a pull
// ============================================================================
#include "char/disable_compare.h"

#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/deck.h"

namespace bm::characterise {

using spice::Measures;

namespace {

constexpr double release_step   = 0.05e-12;   // s, largest step on the release and switch runs
constexpr double release_probe  = 10e-12;     // s, Z read here before the enable pin moves
constexpr double switch_opening = 0.01e-12;   // s, the ideal switch's own edge
constexpr double switch_hold    = 1e-3;       // V, Z behind the closed switch within this of its level
constexpr double switch_window  = 0.3e-9;     // s after the switch opens, for the pull's own move

double measure_or_fail(const Measures& measures, const std::string& name, const std::string& what)
{
    auto found = measures.find(name);
    if (found == measures.end() || !std::isfinite(found->second))
        throw PointFailure(fmt::format("{}: measure {} failed", what, name), false);
    return found->second;
}

// Step bound for a run of stop time tstop, kept to a fixed count of steps
// on slow ramps
double step_for(double tstop)
{
    return std::max(release_step, tstop / 10000);
}

// The two disable arcs of the cell, 0 to Z first
std::array<const ArcEdge*, 2> disable_arcs(const CellPlan& plan)
{
    std::array<const ArcEdge*, 2> arcs{nullptr, nullptr};
    for (const auto& arc : plan.arcs) {
        if (arc.timing_type != "three_state_disable")
            continue;
        if (arc.states.size() != 1)
            throw std::runtime_error(fmt::format("{} {}->{}: the disable comparison takes one side state an edge, "
                                                 "the arc has {}",
                                                 plan.cell->name, arc.related_pin, arc.output_pin, arc.states.size()));
        arcs[arc.output_edge == Edge::rise ? 0 : 1] = &arc;
    }
    if (!arcs[0] || !arcs[1])
        throw std::runtime_error(fmt::format("{} has no disable arc on both edges", plan.cell->name));
    return arcs;
}

Stimulus disable_stimulus(const ArcEdge& arc, double slew, double load)
{
    const ArcState& state = arc.states.front();
    return Stimulus{arc.related_pin, state.input_edge, arc.output_edge, state.state.levels, slew, load};
}

// Smallest, middle and largest slew of the grid at its smallest load
std::vector<std::pair<double, double>> comparison_points(const ArcEdge& arc)
{
    const auto& slews = arc.timing->slew_index;
    const auto& loads = arc.loads;
    if (slews.empty() || loads.empty())
        throw std::runtime_error("the disable arc has no grid");
    return {{slews.front(), loads.front()}, {slews[slews.size() / 2], loads.front()}, {slews.back(), loads.front()}};
}

}  // namespace

// ----------------------------------------------------------------------------
// Release
// ----------------------------------------------------------------------------

ReleaseFigures measure_release(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state,
                               const Stimulus& stimulus, spice::JobContext& job)
{
    double vdd = context.corner.vdd;
    bool driven_high = driven_level(plan, three_state.enable_pin, stimulus.sides);
    double pull_rail = driven_high ? 0 : vdd;
    double ramp = ramp_seconds(context, stimulus);
    double cross = input_cross(context, stimulus, disable_ramp_start);
    std::string load = spice::spice_number(stimulus.load * context.units.capacitance);
    std::string output = fmt::format("v({})", plan.output);
    std::string what = fmt::format("release {} {}", state_text(stimulus.sides), stimulus.slew);

    // Driver on against the pull, then turned off
    ReleaseFigures figures;
    spice::PointRequest release;
    release.tstop = disable_ramp_start + ramp + release_settle;
    release.tmax = step_for(release.tstop);
    release.alters.push_back({"cload", load});
    for (auto& alter : input_alters(context, plan.inputs, stimulus, disable_ramp_start))
        release.alters.push_back(alter);
    release.alters.push_back({"@vpull[pwl]", hold_vector(pull_rail)});
    release.alters.push_back({"@vclose[pwl]", hold_vector(0)});
    spice::PointRequest steady = release;
    steady.tstop = disable_ramp_start;
    steady.tmax = step_for(steady.tstop);
    steady.measures = {{"z_driven", fmt::format("find {} at={}", output, spice::spice_number(release_probe))}};
    figures.driven = measure_or_fail(job.measure(steady), "z_driven", what);

    double moved = figures.driven + (driven_high ? -1 : 1) * release_move * vdd;
    release.measures = {{"t_moved", fmt::format("when {}={} cross=1", output, spice::spice_number(moved))}};
    Measures released = job.measure(release);
    figures.release = measure_or_fail(released, "t_moved", what) - cross;

    // Driver held off, Z behind the switch until the threshold
    auto held = stimulus.sides;
    held[three_state.enable_pin] = !enabling_level(plan, three_state.enable_pin, stimulus.sides);
    Stimulus quiet{"none", stimulus.input_edge, stimulus.output_edge, held, stimulus.slew, stimulus.load};
    spice::PointRequest moving;
    moving.tstop = cross + switch_window;
    moving.tmax = step_for(moving.tstop);
    moving.alters.push_back({"cload", load});
    for (auto& alter : input_alters(context, plan.inputs, quiet, disable_ramp_start))
        moving.alters.push_back(alter);
    moving.alters.push_back({"@vpull[pwl]", hold_vector(pull_rail)});
    moving.alters.push_back({"@vlevel[pwl]", hold_vector(figures.driven)});
    moving.alters.push_back(
        {"@vclose[pwl]", spice::pwl_vector({{0, 1}, {cross, 1}, {cross + switch_opening, 0}})});
    moving.measures = {
        {"z_held", fmt::format("find {} at={}", output, spice::spice_number(cross - release_probe / 10))},
        {"t_moved", fmt::format("when {}={} cross=1", output, spice::spice_number(moved))}};
    Measures switched = job.measure(moving);
    double z_held = measure_or_fail(switched, "z_held", what);
    if (std::fabs(z_held - figures.driven) > switch_hold)
        throw PointFailure(fmt::format("{}: Z is at {:.4f} V behind the closed switch, not the driven {:.4f} V", what,
                                       z_held, figures.driven),
                           false);
    figures.switch_move = measure_or_fail(switched, "t_moved", what) - cross;
    if (!(figures.switch_move > 0))
        throw PointFailure(fmt::format("{}: Z moves before the switch opens", what), false);
    return figures;
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

CandidateVerdict judge_candidate(const DisableComparison& comparison, size_t candidate)
{
    if (comparison.points.empty())
        throw std::runtime_error("the disable comparison has no point");
    static const char* edges[2] = {"0 to Z", "1 to Z"};
    for (size_t index = 0; index < comparison.points.size(); ++index) {
        const DisablePoint& point = comparison.points[index];
        if (candidate >= point.delay.size())
            throw std::runtime_error(fmt::format("candidate {} has no delay at slew {}", candidate, point.slew));
        const auto& delay = point.delay[candidate];
        std::string at = fmt::format("slew {:.6g}", point.slew);
        for (int edge = 0; edge < 2; ++edge) {
            double net = point.release[edge].net();
            if (!std::isfinite(delay[edge]) || !std::isfinite(net))
                throw std::runtime_error(fmt::format("{} {}: a figure is not a number", at, edges[edge]));
            if (!(net > 0))
                return {false,
                        fmt::format("{} {}: the driver's release time {:.2f} ps is not positive", at, edges[edge],
                                    net / 1e-12),
                        DisableMiss::release, index};
            double ratio = delay[edge] / net;
            if (ratio < disable_ratio_low || ratio > disable_ratio_high)
                return {false,
                        fmt::format("{} {}: ratio {:.3f} outside {} to {}", at, edges[edge], ratio, disable_ratio_low,
                                    disable_ratio_high),
                        DisableMiss::band, index};
        }
        bool candidate_order = delay[1] > delay[0];
        bool release_order = point.release[1].net() > point.release[0].net();
        if (candidate_order != release_order)
            return {false, fmt::format("{}: the two kinds order the edges differently", at), DisableMiss::order, index};
    }
    return {true, ""};
}

int first_passing(const DisableComparison& comparison)
{
    if (comparison.points.empty())
        throw std::runtime_error("the disable comparison has no point");
    size_t candidates = comparison.points.front().delay.size();
    for (size_t candidate = 0; candidate < candidates; ++candidate)
        if (judge_candidate(comparison, candidate).pass)
            return static_cast<int>(candidate);
    return -1;
}

std::vector<spice::Job> disable_comparison_jobs(const CharContext& context, const CellPlan& plan,
                                                const ThreeStatePlan& three_state, DisableComparison& result)
{
    auto arcs = disable_arcs(plan);
    auto points = comparison_points(*arcs[0]);
    result.points.assign(points.size(), {});
    for (size_t index = 0; index < points.size(); ++index) {
        result.points[index].slew = points[index].first;
        result.points[index].load = points[index].second;
        result.points[index].delay.assign(std::size(disable_candidates), {NAN, NAN});
    }

    spice::Job release;
    release.name = fmt::format("{} {}->{} release through {:.0f} kohm", plan.cell->name, three_state.enable_pin,
                               plan.output, release_pull / 1e3);
    release.deck_text = three_state.release_deck;
    release.body = [&context, &plan, &three_state, &result, arcs](spice::JobContext& job) {
        for (auto& point : result.points)
            for (int edge = 0; edge < 2; ++edge)
                point.release[edge] = measure_release(context, plan, three_state,
                                                      disable_stimulus(*arcs[edge], point.slew, point.load), job);
    };

    spice::Job candidates;
    candidates.name = fmt::format("{} {}->{} disable candidates", plan.cell->name, three_state.enable_pin, plan.output);
    candidates.deck_text = three_state.disable_deck;
    candidates.body = [&context, &plan, &three_state, &result, arcs](spice::JobContext& job) {
        for (size_t candidate = 0; candidate < std::size(disable_candidates); ++candidate) {
            const DisableCandidate& hold = disable_candidates[candidate];
            SteadyCurrents steady;
            for (const ArcEdge* arc : arcs)
                steady[state_text(arc->states.front().state.levels)] = measure_steady_current(
                    context, plan, three_state, arc->states.front().state.levels, job, hold);
            Bench bench = disable_bench(context, plan, three_state, steady, hold);
            run_with_step_control(context, bench, job, [&](PointRunner& runner) {
                for (auto& point : result.points)
                    for (int edge = 0; edge < 2; ++edge) {
                        std::string label = fmt::format("{} slew {} {}", hold.name, point.slew, edge ? "1 to Z" : "0 to Z");
                        point.delay[candidate][edge] =
                            runner.run(disable_stimulus(*arcs[edge], point.slew, point.load), label).value.delay;
                    }
            });
        }
    };
    return {release, candidates};
}

std::string disable_left_out(const DisableComparison& comparison)
{
    if (!comparison.error.empty())
        return "the disable comparison failed: " + comparison.error;
    int chosen = first_passing(comparison);
    if (chosen < 0)
        return "no disable candidate passes its comparison with the release through one pull (signoff/pending)";
    if (std::string(disable_candidates[chosen].name) != characterised_disable.name)
        return fmt::format("the first candidate that passes is {}, and the tables are of {}",
                           disable_candidates[chosen].name, characterised_disable.name);
    return "";
}

std::string comparison_text(const DisableComparison& comparison, const Units& units)
{
    std::string text;
    if (!comparison.error.empty())
        return fmt::format("the comparison failed: {}\n", comparison.error);
    auto ps = [](double seconds) { return fmt::format("{:.2f}", seconds / 1e-12); };

    text += "release    slew ns   load pF   edge    Z driven V  release ps  switch ps  driver ps\n";
    for (const auto& point : comparison.points)
        for (int edge = 0; edge < 2; ++edge) {
            const auto& release = point.release[edge];
            text += fmt::format("           {:<8.6g}  {:<8.6g}  {}  {:>10.4f}  {:>10}  {:>9}  {:>9}\n",
                                point.slew * units.time / 1e-9, point.load * units.capacitance / 1e-12,
                                edge ? "1 to Z" : "0 to Z", release.driven, ps(release.release),
                                ps(release.switch_move), ps(release.net()));
        }

    text += "\ncandidate       slew ns   0 to Z ps  ratio   1 to Z ps  ratio   order\n";
    for (size_t candidate = 0; candidate < std::size(disable_candidates); ++candidate) {
        for (const auto& point : comparison.points) {
            const auto& delay = point.delay[candidate];
            bool same = (delay[1] > delay[0]) == (point.release[1].net() > point.release[0].net());
            text += fmt::format("{:<15} {:<8.6g}  {:>9}  {:>5.3f}  {:>9}  {:>5.3f}  {}\n", disable_candidates[candidate].name,
                                point.slew * units.time / 1e-9, ps(delay[0]), delay[0] / point.release[0].net(),
                                ps(delay[1]), delay[1] / point.release[1].net(), same ? "same" : "differs");
        }
        CandidateVerdict verdict = judge_candidate(comparison, candidate);
        text += fmt::format("{:<15} {}\n", "", verdict.pass ? "passes" : "fails: " + verdict.reason);
    }
    int chosen = first_passing(comparison);
    text += chosen < 0 ? "no candidate passes, so the disable arcs are not written\n"
                       : fmt::format("first candidate that passes: {}\n", disable_candidates[chosen].name);
    return text;
}

}  // namespace bm::characterise
