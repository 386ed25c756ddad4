// ============================================================================
// test_session.cpp   ngspice sessions and the worker pool
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "scratch.h"
#include "spice/deck.h"
#include "spice/interrupt.h"
#include "spice/pool.h"

namespace fs = std::filesystem;
using namespace bm::spice;

namespace {

// RC low-pass: the 50% point of a step lies at R C ln 2 after the step
const char* rc_deck =
    "* bay-miller session test: RC low-pass\n"
    "vin in 0 pwl(0 0 1n 0)\n"
    "r1 in out 1k\n"
    "c1 out 0 1p\n"
    ".end\n";

PoolSettings settings(const std::string& name, int workers)
{
    PoolSettings pool;
    pool.workers = workers;
    pool.quiet = true;
    pool.cache_folder = "";
    pool.run_root = fresh_folder(name).string();
    return pool;
}

// A 1 ps step at 0 s into R and 1 pF, both set by alter
PointRequest rc_point(double resistance)
{
    PointRequest point;
    point.alters = {{"r1", spice_number(resistance)}, {"c1", "1e-12"}, {"@vin[pwl]", pwl_vector({{0, 0}, {1e-12, 1}})}};
    point.measures = {{"t_half", "when v(out)=0.5 cross=1"}};
    point.tstop = 10e-9;
    point.tmax = 1e-12;
    return point;
}

}  // namespace

TEST(Session, RunsPointsOnOneLoadedCircuit)
{
    Session session(fresh_folder("session").string(), rc_deck, "");
    // Each point's alters hold without a reset, up and down
    for (double resistance : {1e3, 2e3, 1e3}) {
        auto measures = parse_measures(session.run(rc_point(resistance)), {"t_half"});
        EXPECT_NEAR(measures.at("t_half"), 1e-12 + resistance * 1e-12 * std::log(2.0), 2e-12);
    }
    EXPECT_EQ(session.points_run(), 3);
    std::string text = point_text(rc_point(1e3));
    EXPECT_EQ(text.find("reset"), std::string::npos);
    EXPECT_EQ(text.find("alterparam"), std::string::npos);

    // An alter of a device that the deck lacks fails the point
    PointRequest wrong = rc_point(1e3);
    wrong.alters.push_back({"r9", "1e3"});
    EXPECT_THROW(parse_measures(session.run(wrong), {"t_half"}), MeasureError);

    // The last rerun of a point uses Gear integration. Every point names its
    // method, so a point run after a Gear point gives exactly what it gave before.
    double before = parse_measures(session.run(rc_point(1e3)), {"t_half"}).at("t_half");
    PointRequest gear = rc_point(1e3);
    gear.gear = true;
    gear.tmax = 50e-12;
    std::string gear_log = session.run(gear);
    EXPECT_NEAR(parse_measures(gear_log, {"t_half"}).at("t_half"), 1e-12 + 1e-9 * std::log(2.0), 2e-12);
    EXPECT_LT(gear_log.find("option method=gear"), gear_log.find("tran "));
    std::string after_log = session.run(rc_point(1e3));
    EXPECT_LT(after_log.find("option method=trap"), after_log.find("tran "));
    EXPECT_EQ(parse_measures(after_log, {"t_half"}).at("t_half"), before);
}

TEST(Pool, OutcomesFollowTheJobOrderOnTwoWorkers)
{
    std::vector<double> results(6, 0);
    std::vector<Job> jobs;
    for (size_t index = 0; index < results.size(); ++index)
        jobs.push_back({"rc", rc_deck, [&results, index](JobContext& context) {
                            auto measures = context.measure(rc_point(1e3 * (index + 1)));
                            results[index] = measures.at("t_half");
                        }});
    auto outcomes = run_jobs(jobs, settings("pool", 2));
    for (size_t index = 0; index < results.size(); ++index) {
        EXPECT_TRUE(outcomes[index].ok) << outcomes[index].error;
        EXPECT_NEAR(results[index], 1e3 * (index + 1) * 1e-12 * std::log(2.0), 3e-12);
    }
}

TEST(Pool, FailedPointFailsItsJobOnly)
{
    std::vector<Job> jobs;
    jobs.push_back({"missing measure", rc_deck, [](JobContext& context) {
                        PointRequest point = rc_point(1e3);
                        point.measures.push_back({"t_never", "when v(out)=2 cross=1"});
                        context.measure(point);
                    }});
    jobs.push_back({"good", rc_deck, [](JobContext& context) { context.measure(rc_point(1e3)); }});
    auto outcomes = run_jobs(jobs, settings("pool_fail", 1));
    EXPECT_FALSE(outcomes[0].ok);
    EXPECT_NE(outcomes[0].error.find("t_never"), std::string::npos);
    EXPECT_TRUE(outcomes[1].ok);
}

// ----------------------------------------------------------------------------
// Measured stop
// ----------------------------------------------------------------------------

TEST(MeasuredStop, EndsOnceSettledWithTheSameMeasures)
{
    Session session(fresh_folder("stop").string(), rc_deck, "");
    PointRequest full = rc_point(1e3);
    full.measures.push_back({"v_last", "v(out)", true});
    auto whole = parse_measures(session.run(full), {"t_half", "v_last"});
    EXPECT_DOUBLE_EQ(session.last_cost().reached, full.tstop);

    // tau = 1 ns, so 0.995 V is reached 5.3 ns after the step
    PointRequest stopped = full;
    stopped.stops = {{"v(out) > 0.995", "time > 1e-12"}};
    auto early = parse_measures(session.run(stopped), {"t_half", "v_last"});
    EXPECT_EQ(early.at("t_half"), whole.at("t_half"));
    EXPECT_GT(session.last_cost().reached, 5.2e-9);
    EXPECT_LT(session.last_cost().reached, 5.4e-9);
    EXPECT_GT(early.at("v_last"), 0.995);
    EXPECT_LT(early.at("v_last"), whole.at("v_last"));

    // The breakpoint does not outlive its point
    auto again = parse_measures(session.run(full), {"t_half", "v_last"});
    EXPECT_DOUBLE_EQ(session.last_cost().reached, full.tstop);
    EXPECT_EQ(again.at("v_last"), whole.at("v_last"));
}

TEST(MeasuredStop, ConditionNeverMetEndsAtTheLimit)
{
    Session session(fresh_folder("stop_limit").string(), rc_deck, "");
    PointRequest point = rc_point(1e3);
    point.tstop = 2e-9;
    point.measures.push_back({"v_last", "v(out)", true});
    point.stops = {{"v(out) > 0.995"}};
    auto measures = parse_measures(session.run(point), {"t_half", "v_last"});
    EXPECT_DOUBLE_EQ(session.last_cost().reached, 2e-9);
    EXPECT_NEAR(measures.at("v_last"), 1 - std::exp(-2.0), 0.01);
}

TEST(MeasuredStop, EitherBreakpointEndsTheRunAndEveryConditionOfOneMustHold)
{
    Session session(fresh_folder("stop_either").string(), rc_deck, "");
    PointRequest point = rc_point(1e3);
    point.stops = {{"v(out) > 0.5", "time > 8e-9"}, {"v(out) > 0.9"}};
    session.run(point);
    EXPECT_NEAR(session.last_cost().reached, std::log(10.0) * 1e-9, 0.02e-9);

    point.stops = {{"v(out) > 0.9", "time > 4e-9"}, {"v(out) > 2"}};
    session.run(point);
    EXPECT_NEAR(session.last_cost().reached, 4e-9, 0.02e-9);
}

TEST(MeasuredStop, PointTextHoldsOneStopLineABreakpointAndClearsThem)
{
    PointRequest point = rc_point(1e3);
    EXPECT_EQ(point_text(point).find("stop"), std::string::npos);
    EXPECT_EQ(point_text(point).find("delete all"), std::string::npos);

    point.stops = {{"v(out) > 0.995", "time > 1e-9"}, {"v(out) < 0.005"}};
    std::string text = point_text(point);
    size_t first = text.find("stop when v(out) > 0.995 when time > 1e-9\n");
    size_t second = text.find("stop when v(out) < 0.005\n");
    ASSERT_NE(first, std::string::npos);
    ASSERT_NE(second, std::string::npos);
    EXPECT_LT(second, text.find("tran "));
    EXPECT_GT(text.rfind("delete all\n"), text.find("meas tran"));

    point.stops = {{}};
    EXPECT_THROW(point_text(point), std::runtime_error);
}

TEST(MeasuredStop, TracedWaveformsReachTheRunsOwnEnd)
{
    std::vector<Job> jobs;
    double end = 0;
    size_t rows = 0;
    jobs.push_back({"traced", rc_deck, [&](JobContext& context) {
                        PointRequest point = rc_point(1e3);
                        point.stops = {{"v(out) > 0.995"}};
                        point.waveforms = {"out"};
                        auto traced = context.trace(point);
                        end = traced.measures.at(traced_end);
                        rows = traced.waves.time.size();
                        EXPECT_NEAR(traced.waves.time.back(), end, 1e-6 * end);
                    }});
    auto outcomes = run_jobs(jobs, settings("stop_trace", 1));
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    EXPECT_GT(end, 5.2e-9);
    EXPECT_LT(end, 5.4e-9);
    EXPECT_GT(rows, 2u);
}

// ----------------------------------------------------------------------------
// Profile
// ----------------------------------------------------------------------------

TEST(Profile, LinesOfAPointAreRead)
{
    std::string log = "t_half = 1e-9\nngspice 4 -> echo @@profile\n@@profile\nngspice 5 -> rusage trantime\n"
                      "Transient analysis time = 0.0461892\nngspice 6 -> print time[length(time)-1]\n"
                      "time[length(time)-1] = 1.085000e-09\n";
    auto profile = parse_profile(log);
    ASSERT_TRUE(profile);
    EXPECT_DOUBLE_EQ(profile->transient_total, 0.0461892);
    EXPECT_DOUBLE_EQ(profile->reached, 1.085e-09);
}

TEST(Profile, MissingOrGarbledLinesGiveNoProfile)
{
    std::string head = "ngspice 4 -> echo @@profile\n@@profile\n";
    EXPECT_FALSE(parse_profile("t_half = 1e-9\n"));
    EXPECT_FALSE(parse_profile(head + "Transient analysis time = 0.04\n"));
    EXPECT_FALSE(parse_profile(head + "time[length(time)-1] = 1e-09\n"));
    EXPECT_FALSE(parse_profile(head + "Transient analysis time = 0.04x\ntime[length(time)-1] = 1e-09\n"));
    EXPECT_FALSE(parse_profile(head + "Transient analysis time = 0.04\ntime[length(time)-1] = nan\n"));
}

TEST(Profile, JobsCountLoadsPointsAndTheirTransients)
{
    std::vector<Job> jobs;
    jobs.push_back({"profiled", rc_deck, [](JobContext& context) {
                        PointRequest point = rc_point(1e3);
                        point.stops = {{"v(out) > 0.995"}};
                        context.measure(point);
                        context.measure(rc_point(2e3));
                    }});
    auto outcomes = run_jobs(jobs, settings("profile", 1));
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    const Profile& profile = outcomes[0].profile;
    EXPECT_EQ(profile.profiled, 2);
    EXPECT_EQ(profile.unprofiled, 0);
    EXPECT_GT(profile.load, 0);
    EXPECT_GT(profile.transient, 0);
    EXPECT_LE(profile.transient, profile.points);
    EXPECT_DOUBLE_EQ(profile.limit, 20e-9);
    EXPECT_GT(profile.reached, 15.2e-9);
    EXPECT_LT(profile.reached, 15.4e-9);
    EXPECT_NE(profile_text(profile).find("of the stop limits"), std::string::npos);
}

// ngspice prints the last time to seven digits until a traced point sets
// more, so a run that reaches a tstop of many digits must still pass
TEST(MeasuredStop, TracedRunToItsLimitPassesOnAFreshSession)
{
    std::vector<Job> jobs;
    double end = 0;
    jobs.push_back({"limit", rc_deck, [&](JobContext& context) {
                        PointRequest point = rc_point(1e3);
                        point.tstop = 1.23456789e-9;
                        point.stops = {{"v(out) > 0.995"}};
                        point.waveforms = {"out"};
                        end = context.trace(point).measures.at(traced_end);
                    }});
    auto outcomes = run_jobs(jobs, settings("stop_limit_trace", 1));
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    EXPECT_NEAR(end, 1.23456789e-9, print_tolerance * 1.23456789e-9);
}

// ----------------------------------------------------------------------------
// Hung sessions and the interrupt registry
// ----------------------------------------------------------------------------

// ngspice's prompt inside an open block, one and two deep, and lines that
// only look alike
TEST(SessionHang, BlockPromptIsKnown)
{
    EXPECT_TRUE(in_block("> "));
    EXPECT_TRUE(in_block("> echo @@bay-miller-point-3"));
    EXPECT_TRUE(in_block(">> "));
    EXPECT_FALSE(in_block(">"));
    EXPECT_FALSE(in_block(">>"));
    EXPECT_FALSE(in_block("ngspice 7723 -> alter cload=5e-16"));
    EXPECT_FALSE(in_block("t_out = 4.7e-11 > limit"));
    EXPECT_FALSE(in_block(""));
}

// A command that opens a block swallows the sentinel's echo, and ngspice
// then waits for input without end. The session must fail the point, and
// its ngspice must be gone once the session is.
TEST(SessionHang, OpenBlockFailsThePointAndEndsNgspice)
{
    for (const char* opener : {"if 1", "repeat 2\nwhile 1"}) {
        int before = recorded_children();
        int pid = 0;
        {
            Session session(fresh_folder("hang").string(), rc_deck, "");
            pid = session.pid();
            EXPECT_EQ(recorded_children(), before + 1);
            std::string message;
            try {
                session.run_commands(opener);
                ADD_FAILURE() << "a block left open by '" << opener << "' was not seen";
            } catch (const std::runtime_error& error) {
                message = error.what();
            }
            EXPECT_NE(message.find("waits for input inside an unclosed control block"), std::string::npos)
                << message;
            EXPECT_THROW(session.run(rc_point(1e3)), std::runtime_error);
        }
        EXPECT_FALSE(fs::exists(fs::path("/proc") / std::to_string(pid))) << opener;
        EXPECT_EQ(recorded_children(), before);
    }
}

// A value with a line break would run its second half as a command
TEST(SessionHang, LineBreakInAPointFailsBeforeItRuns)
{
    PointRequest point = rc_point(1e3);
    point.alters.front().value = "1k\nif 1";
    EXPECT_THROW(point_text(point), std::runtime_error);
    point = rc_point(1e3);
    point.measures.front().spec += "\rrepeat 2";
    EXPECT_THROW(point_text(point), std::runtime_error);
    point = rc_point(1e3);
    point.stops = {{"v(out) > 0.5\nif 1"}};
    EXPECT_THROW(point_text(point), std::runtime_error);
    point = rc_point(1e3);
    point.alters.back().value += " ; if 1";
    EXPECT_THROW(point_text(point), std::runtime_error);
    EXPECT_NO_THROW(point_text(rc_point(1e3)));
}

// A file is whole or absent: the temporary name is recorded while it is
// written and gone after, and a failed move leaves neither
TEST(Interrupt, FilesAreWrittenWhole)
{
    fs::path folder = fresh_folder("whole");
    int before = recorded_temporaries();
    write_file_whole((folder / "a.lib").string(), "library (a) { }\n");
    std::ifstream in(folder / "a.lib");
    std::string line;
    std::getline(in, line);
    EXPECT_EQ(line, "library (a) { }");
    EXPECT_EQ(recorded_temporaries(), before);

    EXPECT_THROW(write_file_whole((folder / "absent" / "b.lib").string(), "x"), std::runtime_error);
    fs::create_directories(folder / "c.lib");
    EXPECT_THROW(write_file_whole((folder / "c.lib").string(), "x"), std::runtime_error);
    EXPECT_EQ(recorded_temporaries(), before);
    int files = 0;
    for (const auto& entry : fs::directory_iterator(folder))
        files += entry.is_regular_file() ? 1 : 0;
    EXPECT_EQ(files, 1);
}
