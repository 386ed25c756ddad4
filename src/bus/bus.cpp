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
#include "bus/study_rule.h"
#include "bus/switch_factor.h"
#include "char/characterise.h"
#include "kit/corner.h"
#include "kit/kit_library.h"
#include "kit/lef_rules.h"
#include "kit/spice_netlist.h"
#include "spice/deck.h"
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

// What one candidate made of a delay case
struct CandidateResult {
    bool                          ok = true;   // S found at every node and played back
    std::string                   error;
    std::vector<NeighbourFactors> factors;
    LoopCapacitance               loop;
    double                        playback_stage = 0;
    double                        playback_path  = 0;
    double                        ratio          = 0;   // stage-delay error over the bound's scale
};

// A switching neighbour's slew over the victim's along the wire
struct NeighbourSkew {
    int    bit    = 0;
    Source source = Source::held;
    double ratio  = 0;
};

struct CaseRecord {
    explicit CaseRecord(const BusCase& of) : run(of) {}

    BusCase     run;
    bool        ok = false;
    std::string error;
    RunOutcome  outcome;
    bool        played = false;
    std::string playback_error;
    std::vector<CandidateResult> candidates;   // in the run's candidate order
    std::vector<NeighbourSkew>   along;

    // A Thevenin neighbour whose ratio along the wire lies inside the band
    bool not_skewed_along_wire() const
    {
        for (const auto& entry : along)
            if ((entry.source == Source::fast || entry.source == Source::slow) && !skewed_along_wire(entry.ratio))
                return true;
        return false;
    }
};

// The uniform-S sweep of one delay case of the middle victim
struct SweepRecord {
    explicit SweepRecord(const CaseRecord* of) : record(of) {}

    const CaseRecord*   record;
    bool                ok = false;
    std::string         error;
    std::vector<double> stage;   // s, per sweep value
    std::vector<double> path;
    UniformMatch        match;
};

// Victim quiet figures of one victim and edge
struct QuietFigures {
    double t_x       = 0;
    double slew      = 0;   // far end
    double near_slew = 0;   // driver output, the skew rule's reference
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
                            delays[index] = run_plan(setup, networks[index], plan, job).stage_delay;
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
    run_pool.spiceinit = spice::spiceinit_text(context.char_context.kit.model_library);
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

    // Candidates: all six in the study, else the frozen definition alone
    std::vector<Candidate> candidates = settings.study ? all_candidates() : std::vector<Candidate>{frozen_definition};
    size_t candidate_count = candidates.size();
    size_t frozen = static_cast<size_t>(std::find(candidates.begin(), candidates.end(), frozen_definition)
                                        - candidates.begin());

    // Rules and geometry
    double length = parse_length_um(settings.length);
    kit::LayerRules rules = kit::read_layer_rules(kit::nominal_tech_lef(char_context.kit.pdk_root, char_context.kit.name),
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
    std::printf("bus %s: %d wires of %s, %g um long, %g um wide at %g um pitch%s\n", geometry.name.c_str(),
                geometry.bits, rules.layer.c_str(), length, geometry.width_um, geometry.pitch_um,
                settings.study ? ", with the switch-factor study" : "");

    // Layout and extraction
    write_layout(geometry, folder.string());
    extract_layout(folder.string(), char_context.kit.pdk_root);
    std::vector<std::string> nets;
    for (int bit = 0; bit < geometry.bits; ++bit)
        nets.push_back(bit_net(bit));
    context.extraction = read_ext((folder / "top.ext").string(), nets);

    spice::PoolSettings pool = settings.pool;
    pool.spiceinit = spice::spiceinit_text(char_context.kit.model_library);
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
            RunOutcome outcome = run_plan(setup, network, RunPlan{drives, -1, {}}, job);
            entry.slew = outcome.near_slews.at(entry.bit);
            entry.far_slew = outcome.slews.at(entry.bit);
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
                                                           record.outcome.slews.at(record.run.victim),
                                                           record.outcome.near_slews.at(record.run.victim)};

    // Slow sources: an Elmore estimate of the source's own net for three
    // times the victim's quiet far-end slew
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

    // Every case that uses a source whose skew at the driving point missed fails
    for (auto& record : cases) {
        if (!record.ok)
            continue;
        try {
            const QuietFigures& figures = quiet_of(record.run);
            check_case_skew(record.run.victim, record.run.rise, case_drives(setup, record.run, &figures, slow_ohm), skew,
                            figures.near_slew);
        } catch (const std::exception& error) {
            record.ok = false;
            record.error = error.what();
        }
    }

    // Delay cases in report order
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

    // Slew ratios along the wire and switch factors from the coupled waveforms.
    // A candidate that fails on a case keeps a grounded chain of c_g alone in
    // its playback copy, so the others still play back, and is marked failed.
    for (CaseRecord* record : delay_cases) {
        if (!record->ok)
            continue;
        const BusCase& run = record->run;
        try {
            for (int side : {-1, 1}) {
                Source source = side < 0 ? left_source(run.pattern) : right_source(run.pattern);
                if (source == Source::held)
                    continue;
                int bit = run.victim + side;
                record->along.push_back({bit, source, along_wire_skew(network, record->outcome.waves, run.victim, bit,
                                                                      vdd)});
            }
        } catch (const std::exception& error) {
            record->ok = false;
            record->error = std::string("slew along the wire: ") + error.what();
            record->outcome.waves = {};
            continue;
        }
        for (Candidate candidate : candidates) {
            CandidateResult result;
            try {
                result.factors = measured_factors(candidate, network, record->outcome.waves, run.victim, run.rise, vdd);
                result.loop = victim_loop(network, run.victim, result.factors);
            } catch (const std::exception& error) {
                result.ok = false;
                result.error = std::string("switch factor: ") + error.what();
                result.factors.clear();
                result.loop.value = network.net(bit_net(run.victim)).ground;
                result.loop.unclamped = result.loop.value;
            }
            record->candidates.push_back(result);
        }
        record->outcome.waves = {};
    }

    // Phase 3: every candidate's decoupled chain played back, one copy each
    std::string playback_deck = render_playback_deck(setup, static_cast<int>(candidate_count), segments);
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
                                           result.playback_stage = playback.stage_delay[c];
                                           result.playback_path = playback.path_delay[c];
                                           result.ratio = error_ratio(result.playback_stage,
                                                                      record->outcome.stage_delay);
                                       }
                                       record->played = true;
                                   } catch (const std::exception& error) {
                                       record->playback_error = error.what();
                                   }
                               }));

    // Phase 4, study only: a uniform S on every delay case of the middle
    // victim, every sweep value a copy of one run
    std::vector<double> sweep = sweep_values();
    std::vector<SweepRecord> sweeps;
    std::vector<double> sweep_clamped;   // sweep values with a node clamped at 0
    if (settings.study) {
        for (const CaseRecord* record : delay_cases)
            if (record->run.victim == middle)
                sweeps.emplace_back(record);
        std::vector<std::vector<double>> loops;
        for (double s : sweep) {
            LoopCapacitance loop = uniform_loop(network, middle, s);
            loops.push_back(loop.value);
            if (loop.clamped)
                sweep_clamped.push_back(s);
        }
        std::string sweep_deck = render_playback_deck(setup, static_cast<int>(sweep.size()), segments);
        cost.add(deal<SweepRecord>(geometry.name + " sweep", sweep_deck, workers, sweeps, pool,
                                   [&](SweepRecord& entry, spice::JobContext& job) {
                                       const CaseRecord& record = *entry.record;
                                       if (!record.ok) {
                                           entry.error = "the coupled case failed";
                                           return;
                                       }
                                       try {
                                           PlaybackResult playback = run_playback(
                                               setup, segments, network.net(bit_net(middle)).resistance, loops,
                                               record.run.rise, record.outcome.tmax, job);
                                           entry.stage = playback.stage_delay;
                                           entry.path = playback.path_delay;
                                           entry.match = uniform_match(sweep, entry.stage, entry.path,
                                                                       record.outcome.stage_delay);
                                           entry.ok = true;
                                       } catch (const std::exception& error) {
                                           entry.error = error.what();
                                       }
                                   }));
    }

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

    // Study table of this length, every delay case with every candidate
    StudyTable table;
    for (Candidate candidate : candidates)
        table.candidates.push_back(candidate_name(candidate));
    bool study_complete = true;
    for (const CaseRecord* record : delay_cases) {
        if (!record->played) {
            study_complete = false;
            continue;
        }
        StudyCase entry{length, record->run.victim, record->run.rise, record->run.pattern,
                        record->outcome.stage_delay, record->outcome.path_delay, {}};
        for (const auto& result : record->candidates)
            entry.candidates.push_back({result.ok, result.playback_stage, result.playback_path, result.ratio});
        table.cases.push_back(entry);
    }
    write_study_cases((folder / "cases.tsv").string(), table);
    if (settings.study) {
        std::vector<SweepCase> sweep_cases;
        for (const auto& entry : sweeps) {
            if (!entry.ok) {
                study_complete = false;
                continue;
            }
            const BusCase& run = entry.record->run;
            sweep_cases.push_back({length, run.victim, run.rise, run.pattern, entry.record->outcome.stage_delay,
                                   entry.record->outcome.path_delay, entry.match.found, entry.match.s,
                                   entry.match.path});
        }
        write_sweep_cases((folder / "sweep.tsv").string(), sweep_cases);
    }

    // SPEF patterns of this length by coupled stage delay
    struct Pick {
        int                  victim = 0;
        bool                 rise   = true;
        std::vector<Pattern> patterns;
        const CaseRecord*    fastest = nullptr;
        const CaseRecord*    slowest = nullptr;
        std::string          note;
    };
    std::vector<Pick> picks;
    for (int victim = 1; victim + 1 < geometry.bits; ++victim)
        for (bool rise : {true, false}) {
            Pick pick{victim, rise, {}, nullptr, nullptr, ""};
            std::vector<PatternDelay> delays;
            std::vector<const CaseRecord*> records;
            for (const CaseRecord* record : delay_cases) {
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
            picks.push_back(pick);
        }

    // Worst ratio of each candidate over this length's SPEF patterns and over all
    std::vector<double> worst_spef(candidate_count, 0), worst_all(candidate_count, 0);
    std::vector<int> candidate_failures(candidate_count, 0);
    for (const CaseRecord* record : delay_cases) {
        if (!record->played)
            continue;
        bool spef = false;
        for (const auto& pick : picks)
            if (pick.victim == record->run.victim && pick.rise == record->run.rise)
                spef = std::find(pick.patterns.begin(), pick.patterns.end(), record->run.pattern)
                    != pick.patterns.end();
        for (size_t c = 0; c < candidate_count; ++c) {
            if (!record->candidates[c].ok) {
                ++candidate_failures[c];
                continue;
            }
            worst_all[c] = std::max(worst_all[c], record->candidates[c].ratio);
            if (spef)
                worst_spef[c] = std::max(worst_spef[c], record->candidates[c].ratio);
        }
    }
    for (const auto& pick : picks)
        if (!pick.fastest)
            study_complete = false;

    // ------------------------------------------------------------------------
    // Report
    // ------------------------------------------------------------------------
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
                       "every other bit held at the source's starting rail. The rule is judged at the driving point: "
                       "the source's 20% to 80% slew at its wire's near end over the near-end slew of the victim "
                       "driver's output in the quiet run, fast at most {}, slow at least {}. The far-end ratio, "
                       "against the victim's quiet far-end slew, is printed and judges nothing.\n",
                       fast_source_ohm, load_guess / 1e-15, slow_slew_factor, source_ramp / 1e-12, fast_skew_limit,
                       slow_skew_limit);
    out << "victim quiet slews ps, near end / far end:";
    for (const auto& [key, figures] : quiet)
        out << fmt::format(" b{} {}: {:.2f} / {:.2f}", key.first, key.second ? "rise" : "fall",
                           figures.near_slew / 1e-12, figures.slew / 1e-12);
    out << "\nElmore column: ln 4 x (R_source (c_wire + c_load) + R_wire (c_wire / 2 + c_load)), coupling counted once, "
           "the hand estimate beside each source's measured far-end slew\n";
    out << "source bit edge  ohm       near ps   far ps    Elmore ps victim  near ratio  limit   met  far ratio\n";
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
    std::map<Source, std::pair<double, double>> near_range, far_range;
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
            double ratio = entry.slew / found->second.near_slew;
            double far_ratio = entry.far_slew / found->second.slew;
            bool met = skew_met(entry.kind, ratio);
            skew_misses += met ? 0 : 1;
            auto widen = [](std::map<Source, std::pair<double, double>>& range, Source kind, double value) {
                auto [place, fresh] = range.try_emplace(kind, value, value);
                if (!fresh)
                    place->second = {std::min(place->second.first, value), std::max(place->second.second, value)};
            };
            widen(near_range, entry.kind, ratio);
            widen(far_range, entry.kind, far_ratio);
            out << fmt::format("{:<6} b{}  {:<5} {:<9.1f} {:<9.2f} {:<9.2f} {:<9.2f} b{} {} {:<11.3f} {:<7} {:<4} "
                               "{:.3f}\n",
                               source_name(entry.kind), entry.bit, entry.source_rise ? "rise" : "fall", entry.ohm,
                               entry.slew / 1e-12, entry.far_slew / 1e-12, elmore_slew(entry.bit, entry.ohm) / 1e-12,
                               victim, rise ? "rise" : "fall", ratio,
                               entry.kind == Source::fast ? fmt::format("<= {}", fast_skew_limit)
                                                          : fmt::format(">= {}", slow_skew_limit),
                               met ? "yes" : "NO", far_ratio);
        }
    }
    for (Source kind : {Source::fast, Source::slow})
        if (near_range.count(kind))
            out << fmt::format("{} sources: near-end ratio {:.3f} to {:.3f}, far-end ratio {:.3f} to {:.3f}\n",
                               source_name(kind), near_range[kind].first, near_range[kind].second,
                               far_range[kind].first, far_range[kind].second);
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
    out << fmt::format("5. Coupled cases (driver inputs {} ps at 20% to 80%; stage delay from the driver input's 50% "
                       "point to the receiver pin's, path delay to the load cell output's; S of each neighbour by the "
                       "frozen definition, {}, as its Elmore-weighted mean over the nodes and its range; the slew "
                       "ratio of each switching neighbour to the victim along the wire, weighted as S is, a skewed "
                       "case with a Thevenin neighbour's ratio inside {} to {} marked \"not skewed along the wire\"; "
                       "far-end 20% to 80% slews of every switching net; glitch cases give the held victim's largest "
                       "excursion at the receiver pin)\n",
                       input_slew / 1e-12, candidate_name(frozen_definition), fast_skew_limit, slow_skew_limit);
    out << "victim edge pattern                  bool S  left S mean [range]      right S mean [range]     "
           "stage ps  path ps   along the wire            far-end slews ps\n";
    int failed = 0;
    int not_skewed = 0;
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
            out << head << fmt::format(" -       peak {:+.1f} mV at the receiver pin, held {}{}\n",
                                       record->outcome.peak / 1e-3, run.rise ? "low" : "high",
                                       slews.empty() ? "" : "; neighbour slews ps" + slews);
            continue;
        }
        std::string recrossed;
        if (record->outcome.t_far - record->outcome.t_far_first > record->outcome.tmax)
            recrossed = fmt::format("; far end RECROSSED VDD/2, first crossing {:.2f} ps earlier",
                                    (record->outcome.t_far - record->outcome.t_far_first) / 1e-12);
        if (!record->candidates[frozen].ok) {
            ++failed;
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
        std::string along;
        for (const auto& entry : record->along)
            along += fmt::format("b{} {:.3f} ", entry.bit, entry.ratio);
        if (along.empty())
            along = "-";
        if (record->not_skewed_along_wire()) {
            along += "not skewed along the wire";
            ++not_skewed;
        }
        out << head << fmt::format(" {:+d}     {} {:<9.2f} {:<9.2f} {:<25}{}{}\n", boolean_switch_factor(run.pattern),
                                   sides, record->outcome.stage_delay / 1e-12, record->outcome.path_delay / 1e-12,
                                   along, slews, recrossed);
    }
    out << fmt::format("{} skewed cases marked not skewed along the wire\n", not_skewed);
    out << fmt::format("\n6. Measured switch factor range\nBy the frozen definition ({}), over every delay pattern, "
                       "victim, edge and segment node: S from {:+.3f} to {:+.3f}, and its Elmore-weighted means from "
                       "{:+.3f} to {:+.3f}. The factor 1 - S that multiplies c_c runs from {:+.3f} to {:+.3f}, "
                       "beside the bound of -1 to 3 for that factor that the paper (Switch-Factor Based Loop RLC "
                       "Modeling for Efficient Timing Analysis, Section 1) gives.\n\n",
                       candidate_name(frozen_definition), s_low, s_high, mean_low, mean_high, 1 - s_high, 1 - s_low);

    // Errors of one candidate's playbacks on one pattern, over victims and edges
    struct PatternErrors {
        std::vector<double> stage;   // % of the coupled delay
        std::vector<double> path;
        double              worst_ratio = 0;
    };
    auto pattern_errors = [&](Pattern pattern, size_t c) {
        PatternErrors errors;
        for (const CaseRecord* record : delay_cases) {
            if (record->run.pattern != pattern || !record->played || !record->candidates[c].ok)
                continue;
            const auto& result = record->candidates[c];
            errors.stage.push_back(100 * (result.playback_stage / record->outcome.stage_delay - 1));
            errors.path.push_back(100 * (result.playback_path / record->outcome.path_delay - 1));
            errors.worst_ratio = std::max(errors.worst_ratio, result.ratio);
        }
        return errors;
    };

    // Frozen definition's own models
    out << fmt::format("7. Decoupled playback of the frozen definition ({})\nEach delay case's grounded chain, c_loop = "
                       "c_g + sum of (1 - S) c_c at each node from the coupled run's waveforms, played back in ngspice "
                       "with the transistor driver and load at the coupled run's step. Error ratio: the stage-delay "
                       "error over max(5% of the coupled stage delay, 2 ps). Errors in % of the coupled delay, the "
                       "worst keeping its sign, over victims and edges.\n",
                       candidate_name(frozen_definition));
    out << "pattern                  cases  worst stage  median stage  worst path  median path  worst ratio\n";
    double pattern_error = 0;
    int unplayed = 0;
    for (const CaseRecord* record : delay_cases)
        if (!record->played || !record->candidates[frozen].ok)
            ++unplayed;
    for (Pattern pattern : delay_patterns()) {
        PatternErrors errors = pattern_errors(pattern, frozen);
        pattern_error = std::max(pattern_error, errors.worst_ratio);
        if (errors.stage.empty()) {
            out << fmt::format("{:<24} 0      no case played back\n", pattern_name(pattern));
            continue;
        }
        out << fmt::format("{:<24} {:<6} {:<+12.2f} {:<+13.2f} {:<+11.2f} {:<+12.2f} {:.3f}\n", pattern_name(pattern),
                           errors.stage.size(), worst_signed(errors.stage), median(errors.stage),
                           worst_signed(errors.path), median(errors.path), errors.worst_ratio);
    }
    if (unplayed)
        out << fmt::format("pattern_error_ratio: none, {} delay cases were not played back with the frozen "
                           "definition\n\n",
                           unplayed);
    else
        out << fmt::format("pattern_error_ratio = {:.4f}\n\n", pattern_error);

    // Study at this length
    out << "8. Switch-factor study at this length\n";
    if (!settings.study) {
        out << "not run: bus --study scores the six candidates\n\n";
    } else {
        out << fmt::format("SPEF patterns by coupled stage delay (smallest and largest, with every pattern within "
                           "max({}%, {} ps) of either):\n",
                           100 * near_fraction, near_floor / 1e-12);
        for (const auto& pick : picks) {
            if (!pick.fastest) {
                out << fmt::format("  b{} {}: {}\n", pick.victim, pick.rise ? "rise" : "fall", pick.note);
                continue;
            }
            std::string names;
            for (Pattern pattern : pick.patterns)
                names += std::string(" ") + pattern_name(pattern);
            out << fmt::format("  b{} {}: fast {} ({:.2f} ps), slow {} ({:.2f} ps); SPEF patterns:{}\n", pick.victim,
                               pick.rise ? "rise" : "fall", pattern_name(pick.fastest->run.pattern),
                               pick.fastest->outcome.stage_delay / 1e-12, pattern_name(pick.slowest->run.pattern),
                               pick.slowest->outcome.stage_delay / 1e-12, names);
        }
        out << "candidate   worst ratio, SPEF patterns of this length   worst ratio, all patterns\n";
        for (size_t c = 0; c < candidate_count; ++c)
            out << fmt::format("{:<11} {:<43.3f} {:.3f}{}\n", candidate_name(candidates[c]), worst_spef[c],
                               worst_all[c],
                               candidate_failures[c] ? fmt::format(" (failed on {} cases)", candidate_failures[c])
                                                     : "");
        out << fmt::format("the rule is applied over every study length by the study command; this length's "
                           "figures are in cases.tsv{}\n",
                           study_complete ? "" : "; the study is INCOMPLETE here, a case failed or was not played back");
        out << "\nper pattern and candidate, errors in % of the coupled delay (worst keeps its sign), over victims and "
               "edges:\npattern                  candidate   cases  worst stage  median stage  worst path  median "
               "path  worst ratio\n";
        for (Pattern pattern : delay_patterns())
            for (size_t c = 0; c < candidate_count; ++c) {
                PatternErrors errors = pattern_errors(pattern, c);
                if (errors.stage.empty()) {
                    out << fmt::format("{:<24} {:<11} 0      no case played back\n", pattern_name(pattern),
                                       candidate_name(candidates[c]));
                    continue;
                }
                out << fmt::format("{:<24} {:<11} {:<6} {:<+12.2f} {:<+13.2f} {:<+11.2f} {:<+12.2f} {:.3f}\n",
                                   pattern_name(pattern), candidate_name(candidates[c]), errors.stage.size(),
                                   worst_signed(errors.stage), median(errors.stage), worst_signed(errors.path),
                                   median(errors.path), errors.worst_ratio);
            }
        out << "\n";
    }

    out << "9. Playback per case (coupled stage and path delays, ps, then each candidate's errors in % at the "
           "receiver pin / load output)\n";
    out << "victim edge pattern                  stage ps  path ps  ";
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
        out << head << fmt::format(" {:<9.2f} {:<9.2f}", record->outcome.stage_delay / 1e-12,
                                   record->outcome.path_delay / 1e-12);
        std::string clamped;
        for (size_t c = 0; c < candidate_count; ++c) {
            const auto& result = record->candidates[c];
            if (!result.ok) {
                out << fmt::format(" {:<15}", "failed");
                continue;
            }
            out << fmt::format(" {:<15}", fmt::format("{:+.2f}/{:+.2f}",
                                                      100 * (result.playback_stage / record->outcome.stage_delay - 1),
                                                      100 * (result.playback_path / record->outcome.path_delay - 1)));
            if (result.loop.clamped) {
                double least = *std::min_element(result.loop.unclamped.begin(), result.loop.unclamped.end());
                clamped += fmt::format(" {} (least {:.2f} fF)", candidate_name(candidates[c]), least / 1e-15);
            }
        }
        out << (clamped.empty() ? " -" : clamped) << "\n";
    }

    out << "\n10. Switch factor of every candidate (each neighbour's Elmore-weighted mean over the nodes and its "
           "range)\n";
    if (!settings.study)
        out << "not run: bus --study computes the six candidates; section 5 gives the frozen definition's\n";
    for (const CaseRecord* record : delay_cases) {
        if (!record->ok || !settings.study)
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

    out << fmt::format("\n11. Uniform switch factor, b{}\n", middle);
    if (!settings.study) {
        out << "not run: bus --study plays the sweep back\n";
    } else {
        out << fmt::format("One S for every coupled net at every node, {} values from {:+.2f} to {:+.2f}, each a "
                           "copy of one playback run per case; a loop capacitance below zero is written as 0. The "
                           "uniform S whose stage delay matches the coupled one is interpolated between sweep "
                           "points, and the path delay at that S is compared with the coupled path delay.\n",
                           sweep.size(), sweep.front(), sweep.back());
        std::string clamped;
        for (double s : sweep_clamped)
            clamped += fmt::format(" {:+.2f}", s);
        out << fmt::format("values with a node clamped at 0:{}\n", clamped.empty() ? " none" : clamped);
        out << "edge pattern                  stage ps  path ps   uniform S  path error  stage ps at each S\n";
        for (const auto& entry : sweeps) {
            const BusCase& run = entry.record->run;
            std::string head = fmt::format("{:<4} {:<24}", edge_name(run), pattern_name(run.pattern));
            if (!entry.ok) {
                out << head << " FAILED: " << entry.error << "\n";
                continue;
            }
            std::string points;
            for (double value : entry.stage)
                points += fmt::format(" {:.1f}", value / 1e-12);
            out << head << fmt::format(" {:<9.2f} {:<9.2f} {:<10} {:<11}{}\n",
                                       entry.record->outcome.stage_delay / 1e-12,
                                       entry.record->outcome.path_delay / 1e-12,
                                       entry.match.found ? fmt::format("{:+.3f}", entry.match.s) : "outside",
                                       entry.match.found
                                           ? fmt::format("{:+.2f}%", 100 * (entry.match.path
                                                                                / entry.record->outcome.path_delay
                                                                            - 1))
                                           : "-",
                                       points);
        }
    }

    out << fmt::format("\n12. Time step\nb{} rising in every delay pattern, run again at half the maximum step; "
                       "change of the stage and path delays\n",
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
        double change_stage = 100 * (check.outcome.stage_delay / full->outcome.stage_delay - 1);
        double change_path = 100 * (check.outcome.path_delay / full->outcome.path_delay - 1);
        step_worst = std::max({step_worst, std::fabs(change_stage), std::fabs(change_path)});
        out << head << fmt::format(" step {:.2f} ps against {:.2f} ps: {:+.3f}% / {:+.3f}%\n",
                                   check.outcome.tmax / 1e-12, full->outcome.tmax / 1e-12, change_stage, change_path);
    }
    out << fmt::format("largest change {:.3f}%\n", step_worst);

    out << fmt::format("\n13. SPEF\none file a net, b0.spef to b{}.spef; OpenSTA read them with the written Liberty "
                       "of {} and {} with no warning, every bus net annotated\n",
                       geometry.bits - 1, settings.driver, settings.load);
    out << fmt::format("\n14. Cost\n{} runs on {} workers (coupled cases, skew check, time-step check, playback{}, "
                       "after {} segment-count runs), {} model loads, {:.2f} s a run with its share of the loads; "
                       "steps of at most 1/{} of each run's stop time; {:.1f} s for the whole command\n",
                       cost.runs, workers, settings.study ? " and sweep" : "", convergence.size(), cost.loads,
                       cost.runs ? cost.seconds / cost.runs : 0.0, setup.steps_per_stop, seconds);
    int played = 0;
    for (const CaseRecord* record : delay_cases)
        played += record->played ? 1 : 0;
    std::printf("wrote %s (%d coupled cases, %d failed, %d played back, %d skew misses, N = %d; frozen %s%s)\n",
                (folder / "report.txt").c_str(), static_cast<int>(quiet_cases.size() + cases.size()), failed, played,
                skew_misses, segments, candidate_name(frozen_definition),
                settings.study ? ", study written to cases.tsv and sweep.tsv" : "");
    return failed || !study_complete || skew_misses ? 2 : 0;
}

}  // namespace bm::bus
