// ============================================================================
// study.cpp   switch factors of a run and decoupled playback
// ============================================================================
#include "bus/study.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "bus/bus.h"
#include "spice/deck.h"

namespace bm::bus {

namespace {

std::string node_name(const std::string& net, int k)
{
    return fmt::format("{}_{}", net, k);
}

std::vector<std::string> coupled_nets(const ChainNetwork& network, const std::string& victim)
{
    std::vector<std::string> nets;
    for (const auto& other : network.nets)
        if (other.name != victim && network.total_coupling(victim, other.name) > 0)
            nets.push_back(other.name);
    return nets;
}

}  // namespace

std::vector<std::string> victim_nodes(const ChainNetwork& network, int victim)
{
    std::string net = bit_net(victim);
    std::vector<std::string> nodes;
    for (int k = 0; k <= network.segments; ++k)
        nodes.push_back(node_name(net, k));
    for (const auto& other : coupled_nets(network, net))
        for (int k = 0; k <= network.segments; ++k)
            nodes.push_back(node_name(other, k));
    return nodes;
}

VictimEdge victim_edge(const spice::Waveforms& waves, int victim, int segments, bool rise, double vdd)
{
    VictimEdge edge;
    edge.t0 = input_mid();
    edge.v_start = rise ? 0 : vdd;
    edge.v_final = rise ? vdd : 0;
    edge.vdd = vdd;
    edge.t_far = spice::first_crossing(waves.time, waves.at(far_node(victim, segments)), vdd / 2, edge.t0);
    return edge;
}

std::vector<NeighbourFactors> measured_factors(Candidate candidate, const ChainNetwork& network,
                                               const spice::Waveforms& waves, int victim, bool rise, double vdd)
{
    std::string net = bit_net(victim);
    VictimEdge edge = victim_edge(waves, victim, network.segments, rise, vdd);
    std::vector<NeighbourFactors> factors;
    for (const auto& other : coupled_nets(network, net)) {
        NeighbourFactors entry;
        entry.net = other;
        std::vector<NodeWaves> nodes;
        for (int k = 0; k <= network.segments; ++k) {
            nodes.push_back({waves.time, waves.at(node_name(net, k)), waves.at(node_name(other, k))});
            entry.coupling.push_back(network.coupling_at(net, other, k));
        }
        entry.s = net_switch_factors(candidate, nodes, edge,
                                     elmore_weights(network.net(net).resistance, entry.coupling));
        factors.push_back(entry);
    }
    return factors;
}

LoopCapacitance victim_loop(const ChainNetwork& network, int victim, const std::vector<NeighbourFactors>& factors)
{
    std::vector<std::vector<double>> coupling, s;
    for (const auto& entry : factors) {
        coupling.push_back(entry.coupling);
        s.push_back(entry.s);
    }
    return loop_capacitance(network.net(bit_net(victim)).ground, coupling, s);
}

// ----------------------------------------------------------------------------
// Playback
// ----------------------------------------------------------------------------

std::string render_playback_deck(const BenchSetup& setup, int copies, int segments)
{
    std::string text;
    for (int c = 0; c < copies; ++c) {
        std::string chain = fmt::format("p{}", c);
        text += fmt::format("* copy {}\n", c);
        text += fmt::format("vinp{} inp{} 0 pwl(0 0 1n 0)\n", c, c);
        text += cell_instance(fmt::format("xdp{}", c), setup.driver, setup.cell_netlist, fmt::format("inp{}", c),
                              fmt::format("xp{}", c), true);
        text += fmt::format("rjoinp{} xp{} {} 1m\n", c, c, node_name(chain, 0));
        for (int k = 1; k <= segments; ++k)
            text += fmt::format("rp{}_{} {} {} 1\n", c, k, node_name(chain, k - 1), node_name(chain, k));
        for (int k = 0; k <= segments; ++k)
            text += fmt::format("cp{}_{} {} 0 1f\n", c, k, node_name(chain, k));
        text += cell_instance(fmt::format("xlp{}", c), setup.load, setup.cell_netlist, node_name(chain, segments),
                              fmt::format("yp{}", c), false);
        text += fmt::format("coutp{} yp{} 0 {}\n\n", c, c, spice::spice_number(output_load));
    }
    return spice::render(spice::load_template("bus_playback.sp"),
                         {{"name", setup.name},
                          {"copies", std::to_string(copies)},
                          {"segments", std::to_string(segments)},
                          {"models", bench_models(setup)},
                          {"cell_netlist", setup.cell_netlist},
                          {"temp", spice::spice_number(setup.temp)},
                          {"vdd", spice::spice_number(setup.vdd)},
                          {"copies_text", text}});
}

PlaybackResult run_playback(const BenchSetup& setup, int segments, const std::vector<double>& resistance,
                            const std::vector<std::vector<double>>& loops, bool rise, double tmax,
                            spice::JobContext& job)
{
    if (static_cast<int>(resistance.size()) != segments)
        throw std::runtime_error("playback chain resistance does not match its segments");
    double vdd = setup.vdd;
    double from = rise ? 0 : vdd;
    double to = rise ? vdd : 0;
    double wire_ohm = 0;
    for (double value : resistance)
        wire_ohm += value;

    spice::PointRequest request;
    PlaybackResult result;
    for (size_t c = 0; c < loops.size(); ++c) {
        const auto& loop = loops[c];
        if (static_cast<int>(loop.size()) != segments + 1)
            throw std::runtime_error("playback loop capacitance does not match its segments");
        double total = 0;
        for (double value : loop) {
            if (!(value >= 0) || !std::isfinite(value))
                throw std::runtime_error("playback loop capacitance is negative or not finite");
            total += value;
        }
        result.stop = std::max(result.stop, elmore_stop(ramp_start + input_ramp(), setup.driver_ohm, wire_ohm,
                                                         total, 0, load_guess));
        request.alters.push_back({fmt::format("@vinp{}[pwl]", c),
                                  spice::pwl_vector({{0, from}, {ramp_start, from}, {ramp_start + input_ramp(), to}})});
        for (int k = 1; k <= segments; ++k)
            request.alters.push_back({fmt::format("rp{}_{}", c, k), spice::spice_number(resistance[k - 1])});
        for (int k = 0; k <= segments; ++k)
            request.alters.push_back({fmt::format("cp{}_{}", c, k), spice::spice_number(loop[k])});
    }
    request.tstop = result.stop;
    if (!(tmax > 0))
        throw std::runtime_error("playback needs a positive maximum step");
    request.tmax = tmax;
    for (size_t c = 0; c < loops.size(); ++c) {
        auto when = [&](const std::string& node) {
            return fmt::format("when v({})={} cross=last", node, spice::spice_number(vdd / 2));
        };
        std::string far = node_name(fmt::format("p{}", c), segments);
        request.measures.push_back({fmt::format("t_far{}", c), when(far)});
        request.measures.push_back({fmt::format("t_out{}", c), when(fmt::format("yp{}", c))});
        request.measures.push_back({fmt::format("v_end{}", c), fmt::format("v({})", far), true});
    }

    // Measured stop: the ramps over, every far end within half the settle
    // limit of its rail, and every load output at the same rail
    std::vector<std::string> settled = {fmt::format("time > {}", spice::spice_number(ramp_start + input_ramp()))};
    for (size_t c = 0; c < loops.size(); ++c)
        for (auto& condition : at_rail(node_name(fmt::format("p{}", c), segments), rise, vdd))
            settled.push_back(condition);
    auto high = settled, low = settled;
    for (size_t c = 0; c < loops.size(); ++c) {
        for (auto& condition : at_rail(fmt::format("yp{}", c), true, vdd))
            high.push_back(condition);
        for (auto& condition : at_rail(fmt::format("yp{}", c), false, vdd))
            low.push_back(condition);
    }
    request.stops = {high, low};

    spice::Measures measures = job.measure(request);
    for (size_t c = 0; c < loops.size(); ++c) {
        double level = measures.at(fmt::format("v_end{}", c));
        if (std::fabs(level - to) > settle_limit * vdd)
            throw std::runtime_error(fmt::format("playback copy {} ends at {:.4f} V, not settled", c, level));
        result.stage_delay.push_back(measures.at(fmt::format("t_far{}", c)) - input_mid());
        result.path_delay.push_back(measures.at(fmt::format("t_out{}", c)) - input_mid());
    }
    return result;
}

double error_ratio(double model, double coupled)
{
    if (!std::isfinite(model) || !std::isfinite(coupled) || !(coupled > 0))
        throw std::runtime_error("a delay error needs a finite model delay and a positive coupled delay");
    return std::fabs(model - coupled) / std::max(0.05 * coupled, 2e-12);
}

// ----------------------------------------------------------------------------
// Skew along the wire
// ----------------------------------------------------------------------------

double node_slew(const std::vector<double>& time, const std::vector<double>& values, double vdd)
{
    if (!(vdd > 0))
        throw std::runtime_error("a node slew needs a positive supply");
    return std::fabs(spice::last_crossing(time, values, 0.8 * vdd) - spice::last_crossing(time, values, 0.2 * vdd));
}

double along_wire_skew(const ChainNetwork& network, const spice::Waveforms& waves, int victim, int neighbour,
                       double vdd)
{
    std::string net = bit_net(victim);
    std::string other = bit_net(neighbour);
    std::vector<double> coupling, ratios;
    for (int k = 0; k <= network.segments; ++k) {
        coupling.push_back(network.coupling_at(net, other, k));
        double victim_slew = node_slew(waves.time, waves.at(node_name(net, k)), vdd);
        if (!(victim_slew > 0))
            throw std::runtime_error(fmt::format("{} at node {} has no slew", net, k));
        ratios.push_back(node_slew(waves.time, waves.at(node_name(other, k)), vdd) / victim_slew);
    }
    return summarise_switch(ratios, elmore_weights(network.net(net).resistance, coupling)).mean;
}

// ----------------------------------------------------------------------------
// Uniform switch factor
// ----------------------------------------------------------------------------

LoopCapacitance uniform_loop(const ChainNetwork& network, int victim, double s)
{
    std::string net = bit_net(victim);
    std::vector<std::vector<double>> coupling, factors;
    for (const auto& other : coupled_nets(network, net)) {
        std::vector<double> values;
        for (int k = 0; k <= network.segments; ++k)
            values.push_back(network.coupling_at(net, other, k));
        coupling.push_back(values);
        factors.push_back(std::vector<double>(values.size(), s));
    }
    return loop_capacitance(network.net(net).ground, coupling, factors);
}

UniformMatch uniform_match(const std::vector<double>& s, const std::vector<double>& stage,
                           const std::vector<double>& path, double target_stage)
{
    if (s.size() < 2 || stage.size() != s.size() || path.size() != s.size())
        throw std::runtime_error(fmt::format("uniform match: {} switch factors against {} stage and {} path delays",
                                             s.size(), stage.size(), path.size()));
    if (!std::isfinite(target_stage))
        throw std::runtime_error("uniform match: the coupled stage delay is not finite");
    for (size_t i = 0; i < s.size(); ++i) {
        if (!std::isfinite(s[i]) || !std::isfinite(stage[i]) || !std::isfinite(path[i]))
            throw std::runtime_error(fmt::format("uniform match: sweep point {} is not finite", i));
        if (i > 0 && !(s[i] > s[i - 1]))
            throw std::runtime_error(fmt::format("uniform match: S does not rise at sweep point {}", i));
    }

    UniformMatch match;
    for (size_t i = 1; i < s.size(); ++i) {
        double low = std::min(stage[i - 1], stage[i]);
        double high = std::max(stage[i - 1], stage[i]);
        if (target_stage < low || target_stage > high)
            continue;
        double fraction = stage[i] == stage[i - 1] ? 0 : (target_stage - stage[i - 1]) / (stage[i] - stage[i - 1]);
        match.found = true;
        match.s = s[i - 1] + fraction * (s[i] - s[i - 1]);
        match.stage = target_stage;
        match.path = path[i - 1] + fraction * (path[i] - path[i - 1]);
        return match;
    }
    return match;
}

}  // namespace bm::bus
