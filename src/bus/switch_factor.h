// ============================================================================
// switch_factor.h   switch factor candidates and loop capacitance
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace bm::bus {

// The fixed candidate definitions of S, in the method's table order.
// sign_split was added after the first study's scores and before the second.
enum class Candidate { plain, far_end, departure, slope, time_cost, sign_split };

const std::vector<Candidate>& all_candidates();

// Frozen definition of the measured switch factor. The study's rule picked
// sign_split over 500 to 3000 um on the sources of commit 88dbdab; no
// held-out length had been run.
constexpr Candidate frozen_definition = Candidate::sign_split;
const char* candidate_name(Candidate candidate);   // as the enumerators

// The victim's transition, shared by every node of its net
struct VictimEdge {
    double t0      = 0;   // s, start of the victim's delay (its driver input's 50% point)
    double t_far   = 0;   // s, victim crossing the delay threshold at the far end
    double v_start = 0;   // V, rail the victim leaves
    double v_final = 0;   // V, rail it goes to
    double vdd     = 0;   // V
};

// One segment node: victim and neighbour samples on a shared time axis
struct NodeWaves {
    const std::vector<double>& time;
    const std::vector<double>& victim;
    const std::vector<double>& neighbour;
};

// S of the neighbour at one node, sum(w dV_neighbour) / sum(w dV_victim)
// over the candidate's window. The delay threshold is the midpoint of
// v_start and v_final. Throws when the victim never crosses it after t0 at
// the node, when a window is empty or holds no victim change, or on
// mismatched or non-finite samples. sign_split is decided over a whole net
// and throws here.
double switch_factor(Candidate candidate, const NodeWaves& waves, const VictimEdge& edge);

// S of one neighbour at every node of the victim's net. sign_split takes
// far_end's values where their mean weighted by weights (R_up x c_c) is
// zero or positive, the neighbour moving with the victim, and time_cost's
// where it is negative. weights must have one entry a node.
std::vector<double> net_switch_factors(Candidate candidate, const std::vector<NodeWaves>& nodes,
                                       const VictimEdge& edge, const std::vector<double>& weights);

// Mean over the nodes weighted by w_k, and the range over every node
struct SwitchSummary {
    double mean = 0;
    double low  = 0;
    double high = 0;
};

// Elmore weight of each node, R_up(k) x c_c(k): segment_resistance has N
// entries (segment k joins nodes k and k + 1), coupling N + 1, in SI units
std::vector<double> elmore_weights(const std::vector<double>& segment_resistance,
                                   const std::vector<double>& coupling);

// Throws on mismatched sizes, an empty list, or weights that sum to zero
SwitchSummary summarise_switch(const std::vector<double>& s, const std::vector<double>& weights);

// Grounded loop capacitance of each node, c_g + sum over j of (1 - S_jk) c_c,jk.
// A negative value is written as 0, kept in unclamped, and flags the net.
struct LoopCapacitance {
    std::vector<double> value;       // F
    std::vector<double> unclamped;   // F
    bool                clamped = false;
};

// coupling[j] and s[j] hold neighbour j's values at every node; sizes must match
LoopCapacitance loop_capacitance(const std::vector<double>& ground, const std::vector<std::vector<double>>& coupling,
                                 const std::vector<std::vector<double>>& s);

}  // namespace bm::bus
