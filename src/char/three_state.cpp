// ============================================================================
// three_state.cpp   three-state enable, disable and output capacitance benches
// ============================================================================
#include "char/three_state.h"

#include <cmath>
#include <memory>
#include <stdexcept>

#include <fmt/format.h>

#include "char/slowest.h"
#include "spice/deck.h"

namespace bm::characterise {

using spice::Measures;

namespace {

constexpr double steady_stop        = 100e-12;
constexpr double steady_step        = 0.5e-12;
constexpr double steady_at          = 90e-12;
constexpr double steady_limit       = 0.01;   // current before the edge within 1% of the steady one

double percent(double rise_pct, double fall_pct, Edge edge)
{
    return (edge == Edge::rise ? rise_pct : fall_pct) / 100;
}

const LogicFunction& three_state_function(const CellPlan& plan, std::unique_ptr<LogicFunction>& holder)
{
    holder = std::make_unique<LogicFunction>(plan.cell->pin(plan.output)->three_state);
    return *holder;
}

double get(const Measures& measures, const std::string& name)
{
    auto found = measures.find(name);
    if (found == measures.end())
        throw PointFailure(fmt::format("measure {} is missing", name), false);
    return found->second;
}

// ngspice cuts an integral short at the stop time without an error
double window_charge(const Measures& measures, const std::string& name, double end)
{
    auto to = measures.find(name + ".to");
    if (to == measures.end() || std::fabs(to->second - end) > 1e-5 * end)
        throw PointFailure(fmt::format("{} was not integrated up to {} s", name, end), false);
    return get(measures, name);
}

}  // namespace

// ----------------------------------------------------------------------------
// Levels
// ----------------------------------------------------------------------------

bool enabling_level(const CellPlan& plan, const std::string& enable_pin, std::map<std::string, bool> levels)
{
    std::unique_ptr<LogicFunction> holder;
    const LogicFunction& three_state = three_state_function(plan, holder);
    levels[enable_pin] = false;
    bool disabled_low = three_state.eval(levels);
    levels[enable_pin] = true;
    if (disabled_low == three_state.eval(levels))
        throw std::runtime_error(fmt::format("{} does not enable {} in state {}", enable_pin, plan.output,
                                             state_text(levels)));
    return disabled_low;
}

bool driven_level(const CellPlan& plan, const std::string& enable_pin, std::map<std::string, bool> levels)
{
    levels[enable_pin] = enabling_level(plan, enable_pin, levels);
    return LogicFunction(plan.cell->pin(plan.output)->function).eval(levels);
}

double input_cross(const CharContext& context, const Stimulus& stimulus, double start)
{
    const auto& header = context.header;
    double pct = percent(header.input_threshold_pct_rise, header.input_threshold_pct_fall, stimulus.input_edge);
    double ramp = ramp_seconds(context, stimulus);
    return start + ramp * (stimulus.input_edge == Edge::rise ? pct : 1 - pct);
}

std::string hold_vector(double volts)
{
    return spice::pwl_vector({{0, volts}, {1e-9, volts}});
}

double hold_level(const CharContext& context, const DisableCandidate& candidate, bool driven_high)
{
    double vdd = context.corner.vdd;
    return driven_high ? vdd * (1 - candidate.share) : vdd * candidate.share;
}

// ----------------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------------

ThreeStatePlan plan_three_state(const CharContext& context, const CellPlan& plan)
{
    const kit::KitPin* output = plan.cell->pin(plan.output);
    if (!output || output->three_state.empty())
        throw std::runtime_error(fmt::format("{} pin {} has no three_state", plan.cell->name, plan.output));
    LogicFunction three_state(output->three_state);
    if (three_state.variables().size() != 1)
        throw std::runtime_error(fmt::format("{} three_state \"{}\" must name exactly one input", plan.cell->name,
                                             output->three_state));

    ThreeStatePlan result;
    result.enable_pin = three_state.variables().front();
    if (std::find(plan.inputs.begin(), plan.inputs.end(), result.enable_pin) == plan.inputs.end())
        throw std::runtime_error(fmt::format("{} three_state names {}, which is not an input", plan.cell->name,
                                             result.enable_pin));
    result.enable_deck = render_cell_deck(context, *plan.cell, plan.output, plan.inputs, "three_state_enable.sp",
                                          {{"switch_resistance", spice::spice_number(preset_resistance)}});
    result.disable_deck = render_cell_deck(context, *plan.cell, plan.output, plan.inputs, "three_state_disable.sp", {});
    result.release_deck = render_cell_deck(context, *plan.cell, plan.output, plan.inputs, "three_state_release.sp",
                                           {{"pull", spice::spice_number(release_pull)}});
    return result;
}

// ----------------------------------------------------------------------------
// Disable measure
// ----------------------------------------------------------------------------

void check_steady_current(double current, bool driven_high)
{
    if (!std::isfinite(current) || current == 0)
        throw std::runtime_error(fmt::format("the driver's steady current {} A is not a current", current));
    if ((current > 0) != driven_high)
        throw std::runtime_error(fmt::format("the driver's steady current {} A flows against a {} output", current,
                                             driven_high ? "high" : "low"));
}

PointValue evaluate_disable(const Measures& measures, const DisableCheck& check)
{
    double i_start = get(measures, "i_start");
    double i_end = get(measures, "i_end");
    double steady = std::fabs(check.steady);

    if (std::fabs(i_start - check.steady) > steady_limit * steady)
        throw PointFailure(fmt::format("driver current {} A before the edge is not the steady {} A", i_start,
                                       check.steady),
                           false);
    if (std::fabs(i_end) > check.fraction * steady)
        throw PointFailure(fmt::format("driver current ends at {} A, above {}% of the steady {} A", i_end,
                                       check.fraction * 100, check.steady),
                           true);

    // A current that touches the fraction and recovers before it falls for
    // good is timed at its last crossing
    double t_off = get(measures, "t_off");
    double t_start = get(measures, "t_start");
    if (!(t_off > t_start))
        throw PointFailure("driver current reaches its off level before it leaves 90%", false);

    PointValue value{t_off - check.input_cross, t_off - t_start, t_off - check.ramp_end, 0};
    if (!check.charge_measure.empty()) {
        if (t_off > check.charge_end)
            throw PointFailure(fmt::format("driver turns off after the charge window ends at {} s", check.charge_end),
                               false);
        value.charge = window_charge(measures, check.charge_measure, check.charge_end);
    }
    return value;
}

// ----------------------------------------------------------------------------
// Benches
// ----------------------------------------------------------------------------

Bench enable_bench(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state)
{
    Bench bench;
    bench.deck = three_state.enable_deck;
    bench.prepare = [&context, &plan](const Stimulus& stimulus, const PointTiming& timing, bool gear) {
        Prepared prepared = prepare_at(context, plan, stimulus, timing, gear, enable_ramp_start);
        double vdd = context.corner.vdd;
        double preset = stimulus.output_edge == Edge::rise ? 0 : vdd;
        prepared.request.alters.push_back({"@vpreset[pwl]", hold_vector(preset)});
        prepared.request.measures.push_back(
            {"v_preset", fmt::format("find v({}) at={}", plan.output, spice::spice_number(enable_ramp_start))});

        auto base = prepared.evaluate;
        prepared.evaluate = [base, preset, vdd](const Measures& measures) {
            double v_preset = get(measures, "v_preset");
            if (std::fabs(v_preset - preset) > preset_limit * vdd)
                throw PointFailure(fmt::format("output is at {:.4f} V when the enable moves, more than {}% of the "
                                               "swing from its preset {} V",
                                               v_preset, preset_limit * 100, preset),
                                   false);
            return base(measures);
        };
        return prepared;
    };
    bench.ramp_end = [&context](const Stimulus& stimulus) {
        return enable_ramp_start + ramp_seconds(context, stimulus);
    };
    bench.stop_floor = [&context](const Stimulus& stimulus) {
        double load = stimulus.load * context.units.capacitance;
        return enable_ramp_start + ramp_seconds(context, stimulus) + fixture_rc_stops * preset_resistance * load;
    };
    return bench;
}

Bench disable_bench(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state,
                    const SteadyCurrents& steady, const DisableCandidate& candidate)
{
    Bench bench;
    bench.deck = three_state.disable_deck;
    bench.prepare = [&context, &plan, &three_state, &steady, candidate](const Stimulus& stimulus,
                                                                        const PointTiming& timing, bool gear) {
        auto found = steady.find(state_text(stimulus.sides));
        if (found == steady.end())
            throw std::runtime_error(fmt::format("no steady current was measured in state {}",
                                                 state_text(stimulus.sides)));
        double ramp = ramp_seconds(context, stimulus);
        double charge_end = disable_ramp_start + ramp + charge_settle;
        bool driven_high = driven_level(plan, three_state.enable_pin, stimulus.sides);

        Prepared prepared;
        auto& request = prepared.request;
        request.tstop = stimulus.charge ? std::max(timing.tstop, charge_end) : timing.tstop;
        request.tmax = timing.tmax;
        request.gear = gear;
        request.alters.push_back({"cload", spice::spice_number(stimulus.load * context.units.capacitance)});
        for (auto& alter : input_alters(context, plan.inputs, stimulus, disable_ramp_start))
            request.alters.push_back(alter);
        request.alters.push_back({"@vhold[pwl]", hold_vector(hold_level(context, candidate, driven_high))});

        DisableCheck check;
        check.steady = found->second;
        check.input_cross = input_cross(context, stimulus, disable_ramp_start);
        check.ramp_end = disable_ramp_start + ramp;
        auto when = [&](double current, const char* cross) {
            return fmt::format("when i(vhold)={} cross={}", spice::spice_number(current), cross);
        };
        request.measures = {
            {"i_start", fmt::format("find i(vhold) at={}", spice::spice_number(disable_ramp_start))},
            {"i_end", fmt::format("find i(vhold) at={}", spice::spice_number(0.999 * request.tstop))},
            {"t_start", when(0.9 * check.steady, "1")},
            {"t_off", when(check.fraction * check.steady, "last")}};
        if (stimulus.charge) {
            check.charge_measure = "q_" + source_name(stimulus.pin).substr(4);
            check.charge_end = charge_end;
            request.measures.push_back({check.charge_measure,
                                        fmt::format("integ i({}) from={} to={}", source_name(stimulus.pin),
                                                    spice::spice_number(disable_ramp_start),
                                                    spice::spice_number(charge_end))});
        }

        prepared.evaluate = [check](const Measures& measures) { return evaluate_disable(measures, check); };
        prepared.unsettled = [check](const Measures& partial) {
            auto end = partial.find("i_end");
            return end != partial.end() && std::fabs(end->second) > check.fraction * std::fabs(check.steady);
        };
        return prepared;
    };
    bench.ramp_end = [&context](const Stimulus& stimulus) {
        return disable_ramp_start + ramp_seconds(context, stimulus);
    };

    // The holding source is ideal, so the fixture adds no RC to wait for
    bench.stop_floor = [&context](const Stimulus& stimulus) {
        return disable_ramp_start + ramp_seconds(context, stimulus);
    };
    return bench;
}

double measure_steady_current(const CharContext& context, const CellPlan& plan,
                              const ThreeStatePlan& three_state, const std::map<std::string, bool>& sides,
                              spice::JobContext& job, const DisableCandidate& candidate)
{
    auto levels = sides;
    levels[three_state.enable_pin] = enabling_level(plan, three_state.enable_pin, sides);
    bool driven_high = driven_level(plan, three_state.enable_pin, sides);

    Stimulus held;
    held.sides = levels;
    spice::PointRequest request;
    request.tstop = steady_stop;
    request.tmax = steady_step;
    request.alters.push_back({"cload", "1e-15"});
    for (auto& alter : input_alters(context, plan.inputs, held, disable_ramp_start))
        request.alters.push_back(alter);
    request.alters.push_back({"@vhold[pwl]", hold_vector(hold_level(context, candidate, driven_high))});
    request.measures = {{"i_steady", fmt::format("find i(vhold) at={}", spice::spice_number(steady_at))}};

    Measures measures = job.measure(request);
    double current = measures.at("i_steady");
    check_steady_current(current, driven_high);
    return current;
}

Bench output_charge_bench(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state)
{
    Bench bench;
    bench.deck = three_state.disable_deck;
    bench.prepare = [&context, &plan](const Stimulus& stimulus, const PointTiming& timing, bool gear) {
        double vdd = context.corner.vdd;
        double ramp = ramp_seconds(context, stimulus);
        double end = disable_ramp_start + ramp + charge_settle;
        bool rise = stimulus.input_edge == Edge::rise;

        Prepared prepared;
        auto& request = prepared.request;
        request.tstop = std::max(timing.tstop, end);
        request.tmax = timing.tmax;
        request.gear = gear;
        request.alters.push_back({"cload", "0"});
        for (auto& alter : input_alters(context, plan.inputs, stimulus, disable_ramp_start))
            request.alters.push_back(alter);
        double v0 = rise ? 0 : vdd, v1 = rise ? vdd : 0;
        request.alters.push_back(
            {"@vhold[pwl]", spice::pwl_vector({{0, v0}, {disable_ramp_start, v0}, {disable_ramp_start + ramp, v1}})});
        std::string name = "q_output";
        request.measures = {{name, fmt::format("integ i(vhold) from={} to={}", spice::spice_number(disable_ramp_start),
                                               spice::spice_number(end))}};

        // The step follows the source's own ramp
        prepared.evaluate = [name, end, ramp](const Measures& measures) {
            PointValue value{0, ramp, 0, 0};
            value.charge = window_charge(measures, name, end);
            return value;
        };
        prepared.unsettled = [](const Measures&) { return false; };
        return prepared;
    };
    bench.ramp_end = [&context](const Stimulus& stimulus) {
        return disable_ramp_start + ramp_seconds(context, stimulus);
    };
    bench.stop_floor = [&context](const Stimulus& stimulus) {
        return disable_ramp_start + ramp_seconds(context, stimulus) + charge_settle;
    };
    return bench;
}

Bench disabling_charge_bench(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state)
{
    Bench bench = enable_bench(context, plan, three_state);
    bench.prepare = [&context, &plan](const Stimulus& stimulus, const PointTiming& timing, bool gear) {
        if (!stimulus.charge)
            throw std::runtime_error("a disabling-edge point on the enable deck takes charge only");
        Prepared prepared = prepare_at(context, plan, stimulus, timing, gear, enable_ramp_start);
        double vdd = context.corner.vdd;
        double held = stimulus.output_edge == Edge::rise ? vdd : 0;
        prepared.request.alters.push_back({"@vpreset[pwl]", hold_vector(held)});

        // Z does not switch, so its crossings are not asked for
        std::string charge = prepared.check.charge_measure;
        double end = prepared.check.charge_end;
        spice::PointRequest& request = prepared.request;
        std::vector<spice::MeasureCommand> kept;
        for (const auto& measure : request.measures)
            if (measure.name == charge)
                kept.push_back(measure);
        kept.push_back({"v_preset", fmt::format("find v({}) at={}", plan.output, spice::spice_number(enable_ramp_start))});
        kept.push_back({"v_end", fmt::format("find v({}) at={}", plan.output, spice::spice_number(end))});
        request.measures = kept;
        request.stops = {{fmt::format("time > {}", spice::spice_number(end))}};

        // The disabling edge kicks the floating output through the driver's
        // own capacitances (71 mV at tt_1v50_085C with A low), so at the end
        // it need only stay short of the slew threshold on its side
        const auto& header = context.header;
        double limit = held > 0 ? header.slew_upper_threshold_pct_fall / 100 * vdd
                                : header.slew_lower_threshold_pct_rise / 100 * vdd;
        double ramp = ramp_seconds(context, stimulus);
        prepared.evaluate = [charge, end, held, vdd, ramp, limit](const Measures& measures) {
            double preset = get(measures, "v_preset");
            if (std::fabs(preset - held) > preset_limit * vdd)
                throw PointFailure(fmt::format("output is at {:.4f} V when the enable moves, more than {}% of the "
                                               "swing from its driven level {} V",
                                               preset, preset_limit * 100, held),
                                   false);
            double last = get(measures, "v_end");
            if (held > 0 ? last < limit : last > limit)
                throw PointFailure(fmt::format("output moves to {:.4f} V after the disabling edge, past the slew "
                                               "threshold {:.4f} V",
                                               last, limit),
                                   false);
            PointValue value{0, ramp, 0, 0};
            value.charge = window_charge(measures, charge, end);
            return value;
        };
        prepared.unsettled = [](const Measures&) { return false; };
        return prepared;
    };
    return bench;
}

// ----------------------------------------------------------------------------
// Jobs
// ----------------------------------------------------------------------------

spice::Job three_state_arc_job(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state,
                               const ArcEdge& arc, ArcResult& result)
{
    bool enable = arc.timing_type == "three_state_enable";
    if (!enable && arc.timing_type != "three_state_disable")
        throw std::runtime_error(fmt::format("{} is not a three-state arc", arc.timing_type));

    spice::Job job;
    job.name = fmt::format("{} {}->{} {} {}", plan.cell->name, arc.related_pin, arc.output_pin,
                           edge_name(arc.output_edge), enable ? "enable" : "disable");
    job.deck_text = enable ? three_state.enable_deck : three_state.disable_deck;
    job.body = [&context, &plan, &three_state, &arc, &result, enable](spice::JobContext& job_context) {
        result.arc = arc;
        RefineLimits limits;
        limits.insert_abs = 1e-12 / context.units.time;
        limits.bound_abs = 2e-12 / context.units.time;

        SteadyCurrents steady;
        if (!enable)
            for (const auto& state : arc.states)
                steady[state_text(state.state.levels)] =
                    measure_steady_current(context, plan, three_state, state.state.levels, job_context);
        Bench bench = enable ? enable_bench(context, plan, three_state)
                             : disable_bench(context, plan, three_state, steady);

        result.steps = run_with_step_control(context, bench, job_context, [&](PointRunner& runner) {
            std::vector<GridSimulator> states;
            for (const auto& state : arc.states)
                states.push_back([&](double slew, double load) {
                    Stimulus stimulus{arc.related_pin, state.input_edge, arc.output_edge, state.state.levels,
                                      slew, load};
                    std::string label = fmt::format("{} slew {} load {}", state_text(state.state.levels), slew, load);
                    PointOutcome outcome = runner.run(stimulus, label);

                    // A disable arc has no output transition to tabulate
                    double slew_out = enable ? outcome.value.slew / context.units.time : 0;
                    return GridValue{outcome.value.delay / context.units.time, slew_out};
                });
            GridSimulator simulate = slowest_of(std::move(states));
            result.refinement = refine_grid(arc.timing->slew_index, arc.loads, simulate, limits);
        });
        result.delay = result.refinement.delay;
        result.slew = result.refinement.slew;
        result.points = result.refinement.points_simulated;
    };
    return job;
}

namespace {

// First grid point of the cell's first arc, where pin capacitance is taken
std::pair<double, double> first_point(const CellPlan& plan)
{
    const ArcEdge& reference = plan.arcs.front();
    return {reference.timing->slew_index.front(), reference.loads.front()};
}

// Largest charge capacitance over states, with the state that gave it
void keep_largest(const std::vector<double>& values, const std::vector<SideState>& states, double& value,
                  std::string& state)
{
    int largest = largest_index(values);
    value = values[largest];
    state = state_text(states[largest].levels);
}

std::vector<SideState> enable_pin_states(const CellPlan& plan, const ThreeStatePlan& three_state)
{
    std::unique_ptr<LogicFunction> holder;
    auto states = enabling_states(three_state_function(plan, holder), three_state.enable_pin, plan.inputs);
    if (states.empty())
        throw std::runtime_error(fmt::format("{} never enables {}", three_state.enable_pin, plan.output));
    return states;
}

}  // namespace

spice::Job enable_pin_capacitance_job(const CharContext& context, const CellPlan& plan,
                                      const ThreeStatePlan& three_state, PinCapacitance& slot, StepSummary& steps)
{
    spice::Job job;
    job.name = fmt::format("{} {} capacitance", plan.cell->name, three_state.enable_pin);
    job.deck_text = three_state.enable_deck;
    job.body = [&context, &plan, &three_state, &slot, &steps](spice::JobContext& job_context) {
        auto [slew, load] = first_point(plan);
        auto states = enable_pin_states(plan, three_state);
        Bench enabling = enable_bench(context, plan, three_state);
        Bench disabling = disabling_charge_bench(context, plan, three_state);
        slot.pin = three_state.enable_pin;
        slot.states = static_cast<int>(states.size());

        // The enable pin's level that enables is the same in every state,
        // as the three_state function names that pin alone
        for (bool enabling_edge : {true, false}) {
            StepSummary summary = run_with_step_control(
                context, enabling_edge ? enabling : disabling, job_context, [&](PointRunner& runner) {
                    std::vector<double> values;
                    Edge edge = Edge::rise;
                    for (const auto& state : states) {
                        bool enables_high = enabling_level(plan, three_state.enable_pin, state.levels);
                        edge = enables_high == enabling_edge ? Edge::rise : Edge::fall;
                        bool high = driven_level(plan, three_state.enable_pin, state.levels);
                        Stimulus stimulus{three_state.enable_pin, edge, high ? Edge::rise : Edge::fall, state.levels,
                                          slew, load, true};
                        std::string label = fmt::format("capacitance {} {} {}", three_state.enable_pin,
                                                        edge_name(edge), state_text(state.levels));
                        PointOutcome outcome = runner.run(stimulus, label);
                        values.push_back(charge_capacitance(outcome.value.charge, context.corner.vdd, edge)
                                         / context.units.capacitance);
                    }
                    keep_largest(values, states, edge == Edge::rise ? slot.rise : slot.fall,
                                 edge == Edge::rise ? slot.rise_state : slot.fall_state);
                });
            steps.reruns += summary.reruns;
            steps.edge_reruns += summary.edge_reruns;
            steps.step_checks += summary.step_checks;
            steps.reductions += summary.reductions;
        }
    };
    return job;
}

spice::Job output_capacitance_job(const CharContext& context, const CellPlan& plan, const ThreeStatePlan& three_state,
                                  PinCapacitance& slot, StepSummary& steps)
{
    spice::Job job;
    job.name = fmt::format("{} {} capacitance, driver off", plan.cell->name, plan.output);
    job.deck_text = three_state.disable_deck;
    job.body = [&context, &plan, &three_state, &slot, &steps](spice::JobContext& job_context) {
        auto [slew, load] = first_point(plan);
        auto states = enable_pin_states(plan, three_state);
        Bench output = output_charge_bench(context, plan, three_state);
        steps = run_with_step_control(context, output, job_context, [&](PointRunner& runner) {
            slot.pin = plan.output;
            slot.states = static_cast<int>(states.size());
            for (Edge edge : {Edge::rise, Edge::fall}) {
                std::vector<double> values;
                for (const auto& state : states) {
                    auto levels = state.levels;
                    levels[three_state.enable_pin] = !enabling_level(plan, three_state.enable_pin, state.levels);
                    Stimulus stimulus{plan.output, edge, edge, levels, slew, load, true};
                    PointOutcome outcome =
                        runner.run(stimulus, fmt::format("{} capacitance {} {}", plan.output, edge_name(edge),
                                                         state_text(state.levels)));
                    values.push_back(charge_capacitance(outcome.value.charge, context.corner.vdd, edge)
                                     / context.units.capacitance);
                }
                keep_largest(values, states, edge == Edge::rise ? slot.rise : slot.fall,
                             edge == Edge::rise ? slot.rise_state : slot.fall_state);
            }
        });
    };
    return job;
}

}  // namespace bm::characterise
