// ============================================================================
// test_bus_run.cpp   bus run records, figures, verdict and inputs
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "bus/bus.h"
#include "bus/chain.h"
#include "bus/run.h"
#include "sampled.h"
#include "scratch.h"
#include "small_bus.h"
#include "spice/waveform.h"
#include "thrown.h"

using namespace bm::bus;
namespace fs = std::filesystem;

namespace {

constexpr double pico  = 1e-12;
constexpr double femto = 1e-15;

// Three nets of 1 kohm, 10 fF to ground and 20 fF between neighbours
Extraction three_nets()
{
    Extraction extraction;
    for (const char* name : {"b0", "b1", "b2"})
        extraction.nets.push_back({name, 1e3, 10 * femto});
    extraction.couplings.push_back({"b0", "b1", 20 * femto});
    extraction.couplings.push_back({"b1", "b2", 20 * femto});
    return extraction;
}

// A context on the three nets with the frozen definition alone, no kit read
BusContext three_net_context(int segments)
{
    BusContext context;
    context.geometry.bits = 3;
    context.setup.bits = 3;
    context.setup.vdd = 1.5;
    context.candidates = {frozen_definition};
    context.frozen = 0;
    context.segments = segments;
    context.extraction = three_nets();
    context.network = build_chains(context.extraction, segments);
    return context;
}

// wrdata table of every traced node of b1: the victim b1 rises by
// victim_end and its neighbours hold at 0
std::string write_waves(const fs::path& folder, const ChainNetwork& network, double victim_end, double stop)
{
    std::vector<double> time = grid(stop, 1 * pico);
    std::vector<std::string> nodes = victim_nodes(network, 1);
    std::string path = (folder / "waves.txt").string();
    std::ofstream out(path);
    out << "time";
    for (const auto& node : nodes)
        out << " v(" << node << ")";
    out << "\n";
    std::vector<double> rising = ramp(time, 70 * pico, victim_end - 70 * pico, 0, 1.5);
    for (size_t i = 0; i < time.size(); ++i) {
        out << time[i];
        for (const auto& node : nodes)
            out << " " << (node.compare(0, 3, "b1_") == 0 ? rising[i] : 0.0);
        out << "\n";
    }
    return path;
}

// The quiet case of b1 rising, listed as a delay case
CaseRecord& quiet_case(BusRun& run)
{
    run.quiet_cases.emplace_back(BusCase{1, true, Pattern::quiet});
    run.delay_cases.push_back(&run.quiet_cases.back());
    return run.quiet_cases.back();
}

RunOutcome delays(double stage, double path)
{
    RunOutcome outcome;
    outcome.stage_delay = stage;
    outcome.path_delay = path;
    return outcome;
}

}  // namespace

// ============================================================================
// Figures over lists
// ============================================================================

TEST(BusFigures, MedianOddEvenAndInEitherOrder)
{
    EXPECT_DOUBLE_EQ(median({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(median({1, 2, 3}), 2);
    EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}), 2.5);
    EXPECT_DOUBLE_EQ(median({1, 2, 3, 4}), 2.5);
}

TEST(BusFigures, LargestAndWorstSignedInBothOrders)
{
    EXPECT_DOUBLE_EQ(largest({-5, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(largest({2, 1, -5}), 2);
    EXPECT_DOUBLE_EQ(worst_signed({-5, 1, 2}), -5);
    EXPECT_DOUBLE_EQ(worst_signed({2, 1, -5}), -5);
    EXPECT_DOUBLE_EQ(worst_signed({0.5, -0.25}), 0.5);
    EXPECT_DOUBLE_EQ(worst_signed({-0.25, 0.5}), 0.5);
    EXPECT_DOUBLE_EQ(worst_signed({-3}), -3);
}

TEST(BusFigures, NoValueFails)
{
    EXPECT_TRUE(mentions(thrown_message([] { median({}); }), "no value"));
    EXPECT_TRUE(mentions(thrown_message([] { largest({}); }), "no value"));
    EXPECT_TRUE(mentions(thrown_message([] { worst_signed({}); }), "no value"));
    EXPECT_TRUE(mentions(thrown_message([] { switch_range({}); }), "no value"));
}

TEST(BusFigures, SwitchRangeInBothOrders)
{
    std::vector<SwitchSummary> summaries = {{-0.5, -1.2, 0.1}, {0.8, 0.2, 1.4}, {0.1, -0.3, 0.4}};
    for (int order = 0; order < 2; ++order) {
        SwitchRange range = switch_range(summaries);
        EXPECT_DOUBLE_EQ(range.low, -1.2);
        EXPECT_DOUBLE_EQ(range.high, 1.4);
        EXPECT_DOUBLE_EQ(range.mean_low, -0.5);
        EXPECT_DOUBLE_EQ(range.mean_high, 0.8);
        std::reverse(summaries.begin(), summaries.end());
    }
}

// ============================================================================
// Time step
// ============================================================================

TEST(BusTimeStep, PercentLimitJustInsideAndJustPast)
{
    // 400 ps: 0.5% is 2 ps, above the 0.2 ps floor
    EXPECT_EQ(time_step_disagreement(delays(401.9 * pico, 500 * pico), delays(400 * pico, 500 * pico)), "");
    EXPECT_TRUE(mentions(time_step_disagreement(delays(402.1 * pico, 500 * pico), delays(400 * pico, 500 * pico)),
                         "stage"));
    EXPECT_TRUE(mentions(time_step_disagreement(delays(400 * pico, 497.4 * pico), delays(400 * pico, 500 * pico)),
                         "path"));
    EXPECT_EQ(time_step_disagreement(delays(400 * pico, 497.6 * pico), delays(400 * pico, 500 * pico)), "");
}

TEST(BusTimeStep, FloorJustInsideAndJustPast)
{
    // 20 ps: 0.5% is 0.1 ps, so the 0.2 ps floor holds
    EXPECT_EQ(time_step_disagreement(delays(20.19 * pico, 20 * pico), delays(20 * pico, 20 * pico)), "");
    EXPECT_FALSE(time_step_disagreement(delays(20.21 * pico, 20 * pico), delays(20 * pico, 20 * pico)).empty());
    EXPECT_FALSE(time_step_disagreement(delays(20 * pico, 19.79 * pico), delays(20 * pico, 20 * pico)).empty());
}

TEST(BusTimeStep, NotANumberFails)
{
    EXPECT_FALSE(time_step_disagreement(delays(std::nan(""), 20 * pico), delays(20 * pico, 20 * pico)).empty());
}

// ============================================================================
// One failure path
// ============================================================================

TEST(BusRecord, FirstFailureKeptAndLaterStepsSkipped)
{
    CaseRecord record(BusCase{2, false, Pattern::in_phase_fast});
    guarded(record, "coupled run", [] { throw std::runtime_error("no t_far"); });
    EXPECT_FALSE(record.ok);
    EXPECT_EQ(record.error, "coupled run: no t_far");

    bool ran = false;
    guarded(record, "playback", [&] { ran = true; });
    EXPECT_FALSE(ran);
    record.fail("skew", "later");
    EXPECT_EQ(record.error, "coupled run: no t_far");
    EXPECT_EQ(case_name(record.run), "b2 fall in_phase_fast");
}

TEST(BusRecord, GarbledWaveformFileFailsTheCaseAndTheCommand)
{
    fs::path folder = fresh_folder("bus_garbled");
    BusContext context = three_net_context(4);
    std::string path = write_waves(folder, context.network, 200 * pico, 400 * pico);
    {
        std::ofstream out(path, std::ios::app);
        out << "4.01e-10 0.1 garbled\n";
    }

    BusRun run;
    CaseRecord& record = quiet_case(run);
    guarded(record, "coupled run", [&] {
        record.outcome.waves = bm::spice::read_wrdata(path, victim_nodes(context.network, 1), 401 * pico);
    });
    EXPECT_FALSE(record.ok);
    EXPECT_TRUE(mentions(record.error, "coupled run"));

    std::vector<std::string> failures = run_failures(context, run);
    ASSERT_EQ(failures.size(), 1u);
    EXPECT_TRUE(mentions(failures[0], "b1 rise quiet"));
    EXPECT_EQ(bus_exit_status(context, run), 2);
}

TEST(BusRecord, TruncatedWaveformFailsTheFrozenDefinitionAndTheCommand)
{
    // The file stops at 150 ps, before the victim's far end reaches VDD/2
    fs::path folder = fresh_folder("bus_truncated");
    BusContext context = three_net_context(4);
    std::string path = write_waves(folder, context.network, 400 * pico, 150 * pico);

    BusRun run;
    CaseRecord& record = quiet_case(run);
    record.outcome.waves = bm::spice::read_wrdata(path, victim_nodes(context.network, 1), 150 * pico);
    measure_switch_factors(context, run.delay_cases);

    EXPECT_FALSE(record.ok);
    EXPECT_TRUE(mentions(record.error, "switch factor"));
    EXPECT_TRUE(mentions(record.error, candidate_name(frozen_definition)));
    std::vector<std::string> failures = run_failures(context, run);
    ASSERT_EQ(failures.size(), 1u);
    EXPECT_TRUE(mentions(failures[0], "b1 rise quiet"));
    EXPECT_EQ(bus_exit_status(context, run), 2);
}

TEST(BusRecord, WholeWaveformGivesTheFrozenFactor)
{
    fs::path folder = fresh_folder("bus_whole");
    BusContext context = three_net_context(4);
    std::string path = write_waves(folder, context.network, 200 * pico, 400 * pico);

    BusRun run;
    CaseRecord& record = quiet_case(run);
    record.outcome.waves = bm::spice::read_wrdata(path, victim_nodes(context.network, 1), 400 * pico);
    measure_switch_factors(context, run.delay_cases);

    ASSERT_TRUE(record.ok) << record.error;
    ASSERT_EQ(record.candidates.size(), 1u);
    EXPECT_TRUE(record.candidates[0].ok);
    EXPECT_EQ(record.candidates[0].factors.size(), 2u);
    EXPECT_EQ(bus_exit_status(context, run), 0);
}

TEST(BusRecord, TimeStepMissFailsTheCommand)
{
    BusContext context = three_net_context(4);
    BusRun run;
    quiet_case(run).outcome = delays(400 * pico, 500 * pico);
    run.half_step.emplace_back(BusCase{1, true, Pattern::quiet});
    run.half_step.back().outcome = delays(397.9 * pico, 500 * pico);
    EXPECT_EQ(bus_exit_status(context, run), 2);
    ASSERT_EQ(run_failures(context, run).size(), 1u);
    EXPECT_TRUE(mentions(run_failures(context, run)[0], "time step of b1 rise quiet"));

    run.half_step.back().outcome = delays(398.1 * pico, 500 * pico);
    EXPECT_EQ(bus_exit_status(context, run), 0);
}

// ============================================================================
// Inputs, before any simulation
// ============================================================================

namespace {

// Nothing of a run is left: no layout, no run folder, no cache
bool nothing_run(const fs::path& folder)
{
    if (!fs::exists(folder / "out"))
        return true;
    for (const auto& entry : fs::recursive_directory_iterator(folder / "out"))
        if (entry.is_regular_file())
            return false;
    return !fs::exists(folder / "cache");
}

}  // namespace

TEST(BusInputs, BitsJustPastEitherBoundFail)
{
    fs::path folder = fresh_folder("bus_bits");
    BusSettings settings = small_bus(folder);
    settings.bits = max_bits + 1;
    EXPECT_TRUE(mentions(thrown_message([&] { run_bus(settings); }), "--bits"));
    settings.bits = min_bits - 1;
    EXPECT_TRUE(mentions(thrown_message([&] { run_bus(settings); }), "--bits"));
    EXPECT_TRUE(nothing_run(folder));
}

TEST(BusInputs, UnknownDriverFailsBeforeLayout)
{
    fs::path folder = fresh_folder("bus_driver");
    BusSettings settings = small_bus(folder);
    settings.driver = "sky130_fd_sc_hd__buf_99";
    std::string message = thrown_message([&] { run_bus(settings); });
    EXPECT_TRUE(mentions(message, "sky130_fd_sc_hd__buf_99")) << message;
    EXPECT_TRUE(nothing_run(folder));
}

TEST(BusInputs, DriverWithoutPinXFailsBeforeLayout)
{
    fs::path folder = fresh_folder("bus_inverter");
    BusSettings settings = small_bus(folder);
    settings.driver = "sky130_fd_sc_hd__inv_2";
    std::string message = thrown_message([&] { run_bus(settings); });
    EXPECT_TRUE(mentions(message, "no place on the bus")) << message;
    EXPECT_TRUE(nothing_run(folder));
}

TEST(BusInputs, MissingDriverLibertyFailsBeforeLayout)
{
    fs::path folder = fresh_folder("bus_liberty");
    BusSettings settings = small_bus(folder);
    settings.liberty = (folder / "no_lib").string();
    std::string message = thrown_message([&] { run_bus(settings); });
    EXPECT_TRUE(mentions(message, "written Liberty of sky130_fd_sc_hd__buf_8")) << message;
    EXPECT_TRUE(nothing_run(folder));
}

TEST(BusInputs, LibertyOfAnotherCellFails)
{
    fs::path folder = fresh_folder("bus_other_cell");
    fs::path lib = folder / "lib" / "tt_1v50_085C";
    fs::create_directories(lib);
    fs::path samples = fs::path(BAY_MILLER_SOURCE_DIR) / "samples" / "lib" / "tt_1v50_085C";
    fs::copy_file(samples / "sky130_fd_sc_hd__inv_2.lib", lib / "sky130_fd_sc_hd__buf_8.lib");
    fs::copy_file(samples / "sky130_fd_sc_hd__nand3_1.lib", lib / "sky130_fd_sc_hd__nand3_1.lib");
    BusSettings settings = small_bus(folder);
    settings.liberty = (folder / "lib").string();
    std::string message = thrown_message([&] { run_bus(settings); });
    EXPECT_TRUE(mentions(message, "holds no cell sky130_fd_sc_hd__buf_8")) << message;
    EXPECT_TRUE(nothing_run(folder));
}

TEST(BusInputs, GarbledLengthAndCornerFail)
{
    fs::path folder = fresh_folder("bus_length");
    BusSettings settings = small_bus(folder);
    settings.length = "300mm";
    EXPECT_TRUE(mentions(thrown_message([&] { run_bus(settings); }), "300mm"));
    settings.length = "20000um";
    EXPECT_TRUE(mentions(thrown_message([&] { run_bus(settings); }), "longest"));
    settings.length = "300um";
    settings.corner = "tt_1v50";
    EXPECT_FALSE(thrown_message([&] { run_bus(settings); }).empty());
    EXPECT_TRUE(nothing_run(folder));
}

TEST(BusInputs, FolderNameCarriesCornerDriverAndLoad)
{
    BusSettings settings;
    settings.bits = 5;
    EXPECT_EQ(bus_folder_name(settings, 1500, "tt_1v50_085C"), "met2_5b_1500um_min_tt_1v50_085C_buf_8_nand3_1");
    settings.driver = "sky130_fd_sc_hd__buf_4";
    EXPECT_EQ(bus_folder_name(settings, 1500, "tt_1v80_100C"), "met2_5b_1500um_min_tt_1v80_100C_buf_4_nand3_1");
}

TEST(BusInputs, GarbledLibertyFailsBeforeLayout)
{
    fs::path folder = fresh_folder("bus_garbled_lib");
    fs::path lib = folder / "lib" / "tt_1v50_085C";
    fs::create_directories(lib);
    fs::path samples = fs::path(BAY_MILLER_SOURCE_DIR) / "samples" / "lib" / "tt_1v50_085C";
    fs::copy_file(samples / "sky130_fd_sc_hd__nand3_1.lib", lib / "sky130_fd_sc_hd__nand3_1.lib");
    std::ofstream(lib / "sky130_fd_sc_hd__buf_8.lib") << "library (bay_miller) {\n  cell (sky130_fd_sc_hd__buf_8) {\n";
    BusSettings settings = small_bus(folder);
    settings.liberty = (folder / "lib").string();
    std::string message = thrown_message([&] { run_bus(settings); });
    EXPECT_TRUE(mentions(message, "sky130_fd_sc_hd__buf_8.lib")) << message;
    EXPECT_TRUE(nothing_run(folder));
}
