// ============================================================================
// test_step.cpp   step check and step reduction of a job
// ============================================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <memory>
#include <vector>

#include "char/characterise.h"
#include "scratch.h"
#include "spice/session.h"
#include "spice/cache.h"
#include "thrown.h"

using namespace bm::characterise;

namespace {

// A job context on a deck with no include, for bodies that run no point
struct IdleJob {
    bm::spice::Cache                        cache{""};
    bm::spice::PoolSettings                 settings;
    std::unique_ptr<bm::spice::Session>     session;
    bm::spice::JobContext                   context{0, fresh_folder("idle_job").string(), "* idle\n.end\n",
                                                    cache, settings, session};
};

// The kit's tt models and inv_2 at tt_100C_1v80
struct KitInverter {
    CharContext           context;
    bm::kit::KitLibrary   library;
    CellPlan              plan;

    KitInverter()
    {
        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root)
            throw std::runtime_error("PDK_ROOT is not set");
        context.kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root);
        context.corner = bm::kit::parse_corner("tt_100C_1v80");
        context.corner_name = "tt_100C_1v80";
        library = bm::kit::read_kit_library(context.kit.lib_dir + "/sky130_fd_sc_hd__tt_100C_1v80.lib",
                                            {"sky130_fd_sc_hd__inv_2"});
        context.header = library.header;
        context.units = library_units(context.header);
        plan = plan_cell(context, library.cells.at("sky130_fd_sc_hd__inv_2"));
    }
};

}  // namespace

TEST(StepControl, EachDisagreementRefinesTheStepUpToTheLimit)
{
    // A body that disagrees on its first `failures` runs: two reductions are
    // allowed (each 4x finer), a third disagreement fails the job
    for (int failures = 0; failures <= max_step_reductions + 1; ++failures) {
        IdleJob job;
        CharContext context;
        Bench bench;
        int runs = 0;
        auto body = [&](PointRunner&) {
            if (runs++ < failures)
                throw StepDisagreement("delay 100.6 ps against 100 ps with a 4x smaller step");
        };
        if (failures <= max_step_reductions) {
            StepSummary summary = run_with_step_control(context, bench, job.context, body);
            EXPECT_EQ(summary.reductions, failures);
            double finer = failures == 0 ? 1 : failures == 1 ? 4 : 16;
            EXPECT_DOUBLE_EQ(summary.limits.steps_per_edge, StepLimits{}.steps_per_edge * finer);
            EXPECT_DOUBLE_EQ(summary.limits.steps_per_stop, StepLimits{}.steps_per_stop * finer);
            EXPECT_EQ(runs, failures + 1);
        } else {
            std::string message = thrown_message([&] { run_with_step_control(context, bench, job.context, body); });
            EXPECT_TRUE(mentions(message, "did not converge")) << message;
            EXPECT_TRUE(mentions(message, "100.6 ps")) << message;
            EXPECT_EQ(runs, max_step_reductions + 1);
        }
    }
}

TEST(StepControl, OtherFailuresAreNotRetried)
{
    IdleJob job;
    CharContext context;
    Bench bench;
    int runs = 0;
    auto body = [&](PointRunner&) {
        ++runs;
        throw std::runtime_error("point slew 0.01 load 0.0005 failed after 2 reruns");
    };
    EXPECT_THROW(run_with_step_control(context, bench, job.context, body), std::runtime_error);
    EXPECT_EQ(runs, 1);
}

// On the kit's inv_2, a step as long as the output edge leaves the edge
// unresolved and its first point fails the step check; the usual limits pass
TEST(StepControl, CoarseStepFailsTheCheckOnAKitCell)
{
    KitInverter inverter;
    bm::spice::PoolSettings pool;
    pool.workers = 1;
    pool.quiet = true;
    pool.cache_folder = "";
    pool.run_root = fresh_folder("step_check").string();
    pool.spiceinit = bm::spice::spiceinit_text(inverter.context.kit.model_library);

    const ArcEdge& arc = inverter.plan.arcs.front();
    Stimulus stimulus{arc.related_pin, arc.states.front().input_edge, arc.output_edge,
                      arc.states.front().state.levels, 0.01, 0.02};
    std::string coarse_error, base_error;
    int base_checks = 0;
    bm::spice::Job coarse{"coarse", inverter.plan.deck, [&](bm::spice::JobContext& job) {
                              Bench bench = combinational_bench(inverter.context, inverter.plan);
                              PointRunner runner(inverter.context, bench, job, StepLimits{10, 1});
                              coarse_error = thrown_message([&] { runner.run(stimulus, "coarse"); });
                          }};
    bm::spice::Job base{"base", inverter.plan.deck, [&](bm::spice::JobContext& job) {
                            Bench bench = combinational_bench(inverter.context, inverter.plan);
                            PointRunner runner(inverter.context, bench, job, StepLimits{});
                            base_error = thrown_message([&] { runner.run(stimulus, "base"); });
                            base_checks = runner.step_checks();
                        }};
    auto outcomes = bm::spice::run_jobs({coarse, base}, pool);
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    ASSERT_TRUE(outcomes[1].ok) << outcomes[1].error;
    EXPECT_TRUE(mentions(coarse_error, "4x smaller step")) << coarse_error;
    EXPECT_EQ(base_error, "");
    EXPECT_EQ(base_checks, 1);
}

TEST(StepCheck, EachStateIsCheckedOnItsOwnCount)
{
    // Two states run in turn at every point: each is checked at its own
    // first point and at its own 33rd
    StepCheckSchedule schedule;
    std::vector<int> first, second;
    for (int point = 0; point < 40; ++point) {
        if (schedule.due("A rise A1=0"))
            first.push_back(point);
        if (schedule.due("A rise A1=1"))
            second.push_back(point);
    }
    EXPECT_EQ(first, (std::vector<int>{0, step_check_every}));
    EXPECT_EQ(second, (std::vector<int>{0, step_check_every}));
}
