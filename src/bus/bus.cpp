// ============================================================================
// bus.cpp   the bus command: layout to coupled runs
// ============================================================================
#include "bus/bus.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "bus/chain.h"
#include "bus/ext_parser.h"
#include "bus/layout.h"
#include "bus/network.h"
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
// Bench constants
// ----------------------------------------------------------------------------

constexpr double input_slew     = 100e-12;   // s, 20% to 80% at every driver input
constexpr double ramp_start     = 20e-12;
constexpr double driver_guess   = 1e3;       // ohm, Elmore estimate of the driver, on the long side
constexpr double load_guess     = 2e-15;     // F, load cell input in the estimate
constexpr double output_load    = 2e-15;     // F, on each load cell's output
constexpr double stop_factor    = 20;
constexpr double steps_per_stop = 2000;
constexpr double converge_limit = 0.002;
constexpr int    first_segments = 8;
constexpr int    max_doublings  = 6;
constexpr double settle_limit   = 0.01;

double ramp_time()
{
    return input_slew / 0.6;
}

std::string bit_net(int bit)
{
    return fmt::format("b{}", bit);
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

enum class Pattern { quiet, in_phase, out_of_phase };

const char* pattern_name(Pattern pattern)
{
    switch (pattern) {
    case Pattern::quiet:
        return "quiet";
    case Pattern::in_phase:
        return "in_phase";
    case Pattern::out_of_phase:
        return "out_of_phase";
    }
    return "?";
}

struct Case {
    int     victim = 1;
    bool    rise   = true;
    Pattern pattern = Pattern::quiet;
};

struct CaseResult {
    Case        run;
    bool        ok = false;
    std::string error;
    double      delay_out = 0;   // s, driver input to load output
    double      delay_far = 0;   // s, driver input to load input
    std::map<int, double> slews;   // s, far-end 20% to 80% of every switching net
};

// Whether a bit switches in a case, and which way
int direction(const Case& run, int bit)
{
    int victim = run.rise ? 1 : -1;
    if (bit == run.victim)
        return victim;
    if (std::abs(bit - run.victim) != 1 || run.pattern == Pattern::quiet)
        return 0;
    return run.pattern == Pattern::in_phase ? victim : -victim;
}

struct BusContext {
    characterise::CharContext char_context;
    BusGeometry               geometry;
    Extraction                extraction;
    std::string               model_library;
    std::string               cell_netlist;
    BusSettings               settings;
};

std::string render_deck(const BusContext& context, const ChainNetwork& network)
{
    const auto& corner = context.char_context.corner;
    auto driver_ports = kit::subckt_ports(context.cell_netlist, context.settings.driver);
    auto load_ports = kit::subckt_ports(context.cell_netlist, context.settings.load);
    int segments = network.segments;

    std::string bits;
    for (int bit = 0; bit < context.geometry.bits; ++bit) {
        std::string net = bit_net(bit);
        auto connect = [&](const std::vector<std::string>& ports, bool driver) {
            std::string text;
            for (const auto& port : ports) {
                std::string node;
                if (port == "VPWR" || port == "VPB")
                    node = "VPWR";
                else if (port == "VGND" || port == "VNB")
                    node = "VGND";
                else if (driver)
                    node = port == "A" ? fmt::format("in{}", bit) : port == "X" ? fmt::format("x{}", bit) : "";
                else
                    node = port == "A" ? fmt::format("{}_{}", net, segments)
                         : port == "Y" ? fmt::format("y{}", bit) : "VPWR";
                if (node.empty())
                    throw std::runtime_error(fmt::format("driver port {} has no place on the bus", port));
                text += " " + node;
            }
            return text;
        };
        bits += fmt::format("vin{} in{} 0 pwl(0 0 1n 0)\n", bit, bit);
        bits += fmt::format("xd{}{} {}\n", bit, connect(driver_ports, true), context.settings.driver);
        bits += fmt::format("rjoin{} x{} {}_0 1m\n", bit, bit, net);
        bits += fmt::format("xl{}{} {}\n", bit, connect(load_ports, false), context.settings.load);
        bits += fmt::format("cout{} y{} 0 {}\n\n", bit, bit, spice::spice_number(output_load));
    }

    return spice::render(spice::load_template("bus_coupled.sp"),
                         {{"name", context.geometry.name},
                          {"bits", std::to_string(context.geometry.bits)},
                          {"layer", context.geometry.rules.layer},
                          {"length", spice::spice_number(context.geometry.length_um)},
                          {"segments", std::to_string(segments)},
                          {"model_library", context.model_library},
                          {"process", corner.process},
                          {"cell_netlist", context.cell_netlist},
                          {"temp", spice::spice_number(corner.temp)},
                          {"vdd", spice::spice_number(corner.vdd)},
                          {"bits_text", bits},
                          {"wires", coupled_spice(network)}});
}

double stop_time(const BusContext& context, int victim)
{
    const Extraction& values = context.extraction;
    std::string net = bit_net(victim);
    double resistance = 0, ground = 0, coupling = 0;
    for (const auto& entry : values.nets)
        if (entry.name == net) {
            resistance = entry.resistance;
            ground = entry.ground;
        }
    for (const auto& entry : values.couplings)
        if (entry.first == net || entry.second == net)
            coupling += entry.capacitance;
    return elmore_stop(ramp_start + ramp_time(), driver_guess, resistance, ground, coupling, load_guess);
}

CaseResult run_case(const BusContext& context, const Case& run, int segments, spice::JobContext& job)
{
    double vdd = context.char_context.corner.vdd;
    double ramp = ramp_time();
    double tstop = stop_time(context, run.victim);
    CaseResult result;
    result.run = run;

    spice::PointRequest request;
    request.tstop = tstop;
    request.tmax = tstop / steps_per_stop;
    double start_level = run.rise ? 0 : vdd;
    for (int bit = 0; bit < context.geometry.bits; ++bit) {
        int way = direction(run, bit);
        double v0 = way == 0 ? start_level : way > 0 ? 0 : vdd;
        double v1 = way == 0 ? start_level : way > 0 ? vdd : 0;
        request.alters.push_back({fmt::format("@vin{}[pwl]", bit),
                                  spice::pwl_vector({{0, v0}, {ramp_start, v0}, {ramp_start + ramp, v1}})});
    }

    std::string victim = bit_net(run.victim);
    auto when = [&](const std::string& node, double level) {
        return fmt::format("when v({})={} cross=1", node, spice::spice_number(level));
    };
    std::string far = fmt::format("{}_{}", victim, segments);
    request.measures = {{"t_far", when(far, vdd / 2)},
                        {"t_out", when(fmt::format("y{}", run.victim), vdd / 2)},
                        {"v_end", fmt::format("find v({}) at={}", far, spice::spice_number(0.999 * tstop))}};
    for (int bit = 0; bit < context.geometry.bits; ++bit)
        if (direction(run, bit) != 0) {
            std::string node = fmt::format("{}_{}", bit_net(bit), segments);
            request.measures.push_back({fmt::format("t_lo{}", bit), when(node, 0.2 * vdd)});
            request.measures.push_back({fmt::format("t_hi{}", bit), when(node, 0.8 * vdd)});
        }

    try {
        spice::Measures measures = job.measure(request);
        double rail = run.rise ? vdd : 0;
        if (std::fabs(measures.at("v_end") - rail) > settle_limit * vdd)
            throw std::runtime_error(fmt::format("victim far end ends at {:.4f} V, not settled", measures.at("v_end")));
        double input_cross = ramp_start + ramp / 2;
        result.delay_far = measures.at("t_far") - input_cross;
        result.delay_out = measures.at("t_out") - input_cross;
        for (int bit = 0; bit < context.geometry.bits; ++bit)
            if (direction(run, bit) != 0)
                result.slews[bit] = std::fabs(measures.at(fmt::format("t_hi{}", bit))
                                              - measures.at(fmt::format("t_lo{}", bit)));
        result.ok = true;
    } catch (const std::exception& error) {
        result.error = error.what();
    }
    return result;
}

BusContext bus_context(const BusSettings& settings)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    BusContext context;
    context.settings = settings;
    auto& char_context = context.char_context;
    char_context.kit = kit::open_kit("sky130_fd_sc_hd", pdk_root ? pdk_root : "");
    char_context.corner = kit::parse_corner(settings.corner);
    char_context.corner_name = settings.corner;
    context.model_library = settings.models_header.empty() ? char_context.kit.model_library : settings.models_header;
    context.cell_netlist = settings.cell_netlist.empty() ? char_context.kit.spice_netlist : settings.cell_netlist;
    return context;
}

// One run on its own circuit, as the segment count needs
CaseResult run_alone(const BusContext& context, const Case& run, int segments, const spice::PoolSettings& pool)
{
    ChainNetwork network = build_chains(context.extraction, segments);
    CaseResult result;
    spice::Job job{fmt::format("{} N={}", context.geometry.name, segments), render_deck(context, network),
                   [&](spice::JobContext& job_context) { result = run_case(context, run, segments, job_context); }};
    auto outcome = spice::run_jobs({job}, pool);
    if (!outcome.front().ok || !result.ok)
        throw std::runtime_error(fmt::format("{} run at N = {} failed: {}{}", pattern_name(run.pattern), segments,
                                             outcome.front().error, result.error));
    return result;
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
    BusContext context = bus_context(settings);
    context.extraction = extraction;
    context.geometry.bits = bits;
    context.geometry.name = "probe";
    context.geometry.rules.layer = "met2";
    spice::PoolSettings run_pool = pool;
    run_pool.spiceinit = characterise::kit_spiceinit(context.char_context.kit);
    return run_alone(context, Case{bits / 2, true, Pattern::out_of_phase}, segments, run_pool).delay_far;
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

int run_bus(const BusSettings& settings)
{
    auto started = std::chrono::steady_clock::now();
    BusContext context = bus_context(settings);
    auto& char_context = context.char_context;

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

    // Segments: the middle victim out of phase, rising, until its far-end
    // delay moves by less than 0.2%
    int middle = geometry.bits / 2;
    Case probe{middle, true, Pattern::out_of_phase};
    std::vector<std::pair<int, double>> convergence;
    int segments = 0;
    for (int step = 0, count = first_segments; step <= max_doublings; ++step, count *= 2) {
        convergence.push_back({count, run_alone(context, probe, count, pool).delay_far});
        segments = converged_segments(convergence, converge_limit);
        if (segments)
            break;
    }
    if (!segments)
        throw std::runtime_error(fmt::format("the far-end delay did not converge within {} doublings", max_doublings));
    ChainNetwork network = build_chains(context.extraction, segments);
    std::string deck = render_deck(context, network);

    // Cases: every inner victim, both edges, quiet first, dealt to two jobs
    std::vector<Case> cases;
    for (Pattern pattern : {Pattern::quiet, Pattern::in_phase, Pattern::out_of_phase})
        for (int victim = 1; victim + 1 < geometry.bits; ++victim)
            for (bool rise : {true, false})
                cases.push_back({victim, rise, pattern});
    std::vector<CaseResult> results(cases.size());
    std::vector<spice::Job> jobs;
    int workers = std::max(1, pool.workers);
    for (int worker = 0; worker < workers; ++worker)
        jobs.push_back({fmt::format("{} cases {}", geometry.name, worker), deck, [&, worker](spice::JobContext& job) {
                            for (size_t index = worker; index < cases.size(); index += workers)
                                results[index] = run_case(context, cases[index], segments, job);
                        }});
    auto outcomes = spice::run_jobs(jobs, pool);
    int loads = 0, runs = 0;
    double run_seconds = 0;
    for (const auto& outcome : outcomes) {
        if (!outcome.ok)
            throw std::runtime_error(outcome.error);
        loads += outcome.model_loads;
        runs += outcome.points_simulated;
        run_seconds += outcome.seconds;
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
    out << fmt::format("4. Cases (driver inputs {} ps at 20% to 80%; delay to the load output and to the load input; "
                       "far-end slew of each switching net)\n",
                       input_slew / 1e-12);
    out << "victim edge pattern        out ps     far ps     far-end slews ps\n";
    int failed = 0;
    for (const auto& result : results) {
        const Case& run = result.run;
        if (!result.ok) {
            ++failed;
            out << fmt::format("b{}     {:<4} {:<14} FAILED: {}\n", run.victim, run.rise ? "rise" : "fall",
                               pattern_name(run.pattern), result.error);
            continue;
        }
        std::string slews;
        for (const auto& [bit, slew] : result.slews)
            slews += fmt::format(" b{}:{:.2f}", bit, slew / 1e-12);
        out << fmt::format("b{}     {:<4} {:<14} {:<10.2f} {:<10.2f}{}\n", run.victim, run.rise ? "rise" : "fall",
                           pattern_name(run.pattern), result.delay_out / 1e-12, result.delay_far / 1e-12, slews);
    }
    out << fmt::format("\n5. SPEF\none file a net, b0.spef to b{}.spef; OpenSTA read them with the written Liberty "
                       "of {} and {} with no warning, every bus net annotated\n",
                       geometry.bits - 1, settings.driver, settings.load);
    out << fmt::format("\n6. Cost\ncase runs {} on {} workers, {} model loads, {:.2f} s a run with its share of the "
                       "loads; {} convergence runs; {:.1f} s for the whole command\n",
                       runs, workers, loads, runs ? run_seconds / runs : 0.0, convergence.size(), seconds);
    std::printf("wrote %s (%d cases, %d failed, N = %d)\n", (folder / "report.txt").c_str(),
                static_cast<int>(results.size()), failed, segments);
    return failed ? 2 : 0;
}

}  // namespace bm::bus
