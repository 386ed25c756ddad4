// ============================================================================
// test_study.cpp   slews along the wire and the uniform sweep
// ============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "bus/study.h"
#include "spice/waveform.h"
#include "sampled.h"
#include "thrown.h"

using namespace bm::bus;
using bm::spice::last_crossing;
using bm::spice::Waveforms;

namespace {

constexpr double pico         = 1e-12;
constexpr double femto        = 1e-15;
constexpr double vdd          = 1.8;
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();
constexpr double infinite     = std::numeric_limits<double>::infinity();

}  // namespace

// ============================================================================
// Last crossing
// ============================================================================

TEST(LastCrossing, LastOfSeveral)
{
    // 1 V is crossed at 0.5, 1.5, 2.5 and 3.5, and 0.25 V last at 4.5 on the way back up
    std::vector<double> time = {0, 1, 2, 3, 4, 5};
    std::vector<double> values = {0.0, 2.0, 0.0, 2.0, 0.0, 0.5};
    EXPECT_DOUBLE_EQ(last_crossing(time, values, 1.0), 3.5);
    EXPECT_DOUBLE_EQ(last_crossing(time, values, 0.25), 4.5);
    EXPECT_DOUBLE_EQ(bm::spice::first_crossing(time, values, 1.0, 0), 0.5);
}

TEST(LastCrossing, EitherSide)
{
    // 0.5 V at a quarter of the way either way
    std::vector<double> time = {0, 1};
    EXPECT_DOUBLE_EQ(last_crossing(time, {0.0, 2.0}, 0.5), 0.25);
    EXPECT_DOUBLE_EQ(last_crossing(time, {2.0, 0.0}, 0.5), 0.75);
}

TEST(LastCrossing, ExactlyOnSample)
{
    std::vector<double> time = {0, 1, 2, 3};

    // Through the sample from below and from above
    EXPECT_EQ(last_crossing(time, {0.0, 0.5, 1.0, 1.5}, 0.5), 1.0);
    EXPECT_EQ(last_crossing(time, {1.5, 1.0, 0.5, 0.0}, 1.0), 1.0);

    // Touched and left again the same way
    EXPECT_EQ(last_crossing(time, {0.0, 1.0, 0.0, 0.0}, 1.0), 1.0);

    // First and last sample
    EXPECT_EQ(last_crossing(time, {1.0, 1.5, 2.0, 2.5}, 1.0), 0.0);
    EXPECT_EQ(last_crossing(time, {0.0, 0.5, 1.5, 1.0}, 1.0), 3.0);
}

TEST(LastCrossing, BadInputsThrow)
{
    std::vector<double> time = {0, 1, 2};
    std::vector<double> values = {0.0, 0.5, 0.9};
    EXPECT_TRUE(mentions(thrown_message([&] { last_crossing(time, values, 1.0); }), "never"));
    EXPECT_TRUE(mentions(thrown_message([&] { last_crossing(time, values, -0.1); }), "never"));

    EXPECT_FALSE(thrown_message([&] { last_crossing(time, {0.0, 1.0}, 0.5); }).empty());
    EXPECT_FALSE(thrown_message([&] { last_crossing({}, {}, 0.5); }).empty());

    EXPECT_FALSE(thrown_message([&] { last_crossing(time, values, not_a_number); }).empty());
    EXPECT_FALSE(thrown_message([&] { last_crossing(time, values, infinite); }).empty());

    // Non-finite samples
    EXPECT_TRUE(mentions(thrown_message([&] { last_crossing(time, {0.0, infinite, 0.0}, 1.0); }), "not finite"));
    EXPECT_TRUE(mentions(thrown_message([&] { last_crossing(time, {infinite, 0.5, 0.9}, infinite); }),
                         "not finite"));
    EXPECT_TRUE(mentions(thrown_message([&] { last_crossing({0, not_a_number, 2}, values, 0.7); }), "not finite"));
}

// ============================================================================
// Node slew
// ============================================================================

TEST(NodeSlew, LinearRamps)
{
    // Rising over 100 ps from 50 ps: 70 ps to 130 ps, 60 ps.
    // Falling over 200 ps from 50 ps: 80% at 90 ps, 20% at 210 ps, 120 ps.
    std::vector<double> time = grid(400 * pico, 1 * pico);
    EXPECT_NEAR(node_slew(time, ramp(time, 50 * pico, 100 * pico, 0, vdd), vdd), 60 * pico, 1e-9 * pico);
    EXPECT_NEAR(node_slew(time, ramp(time, 50 * pico, 200 * pico, vdd, 0), vdd), 120 * pico, 1e-9 * pico);
}

TEST(NodeSlew, OvershootTakesLastCrossings)
{
    // vdd 1, up to 1.25 V at 200 ps: 20% at 116 ps, 80% at 164 ps.
    // Settling at 0.9 V keeps it above 80%, so 48 ps. Ringing down to 0.75 V
    // crosses 80% again at 290 ps and last at 320 ps, so 204 ps.
    std::vector<double> time = {0, 100 * pico, 200 * pico, 300 * pico, 400 * pico};
    EXPECT_NEAR(node_slew(time, {0.0, 0.0, 1.25, 0.9, 1.0}, 1.0), 48 * pico, 1e-9 * pico);
    EXPECT_NEAR(node_slew(time, {0.0, 0.0, 1.25, 0.75, 1.0}, 1.0), 204 * pico, 1e-9 * pico);
}

TEST(NodeSlew, BadInputsThrow)
{
    std::vector<double> time = grid(400 * pico, 1 * pico);
    std::vector<double> stalled = ramp(time, 50 * pico, 100 * pico, 0, 0.7 * vdd);
    EXPECT_TRUE(mentions(thrown_message([&] { node_slew(time, stalled, vdd); }), "never"));

    std::vector<double> rising = ramp(time, 50 * pico, 100 * pico, 0, vdd);
    EXPECT_FALSE(thrown_message([&] { node_slew(time, rising, 0); }).empty());
    EXPECT_FALSE(thrown_message([&] { node_slew(time, rising, -vdd); }).empty());
    EXPECT_FALSE(thrown_message([&] { node_slew(time, rising, not_a_number); }).empty());
}

// ============================================================================
// Skew along the wire
// ============================================================================

namespace {

// Victim b1 of 100 and 300 ohm. Its neighbours carry other resistances, so a
// weight taken from the wrong net shows.
ChainNetwork skew_network()
{
    ChainNetwork network;
    network.segments = 2;
    network.nets.push_back({"b0", {300, 100}, {2 * femto, 2 * femto, 2 * femto}});
    network.nets.push_back({"b1", {100, 300}, {2 * femto, 2 * femto, 2 * femto}});
    network.nets.push_back({"b2", {200, 200}, {2 * femto, 2 * femto, 2 * femto}});
    network.couplings.push_back({"b0", "b1", {5 * femto, 2 * femto, 3 * femto}});
    network.couplings.push_back({"b1", "b2", {1 * femto, 4 * femto, 1 * femto}});
    return network;
}

// Full-swing ramp duration of each net at nodes 0, 1, 2
Waveforms skew_waves()
{
    struct Column {
        const char*         net;
        bool                rise;
        std::vector<double> duration;
    };
    const std::vector<Column> columns = {
        {"b0", true, {400 * pico, 50 * pico, 50 * pico}},
        {"b1", true, {100 * pico, 100 * pico, 200 * pico}},
        {"b2", false, {25 * pico, 200 * pico, 200 * pico}},
    };

    Waveforms waves;
    waves.time = grid(600 * pico, 1 * pico);
    for (const auto& column : columns)
        for (int k = 0; k <= 2; ++k)
            waves.nodes[std::string(column.net) + "_" + std::to_string(k)] =
                ramp(waves.time, 50 * pico, column.duration[k], column.rise ? 0 : vdd, column.rise ? vdd : 0);
    return waves;
}

}  // namespace

TEST(AlongWireSkew, WeightedMeanByHand)
{
    // Weights R_up(k) c_c(k) with R_up = 0, 100, 400 ohm
    //   b0   weights 0, 200, 1200 fF ohm   ratios 4, 0.5, 0.25   (100 + 300) / 1400 = 2/7
    //   b2   weights 0, 400, 400 fF ohm    ratios 0.25, 2, 1     (800 + 400) / 800  = 1.5
    ChainNetwork network = skew_network();
    Waveforms waves = skew_waves();
    EXPECT_NEAR(along_wire_skew(network, waves, 1, 0, vdd), 2.0 / 7, 1e-9);
    EXPECT_NEAR(along_wire_skew(network, waves, 1, 2, vdd), 1.5, 1e-9);
}

TEST(AlongWireSkew, MissingNodeOrCouplingThrows)
{
    ChainNetwork network = skew_network();
    for (const char* node : {"b0_2", "b1_1"}) {
        SCOPED_TRACE(node);
        Waveforms waves = skew_waves();
        waves.nodes.erase(node);
        EXPECT_TRUE(mentions(thrown_message([&] { along_wire_skew(network, waves, 1, 0, vdd); }), node));
    }

    // b0 and b2 are not coupled, so every weight is zero
    EXPECT_FALSE(thrown_message([&] { along_wire_skew(network, skew_waves(), 0, 2, vdd); }).empty());
}

// ============================================================================
// Uniform switch factor
// ============================================================================

namespace {

// Victim b1 couples to b0 and b2, 14, 15 and 14 fF in all. The b2 to b3
// coupling must not count.
ChainNetwork uniform_network()
{
    ChainNetwork network;
    network.segments = 2;
    for (const char* name : {"b0", "b2", "b3"})
        network.nets.push_back({name, {100, 100}, {1 * femto, 1 * femto, 1 * femto}});
    network.nets.push_back({"b1", {100, 100}, {2 * femto, 3.5 * femto, 4 * femto}});
    network.couplings.push_back({"b0", "b1", {10 * femto, 6 * femto, 2 * femto}});
    network.couplings.push_back({"b2", "b1", {4 * femto, 9 * femto, 12 * femto}});
    network.couplings.push_back({"b2", "b3", {50 * femto, 50 * femto, 50 * femto}});
    return network;
}

void expect_loop(const std::vector<double>& actual, const std::vector<double>& expected)
{
    ASSERT_EQ(actual.size(), expected.size());
    for (size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(actual[k], expected[k], 1e-9 * femto) << "node " << k;
}

}  // namespace

TEST(UniformLoop, GroundPlusSharedFactorByHand)
{
    // c_g 2, 3.5, 4 fF plus (1 - S) times 14, 15, 14 fF
    ChainNetwork network = uniform_network();
    struct Case {
        double              s;
        std::vector<double> value;   // fF
    };
    for (const Case& entry : {Case{0.5, {9, 11, 11}}, Case{-1, {30, 33.5, 32}}, Case{1, {2, 3.5, 4}},
                              Case{0, {16, 18.5, 18}}}) {
        SCOPED_TRACE(entry.s);
        LoopCapacitance loop = uniform_loop(network, 1, entry.s);
        std::vector<double> expected;
        for (double value : entry.value)
            expected.push_back(value * femto);
        expect_loop(loop.value, expected);
        expect_loop(loop.unclamped, expected);
        EXPECT_FALSE(loop.clamped);
    }
}

TEST(UniformLoop, LargeFactorClampsAtZero)
{
    // S = 1.2 gives 2 - 2.8, 3.5 - 3, 4 - 2.8 = -0.8, 0.5, 1.2 fF
    LoopCapacitance loop = uniform_loop(uniform_network(), 1, 1.2);
    EXPECT_TRUE(loop.clamped);
    expect_loop(loop.unclamped, {-0.8 * femto, 0.5 * femto, 1.2 * femto});
    EXPECT_EQ(loop.value[0], 0.0);
    expect_loop(loop.value, {0, 0.5 * femto, 1.2 * femto});
}

// ----------------------------------------------------------------------------
// Uniform match
// ----------------------------------------------------------------------------

namespace {

// Unequal steps in S, stage delay falling as S rises
const std::vector<double> sweep_s     = {-1, -0.5, 0, 0.75, 1.0};
const std::vector<double> sweep_stage = {200 * pico, 160 * pico, 130 * pico, 100 * pico, 90 * pico};
const std::vector<double> sweep_path  = {300 * pico, 250 * pico, 215 * pico, 180 * pico, 168 * pico};

void expect_match(double target, double s, double path)
{
    SCOPED_TRACE(target);
    UniformMatch match = uniform_match(sweep_s, sweep_stage, sweep_path, target);
    EXPECT_TRUE(match.found);
    EXPECT_NEAR(match.s, s, 1e-12);
    EXPECT_EQ(match.stage, target);
    EXPECT_NEAR(match.path, path, 1e-9 * pico);
}

}  // namespace

TEST(UniformMatch, InterpolatesInsideSweep)
{
    // 150 ps: a third of 160 to 130, S = -0.5 + 0.5 / 3 = -1/3, path 250 - 35/3 ps.
    // 120 ps: a third of 130 to 100, S = 0.25, path 215 - 35/3 ps.
    expect_match(150 * pico, -1.0 / 3, 715.0 / 3 * pico);
    expect_match(120 * pico, 0.25, 610.0 / 3 * pico);
}

TEST(UniformMatch, LastInterval)
{
    // 94 ps: 0.6 of 100 to 90, S = 0.75 + 0.6 x 0.25 = 0.9, path 180 - 7.2 ps
    expect_match(94 * pico, 0.9, 172.8 * pico);
}

TEST(UniformMatch, OnSweepPoints)
{
    expect_match(130 * pico, 0, 215 * pico);
    expect_match(200 * pico, -1, 300 * pico);
    expect_match(90 * pico, 1, 168 * pico);
}

TEST(UniformMatch, OutsideSweepNotFound)
{
    EXPECT_FALSE(uniform_match(sweep_s, sweep_stage, sweep_path, 201 * pico).found);
    EXPECT_FALSE(uniform_match(sweep_s, sweep_stage, sweep_path, 89 * pico).found);
}

TEST(UniformMatch, FirstBracketInSOrder)
{
    // 160 ps lies in 200 to 150 and again in 150 to 170; the first gives
    // 0.8 of the way, S = 0.2, path 300 - 48 ps
    UniformMatch match = uniform_match({0, 0.25, 0.5, 1}, {200 * pico, 150 * pico, 170 * pico, 120 * pico},
                                       {300 * pico, 240 * pico, 260 * pico, 200 * pico}, 160 * pico);
    EXPECT_TRUE(match.found);
    EXPECT_NEAR(match.s, 0.2, 1e-12);
    EXPECT_NEAR(match.path, 252 * pico, 1e-9 * pico);
}

TEST(UniformMatch, FlatClampedTail)
{
    // The last two S clamp every node to 0, so their delays are equal. The
    // flat value is matched at its lowest S, and below it nothing is found.
    std::vector<double> s = {0, 0.5, 1.0, 1.5};
    std::vector<double> stage = {150 * pico, 120 * pico, 100 * pico, 100 * pico};
    std::vector<double> path = {250 * pico, 215 * pico, 190 * pico, 190 * pico};

    UniformMatch flat = uniform_match(s, stage, path, 100 * pico);
    EXPECT_TRUE(flat.found);
    EXPECT_EQ(flat.s, 1.0);
    EXPECT_NEAR(flat.path, 190 * pico, 1e-9 * pico);

    // Only the flat pair holds 100 ps
    UniformMatch tail = uniform_match({1.0, 1.5}, {100 * pico, 100 * pico}, {190 * pico, 190 * pico}, 100 * pico);
    EXPECT_TRUE(tail.found);
    EXPECT_EQ(tail.s, 1.0);
    EXPECT_EQ(tail.path, 190 * pico);

    // 110 ps: halfway from 120 to 100, S = 0.75, path 202.5 ps
    UniformMatch inside = uniform_match(s, stage, path, 110 * pico);
    EXPECT_NEAR(inside.s, 0.75, 1e-12);
    EXPECT_NEAR(inside.path, 202.5 * pico, 1e-9 * pico);

    EXPECT_FALSE(uniform_match(s, stage, path, 99 * pico).found);
}

TEST(UniformMatch, BadSweepThrows)
{
    // S not rising
    EXPECT_TRUE(mentions(thrown_message([&] { uniform_match({0, 0.5, 0.5}, {3, 2, 1}, {6, 5, 4}, 2.5); }),
                         "does not rise"));
    EXPECT_FALSE(thrown_message([&] { uniform_match({0, 1, 0.5}, {3, 2, 1}, {6, 5, 4}, 2.5); }).empty());

    // Sizes
    EXPECT_FALSE(thrown_message([&] { uniform_match({0, 0.5, 1}, {3, 2}, {6, 5, 4}, 2.5); }).empty());
    EXPECT_FALSE(thrown_message([&] { uniform_match({0, 0.5, 1}, {3, 2, 1}, {6, 5, 4, 3}, 2.5); }).empty());
    EXPECT_FALSE(thrown_message([&] { uniform_match({0}, {3}, {6}, 3); }).empty());

    // Non-finite values
    EXPECT_FALSE(thrown_message([&] { uniform_match({0, 0.5, 1}, {3, 2, 1}, {6, 5, 4}, not_a_number); }).empty());
    EXPECT_FALSE(thrown_message([&] { uniform_match({0, 0.5, infinite}, {3, 2, 1}, {6, 5, 4}, 2.5); }).empty());
    EXPECT_FALSE(thrown_message([&] { uniform_match({0, 0.5, 1}, {3, not_a_number, 1}, {6, 5, 4}, 2.5); }).empty());
    EXPECT_FALSE(thrown_message([&] { uniform_match({0, 0.5, 1}, {3, 2, 1}, {6, 5, infinite}, 2.5); }).empty());
}
