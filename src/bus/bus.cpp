// ============================================================================
// bus.cpp   the bus command: layout to coupled runs and study
// ============================================================================
#include "bus/bus.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <fmt/format.h>

#include "bus/bench.h"
#include "bus/chain.h"
#include "bus/ext_parser.h"
#include "bus/layout.h"
#include "bus/network.h"
#include "bus/patterns.h"
#include "bus/study.h"
#include "bus/switch_factor.h"
#include "char/characterise.h"
#include "kit/corner.h"
#include "kit/kit_library.h"
#include "kit/lef_rules.h"
#include "kit/spice_netlist.h"
#include "spice/deck.h"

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

// Frozen definition of the measured switch factor. The study's rule picked
// far_end at both 1000 and 1500 um; no held-out length had been run.
constexpr Candidate frozen_definition = Candidate::far_end;

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

struct BusCase {
    int     victim  = 1;
    bool    rise    = true;   // victim edge; for a glitch, the neighbours' edge
    Pattern pattern = Pattern::quiet;
};

std::string edge_name(const BusCase& run)
{
    if (is_glitch(run.pattern))
        return run.rise ? "low" : "high";
    return run.rise ? "rise" : "fall";
}

// What each candidate made of a delay case
struct CandidateResult {
    bool                          ok = true;   // S found at every node and played back
    std::string                   error;
    std::vector<NeighbourFactors> factors;
    LoopCapacitance               loop;
    double                        playback_out = 0;
    double                        playback_far = 0;
    double                        ratio        = 0;   // larger of the two delays' error over the bound's scale
};

struct CaseRecord {
    explicit CaseRecord(const BusCase& of) : run(of) {}

    BusCase     run;
    bool        ok = false;
    std::string error;
    RunOutcome  outcome;
    bool        played = false;
    std::string playback_error;
    std::vector<CandidateResult> candidates;   // in all_candidates() order
};

// Victim quiet figures of one victim and edge
struct QuietFigures {
    double t_x  = 0;
    double slew = 0;
};

struct BusContext {
    characterise::CharContext char_context;
    BusGeometry               geometry;
    Extraction                extraction;
    BenchSetup                setup;
    BusSettings               settings;
};

BusContext bus_context(const BusSettings& settings)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    BusContext context;
    context.settings = settings;
    auto& char_context = context.char_context;
    char_context.kit = kit::open_kit("sky130_fd_sc_hd", pdk_root ? pdk_root : "");
    char_context.corner = kit::parse_corner(settings.corner);
    char_context.corner_name = settings.corner;

    BenchSetup& setup = context.setup;
    setup.model_library = settings.models_header.empty() ? char_context.kit.model_library : settings.models_header;
    setup.cell_netlist = settings.cell_netlist.empty() ? char_context.kit.spice_netlist : settings.cell_netlist;
    setup.process = char_context.corner.process;
    setup.temp = char_context.corner.temp;
    setup.vdd = char_context.corner.vdd;
    setup.driver = settings.driver;
    setup.load = settings.load;
    setup.driver_ohm = driver_guess;
    setup.bits = settings.bits;
    setup.layer = settings.layer;
    return context;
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

// Jobs that share a list of tasks, each worker holding its deck loaded once
template <typename Task>
std::vector<spice::JobOutcome> deal(const std::string& name, const std::string& deck, int workers,
                                    std::vector<Task>& tasks, const spice::PoolSettings& pool,
                                    const std::function<void(Task&, spice::JobContext&)>& body)
{
    std::vector<spice::Job> jobs;
    for (int worker = 0; worker < workers; ++worker)
        jobs.push_back({fmt::format("{} {}", name, worker), deck, [&, worker](spice::JobContext& job) {
                            for (size_t index = worker; index < tasks.size(); index += workers)
                                body(tasks[index], job);
                        }});
    auto outcomes = spice::run_jobs(jobs, pool);
    for (const auto& outcome : outcomes)
        if (!outcome.ok)
            throw std::runtime_error(outcome.error);
    return outcomes;
}

struct Cost {
    int    runs    = 0;
    int    loads   = 0;
    double seconds = 0;

    void add(const std::vector<spice::JobOutcome>& outcomes)
    {
        for (const auto& outcome : outcomes) {
            runs += outcome.points_simulated;
            loads += outcome.model_loads;
            seconds += outcome.seconds;
        }
    }
};

// Far-end delays of the middle victim rising out of phase, one circuit a
// segment count, the counts run side by side
std::vector<double> convergence_delays(const BusContext& context, const std::vector<int>& counts,
                                       const spice::PoolSettings& pool)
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
                            delays[index] = run_plan(setup, networks[index], plan, job).delay_far;
                        }});
    auto outcomes = spice::run_jobs(jobs, pool);
    for (size_t index = 0; index < counts.size(); ++index)
        if (!outcomes[index].ok)
            throw std::runtime_error(fmt::format("out_of_phase run at N = {} failed: {}", counts[index],
                                                 outcomes[index].error));
    return delays;
}

double median(std::vector<double> values)
{
    if (values.empty())
        return 0;
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

// Value of largest magnitude, its sign kept
double worst_signed(const std::vector<double>& values)
{
    double worst = 0;
    for (double value : values)
        if (std::fabs(value) > std::fabs(worst))
            worst = value;
    return worst;
}

}  // namespace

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
    return value;
}

double sidewall_coupling(const std::string& tech_path, const std::string& layer, double spacing_um, double length_um)
{
    if (layer.compare(0, 3, "met") != 0)
        throw std::runtime_error(fmt::format("layer {} has no metal plane", layer));
    std::string plane = "metal" + layer.substr(3);
    std::ifstream in(tech_path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read the Magic tech file {}", tech_path));

    // Only the lines of the plain variant "()" count
    std::string line;
    bool active = false;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string keyword;
        if (!(words >> keyword))
            continue;
        if (keyword == "variants") {
            std::string list;
            std::getline(words, list);
            active = list.find("()") != std::string::npos || list.find('*') != std::string::npos;
            continue;
        }
        if (keyword != "defaultsidewall" || !active)
            continue;
        std::string types, on_plane;
        double cap = 0, offset = 0;
        if (!(words >> types >> on_plane))
            throw std::runtime_error(fmt::format("{}:{}: garbled defaultsidewall line", tech_path, number));
        if (on_plane != plane)
            continue;
        if (!(words >> cap >> offset) || !(cap > 0) || offset < 0)
            throw std::runtime_error(fmt::format("{}:{}: garbled defaultsidewall line", tech_path, number));
        return cap * 1e-18 * length_um / (spacing_um + offset);
    }
    throw std::runtime_error(fmt::format("{} has no defaultsidewall line for {} in variant ()", tech_path, plane));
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

double out_of_phase_far_delay(const Extraction& extraction, int bits, int segments, const std::string& corner,
                              const spice::PoolSettings& pool)
{
    BusSettings settings;
    settings.corner = corner;
    settings.bits = bits;
    BusContext context = bus_context(settings);
    context.extraction = extraction;
    context.setup.name = "probe";
    spice::PoolSettings run_pool = pool;
    run_pool.spiceinit = characterise::kit_spiceinit(context.char_context.kit);
    return convergence_delays(context, {segments}, run_pool).front();
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

int run_bus(const BusSettings& settings)
{
    auto started = std::chrono::steady_clock::now();
    BusContext context = bus_context(settings);
    auto& char_context = context.char_context;
    BenchSetup& setup = context.setup;
    double vdd = setup.vdd;

    // Rules and geometry
    double length = parse_length_um(settings.length);
    LayerRules rules = kit::read_layer_rules(kit::nominal_tech_lef(char_context.kit.pdk_root, char_context.kit.name),
                                             settings.layer);
    BusGeometry& geometry = context.geometry;
    geometry.bits = settings.bits;
    if (geometry.bits < 3)
        throw std::runtime_error("a bus needs at least 3 bits, so that a victim has two neighbours");
    geometry.length_um = length;
    geometry.width_um = rules.width_um;
    geometry.pitch_um = kit::resolve_pitch(rules, settings.pitch);
    geometry.rules = rules;
    geometry.name = fmt::format("{}_{}b_{}um_{}", settings.layer, settings.bits, spice::spice_number(length),
                                settings.pitch);
    setup.name = geometry.name;
    setup.length_um = length;
    fs::path folder = fs::path(settings.out) / geometry.name;
    fs::create_directories(folder);
    std::printf("bus %s: %d wires of %s, %g um long, %g um wide at %g um pitch\n", geometry.name.c_str(),
                geometry.bits, rules.layer.c_str(), length, geometry.width_um, geometry.pitch_um);

    // Layout and extraction
    write_layout(geometry, folder.string());
    extract_layout(folder.string(), char_context.kit.pdk_root);
    std::vector<std::string> nets;
    for (int bit = 0; bit < geometry.bits; ++bit)
        nets.push_back(bit_net(bit));
    context.extraction = read_ext((folder / "top.ext").string(), nets);

    spice::PoolSettings pool = settings.pool;
    pool.spiceinit = characterise::kit_spiceinit(char_context.kit);
    pool.run_root = (folder / "run").string();
    int workers = std::max(1, pool.workers);
    Cost cost;

    // Segments: the middle victim out of phase, rising, until its far-end
    // delay moves by less than 0.2%; the first two counts run side by side
    int middle = geometry.bits / 2;
    std::vector<std::pair<int, double>> convergence;
    std::vector<int> counts = {first_segments, 2 * first_segments};
    std::vector<double> delays = convergence_delays(context, counts, pool);
    for (size_t index = 0; index < counts.size(); ++index)
        convergence.push_back({counts[index], delays[index]});
    int segments = converged_segments(convergence, converge_limit);
    for (int step = 2, count = 4 * first_segments; !segments && step <= max_doublings; ++step, count *= 2) {
        convergence.push_back({count, convergence_delays(context, {count}, pool).front()});
        segments = converged_segments(convergence, converge_limit);
    }
    if (!segments)
        throw std::runtime_error(fmt::format("the far-end delay did not converge within {} doublings", max_doublings));
    ChainNetwork network = build_chains(context.extraction, segments);
    std::string deck = render_coupled_deck(setup, network);

    // Cases: every inner victim, both edges, every pattern
    std::vector<CaseRecord> quiet_cases, cases;
    for (int victim = 1; victim + 1 < geometry.bits; ++victim)
        for (bool rise : {true, false}) {
            quiet_cases.emplace_back(BusCase{victim, rise, Pattern::quiet});
            for (Pattern pattern : delay_patterns())
                if (pattern != Pattern::quiet)
                    cases.emplace_back(BusCase{victim, rise, pattern});
            for (Pattern pattern : glitch_patterns())
                cases.emplace_back(BusCase{victim, rise, pattern});
        }
    // Time-step check: the middle victim rising in every delay pattern again
    // at half the maximum step
    std::vector<CaseRecord> half_step;
    for (Pattern pattern : delay_patterns())
        half_step.emplace_back(BusCase{middle, true, pattern});
    auto traced_run = [&](CaseRecord& record, const std::vector<BitDrive>& drives, spice::JobContext& job) {
        RunPlan plan{drives, record.run.victim, {}};
        if (!is_glitch(record.run.pattern))
            plan.traced = victim_nodes(network, record.run.victim);
        record.outcome = run_plan(setup, network, plan, job);
        record.ok = true;
    };

    // Skew check runs: fast sources on every bit, both edges
    std::vector<SkewRun> skew;
    for (int bit = 0; bit < geometry.bits; ++bit)
        for (bool source_rise : {true, false})
            skew.emplace_back(Source::fast, bit, source_rise, -1, true, fast_source_ohm);
    auto skew_run = [&](SkewRun& entry, spice::JobContext& job) {
        try {
            std::vector<BitDrive> drives(geometry.bits);
            for (auto& drive : drives)
                drive.start_level = entry.source_rise ? 0 : vdd;
            BitDrive& source = drives[entry.bit];
            source.source = entry.kind;
            source.direction = entry.source_rise ? 1 : -1;
            source.source_ohm = entry.ohm;
            source.source_mid = input_mid();
            entry.slew = run_plan(setup, network, RunPlan{drives, -1, {}}, job).slews.at(entry.bit);
            entry.ok = true;
        } catch (const std::exception& error) {
            entry.error = error.what();
        }
    };

    // Phase 1: quiet runs, which time every Thevenin source, and the fast skew runs
    {
        std::vector<std::function<void(spice::JobContext&)>> tasks;
        for (auto& record : quiet_cases)
            tasks.push_back([&](spice::JobContext& job) {
                try {
                    traced_run(record, case_drives(setup, record.run, nullptr, {}), job);
                } catch (const std::exception& error) {
                    record.error = error.what();
                }
            });
        for (auto& entry : skew)
            tasks.push_back([&](spice::JobContext& job) { skew_run(entry, job); });
        cost.add(deal<std::function<void(spice::JobContext&)>>(
            geometry.name + " quiet", deck, workers, tasks, pool,
            [](std::function<void(spice::JobContext&)>& task, spice::JobContext& job) { task(job); }));
    }
    std::map<std::pair<int, bool>, QuietFigures> quiet;
    for (const auto& record : quiet_cases)
        if (record.ok)
            quiet[{record.run.victim, record.run.rise}] = {record.outcome.t_x,
                                                           record.outcome.slews.at(record.run.victim)};

    // Slow sources: an Elmore estimate of the source's own net for three
    // times the victim's quiet slew
    std::map<std::tuple<int, int, bool>, double> slow_ohm;
    size_t fast_runs = skew.size();
    for (const auto& [key, figures] : quiet) {
        auto [victim, rise] = key;
        for (int bit : {victim - 1, victim + 1}) {
            std::string net = bit_net(bit);
            double coupling = 0;
            for (const auto& other : network.nets)
                if (other.name != net)
                    coupling += network.total_coupling(net, other.name);
            double ohm = slow_source_resistance(slow_slew_factor * figures.slew, network.total_resistance(net),
                                                network.total_ground(net) + coupling, load_guess);
            slow_ohm[{bit, victim, rise}] = ohm;
            for (bool source_rise : {true, false})
                skew.emplace_back(Source::slow, bit, source_rise, victim, rise, ohm);
        }
    }

    auto quiet_of = [&](const BusCase& run) -> const QuietFigures& {
        auto found = quiet.find({run.victim, run.rise});
        if (found == quiet.end())
            throw std::runtime_error("the victim's quiet run failed");
        return found->second;
    };

    // Phase 2: slow skew runs and every other coupled case
    {
        std::vector<std::function<void(spice::JobContext&)>> tasks;
        for (size_t index = fast_runs; index < skew.size(); ++index)
            tasks.push_back([&, index](spice::JobContext& job) { skew_run(skew[index], job); });
        for (auto& record : cases)
            tasks.push_back([&](spice::JobContext& job) {
                try {
                    traced_run(record, case_drives(setup, record.run, &quiet_of(record.run), slow_ohm), job);
                } catch (const std::exception& error) {
                    record.error = error.what();
                }
            });
        for (auto& record : half_step)
            tasks.push_back([&](spice::JobContext& job) {
                try {
                    RunPlan plan{case_drives(setup, record.run, &quiet_of(record.run), slow_ohm), record.run.victim, {}};
                    plan.step_scale = 0.5;
                    record.outcome = run_plan(setup, network, plan, job);
                    record.ok = true;
                } catch (const std::exception& error) {
                    record.error = error.what();
                }
            });
        cost.add(deal<std::function<void(spice::JobContext&)>>(
            geometry.name + " cases", deck, workers, tasks, pool,
            [](std::function<void(spice::JobContext&)>& task, spice::JobContext& job) { task(job); }));
    }

    // Every case that uses a source whose skew missed fails
    for (auto& record : cases) {
        if (!record.ok)
            continue;
        try {
            const QuietFigures& figures = quiet_of(record.run);
            check_case_skew(record.run.victim, record.run.rise, case_drives(setup, record.run, &figures, slow_ohm), skew,
                            figures.slew);
        } catch (const std::exception& error) {
            record.ok = false;
            record.error = error.what();
        }
    }

    // Switch factors of every candidate from the coupled waveforms
    std::vector<CaseRecord*> delay_cases;
    for (auto& record : quiet_cases)
        delay_cases.push_back(&record);
    for (auto& record : cases)
        if (!is_glitch(record.run.pattern))
            delay_cases.push_back(&record);
    std::sort(delay_cases.begin(), delay_cases.end(), [](const CaseRecord* a, const CaseRecord* b) {
        return std::make_tuple(a->run.victim, !a->run.rise, static_cast<int>(a->run.pattern))
             < std::make_tuple(b->run.victim, !b->run.rise, static_cast<int>(b->run.pattern));
    });
    // A candidate that fails on a case keeps a grounded chain of c_g alone in
    // its playback copy, so the others still play back, and is marked failed
    for (CaseRecord* record : delay_cases) {
        if (!record->ok)
            continue;
        for (Candidate candidate : all_candidates()) {
            CandidateResult result;
            try {
                result.factors = measured_factors(candidate, network, record->outcome.waves, record->run.victim,
                                                  record->run.rise, vdd);
                result.loop = victim_loop(network, record->run.victim, result.factors);
            } catch (const std::exception& error) {
                result.ok = false;
                result.error = std::string("switch factor: ") + error.what();
                result.factors.clear();
                result.loop.value = network.net(bit_net(record->run.victim)).ground;
                result.loop.unclamped = result.loop.value;
            }
            record->candidates.push_back(result);
        }
        record->outcome.waves = {};
    }

    // Phase 3: every candidate's decoupled chain played back, one copy each
    std::string playback_deck = render_playback_deck(setup, static_cast<int>(all_candidates().size()), segments);
    cost.add(deal<CaseRecord*>(geometry.name + " playback", playback_deck, workers, delay_cases, pool,
                               [&](CaseRecord*& record, spice::JobContext& job) {
                                   if (!record->ok)
                                       return;
                                   try {
                                       std::vector<std::vector<double>> loops;
                                       for (const auto& result : record->candidates)
                                           loops.push_back(result.loop.value);
                                       PlaybackResult playback = run_playback(
                                           setup, segments, network.net(bit_net(record->run.victim)).resistance,
                                           loops, record->run.rise, record->outcome.tmax, job);
                                       for (size_t c = 0; c < loops.size(); ++c) {
                                           auto& result = record->candidates[c];
                                           if (!result.ok)
                                               continue;
                                           result.playback_out = playback.delay_out[c];
                                           result.playback_far = playback.delay_far[c];
                                           result.ratio = std::max(
                                               error_ratio(result.playback_out, record->outcome.delay_out),
                                               error_ratio(result.playback_far, record->outcome.delay_far));
                                       }
                                       record->played = true;
                                   } catch (const std::exception& error) {
                                       record->playback_error = error.what();
                                   }
                               }));

    // SPEF, one file a net, read back by OpenSTA with the written cells
    std::vector<std::string> spef_files;
    for (int bit = 0; bit < geometry.bits; ++bit) {
        spef_files.push_back((folder / (bit_net(bit) + ".spef")).string());
        write_spef(network, bit_net(bit), SpefNames{"bus_top", fmt::format("d{}:X", bit), fmt::format("l{}:A", bit)},
                   spef_files.back());
    }
    std::vector<std::string> liberty_files;
    for (const auto& cell : {settings.driver, settings.load}) {
        fs::path liberty = fs::path(settings.liberty) / settings.corner / (cell + ".lib");
        if (!fs::exists(liberty))
            throw std::runtime_error(fmt::format("no written Liberty {} for the SPEF check", liberty.string()));
        liberty_files.push_back(liberty.string());
    }
    check_spef_with_opensta((folder / "sta").string(), liberty_files, spef_files, geometry.bits, settings.driver,
                            settings.load);

    // Study: the patterns the SPEF files stand for, by coupled delay
    const auto& candidates = all_candidates();
    size_t candidate_count = candidates.size();
    struct Pick {
        int         victim = 0;
        bool        rise   = true;
        const CaseRecord* fastest = nullptr;
        const CaseRecord* slowest = nullptr;
        std::vector<const CaseRecord*> scored;   // both extremes and their near ties
        std::string note;
    };
    std::vector<Pick> picks;
    for (int victim = 1; victim + 1 < geometry.bits; ++victim)
        for (bool rise : {true, false}) {
            Pick pick;
            pick.victim = victim;
            pick.rise = rise;
            std::vector<PatternDelay> delays;
            std::vector<const CaseRecord*> records;
            for (const CaseRecord* record : delay_cases) {
                if (record->run.victim != victim || record->run.rise != rise)
                    continue;
                if (!record->ok) {
                    pick.note = fmt::format("{} failed, so no pattern is chosen", pattern_name(record->run.pattern));
                    break;
                }
                delays.push_back({record->run.pattern, record->outcome.delay_out});
                records.push_back(record);
            }
            if (pick.note.empty()) {
                size_t fastest = fastest_pattern(delays);
                size_t slowest = slowest_pattern(delays);
                pick.fastest = records[fastest];
                pick.slowest = records[slowest];
                for (size_t extreme : {fastest, slowest})
                    for (size_t index : near_extreme(delays, extreme))
                        pick.scored.push_back(records[index]);
            }
            picks.push_back(pick);
        }

    // Worst error ratio of each candidate over the scored patterns and over
    // all; a candidate that failed on any case is not eligible
    std::vector<double> worst_spef(candidate_count, 0), worst_all(candidate_count, 0);
    std::vector<int> candidate_failures(candidate_count, 0);
    bool study_complete = true;
    for (const auto& pick : picks) {
        if (!pick.fastest)
            study_complete = false;
        for (const CaseRecord* record : pick.scored)
            for (size_t c = 0; c < candidate_count && record->played; ++c)
                if (record->candidates[c].ok)
                    worst_spef[c] = std::max(worst_spef[c], record->candidates[c].ratio);
    }
    for (const CaseRecord* record : delay_cases) {
        if (!record->played) {
            study_complete = false;
            continue;
        }
        for (size_t c = 0; c < candidate_count; ++c) {
            if (!record->candidates[c].ok) {
                ++candidate_failures[c];
                continue;
            }
            worst_all[c] = std::max(worst_all[c], record->candidates[c].ratio);
        }
    }
    int rule_pick = -1;
    for (size_t c = 0; c < candidate_count; ++c) {
        if (candidate_failures[c])
            continue;
        if (rule_pick < 0 || worst_spef[c] < worst_spef[rule_pick]
            || (worst_spef[c] == worst_spef[rule_pick] && worst_all[c] < worst_all[rule_pick]))
            rule_pick = static_cast<int>(c);
    }
    if (!study_complete)
        rule_pick = -1;
    std::string rule_name = rule_pick < 0 ? "none" : candidate_name(candidates[rule_pick]);
    size_t frozen = static_cast<size_t>(std::find(candidates.begin(), candidates.end(), frozen_definition)
                                        - candidates.begin());

    // Report
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::ofstream out(folder / "report.txt");
    out << fmt::format("bus {} at {}\n\n", geometry.name, settings.corner);
    out << "1. Geometry and rules\n";
    out << fmt::format("wires {} of {}, length {} um, width {} um, pitch {} um (minimum {} um)\n", geometry.bits,
                       rules.layer, length, geometry.width_um, geometry.pitch_um, rules.min_pitch_um());
    out << fmt::format("sheet resistance {} ohm/sq; {} below at {} um pitch, {} um wide; {} above at {} um pitch, "
                       "{} um wide, both grounded\n\n",
                       rules.sheet_ohm, rules.below, rules.below_pitch_um, rules.below_width_um, rules.above,
                       rules.above_pitch_um, rules.above_width_um);
    std::string tech = (fs::path(char_context.kit.pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech").string();
    double hand_c = sidewall_coupling(tech, rules.layer, geometry.pitch_um - geometry.width_um, length);
    out << fmt::format("2. Extracted values beside hand sums: R = sheet resistance x length / width = {:.2f} ohm; "
                       "c_c = sidewall coupling / (spacing + offset) x length = {:.3f} fF, from {}; c_g has no hand "
                       "sum, being mostly fringe to the grounded lines\n",
                       rules.sheet_ohm * length / geometry.width_um, hand_c / 1e-15, tech);
    out << "net   R ohm      hand R ohm  c_g fF     c_c fF to each neighbour (hand c_c)\n";
    double hand_r = rules.sheet_ohm * length / geometry.width_um;
    for (const auto& net : context.extraction.nets) {
        std::string couplings;
        for (const auto& coupling : context.extraction.couplings)
            if (coupling.first == net.name || coupling.second == net.name)
                couplings += fmt::format(" {}:{:.3f}", coupling.first == net.name ? coupling.second : coupling.first,
                                         coupling.capacitance / 1e-15);
        out << fmt::format("{:<5} {:<10.2f} {:<11.2f} {:<10.3f}{} ({:.3f})\n", net.name, net.resistance, hand_r,
                           net.ground / 1e-15, couplings, hand_c / 1e-15);
    }
    out << "\n3. Segments (far-end delay of b" << middle << " rising, out_of_phase)\n";
    out << "N     delay ps    change\n";
    for (size_t index = 0; index < convergence.size(); ++index) {
        double change = index == 0 ? 0
                                   : std::fabs(convergence[index].second - convergence[index - 1].second)
                                         / convergence[index - 1].second;
        out << fmt::format("{:<5} {:<11.3f} {}\n", convergence[index].first, convergence[index].second / 1e-12,
                           index == 0 ? std::string("-") : fmt::format("{:.3f}%", 100 * change));
    }
    out << fmt::format("chosen N = {} (first N whose delay moves by less than 0.2% at the next doubling)\n\n",
                       segments);

    // Sources and skew
    out << fmt::format("4. Thevenin sources and skew check\n"
                       "fast source {} ohm; slow source by an Elmore estimate of its own net (coupling once, {} fF "
                       "load) for {} times the victim's quiet far-end slew; every ramp {} ps from 0% to 100%, its 50% "
                       "point at the victim driver's output crossing in the quiet run. Each source drove its net with "
                       "every other bit held at the source's starting rail; limits: fast at most {}, slow at least {} "
                       "times the victim's quiet slew.\n",
                       fast_source_ohm, load_guess / 1e-15, slow_slew_factor, source_ramp / 1e-12, fast_skew_limit,
                       slow_skew_limit);
    out << "victim quiet far-end slews ps:";
    for (const auto& [key, figures] : quiet)
        out << fmt::format(" b{} {}: {:.2f}", key.first, key.second ? "rise" : "fall", figures.slew / 1e-12);
    out << "\nElmore column: ln 4 x (R_source (c_wire + c_load) + R_wire (c_wire / 2 + c_load)), coupling counted once, "
           "the hand estimate beside each source's measured slew\n";
    out << "source bit edge  ohm       slew ps   Elmore ps victim  ratio   limit   met\n";
    auto elmore_slew = [&](int bit, double ohm) {
        std::string net = bit_net(bit);
        double wire = network.total_ground(net);
        for (const auto& other : network.nets)
            if (other.name != net)
                wire += network.total_coupling(net, other.name);
        double wire_ohm = network.total_resistance(net);
        return std::log(4.0) * (ohm * (wire + load_guess) + wire_ohm * (wire / 2 + load_guess));
    };
    int skew_misses = 0;
    for (const auto& entry : skew) {
        std::vector<std::pair<int, bool>> victims;
        if (entry.kind == Source::slow)
            victims.push_back({entry.victim, entry.victim_rise});
        else
            for (int victim : {entry.bit - 1, entry.bit + 1})
                if (victim >= 1 && victim + 1 < geometry.bits)
                    for (bool rise : {true, false})
                        victims.push_back({victim, rise});
        if (!entry.ok) {
            ++skew_misses;
            out << fmt::format("{:<6} b{}  {:<5} {:<9.1f} FAILED: {}\n", source_name(entry.kind), entry.bit,
                               entry.source_rise ? "rise" : "fall", entry.ohm, entry.error);
            continue;
        }
        for (const auto& [victim, rise] : victims) {
            auto found = quiet.find({victim, rise});
            if (found == quiet.end())
                continue;
            double ratio = entry.slew / found->second.slew;
            bool met = skew_met(entry.kind, ratio);
            skew_misses += met ? 0 : 1;
            out << fmt::format("{:<6} b{}  {:<5} {:<9.1f} {:<9.2f} {:<9.2f} b{} {} {:<7.3f} {:<7} {}\n",
                               source_name(entry.kind), entry.bit, entry.source_rise ? "rise" : "fall", entry.ohm,
                               entry.slew / 1e-12, elmore_slew(entry.bit, entry.ohm) / 1e-12, victim,
                               rise ? "rise" : "fall", ratio,
                               entry.kind == Source::fast ? fmt::format("<= {}", fast_skew_limit)
                                                          : fmt::format(">= {}", slow_skew_limit),
                               met ? "yes" : "NO");
        }
    }
    out << "\n";

    // Cases
    auto frozen_summary = [&](const CaseRecord& record, const std::string& net) {
        const auto& factors = record.candidates[frozen].factors;
        for (const auto& entry : factors)
            if (entry.net == net)
                return summarise_switch(entry.s, elmore_weights(network.net(bit_net(record.run.victim)).resistance,
                                                                entry.coupling));
        throw std::runtime_error(fmt::format("no switch factor for {}", net));
    };
    out << fmt::format("5. Coupled cases (driver inputs {} ps at 20% to 80%; delays from the driver input's 50% point "
                       "to the load output and to the load input; far-end 20% to 80% slews of every switching net; "
                       "S of each neighbour by the frozen definition, {}, as its Elmore-weighted mean over the nodes "
                       "and its range; glitch cases give the held victim's largest far-end excursion)\n",
                       input_slew / 1e-12, candidate_name(frozen_definition));
    out << "victim edge pattern                  bool S  left S mean [range]      right S mean [range]     "
           "out ps    far ps    far-end slews ps\n";
    int failed = 0;
    double s_low = 1e9, s_high = -1e9, mean_low = 1e9, mean_high = -1e9;
    std::vector<const CaseRecord*> listed;
    for (const CaseRecord* record : delay_cases)
        listed.push_back(record);
    for (const auto& record : cases)
        if (is_glitch(record.run.pattern))
            listed.push_back(&record);
    for (const CaseRecord* record : listed) {
        const BusCase& run = record->run;
        std::string head = fmt::format("b{}     {:<4} {:<24}", run.victim, edge_name(run), pattern_name(run.pattern));
        if (!record->ok) {
            ++failed;
            out << head << " FAILED: " << record->error << "\n";
            continue;
        }
        std::string slews;
        for (const auto& [bit, slew] : record->outcome.slews)
            slews += fmt::format(" b{}:{:.2f}", bit, slew / 1e-12);
        if (is_glitch(run.pattern)) {
            out << head << fmt::format(" -       peak {:+.1f} mV at the load input, held {}{}\n",
                                       record->outcome.peak / 1e-3, run.rise ? "low" : "high",
                                       slews.empty() ? "" : "; neighbour slews ps" + slews);
            continue;
        }
        std::string recrossed;
        if (record->outcome.t_far - record->outcome.t_far_first > record->outcome.tmax)
            recrossed = fmt::format("; far end RECROSSED VDD/2, first crossing {:.2f} ps earlier",
                                    (record->outcome.t_far - record->outcome.t_far_first) / 1e-12);
        if (!record->candidates[frozen].ok) {
            out << head << " S FAILED: " << record->candidates[frozen].error << recrossed << "\n";
            continue;
        }
        std::string sides;
        for (int bit : {run.victim - 1, run.victim + 1}) {
            SwitchSummary summary = frozen_summary(*record, bit_net(bit));
            sides += fmt::format(" {:+.3f} [{:+.3f}, {:+.3f}]  ", summary.mean, summary.low, summary.high);
            s_low = std::min(s_low, summary.low);
            s_high = std::max(s_high, summary.high);
            mean_low = std::min(mean_low, summary.mean);
            mean_high = std::max(mean_high, summary.mean);
        }
        out << head << fmt::format(" {:+d}     {} {:<9.2f} {:<9.2f}{}{}\n", boolean_switch_factor(run.pattern), sides,
                                   record->outcome.delay_out / 1e-12, record->outcome.delay_far / 1e-12, slews,
                                   recrossed);
    }
    out << fmt::format("\n6. Measured switch factor range\nBy the frozen definition ({}), over every delay pattern, "
                       "victim, edge and segment node: S from {:+.3f} to {:+.3f}, and its Elmore-weighted means from "
                       "{:+.3f} to {:+.3f}. The factor 1 - S that multiplies c_c runs from {:+.3f} to {:+.3f}, "
                       "beside the bound of -1 to 3 for that factor that the paper (Switch-Factor Based Loop RLC "
                       "Modeling for Efficient Timing Analysis, Section 1) gives.\n\n",
                       candidate_name(frozen_definition), s_low, s_high, mean_low, mean_high, 1 - s_high, 1 - s_low);

    // Study tables
    out << "7. Switch-factor study: decoupled playback against the coupled run\n"
           "Each candidate's grounded chain (c_loop = c_g + sum of (1 - S) c_c at each node, from the coupled "
           "run's waveforms) was played back in ngspice with the transistor driver and load. Error ratio: the larger "
           "of the load-output and load-input delay errors, each over max(5% of the coupled delay, 2 ps).\n";
    out << fmt::format("patterns the SPEF files stand for (smallest and largest coupled delay to the load output), "
                       "and the near ties scored with them (within max({}%, {} ps) of either):\n",
                       100 * near_fraction, near_floor / 1e-12);
    for (const auto& pick : picks) {
        if (!pick.fastest) {
            out << fmt::format("  b{} {}: {}\n", pick.victim, pick.rise ? "rise" : "fall", pick.note);
            continue;
        }
        std::string ties;
        for (const CaseRecord* record : pick.scored)
            if (record != pick.fastest && record != pick.slowest)
                ties += fmt::format(" {} ({:.2f} ps)", pattern_name(record->run.pattern),
                                    record->outcome.delay_out / 1e-12);
        out << fmt::format("  b{} {}: fast {} ({:.2f} ps), slow {} ({:.2f} ps); near ties:{}\n", pick.victim,
                           pick.rise ? "rise" : "fall", pattern_name(pick.fastest->run.pattern),
                           pick.fastest->outcome.delay_out / 1e-12, pattern_name(pick.slowest->run.pattern),
                           pick.slowest->outcome.delay_out / 1e-12, ties.empty() ? " none" : ties);
    }
    out << "candidate   worst ratio, SPEF patterns   worst ratio, all patterns\n";
    for (size_t c = 0; c < candidate_count; ++c)
        out << fmt::format("{:<11} {:<28.3f} {:.3f}{}\n", candidate_name(candidates[c]), worst_spef[c], worst_all[c],
                           candidate_failures[c] ? fmt::format(" (failed on {} cases, not eligible)",
                                                               candidate_failures[c])
                                                 : "");
    out << fmt::format("the rule (least worst ratio over the SPEF patterns, ties to the least over all) picks {} on "
                       "this run; the frozen definition is {}{}\n",
                       rule_name, candidate_name(frozen_definition),
                       study_complete ? "" : "; the study is INCOMPLETE, a case failed or was not played back, so "
                                             "the rule picks none");

    std::ofstream table(folder / "study.tsv");
    table << "pattern\tcandidate\tcases\tworst_out_pct\tmedian_out_pct\tworst_far_pct\tmedian_far_pct\tworst_ratio\n";
    out << "\nper pattern and candidate, errors in % of the coupled delay (worst keeps its sign), over victims and "
           "edges:\npattern                  candidate   cases  worst out  median out  worst far  median far  worst "
           "ratio\n";
    for (Pattern pattern : delay_patterns())
        for (size_t c = 0; c < candidate_count; ++c) {
            std::vector<double> out_errors, far_errors;
            double worst_ratio = 0;
            for (const CaseRecord* record : delay_cases) {
                if (record->run.pattern != pattern || !record->played || !record->candidates[c].ok)
                    continue;
                const auto& result = record->candidates[c];
                out_errors.push_back(100 * (result.playback_out / record->outcome.delay_out - 1));
                far_errors.push_back(100 * (result.playback_far / record->outcome.delay_far - 1));
                worst_ratio = std::max(worst_ratio, result.ratio);
            }
            std::string row = fmt::format("{:<24} {:<11} {:<6} {:<+10.2f} {:<+11.2f} {:<+10.2f} {:<+11.2f} {:.3f}",
                                          pattern_name(pattern), candidate_name(candidates[c]), out_errors.size(),
                                          worst_signed(out_errors), median(out_errors), worst_signed(far_errors),
                                          median(far_errors), worst_ratio);
            out << row << "\n";
            table << fmt::format("{}\t{}\t{}\t{:.3f}\t{:.3f}\t{:.3f}\t{:.3f}\t{:.4f}\n", pattern_name(pattern),
                                 candidate_name(candidates[c]), out_errors.size(), worst_signed(out_errors),
                                 median(out_errors), worst_signed(far_errors), median(far_errors), worst_ratio);
        }

    out << "\n8. Playback per case (coupled delays to the load output and input, ps, then each candidate's errors in % "
           "at the output / input)\n";
    out << "victim edge pattern                  out ps    far ps   ";
    for (Candidate candidate : candidates)
        out << fmt::format(" {:<15}", candidate_name(candidate));
    out << " clamped\n";
    for (const CaseRecord* record : delay_cases) {
        std::string head = fmt::format("b{}     {:<4} {:<24}", record->run.victim, edge_name(record->run),
                                       pattern_name(record->run.pattern));
        if (!record->played) {
            out << head << " not played: " << (record->ok ? record->playback_error : record->error) << "\n";
            continue;
        }
        out << head << fmt::format(" {:<9.2f} {:<9.2f}", record->outcome.delay_out / 1e-12,
                                   record->outcome.delay_far / 1e-12);
        std::string clamped;
        for (size_t c = 0; c < candidate_count; ++c) {
            const auto& result = record->candidates[c];
            if (!result.ok) {
                out << fmt::format(" {:<15}", "failed");
                continue;
            }
            out << fmt::format(" {:<15}", fmt::format("{:+.2f}/{:+.2f}",
                                                      100 * (result.playback_out / record->outcome.delay_out - 1),
                                                      100 * (result.playback_far / record->outcome.delay_far - 1)));
            if (result.loop.clamped) {
                double least = *std::min_element(result.loop.unclamped.begin(), result.loop.unclamped.end());
                clamped += fmt::format(" {} (least {:.2f} fF)", candidate_name(candidates[c]), least / 1e-15);
            }
        }
        out << (clamped.empty() ? " -" : clamped) << "\n";
    }

    out << "\n9. Switch factor of every candidate (each neighbour's Elmore-weighted mean over the nodes and its "
           "range)\n";
    for (const CaseRecord* record : delay_cases) {
        if (!record->ok)
            continue;
        for (size_t c = 0; c < candidate_count; ++c) {
            const auto& result = record->candidates[c];
            std::string line = fmt::format("b{}     {:<4} {:<24} {:<10}", record->run.victim, edge_name(record->run),
                                           pattern_name(record->run.pattern), candidate_name(candidates[c]));
            if (!result.ok) {
                out << line << " FAILED: " << result.error << "\n";
                continue;
            }
            for (const auto& entry : result.factors) {
                SwitchSummary summary = summarise_switch(
                    entry.s, elmore_weights(network.net(bit_net(record->run.victim)).resistance, entry.coupling));
                line += fmt::format(" {}: {:+.3f} [{:+.3f}, {:+.3f}]", entry.net, summary.mean, summary.low,
                                    summary.high);
            }
            out << line << "\n";
        }
    }

    out << fmt::format("\n10. Time step\nb{} rising in every delay pattern, run again at half the maximum step; "
                       "change of the delays to the load output and input\n",
                       middle);
    double step_worst = 0;
    for (const auto& check : half_step) {
        const CaseRecord* full = nullptr;
        for (const CaseRecord* record : delay_cases)
            if (record->run.victim == check.run.victim && record->run.rise && record->run.pattern == check.run.pattern)
                full = record;
        std::string head = fmt::format("{:<24}", pattern_name(check.run.pattern));
        if (!check.ok || !full || !full->ok) {
            out << head << " FAILED: " << (check.ok ? "the full-step case failed" : check.error) << "\n";
            ++failed;
            continue;
        }
        double change_out = 100 * (check.outcome.delay_out / full->outcome.delay_out - 1);
        double change_far = 100 * (check.outcome.delay_far / full->outcome.delay_far - 1);
        step_worst = std::max({step_worst, std::fabs(change_out), std::fabs(change_far)});
        out << head << fmt::format(" step {:.2f} ps against {:.2f} ps: {:+.3f}% / {:+.3f}%\n", check.outcome.tmax / 1e-12,
                                   full->outcome.tmax / 1e-12, change_out, change_far);
    }
    out << fmt::format("largest change {:.3f}%\n", step_worst);

    out << fmt::format("\n11. SPEF\none file a net, b0.spef to b{}.spef; OpenSTA read them with the written Liberty "
                       "of {} and {} with no warning, every bus net annotated\n",
                       geometry.bits - 1, settings.driver, settings.load);
    out << fmt::format("\n12. Cost\n{} runs on {} workers (coupled cases, skew check, time-step check and "
                       "playback, after {} segment-count runs), {} model loads, {:.2f} s a run with its share of the loads; steps of "
                       "at most 1/{} of each run's stop time; {:.1f} s for the whole command\n",
                       cost.runs, workers, convergence.size(), cost.loads, cost.runs ? cost.seconds / cost.runs : 0.0,
                       setup.steps_per_stop, seconds);
    int played = 0;
    for (const CaseRecord* record : delay_cases)
        played += record->played ? 1 : 0;
    std::printf("wrote %s (%d coupled cases, %d failed, %d played back, %d skew misses, N = %d; rule picks %s, "
                "frozen %s)\n",
                (folder / "report.txt").c_str(), static_cast<int>(quiet_cases.size() + cases.size()), failed, played,
                skew_misses, segments, rule_name.c_str(), candidate_name(frozen_definition));
    return failed || !study_complete || skew_misses ? 2 : 0;
}

}  // namespace bm::bus
