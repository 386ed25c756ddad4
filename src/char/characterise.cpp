// ============================================================================
// characterise.cpp   cell characterisation at one corner
// ============================================================================
#include "char/characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <cerrno>
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "char/disable_compare.h"
#include "char/liberty_writer.h"
#include "char/slowest.h"
#include "char/three_state.h"
#include "spice/interrupt.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace bm::characterise {

namespace {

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
        RefineLimits limits;
        limits.insert_abs = 1e-12 / context.units.time;
        limits.bound_abs = 2e-12 / context.units.time;

        Bench bench = combinational_bench(context, plan);
        result.steps = run_with_step_control(context, bench, job_context, [&](PointRunner& runner) {
            std::vector<GridSimulator> states;
            for (const auto& state : arc.states)
                states.push_back([&](double slew, double load) {
                    Stimulus stimulus{arc.related_pin, state.input_edge, arc.output_edge, state.state.levels,
                                      slew, load};
                    std::string label = fmt::format("{} slew {} load {}", state_text(state.state.levels), slew, load);
                    PointOutcome outcome = runner.run(stimulus, label);
                    return GridValue{outcome.value.delay / context.units.time,
                                     outcome.value.slew / context.units.time};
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

// Pin capacitance at the first grid slew and load, in every state of the
// other inputs that lets the pin switch the output, so the Miller charge is
// taken; each edge keeps its largest
spice::Job capacitance_job(const CharContext& context, const CellPlan& plan,
                           std::vector<PinCapacitance>& slot, StepSummary& steps)
{
    spice::Job job;
    job.name = fmt::format("{} pin capacitance", plan.cell->name);
    job.deck_text = plan.deck;
    job.body = [&context, &plan, &slot, &steps](spice::JobContext& job_context) {
        const kit::KitPin* output = plan.cell->pin(plan.output);
        LogicFunction function(output->function);
        std::unique_ptr<LogicFunction> three_state;
        if (!output->three_state.empty())
            three_state = std::make_unique<LogicFunction>(output->three_state);
        const ArcEdge& reference = plan.arcs.front();
        double slew = reference.timing->slew_index.front();
        double load = reference.loads.front();

        Bench bench = combinational_bench(context, plan);
        steps = run_with_step_control(context, bench, job_context, [&](PointRunner& runner) {
            slot.clear();
            for (const auto& pin : plan.inputs) {
                auto states = sensitising_states(function, pin, plan.inputs, three_state.get());

                // The enable pin of a three-state output has its own jobs
                if (states.empty() && three_state
                    && !enabling_states(*three_state, pin, plan.inputs).empty())
                    continue;
                if (states.empty())
                    throw std::runtime_error(fmt::format("input {} never switches the output", pin));
                PinCapacitance capacitance{pin, 0, 0, "", "", static_cast<int>(states.size())};

                for (Edge edge : {Edge::rise, Edge::fall}) {
                    std::vector<double> values;
                    for (const auto& state : states) {
                        Edge output_edge = state.sense == "positive_unate" ? edge
                                         : (edge == Edge::rise ? Edge::fall : Edge::rise);
                        Stimulus stimulus{pin, edge, output_edge, state.levels, slew, load, true};
                        std::string label = fmt::format("capacitance {} {} {}", pin, edge_name(edge),
                                                        state_text(state.levels));
                        PointOutcome outcome = runner.run(stimulus, label);
                        double farads = charge_capacitance(outcome.value.charge, context.corner.vdd, edge);
                        values.push_back(farads / context.units.capacitance);
                    }
                    int largest = largest_index(values);
                    bool rise = edge == Edge::rise;
                    (rise ? capacitance.rise : capacitance.fall) = values[largest];
                    (rise ? capacitance.rise_state : capacitance.fall_state) = state_text(states[largest].levels);
                }
                slot.push_back(capacitance);
            }
        });
    };
    return job;
}

// Largest value of a table and the state that set it
std::pair<double, int> largest(const Table& table, const std::vector<std::vector<int>>& states)
{
    std::pair<double, int> best{-INFINITY, -1};
    for (size_t i = 0; i < table.values.size(); ++i)
        for (size_t j = 0; j < table.values[i].size(); ++j)
            if (table.values[i][j] > best.first)
                best = {table.values[i][j], states.at(i).at(j)};
    return best;
}

void write_report(const std::string& path, const CellResult& result, const CharContext& context)
{
    const Units& units = context.units;
    auto ps = [&](double value) { return value * units.time / 1e-12; };
    auto arc_name = [](const ArcResult& arc) {
        std::string type = arc.arc.timing_type == "combinational" ? "" : " " + arc.arc.timing_type.substr(12);
        return fmt::format("{}->{} {}{}", arc.arc.related_pin, arc.arc.output_pin, edge_name(arc.arc.output_edge),
                           type);
    };

    std::ostringstream out;
    out << fmt::format("{} at {}\n", result.cell, context.corner_name);
    out << fmt::format("status           {}\n", result.ok ? "written" : "left out");
    if (!result.ok)
        out << fmt::format("reason           {}\n", result.error);
    out << fmt::format("ngspice runs     {}\n", result.points_simulated);
    out << fmt::format("runs cached      {}\n", result.points_cached);
    out << fmt::format("model loads      {}\n", result.model_loads);
    out << fmt::format("job seconds      {:.1f}\n", result.seconds);
    out << fmt::format("profile          {}\n", spice::profile_text(result.profile));

    out << "\nArcs. Points are grid points of the arc's tables, each run in every state; runs count every\n"
           "ngspice run of the job, reruns and step checks included. Inserted counts the slews and loads\n"
           "that refinement added, and crossing the midpoints run where neighbouring points came from\n"
           "different states.\n";
    out << "arc                    sense           states  points  runs  inserted  crossing  size   reruns  "
           "edge reruns  failed  checks  finer\n";
    for (const auto& arc : result.arcs) {
        const auto& refinement = arc.refinement;
        out << fmt::format("{:<22} {:<15} {:>6}  {:>6}  {:>4}  {:>8}  {:>8}  {:>5}  {:>6}  {:>11}  {:>6}  {:>6}  "
                           "{:>5}\n",
                           arc_name(arc), arc.arc.timing_sense, arc.arc.states.size(), arc.points, arc.runs,
                           refinement.inserted_slews + refinement.inserted_loads, refinement.crossing_points,
                           fmt::format("{}x{}", arc.delay.index_1.size(), arc.delay.index_2.size()),
                           arc.steps.reruns, arc.steps.edge_reruns, arc.error.empty() ? 0 : 1,
                           arc.steps.step_checks, arc.steps.reductions);
        if (!arc.error.empty())
            out << fmt::format("  failed: {}\n", arc.error);
        if (!arc.left_out.empty())
            out << fmt::format("  not written: {}\n", arc.left_out);
    }

    out << "\nStates. Table points counts the written points that each state set; the largest delay and\n"
           "slew of each table name the state that set them.\n";
    out << "arc                    state             input  table points  largest delay        largest slew\n";
    for (const auto& arc : result.arcs) {
        auto delay = largest(arc.delay, arc.refinement.states);
        auto slew = largest(arc.slew, arc.refinement.states);
        for (size_t index = 0; index < arc.arc.states.size(); ++index) {
            int count = 0;
            for (const auto& row : arc.refinement.states)
                count += static_cast<int>(std::count(row.begin(), row.end(), static_cast<int>(index)));
            auto mark = [&](const std::pair<double, int>& best) {
                return best.second == static_cast<int>(index) ? fmt::format("{:.2f} ps", ps(best.first))
                                                                : std::string("-");
            };
            const auto& state = arc.arc.states[index];
            out << fmt::format("{:<22} {:<17} {:<5}  {:>12}  {:<19}  {}\n", arc_name(arc),
                               state_text(state.state.levels), edge_name(state.input_edge), count, mark(delay),
                               mark(slew));
        }
    }

    out << "\nRefinement. The worst miss left is the unseen point with the largest share of the arc\n"
           "bound (5% or 2 ps, whichever is larger), and the state that set its simulated value. Loads\n"
           "here and in the disable comparison are the external capacitor on the output; a written\n"
           "index adds the output's own capacitance where it has one.\n";
    out << "arc                    unseen  worst miss left (table, error, at slew, load, state)\n";
    for (const auto& arc : result.arcs) {
        const auto& refinement = arc.refinement;
        const auto& worst = refinement.worst;
        std::string state = worst.state < static_cast<int>(arc.arc.states.size())
                              ? state_text(arc.arc.states[worst.state].state.levels)
                              : std::string("?");
        out << fmt::format("{:<22} {:>6}  {} {:.2f}% ({:.3f} ps), {:.6g} ns, {:.6g} pF, {}{}\n", arc_name(arc),
                           refinement.unseen_points, worst.table, worst.error_pct(), ps(worst.error_abs()),
                           worst.slew * units.time / 1e-9, worst.load * units.capacitance / 1e-12, state,
                           refinement.within_bound ? "" : "  OUTSIDE THE ARC BOUND");
    }

    if (!result.disable_comparison.empty())
        out << fmt::format("\nDisable comparison. Each candidate holds Z at a share of the supply from the driven rail;\n"
                           "the release runs Z into one {:.0f} kohm pull to the opposite rail and is timed from the\n"
                           "enable pin's threshold to a {:.0f}% move of the supply, less the same move behind an ideal\n"
                           "switch. A candidate passes within a ratio of {} to {} on both edges and the same edge\n"
                           "order at every slew. The tables below the arcs are of {}.\n",
                           release_pull / 1e3, release_move * 100, disable_ratio_low, disable_ratio_high,
                           characterised_disable.name)
            << result.disable_comparison;

    std::string left_out = left_out_groups(result);
    if (!left_out.empty())
        out << "\nArcs left out of the Liberty file (reason under Arcs), delay tables in library units:\n"
            << left_out;

    const auto& steps = result.capacitance_steps;
    out << fmt::format("\nPin capacitance: {} reruns, {} edge reruns, {} step checks, {} step reductions\n",
                       steps.reruns, steps.edge_reruns, steps.step_checks, steps.reductions);
    out << "Each value is the largest over the pin's sensitising states, and the state that gave it is named.\n";
    out << "pin   states  rise_capacitance  state              fall_capacitance  state\n";
    for (const auto* list : {&result.capacitances, &result.output_capacitances})
        for (const auto& pin : *list)
            out << fmt::format("{:<5} {:>6}  {:>16.6g}  {:<17}  {:>16.6g}  {}{}\n", pin.pin, pin.states, pin.rise,
                               pin.rise_state, pin.fall, pin.fall_state,
                               list == &result.output_capacitances ? "  (output, driver off)" : "");
    spice::write_file_whole(path, out.str());
}

}  // namespace

// ----------------------------------------------------------------------------
// Public helpers
// ----------------------------------------------------------------------------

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
    if (fs::is_directory(path))
        throw std::runtime_error(fmt::format("cell list {} is a folder", path));
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read cell list {}: {}", path, std::strerror(errno)));
    std::ostringstream whole;
    whole << in.rdbuf();
    std::string text = whole.str();

    // Control bytes mark a file that is not text; the message names the
    // byte and never echoes it
    int number = 1;
    for (unsigned char byte : text) {
        if (byte == '\n')
            ++number;
        else if ((byte < 0x20 && byte != '\t' && byte != '\r') || byte == 0x7f)
            throw std::runtime_error(fmt::format("cell list {} is not a text file: byte 0x{:02x} on line {}", path,
                                                 byte, number));
    }

    std::vector<std::string> cells;
    std::map<std::string, int> first_line;
    std::istringstream lines(text);
    std::string line;
    number = 0;
    while (std::getline(lines, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string name, extra;
        if (!(words >> name))
            continue;
        if (words >> extra)
            throw std::runtime_error(fmt::format("{}:{}: one cell name a line", path, number));
        bool plain = std::all_of(name.begin(), name.end(), [](char c) {
            return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
        });
        if (!plain)
            throw std::runtime_error(fmt::format("{}:{}: a cell name holds only letters, digits and '_'", path,
                                                 number));
        auto [known, added] = first_line.emplace(name, number);
        if (!added)
            throw std::runtime_error(fmt::format("cell list {} names {} twice, on lines {} and {}", path, name,
                                                 known->second, number));
        cells.push_back(name);
    }
    if (cells.empty())
        throw std::runtime_error(fmt::format("cell list {} names no cell", path));
    return cells;
}

std::vector<PinCapacitance> measure_capacitances(const CharContext& context, const kit::KitCell& cell,
                                                 const spice::PoolSettings& settings)
{
    CellPlan plan = plan_cell(context, cell);
    std::vector<PinCapacitance> result;
    spice::PoolSettings pool = settings;
    pool.spiceinit = spice::spiceinit_text(context.kit.model_library);
    StepSummary steps;
    auto outcomes = spice::run_jobs({capacitance_job(context, plan, result, steps)}, pool);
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

    // Corners; the corner's one name is set before anything is named or cached
    auto shipped = kit::read_shipped_corners(context.kit.lib_dir, context.kit.name);
    kit::check_corner_range(context.corner, shipped);
    kit::RunCorner run_corner = kit::resolve_corner(context.corner, shipped);
    context.corner = run_corner.corner;
    context.corner_name = run_corner.name;
    std::string list;
    for (const auto& corner : shipped)
        list += (list.empty() ? "" : ", ") + corner.library_name.substr(context.kit.name.size() + 2);
    std::printf("shipped corners of %s (%zu): %s\n", context.kit.name.c_str(), shipped.size(), list.c_str());
    if (context.corner_name != settings.corner)
        std::printf("corner %s is read as %s\n", settings.corner.c_str(), context.corner_name.c_str());
    const std::string& corner = context.corner_name;
    if (run_corner.shipped)
        std::printf("corner %s is shipped: it runs as a reference corner at %.3f V, %.1f C\n", corner.c_str(),
                    context.corner.vdd, context.corner.temp);
    else
        std::printf("corner %s is not shipped: no shipped corner lies within 1 mV and 0.5 C of %.3f V, %.1f C\n",
                    corner.c_str(), context.corner.vdd, context.corner.temp);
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
    if (built.empty())
        throw std::runtime_error(fmt::format("no cell of {} can be built yet, so no library would be written",
                                             settings.cells_file));

    // The output folder is tried before the first simulation
    fs::path folder = fs::path(settings.out_dir) / corner;
    spice::check_out_folder(folder.string());

    // Plans and jobs, in cell list order
    std::vector<CellPlan> plans;
    plans.reserve(built.size());
    for (const auto& name : built)
        plans.push_back(plan_cell(context, library.cells.at(name)));

    std::vector<std::vector<ArcResult>> arc_results(plans.size());
    std::vector<std::vector<PinCapacitance>> capacitance_slots(plans.size());
    std::vector<StepSummary> capacitance_steps(plans.size());
    std::vector<std::unique_ptr<ThreeStatePlan>> three_state_plans(plans.size());
    std::vector<PinCapacitance> enable_pin_slots(plans.size()), output_slots(plans.size());
    std::vector<StepSummary> enable_steps(plans.size()), disable_steps(plans.size());
    std::vector<DisableComparison> comparisons(plans.size());
    std::vector<spice::Job> jobs;
    std::vector<size_t> job_cell;
    std::vector<ArcResult*> job_arc;
    std::vector<bool> compares;
    auto add = [&](spice::Job job, size_t cell, ArcResult* arc, bool comparison = false) {
        jobs.push_back(std::move(job));
        job_cell.push_back(cell);
        job_arc.push_back(arc);
        compares.push_back(comparison);
    };

    // Jobs grouped by deck, so a worker loads each deck of a cell at most once
    for (size_t index = 0; index < plans.size(); ++index) {
        const CellPlan& plan = plans[index];
        arc_results[index].resize(plan.arcs.size());
        for (size_t arc = 0; arc < plan.arcs.size(); ++arc)
            if (plan.arcs[arc].timing_type == "combinational")
                add(arc_job(context, plan, plan.arcs[arc], arc_results[index][arc]), index, &arc_results[index][arc]);
        add(capacitance_job(context, plan, capacitance_slots[index], capacitance_steps[index]), index, nullptr);

        if (plan.cell->pin(plan.output)->three_state.empty())
            continue;
        three_state_plans[index] = std::make_unique<ThreeStatePlan>(plan_three_state(context, plan));
        const ThreeStatePlan& three_state = *three_state_plans[index];
        for (const char* type : {"three_state_enable", "three_state_disable"}) {
            for (size_t arc = 0; arc < plan.arcs.size(); ++arc)
                if (plan.arcs[arc].timing_type == type)
                    add(three_state_arc_job(context, plan, three_state, plan.arcs[arc], arc_results[index][arc]),
                        index, &arc_results[index][arc]);
            if (std::string(type) == "three_state_enable")
                add(enable_pin_capacitance_job(context, plan, three_state, enable_pin_slots[index],
                                               enable_steps[index]),
                    index, nullptr);
            else
                add(output_capacitance_job(context, plan, three_state, output_slots[index], disable_steps[index]),
                    index, nullptr);
        }
        for (auto& job : disable_comparison_jobs(context, plan, three_state, comparisons[index]))
            add(std::move(job), index, nullptr, true);
    }

    spice::PoolSettings pool = settings.pool;
    pool.spiceinit = spice::spiceinit_text(context.kit.model_library);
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
        result.profile.add(outcome.profile);
        if (job_arc[job]) {
            job_arc[job]->arc = plans[job_cell[job]].arcs.at(job_arc[job] - arc_results[job_cell[job]].data());
            job_arc[job]->runs = outcome.points_simulated;
            job_arc[job]->error = outcome.error;
        }
        if (!outcome.ok) {
            result.ok = false;
            result.error += (result.error.empty() ? "" : "; ") + jobs[job].name + ": " + outcome.error;
            if (compares[job])
                comparisons[job_cell[job]].error += (comparisons[job_cell[job]].error.empty() ? "" : "; ")
                                                    + jobs[job].name + ": " + outcome.error;
        }
    }

    // Disable arcs are written only where their candidate passes its comparison
    for (size_t index = 0; index < plans.size(); ++index) {
        if (!three_state_plans[index])
            continue;
        std::string reason = disable_left_out(comparisons[index]);
        for (auto& arc : arc_results[index])
            if (arc.arc.timing_type == "three_state_disable")
                arc.left_out = reason;
        results[index].disable_comparison = comparison_text(comparisons[index], context.units);
    }

    // An arc whose unseen points miss the arc bound leaves its cell out
    for (size_t index = 0; index < plans.size(); ++index)
        for (const auto& arc : arc_results[index]) {
            const auto& refinement = arc.refinement;
            if (results[index].ok && !refinement.within_bound) {
                results[index].ok = false;
                results[index].error += fmt::format(
                    "{}->{} {} ({}): unseen point at slew {:.6g} ns, external load {:.6g} pF misses by {:.2f}% ({:.3f} ps) "
                    "on {}",
                    arc.arc.related_pin, arc.arc.output_pin, edge_name(arc.arc.output_edge), arc.arc.timing_sense,
                    refinement.worst.slew * context.units.time / 1e-9,
                    refinement.worst.load * context.units.capacitance / 1e-12, refinement.worst.error_pct(),
                    refinement.worst.error_abs() * context.units.time / 1e-12, refinement.worst.table);
            }
        }

    int failed = 0;
    for (size_t index = 0; index < plans.size(); ++index) {
        CellResult& result = results[index];
        result.arcs = arc_results[index];
        result.capacitances = capacitance_slots[index];
        result.capacitance_steps = capacitance_steps[index];
        if (three_state_plans[index]) {
            result.capacitances.push_back(enable_pin_slots[index]);
            result.output_capacitances.push_back(output_slots[index]);
            for (const auto* steps : {&enable_steps[index], &disable_steps[index]}) {
                result.capacitance_steps.reruns += steps->reruns;
                result.capacitance_steps.edge_reruns += steps->edge_reruns;
                result.capacitance_steps.step_checks += steps->step_checks;
                result.capacitance_steps.reductions += steps->reductions;
            }
        }

        fs::path liberty = folder / (result.cell + ".lib");
        fs::remove(liberty);
        if (result.ok) {
            write_liberty(liberty.string(), result, *plans[index].cell, context.header, context.corner, corner);
            std::printf("wrote %s\n", liberty.c_str());
        } else {
            ++failed;
            std::printf("left out %s: %s\n", result.cell.c_str(), result.error.c_str());
        }
        write_report((folder / (result.cell + ".report")).string(), result, context);
    }
    if (failed == static_cast<int>(plans.size()))
        std::printf("no library written: every cell of %s was left out\n", settings.cells_file.c_str());
    return failed ? 2 : 0;
}

}  // namespace bm::characterise
