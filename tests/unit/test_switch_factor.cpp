// ============================================================================
// test_switch_factor.cpp   switch factor candidates and loop capacitance
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <vector>

#include "bus/switch_factor.h"
#include "sampled.h"
#include "thrown.h"

using namespace bm::bus;

namespace {

constexpr double pico  = 1e-12;
constexpr double femto = 1e-15;
constexpr double vdd   = 1.8;

VictimEdge rising(double t0, double t_far = 0)
{
    return {t0, t_far, 0.0, vdd, vdd};
}

double factor(Candidate candidate, const std::vector<double>& time, const std::vector<double>& victim,
              const std::vector<double>& neighbour, const VictimEdge& edge)
{
    return switch_factor(candidate, NodeWaves{time, victim, neighbour}, edge);
}

}  // namespace

// ============================================================================
// Candidates
// ============================================================================

TEST(SwitchFactor, PlainOnOutOfPhaseRamps)
{
    // Victim 0 to V over t_v = 100 ps from t0; t_k = t0 + t_v / 2 with the
    // victim up V / 2. Slower neighbour, t_a = 2 t_v: down V t_v / (2 t_a) =
    // V / 4, S = -0.5. Faster, t_a = t_v / 4: all of V by t_k, S = -2.
    std::vector<double> time = grid(400 * pico, 0.1 * pico);
    std::vector<double> victim = ramp(time, 20 * pico, 100 * pico, 0, vdd);
    for (auto [t_a, expected] : {std::pair{200 * pico, -0.5}, std::pair{25 * pico, -2.0}}) {
        SCOPED_TRACE(t_a);
        std::vector<double> neighbour = ramp(time, 20 * pico, t_a, vdd, 0);
        EXPECT_NEAR(factor(Candidate::plain, time, victim, neighbour, rising(20 * pico)), expected, 1e-9);
    }
}

TEST(SwitchFactor, FarEndWindowRunsToFarCrossing)
{
    // Neighbour down all of V in 25 ps; t_far = t0 + 80 ps, victim up 0.8 V:
    // S = -1 / 0.8 = -1.25, where the plain window gives -2
    std::vector<double> time = grid(400 * pico, 0.1 * pico);
    std::vector<double> victim = ramp(time, 20 * pico, 100 * pico, 0, vdd);
    std::vector<double> neighbour = ramp(time, 20 * pico, 25 * pico, vdd, 0);
    VictimEdge edge = rising(20 * pico, 100 * pico);
    EXPECT_NEAR(factor(Candidate::far_end, time, victim, neighbour, edge), -1.25, 1e-9);
    EXPECT_NEAR(factor(Candidate::plain, time, victim, neighbour, edge), -2.0, 1e-9);
}

TEST(SwitchFactor, DepartureSkipsVictimDeadTime)
{
    // t0 = 20 ps; victim idle to 70 ps, then 0 to V over 100 ps: t_dep = 80 ps,
    // t_k = 120 ps. Neighbour falls V per 400 ps from t0.
    // departure: -0.1 V over 0.4 V = -0.25; plain: -0.25 V over 0.5 V = -0.5
    std::vector<double> time = grid(500 * pico, 0.1 * pico);
    std::vector<double> victim = ramp(time, 70 * pico, 100 * pico, 0, vdd);
    std::vector<double> neighbour = ramp(time, 20 * pico, 400 * pico, vdd, 0);
    EXPECT_NEAR(factor(Candidate::departure, time, victim, neighbour, rising(20 * pico)), -0.25, 1e-9);
    EXPECT_NEAR(factor(Candidate::plain, time, victim, neighbour, rising(20 * pico)), -0.5, 1e-9);
}

TEST(SwitchFactor, SlopeRatioAtCrossing)
{
    // Victim slope V / 100 ps, t_k = 50 ps, h = 0.5 ps. Neighbour idle to
    // 49 ps, then slope -V / 300 ps: S = -1/3, and a step over 1 ps would
    // reach its idle part. Plain sees -V / 300 over V / 2, -1/150.
    std::vector<double> time = grid(400 * pico, 0.1 * pico);
    std::vector<double> victim = ramp(time, 0, 100 * pico, 0, vdd);
    std::vector<double> neighbour = ramp(time, 49 * pico, 300 * pico, vdd, 0);
    EXPECT_NEAR(factor(Candidate::slope, time, victim, neighbour, rising(0)), -1.0 / 3, 1e-9);
    EXPECT_NEAR(factor(Candidate::plain, time, victim, neighbour, rising(0)), -1.0 / 150, 1e-9);
}

TEST(SwitchFactor, TimeCostHandSum)
{
    // vdd 1, t0 = 0.5 ps, t_k = 1.75 ps (0.2 + 0.75 x 0.4 = 0.5)
    //   0.5 to 1 ps:   victim 0.1 to 0.2, w = 1 / 0.85, dVv 0.1, dVj 0.05
    //   1 to 1.75 ps:  victim 0.2 to 0.5, w = 1 / 0.65, dVv 0.3, dVj 0
    // S = (1/17) / (2/17 + 6/13) = (1/17) / (128/221) = 13/128
    std::vector<double> time = {0, 1 * pico, 2 * pico, 3 * pico};
    std::vector<double> victim = {0.0, 0.2, 0.6, 1.0};
    std::vector<double> neighbour = {0.0, 0.1, 0.1, 0.5};
    VictimEdge edge{0.5 * pico, 0, 0.0, 1.0, 1.0};
    EXPECT_NEAR(factor(Candidate::time_cost, time, victim, neighbour, edge), 13.0 / 128, 1e-12);
    EXPECT_NEAR(factor(Candidate::plain, time, victim, neighbour, edge), 0.125, 1e-12);
}

TEST(SwitchFactor, TimeCostMatchesResistiveDriver)
{
    // Step to Vf through R into C_g, C_c to a neighbour of slope a. While it
    // ramps, V = (Vf + R C_c a)(1 - exp(-t / tau)), tau = R (C_g + C_c), and
    // dt = R ((C_g + C_c) dV - C_c dVj) / (Vf - V), so the 50% time is
    // R ln2 (C_g + (1 - S) C_c) with S weighted by 1 / (Vf - V).
    // R C_c |a| = 0.27 V: t50 = 11.4 ps in phase, 17.7 ps out, inside the
    // 100 ps ramp, S = 0.236 and -0.373. The plain window misses by 0.7% and
    // 1.1%, a doubled S by 21%, a negated one by over 40%.
    const double resistance = 1e3;
    const double ground = 5 * femto;
    const double coupling = 15 * femto;
    const double tau = resistance * (ground + coupling);
    std::vector<double> time = grid(60 * pico, 0.01 * pico);

    for (double a : {vdd / (100 * pico), -vdd / (100 * pico)}) {
        SCOPED_TRACE(a);
        double final_value = vdd + resistance * coupling * a;
        std::vector<double> victim;
        for (double t : time)
            victim.push_back(final_value * (1 - std::exp(-t / tau)));
        std::vector<double> neighbour = a > 0 ? ramp(time, 0, 100 * pico, 0, vdd) : ramp(time, 0, 100 * pico, vdd, 0);

        double s = factor(Candidate::time_cost, time, victim, neighbour, rising(0));
        double t50 = -tau * std::log(1 - 0.5 * vdd / final_value);
        double predicted = resistance * std::log(2.0) * (ground + (1 - s) * coupling);
        EXPECT_NEAR(predicted, t50, 1e-3 * t50);
    }
}

TEST(SwitchFactor, FallingVictimMirrorsRising)
{
    // Mirroring both waves about V / 2 negates dVv and dVj alike, so S holds
    std::vector<double> time = grid(200 * pico, 0.1 * pico);
    std::vector<double> victim;
    for (double t : time)
        victim.push_back(vdd * (1 - std::exp(-t / (30 * pico))));
    std::vector<double> neighbour = ramp(time, 10 * pico, 80 * pico, vdd, 0);

    std::vector<double> victim_falling;
    std::vector<double> neighbour_falling;
    for (size_t i = 0; i < time.size(); ++i) {
        victim_falling.push_back(vdd - victim[i]);
        neighbour_falling.push_back(vdd - neighbour[i]);
    }
    VictimEdge up = rising(0, 40 * pico);
    VictimEdge down{0, 40 * pico, vdd, 0.0, vdd};

    // One node of weight 1, so sign_split runs with the others
    auto one_node = [&](Candidate candidate, const std::vector<double>& victim_wave,
                        const std::vector<double>& neighbour_wave, const VictimEdge& edge) {
        return net_switch_factors(candidate, {NodeWaves{time, victim_wave, neighbour_wave}}, edge, {1.0}).front();
    };
    for (Candidate candidate : all_candidates()) {
        SCOPED_TRACE(candidate_name(candidate));
        double s_rising = one_node(candidate, victim, neighbour, up);
        EXPECT_LT(s_rising, -0.05);
        EXPECT_NEAR(one_node(candidate, victim_falling, neighbour_falling, down), s_rising, 1e-9);
    }
}

TEST(SwitchFactor, BadInputsThrow)
{
    std::vector<double> time = grid(200 * pico, 1 * pico);
    std::vector<double> neighbour = ramp(time, 0, 100 * pico, vdd, 0);

    // Victim stops at 0.8 V, under the 0.9 V threshold
    std::vector<double> stalled = ramp(time, 0, 100 * pico, 0, 0.8);
    EXPECT_TRUE(mentions(thrown_message([&] { factor(Candidate::plain, time, stalled, neighbour, rising(0)); }),
                         "never crosses"));

    std::vector<double> victim = ramp(time, 0, 100 * pico, 0, vdd);
    std::vector<double> broken = neighbour;
    broken[5] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_TRUE(mentions(thrown_message([&] { factor(Candidate::time_cost, time, victim, broken, rising(0)); }),
                         "not finite"));

    std::vector<double> shorter(neighbour.begin(), neighbour.end() - 1);
    EXPECT_FALSE(thrown_message([&] { factor(Candidate::slope, time, victim, shorter, rising(0)); }).empty());

    // t_far left at t0
    EXPECT_TRUE(mentions(thrown_message([&] { factor(Candidate::far_end, time, victim, neighbour, rising(0)); }),
                         "empty"));
}

// ============================================================================
// Net summary
// ============================================================================

TEST(SwitchFactor, SummaryIndependentOfOrder)
{
    // (0.9 x 1 + 0.5 x 2 - 0.3 x 3) / 6 = 1/6; the max sits first, then last
    SwitchSummary forward = summarise_switch({0.9, 0.5, -0.3}, {1, 2, 3});
    SwitchSummary backward = summarise_switch({-0.3, 0.5, 0.9}, {3, 2, 1});
    for (const SwitchSummary& summary : {forward, backward}) {
        EXPECT_NEAR(summary.mean, 1.0 / 6, 1e-12);
        EXPECT_DOUBLE_EQ(summary.low, -0.3);
        EXPECT_DOUBLE_EQ(summary.high, 0.9);
    }

    // All below zero: (-0.2 - 1.8) / 4 = -0.5
    SwitchSummary negative = summarise_switch({-0.2, -0.6}, {1, 3});
    EXPECT_NEAR(negative.mean, -0.5, 1e-12);
    EXPECT_DOUBLE_EQ(negative.high, -0.2);

    // The driver node has no weight yet still counts in the range
    SwitchSummary driven = summarise_switch({1.2, 0.5}, {0, 1});
    EXPECT_DOUBLE_EQ(driven.mean, 0.5);
    EXPECT_DOUBLE_EQ(driven.low, 0.5);
    EXPECT_DOUBLE_EQ(driven.high, 1.2);
}

TEST(SwitchFactor, ElmoreWeightsByHand)
{
    // R_up = 0, 100, 300, 600 ohm against 1, 2, 3, 4 fF
    std::vector<double> weights = elmore_weights({100, 200, 300}, {1 * femto, 2 * femto, 3 * femto, 4 * femto});
    ASSERT_EQ(weights.size(), 4u);
    EXPECT_EQ(weights[0], 0.0);
    EXPECT_NEAR(weights[1], 200 * femto, 1e-24);
    EXPECT_NEAR(weights[2], 900 * femto, 1e-24);
    EXPECT_NEAR(weights[3], 2400 * femto, 1e-24);
}

TEST(SwitchFactor, SummaryAndWeightFailuresThrow)
{
    EXPECT_FALSE(thrown_message([] { summarise_switch({}, {}); }).empty());
    EXPECT_TRUE(mentions(thrown_message([] { summarise_switch({0.5, 0.7}, {0, 0}); }), "zero"));
    EXPECT_FALSE(thrown_message([] { summarise_switch({0.5, 0.7}, {1}); }).empty());
    EXPECT_FALSE(thrown_message([] { elmore_weights({100, 200}, {1 * femto, 2 * femto}); }).empty());
}

// ============================================================================
// Loop capacitance
// ============================================================================

TEST(LoopCapacitance, JustPastClampWritesZero)
{
    // Node 0: 1 fF + (1 - 1.101) 10 fF = -0.01 fF; node 1: 1 fF + 10 fF
    LoopCapacitance loop = loop_capacitance({1 * femto, 1 * femto}, {{10 * femto, 10 * femto}}, {{1.101, 0.0}});
    EXPECT_TRUE(loop.clamped);
    EXPECT_EQ(loop.value[0], 0.0);
    EXPECT_NEAR(loop.unclamped[0], -0.01 * femto, 1e-24);
    EXPECT_NEAR(loop.value[1], 11 * femto, 1e-24);
}

TEST(LoopCapacitance, JustInsideClampKept)
{
    // 1 fF + (1 - 1.1) 6 fF + (1 - 1.0975) 4 fF = 1 - 0.6 - 0.39 = 0.01 fF
    LoopCapacitance loop = loop_capacitance({1 * femto}, {{6 * femto}, {4 * femto}}, {{1.1}, {1.0975}});
    EXPECT_FALSE(loop.clamped);
    EXPECT_NEAR(loop.value[0], 0.01 * femto, 1e-24);
    EXPECT_NEAR(loop.unclamped[0], 0.01 * femto, 1e-24);
}

TEST(LoopCapacitance, MismatchedSizesThrow)
{
    EXPECT_FALSE(thrown_message([] { loop_capacitance({1 * femto}, {{6 * femto}}, {}); }).empty());
    EXPECT_FALSE(thrown_message([] { loop_capacitance({1 * femto}, {{6 * femto, 1 * femto}}, {{0.5}}); }).empty());
}

// ============================================================================
// Falling victim
// ============================================================================

namespace {

VictimEdge falling(double t0, double t_far = 0)
{
    return {t0, t_far, vdd, 0.0, vdd};
}

// Piecewise-linear waves of vdd 1 on 0 to 4 ps. The victim falls through
// 0.95 V at t0 = 0.5 ps and 0.5 V at t_k = 2.5 ps.
const std::vector<double> coarse_time   = {0, 1 * pico, 2 * pico, 3 * pico, 4 * pico};
const std::vector<double> coarse_victim = {1.0, 0.9, 0.7, 0.3, 0.0};
const VictimEdge          coarse_edge{0.5 * pico, 3 * pico, 1.0, 0.0, 1.0};

}  // namespace

TEST(SwitchFactorFalling, FarEndByHand)
{
    // Victim V to 0 over 100 ps from t0 = 20 ps, down 0.8 V = 1.44 V at t_far = 100 ps.
    // Neighbour up all of V in 25 ps: S = 1.8 / -1.44 = -1.25.
    // Neighbour down V per 200 ps: -0.72 / -1.44 = +0.5.
    std::vector<double> time = grid(400 * pico, 0.1 * pico);
    std::vector<double> victim = ramp(time, 20 * pico, 100 * pico, vdd, 0);
    std::vector<double> opposing = ramp(time, 20 * pico, 25 * pico, 0, vdd);
    std::vector<double> aiding = ramp(time, 20 * pico, 200 * pico, vdd, 0);
    VictimEdge edge = falling(20 * pico, 100 * pico);

    EXPECT_NEAR(factor(Candidate::far_end, time, victim, opposing, edge), -1.25, 1e-9);
    EXPECT_NEAR(factor(Candidate::far_end, time, victim, aiding, edge), 0.5, 1e-9);
}

TEST(SwitchFactorFalling, TimeCostHandSum)
{
    // V_final = 0, so w = 1 / V at each interval's midpoint
    //   0.5 to 1 ps:   victim 0.95 to 0.9,  w = 1 / 0.925,  dVv -0.05,  dVj 0.1
    //   1 to 2 ps:     victim 0.9 to 0.7,   w = 1 / 0.8,    dVv -0.2,   dVj 0
    //   2 to 2.5 ps:   victim 0.7 to 0.5,   w = 1 / 0.6,    dVv -0.2,   dVj 0.2
    // S = (4/37 + 1/3) / -(2/37 + 1/4 + 1/3) = (49/111) / (-283/444) = -196/283.
    // Weighting from the wrong rail (1 - V) gives -11/13, and plain gives -2/3.
    std::vector<double> neighbour = {0.0, 0.2, 0.2, 0.6, 1.0};
    EXPECT_NEAR(factor(Candidate::time_cost, coarse_time, coarse_victim, neighbour, coarse_edge), -196.0 / 283,
                1e-12);
    EXPECT_NEAR(factor(Candidate::plain, coarse_time, coarse_victim, neighbour, coarse_edge), -2.0 / 3, 1e-12);
}

TEST(SwitchFactorFalling, TimeCostMatchesResistiveDriver)
{
    // Step to 0 through R into C_g, C_c to a neighbour of slope a. While it
    // ramps, V = V_inf + (VDD - V_inf) exp(-t / tau) with V_inf = R C_c a, and
    // the 50% time is R ln2 (C_g + (1 - S) C_c) with w = 1 / V.
    const double resistance = 1e3;
    const double ground = 5 * femto;
    const double coupling = 15 * femto;
    const double tau = resistance * (ground + coupling);
    std::vector<double> time = grid(60 * pico, 0.01 * pico);

    for (double a : {-vdd / (100 * pico), vdd / (100 * pico)}) {
        SCOPED_TRACE(a);
        double final_value = resistance * coupling * a;
        std::vector<double> victim;
        for (double t : time)
            victim.push_back(final_value + (vdd - final_value) * std::exp(-t / tau));
        std::vector<double> neighbour = a > 0 ? ramp(time, 0, 100 * pico, 0, vdd) : ramp(time, 0, 100 * pico, vdd, 0);

        double s = factor(Candidate::time_cost, time, victim, neighbour, falling(0));
        double t50 = -tau * std::log((0.5 * vdd - final_value) / (vdd - final_value));
        double predicted = resistance * std::log(2.0) * (ground + (1 - s) * coupling);
        EXPECT_NEAR(predicted, t50, 1e-3 * t50);
    }
}

TEST(SwitchFactorFalling, SignSplitByHand)
{
    // Far-end window 0.5 to 3 ps: victim -0.65 V.
    // Rising neighbour: +0.5 V, S = -10/13, against the victim, so time_cost's -196/283.
    // Falling neighbour (1 - V): S = +10/13, with it, so far_end's, where time_cost gives +196/283.
    std::vector<double> opposing = {0.0, 0.2, 0.2, 0.6, 1.0};
    std::vector<double> aiding = {1.0, 0.8, 0.8, 0.4, 0.0};
    auto one_node = [&](Candidate candidate, const std::vector<double>& neighbour) {
        return net_switch_factors(candidate, {NodeWaves{coarse_time, coarse_victim, neighbour}}, coarse_edge, {1.0})
            .front();
    };

    EXPECT_NEAR(one_node(Candidate::far_end, opposing), -10.0 / 13, 1e-12);
    EXPECT_NEAR(one_node(Candidate::sign_split, opposing), -196.0 / 283, 1e-12);
    EXPECT_NEAR(one_node(Candidate::time_cost, aiding), 196.0 / 283, 1e-12);
    EXPECT_NEAR(one_node(Candidate::sign_split, aiding), 10.0 / 13, 1e-12);
}

// ============================================================================
// Sign split over a net
// ============================================================================

namespace {

// Victim 1 V to 0 on 0 to 4 ps at every node, through 0.5 V at t_k = t_far = 2 ps.
// A neighbour that steps d1 over 0 to 1 ps and d2 over 1 to 2 ps has
// far_end S = -2 (d1 + d2) and, with w = 8/7 then 8/5, time_cost S = -(5 d1 + 7 d2) / 3.
const std::vector<double> net_time   = {0, 1 * pico, 2 * pico, 3 * pico, 4 * pico};
const std::vector<double> net_victim = {1.0, 0.75, 0.5, 0.25, 0.0};
const VictimEdge          net_edge{0, 2 * pico, 1.0, 0.0, 1.0};

// Nodes 0 to 2 of one neighbour, its waves held after 2 ps
std::vector<NodeWaves> net_nodes(const std::vector<std::vector<double>>& neighbour)
{
    std::vector<NodeWaves> nodes;
    for (const auto& wave : neighbour)
        nodes.push_back({net_time, net_victim, wave});
    return nodes;
}

// R_up = 0, 100, 400 ohm against 3, 2, 1 fF: weights 0, 200, 400 fF ohm
std::vector<double> net_weights()
{
    return elmore_weights({100, 300}, {3 * femto, 2 * femto, 1 * femto});
}

void expect_values(const std::vector<double>& actual, const std::vector<double>& expected)
{
    ASSERT_EQ(actual.size(), expected.size());
    for (size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(actual[k], expected[k], 1e-12) << "node " << k;
}

}  // namespace

TEST(SignSplit, NeighbourWithVictimTakesFarEnd)
{
    // Node 0 rises (d 0.5, 0.25), nodes 1 and 2 fall (d -0.25, -0.125 and 0, -0.25).
    // far_end gives -1.5, 0.75, 0.5 with the weighted mean (150 + 200) / 600 = 7/12,
    // though the plain mean is -1/12. time_cost gives -17/12, 17/24, 7/12.
    std::vector<std::vector<double>> neighbour = {
        {0.0, 0.5, 0.75, 0.75, 0.75},
        {1.0, 0.75, 0.625, 0.625, 0.625},
        {1.0, 1.0, 0.75, 0.75, 0.75},
    };
    std::vector<NodeWaves> nodes = net_nodes(neighbour);
    std::vector<double> weights = net_weights();

    std::vector<double> far = net_switch_factors(Candidate::far_end, nodes, net_edge, weights);
    expect_values(far, {-1.5, 0.75, 0.5});
    expect_values(net_switch_factors(Candidate::time_cost, nodes, net_edge, weights),
                  {-17.0 / 12, 17.0 / 24, 7.0 / 12});
    EXPECT_NEAR(summarise_switch(far, weights).mean, 7.0 / 12, 1e-12);

    EXPECT_EQ(net_switch_factors(Candidate::sign_split, nodes, net_edge, weights), far);
}

TEST(SignSplit, NeighbourAgainstVictimTakesTimeCost)
{
    // Node 0 falls (d -0.75, -0.25), nodes 1 and 2 rise (d 0.25, 0.5 and 0.125, 0).
    // far_end gives 2, -1.5, -0.25 with the weighted mean (-300 - 100) / 600 = -2/3,
    // though the plain mean is +1/12. time_cost gives 11/6, -19/12, -5/24.
    std::vector<std::vector<double>> neighbour = {
        {1.0, 0.25, 0.0, 0.0, 0.0},
        {0.0, 0.25, 0.75, 0.75, 0.75},
        {0.0, 0.125, 0.125, 0.125, 0.125},
    };
    std::vector<NodeWaves> nodes = net_nodes(neighbour);
    std::vector<double> weights = net_weights();

    std::vector<double> far = net_switch_factors(Candidate::far_end, nodes, net_edge, weights);
    std::vector<double> cost = net_switch_factors(Candidate::time_cost, nodes, net_edge, weights);
    expect_values(far, {2.0, -1.5, -0.25});
    expect_values(cost, {11.0 / 6, -19.0 / 12, -5.0 / 24});
    EXPECT_NEAR(summarise_switch(far, weights).mean, -2.0 / 3, 1e-12);

    EXPECT_EQ(net_switch_factors(Candidate::sign_split, nodes, net_edge, weights), cost);
}

TEST(SignSplit, ZeroWeightedMeanTakesFarEnd)
{
    // far_end gives -1, 0.5, -0.25, and 200 x 0.5 - 400 x 0.25 = 0 exactly.
    // time_cost gives -5/6, 5/12, -7/24.
    std::vector<std::vector<double>> neighbour = {
        {0.0, 0.5, 0.5, 0.5, 0.5},
        {1.0, 0.75, 0.75, 0.75, 0.75},
        {0.0, 0.0, 0.125, 0.125, 0.125},
    };
    std::vector<NodeWaves> nodes = net_nodes(neighbour);
    std::vector<double> weights = net_weights();

    std::vector<double> far = net_switch_factors(Candidate::far_end, nodes, net_edge, weights);
    expect_values(far, {-1.0, 0.5, -0.25});
    expect_values(net_switch_factors(Candidate::time_cost, nodes, net_edge, weights),
                  {-5.0 / 6, 5.0 / 12, -7.0 / 24});
    ASSERT_EQ(summarise_switch(far, weights).mean, 0.0);

    EXPECT_EQ(net_switch_factors(Candidate::sign_split, nodes, net_edge, weights), far);
}

TEST(SignSplit, SingleNodeAndMismatchedWeightsThrow)
{
    std::vector<double> neighbour = {0.0, 0.5, 0.5, 0.5, 0.5};
    NodeWaves node{net_time, net_victim, neighbour};
    EXPECT_TRUE(mentions(thrown_message([&] { switch_factor(Candidate::sign_split, node, net_edge); }),
                         "sign_split"));

    std::vector<NodeWaves> nodes = {node, node, node};
    for (Candidate candidate : {Candidate::sign_split, Candidate::far_end}) {
        SCOPED_TRACE(candidate_name(candidate));
        EXPECT_TRUE(mentions(thrown_message([&] { net_switch_factors(candidate, nodes, net_edge, {0, 1}); }),
                             "3 nodes against 2 weights"));
        EXPECT_FALSE(thrown_message([&] { net_switch_factors(candidate, nodes, net_edge, {0, 1, 2, 3}); }).empty());
        EXPECT_FALSE(thrown_message([&] { net_switch_factors(candidate, {}, net_edge, {}); }).empty());
    }
}
