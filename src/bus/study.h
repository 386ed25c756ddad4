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
    std::vector<double> stage_delay;   // s, per copy, to the receiver pin
    std::vector<double> path_delay;    // s, per copy, to the load cell's output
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

// ----------------------------------------------------------------------------
// Skew along the wire
// ----------------------------------------------------------------------------

// 20% to 80% time of one node's waveform, from the last crossings of both
// levels; a node that never reaches either throws
double node_slew(const std::vector<double>& time, const std::vector<double>& values, double vdd);

// Slew of a neighbour over the victim's at every node of the victim's net,
// both from the same run's waveforms, as a mean weighted by R_up(k) c_c(k)
double along_wire_skew(const ChainNetwork& network, const spice::Waveforms& waves, int victim, int neighbour,
                       double vdd);

// ----------------------------------------------------------------------------
// Uniform switch factor
// ----------------------------------------------------------------------------

// The victim's loop capacitance with one S for every coupled net at every node
LoopCapacitance uniform_loop(const ChainNetwork& network, int victim, double s);

// Uniform S at which the played-back stage delay equals the coupled one, by
// linear interpolation between the first pair of neighbouring sweep points,
// in S order, whose stage delays bracket it, with the path delay
// interpolated at the same S. s must rise and the lists match in size; a
// non-finite value throws. found is false when no pair brackets the target.
struct UniformMatch {
    bool   found = false;
    double s     = 0;
    double stage = 0;   // s
    double path  = 0;   // s
};
UniformMatch uniform_match(const std::vector<double>& s, const std::vector<double>& stage,
                           const std::vector<double>& path, double target_stage);

}  // namespace bm::bus
