// ============================================================================
// bus.cpp   the bus command: layout to coupled runs and study
// ============================================================================
#include "bus/bus.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <mutex>
#include <stdexcept>

#include <fmt/format.h>

#include "bus/ext_parser.h"
#include "bus/layout.h"
#include "bus/report.h"
#include "bus/run.h"
#include "kit/lef_rules.h"
#include "kit/liberty_parser.h"
#include "kit/magic_tech.h"
#include "kit/spice_netlist.h"
#include "spice/deck.h"
#include "spice/interrupt.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace bm::bus {

namespace {

// ----------------------------------------------------------------------------
// Method constants
// ----------------------------------------------------------------------------

constexpr double driver_guess     = 1e3;   // ohm, Elmore estimate of the driver cell
constexpr double converge_limit   = 0.002;
constexpr int    first_segments   = 8;
constexpr int    max_doublings    = 6;
constexpr double slow_slew_factor = 3;     // slow source target, times the victim's quiet slew
constexpr int    progress_every   = 25;    // cases between progress lines

// Uniform S sweep of the study, lowest to highest
constexpr double sweep_low  = -3;
constexpr double sweep_high = 1.5;
constexpr double sweep_step = 0.25;

std::vector<double> sweep_values()
{
    std::vector<double> values;
    int count = static_cast<int>(std::lround((sweep_high - sweep_low) / sweep_step));
    for (int i = 0; i <= count; ++i)
        values.push_back(sweep_low + i * sweep_step);
    return values;
}

// Drives of a case, with held bits at the victim's starting rail
std::vector<BitDrive> case_drives(const BenchSetup& setup, const BusCase& run, const QuietFigures* quiet,
                                  const std::map<std::tuple<int, int, bool>, double>& slow_ohm)
{
    double vdd = setup.vdd;
    double rail = run.rise ? 0 : vdd;
    int edge = run.rise ? 1 : -1;
    std::vector<BitDrive> drives(setup.bits);
    for (auto& drive : drives)
        drive.start_level = rail;

    BitDrive& victim = drives[run.victim];
    if (!is_glitch(run.pattern)) {
        victim.source = Source::driver;
        victim.direction = edge;
    }
    for (int side : {-1, 1}) {
        int bit = run.victim + side;
        Source source = side < 0 ? left_source(run.pattern) : right_source(run.pattern);
        if (source == Source::held)
            continue;
        BitDrive& drive = drives[bit];
        drive.source = source;
        drive.direction = neighbour_sense(run.pattern) * edge;
        drive.start_level = drive.direction > 0 ? 0 : vdd;
        if (source == Source::driver)
            continue;
        if (!quiet)
            throw std::runtime_error("a Thevenin source needs the victim's quiet run for its timing");
        drive.source_mid = quiet->t_x;
        if (source == Source::fast) {
            drive.source_ohm = fast_source_ohm;
        } else {
            auto found = slow_ohm.find({bit, run.victim, run.rise});
            if (found == slow_ohm.end())
                throw std::runtime_error(fmt::format("no slow source resistance for b{}", bit));
            drive.source_ohm = found->second;
        }
    }
    return drives;
}

// Jobs that share a list of tasks, each worker holding its deck loaded once,
// with a progress line every progress_every tasks
template <typename Task>
std::vector<spice::JobOutcome> deal(const std::string& name, const std::string& deck, int workers,
                                    std::vector<Task>& tasks, const spice::PoolSettings& pool,
                                    const std::function<void(Task&, spice::JobContext&)>& body)
{
    std::atomic<size_t> done{0};
    std::mutex print;
    std::vector<spice::Job> jobs;
    for (int worker = 0; worker < workers; ++worker)
        jobs.push_back({fmt::format("{} {}", name, worker), deck, [&, worker](spice::JobContext& job) {
                            for (size_t index = worker; index < tasks.size(); index += workers) {
                                body(tasks[index], job);
                                size_t count = ++done;
                                if (count % progress_every == 0 && count < tasks.size()) {
                                    std::lock_guard<std::mutex> lock(print);
                                    std::printf("  %s: %zu of %zu\n", name.c_str(), count, tasks.size());
                                    std::fflush(stdout);
                                }
                            }
                        }});
    auto outcomes = spice::run_jobs(jobs, pool);
    for (const auto& outcome : outcomes)
        if (!outcome.ok)
            throw std::runtime_error(outcome.error);
    return outcomes;
}

using Task = std::function<void(spice::JobContext&)>;

std::vector<spice::JobOutcome> deal_tasks(const std::string& name, const BusContext& context, std::vector<Task>& tasks)
{
    return deal<Task>(name, context.deck, context.workers, tasks, context.pool,
                      [](Task& task, spice::JobContext& job) { task(job); });
}

// Far-end delays of the middle victim rising out of phase, one circuit a
// segment count, the counts run side by side
std::vector<double> convergence_delays(const BusContext& context, const std::vector<int>& counts)
{
    const BenchSetup& setup = context.setup;
    BusCase probe{setup.bits / 2, true, Pattern::out_of_phase};
    std::vector<ChainNetwork> networks;
    for (int count : counts)
        networks.push_back(build_chains(context.extraction, count));
    std::vector<double> delays(counts.size(), 0);
    std::vector<spice::Job> jobs;
    for (size_t index = 0; index < counts.size(); ++index)
        jobs.push_back({fmt::format("{} N={}", setup.name, counts[index]), render_coupled_deck(setup, networks[index]),
                        [&, index](spice::JobContext& job) {
                            RunPlan plan{case_drives(setup, probe, nullptr, {}), probe.victim, {}};
                            delays[index] = run_plan(setup, networks[index], plan, job).stage_delay;
                        }});
    auto outcomes = spice::run_jobs(jobs, context.pool);
    for (size_t index = 0; index < counts.size(); ++index)
        if (!outcomes[index].ok)
            throw std::runtime_error(fmt::format("out_of_phase run at N = {} failed: {}", counts[index],
                                                 outcomes[index].error));
    return delays;
}

// ----------------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------------

std::string short_cell(const std::string& cell)
{
    const std::string prefix = "sky130_fd_sc_hd__";
    return cell.compare(0, prefix.size(), prefix) == 0 ? cell.substr(prefix.size()) : cell;
}

void need_file(const std::string& path, const std::string& what)
{
    if (!fs::is_regular_file(path))
        throw std::runtime_error(fmt::format("{} {} does not exist", what, path));
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read {} {}", what, path));
}

// A written Liberty file must parse and hold the cell
void need_liberty(const std::string& path, const std::string& cell)
{
    need_file(path, fmt::format("the written Liberty of {}, needed by the SPEF check,", cell));
    if (!kit::parse_liberty_file(path).child("cell", cell))
        throw std::runtime_error(fmt::format("{} holds no cell {}", path, cell));
}

// Everything a run reads, checked before layout and the first simulation
void check_inputs(BusContext& context)
{
    const BusSettings& settings = context.settings;
    if (settings.bits < min_bits || settings.bits > max_bits)
        throw std::runtime_error(fmt::format("--bits {} is outside {} to {}: a victim needs two neighbours, and "
                                             "the cases grow with every bit",
                                             settings.bits, min_bits, max_bits));

    for (const char* tool : {"magic", "ngspice", "sta"})
        if (find_program(tool).empty())
            throw std::runtime_error(fmt::format("{} is not on PATH; the bus command runs it", tool));

    if (!context.setup.models_header.empty())
        need_file(context.setup.models_header, "the models header");
    need_file(context.setup.cell_netlist, "the cell netlist");
    need_file(context.tech_file, "Magic's tech file");
    need_file((fs::path(context.kit.pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc").string(),
              "Magic's startup file");
    for (const char* name : {"bus_coupled.sp", "bus_playback.sp", "bus_extract.tcl", "bus_spef_check.tcl"})
        spice::load_template(name);

    // Driver and load by their subcircuits: unknown cells and foreign pins fail here
    cell_instance("xd0", context.setup.driver, context.setup.cell_netlist, "in0", "x0", true);
    cell_instance("xl0", context.setup.load, context.setup.cell_netlist, "b0_1", "y0", false);

    context.liberty_files.clear();
    for (const auto& cell : {settings.driver, settings.load}) {
        std::string path = (fs::path(settings.liberty) / context.corner_name / (cell + ".lib")).string();
        need_liberty(path, cell);
        context.liberty_files.push_back(path);
    }

    // The output folder must take a file
    spice::check_out_folder(context.folder);
}

// ----------------------------------------------------------------------------
// Steps
// ----------------------------------------------------------------------------

// Layout, Magic and the extracted values against their hand sums
void extract(BusContext& context, BusRun& run)
{
    const BusGeometry& geometry = context.geometry;
    write_layout(geometry, context.folder);
    extract_layout(context.folder, context.kit.pdk_root);
    std::vector<std::string> nets;
    for (int bit = 0; bit < geometry.bits; ++bit)
        nets.push_back(bit_net(bit));
    context.extraction = read_ext((fs::path(context.folder) / "top.ext").string(), nets);
    run.hand = compare_with_hand_sums(context.extraction, hand_sums(geometry, context.tech_file),
                                      bit_net(geometry.bits / 2));
}

// The middle victim out of phase, rising, until its far-end delay moves by
// less than 0.2%; the first two counts run side by side
void choose_segments(BusContext& context, BusRun& run)
{
    std::vector<int> counts = {first_segments, 2 * first_segments};
    std::vector<double> delays = convergence_delays(context, counts);
    for (size_t index = 0; index < counts.size(); ++index)
        run.convergence.push_back({counts[index], delays[index]});
    int segments = converged_segments(run.convergence, converge_limit);
    for (int step = 2, count = 4 * first_segments; !segments && step <= max_doublings; ++step, count *= 2) {
        run.convergence.push_back({count, convergence_delays(context, {count}).front()});
        segments = converged_segments(run.convergence, converge_limit);
    }
    if (!segments)
        throw std::runtime_error(fmt::format("the far-end delay did not converge within {} doublings", max_doublings));
    context.segments = segments;
    context.network = build_chains(context.extraction, segments);
    context.deck = render_coupled_deck(context.setup, context.network);
}

// Every inner victim, both edges, every pattern; the time-step check runs
// the middle victim rising in every delay pattern again at half the step;
// the skew check runs a fast source on every bit, both edges
void list_cases(const BusContext& context, BusRun& run)
{
    int bits = context.geometry.bits;
    for (int victim = 1; victim + 1 < bits; ++victim)
        for (bool rise : {true, false}) {
            run.quiet_cases.emplace_back(BusCase{victim, rise, Pattern::quiet});
            for (Pattern pattern : delay_patterns())
                if (pattern != Pattern::quiet)
                    run.cases.emplace_back(BusCase{victim, rise, pattern});
            for (Pattern pattern : glitch_patterns())
                run.cases.emplace_back(BusCase{victim, rise, pattern});
        }
    for (Pattern pattern : delay_patterns())
        run.half_step.emplace_back(BusCase{bits / 2, true, pattern});
    for (int bit = 0; bit < bits; ++bit)
        for (bool source_rise : {true, false})
            run.skew.emplace_back(Source::fast, bit, source_rise, -1, true, fast_source_ohm);
}

void traced_run(const BusContext& context, CaseRecord& record, const std::vector<BitDrive>& drives,
                spice::JobContext& job)
{
    RunPlan plan{drives, record.run.victim, {}};
    if (!is_glitch(record.run.pattern))
        plan.traced = victim_nodes(context.network, record.run.victim);
    record.outcome = run_plan(context.setup, context.network, plan, job);
}

void skew_run(const BusContext& context, SkewRun& entry, spice::JobContext& job)
{
    try {
        std::vector<BitDrive> drives(context.geometry.bits);
        for (auto& drive : drives)
            drive.start_level = entry.source_rise ? 0 : context.setup.vdd;
        BitDrive& source = drives[entry.bit];
        source.source = entry.kind;
        source.direction = entry.source_rise ? 1 : -1;
        source.source_ohm = entry.ohm;
        source.source_mid = input_mid();
        RunOutcome outcome = run_plan(context.setup, context.network, RunPlan{drives, -1, {}}, job);
        entry.slew = outcome.near_slews.at(entry.bit);
        entry.far_slew = outcome.slews.at(entry.bit);
        entry.ok = true;
    } catch (const std::exception& error) {
        entry.error = error.what();
    }
}

const QuietFigures& quiet_of(const BusRun& run, const BusCase& of)
{
    auto found = run.quiet.find({of.victim, of.rise});
    if (found == run.quiet.end())
        throw std::runtime_error("the victim's quiet run failed");
    return found->second;
}

// Quiet runs, which time every Thevenin source, and the fast skew runs
void run_quiet(const BusContext& context, BusRun& run)
{
    std::vector<Task> tasks;
    for (auto& record : run.quiet_cases)
        tasks.push_back([&](spice::JobContext& job) {
            guarded(record, "coupled run",
                    [&] { traced_run(context, record, case_drives(context.setup, record.run, nullptr, {}), job); });
        });
    for (auto& entry : run.skew)
        tasks.push_back([&](spice::JobContext& job) { skew_run(context, entry, job); });
    run.cost.add(deal_tasks(context.setup.name + " quiet", context, tasks));

    for (const auto& record : run.quiet_cases)
        if (record.ok)
            run.quiet[{record.run.victim, record.run.rise}] = {record.outcome.t_x,
                                                               record.outcome.slews.at(record.run.victim),
                                                               record.outcome.near_slews.at(record.run.victim)};
}

// Slow sources: an Elmore estimate of the source's own net for three times
// the victim's quiet far-end slew, each with its skew runs
void time_slow_sources(const BusContext& context, BusRun& run)
{
    const ChainNetwork& network = context.network;
    for (const auto& [key, figures] : run.quiet) {
        auto [victim, rise] = key;
        for (int bit : {victim - 1, victim + 1}) {
            std::string net = bit_net(bit);
            double coupling = 0;
            for (const auto& other : network.nets)
                if (other.name != net)
                    coupling += network.total_coupling(net, other.name);
            double ohm = slow_source_resistance(slow_slew_factor * figures.slew, network.total_resistance(net),
                                                network.total_ground(net) + coupling, load_guess);
            run.slow_ohm[{bit, victim, rise}] = ohm;
            for (bool source_rise : {true, false})
                run.skew.emplace_back(Source::slow, bit, source_rise, victim, rise, ohm);
        }
    }
}

// Slow skew runs, every other coupled case and the half-step runs
void run_coupled(const BusContext& context, BusRun& run, size_t first_slow)
{
    std::vector<Task> tasks;
    for (size_t index = first_slow; index < run.skew.size(); ++index)
        tasks.push_back([&, index](spice::JobContext& job) { skew_run(context, run.skew[index], job); });
    for (auto& record : run.cases)
        tasks.push_back([&](spice::JobContext& job) {
            guarded(record, "coupled run", [&] {
                traced_run(context, record,
                           case_drives(context.setup, record.run, &quiet_of(run, record.run), run.slow_ohm), job);
            });
        });
    for (auto& record : run.half_step)
        tasks.push_back([&](spice::JobContext& job) {
            guarded(record, "half-step run", [&] {
                RunPlan plan{case_drives(context.setup, record.run, &quiet_of(run, record.run), run.slow_ohm),
                             record.run.victim, {}};
                plan.step_scale = 0.5;
                record.outcome = run_plan(context.setup, context.network, plan, job);
            });
        });
    run.cost.add(deal_tasks(context.setup.name + " cases", context, tasks));
}

// Every case that uses a source whose skew at the driving point missed fails
void judge_skew(const BusContext& context, BusRun& run)
{
    for (auto& record : run.cases)
        guarded(record, "skew", [&] {
            const QuietFigures& figures = quiet_of(run, record.run);
            check_case_skew(record.run.victim, record.run.rise,
                            case_drives(context.setup, record.run, &figures, run.slow_ohm), run.skew,
                            figures.near_slew);
        });
}

// Quiet and delay cases by victim, edge and pattern
void order_delay_cases(BusRun& run)
{
    for (auto& record : run.quiet_cases)
        run.delay_cases.push_back(&record);
    for (auto& record : run.cases)
        if (!is_glitch(record.run.pattern))
            run.delay_cases.push_back(&record);
    std::sort(run.delay_cases.begin(), run.delay_cases.end(), [](const CaseRecord* a, const CaseRecord* b) {
        return std::make_tuple(a->run.victim, !a->run.rise, static_cast<int>(a->run.pattern))
             < std::make_tuple(b->run.victim, !b->run.rise, static_cast<int>(b->run.pattern));
    });
}

// Every candidate's decoupled chain played back, one copy each
void play_back(const BusContext& context, BusRun& run)
{
    std::string deck = render_playback_deck(context.setup, static_cast<int>(context.candidates.size()),
                                            context.segments);
    const ChainNetwork& network = context.network;
    run.cost.add(deal<CaseRecord*>(
        context.setup.name + " playback", deck, context.workers, run.delay_cases, context.pool,
        [&](CaseRecord*& record, spice::JobContext& job) {
            guarded(*record, "playback", [&] {
                std::vector<std::vector<double>> loops;
                for (const auto& result : record->candidates)
                    loops.push_back(result.loop.value);
                PlaybackResult playback = run_playback(context.setup, context.segments,
                                                       network.net(bit_net(record->run.victim)).resistance, loops,
                                                       record->run.rise, record->outcome.tmax, job);
                for (size_t c = 0; c < loops.size(); ++c) {
                    auto& result = record->candidates[c];
                    if (!result.ok)
                        continue;
                    result.playback_stage = playback.stage_delay[c];
                    result.playback_path = playback.path_delay[c];
                    result.ratio = error_ratio(result.playback_stage, record->outcome.stage_delay);
                }
                record->played = true;
            });
        }));
}

// Study only: a uniform S on every delay case of the middle victim, every
// sweep value a copy of one run
void sweep_uniform(const BusContext& context, BusRun& run)
{
    int middle = context.geometry.bits / 2;
    run.sweep = sweep_values();
    for (const CaseRecord* record : run.delay_cases)
        if (record->run.victim == middle)
            run.sweeps.emplace_back(record);
    std::vector<std::vector<double>> loops;
    for (double s : run.sweep) {
        LoopCapacitance loop = uniform_loop(context.network, middle, s);
        loops.push_back(loop.value);
        if (loop.clamped)
            run.sweep_clamped.push_back(s);
    }
    std::string deck = render_playback_deck(context.setup, static_cast<int>(run.sweep.size()), context.segments);
    const auto& resistance = context.network.net(bit_net(middle)).resistance;
    run.cost.add(deal<SweepRecord>(context.setup.name + " sweep", deck, context.workers, run.sweeps, context.pool,
                                   [&](SweepRecord& entry, spice::JobContext& job) {
                                       const CaseRecord& record = *entry.record;
                                       if (!record.ok) {
                                           entry.error = "the coupled case failed";
                                           return;
                                       }
                                       try {
                                           PlaybackResult playback = run_playback(context.setup, context.segments,
                                                                                  resistance, loops, record.run.rise,
                                                                                  record.outcome.tmax, job);
                                           entry.stage = playback.stage_delay;
                                           entry.path = playback.path_delay;
                                           entry.match = uniform_match(run.sweep, entry.stage, entry.path,
                                                                       record.outcome.stage_delay);
                                           entry.ok = true;
                                       } catch (const std::exception& error) {
                                           entry.error = error.what();
                                       }
                                   }));
}

// One file a net, read back by OpenSTA with the written cells
void write_spef_files(const BusContext& context, BusRun& run)
{
    SpefNames names = bus_spef_names(context.geometry.bits);
    for (int bit = 0; bit < context.geometry.bits; ++bit) {
        run.spef_files.push_back((fs::path(context.folder) / (bit_net(bit) + ".spef")).string());
        write_spef(context.network, bit_net(bit), names, run.spef_files.back());
    }
    try {
        check_spef_with_opensta((fs::path(context.folder) / "sta").string(), context.liberty_files, run.spef_files,
                                context.geometry.bits, context.settings.driver, context.settings.load);
    } catch (const std::exception& error) {
        run.spef_check = error.what();
    }
}

// SPEF patterns of each victim and edge by coupled stage delay, and each
// candidate's worst ratio over them and over every case
void pick_patterns(const BusContext& context, BusRun& run, const StudyTable& table)
{
    for (int victim = 1; victim + 1 < context.geometry.bits; ++victim)
        for (bool rise : {true, false}) {
            Pick pick{victim, rise, {}, nullptr, nullptr, ""};
            std::vector<PatternDelay> delays;
            std::vector<const CaseRecord*> records;
            for (const CaseRecord* record : run.delay_cases) {
                if (record->run.victim != victim || record->run.rise != rise)
                    continue;
                if (!record->ok) {
                    pick.note = fmt::format("{} failed, so no pattern is chosen", pattern_name(record->run.pattern));
                    break;
                }
                delays.push_back({record->run.pattern, record->outcome.stage_delay});
                records.push_back(record);
            }
            if (pick.note.empty()) {
                pick.fastest = records[fastest_pattern(delays)];
                pick.slowest = records[slowest_pattern(delays)];
                pick.patterns = spef_patterns(delays);
            }
            run.picks.push_back(pick);
        }

    std::map<VictimKey, std::vector<Pattern>> scored;
    for (const auto& pick : run.picks)
        if (pick.fastest)
            scored[{pick.victim, pick.rise}] = pick.patterns;
        else
            run.study_complete = false;
    if (run.study_complete)
        run.scores = score_candidates(table, scored);
}

// cases.tsv of this length, every delay case with every candidate, and in
// the study sweep.tsv
StudyTable write_study_files(const BusContext& context, BusRun& run)
{
    StudyTable table;
    for (Candidate candidate : context.candidates)
        table.candidates.push_back(candidate_name(candidate));
    for (const CaseRecord* record : run.delay_cases) {
        if (!record->played) {
            run.study_complete = false;
            continue;
        }
        StudyCase entry{context.geometry.length_um, record->run.victim, record->run.rise, record->run.pattern,
                        record->outcome.stage_delay, record->outcome.path_delay, {}};
        for (const auto& result : record->candidates)
            entry.candidates.push_back({result.ok, result.playback_stage, result.playback_path, result.ratio});
        table.cases.push_back(entry);
    }
    write_study_cases((fs::path(context.folder) / "cases.tsv").string(), table);
    if (!context.settings.study)
        return table;

    std::vector<SweepCase> sweep_cases;
    for (const auto& entry : run.sweeps) {
        if (!entry.ok) {
            run.study_complete = false;
            continue;
        }
        const BusCase& of = entry.record->run;
        sweep_cases.push_back({context.geometry.length_um, of.victim, of.rise, of.pattern,
                               entry.record->outcome.stage_delay, entry.record->outcome.path_delay, entry.match.found,
                               entry.match.s, entry.match.path});
    }
    write_sweep_cases((fs::path(context.folder) / "sweep.tsv").string(), sweep_cases);
    return table;
}

}  // namespace

// ----------------------------------------------------------------------------
// Switch factors
// ----------------------------------------------------------------------------

void measure_switch_factors(const BusContext& context, const std::vector<CaseRecord*>& cases)
{
    const ChainNetwork& network = context.network;
    double vdd = context.setup.vdd;
    for (CaseRecord* record : cases) {
        const BusCase& run = record->run;
        guarded(*record, "slew along the wire", [&] {
            for (int side : {-1, 1}) {
                Source source = side < 0 ? left_source(run.pattern) : right_source(run.pattern);
                if (source == Source::held)
                    continue;
                int bit = run.victim + side;
                record->along.push_back(
                    {bit, source, along_wire_skew(network, record->outcome.waves, run.victim, bit, vdd)});
            }
        });
        if (!record->ok)
            continue;

        // A study candidate that fails keeps c_g alone in its playback copy,
        // so that the others still play back; the frozen definition failing
        // fails the case
        for (Candidate candidate : context.candidates) {
            CandidateResult result;
            try {
                result.factors = measured_factors(candidate, network, record->outcome.waves, run.victim, run.rise, vdd);
                result.loop = victim_loop(network, run.victim, result.factors);
            } catch (const std::exception& error) {
                result.ok = false;
                result.error = error.what();
                result.factors.clear();
                result.loop.value = network.net(bit_net(run.victim)).ground;
                result.loop.unclamped = result.loop.value;
            }
            record->candidates.push_back(result);
        }
        const CandidateResult& frozen = record->candidates.at(context.frozen);
        if (!frozen.ok)
            record->fail(fmt::format("switch factor ({})", candidate_name(frozen_definition)), frozen.error);
        record->outcome.waves = {};
    }
}

// ----------------------------------------------------------------------------
// Public helpers
// ----------------------------------------------------------------------------

double parse_length_um(const std::string& text)
{
    std::string number = text;
    if (number.size() > 2 && number.compare(number.size() - 2, 2, "um") == 0)
        number.resize(number.size() - 2);
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(number, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != number.size() || !(value > 0) || !std::isfinite(value))
        throw std::runtime_error(fmt::format("length '{}' is not a positive length in um", text));
    if (value > max_length_um)
        throw std::runtime_error(fmt::format("length '{}' is past the longest bus, {} um", text, max_length_um));
    return value;
}

double elmore_stop(double ramp_end, double driver_ohm, double wire_ohm, double ground_f, double coupling_f,
                   double load_f)
{
    double wire = ground_f + 2 * coupling_f;
    double elmore = driver_ohm * (wire + load_f) + wire_ohm * (wire / 2 + load_f);
    if (!(elmore > 0))
        throw std::runtime_error("the bus network has no RC to estimate its stop time from");
    return ramp_end + stop_factor * elmore;
}

std::string bus_folder_name(const BusSettings& settings, double length_um, const std::string& corner_name)
{
    return fmt::format("{}_{}b_{}um_{}_{}_{}_{}", settings.layer, settings.bits, spice::spice_number(length_um),
                       settings.pitch, corner_name, short_cell(settings.driver), short_cell(settings.load));
}

BusContext open_context(const BusSettings& settings)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    BusContext context;
    context.settings = settings;
    context.kit = kit::open_kit("sky130_fd_sc_hd", pdk_root ? pdk_root : "");
    auto shipped = kit::read_shipped_corners(context.kit.lib_dir, context.kit.name);
    kit::Corner requested = kit::parse_corner(settings.corner);
    kit::check_corner_range(requested, shipped);
    kit::RunCorner run_corner = kit::resolve_corner(requested, shipped);
    context.corner = run_corner.corner;
    context.corner_name = run_corner.name;
    context.tech_file = kit::magic_tech_path(context.kit.pdk_root);

    BenchSetup& setup = context.setup;
    setup.model_library = context.kit.model_library;
    setup.models_header = settings.models_header;
    setup.cell_netlist = settings.cell_netlist.empty() ? context.kit.spice_netlist : settings.cell_netlist;
    setup.process = context.corner.process;
    setup.temp = context.corner.temp;
    setup.vdd = context.corner.vdd;
    setup.driver = settings.driver;
    setup.load = settings.load;
    setup.driver_ohm = driver_guess;
    setup.bits = settings.bits;
    setup.layer = settings.layer;

    context.candidates = settings.study ? all_candidates() : std::vector<Candidate>{frozen_definition};
    context.frozen = static_cast<size_t>(std::find(context.candidates.begin(), context.candidates.end(),
                                                   frozen_definition)
                                         - context.candidates.begin());
    context.pool = settings.pool;
    context.pool.spiceinit = spice::spiceinit_text(context.kit.model_library);
    context.workers = std::max(1, context.pool.workers);
    return context;
}

double out_of_phase_far_delay(const Extraction& extraction, int bits, int segments, const std::string& corner,
                              const spice::PoolSettings& pool)
{
    BusSettings settings;
    settings.corner = corner;
    settings.bits = bits;
    settings.pool = pool;
    BusContext context = open_context(settings);
    context.extraction = extraction;
    context.setup.name = "probe";
    return convergence_delays(context, {segments}).front();
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

int run_bus(const BusSettings& settings)
{
    auto started = std::chrono::steady_clock::now();

    // Inputs, geometry and folder
    BusContext context = open_context(settings);
    if (context.corner_name != settings.corner)
        std::printf("corner %s is read as %s\n", settings.corner.c_str(), context.corner_name.c_str());
    double length = parse_length_um(settings.length);
    kit::LayerRules rules = kit::read_layer_rules(kit::nominal_tech_lef(context.kit.pdk_root, context.kit.name),
                                                  settings.layer);
    BusGeometry& geometry = context.geometry;
    geometry.bits = settings.bits;
    geometry.length_um = length;
    geometry.width_um = rules.width_um;
    geometry.pitch_um = kit::resolve_pitch(rules, settings.pitch);
    geometry.rules = rules;
    geometry.name = bus_folder_name(settings, length, context.corner_name);
    context.setup.name = geometry.name;
    context.setup.length_um = length;
    context.folder = (fs::path(settings.out) / geometry.name).string();
    check_inputs(context);
    context.pool.run_root = (fs::path(context.folder) / "run").string();
    std::printf("bus %s: %d wires of %s, %g um long, %g um wide at %g um pitch, %s, %s into %s%s\n",
                geometry.name.c_str(), geometry.bits, rules.layer.c_str(), length, geometry.width_um,
                geometry.pitch_um, context.corner_name.c_str(), settings.driver.c_str(), settings.load.c_str(),
                settings.study ? ", with the switch-factor study" : "");

    // Steps
    BusRun run;
    extract(context, run);
    choose_segments(context, run);
    list_cases(context, run);
    run_quiet(context, run);
    size_t first_slow = run.skew.size();
    time_slow_sources(context, run);
    run_coupled(context, run, first_slow);
    judge_skew(context, run);
    order_delay_cases(run);
    measure_switch_factors(context, run.delay_cases);
    play_back(context, run);
    if (settings.study)
        sweep_uniform(context, run);
    write_spef_files(context, run);
    StudyTable table = write_study_files(context, run);
    pick_patterns(context, run, table);

    // Report and verdict
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::string report = (fs::path(context.folder) / "report.txt").string();
    write_bus_report(context, run, report);
    std::vector<std::string> failures = run_failures(context, run);
    int played = 0;
    for (const CaseRecord* record : run.delay_cases)
        played += record->played ? 1 : 0;
    std::printf("wrote %s (%d coupled cases, %d played back, N = %d; frozen %s%s)\n", report.c_str(),
                static_cast<int>(run.quiet_cases.size() + run.cases.size()), played, context.segments,
                candidate_name(frozen_definition), settings.study ? ", study written to cases.tsv and sweep.tsv" : "");
    for (const auto& line : failures)
        std::printf("FAILED %s\n", line.c_str());
    if (!failures.empty())
        std::printf("bus %s: %zu failures\n", geometry.name.c_str(), failures.size());
    return bus_exit_status(context, run);
}

}  // namespace bm::bus
