// ============================================================================
// test_bus.cpp   bus options, stop time and coupled runs
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "bus/bench.h"
#include "bus/bus.h"
#include "bus/chain.h"
#include "bus/study.h"
#include "char/characterise.h"
#include "hand_deck.h"
#include "kit/kit_library.h"
#include "scratch.h"
#include "spice/session.h"
#include "thrown.h"

using namespace bm::bus;

TEST(BusOptions, LengthInMicrons)
{
    EXPECT_DOUBLE_EQ(parse_length_um("1500um"), 1500);
    EXPECT_DOUBLE_EQ(parse_length_um("700"), 700);
    for (const char* bad : {"", "um", "15x0um", "-100um", "0um", "1500mm", "nan"})
        EXPECT_THROW(parse_length_um(bad), std::runtime_error) << bad;
}

// Worked by hand: 1 kohm driver and 1339 ohm wire, 7 fF to ground, 170 fF to
// each of two neighbours counted twice (687 fF on the wire), 2 fF load:
// 1e3 x 689 fF + 1339 x (343.5 + 2) fF = 689.0 + 462.6 ps, times 20 after the ramp
TEST(BusStop, ElmoreByHand)
{
    double stop = elmore_stop(0.2e-9, 1e3, 1339, 7e-15, 340e-15, 2e-15);
    EXPECT_NEAR(stop, 0.2e-9 + 20 * (689e-12 + 1339 * 345.5e-15), 1e-15);
    EXPECT_THROW(elmore_stop(0.2e-9, 0, 0, 0, 0, 0), std::runtime_error);
}

namespace {

Extraction three_nets(double scale)
{
    Extraction extraction;
    for (const char* name : {"b0", "b1", "b2"})
        extraction.nets.push_back({name, 893, 5e-15 * scale});
    extraction.couplings = {{"b0", "b1", 110e-15 * scale}, {"b1", "b2", 110e-15 * scale}};
    return extraction;
}

}  // namespace

// A network with every capacitance 1000 times larger still completes, with
// a delay, because the stop time comes from the network itself
TEST(BusStop, ThousandTimesTheCapacitanceStillGivesADelay)
{
    bm::spice::PoolSettings pool;
    pool.workers = 1;
    pool.quiet = true;
    pool.cache_folder = "";
    pool.run_root = fresh_folder("bus_stop").string();
    double base = out_of_phase_far_delay(three_nets(1), 3, 8, "tt_1v50_085C", pool);
    double large = out_of_phase_far_delay(three_nets(1000), 3, 8, "tt_1v50_085C", pool);
    std::printf("far-end delay %.2f ps, and %.1f ns with 1000 times the capacitance\n", base / 1e-12, large / 1e-9);
    EXPECT_GT(base, 0);
    EXPECT_GT(large, 100 * base);
}

// ----------------------------------------------------------------------------
// Second simulation of the bench
// ----------------------------------------------------------------------------

namespace {

// The bench of the hand-built decks: buf_8 into nand3_1 at tt_1v50_085C
BenchSetup hand_setup(const bm::kit::Kit& kit, int bits)
{
    BenchSetup setup;
    setup.name = "hand";
    setup.layer = "met2";
    setup.bits = bits;
    setup.driver = "sky130_fd_sc_hd__buf_8";
    setup.load = "sky130_fd_sc_hd__nand3_1";
    setup.model_library = kit.model_library;
    setup.cell_netlist = kit.spice_netlist;
    setup.process = "tt";
    setup.temp = 85;
    setup.vdd = 1.5;
    setup.driver_ohm = 1e3;
    return setup;
}

bm::spice::PoolSettings hand_pool(const bm::kit::Kit& kit, const std::string& name)
{
    bm::spice::PoolSettings pool;
    pool.workers = 1;
    pool.quiet = true;
    pool.cache_folder = "";
    pool.run_root = fresh_folder(name).string();
    pool.spiceinit = bm::spice::spiceinit_text(kit.model_library);
    return pool;
}

}  // namespace

// A skewed delay case (b0 a fast source against the victim, b2 a 3 kohm
// source with it) and a glitch_fast case on three nets of two segments, run
// by the bench and by tests/cases/spice/bus_skewed.sp; the bench also hangs
// an open driver and source on every bit through 1 Gohm
TEST(BusBench, SkewedAndGlitchCasesAgainstAHandBuiltDeck)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root);
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root);
    BenchSetup setup = hand_setup(kit, 3);
    Extraction extraction;
    for (const char* name : {"b0", "b1", "b2"})
        extraction.nets.push_back({name, 800, 40e-15});
    extraction.couplings = {{"b0", "b1", 120e-15}, {"b1", "b2", 120e-15}};
    ChainNetwork network = build_chains(extraction, 2);

    std::vector<BitDrive> skewed(3), glitch(3);
    skewed[0] = {Source::fast, -1, 1.5, 50, 300e-12};
    skewed[1] = {Source::driver, 1, 0.0, 0, 0};
    skewed[2] = {Source::slow, 1, 0.0, 3000, 300e-12};
    glitch[0] = {Source::fast, 1, 0.0, 50, 300e-12};
    glitch[2] = {Source::fast, 1, 0.0, 50, 300e-12};
    RunOutcome delay, peak;
    bm::spice::PoolSettings pool = hand_pool(kit, "bus_hand");
    bm::spice::Job job{"hand", render_coupled_deck(setup, network), [&](bm::spice::JobContext& context) {
                           delay = run_plan(setup, network, RunPlan{skewed, 1, {}}, context);
                           peak = run_plan(setup, network, RunPlan{glitch, 1, {}}, context);
                       }};
    auto outcome = bm::spice::run_jobs({job}, pool);
    ASSERT_TRUE(outcome.front().ok) << outcome.front().error;

    std::string skewed_log = run_hand_deck(kit, "tests/cases/spice/bus_skewed.sp",
                                           {{"@VIN1@", "0 0 20p 0 186.6667p 1.5"},
                                            {"@V0@", "0 1.5 295p 1.5 305p 0"},
                                            {"@R0@", "50"},
                                            {"@V2@", "0 0 295p 0 305p 1.5"},
                                            {"@R2@", "3000"}});
    std::string glitch_log = run_hand_deck(kit, "tests/cases/spice/bus_skewed.sp",
                                           {{"@VIN1@", "0 0 1n 0"},
                                            {"@V0@", "0 0 295p 0 305p 1.5"},
                                            {"@R0@", "50"},
                                            {"@V2@", "0 0 295p 0 305p 1.5"},
                                            {"@R2@", "50"}});
    double hand_path = log_value(skewed_log, "t_out") - input_mid();
    double hand_stage = log_value(skewed_log, "t_far") - input_mid();
    double hand_peak = log_value(glitch_log, "v_max");
    std::printf("bench: stage %.2f ps, path %.2f ps, peak %.1f mV; hand-built: %.2f ps, %.2f ps, %.1f mV\n",
                delay.stage_delay / 1e-12, delay.path_delay / 1e-12, peak.peak / 1e-3, hand_stage / 1e-12,
                hand_path / 1e-12, hand_peak / 1e-3);
    EXPECT_NEAR(delay.stage_delay / hand_stage, 1, 0.005);
    EXPECT_NEAR(delay.path_delay / hand_path, 1, 0.005);

    // Near-end slews of the driver and of the fast source, which the skew rule judges
    double hand_victim_near = std::fabs(log_value(skewed_log, "n1_hi") - log_value(skewed_log, "n1_lo"));
    double hand_source_near = std::fabs(log_value(skewed_log, "n0_hi") - log_value(skewed_log, "n0_lo"));
    std::printf("near-end slews: b1 %.2f ps, b0 %.2f ps; hand-built: %.2f ps, %.2f ps; far end b1 %.2f ps\n",
                delay.near_slews.at(1) / 1e-12, delay.near_slews.at(0) / 1e-12, hand_victim_near / 1e-12,
                hand_source_near / 1e-12, delay.slews.at(1) / 1e-12);
    EXPECT_NEAR(delay.near_slews.at(1) / hand_victim_near, 1, 0.01);
    // The source's 7 ps edge is shorter than the bench's 7.4 ps maximum step
    // (a 14.8 ns Elmore stop over 2000), against the hand deck's 0.5 ps, so
    // it is held to 0.5 ps
    EXPECT_NEAR(delay.near_slews.at(0), hand_source_near, 0.5e-12);
    EXPECT_NEAR(peak.peak, hand_peak, 0.005);
    EXPECT_GT(peak.peak, 0.1);
}

// Three copies with unequal loop capacitance, falling; copy 1 against
// tests/cases/spice/bus_playback.sp, so a copy that takes another's values
// or edge shows
TEST(BusBench, PlaybackCopyAgainstAHandBuiltDeck)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root);
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root);
    BenchSetup setup = hand_setup(kit, 1);
    std::vector<std::vector<double>> loops = {
        {20e-15, 40e-15, 20e-15}, {60e-15, 150e-15, 90e-15}, {0, 10e-15, 5e-15}};

    PlaybackResult playback;
    bm::spice::PoolSettings pool = hand_pool(kit, "bus_playback");
    bm::spice::Job job{"hand", render_playback_deck(setup, 3, 2), [&](bm::spice::JobContext& context) {
                           playback = run_playback(setup, 2, {400, 400}, loops, false, 2e-12, context);
                       }};
    auto outcome = bm::spice::run_jobs({job}, pool);
    ASSERT_TRUE(outcome.front().ok) << outcome.front().error;

    std::string log = run_hand_deck(kit, "tests/cases/spice/bus_playback.sp",
                                    {{"@VIN@", "0 1.5 20p 1.5 186.6667p 0"},
                                     {"@C0@", "60f"},
                                     {"@C1@", "150f"},
                                     {"@C2@", "90f"}});
    double mid = input_mid();
    double hand_path = log_value(log, "t_out") - mid;
    double hand_stage = log_value(log, "t_far") - mid;
    std::printf("copy 1: stage %.2f ps, path %.2f ps; hand-built: %.2f ps, %.2f ps; copies 0 and 2 path %.2f, "
                "%.2f ps\n",
                playback.stage_delay[1] / 1e-12, playback.path_delay[1] / 1e-12, hand_stage / 1e-12,
                hand_path / 1e-12, playback.path_delay[0] / 1e-12, playback.path_delay[2] / 1e-12);
    EXPECT_NEAR(playback.path_delay[1] / hand_path, 1, 0.005);
    EXPECT_NEAR(playback.stage_delay[1] / hand_stage, 1, 0.005);
    EXPECT_LT(playback.path_delay[0], 0.9 * playback.path_delay[1]);
    EXPECT_LT(playback.path_delay[2], playback.path_delay[0]);
}

// A wire of 1 ohm and 1 aF gives an Elmore stop just past the driver's input
// ramp, long before buf_8 can move its output, so the run ends at that limit
// and the case fails rather than giving a delay
TEST(BusStop, RunThatCannotSettleEndsAtTheElmoreLimitAndFails)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root);
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root);
    BenchSetup setup = hand_setup(kit, 3);
    setup.driver_ohm = 1;
    Extraction extraction;
    for (const char* name : {"b0", "b1", "b2"})
        extraction.nets.push_back({name, 1, 1e-18});
    extraction.couplings = {{"b0", "b1", 1e-18}, {"b1", "b2", 1e-18}};
    ChainNetwork network = build_chains(extraction, 2);

    std::vector<BitDrive> quiet(3);
    quiet[1] = {Source::driver, 1, 0.0, 0, 0};
    double stop = run_stop(setup, network, quiet, 1);
    EXPECT_LT(stop, ramp_start + input_ramp() + 1e-12);

    std::string error;
    bm::spice::Job job{"cut", render_coupled_deck(setup, network), [&](bm::spice::JobContext& context) {
                           error = thrown_message([&] { run_plan(setup, network, RunPlan{quiet, 1, {}}, context); });
                       }};
    auto outcome = bm::spice::run_jobs({job}, hand_pool(kit, "bus_cut"));
    ASSERT_TRUE(outcome.front().ok) << outcome.front().error;
    EXPECT_FALSE(error.empty());
    const auto& profile = outcome.front().profile;
    EXPECT_EQ(profile.profiled, 1);
    EXPECT_NEAR(profile.reached, stop, 1e-6 * stop);
    EXPECT_DOUBLE_EQ(profile.limit, stop);
    std::printf("cut run: stop %.2f ps, %s\n", stop / 1e-12, error.c_str());
}
