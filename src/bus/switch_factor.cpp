// ============================================================================
// switch_factor.cpp   switch factor candidates and loop capacitance
// ============================================================================
#include "bus/switch_factor.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/waveform.h"

namespace bm::bus {

namespace {

using spice::first_crossing;
using spice::value_at;

constexpr double departure_fraction = 0.10;   // of vdd, from v_start
constexpr double slope_step         = 0.01;   // of t_k - t0
constexpr double weight_floor       = 0.05;   // of vdd

[[noreturn]] void fail(Candidate candidate, const std::string& what)
{
    throw std::runtime_error(fmt::format("switch factor ({}): {}", candidate_name(candidate), what));
}

bool all_finite(const std::vector<double>& values)
{
    return std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); });
}

void check_inputs(Candidate candidate, const NodeWaves& waves, const VictimEdge& edge)
{
    size_t count = waves.time.size();
    if (count < 2 || waves.victim.size() != count || waves.neighbour.size() != count)
        fail(candidate, fmt::format("{} time points against {} victim and {} neighbour samples", count,
                                    waves.victim.size(), waves.neighbour.size()));
    if (!all_finite(waves.time) || !all_finite(waves.victim) || !all_finite(waves.neighbour))
        fail(candidate, "a sample is not finite");
    for (size_t i = 1; i < count; ++i)
        if (!(waves.time[i] > waves.time[i - 1]))
            fail(candidate, fmt::format("time does not rise at sample {}", i));

    if (!all_finite({edge.t0, edge.t_far, edge.v_start, edge.v_final, edge.vdd}))
        fail(candidate, "the victim edge holds a value that is not finite");
    if (!(edge.vdd > 0))
        fail(candidate, fmt::format("vdd is {:g} V", edge.vdd));
    if (edge.v_start == edge.v_final)
        fail(candidate, "the victim edge has no swing");
    if (edge.t0 < waves.time.front() || edge.t0 > waves.time.back())
        fail(candidate, fmt::format("t0 {:g} s lies outside the samples", edge.t0));
}

double crossing(Candidate candidate, const NodeWaves& waves, double level, double after)
{
    try {
        return first_crossing(waves.time, waves.victim, level, after);
    } catch (const std::runtime_error&) {
        fail(candidate, fmt::format("the victim never crosses {:g} V after {:g} s", level, after));
    }
}

void check_window(Candidate candidate, const NodeWaves& waves, double start, double end)
{
    if (!(end > start))
        fail(candidate, fmt::format("the window {:g} to {:g} s is empty", start, end));
    if (start < waves.time.front() || end > waves.time.back())
        fail(candidate, fmt::format("the window {:g} to {:g} s runs outside the samples", start, end));
}

// Neighbour change over victim change, w = 1
double window_ratio(Candidate candidate, const NodeWaves& waves, const VictimEdge& edge, double start, double end)
{
    check_window(candidate, waves, start, end);
    double victim = value_at(waves.time, waves.victim, end) - value_at(waves.time, waves.victim, start);
    double neighbour = value_at(waves.time, waves.neighbour, end) - value_at(waves.time, waves.neighbour, start);
    if (std::abs(victim) <= 1e-12 * std::abs(edge.v_final - edge.v_start))
        fail(candidate, fmt::format("the victim does not change over {:g} to {:g} s", start, end));
    return neighbour / victim;
}

// Trapezoid sums of w dV, with w taken at each interval's midpoint voltage
double time_cost_ratio(const NodeWaves& waves, const VictimEdge& edge, double start, double end)
{
    check_window(Candidate::time_cost, waves, start, end);
    double floor = weight_floor * edge.vdd;

    double t_a = start;
    double victim_a = value_at(waves.time, waves.victim, start);
    double neighbour_a = value_at(waves.time, waves.neighbour, start);
    size_t i = static_cast<size_t>(std::upper_bound(waves.time.begin(), waves.time.end(), start) - waves.time.begin());

    double numerator = 0;
    double denominator = 0;
    while (t_a < end) {
        bool inner = i < waves.time.size() && waves.time[i] < end;
        double t_b = inner ? waves.time[i] : end;
        double victim_b = inner ? waves.victim[i] : value_at(waves.time, waves.victim, end);
        double neighbour_b = inner ? waves.neighbour[i] : value_at(waves.time, waves.neighbour, end);

        double weight = 1.0 / std::max(std::abs(edge.v_final - 0.5 * (victim_a + victim_b)), floor);
        numerator += weight * (neighbour_b - neighbour_a);
        denominator += weight * (victim_b - victim_a);

        t_a = t_b;
        victim_a = victim_b;
        neighbour_a = neighbour_b;
        ++i;
    }
    if (denominator == 0)
        fail(Candidate::time_cost, "the victim does not change over the window");
    return numerator / denominator;
}

}  // namespace

// ============================================================================
// Candidates
// ============================================================================

const std::vector<Candidate>& all_candidates()
{
    static const std::vector<Candidate> candidates = {Candidate::plain,     Candidate::far_end,
                                                      Candidate::departure, Candidate::slope,
                                                      Candidate::time_cost, Candidate::sign_split};
    return candidates;
}

const char* candidate_name(Candidate candidate)
{
    switch (candidate) {
        case Candidate::plain:     return "plain";
        case Candidate::far_end:   return "far_end";
        case Candidate::departure: return "departure";
        case Candidate::slope:     return "slope";
        case Candidate::time_cost: return "time_cost";
        case Candidate::sign_split: return "sign_split";
    }
    return "unknown";
}

double switch_factor(Candidate candidate, const NodeWaves& waves, const VictimEdge& edge)
{
    check_inputs(candidate, waves, edge);
    double threshold = 0.5 * (edge.v_start + edge.v_final);
    double t_k = crossing(candidate, waves, threshold, edge.t0);

    switch (candidate) {
        case Candidate::plain:
            return window_ratio(candidate, waves, edge, edge.t0, t_k);

        case Candidate::far_end:
            return window_ratio(candidate, waves, edge, edge.t0, edge.t_far);

        case Candidate::departure: {
            double direction = edge.v_final > edge.v_start ? 1.0 : -1.0;
            double level = edge.v_start + direction * departure_fraction * edge.vdd;
            double t_departure = crossing(candidate, waves, level, edge.t0);
            return window_ratio(candidate, waves, edge, t_departure, t_k);
        }

        // Both slopes share the step 2h, so their ratio is that of the changes
        case Candidate::slope: {
            double h = slope_step * (t_k - edge.t0);
            if (!(h > 0))
                fail(candidate, "the victim sits at the threshold at t0");
            return window_ratio(candidate, waves, edge, t_k - h, t_k + h);
        }

        case Candidate::time_cost:
            return time_cost_ratio(waves, edge, edge.t0, t_k);

        case Candidate::sign_split:
            fail(candidate, "the sign split is decided over the whole net, not at one node");
    }
    fail(candidate, "unknown candidate");
}

std::vector<double> net_switch_factors(Candidate candidate, const std::vector<NodeWaves>& nodes,
                                       const VictimEdge& edge, const std::vector<double>& weights)
{
    if (nodes.empty() || weights.size() != nodes.size())
        fail(candidate, fmt::format("{} nodes against {} weights", nodes.size(), weights.size()));

    auto every_node = [&](Candidate form) {
        std::vector<double> s;
        for (const NodeWaves& node : nodes)
            s.push_back(switch_factor(form, node, edge));
        return s;
    };
    if (candidate != Candidate::sign_split)
        return every_node(candidate);

    // Aiding neighbour: far-end window; opposing: time-cost weight
    std::vector<double> far = every_node(Candidate::far_end);
    if (summarise_switch(far, weights).mean >= 0)
        return far;
    return every_node(Candidate::time_cost);
}

// ============================================================================
// Net summary
// ============================================================================

std::vector<double> elmore_weights(const std::vector<double>& segment_resistance, const std::vector<double>& coupling)
{
    if (coupling.size() != segment_resistance.size() + 1)
        throw std::runtime_error(fmt::format("elmore weights: {} segments need {} coupling values, not {}",
                                             segment_resistance.size(), segment_resistance.size() + 1,
                                             coupling.size()));

    std::vector<double> weights(coupling.size());
    double upstream = 0;
    for (size_t k = 0; k < coupling.size(); ++k) {
        weights[k] = upstream * coupling[k];
        if (k < segment_resistance.size())
            upstream += segment_resistance[k];
    }
    return weights;
}

SwitchSummary summarise_switch(const std::vector<double>& s, const std::vector<double>& weights)
{
    if (s.size() != weights.size())
        throw std::runtime_error(fmt::format("switch summary: {} values against {} weights", s.size(), weights.size()));
    if (s.empty())
        throw std::runtime_error("switch summary: no nodes");
    if (!all_finite(s) || !all_finite(weights))
        throw std::runtime_error("switch summary: a value or weight is not finite");
    if (std::any_of(weights.begin(), weights.end(), [](double weight) { return weight < 0; }))
        throw std::runtime_error("switch summary: a weight is negative");

    SwitchSummary summary;
    summary.low = s.front();
    summary.high = s.front();
    double total = 0;
    double weighted = 0;
    for (size_t k = 0; k < s.size(); ++k) {
        total += weights[k];
        weighted += weights[k] * s[k];
        summary.low = std::min(summary.low, s[k]);
        summary.high = std::max(summary.high, s[k]);
    }
    if (total == 0)
        throw std::runtime_error("switch summary: the weights sum to zero");
    summary.mean = weighted / total;
    return summary;
}

// ============================================================================
// Loop capacitance
// ============================================================================

LoopCapacitance loop_capacitance(const std::vector<double>& ground, const std::vector<std::vector<double>>& coupling,
                                 const std::vector<std::vector<double>>& s)
{
    size_t count = ground.size();
    if (coupling.size() != s.size())
        throw std::runtime_error(fmt::format("loop capacitance: {} coupled neighbours against {} switch factor lists",
                                             coupling.size(), s.size()));
    for (size_t j = 0; j < coupling.size(); ++j)
        if (coupling[j].size() != count || s[j].size() != count)
            throw std::runtime_error(fmt::format("loop capacitance: neighbour {} has {} couplings and {} switch "
                                                 "factors for {} nodes",
                                                 j, coupling[j].size(), s[j].size(), count));

    LoopCapacitance loop;
    loop.value.resize(count);
    loop.unclamped.resize(count);
    for (size_t k = 0; k < count; ++k) {
        double total = ground[k];
        for (size_t j = 0; j < coupling.size(); ++j)
            total += (1 - s[j][k]) * coupling[j][k];
        loop.unclamped[k] = total;
        loop.value[k] = std::max(total, 0.0);
        if (total < 0)
            loop.clamped = true;
    }
    return loop;
}

}  // namespace bm::bus
