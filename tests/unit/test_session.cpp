// ============================================================================
// test_session.cpp   ngspice sessions and the worker pool
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "scratch.h"
#include "spice/deck.h"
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
