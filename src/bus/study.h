// ============================================================================
// study.h   switch factors of a run and decoupled playback
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "bus/bench.h"
#include "bus/chain.h"
#include "bus/switch_factor.h"
#include "spice/pool.h"
#include "spice/waveform.h"

namespace bm::bus {

// Nodes whose waveforms a switch factor of the victim needs: every node of
// the victim and of each net coupled to it
std::vector<std::string> victim_nodes(const ChainNetwork& network, int victim);

// S of one net coupled to the victim, at every node
struct NeighbourFactors {
    std::string         net;
    std::vector<double> coupling;   // F, at every node
    std::vector<double> s;
};

// The victim's edge in a coupled run: t0 at its driver input's 50% point and
// t_far at the far end's first crossing of VDD/2 in the waveform
VictimEdge victim_edge(const spice::Waveforms& waves, int victim, int segments, bool rise, double vdd);

// Every coupled net's S by one candidate, from a traced coupled run
std::vector<NeighbourFactors> measured_factors(Candidate candidate, const ChainNetwork& network,
                                               const spice::Waveforms& waves, int victim, bool rise, double vdd);

// The victim's grounded loop capacitance from those factors
LoopCapacitance victim_loop(const ChainNetwork& network, int victim, const std::vector<NeighbourFactors>& factors);

// Copies of one victim chain, each with its driver and load cell
std::string render_playback_deck(const BenchSetup& setup, int copies, int segments);

struct PlaybackResult {
    std::vector<double> delay_far;   // s, per copy
    std::vector<double> delay_out;
    double              stop = 0;
};

// One run: copy c takes loops[c] on the chain of the given segment
// resistances, its driver input ramping up or down, at the maximum step of
// the coupled run it is judged against
PlaybackResult run_playback(const BenchSetup& setup, int segments, const std::vector<double>& resistance,
                            const std::vector<std::vector<double>>& loops, bool rise, double tmax,
                            spice::JobContext& job);

// Delay error over the bound's scale, |model - coupled| / max(5% of coupled, 2 ps)
double error_ratio(double model, double coupled);

}  // namespace bm::bus
