// ============================================================================
// bench.cpp   coupled bus deck, bit drives and runs
// ============================================================================
#include "bus/bench.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "bus/bus.h"
#include "kit/models.h"
#include "kit/spice_netlist.h"
#include "spice/deck.h"

namespace bm::bus {

double input_ramp()
{
    return input_slew / 0.6;
}

double input_mid()
{
    return ramp_start + input_ramp() / 2;
}

std::string bit_net(int bit)
{
    return fmt::format("b{}", bit);
}

std::string far_node(int bit, int segments)
{
    return fmt::format("{}_{}", bit_net(bit), segments);
}

// ----------------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------------

std::string cell_instance(const std::string& instance, const std::string& cell, const std::string& netlist,
                          const std::string& input, const std::string& output, bool driver)
{
    std::string text = instance;
    for (const auto& port : kit::subckt_ports(netlist, cell)) {
        std::string node;
        if (port == "VPWR" || port == "VPB")
            node = "VPWR";
        else if (port == "VGND" || port == "VNB")
            node = "VGND";
        else if (port == "A")
            node = input;
        else if (port == (driver ? "X" : "Y"))
            node = output;
        else if (!driver)
            node = "VPWR";
        else
            throw std::runtime_error(fmt::format("driver port {} of {} has no place on the bus", port, cell));
        text += " " + node;
    }
    return text + " " + cell + "\n";
}

std::string bench_models(const BenchSetup& setup)
{
    if (!setup.models_header.empty())
        return kit::whole_section(setup.models_header, setup.process);
    return kit::deck_models(setup.model_library, setup.process, setup.cell_netlist, {setup.driver, setup.load}).text;
}

std::string render_coupled_deck(const BenchSetup& setup, const ChainNetwork& network)
{
    std::string bits;
    for (int bit = 0; bit < setup.bits; ++bit) {
        std::string net = bit_net(bit);
        bits += fmt::format("vin{} in{} 0 pwl(0 0 1n 0)\n", bit, bit);
        bits += cell_instance(fmt::format("xd{}", bit), setup.driver, setup.cell_netlist, fmt::format("in{}", bit),
                              fmt::format("x{}", bit), true);
        bits += fmt::format("rjoin{} x{} {}_0 1m\n", bit, bit, net);
        bits += fmt::format("vth{} th{} 0 pwl(0 0 1n 0)\n", bit, bit);
        bits += fmt::format("rth{} th{} {}_0 {}\n", bit, bit, net, spice::spice_number(open_ohm));
        bits += cell_instance(fmt::format("xl{}", bit), setup.load, setup.cell_netlist,
                              far_node(bit, network.segments), fmt::format("y{}", bit), false);
        bits += fmt::format("cout{} y{} 0 {}\n\n", bit, bit, spice::spice_number(output_load));
    }

    return spice::render(spice::load_template("bus_coupled.sp"),
                         {{"name", setup.name},
                          {"bits", std::to_string(setup.bits)},
                          {"layer", setup.layer},
                          {"length", spice::spice_number(setup.length_um)},
                          {"segments", std::to_string(network.segments)},
                          {"models", bench_models(setup)},
                          {"cell_netlist", setup.cell_netlist},
                          {"temp", spice::spice_number(setup.temp)},
                          {"vdd", spice::spice_number(setup.vdd)},
                          {"bits_text", bits},
                          {"wires", coupled_spice(network)}});
}

// ----------------------------------------------------------------------------
// Drives
// ----------------------------------------------------------------------------

namespace {

double end_level(const BitDrive& drive, double vdd)
{
    return drive.direction > 0 ? vdd : drive.direction < 0 ? 0 : drive.start_level;
}

bool thevenin(const BitDrive& drive)
{
    return drive.source == Source::fast || drive.source == Source::slow;
}

}  // namespace

std::vector<spice::Alter> drive_alters(const std::vector<BitDrive>& drives, double vdd)
{
    std::vector<spice::Alter> alters;
    for (size_t bit = 0; bit < drives.size(); ++bit) {
        const BitDrive& drive = drives[bit];
        double from = drive.start_level;
        double to = end_level(drive, vdd);
        if (drive.direction != 0 && std::fabs(from - (drive.direction > 0 ? 0 : vdd)) > 1e-9)
            throw std::runtime_error(fmt::format("b{} switches from {} V, not from its rail", bit, from));
        bool cell_moves = drive.source == Source::driver && drive.direction != 0;
        bool source_moves = thevenin(drive) && drive.direction != 0;
        if (drive.source == Source::held && drive.direction != 0)
            throw std::runtime_error(fmt::format("b{} is held but given a direction", bit));
        if (thevenin(drive) && !(drive.source_ohm > 0 && drive.source_mid > source_ramp / 2))
            throw std::runtime_error(fmt::format("b{} has a Thevenin source with no resistance or timing", bit));

        std::vector<std::pair<double, double>> input = {{0, from}, {ramp_start, from}};
        if (cell_moves)
            input.push_back({ramp_start + input_ramp(), to});
        std::vector<std::pair<double, double>> source = {{0, from}};
        if (source_moves) {
            source.push_back({drive.source_mid - source_ramp / 2, from});
            source.push_back({drive.source_mid + source_ramp / 2, to});
        } else {
            source.push_back({ramp_start, from});
        }
        alters.push_back({fmt::format("@vin{}[pwl]", bit), spice::pwl_vector(input)});
        alters.push_back({fmt::format("@vth{}[pwl]", bit), spice::pwl_vector(source)});
        alters.push_back({fmt::format("rjoin{}", bit), thevenin(drive) ? spice::spice_number(open_ohm) : "1m"});
        alters.push_back({fmt::format("rth{}", bit),
                          spice::spice_number(thevenin(drive) ? drive.source_ohm : open_ohm)});
    }
    return alters;
}

double run_stop(const BenchSetup& setup, const ChainNetwork& network, const std::vector<BitDrive>& drives,
                int victim)
{
    double stop = 0;
    for (size_t bit = 0; bit < drives.size(); ++bit) {
        if (victim >= 0 ? static_cast<int>(bit) != victim : drives[bit].direction == 0)
            continue;
        std::string net = bit_net(static_cast<int>(bit));
        double coupling = 0;
        for (const auto& other : network.nets)
            if (other.name != net)
                coupling += network.total_coupling(net, other.name);
        double drive_ohm = thevenin(drives[bit]) ? drives[bit].source_ohm : setup.driver_ohm;
        double ramp_end = thevenin(drives[bit]) ? drives[bit].source_mid + source_ramp / 2
                                                : ramp_start + input_ramp();
        stop = std::max(stop, elmore_stop(ramp_end, drive_ohm, network.total_resistance(net),
                                          network.total_ground(net), coupling, load_guess));
    }
    return stop;
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

std::vector<std::string> at_rail(const std::string& node, bool high, double vdd)
{
    return spice::within(fmt::format("v({})", node), high ? vdd : 0, settle_limit / 2 * vdd);
}

std::vector<std::vector<std::string>> run_stops(const BenchSetup& setup, const ChainNetwork& network,
                                                const RunPlan& plan)
{
    double vdd = setup.vdd;
    double ramps_end = ramp_start;
    std::vector<std::string> settled;
    for (size_t bit = 0; bit < plan.drives.size(); ++bit) {
        const BitDrive& drive = plan.drives[bit];
        if (drive.direction == 0)
            continue;
        ramps_end = std::max(ramps_end, thevenin(drive) ? drive.source_mid + source_ramp / 2
                                                        : ramp_start + input_ramp());
        std::string net = bit_net(static_cast<int>(bit));
        for (const auto& node : {net + "_0", far_node(static_cast<int>(bit), network.segments)})
            for (auto& condition : at_rail(node, drive.direction > 0, vdd))
                settled.push_back(condition);
    }
    if (settled.empty())
        throw std::runtime_error("a run with no switching bit has nothing to stop on");
    settled.push_back(fmt::format("time > {}", spice::spice_number(ramps_end)));

    if (plan.victim < 0)
        return {settled};
    const BitDrive& victim = plan.drives[plan.victim];
    if (victim.direction == 0) {
        for (auto& condition : at_rail(far_node(plan.victim, network.segments), victim.start_level > vdd / 2, vdd))
            settled.push_back(condition);
        return {settled};
    }

    // The load output's rail follows the load cell's function, so either rail serves
    std::string output = fmt::format("y{}", plan.victim);
    auto high = settled, low = settled;
    for (auto& condition : at_rail(output, true, vdd))
        high.push_back(condition);
    for (auto& condition : at_rail(output, false, vdd))
        low.push_back(condition);
    return {high, low};
}

RunOutcome run_plan(const BenchSetup& setup, const ChainNetwork& network, const RunPlan& plan,
                    spice::JobContext& job)
{
    if (static_cast<int>(plan.drives.size()) != setup.bits)
        throw std::runtime_error("a run plan must drive every bit");
    double vdd = setup.vdd;
    int segments = network.segments;
    RunOutcome outcome;
    outcome.stop = run_stop(setup, network, plan.drives, plan.victim);
    outcome.tmax = outcome.stop / setup.steps_per_stop * plan.step_scale;

    spice::PointRequest request;
    request.tstop = outcome.stop;
    request.tmax = outcome.tmax;
    request.alters = drive_alters(plan.drives, vdd);
    request.waveforms = plan.traced;

    auto when = [&](const std::string& node, double level, const char* cross) {
        return fmt::format("when v({})={} cross={}", node, spice::spice_number(level), cross);
    };
    auto settle = [&](const std::string& name, const std::string& node) {
        request.measures.push_back({name, fmt::format("v({})", node), true});
    };
    bool victim_moves = plan.victim >= 0 && plan.drives[plan.victim].direction != 0;
    if (victim_moves) {
        std::string far = far_node(plan.victim, segments);
        request.measures.push_back({"t_x", when(fmt::format("x{}", plan.victim), vdd / 2, "1")});
        request.measures.push_back({"t_far", when(far, vdd / 2, "last")});
        request.measures.push_back({"t_far_first", when(far, vdd / 2, "1")});
        request.measures.push_back({"t_out", when(fmt::format("y{}", plan.victim), vdd / 2, "last")});
    } else if (plan.victim >= 0) {
        std::string far = far_node(plan.victim, segments);
        request.measures.push_back({"v_max", fmt::format("max v({})", far)});
        request.measures.push_back({"v_min", fmt::format("min v({})", far)});
        settle("v_end", far);
    }
    for (size_t bit = 0; bit < plan.drives.size(); ++bit)
        if (plan.drives[bit].direction != 0) {
            std::string node = far_node(static_cast<int>(bit), segments);
            std::string near = fmt::format("{}_0", bit_net(static_cast<int>(bit)));
            request.measures.push_back({fmt::format("t_lo{}", bit), when(node, 0.2 * vdd, "last")});
            request.measures.push_back({fmt::format("t_hi{}", bit), when(node, 0.8 * vdd, "last")});
            request.measures.push_back({fmt::format("t_nlo{}", bit), when(near, 0.2 * vdd, "last")});
            request.measures.push_back({fmt::format("t_nhi{}", bit), when(near, 0.8 * vdd, "last")});
            settle(fmt::format("v_end{}", bit), node);
        }

    request.stops = run_stops(setup, network, plan);

    spice::Measures measures;
    if (plan.traced.empty()) {
        measures = job.measure(request);
    } else {
        auto traced = job.trace(request);
        measures = traced.measures;
        outcome.waves = std::move(traced.waves);
    }

    // Every switching far end, and a held victim, must settle at its rail
    for (size_t bit = 0; bit < plan.drives.size(); ++bit) {
        const BitDrive& drive = plan.drives[bit];
        if (drive.direction == 0)
            continue;
        double level = measures.at(fmt::format("v_end{}", bit));
        if (std::fabs(level - end_level(drive, vdd)) > settle_limit * vdd)
            throw std::runtime_error(fmt::format("b{} far end ends at {:.4f} V, not settled", bit, level));
        outcome.slews[static_cast<int>(bit)] = std::fabs(measures.at(fmt::format("t_hi{}", bit))
                                                         - measures.at(fmt::format("t_lo{}", bit)));
        outcome.near_slews[static_cast<int>(bit)] = std::fabs(measures.at(fmt::format("t_nhi{}", bit))
                                                              - measures.at(fmt::format("t_nlo{}", bit)));
    }
    if (victim_moves) {
        outcome.t_x = measures.at("t_x");
        outcome.t_far = measures.at("t_far");
        outcome.t_far_first = measures.at("t_far_first");
        outcome.t_out = measures.at("t_out");
        outcome.stage_delay = outcome.t_far - input_mid();
        outcome.path_delay = outcome.t_out - input_mid();
    } else if (plan.victim >= 0) {
        double rail = plan.drives[plan.victim].start_level;
        if (std::fabs(measures.at("v_end") - rail) > settle_limit * vdd)
            throw std::runtime_error(fmt::format("held victim far end ends at {:.4f} V, not at its rail",
                                                 measures.at("v_end")));
        double up = measures.at("v_max") - rail;
        double down = measures.at("v_min") - rail;
        outcome.peak = std::fabs(up) >= std::fabs(down) ? up : down;
    }
    return outcome;
}

// ----------------------------------------------------------------------------
// Skew rule
// ----------------------------------------------------------------------------

double case_skew_ratio(const std::vector<SkewRun>& skew, Source kind, int bit, bool source_rise, int victim,
                       bool victim_rise, double victim_slew)
{
    for (const auto& entry : skew) {
        if (entry.kind != kind || entry.bit != bit || entry.source_rise != source_rise)
            continue;
        if (kind == Source::slow && (entry.victim != victim || entry.victim_rise != victim_rise))
            continue;
        if (!entry.ok)
            throw std::runtime_error(fmt::format("the skew check of the {} source on b{} failed: {}",
                                                 source_name(kind), bit, entry.error));
        return entry.slew / victim_slew;
    }
    throw std::runtime_error(fmt::format("the {} source on b{} has no skew check", source_name(kind), bit));
}

void check_case_skew(int victim, bool victim_rise, const std::vector<BitDrive>& drives,
                     const std::vector<SkewRun>& skew, double victim_slew)
{
    for (int side : {-1, 1}) {
        int bit = victim + side;
        if (bit < 0 || bit >= static_cast<int>(drives.size()))
            continue;
        const BitDrive& drive = drives[bit];
        if (drive.source != Source::fast && drive.source != Source::slow)
            continue;
        double ratio = case_skew_ratio(skew, drive.source, bit, drive.direction > 0, victim, victim_rise,
                                       victim_slew);
        if (!skew_met(drive.source, ratio))
            throw std::runtime_error(fmt::format("the {} source on b{} reaches {:.3f} of the victim's quiet "
                                                 "near-end slew, outside its limit",
                                                 source_name(drive.source), bit, ratio));
    }
}

}  // namespace bm::bus
