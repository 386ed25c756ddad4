// ============================================================================
// testbench.cpp   cell testbench, point stimulus and point rules
// ============================================================================
#include "char/testbench.h"

#include <algorithm>
#include <cctype>
#include <cmath>

#include <fmt/format.h>

#include "kit/models.h"
#include "kit/spice_netlist.h"
#include "spice/deck.h"
#include "spice/measure.h"

namespace bm::characterise {

using spice::MeasureError;
using spice::Measures;

namespace {

// ----------------------------------------------------------------------------
// Fixture constants
// ----------------------------------------------------------------------------

constexpr double ramp_start      = 20e-12;   // input leaves its rail
constexpr double stop_factor     = 20;       // stop = ramp end + 20 x the output part
constexpr double parasitic_guess = 2e-15;    // output node capacitance in the estimate
constexpr double first_resistance = 10e3;
constexpr int    max_reruns      = 2;

// Numeric prefix and unit of a Liberty unit string such as "1ns"
double unit_scale(const std::string& text, const std::map<std::string, double>& units, const char* what)
{
    size_t end = 0;
    double number = 1;
    std::string unit = spice::lower_case(text);
    if (!unit.empty() && (std::isdigit(static_cast<unsigned char>(unit[0])) || unit[0] == '.')) {
        number = std::stod(unit, &end);
        unit = unit.substr(end);
    }
    auto found = units.find(unit);
    if (found == units.end())
        throw std::runtime_error(fmt::format("unknown {} unit '{}'", what, text));
    return number * found->second;
}

double threshold(double rise_pct, double fall_pct, Edge edge)
{
    return (edge == Edge::rise ? rise_pct : fall_pct) / 100;
}

}  // namespace

// ----------------------------------------------------------------------------
// Units and plan
// ----------------------------------------------------------------------------

std::string source_name(const std::string& pin)
{
    return "vin_" + spice::lower_case(pin);
}

std::string render_cell_deck(const CharContext& context, const kit::KitCell& cell, const std::string& output,
                             const std::vector<std::string>& inputs, const std::string& template_name,
                             std::map<std::string, std::string> values)
{
    std::vector<std::string> ports = kit::subckt_ports(context.kit.spice_netlist, cell.name);
    for (const auto& port : ports) {
        bool known = port == output || port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB"
                  || std::find(inputs.begin(), inputs.end(), port) != inputs.end();
        if (!known)
            throw std::runtime_error(fmt::format("{} port {} has no place in the testbench", cell.name, port));
    }

    std::string sources, port_list;
    for (const auto& pin : inputs)
        sources += fmt::format("{} {} 0 pwl(0 0 1n 0)\n", source_name(pin), pin);
    for (const auto& port : ports)
        port_list += (port_list.empty() ? "" : " ") + port;

    values.insert({{"cell", cell.name},
                   {"output", output},
                   {"corner", context.corner_name},
                   {"models", kit::deck_models(context.kit.model_library, context.corner.process,
                                               context.kit.spice_netlist, {cell.name}).text},
                   {"cell_netlist", context.kit.spice_netlist},
                   {"temp", spice::spice_number(context.corner.temp)},
                   {"vdd", spice::spice_number(context.corner.vdd)},
                   {"input_sources", sources},
                   {"ports", port_list}});
    return spice::render(spice::load_template(template_name), values);
}

Units library_units(const kit::KitHeader& header)
{
    Units units;
    units.time = unit_scale(header.time_unit, {{"s", 1}, {"ns", 1e-9}, {"ps", 1e-12}, {"us", 1e-6}}, "time");
    units.capacitance = header.capacitive_load_scale
                      * unit_scale(header.capacitive_load_unit, {{"pf", 1e-12}, {"ff", 1e-15}, {"nf", 1e-9}},
                                   "capacitance");
    return units;
}

CellPlan plan_cell(const CharContext& context, const kit::KitCell& cell)
{
    CellPlan plan;
    plan.cell = &cell;
    for (const auto* pin : cell.inputs())
        plan.inputs.push_back(pin->name);
    plan.output = cell.outputs().at(0)->name;
    plan.arcs = plan_arcs(cell);
    plan.deck = render_cell_deck(context, cell, plan.output, plan.inputs, "cell_arc.sp", {});
    return plan;
}

// ----------------------------------------------------------------------------
// Point
// ----------------------------------------------------------------------------

std::vector<spice::Alter> input_alters(const CharContext& context, const std::vector<std::string>& inputs,
                                       const Stimulus& stimulus, double start)
{
    double vdd = context.corner.vdd;
    bool rise_in = stimulus.input_edge == Edge::rise;
    std::vector<spice::Alter> alters;

    // A point where every pin is held has no slew; its vectors still need rising times
    double ramp = stimulus.slew > 0 ? ramp_seconds(context, stimulus) : 1e-9;
    for (const auto& pin : inputs) {
        double v0, v1;
        if (pin == stimulus.pin) {
            v0 = rise_in ? 0 : vdd;
            v1 = rise_in ? vdd : 0;
        } else {
            auto level = stimulus.sides.find(pin);
            if (level == stimulus.sides.end())
                throw std::runtime_error(fmt::format("no side level for {}", pin));
            v0 = v1 = level->second ? vdd : 0;
        }
        alters.push_back({fmt::format("@{}[pwl]", source_name(pin)),
                          spice::pwl_vector({{0, v0}, {start, v0}, {start + ramp, v1}})});
    }
    return alters;
}

Prepared prepare(const CharContext& context, const CellPlan& plan, const Stimulus& stimulus,
                 const PointTiming& timing, bool gear)
{
    return prepare_at(context, plan, stimulus, timing, gear, ramp_start);
}

Prepared prepare_at(const CharContext& context, const CellPlan& plan, const Stimulus& stimulus,
                    const PointTiming& timing, bool gear, double start)
{
    const auto& header = context.header;
    double vdd = context.corner.vdd;
    bool rise_in = stimulus.input_edge == Edge::rise;

    double ramp = header.ramp_time(stimulus.slew, rise_in) * context.units.time;
    double in_pct = threshold(header.input_threshold_pct_rise, header.input_threshold_pct_fall,
                              stimulus.input_edge);
    double out_pct = threshold(header.output_threshold_pct_rise, header.output_threshold_pct_fall,
                               stimulus.output_edge);
    double lo_pct = threshold(header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall,
                              stimulus.output_edge);
    double hi_pct = threshold(header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall,
                              stimulus.output_edge);

    Prepared prepared;
    double charge_end = start + ramp + charge_settle;
    auto& request = prepared.request;
    request.tstop = stimulus.charge ? std::max(timing.tstop, charge_end) : timing.tstop;
    request.tmax = timing.tmax;
    request.gear = gear;

    // Load and inputs
    request.alters.push_back({"cload", spice::spice_number(stimulus.load * context.units.capacitance)});
    for (auto& alter : input_alters(context, plan.inputs, stimulus, start))
        request.alters.push_back(alter);

    // Measures
    std::string output = fmt::format("v({})", plan.output);
    auto when = [&](double pct, const char* cross) {
        return fmt::format("when {}={} cross={}", output, spice::spice_number(pct * vdd), cross);
    };
    request.measures = {{"t_out", when(out_pct, "1")},
                        {"t_out_last", when(out_pct, "last")},
                        {"t_lo", when(lo_pct, "1")},
                        {"t_hi", when(hi_pct, "1")},
                        {"v_end", output, true},
                        {"t_end", "time", true}};
    if (stimulus.charge)
        request.measures.push_back({"q_" + spice::lower_case(stimulus.pin),
                                    fmt::format("integ i({}) from={} to={}", source_name(stimulus.pin),
                                                spice::spice_number(start), spice::spice_number(charge_end))});

    // Measured stop: inputs at their rails, the output within half the
    // settle limit of its final rail, so the settle check has margin over the
    // printed digits, and any charge window closed
    double rail = stimulus.output_edge == Edge::rise ? vdd : 0;
    std::vector<std::string> stop = spice::within(output, rail, settle_limit / 2 * vdd);
    stop.push_back(fmt::format("time > {}", spice::spice_number(start + ramp)));
    if (stimulus.charge)
        stop.push_back(fmt::format("time > {}", spice::spice_number(charge_end)));
    request.stops = {stop};

    auto& check = prepared.check;
    check.vdd = vdd;
    check.output_edge = stimulus.output_edge;
    check.input_cross = start + ramp * (rise_in ? in_pct : 1 - in_pct);
    check.input_slew = stimulus.slew * context.units.time;
    check.ramp_end = start + ramp;
    check.derate = header.slew_derate_from_library;
    if (stimulus.charge) {
        check.charge_measure = "q_" + spice::lower_case(stimulus.pin);
        check.charge_end = charge_end;
    }
    prepared.evaluate = [check](const Measures& measures) { return evaluate_point(measures, check); };
    // Unsettled only where the run reached its stop time off the rail; a
    // transient that aborted part way goes on to a finer step and Gear
    double tstop = request.tstop;
    prepared.unsettled = [check, tstop](const Measures& partial) {
        auto end = partial.find("v_end");
        auto last = partial.find("t_end");
        double rail = check.output_edge == Edge::rise ? check.vdd : 0;
        return end != partial.end() && last != partial.end()
            && last->second >= tstop * (1 - spice::print_tolerance)
            && std::fabs(end->second - rail) > settle_limit * check.vdd;
    };
    return prepared;
}

double ramp_seconds(const CharContext& context, const Stimulus& stimulus)
{
    return context.header.ramp_time(stimulus.slew, stimulus.input_edge == Edge::rise) * context.units.time;
}

Bench combinational_bench(const CharContext& context, const CellPlan& plan)
{
    Bench bench;
    bench.deck = plan.deck;
    bench.prepare = [&context, &plan](const Stimulus& stimulus, const PointTiming& timing, bool gear) {
        return prepare(context, plan, stimulus, timing, gear);
    };
    bench.ramp_end = [&context](const Stimulus& stimulus) { return ramp_start + ramp_seconds(context, stimulus); };
    bench.stop_floor = [](const Stimulus&) { return 0.0; };
    return bench;
}

PointValue evaluate_point(const Measures& measures, const PointCheck& check)
{
    auto get = [&](const char* name) {
        auto found = measures.find(name);
        if (found == measures.end())
            throw PointFailure(fmt::format("measure {} is missing", name), false);
        return found->second;
    };
    double t_out = get("t_out");
    double t_out_last = get("t_out_last");
    double t_lo = get("t_lo");
    double t_hi = get("t_hi");
    double v_end = get("v_end");

    double rail = check.output_edge == Edge::rise ? check.vdd : 0;
    if (std::fabs(v_end - rail) > settle_limit * check.vdd)
        throw PointFailure(fmt::format("output ends at {:.4f} V, more than {}% of the swing from {} V", v_end,
                                       settle_limit * 100, rail),
                           true);
    if (t_out_last != t_out)
        throw PointFailure(fmt::format("output crosses its delay threshold more than once ({} s and {} s)", t_out,
                                       t_out_last),
                           false);

    bool rise = check.output_edge == Edge::rise;
    if ((rise && !(t_hi > t_lo)) || (!rise && !(t_lo > t_hi)))
        throw PointFailure("slew thresholds are crossed in the wrong order for the output edge", false);
    if (t_out < check.input_cross - 0.5 * check.input_slew)
        throw PointFailure(fmt::format("output crosses at {} s, more than half a slew before the input at {} s",
                                       t_out, check.input_cross),
                           false);

    PointValue value{t_out - check.input_cross, std::fabs(t_hi - t_lo) * check.derate, t_out - check.ramp_end, 0};
    if (check.charge_measure.empty())
        return value;

    // ngspice cuts an integral short at the stop time without an error
    auto end = measures.find(check.charge_measure + ".to");
    if (end == measures.end() || std::fabs(end->second - check.charge_end) > 1e-5 * check.charge_end)
        throw PointFailure(fmt::format("{} was not integrated up to {} s", check.charge_measure, check.charge_end),
                           false);
    if (std::max(t_lo, t_hi) > check.charge_end)
        throw PointFailure(fmt::format("output moves after the charge window ends at {} s", check.charge_end), false);
    value.charge = get(check.charge_measure.c_str());
    return value;
}

// ----------------------------------------------------------------------------
// Stop time and step
// ----------------------------------------------------------------------------

PointTiming EdgeEstimator::timing(double slew, double ramp_end, double load, const StepLimits& limits) const
{
    Learned learned = nearest(slew, load);
    double node = load + parasitic_guess;
    PointTiming timing;
    timing.tstop = ramp_end + stop_factor * learned.output * node;
    timing.edge = learned.edge * node;
    timing.tmax = std::min(timing.tstop / limits.steps_per_stop, timing.edge / limits.steps_per_edge);
    return timing;
}

void EdgeEstimator::learn(double slew, double load, const PointValue& value)
{
    double node = load + parasitic_guess;
    learned_[{slew, load}] = {std::max(value.slew, value.tail) / node, value.slew / node};
}

EdgeEstimator::Learned EdgeEstimator::nearest(double slew, double load) const
{
    const Learned* best = nullptr;
    double best_distance = INFINITY;
    for (const auto& [point, value] : learned_) {
        double distance = std::fabs(std::log(point.first / slew)) + std::fabs(std::log(point.second / load));
        // A smaller load of the same slew is preferred, as a row is run
        if (point.first == slew && point.second <= load)
            distance -= 1e6;
        if (distance < best_distance) {
            best_distance = distance;
            best = &value;
        }
    }
    return best ? *best : Learned{first_resistance, first_resistance};
}

std::string step_disagreement(const PointValue& coarse, const PointValue& fine)
{
    std::string text;
    auto compare = [&](const char* name, double a, double b) {
        if (!spice::steps_agree(a, b))
            text += fmt::format("{}{} {:.4g} ps against {:.4g} ps with a 4x smaller step", text.empty() ? "" : ", ",
                                name, a / 1e-12, b / 1e-12);
    };
    compare("delay", coarse.delay, fine.delay);
    compare("slew", coarse.slew, fine.slew);
    return text;
}

// ----------------------------------------------------------------------------
// Runner
// ----------------------------------------------------------------------------

bool StepCheckSchedule::due(const std::string& key)
{
    return asked_[key]++ % step_check_every == 0;
}

PointRunner::PointRunner(const CharContext& context, const Bench& bench, spice::JobContext& job,
                         const StepLimits& limits)
    : context_(context), bench_(bench), job_(job), limits_(limits)
{
}

// One point with the reruns allowed: an output that has not settled doubles
// the stop time, any other failure takes a 4x smaller step and then Gear
// integration
PointOutcome PointRunner::attempt(const Stimulus& stimulus, PointTiming timing, bool gear, const std::string& label)
{
    std::string history;
    bool small_step = false;
    for (int attempt = 0; attempt <= max_reruns; ++attempt) {
        Prepared prepared = bench_.prepare(stimulus, timing, gear);
        bool unsettled = false;
        try {
            Measures measures = job_.measure(prepared.request);
            return {prepared.evaluate(measures), measures, timing, gear};
        } catch (const PointFailure& failure) {
            unsettled = failure.unsettled;
            history += fmt::format(" [{}: {}]", attempt + 1, failure.what());
        } catch (const MeasureError& failure) {
            unsettled = prepared.unsettled(failure.partial);
            history += fmt::format(" [{}: {}]", attempt + 1, failure.what());
        }
        if (attempt == max_reruns)
            break;

        ++reruns_;
        if (unsettled) {
            timing.tstop *= 2;
        } else if (!small_step) {
            small_step = true;
            timing.tmax /= 4;
        } else {
            gear = true;
        }
    }
    throw std::runtime_error(fmt::format("point {} failed after {} reruns:{}", label, max_reruns, history));
}

PointOutcome PointRunner::run(const Stimulus& stimulus, const std::string& label)
{
    const auto& units = context_.units;
    double slew = stimulus.slew * units.time;
    double load = stimulus.load * units.capacitance;
    double ramp_end = bench_.ramp_end(stimulus);
    double floor = bench_.stop_floor(stimulus);
    auto timing_for = [&](const EdgeEstimator& estimator) {
        PointTiming timing = estimator.timing(slew, ramp_end, load, limits_);
        timing.tstop = std::max(timing.tstop, floor);
        return timing;
    };

    std::string key = fmt::format("{} {} {}", stimulus.pin, edge_name(stimulus.input_edge),
                                  state_text(stimulus.sides));
    EdgeEstimator& estimator = estimators_[key];
    PointTiming timing = timing_for(estimator);
    PointOutcome outcome = attempt(stimulus, timing, false, label);
    estimator.learn(slew, load, outcome.value);

    // Step set for an edge more than twice as slow as the one that came out
    if (outcome.value.slew < timing.edge / 2) {
        ++edge_reruns_;
        timing = timing_for(estimator);
        outcome = attempt(stimulus, timing, false, label);
        estimator.learn(slew, load, outcome.value);
    }

    // Step check by count, against the stop, step and method of the kept run
    if (schedule_.due(key)) {
        ++step_checks_;
        PointTiming fine = outcome.timing;
        fine.tmax /= 4;
        PointOutcome check = attempt(stimulus, fine, outcome.gear, label + " step check");
        std::string disagreement = step_disagreement(outcome.value, check.value);
        if (!disagreement.empty())
            throw StepDisagreement(fmt::format("point {}: {}", label, disagreement));
    }
    return outcome;
}

StepSummary run_with_step_control(const CharContext& context, const Bench& bench, spice::JobContext& job,
                                  const std::function<void(PointRunner&)>& body)
{
    StepSummary summary;
    std::string history;
    while (true) {
        PointRunner runner(context, bench, job, summary.limits);
        auto count = [&] {
            summary.step_checks += runner.step_checks();
            summary.reruns += runner.reruns();
            summary.edge_reruns += runner.edge_reruns();
        };
        try {
            body(runner);
            count();
            return summary;
        } catch (const StepDisagreement& disagreement) {
            count();
            history += fmt::format(" [{:g} steps a stop, {:g} an edge: {}]", summary.limits.steps_per_stop,
                                   summary.limits.steps_per_edge, disagreement.what());
            if (summary.reductions == max_step_reductions)
                throw std::runtime_error(fmt::format("the step did not converge after {} reductions:{}",
                                                     max_step_reductions, history));
            ++summary.reductions;
            summary.limits.steps_per_stop *= 4;
            summary.limits.steps_per_edge *= 4;
        }
    }
}

}  // namespace bm::characterise
