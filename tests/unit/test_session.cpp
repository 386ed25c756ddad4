// ============================================================================
// test_session.cpp   ngspice sessions and the worker pool
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "spice/pool.h"

namespace fs = std::filesystem;
using namespace bm::spice;

namespace {

// RC low-pass: the 50% point of a step lies at R C ln 2 after the step
const char* rc_deck =
    "* bay-miller session test: RC low-pass\n"
    ".param rval = 1k cval = 1p tstop = 10n\n"
    "vin in 0 pwl(0 0 1p 1)\n"
    "r1 in out {rval}\n"
    "c1 out 0 {cval}\n"
    ".measure tran t_half when v(out)=0.5 cross=1\n"
    ".end\n";

PoolSettings settings(const std::string& name, int workers)
{
    PoolSettings pool;
    pool.workers = workers;
    pool.quiet = true;
    pool.cache_folder = "";
    pool.run_root = (fs::temp_directory_path() / ("bay_miller_test_" + name)).string();
    return pool;
}

PointRequest rc_point(double resistance)
{
    PointRequest point;
    point.params = {{"rval", resistance}, {"cval", 1e-12}, {"tstop", 10e-9}};
    point.tstop = 10e-9;
    point.tmax = 1e-12;
    return point;
}

}  // namespace

TEST(Session, RunsPointsOnOneLoadedCircuit)
{
    fs::path folder = fs::temp_directory_path() / "bay_miller_test_session";
    Session session(folder.string(), rc_deck, "");
    for (double resistance : {1e3, 2e3}) {
        auto measures = parse_measures(session.run(rc_point(resistance)), {"t_half"});
        EXPECT_NEAR(measures.at("t_half"), 1e-12 + resistance * 1e-12 * std::log(2.0), 2e-12);
    }
    EXPECT_EQ(session.points_run(), 2);

    // The last rerun of a point uses Gear integration, and the point after it
    // is back on the trapezoidal rule
    PointRequest gear = rc_point(1e3);
    gear.gear = true;
    std::string gear_log = session.run(gear);
    EXPECT_NEAR(parse_measures(gear_log, {"t_half"}).at("t_half"), 1e-12 + 1e-9 * std::log(2.0), 2e-12);
    EXPECT_LT(gear_log.find("option method=gear"), gear_log.find("tran "));
    EXPECT_GT(gear_log.find("option method=trap"), gear_log.find("tran "));
    EXPECT_EQ(session.run(rc_point(1e3)).find("method"), std::string::npos);
}

TEST(Pool, OutcomesFollowTheJobOrderOnTwoWorkers)
{
    std::vector<double> results(6, 0);
    std::vector<Job> jobs;
    for (size_t index = 0; index < results.size(); ++index)
        jobs.push_back({"rc", rc_deck, [&results, index](JobContext& context) {
                            auto measures = context.measure(rc_point(1e3 * (index + 1)), {"t_half"});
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
                        context.measure(rc_point(1e3), {"t_half", "t_never"});
                    }});
    jobs.push_back({"good", rc_deck, [](JobContext& context) { context.measure(rc_point(1e3), {"t_half"}); }});
    auto outcomes = run_jobs(jobs, settings("pool_fail", 1));
    EXPECT_FALSE(outcomes[0].ok);
    EXPECT_NE(outcomes[0].error.find("t_never"), std::string::npos);
    EXPECT_TRUE(outcomes[1].ok);
}
