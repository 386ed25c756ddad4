// ============================================================================
// test_bench.cpp   bus drives, skew rule on cases, run factors
// ============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "bus/bench.h"
#include "bus/study.h"
#include "thrown.h"

using namespace bm::bus;

namespace {

std::map<std::string, std::string> by_target(const std::vector<bm::spice::Alter>& alters)
{
    std::map<std::string, std::string> values;
    for (const auto& alter : alters)
        values[alter.target] = alter.value;
    return values;
}

}  // namespace

// ----------------------------------------------------------------------------
// Drives
// ----------------------------------------------------------------------------

// b0 held high, b1 a rising driver cell, b2 a falling fast source with its
// 50% point at 500 ps: ramp 495 ps to 505 ps behind 50 ohm, the cell open
TEST(BenchDrives, EveryBitIsSetOnEveryRun)
{
    std::vector<BitDrive> drives(3);
    drives[0].start_level = 1.5;
    drives[1] = {Source::driver, 1, 0.0, 0, 0};
    drives[2] = {Source::fast, -1, 1.5, 50, 500e-12};
    auto values = by_target(drive_alters(drives, 1.5));

    EXPECT_EQ(values.size(), 12u);
    EXPECT_EQ(values["@vin0[pwl]"], "[ 0 1.5 2e-11 1.5 ]");
    EXPECT_EQ(values["rjoin0"], "1m");
    EXPECT_EQ(values["rth0"], "1000000000");
    EXPECT_EQ(values["@vin1[pwl]"], "[ 0 0 2e-11 0 1.866666667e-10 1.5 ]");
    EXPECT_EQ(values["@vth1[pwl]"], "[ 0 0 2e-11 0 ]");
    EXPECT_EQ(values["@vth2[pwl]"], "[ 0 1.5 4.95e-10 1.5 5.05e-10 0 ]");
    EXPECT_EQ(values["rjoin2"], "1000000000");
    EXPECT_EQ(values["rth2"], "50");
    EXPECT_EQ(values["@vin2[pwl]"], "[ 0 1.5 2e-11 1.5 ]");
}

TEST(BenchDrives, InconsistentDrivesThrow)
{
    std::vector<BitDrive> drives(1);
    drives[0] = {Source::held, 1, 0.0, 0, 0};
    EXPECT_THROW(drive_alters(drives, 1.5), std::runtime_error);
    drives[0] = {Source::driver, 1, 1.5, 0, 0};
    EXPECT_TRUE(mentions(thrown_message([&] { drive_alters(drives, 1.5); }), "rail"));
    drives[0] = {Source::slow, -1, 1.5, 0, 500e-12};
    EXPECT_THROW(drive_alters(drives, 1.5), std::runtime_error);
    drives[0] = {Source::fast, -1, 1.5, 50, 0};
    EXPECT_THROW(drive_alters(drives, 1.5), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Skew rule on cases
// ----------------------------------------------------------------------------

namespace {

// Victim b1 rising with a quiet slew of 100 ps; b0 a rising fast source and
// b2 a falling slow source
std::vector<BitDrive> skewed_drives()
{
    std::vector<BitDrive> drives(3);
    drives[0] = {Source::fast, 1, 0.0, 50, 500e-12};
    drives[1] = {Source::driver, 1, 0.0, 0, 0};
    drives[2] = {Source::slow, -1, 1.5, 3000, 500e-12};
    return drives;
}

std::vector<SkewRun> checks(double fast_slew, double slow_slew)
{
    std::vector<SkewRun> skew;
    skew.emplace_back(Source::fast, 0, true, -1, true, 50);
    skew.back().slew = fast_slew;
    skew.back().ok = true;
    skew.emplace_back(Source::fast, 0, false, -1, true, 50);
    skew.back().slew = 1e-9;
    skew.back().ok = true;
    skew.emplace_back(Source::slow, 2, false, 1, true, 3000);
    skew.back().slew = slow_slew;
    skew.back().ok = true;
    skew.emplace_back(Source::slow, 2, false, 1, false, 3000);
    skew.back().slew = 1e-12;
    skew.back().ok = true;
    return skew;
}

}  // namespace

// The falling fast run and the falling-victim slow run are far off their
// limits, so a lookup of the wrong edge or victim edge fails these cases
TEST(BenchSkew, CaseFailsJustPastEachLimit)
{
    auto drives = skewed_drives();
    EXPECT_NO_THROW(check_case_skew(1, true, drives, checks(79e-12, 151e-12), 100e-12));
    std::string fast = thrown_message([&] { check_case_skew(1, true, drives, checks(81e-12, 151e-12), 100e-12); });
    EXPECT_TRUE(mentions(fast, "fast source on b0")) << fast;
    std::string slow = thrown_message([&] { check_case_skew(1, true, drives, checks(79e-12, 149e-12), 100e-12); });
    EXPECT_TRUE(mentions(slow, "slow source on b2")) << slow;
}

TEST(BenchSkew, MissingOrFailedCheckFailsTheCase)
{
    auto drives = skewed_drives();
    auto skew = checks(79e-12, 151e-12);
    skew[0].ok = false;
    skew[0].error = "b0 far end ends at 0.7 V, not settled";
    EXPECT_TRUE(mentions(thrown_message([&] { check_case_skew(1, true, drives, skew, 100e-12); }), "not settled"));
    skew = checks(79e-12, 151e-12);
    skew.erase(skew.begin() + 2);
    EXPECT_TRUE(mentions(thrown_message([&] { check_case_skew(1, true, drives, skew, 100e-12); }), "no skew check"));
}

// Driver-cell and held neighbours need no check
TEST(BenchSkew, CellNeighboursAreNotChecked)
{
    std::vector<BitDrive> drives(3);
    drives[0] = {Source::driver, -1, 1.5, 0, 0};
    drives[1] = {Source::driver, 1, 0.0, 0, 0};
    EXPECT_NO_THROW(check_case_skew(1, true, drives, {}, 100e-12));
}

// ----------------------------------------------------------------------------
// Factors of a run
// ----------------------------------------------------------------------------

// Three nets of two segments. The victim b1 rises 0 to 1 V from 0 to 1 ns
// at every node, b0 rises 0 to 1 V from 0 to 2 ns, b2 falls 1 to 0 V from 0
// to 0.5 ns; t0 is the driver input's 50% point, 103.3 ps. Plain window to
// the 0.5 V crossing at 500 ps: victim +0.3967 V, b0 +0.1983 V (S = +0.5),
// b2 -0.7933 V (S = -2). c_loop = 2 fF + (1 - 0.5) 10 fF + (1 + 2) 10 fF.
TEST(BenchFactors, PlainFactorsAndLoopByHand)
{
    ChainNetwork network;
    network.segments = 2;
    for (const char* name : {"b0", "b1", "b2"})
        network.nets.push_back({name, {100, 100}, {2e-15, 2e-15, 2e-15}});
    network.couplings.push_back({"b0", "b1", {10e-15, 10e-15, 10e-15}});
    network.couplings.push_back({"b1", "b2", {10e-15, 10e-15, 10e-15}});

    bm::spice::Waveforms waves;
    for (int i = 0; i <= 3000; ++i)
        waves.time.push_back(i * 1e-12);
    for (int k = 0; k <= 2; ++k)
        for (const char* net : {"b0", "b1", "b2"}) {
            auto& column = waves.nodes[std::string(net) + "_" + std::to_string(k)];
            for (double t : waves.time) {
                double ramp = std::string(net) == "b0" ? t / 2e-9 : std::string(net) == "b1" ? t / 1e-9 : 1 - t / 0.5e-9;
                column.push_back(std::min(1.0, std::max(0.0, ramp)));
            }
        }

    auto factors = measured_factors(Candidate::plain, network, waves, 1, true, 1.0);
    ASSERT_EQ(factors.size(), 2u);
    for (int k = 0; k <= 2; ++k) {
        EXPECT_NEAR(factors[0].s[k], 0.5, 1e-6) << k;
        EXPECT_NEAR(factors[1].s[k], -2.0, 1e-6) << k;
    }
    LoopCapacitance loop = victim_loop(network, 1, factors);
    for (int k = 0; k <= 2; ++k)
        EXPECT_NEAR(loop.value[k], 37e-15, 1e-20) << k;
    EXPECT_FALSE(loop.clamped);
    EXPECT_EQ(victim_nodes(network, 1).size(), 9u);
    waves.nodes.erase("b2_1");
    EXPECT_THROW(measured_factors(Candidate::plain, network, waves, 1, true, 1.0), std::runtime_error);
}

// Error over the bound's scale: 5% of 1 ns, or 2 ps on short delays
TEST(BenchFactors, ErrorRatioScale)
{
    EXPECT_NEAR(error_ratio(1.05e-9, 1e-9), 1.0, 1e-9);
    EXPECT_NEAR(error_ratio(0.94e-9, 1e-9), 1.2, 1e-9);
    EXPECT_NEAR(error_ratio(21e-12, 20e-12), 0.5, 1e-9);
    EXPECT_THROW(error_ratio(1e-9, 0), std::runtime_error);
    EXPECT_THROW(error_ratio(NAN, 1e-9), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Measured stop
// ----------------------------------------------------------------------------

namespace {

ChainNetwork three_chains()
{
    ChainNetwork network;
    network.segments = 2;
    for (const char* name : {"b0", "b1", "b2"})
        network.nets.push_back({name, {100, 100}, {2e-15, 2e-15, 2e-15}});
    return network;
}

bool holds(const std::vector<std::string>& breakpoint, const std::string& condition)
{
    return std::find(breakpoint.begin(), breakpoint.end(), condition) != breakpoint.end();
}

}  // namespace

// A rising victim b1 on its driver beside a fast source falling on b0 with
// its ramp ending at 305 ps, b2 held: both ends of both switching wires within
// 0.0075 V of their rails, the source's ramp over, and the victim's load output
// at either rail, each rail its own breakpoint
TEST(BenchStop, SwitchingVictimByHand)
{
    BenchSetup setup;
    setup.vdd = 1.5;
    std::vector<BitDrive> drives(3);
    drives[0] = {Source::fast, -1, 1.5, 50, 300e-12};
    drives[1] = {Source::driver, 1, 0.0, 0, 0};
    auto stops = run_stops(setup, three_chains(), RunPlan{drives, 1, {}});
    ASSERT_EQ(stops.size(), 2u);
    for (const auto& breakpoint : stops) {
        for (const char* condition : {"v(b0_0) > -0.0075", "v(b0_0) < 0.0075", "v(b0_2) > -0.0075",
                                      "v(b0_2) < 0.0075", "v(b1_0) > 1.4925", "v(b1_0) < 1.5075",
                                      "v(b1_2) > 1.4925", "v(b1_2) < 1.5075", "time > 3.05e-10"})
            EXPECT_TRUE(holds(breakpoint, condition)) << condition;
        EXPECT_FALSE(holds(breakpoint, "v(b2_2) > -0.0075"));
    }
    EXPECT_TRUE(holds(stops[0], "v(y1) > 1.4925"));
    EXPECT_TRUE(holds(stops[0], "v(y1) < 1.5075"));
    EXPECT_TRUE(holds(stops[1], "v(y1) > -0.0075"));
    EXPECT_TRUE(holds(stops[1], "v(y1) < 0.0075"));
    EXPECT_EQ(stops[0].size(), 11u);
}

// A held victim at 1.5 V between two rising fast sources must be back within
// its band, and the driver ramp ends at 186.7 ps when a cell switches
TEST(BenchStop, HeldVictimAndDriverRampByHand)
{
    BenchSetup setup;
    setup.vdd = 1.5;
    std::vector<BitDrive> glitch(3);
    glitch[0] = {Source::fast, 1, 0.0, 50, 100e-12};
    glitch[1] = {Source::held, 0, 1.5, 0, 0};
    glitch[2] = {Source::driver, 1, 0.0, 0, 0};
    auto stops = run_stops(setup, three_chains(), RunPlan{glitch, 1, {}});
    ASSERT_EQ(stops.size(), 1u);
    EXPECT_TRUE(holds(stops[0], "v(b1_2) > 1.4925"));
    EXPECT_TRUE(holds(stops[0], "v(b1_2) < 1.5075"));
    EXPECT_TRUE(holds(stops[0], "time > 1.866666667e-10"));
    EXPECT_FALSE(holds(stops[0], "v(y1) > 1.4925"));

    std::vector<BitDrive> quiet(3);
    quiet[1] = {Source::held, 0, 0.0, 0, 0};
    EXPECT_THROW(run_stops(setup, three_chains(), RunPlan{quiet, 1, {}}), std::runtime_error);
}
