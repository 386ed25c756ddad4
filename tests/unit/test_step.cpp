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

    // One worker, no cache, a fresh run folder
    bm::spice::PoolSettings pool(const std::string& name) const
    {
        bm::spice::PoolSettings settings;
        settings.workers = 1;
        settings.quiet = true;
        settings.cache_folder = "";
        settings.run_root = fresh_folder(name).string();
        settings.spiceinit = bm::spice::spiceinit_text(context.kit.model_library);
        return settings;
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
    bm::spice::PoolSettings pool = inverter.pool("step_check");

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

// ----------------------------------------------------------------------------
// Measured stop on the kit's inv_2
// ----------------------------------------------------------------------------

// The stop ends a point once the output has settled, with every delay and
// slew measure exactly as the run to the full stop time gives it; a point
// whose output cannot settle runs to its limit and fails as unsettled
TEST(MeasuredStop, KitInverterKeepsItsMeasuresAndFailsAnUnsettledPoint)
{
    KitInverter inverter;
    bm::spice::PoolSettings pool = inverter.pool("stop_kit");

    const ArcEdge& arc = inverter.plan.arcs.front();
    Stimulus stimulus{arc.related_pin, arc.states.front().input_edge, arc.output_edge,
                      arc.states.front().state.levels, 0.1, 0.05};
    double ramp_end = 20e-12 + ramp_seconds(inverter.context, stimulus);
    PointTiming timing{ramp_end + 4e-9, 2e-12, 0};
    Prepared stopped = prepare(inverter.context, inverter.plan, stimulus, timing, false);
    Prepared full = stopped;
    full.request.stops.clear();
    PointTiming short_timing{ramp_end + 10e-12, 0.5e-12, 0};
    Prepared cut = prepare(inverter.context, inverter.plan, stimulus, short_timing, false);
    ASSERT_EQ(stopped.request.stops.size(), 1u);

    bm::spice::Measures stopped_measures, full_measures;
    std::string cut_error;
    bool cut_unsettled = false;
    std::vector<bm::spice::Profile> profiles;
    bm::spice::Job job{"stop", inverter.plan.deck, [&](bm::spice::JobContext& context) {
                           stopped_measures = context.measure(stopped.request);
                           profiles.push_back(context.profile());
                           full_measures = context.measure(full.request);
                           profiles.push_back(context.profile());
                           try {
                               context.measure(cut.request);
                           } catch (const bm::spice::MeasureError& error) {
                               cut_error = error.what();
                               cut_unsettled = cut.unsettled(error.partial);
                           }
                           profiles.push_back(context.profile());
                       }};
    auto outcomes = bm::spice::run_jobs({job}, pool);
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    ASSERT_EQ(profiles.size(), 3u);

    for (const char* name : {"t_out", "t_out_last", "t_lo", "t_hi"})
        EXPECT_EQ(stopped_measures.at(name), full_measures.at(name)) << name;
    double stopped_reached = profiles[0].reached;
    EXPECT_LT(stopped_reached, 0.5 * timing.tstop);
    // ngspice prints the last time to seven digits
    EXPECT_NEAR(profiles[1].reached - profiles[0].reached, timing.tstop, 1e-6 * timing.tstop);
    EXPECT_NO_THROW(stopped.evaluate(stopped_measures));

    EXPECT_NEAR(profiles[2].reached - profiles[1].reached, short_timing.tstop, 1e-6 * short_timing.tstop);
    EXPECT_TRUE(mentions(cut_error, "t_out")) << cut_error;
    EXPECT_TRUE(cut_unsettled);
}

// A run that aborted part way (a step too small) reads its last sample off
// the rail, and must go on to a finer step and Gear rather than a longer stop
TEST(MeasuredStop, OnlyARunThatReachedItsStopTimeIsUnsettled)
{
    KitInverter inverter;
    const ArcEdge& arc = inverter.plan.arcs.front();
    Stimulus stimulus{arc.related_pin, arc.states.front().input_edge, arc.output_edge,
                      arc.states.front().state.levels, 0.1, 0.05};
    Prepared prepared = prepare(inverter.context, inverter.plan, stimulus, PointTiming{1e-9, 1e-12, 0}, false);
    double vdd = inverter.context.corner.vdd;
    double rail = arc.output_edge == Edge::rise ? vdd : 0;
    double middle = vdd / 2;

    EXPECT_TRUE(prepared.unsettled({{"v_end", middle}, {"t_end", 1e-9}}));
    EXPECT_TRUE(prepared.unsettled({{"v_end", middle}, {"t_end", 1e-9 * (1 - 0.5e-6)}}));
    EXPECT_FALSE(prepared.unsettled({{"v_end", middle}, {"t_end", 1e-9 * (1 - 2e-6)}}));
    EXPECT_FALSE(prepared.unsettled({{"v_end", middle}, {"t_end", 0.4e-9}}));
    EXPECT_FALSE(prepared.unsettled({{"v_end", rail}, {"t_end", 1e-9}}));
    EXPECT_FALSE(prepared.unsettled({{"v_end", middle}}));
    EXPECT_FALSE(prepared.unsettled({{"t_end", 1e-9}}));
}
