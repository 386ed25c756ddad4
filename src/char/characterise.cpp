// ============================================================================
// characterise.cpp   cell characterisation at one corner
// ============================================================================
#include "char/characterise.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "char/liberty_writer.h"
#include "kit/spice_netlist.h"
#include "spice/deck.h"

namespace fs = std::filesystem;

namespace bm::characterise {

using spice::Measures;
using spice::MeasureError;
using spice::PointRequest;

namespace {

// ----------------------------------------------------------------------------
// Fixture constants
// ----------------------------------------------------------------------------

constexpr double ramp_start       = 20e-12;   // t0 in the deck
constexpr double stop_factor      = 20;       // stop = t0 + ramp + 20 x Elmore estimate
constexpr double steps_per_stop   = 1000;     // tmax = stop / 1000
constexpr double parasitic_guess  = 2e-15;    // output node capacitance in the estimate
// First point of a job, before any measured resistance: a weak driver, so the
// stop time errs long rather than short
constexpr double first_resistance = 10e3;
constexpr int    max_reruns       = 2;

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Numeric prefix and unit of a Liberty unit string such as "1ns"
double unit_scale(const std::string& text, const std::map<std::string, double>& units, const char* what)
{
    size_t end = 0;
    double number = 1;
    std::string unit = lower(text);
    if (!unit.empty() && (std::isdigit(static_cast<unsigned char>(unit[0])) || unit[0] == '.')) {
        number = std::stod(unit, &end);
        unit = unit.substr(end);
    }
    auto found = units.find(unit);
    if (found == units.end())
        throw std::runtime_error(fmt::format("unknown {} unit '{}'", what, text));
    return number * found->second;
}

// ----------------------------------------------------------------------------
// Cell plan
// ----------------------------------------------------------------------------

struct CellPlan {
    const kit::KitCell*      cell = nullptr;
    std::string              output;
    std::vector<std::string> inputs;
    std::vector<ArcEdge>     arcs;
    std::string              deck;
    std::vector<std::string> expected;
};

std::string render_deck(const CharContext& context, const kit::KitCell& cell, const std::string& output,
                        const std::vector<std::string>& inputs)
{
    std::vector<std::string> ports = kit::subckt_ports(context.kit.spice_netlist, cell.name);
    for (const auto& port : ports) {
        bool known = port == output || port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB"
                  || std::find(inputs.begin(), inputs.end(), port) != inputs.end();
        if (!known)
            throw std::runtime_error(fmt::format("{} port {} has no place in the testbench", cell.name, port));
    }

    std::string params, sources, charges, port_list;
    for (const auto& pin : inputs) {
        std::string name = lower(pin);
        params  += fmt::format(".param v0_{0} = 0 v1_{0} = 0\n", name);
        sources += fmt::format("vin_{0} {1} 0 pwl(0 {{v0_{0}}} {{t0}} {{v0_{0}}} {{t0+tramp}} {{v1_{0}}})\n", name, pin);
        charges += fmt::format(".measure tran q_{0} integ i(vin_{0}) from={{t0}} to={{tstop}}\n", name);
    }
    for (const auto& port : ports)
        port_list += (port_list.empty() ? "" : " ") + port;

    return spice::render(spice::load_template("cell_arc.sp"),
                         {{"cell", cell.name},
                          {"output", output},
                          {"corner", context.corner_name},
                          {"model_library", context.kit.model_library},
                          {"process", context.corner.process},
                          {"cell_netlist", context.kit.spice_netlist},
                          {"temp", spice::spice_number(context.corner.temp)},
                          {"vdd", spice::spice_number(context.corner.vdd)},
                          {"input_params", params},
                          {"input_sources", sources},
                          {"ports", port_list},
                          {"charge_measures", charges}});
}

CellPlan plan_cell(const CharContext& context, const kit::KitCell& cell)
{
    CellPlan plan;
    plan.cell = &cell;
    for (const auto* pin : cell.inputs())
        plan.inputs.push_back(pin->name);
    plan.output = cell.outputs().at(0)->name;
    plan.arcs = plan_arcs(cell);
    plan.deck = render_deck(context, cell, plan.output, plan.inputs);
    plan.expected = {"t_out", "t_out_last", "t_lo", "t_hi", "v_end"};
    for (const auto& pin : plan.inputs)
        plan.expected.push_back("q_" + lower(pin));
    return plan;
}

// ----------------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------------

struct Stimulus {
    std::string                 pin;
    Edge                        input_edge = Edge::rise;
    Edge                        output_edge = Edge::rise;
    std::map<std::string, bool> sides;
    double                      slew = 0;    // library units
    double                      load = 0;    // library units
};

struct Prepared {
    PointRequest request;
    PointCheck   check;
};

Prepared prepare(const CharContext& context, const CellPlan& plan, const Stimulus& stimulus, double tstop)
{
    const auto& header = context.header;
    double vdd = context.corner.vdd;
    bool rise_in = stimulus.input_edge == Edge::rise;
    bool rise_out = stimulus.output_edge == Edge::rise;

    double ramp = header.ramp_time(stimulus.slew, rise_in) * context.units.time;
    double in_pct = (rise_in ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
    double out_pct = (rise_out ? header.output_threshold_pct_rise : header.output_threshold_pct_fall) / 100;
    double lo_pct = (rise_out ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall) / 100;
    double hi_pct = (rise_out ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall) / 100;

    Prepared prepared;
    auto& params = prepared.request.params;
    params["tramp"]   = ramp;
    params["cload"]   = stimulus.load * context.units.capacitance;
    params["tstop"]   = tstop;
    params["vout_th"] = out_pct * vdd;
    params["vout_lo"] = lo_pct * vdd;
    params["vout_hi"] = hi_pct * vdd;
    for (const auto& pin : plan.inputs) {
        std::string name = lower(pin);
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
        params["v0_" + name] = v0;
        params["v1_" + name] = v1;
    }
    prepared.request.tstop = tstop;
    prepared.request.tmax = tstop / steps_per_stop;

    prepared.check.vdd = vdd;
    prepared.check.output_edge = stimulus.output_edge;
    prepared.check.input_cross = ramp_start + ramp * (rise_in ? in_pct : 1 - in_pct);
    prepared.check.input_slew = stimulus.slew * context.units.time;
    prepared.check.derate = header.slew_derate_from_library;
    return prepared;
}

struct PointOutcome {
    PointValue value;
    Measures   measures;
};

// Runs one point with the reruns allowed: an output that has not settled
// doubles the stop time, any other failure takes a 4x smaller step and then
// Gear integration
PointOutcome run_point(spice::JobContext& job, Prepared prepared, const std::vector<std::string>& expected,
                       int& reruns, const std::string& label)
{
    std::string history;
    bool small_step = false;
    for (int attempt = 0; attempt <= max_reruns; ++attempt) {
        bool unsettled = false;
        try {
            Measures measures = job.measure(prepared.request, expected);
            PointValue value = evaluate_point(measures, prepared.check);
            return {value, measures};
        } catch (const PointFailure& failure) {
            unsettled = failure.unsettled;
            history += fmt::format(" [{}: {}]", attempt + 1, failure.what());
        } catch (const MeasureError& failure) {
            auto end = failure.partial.find("v_end");
            double rail = prepared.check.output_edge == Edge::rise ? prepared.check.vdd : 0;
            unsettled = end != failure.partial.end()
                     && std::fabs(end->second - rail) > settle_limit * prepared.check.vdd;
            history += fmt::format(" [{}: {}]", attempt + 1, failure.what());
        }
        if (attempt == max_reruns)
            break;

        ++reruns;
        auto& request = prepared.request;
        if (unsettled) {
            request.tstop *= 2;
            request.params["tstop"] = request.tstop;
            request.tmax = request.tstop / steps_per_stop / (small_step ? 4 : 1);
        } else if (!small_step) {
            small_step = true;
            request.tmax /= 4;
        } else {
            request.gear = true;
        }
    }
    throw std::runtime_error(fmt::format("point {} failed after {} reruns:{}", label, max_reruns, history));
}

// ----------------------------------------------------------------------------
// Jobs
// ----------------------------------------------------------------------------

spice::Job arc_job(const CharContext& context, const CellPlan& plan, const ArcEdge& arc, ArcResult& result)
{
    spice::Job job;
    job.name = fmt::format("{} {}->{} {}", plan.cell->name, arc.related_pin, arc.output_pin,
                           edge_name(arc.output_edge));
    job.deck_text = plan.deck;
    job.body = [&context, &plan, &arc, &result](spice::JobContext& job_context) {
        result.arc = arc;
        if (arc.side_states.size() != 1)
            throw std::runtime_error("more than one side state is not built in this release");

        StopEstimator estimator;
        GridSimulator simulate = [&](double slew, double load) {
            Stimulus stimulus{arc.related_pin, arc.input_edge, arc.output_edge, arc.side_states.front(),
                              slew, load};
            double ramp = context.header.ramp_time(slew, arc.input_edge == Edge::rise) * context.units.time;
            double farads = load * context.units.capacitance;
            double seconds = slew * context.units.time;
            Prepared prepared = prepare(context, plan, stimulus, estimator.stop(seconds, ramp, farads));

            std::string label = fmt::format("slew {} load {}", slew, load);
            PointOutcome outcome = run_point(job_context, prepared, plan.expected, result.reruns, label);
            estimator.learn(seconds, farads, outcome.value);
            return GridValue{outcome.value.delay / context.units.time, outcome.value.slew / context.units.time};
        };

        RefineLimits limits;
        limits.insert_abs = 1e-12 / context.units.time;
        limits.bound_abs = 2e-12 / context.units.time;
        result.refinement = refine_grid(arc.timing->slew_index, arc.timing->load_index, simulate, limits);
        result.delay = result.refinement.delay;
        result.slew = result.refinement.slew;
        result.points = result.refinement.points_simulated;
    };
    return job;
}

// Pin capacitance at the first grid slew and load, with the other inputs in
// a state that lets the pin switch the output, so the Miller charge is taken
spice::Job capacitance_job(const CharContext& context, const CellPlan& plan,
                           std::vector<PinCapacitance>& slot)
{
    spice::Job job;
    job.name = fmt::format("{} pin capacitance", plan.cell->name);
    job.deck_text = plan.deck;
    job.body = [&context, &plan, &slot](spice::JobContext& job_context) {
        LogicFunction function(plan.cell->pin(plan.output)->function);
        const ArcEdge& reference = plan.arcs.front();
        double slew = reference.timing->slew_index.front();
        double load = reference.timing->load_index.front();

        for (const auto& pin : plan.inputs) {
            auto states = sensitising_states(function, pin, plan.inputs);
            if (states.empty())
                throw std::runtime_error(fmt::format("input {} never switches the output", pin));
            PinCapacitance capacitance{pin, 0, 0};

            for (Edge edge : {Edge::rise, Edge::fall}) {
                bool positive = states.front().sense == "positive_unate";
                Edge output_edge = positive ? edge : (edge == Edge::rise ? Edge::fall : Edge::rise);
                Stimulus stimulus{pin, edge, output_edge, states.front().levels, slew, load};
                double ramp = context.header.ramp_time(slew, edge == Edge::rise) * context.units.time;
                StopEstimator estimator;
                Prepared prepared = prepare(context, plan, stimulus,
                                            estimator.stop(slew * context.units.time, ramp,
                                                           load * context.units.capacitance));
                int reruns = 0;
                std::string label = fmt::format("capacitance {} {}", pin, edge_name(edge));
                PointOutcome outcome = run_point(job_context, prepared, plan.expected, reruns, label);

                double charge = outcome.measures.at("q_" + lower(pin));
                double farads = charge_capacitance(charge, context.corner.vdd, edge);
                (edge == Edge::rise ? capacitance.rise : capacitance.fall) = farads / context.units.capacitance;
            }
            slot.push_back(capacitance);
        }
    };
    return job;
}

void write_report(const std::string& path, const CellResult& result, const CharContext& context)
{
    const std::string& corner = context.corner_name;
    const Units& units = context.units;
    std::ofstream out(path);
    out << fmt::format("{} at {}\n", result.cell, corner);
    out << fmt::format("status           {}\n", result.ok ? "written" : "left out");
    if (!result.ok)
        out << fmt::format("reason           {}\n", result.error);
    out << fmt::format("points simulated {}\n", result.points_simulated);
    out << fmt::format("points cached    {}\n", result.points_cached);
    out << fmt::format("model loads      {}\n", result.model_loads);
    out << fmt::format("job seconds      {:.1f}\n\n", result.seconds);
    out << "arc      edge  states  points  reruns  slews  loads  unseen  worst unseen point (error, at slew, load)\n";
    for (const auto& arc : result.arcs) {
        const auto& refinement = arc.refinement;
        const auto& worst = refinement.worst;
        out << fmt::format("{:<8} {:<5} {:>6}  {:>6}  {:>6}  {:>5}  {:>5}  {:>6}  {} {:.2f}% ({:.3f} ps), {:.6g} ns, {:.6g} pF{}\n",
                           arc.arc.related_pin + "->" + arc.arc.output_pin, edge_name(arc.arc.output_edge),
                           arc.arc.side_states.size(), arc.points, arc.reruns, arc.delay.index_1.size(),
                           arc.delay.index_2.size(), refinement.unseen_points, worst.table, worst.error_pct(),
                           worst.error_abs() * units.time / 1e-12, worst.slew * units.time / 1e-9,
                           worst.load * units.capacitance / 1e-12,
                           refinement.within_bound ? "" : "  OUTSIDE THE ARC BOUND");
    }
    out << "\npin   rise_capacitance  fall_capacitance\n";
    for (const auto& pin : result.capacitances)
        out << fmt::format("{:<5} {:>16.6g}  {:>16.6g}\n", pin.pin, pin.rise, pin.fall);
}

}  // namespace

// ----------------------------------------------------------------------------
// Public helpers
// ----------------------------------------------------------------------------

double StopEstimator::stop(double slew, double ramp, double load) const
{
    return ramp_start + ramp + stop_factor * resistance(slew, load) * (load + parasitic_guess);
}

void StopEstimator::learn(double slew, double load, const PointValue& value)
{
    learned_[{slew, load}] = std::max(std::fabs(value.delay), value.slew) / (load + parasitic_guess);
}

double StopEstimator::resistance(double slew, double load) const
{
    const double* best = nullptr;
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
    return best ? *best : first_resistance;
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

    return {t_out - check.input_cross, std::fabs(t_hi - t_lo) * check.derate};
}

double charge_capacitance(double charge, double swing, Edge input_edge)
{
    if (!(swing > 0))
        throw std::runtime_error("the swing must be positive");
    // ngspice counts source current from + to - through the source, so a
    // rising ramp that charges the pin gives a negative integral
    bool expected_negative = input_edge == Edge::rise;
    if ((charge < 0) != expected_negative || charge == 0)
        throw std::runtime_error(fmt::format("pin charge {} C has the wrong sign for a {} edge", charge,
                                             edge_name(input_edge)));
    return std::fabs(charge) / swing;
}

std::vector<std::string> read_cell_list(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read cell list {}", path));
    std::vector<std::string> cells;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string name, extra;
        if (!(words >> name))
            continue;
        if (words >> extra)
            throw std::runtime_error(fmt::format("{}:{}: one cell name a line", path, number));
        cells.push_back(name);
    }
    if (cells.empty())
        throw std::runtime_error(fmt::format("cell list {} names no cell", path));
    return cells;
}

std::string kit_spiceinit(const kit::Kit& kit)
{
    fs::path path = fs::path(kit.model_library).parent_path() / "spinit";
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read the kit's ngspice init {}", path.string()));
    std::ostringstream text;
    text << in.rdbuf();

    // ngspice starts a second, busy thread unless told otherwise, which costs
    // a core per session for no speed (8.2 s against 9.1 s for 200 points)
    text << "\nset num_threads=1\n";
    return text.str();
}

std::vector<PinCapacitance> measure_capacitances(const CharContext& context, const kit::KitCell& cell,
                                                 const spice::PoolSettings& settings)
{
    CellPlan plan = plan_cell(context, cell);
    std::vector<PinCapacitance> result;
    spice::PoolSettings pool = settings;
    pool.spiceinit = kit_spiceinit(context.kit);
    auto outcomes = spice::run_jobs({capacitance_job(context, plan, result)}, pool);
    if (!outcomes.front().ok)
        throw std::runtime_error(outcomes.front().error);
    return result;
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

int run_char(const CharSettings& settings)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    CharContext context;
    context.kit = kit::open_kit("sky130_fd_sc_hd", pdk_root ? pdk_root : "");
    context.corner = kit::parse_corner(settings.corner);
    context.corner_name = settings.corner;

    // Corners
    auto shipped = kit::read_shipped_corners(context.kit.lib_dir, context.kit.name);
    std::string list;
    for (const auto& corner : shipped)
        list += (list.empty() ? "" : ", ") + corner.library_name.substr(context.kit.name.size() + 2);
    std::printf("shipped corners of %s (%zu): %s\n", context.kit.name.c_str(), shipped.size(), list.c_str());
    if (kit::find_shipped(context.corner, shipped))
        std::printf("corner %s is shipped: it runs as a reference corner\n", settings.corner.c_str());
    else
        std::printf("corner %s is not shipped: no shipped corner lies within 1 mV and 0.5 C of %.3f V, %.1f C\n",
                    settings.corner.c_str(), context.corner.vdd, context.corner.temp);
    const auto& nearest = kit::nearest_shipped(context.corner, shipped);
    std::printf("nearest shipped corner: %s (d = %.2f), header and grids read from %s\n",
                nearest.library_name.c_str(), kit::corner_distance(context.corner, nearest.corner),
                fs::path(nearest.liberty_path).filename().c_str());

    // Kit structure
    auto cells = read_cell_list(settings.cells_file);
    auto library = kit::read_kit_library(nearest.liberty_path, cells);
    context.header = library.header;
    context.units = library_units(context.header);

    std::vector<std::string> built;
    std::map<std::string, std::string> left_out;
    for (const auto& name : cells) {
        std::string reason = unsupported_reason(library.cells.at(name));
        if (reason.empty())
            built.push_back(name);
        else
            left_out[name] = reason;
    }
    for (const auto& [name, reason] : left_out)
        std::printf("left out %s: %s\n", name.c_str(), reason.c_str());

    // Plans and jobs, in cell list order
    std::vector<CellPlan> plans;
    plans.reserve(built.size());
    for (const auto& name : built)
        plans.push_back(plan_cell(context, library.cells.at(name)));

    std::vector<std::vector<ArcResult>> arc_results(plans.size());
    std::vector<std::vector<PinCapacitance>> capacitance_slots(plans.size());
    std::vector<spice::Job> jobs;
    std::vector<size_t> job_cell;
    for (size_t index = 0; index < plans.size(); ++index) {
        arc_results[index].resize(plans[index].arcs.size());
        for (size_t arc = 0; arc < plans[index].arcs.size(); ++arc) {
            jobs.push_back(arc_job(context, plans[index], plans[index].arcs[arc], arc_results[index][arc]));
            job_cell.push_back(index);
        }
        jobs.push_back(capacitance_job(context, plans[index], capacitance_slots[index]));
        job_cell.push_back(index);
    }

    spice::PoolSettings pool = settings.pool;
    pool.spiceinit = kit_spiceinit(context.kit);
    auto outcomes = spice::run_jobs(jobs, pool);

    // Results
    std::vector<CellResult> results(plans.size());
    for (size_t index = 0; index < plans.size(); ++index) {
        results[index].cell = plans[index].cell->name;
        results[index].ok = true;
    }
    for (size_t job = 0; job < jobs.size(); ++job) {
        CellResult& result = results[job_cell[job]];
        const auto& outcome = outcomes[job];
        result.points_simulated += outcome.points_simulated;
        result.points_cached += outcome.points_cached;
        result.model_loads += outcome.model_loads;
        result.seconds += outcome.seconds;
        if (!outcome.ok) {
            result.ok = false;
            result.error += (result.error.empty() ? "" : "; ") + jobs[job].name + ": " + outcome.error;
        }
    }

    // An arc whose unseen points miss the arc bound leaves its cell out
    for (size_t index = 0; index < plans.size(); ++index)
        for (const auto& arc : arc_results[index]) {
            const auto& refinement = arc.refinement;
            if (results[index].ok && !refinement.within_bound) {
                results[index].ok = false;
                results[index].error += fmt::format(
                    "{}->{} {}: unseen point at slew {:.6g} ns, load {:.6g} pF misses by {:.2f}% ({:.3f} ps) on {}",
                    arc.arc.related_pin, arc.arc.output_pin, edge_name(arc.arc.output_edge),
                    refinement.worst.slew * context.units.time / 1e-9,
                    refinement.worst.load * context.units.capacitance / 1e-12, refinement.worst.error_pct(),
                    refinement.worst.error_abs() * context.units.time / 1e-12, refinement.worst.table);
            }
        }

    fs::path folder = fs::path(settings.out_dir) / settings.corner;
    fs::create_directories(folder);
    int failed = 0;
    for (size_t index = 0; index < plans.size(); ++index) {
        CellResult& result = results[index];
        result.arcs = arc_results[index];
        result.capacitances = capacitance_slots[index];

        fs::path liberty = folder / (result.cell + ".lib");
        fs::remove(liberty);
        if (result.ok) {
            write_liberty(liberty.string(), result, *plans[index].cell, context.header, context.corner,
                          settings.corner);
            std::printf("wrote %s\n", liberty.c_str());
        } else {
            ++failed;
            std::printf("left out %s: %s\n", result.cell.c_str(), result.error.c_str());
        }
        write_report((folder / (result.cell + ".report")).string(), result, context);
    }
    return failed ? 2 : 0;
}

}  // namespace bm::characterise
