// ============================================================================
// test_three_state.cpp   three-state arcs, disable measure and benches
// ============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <tuple>

#include <fmt/format.h>

#include "char/disable_compare.h"
#include "char/liberty_writer.h"
#include "char/three_state.h"
#include "hand_deck.h"
#include "spice/session.h"
#include "thrown.h"

using namespace bm::characterise;

namespace {

// ebufn_2 as the kit writes it: Z = A, released while TE_B is high
bm::kit::KitCell ebufn_cell()
{
    bm::kit::KitCell cell;
    cell.name = "ebufn";
    for (const char* name : {"A", "TE_B"}) {
        bm::kit::KitPin pin;
        pin.name = name;
        pin.direction = "input";
        cell.pins.push_back(pin);
    }
    bm::kit::KitPin output;
    output.name = "Z";
    output.direction = "output";
    output.function = "(A)";
    output.three_state = "(TE_B)";
    for (auto [related, sense, type] : {std::tuple<const char*, const char*, const char*>{"A", "positive_unate",
                                                                                       "combinational"},
                                        {"TE_B", "negative_unate", "three_state_enable"},
                                        {"TE_B", "positive_unate", "three_state_disable"}}) {
        bm::kit::KitTiming timing;
        timing.related_pin = related;
        timing.timing_sense = sense;
        timing.timing_type = type;
        output.timings.push_back(timing);
    }
    cell.pins.push_back(output);
    return cell;
}

const ArcEdge& find_arc(const std::vector<ArcEdge>& arcs, const std::string& type, Edge edge)
{
    for (const auto& arc : arcs)
        if (arc.timing_type == type && arc.output_edge == edge)
            return arc;
    throw std::runtime_error("no " + type + " arc");
}

// How a point's evaluation ends
enum class PointVerdict { pass, fail, unsettled };

PointVerdict point_verdict(const std::function<void()>& evaluate)
{
    try {
        evaluate();
    } catch (const PointFailure& failure) {
        return failure.unsettled ? PointVerdict::unsettled : PointVerdict::fail;
    }
    return PointVerdict::pass;
}

// A disable point that passes every check: input at 28 ps, ramp end at 36 ps
DisableCheck passing_disable_check(double steady)
{
    DisableCheck check;
    check.steady = steady;
    check.input_cross = 28e-12;
    check.ramp_end = 36e-12;
    return check;
}

bm::spice::Measures passing_disable_measures(double steady)
{
    return {{"i_start", steady}, {"i_end", 0.05 * steady}, {"t_start", 40e-12}, {"t_off", 60e-12}};
}

}  // namespace

// ----------------------------------------------------------------------------
// Arc plan
// ----------------------------------------------------------------------------

TEST(ThreeStatePlan, StatesAndEdgesOfEachArc)
{
    auto cell = ebufn_cell();
    EXPECT_EQ(unsupported_reason(cell), "");
    auto arcs = plan_arcs(cell);
    ASSERT_EQ(arcs.size(), 6u);

    // A to Z only with the driver enabled
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const ArcEdge& arc = find_arc(arcs, "combinational", edge);
        ASSERT_EQ(arc.states.size(), 1u);
        EXPECT_EQ(state_text(arc.states[0].state.levels), "TE_B=0");
        EXPECT_EQ(arc.states[0].input_edge, edge);
    }

    // Enable: TE_B falls; Z rises with A high and falls with A low
    const ArcEdge& enable_rise = find_arc(arcs, "three_state_enable", Edge::rise);
    const ArcEdge& enable_fall = find_arc(arcs, "three_state_enable", Edge::fall);
    EXPECT_EQ(state_text(enable_rise.states.at(0).state.levels), "A=1");
    EXPECT_EQ(state_text(enable_fall.states.at(0).state.levels), "A=0");
    EXPECT_EQ(enable_rise.states[0].input_edge, Edge::fall);
    EXPECT_EQ(enable_fall.states[0].input_edge, Edge::fall);
    EXPECT_TRUE(enable_rise.driven_high);
    EXPECT_FALSE(enable_fall.driven_high);

    // Disable: TE_B rises; cell_rise is 0 to Z (A low), cell_fall 1 to Z (A high)
    const ArcEdge& disable_rise = find_arc(arcs, "three_state_disable", Edge::rise);
    const ArcEdge& disable_fall = find_arc(arcs, "three_state_disable", Edge::fall);
    EXPECT_EQ(state_text(disable_rise.states.at(0).state.levels), "A=0");
    EXPECT_EQ(state_text(disable_fall.states.at(0).state.levels), "A=1");
    EXPECT_EQ(disable_rise.states[0].input_edge, Edge::rise);
    EXPECT_EQ(disable_fall.states[0].input_edge, Edge::rise);
    EXPECT_FALSE(disable_rise.driven_high);
    EXPECT_TRUE(disable_fall.driven_high);
}

TEST(ThreeStatePlan, GarbledThreeStateAndMissingEnablePinFail)
{
    auto garbled = ebufn_cell();
    garbled.pins.back().three_state = "(TE_B";
    EXPECT_TRUE(mentions(thrown_message([&] { plan_arcs(garbled); }), "function \"(TE_B\""));

    // TE_B is gone from the pins while the three_state still names it
    auto missing = ebufn_cell();
    missing.pins.erase(missing.pins.begin() + 1);
    std::string message = thrown_message([&] { plan_arcs(missing); });
    EXPECT_TRUE(mentions(message, "three_state of Z names TE_B")) << message;

    // An enable group on an output that cannot be released
    auto plain = ebufn_cell();
    plain.pins.back().three_state = "";
    plain.pins.back().function = "(A&!TE_B)";
    plain.pins.back().timings.erase(plain.pins.back().timings.begin());
    message = thrown_message([&] { plan_arcs(plain); });
    EXPECT_TRUE(mentions(message, "no three_state")) << message;
}

TEST(ThreeStatePlan, EnablePinMustBeOneInputThatEnables)
{
    CharContext context;
    auto cell = ebufn_cell();
    CellPlan plan;
    plan.cell = &cell;
    plan.output = "Z";
    plan.inputs = {"A", "TE_B"};
    auto& three_state = cell.pins.back().three_state;

    // TE_B low enables Z, which then follows A
    EXPECT_FALSE(enabling_level(plan, "TE_B", {{"A", true}}));
    EXPECT_TRUE(driven_level(plan, "TE_B", {{"A", true}}));

    three_state = "(TE_B&A)";
    std::string message = thrown_message([&] { plan_three_state(context, plan); });
    EXPECT_TRUE(mentions(message, "exactly one input")) << message;

    three_state = "(Z)";
    message = thrown_message([&] { plan_three_state(context, plan); });
    EXPECT_TRUE(mentions(message, "not an input")) << message;

    three_state = "(TE_B&!TE_B)";
    message = thrown_message([&] { enabling_level(plan, "TE_B", {{"A", true}}); });
    EXPECT_TRUE(mentions(message, "does not enable")) << message;
}

// ----------------------------------------------------------------------------
// Disable measure
// ----------------------------------------------------------------------------

TEST(DisableMeasure, SteadyCurrentIsNonZeroAndOfTheDrivenSense)
{
    EXPECT_NO_THROW(check_steady_current(1.2e-4, true));
    EXPECT_NO_THROW(check_steady_current(-2.8e-4, false));
    EXPECT_THROW(check_steady_current(1.2e-4, false), std::runtime_error);
    EXPECT_THROW(check_steady_current(-2.8e-4, true), std::runtime_error);
    EXPECT_THROW(check_steady_current(0, true), std::runtime_error);
    EXPECT_THROW(check_steady_current(NAN, false), std::runtime_error);
}

TEST(DisableMeasure, FractionJustInsideAndJustPast)
{
    for (double steady : {-2.0e-4, 1.0e-4}) {
        DisableCheck check;
        check.steady = steady;
        check.input_cross = 28e-12;
        check.ramp_end = 36e-12;
        bm::spice::Measures measures{{"i_start", steady}, {"i_end", 0.099 * steady}, {"t_start", 40e-12},
                                     {"t_off", 60e-12}};
        PointValue value = evaluate_disable(measures, check);
        EXPECT_NEAR(value.delay, 32e-12, 1e-18);
        EXPECT_NEAR(value.slew, 20e-12, 1e-18);
        EXPECT_NEAR(value.tail, 24e-12, 1e-18);

        // Still above the fraction at the stop: the driver is not off, and a
        // longer stop may help
        measures["i_end"] = 0.101 * steady;
        try {
            evaluate_disable(measures, check);
            ADD_FAILURE() << "a current at 10.1% was taken as off";
        } catch (const PointFailure& failure) {
            EXPECT_TRUE(failure.unsettled);
        }
        measures["i_end"] = 0.099 * steady;

        // The current before the edge must be the steady one, within 1%
        measures["i_start"] = 1.02 * steady;
        EXPECT_THROW(evaluate_disable(measures, check), PointFailure);
        measures["i_start"] = 1.009 * steady;
        EXPECT_NO_THROW(evaluate_disable(measures, check));

        // A driver that turns off before the input threshold gives a negative delay
        measures["t_start"] = 10e-12;
        measures["t_off"] = 20e-12;
        EXPECT_NEAR(evaluate_disable(measures, check).delay, -8e-12, 1e-18);

        // The off level before the 90% level, and a missing measure, fail
        measures["t_off"] = 5e-12;
        EXPECT_THROW(evaluate_disable(measures, check), PointFailure);
        measures.erase("t_off");
        EXPECT_THROW(evaluate_disable(measures, check), PointFailure);
    }
}

TEST(DisableMeasure, SteadyCurrentJustEitherSideOfZero)
{
    EXPECT_NO_THROW(check_steady_current(1e-15, true));
    EXPECT_NO_THROW(check_steady_current(-1e-15, false));
    EXPECT_THROW(check_steady_current(-1e-15, true), std::runtime_error);
    EXPECT_THROW(check_steady_current(1e-15, false), std::runtime_error);
    EXPECT_THROW(check_steady_current(INFINITY, true), std::runtime_error);
    EXPECT_THROW(check_steady_current(-INFINITY, false), std::runtime_error);
}

// The current before the edge within 1% of the steady one, above and below
// it, for a driver pulling either way
TEST(DisableMeasure, SteadyLimitJustInsideAndJustPastOnBothSides)
{
    for (double steady : {-2.0e-4, 1.0e-4}) {
        DisableCheck check = passing_disable_check(steady);
        bm::spice::Measures measures = passing_disable_measures(steady);
        for (double share : {0.991, 1.009}) {
            measures["i_start"] = share * steady;
            EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::pass)
                << steady << " at " << share;
        }
        for (double share : {0.989, 1.011}) {
            measures["i_start"] = share * steady;
            EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail)
                << steady << " at " << share;
        }
        measures.erase("i_start");
        EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail);
    }
}

// The end current within the off fraction, in the sense of the steady
// current and past zero against it; a current past the fraction may settle
// on a longer stop
TEST(DisableMeasure, OffFractionJustInsideAndJustPastOnBothSides)
{
    for (double steady : {-2.0e-4, 1.0e-4}) {
        DisableCheck check = passing_disable_check(steady);
        bm::spice::Measures measures = passing_disable_measures(steady);
        for (double share : {0.099, -0.099}) {
            measures["i_end"] = share * steady;
            EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::pass)
                << steady << " at " << share;
        }
        for (double share : {0.101, -0.101}) {
            measures["i_end"] = share * steady;
            EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::unsettled)
                << steady << " at " << share;
        }

        // The fraction is taken from the check, not the default
        check.fraction = 0.05;
        measures["i_end"] = 0.049 * steady;
        EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::pass);
        measures["i_end"] = 0.051 * steady;
        EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::unsettled);

        measures.erase("i_end");
        EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail);
    }
}

// The off level must come after the 90% level, by any margin
TEST(DisableMeasure, OffAfterNinetyPercentInBothOrders)
{
    DisableCheck check = passing_disable_check(1.0e-4);
    bm::spice::Measures measures = passing_disable_measures(1.0e-4);
    measures["t_start"] = 40e-12;
    measures["t_off"] = 40.001e-12;
    EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::pass);
    measures["t_off"] = 40e-12;
    EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail);
    measures["t_off"] = 39.999e-12;
    EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail);
    measures["t_off"] = 60e-12;
    measures.erase("t_start");
    EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail);
}

// A charge point: the driver off by the window end, and the integral carried
// up to that end within 1e-5 of it
TEST(DisableMeasure, ChargeWindowJustInsideAndJustPast)
{
    constexpr double end = 1.0367e-9;
    DisableCheck check = passing_disable_check(1.0e-4);
    check.charge_measure = "q_te_b";
    check.charge_end = end;
    bm::spice::Measures measures = passing_disable_measures(1.0e-4);
    measures["q_te_b"] = 3.2e-15;
    measures["q_te_b.to"] = end;
    EXPECT_DOUBLE_EQ(evaluate_disable(measures, check).charge, 3.2e-15);

    // Turn-off time against the window end
    measures["t_off"] = end - 1e-15;
    EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::pass);
    measures["t_off"] = end + 1e-15;
    EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail);
    measures["t_off"] = 60e-12;

    // Integral end, short of the window and beyond it
    for (double share : {1 - 0.9e-5, 1 + 0.9e-5}) {
        measures["q_te_b.to"] = share * end;
        EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::pass) << share;
    }
    for (double share : {1 - 1.1e-5, 1 + 1.1e-5}) {
        measures["q_te_b.to"] = share * end;
        EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail) << share;
    }

    // Missing end and missing charge
    measures.erase("q_te_b.to");
    EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail);
    measures["q_te_b.to"] = end;
    measures.erase("q_te_b");
    EXPECT_EQ(point_verdict([&] { evaluate_disable(measures, check); }), PointVerdict::fail);
}

// ----------------------------------------------------------------------------
// Kit cell
// ----------------------------------------------------------------------------

namespace {

// The kit's ebufn_2 at tt_1v50_085C, its three decks and a pool
struct KitEbufn {
    CharContext             context;
    bm::kit::KitLibrary     library;
    CellPlan                plan;
    ThreeStatePlan          three_state;
    bm::spice::PoolSettings pool;

    KitEbufn()
    {
        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root)
            throw std::runtime_error("PDK_ROOT is not set");
        context.kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root);
        context.corner = bm::kit::parse_corner("tt_1v50_085C");
        context.corner_name = "tt_1v50_085C";
        library = bm::kit::read_kit_library(context.kit.lib_dir + "/sky130_fd_sc_hd__tt_100C_1v80.lib",
                                            {"sky130_fd_sc_hd__ebufn_2"});
        context.header = library.header;
        context.units = library_units(context.header);
        plan = plan_cell(context, library.cells.at("sky130_fd_sc_hd__ebufn_2"));
        three_state = plan_three_state(context, plan);
        pool.workers = 1;
        pool.quiet = true;
        pool.cache_folder = "";
        pool.run_root = fresh_folder("ebufn").string();
        pool.spiceinit = bm::spice::spiceinit_text(context.kit.model_library);
    }

    void run(const std::string& deck, const std::function<void(bm::spice::JobContext&)>& body)
    {
        auto outcomes = bm::spice::run_jobs({{"test", deck, body}}, pool);
        if (!outcomes.front().ok)
            throw std::runtime_error(outcomes.front().error);
    }
};

constexpr double first_slew = 0.01;        // ns
constexpr double first_load = 0.0032303;   // pF

}  // namespace

// Z sits at the rail opposite its enabled level when TE_B starts to move, and
// then crosses both slew thresholds
TEST(ThreeStateBench, EnableStartsFromTheOppositeRail)
{
    KitEbufn kit;
    kit.run(kit.three_state.enable_deck, [&](bm::spice::JobContext& job) {
        Bench bench = enable_bench(kit.context, kit.plan, kit.three_state);
        PointRunner runner(kit.context, bench, job, StepLimits{});
        for (bool high : {true, false}) {
            Edge edge = high ? Edge::rise : Edge::fall;
            Stimulus stimulus{"TE_B", Edge::fall, edge, {{"A", high}}, first_slew, first_load};
            PointOutcome outcome = runner.run(stimulus, "enable");
            double preset = high ? 0 : 1.5;
            EXPECT_NEAR(outcome.measures.at("v_preset"), preset, 0.01 * 1.5) << high;
            double low = outcome.measures.at("t_lo"), upper = outcome.measures.at("t_hi");
            EXPECT_GT(low, enable_ramp_start);
            EXPECT_TRUE(high ? upper > low : low > upper) << high;
            EXPECT_GT(outcome.value.delay, 0);
            std::printf("enable %s: delay %.2f ps, slew %.2f ps, Z at %.4f V when TE_B moves\n", high ? "rise" : "fall",
                        outcome.value.delay / 1e-12, outcome.value.slew / 1e-12, outcome.measures.at("v_preset"));
        }
    });
}

// A driver kept enabled (TE_B held low) fails the disable measure: its
// current never falls through 10% of the steady value, so t_off is never
// found, after the stop time has been doubled twice
TEST(ThreeStateBench, DriverKeptEnabledFailsTheDisableMeasure)
{
    KitEbufn kit;
    std::string kept_enabled;
    kit.run(kit.three_state.disable_deck, [&](bm::spice::JobContext& job) {
        SteadyCurrents steady;
        steady["A=0 TE_B=0"] = measure_steady_current(kit.context, kit.plan, kit.three_state, {{"A", false}}, job);
        Bench bench = disable_bench(kit.context, kit.plan, kit.three_state, steady);
        PointRunner runner(kit.context, bench, job, StepLimits{});

        // No pin ramps, so TE_B stays low and the driver stays on
        Stimulus held{"none", Edge::rise, Edge::rise, {{"A", false}, {"TE_B", false}}, first_slew, first_load};
        kept_enabled = thrown_message([&] { runner.run(held, "kept enabled"); });
    });
    EXPECT_TRUE(mentions(kept_enabled, "failed after 2 reruns")) << kept_enabled;
    EXPECT_TRUE(mentions(kept_enabled, "measure t_off failed")) << kept_enabled;
}

// ----------------------------------------------------------------------------
// Disable candidates against the release
// ----------------------------------------------------------------------------

namespace {

// One candidate and the release at the first grid point, both edges, as
// the disable comparison of `char` takes them
DisableComparison first_point_comparison(KitEbufn& kit, size_t candidate)
{
    auto disable = std::find_if(kit.plan.arcs.begin(), kit.plan.arcs.end(),
                                [](const ArcEdge& arc) { return arc.timing_type == "three_state_disable"; });
    if (disable == kit.plan.arcs.end())
        throw std::runtime_error("ebufn_2 has no disable arc");
    double load = disable->loads.front();

    DisablePoint point;
    point.slew = first_slew;
    point.load = load;
    point.delay.assign(std::size(disable_candidates), {NAN, NAN});
    auto stimulus = [load](bool high) {
        return Stimulus{"TE_B", Edge::rise, high ? Edge::fall : Edge::rise, {{"A", high}}, first_slew, load};
    };
    const DisableCandidate& hold = disable_candidates[candidate];
    kit.run(kit.three_state.disable_deck, [&](bm::spice::JobContext& job) {
        SteadyCurrents steady;
        for (bool high : {false, true})
            steady[high ? "A=1" : "A=0"] =
                measure_steady_current(kit.context, kit.plan, kit.three_state, {{"A", high}}, job, hold);
        Bench bench = disable_bench(kit.context, kit.plan, kit.three_state, steady, hold);
        PointRunner runner(kit.context, bench, job, StepLimits{});
        for (bool high : {false, true})
            point.delay[candidate][high] = runner.run(stimulus(high), hold.name).value.delay;
    });
    kit.run(kit.three_state.release_deck, [&](bm::spice::JobContext& job) {
        for (bool high : {false, true})
            point.release[high] = measure_release(kit.context, kit.plan, kit.three_state, stimulus(high), job);
    });
    DisableComparison comparison;
    comparison.points.push_back(point);
    return comparison;
}

// Prints the figures and returns the verdict; a passing candidate is also
// held to its band and edge order, which a factor of 2 either way or a
// swapped edge would leave
CandidateVerdict judge_first_point(KitEbufn& kit, size_t candidate)
{
    DisableComparison comparison = first_point_comparison(kit, candidate);
    const DisablePoint& point = comparison.points.front();
    for (int edge = 0; edge < 2; ++edge)
        std::printf("%s %s: candidate %.2f ps, release %.2f ps less switch %.2f ps = %.2f ps, ratio %.3f\n",
                    disable_candidates[candidate].name, edge ? "1 to Z" : "0 to Z", point.delay[candidate][edge] / 1e-12,
                    point.release[edge].release / 1e-12, point.release[edge].switch_move / 1e-12,
                    point.release[edge].net() / 1e-12, point.delay[candidate][edge] / point.release[edge].net());
    CandidateVerdict verdict = judge_candidate(comparison, candidate);
    std::printf("%s at the first point: %s\n", disable_candidates[candidate].name,
                verdict.pass ? "passes" : verdict.reason.c_str());
    if (verdict.pass) {
        for (int edge = 0; edge < 2; ++edge) {
            double ratio = point.delay[candidate][edge] / point.release[edge].net();
            EXPECT_GE(ratio, disable_ratio_low);
            EXPECT_LE(ratio, disable_ratio_high);
            for (double factor : {2.0, 0.5})
                EXPECT_FALSE(factor * ratio <= disable_ratio_high && factor * ratio >= disable_ratio_low)
                    << "a factor of " << factor << " would pass";
        }
        DisableComparison swapped = comparison;
        std::swap(swapped.points.front().release[0], swapped.points.front().release[1]);
        EXPECT_FALSE(judge_candidate(swapped, candidate).pass) << "swapped edges would pass";
    }
    return verdict;
}

}  // namespace

// The product's release and switch move at 10 ps and 3.23 fF against the
// hand-built decks tests/cases/spice/ebufn_2_release.sp and
// ebufn_2_switch_release.sp, within 1% each
TEST(DisableRelease, AgainstHandBuiltDecks)
{
    KitEbufn kit;
    std::map<bool, ReleaseFigures> ours;
    kit.run(kit.three_state.release_deck, [&](bm::spice::JobContext& job) {
        for (bool high : {false, true}) {
            Stimulus stimulus{"TE_B", Edge::rise, high ? Edge::fall : Edge::rise, {{"A", high}}, first_slew,
                              first_load};
            ours[high] = measure_release(kit.context, kit.plan, kit.three_state, stimulus, job);
        }
    });
    for (bool high : {false, true}) {
        std::map<std::string, std::string> tokens{{"@A@", high ? "1.5" : "0"},
                                                  {"@TARGET@", high ? "0" : "1.5"},
                                                  {"@MOVE@", high ? "-0.15" : "0.15"},
                                                  {"@PULL@", "30k"}};
        std::string log = run_hand_deck(kit.context.kit, "tests/cases/spice/ebufn_2_release.sp", tokens);
        double driven = log_value(log, "z_driven"), release = log_value(log, "release");
        tokens["@LEVEL@"] = fmt::format("{:.7g}", driven);
        log = run_hand_deck(kit.context.kit, "tests/cases/spice/ebufn_2_switch_release.sp", tokens);
        double switch_move = log_value(log, "switch_move");
        std::printf("%s to Z: driven %.4f V against %.4f V, release %.2f ps against %.2f ps, switch %.2f ps against "
                    "%.2f ps\n",
                    high ? "1" : "0", ours[high].driven, driven, ours[high].release / 1e-12, release / 1e-12,
                    ours[high].switch_move / 1e-12, switch_move / 1e-12);
        EXPECT_NEAR(ours[high].driven, driven, 1e-3);
        EXPECT_NEAR(ours[high].release, release, 0.01 * std::fabs(release));
        EXPECT_NEAR(ours[high].switch_move, switch_move, 0.01 * switch_move);
    }
}

// A driver kept enabled (TE_B held low) never lets Z make its move, so the
// release fails with the measure named
TEST(DisableRelease, DriverKeptEnabledFails)
{
    KitEbufn kit;
    std::string message;
    kit.run(kit.three_state.release_deck, [&](bm::spice::JobContext& job) {
        Stimulus held{"none", Edge::rise, Edge::rise, {{"A", false}, {"TE_B", false}}, first_slew, first_load};
        message = thrown_message([&] { measure_release(kit.context, kit.plan, kit.three_state, held, job); });
    });
    EXPECT_TRUE(mentions(message, "measure t_moved failed")) << message;
}

// hold_quarter passes at the first point; it fails at the middle and largest
// slews, where the release of 1 to Z comes before the threshold (signoff/pending)
TEST(DisableCandidate, HoldQuarterAtTheFirstPoint)
{
    KitEbufn kit;
    EXPECT_TRUE(judge_first_point(kit, 1).pass);
}

namespace {

// The LISTED MISS line that the ctest entry of a listed miss requires. It is
// printed only for the reason that signoff/pending records, a miss of the
// band or of the edge order at the first point, so a throw, another miss or
// a pass prints none and fails the entry.
void print_listed_miss(const CandidateVerdict& verdict)
{
    bool recorded = !verdict.pass && verdict.point == 0 &&
                    (verdict.miss == DisableMiss::band || verdict.miss == DisableMiss::order);
    if (recorded)
        std::printf("LISTED MISS project:char:three_state_disable: %s\n", verdict.reason.c_str());
}

}  // namespace

// Listed misses: these candidates fail at the first point (signoff/pending,
// project:char:three_state_disable), so ctest expects them to fail, for
// that reason only
TEST(ListedMiss, DisableHoldNearRailAgainstRelease)
{
    KitEbufn kit;
    CandidateVerdict verdict = judge_first_point(kit, 0);
    print_listed_miss(verdict);
    EXPECT_TRUE(verdict.pass) << verdict.reason;
}

TEST(ListedMiss, DisableAgainstReleaseThroughOnePull)
{
    KitEbufn kit;
    CandidateVerdict verdict = judge_first_point(kit, 2);
    print_listed_miss(verdict);
    EXPECT_TRUE(verdict.pass) << verdict.reason;
}

// The enable preset limit: Z 0.9% of the swing from its preset passes and
// 1.1% fails, on the evaluation the enable bench prepares
TEST(ThreeStateBench, EnablePresetJustInsideAndJustPast)
{
    KitEbufn kit;
    Bench bench = enable_bench(kit.context, kit.plan, kit.three_state);
    Stimulus stimulus{"TE_B", Edge::fall, Edge::rise, {{"A", true}}, first_slew, first_load};
    Prepared prepared = bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false);
    double input_cross = prepared.check.input_cross;
    bm::spice::Measures measures{{"t_out", input_cross + 50e-12}, {"t_out_last", input_cross + 50e-12},
                                 {"t_lo", input_cross + 30e-12},  {"t_hi", input_cross + 70e-12},
                                 {"v_end", 1.5},                  {"v_preset", 0.009 * 1.5}};
    EXPECT_NEAR(prepared.evaluate(measures).delay, 50e-12, 1e-18);
    measures["v_preset"] = 0.011 * 1.5;
    EXPECT_THROW(prepared.evaluate(measures), PointFailure);
    measures.erase("v_preset");
    EXPECT_THROW(prepared.evaluate(measures), PointFailure);
}

namespace {

// Enable-bench measures of a clean edge 50 ps after the input threshold
bm::spice::Measures enable_measures(const Prepared& prepared, bool rise, double vdd, double preset)
{
    double cross = prepared.check.input_cross;
    double first = cross + 30e-12, last = cross + 70e-12;
    return {{"t_out", cross + 50e-12},
            {"t_out_last", cross + 50e-12},
            {"t_lo", rise ? first : last},
            {"t_hi", rise ? last : first},
            {"v_end", rise ? vdd : 0},
            {"v_preset", preset}};
}

// Disabling-edge measures with Z held where the driver left it
bm::spice::Measures disabling_measures(const Prepared& prepared, double held)
{
    const std::string& charge = prepared.check.charge_measure;
    return {{charge, 2.1e-15}, {charge + ".to", prepared.check.charge_end}, {"v_preset", held}, {"v_end", held}};
}

}  // namespace

// The enable preset limit on both edges, with Z on either side of its preset
TEST(ThreeStateBench, EnablePresetOnBothEdgesAndSides)
{
    KitEbufn kit;
    double vdd = kit.context.corner.vdd;
    Bench bench = enable_bench(kit.context, kit.plan, kit.three_state);
    for (bool high : {true, false}) {
        Stimulus stimulus{"TE_B", Edge::fall, high ? Edge::rise : Edge::fall, {{"A", high}}, first_slew, first_load};
        Prepared prepared = bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false);
        double preset = high ? 0 : vdd;
        bm::spice::Measures measures = enable_measures(prepared, high, vdd, preset);
        EXPECT_NEAR(prepared.evaluate(measures).delay, 50e-12, 1e-18);
        for (double share : {-0.009, 0.009}) {
            measures["v_preset"] = preset + share * vdd;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high << share;
        }
        for (double share : {-0.011, 0.011}) {
            measures["v_preset"] = preset + share * vdd;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high << share;
        }
    }
}

// Z's final level and the charge window on the enable bench, both edges
TEST(ThreeStateBench, EnableSettleAndChargeWindowJustInsideAndJustPast)
{
    KitEbufn kit;
    double vdd = kit.context.corner.vdd;
    Bench bench = enable_bench(kit.context, kit.plan, kit.three_state);
    for (bool high : {true, false}) {
        Stimulus stimulus{"TE_B", Edge::fall, high ? Edge::rise : Edge::fall, {{"A", high}}, first_slew, first_load,
                          true};
        Prepared prepared = bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false);
        const std::string& charge = prepared.check.charge_measure;
        double end = prepared.check.charge_end;
        ASSERT_EQ(charge, "q_te_b");
        double preset = high ? 0 : vdd, rail = high ? vdd : 0;
        bm::spice::Measures measures = enable_measures(prepared, high, vdd, preset);
        measures[charge] = -4.4e-15;
        measures[charge + ".to"] = end;
        EXPECT_DOUBLE_EQ(prepared.evaluate(measures).charge, -4.4e-15);

        // Settle, short of the rail and beyond it
        for (double share : {-0.009, 0.009}) {
            measures["v_end"] = rail + share * vdd;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high << share;
        }
        for (double share : {-0.011, 0.011}) {
            measures["v_end"] = rail + share * vdd;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::unsettled)
                << high << share;
        }
        measures["v_end"] = rail;

        // Z's later slew threshold against the window end
        const char* later = high ? "t_hi" : "t_lo";
        double kept = measures[later];
        measures[later] = end - 1e-15;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high;
        measures[later] = end + 1e-15;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high;
        measures[later] = kept;

        // Integral end
        for (double share : {1 - 0.9e-5, 1 + 0.9e-5}) {
            measures[charge + ".to"] = share * end;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high << share;
        }
        for (double share : {1 - 1.1e-5, 1 + 1.1e-5}) {
            measures[charge + ".to"] = share * end;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high << share;
        }
        measures.erase(charge + ".to");
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high;
    }
}

// The disabling edge leaves Z where the driver held it: it must start within
// 1% of the swing of that level, above or below it
TEST(ThreeStateBench, DisablingEdgePresetJustInsideAndJustPast)
{
    KitEbufn kit;
    double vdd = kit.context.corner.vdd;
    Bench bench = disabling_charge_bench(kit.context, kit.plan, kit.three_state);
    for (bool high : {true, false}) {
        Stimulus stimulus{"TE_B", Edge::rise, high ? Edge::rise : Edge::fall, {{"A", high}}, first_slew, first_load,
                          true};
        Prepared prepared = bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false);
        double held = high ? vdd : 0;
        bm::spice::Measures measures = disabling_measures(prepared, held);
        PointValue value = prepared.evaluate(measures);
        EXPECT_DOUBLE_EQ(value.charge, 2.1e-15);
        EXPECT_DOUBLE_EQ(value.slew, ramp_seconds(kit.context, stimulus));
        for (double share : {-0.009, 0.009}) {
            measures["v_preset"] = held + share * vdd;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high << share;
        }
        for (double share : {-0.011, 0.011}) {
            measures["v_preset"] = held + share * vdd;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high << share;
        }
        measures.erase("v_preset");
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high;
    }
}

// The kick of the disabling edge: Z must end short of the slew threshold on
// its side (80% of 1.5 V when held high, 20% when held low), here 0.1% of the
// swing either side of it
TEST(ThreeStateBench, DisablingEdgeKickJustInsideAndJustPast)
{
    KitEbufn kit;
    double vdd = kit.context.corner.vdd;
    Bench bench = disabling_charge_bench(kit.context, kit.plan, kit.three_state);
    for (bool high : {true, false}) {
        Stimulus stimulus{"TE_B", Edge::rise, high ? Edge::rise : Edge::fall, {{"A", high}}, first_slew, first_load,
                          true};
        Prepared prepared = bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false);
        double held = high ? vdd : 0;
        double limit = high ? 1.2 : 0.3;
        double step = 0.001 * vdd;
        bm::spice::Measures measures = disabling_measures(prepared, held);

        // A 71 mV kick (tt_1v50_085C, A low) passes at either held level
        measures["v_end"] = high ? held - 0.071 : held + 0.071;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high;
        measures["v_end"] = high ? limit + step : limit - step;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high;
        measures["v_end"] = high ? limit - step : limit + step;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high;
        measures.erase("v_end");
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high;
    }
}

TEST(ThreeStateBench, DisablingEdgeChargeWindowJustInsideAndJustPast)
{
    KitEbufn kit;
    Bench bench = disabling_charge_bench(kit.context, kit.plan, kit.three_state);
    Stimulus stimulus{"TE_B", Edge::rise, Edge::rise, {{"A", true}}, first_slew, first_load, true};
    Prepared prepared = bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false);
    const std::string& charge = prepared.check.charge_measure;
    double end = prepared.check.charge_end;
    bm::spice::Measures measures = disabling_measures(prepared, kit.context.corner.vdd);
    EXPECT_FALSE(prepared.unsettled(measures));
    for (double share : {1 - 0.9e-5, 1 + 0.9e-5}) {
        measures[charge + ".to"] = share * end;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << share;
    }
    for (double share : {1 - 1.1e-5, 1 + 1.1e-5}) {
        measures[charge + ".to"] = share * end;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << share;
    }
    measures.erase(charge + ".to");
    EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail);
    measures[charge + ".to"] = end;
    measures.erase(charge);
    EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail);

    // The disabling edge is run for its charge alone
    stimulus.charge = false;
    EXPECT_THROW(bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false), std::runtime_error);
}

// The disable bench's own check: the steady current of the point's state,
// the default off fraction, and the charge window from the ramp
TEST(ThreeStateBench, DisableLimitsOnThePreparedPoint)
{
    KitEbufn kit;
    SteadyCurrents steady{{"A=0", -2.8e-4}, {"A=1", 1.2e-4}};
    Bench bench = disable_bench(kit.context, kit.plan, kit.three_state, steady);
    for (bool high : {false, true}) {
        Stimulus stimulus{"TE_B", Edge::rise, high ? Edge::fall : Edge::rise, {{"A", high}}, first_slew, first_load,
                          true};
        Prepared prepared = bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false);
        double current = steady.at(high ? "A=1" : "A=0");
        double cross = input_cross(kit.context, stimulus, disable_ramp_start);
        double end = disable_ramp_start + ramp_seconds(kit.context, stimulus) + charge_settle;
        bm::spice::Measures measures{{"i_start", current},           {"i_end", 0.05 * current},
                                     {"t_start", cross + 10e-12},    {"t_off", cross + 30e-12},
                                     {"q_te_b", 1.7e-15},            {"q_te_b.to", end}};
        PointValue value = prepared.evaluate(measures);
        EXPECT_NEAR(value.delay, 30e-12, 1e-18);
        EXPECT_DOUBLE_EQ(value.charge, 1.7e-15);

        // Steady limit
        for (double share : {0.991, 1.009}) {
            measures["i_start"] = share * current;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high << share;
        }
        for (double share : {0.989, 1.011}) {
            measures["i_start"] = share * current;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high << share;
        }
        measures["i_start"] = current;

        // Off fraction, in the verdict and in the rerun decision
        for (double share : {0.099, -0.099}) {
            measures["i_end"] = share * current;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high << share;
            EXPECT_FALSE(prepared.unsettled({{"i_end", share * current}})) << high << share;
        }
        for (double share : {0.101, -0.101}) {
            measures["i_end"] = share * current;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::unsettled)
                << high << share;
            EXPECT_TRUE(prepared.unsettled({{"i_end", share * current}})) << high << share;
        }
        EXPECT_FALSE(prepared.unsettled({}));
        measures["i_end"] = 0.05 * current;

        // Turn-off against the window end
        measures["t_off"] = end - 1e-15;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << high;
        measures["t_off"] = end + 1e-15;
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << high;
    }

    // A state whose steady current was never measured
    steady.erase("A=1");
    Stimulus unmeasured{"TE_B", Edge::rise, Edge::fall, {{"A", true}}, first_slew, first_load};
    std::string message =
        thrown_message([&] { bench.prepare(unmeasured, PointTiming{3e-9, 1e-12, 10e-12}, false); });
    EXPECT_TRUE(mentions(message, "no steady current")) << message;
}

// Z's own capacitance: the integral carried up to 1 ns after the holding
// source's ramp, within 1e-5 of that end
TEST(ThreeStateBench, OutputChargeWindowJustInsideAndJustPast)
{
    KitEbufn kit;
    Bench bench = output_charge_bench(kit.context, kit.plan, kit.three_state);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        Stimulus stimulus{"Z", edge, edge, {{"A", true}, {"TE_B", true}}, first_slew, first_load, true};
        Prepared prepared = bench.prepare(stimulus, PointTiming{3e-9, 1e-12, 10e-12}, false);
        double ramp = ramp_seconds(kit.context, stimulus);
        double end = disable_ramp_start + ramp + charge_settle;
        bm::spice::Measures measures{{"q_output", -4.8e-15}, {"q_output.to", end}};
        PointValue value = prepared.evaluate(measures);
        EXPECT_DOUBLE_EQ(value.charge, -4.8e-15);
        EXPECT_DOUBLE_EQ(value.slew, ramp);
        for (double share : {1 - 0.9e-5, 1 + 0.9e-5}) {
            measures["q_output.to"] = share * end;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::pass) << share;
        }
        for (double share : {1 - 1.1e-5, 1 + 1.1e-5}) {
            measures["q_output.to"] = share * end;
            EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail) << share;
        }
        measures.erase("q_output.to");
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail);
        measures["q_output.to"] = end;
        measures.erase("q_output");
        EXPECT_EQ(point_verdict([&] { prepared.evaluate(measures); }), PointVerdict::fail);
    }
}

// The writer puts Z's capacitance on the three-state output, refuses an
// output without one, and leaves out a group whose arcs are not written
namespace {

// ebufn_2 as char would hand it to the writer: every arc with the same two
// tables, the disable arcs left out, and Z's capacitance of each edge
CellResult ebufn_result(const KitEbufn& kit, const Table& delay, const Table& slew, double rise, double fall)
{
    CellResult result;
    result.cell = "sky130_fd_sc_hd__ebufn_2";
    for (const auto& arc : kit.plan.arcs) {
        ArcResult entry;
        entry.arc = arc;
        entry.delay = delay;
        entry.slew = slew;
        entry.left_out = arc.timing_type == "three_state_disable" ? "no candidate passes" : "";
        result.arcs.push_back(entry);
    }
    result.capacitances = {{"A", 0.0013, 0.0014, "", "", 1}, {"TE_B", 0.0031, 0.0033, "", "", 2}};
    result.output_capacitances = {{"Z", rise, fall, "", "", 2}};
    return result;
}

}  // namespace

TEST(ThreeStateWriter, OutputCapacitanceAndLeftOutGroup)
{
    KitEbufn kit;
    const auto& cell = kit.library.cells.at("sky130_fd_sc_hd__ebufn_2");
    Table table;
    table.index_1 = {0.01, 1.5};
    table.index_2 = {0.0032303, 0.134576};
    table.values = {{0.1, 0.2}, {0.3, 0.4}};
    CellResult result = ebufn_result(kit, table, table, 0.0032, 0.0030);

    std::string text = liberty_text(result, cell, kit.context.header, kit.context.corner, "tt_1v50_085C");
    size_t z = text.find("pin (\"Z\")");
    ASSERT_NE(z, std::string::npos);
    EXPECT_NE(text.find("capacitance : 0.0031;", z), std::string::npos);
    EXPECT_NE(text.find("rise_capacitance : 0.0032;", z), std::string::npos);
    EXPECT_NE(text.find("fall_capacitance : 0.003;", z), std::string::npos);
    EXPECT_NE(text.find("three_state_enable"), std::string::npos);
    EXPECT_EQ(text.find("three_state_disable"), std::string::npos);

    result.output_capacitances.clear();
    std::string message = thrown_message([&] {
        liberty_text(result, cell, kit.context.header, kit.context.corner, "tt_1v50_085C");
    });
    EXPECT_TRUE(mentions(message, "three-state output Z has no measured capacitance")) << message;
}

// The tables are simulated with the external capacitor on Z and written with
// the whole net as their index: each edge's tables add Z's capacitance of
// that edge, and max_capacitance is the least crossing on the written index,
// whichever edge has the larger capacitance
TEST(ThreeStateWriter, IndexIsTheWholeNet)
{
    KitEbufn kit;
    const auto& cell = kit.library.cells.at("sky130_fd_sc_hd__ebufn_2");

    // The 1.5 ns row reaches 1.5 ns halfway between the last two loads, at
    // 0.0081193 + 0.5 * 0.1237264 = 0.0699825 pF external
    Table delay, slew;
    delay.index_1 = slew.index_1 = {0.01, 1.5};
    delay.index_2 = slew.index_2 = {0.0005, 0.0081193, 0.1318457};
    delay.values = {{0.1, 0.2, 0.9}, {0.3, 0.4, 1.1}};
    slew.values = {{0.05, 0.2, 1.0}, {0.5, 1.0, 2.0}};

    for (auto [rise, fall] : {std::pair{0.0032, 0.0030}, std::pair{0.0030, 0.0032}}) {
        CellResult result = ebufn_result(kit, delay, slew, rise, fall);

        std::string text = liberty_text(result, cell, kit.context.header, kit.context.corner, "tt_1v50_085C");
        auto library = bm::kit::parse_liberty_text(text, "written");
        const auto* z = library.child("cell", cell.name)->child("pin", "Z");
        ASSERT_NE(z, nullptr);
        EXPECT_NEAR(z->number("max_capacitance"), 0.0699825 + 0.0030, 1e-9) << rise << " " << fall;

        auto timings = z->children("timing");
        ASSERT_EQ(timings.size(), 2u);
        for (const auto* timing : timings)
            for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
                bool rising = table == std::string("cell_rise") || table == std::string("rise_transition");
                double own = rising ? rise : fall;
                const auto* group = timing->children(table).at(0);
                // Six significant digits, as written
                auto index = bm::kit::parse_number_list(group->find("index_2")->values.at(0));
                ASSERT_EQ(index.size(), 3u);
                for (size_t column = 0; column < index.size(); ++column)
                    EXPECT_NEAR(index[column], delay.index_2[column] + own, 5e-6 * index[column])
                        << timing->text("timing_type") << " " << table << " " << column;
                EXPECT_EQ(bm::kit::parse_number_list(group->find("index_1")->values.at(0)), delay.index_1);
            }

        // The disable tables of the report carry the same index
        auto groups = bm::kit::parse_liberty_text("library (report) {\n" + left_out_groups(result) + "}\n", "report");
        auto disable = groups.children("timing");
        ASSERT_EQ(disable.size(), 1u);
        for (const char* table : {"cell_rise", "cell_fall"}) {
            double own = table == std::string("cell_rise") ? rise : fall;
            auto index = bm::kit::parse_number_list(disable[0]->children(table).at(0)->find("index_2")->values.at(0));
            ASSERT_EQ(index.size(), 3u);
            for (size_t column = 0; column < index.size(); ++column)
                EXPECT_NEAR(index[column], delay.index_2[column] + own, 5e-6 * index[column]) << table << column;
        }
    }
}

// The committed sample at tt_1v50_085C was simulated at the kit's index less
// the kit's Z capacitance: each written index less Z's written capacitance of
// its edge gives the kit's external load back, to six digits
TEST(ThreeStateWriter, SampleIndexLessZIsTheKitsExternalLoad)
{
    KitEbufn kit;
    std::vector<double> external;
    for (const auto& arc : kit.plan.arcs)
        if (arc.timing_type == "combinational")
            external = arc.loads;
    ASSERT_FALSE(external.empty());
    EXPECT_NEAR(external.front(), 0.0005003, 1e-12);

    auto sample = bm::kit::parse_liberty_file("samples/lib/tt_1v50_085C/sky130_fd_sc_hd__ebufn_2.lib");
    const auto* z = sample.child("cell", "sky130_fd_sc_hd__ebufn_2")->child("pin", "Z");
    ASSERT_NE(z, nullptr);
    int tables = 0;
    for (const auto* timing : z->children("timing"))
        for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
            bool rising = table == std::string("cell_rise") || table == std::string("rise_transition");
            double own = z->number(rising ? "rise_capacitance" : "fall_capacitance");
            auto index = bm::kit::parse_number_list(timing->children(table).at(0)->find("index_2")->values.at(0));
            EXPECT_NEAR(index.front() - own, external.front(), 2e-8) << timing->text("timing_type") << " " << table;
            EXPECT_NEAR(index.back() - own, external.back(), 2e-6) << timing->text("timing_type") << " " << table;
            ++tables;
        }
    EXPECT_EQ(tables, 8);
}

// Z with the driver off, as `char` takes it, against a hand-built deck in
// each state of A (tests/cases/spice/ebufn_2_z_cap.sp)
TEST(ThreeStateBench, OutputCapacitanceAgainstAHandBuiltDeck)
{
    KitEbufn kit;
    std::map<std::pair<bool, Edge>, double> ours;
    kit.run(kit.three_state.disable_deck, [&](bm::spice::JobContext& job) {
        Bench bench = output_charge_bench(kit.context, kit.plan, kit.three_state);
        PointRunner runner(kit.context, bench, job, StepLimits{});
        for (bool high : {false, true})
            for (Edge edge : {Edge::rise, Edge::fall}) {
                Stimulus stimulus{"Z", edge, edge, {{"A", high}, {"TE_B", true}}, first_slew, first_load, true};
                double charge = runner.run(stimulus, "Z capacitance").value.charge;
                ours[{high, edge}] = charge_capacitance(charge, 1.5, edge) / 1e-15;
            }
    });
    for (bool high : {false, true}) {
        std::string log = run_hand_deck(kit.context.kit, "tests/cases/spice/ebufn_2_z_cap.sp",
                                        {{"@A@", high ? "1.5" : "0"}});
        double rise = -log_value(log, "q_rise") / 1.5 / 1e-15;
        double fall = log_value(log, "q_fall") / 1.5 / 1e-15;
        double our_rise = ours[{high, Edge::rise}], our_fall = ours[{high, Edge::fall}];
        std::printf("Z with A=%d: rise %.4f fF against %.4f fF, fall %.4f fF against %.4f fF\n", high ? 1 : 0,
                    our_rise, rise, our_fall, fall);
        EXPECT_NEAR(our_rise, rise, 0.01 * rise);
        EXPECT_NEAR(our_fall, fall, 0.01 * fall);
    }
}

// The stimulus load C is the capacitor on Z: A to Z at one point
// against a hand-built deck with 10.8496 fF on Z (tests/cases/spice/ebufn_2_a_to_z.sp)
TEST(ThreeStateBench, LoadRuleAgainstAHandBuiltDeck)
{
    KitEbufn kit;
    double slew = 0.0531329, load = 0.0108496;
    std::map<Edge, PointValue> ours;
    kit.run(kit.plan.deck, [&](bm::spice::JobContext& job) {
        Bench bench = combinational_bench(kit.context, kit.plan);
        PointRunner runner(kit.context, bench, job, StepLimits{});
        for (Edge edge : {Edge::rise, Edge::fall})
            ours[edge] = runner.run({"A", edge, edge, {{"TE_B", false}}, slew, load}, "load rule").value;
    });

    std::string log = run_hand_deck(kit.context.kit, "tests/cases/spice/ebufn_2_a_to_z.sp", {});
    std::map<Edge, PointValue> hand;
    hand[Edge::rise] = {log_value(log, "t_rise") - 64.2774e-12, log_value(log, "t_rise_hi") - log_value(log, "t_rise_lo"),
                        0, 0};
    hand[Edge::fall] = {log_value(log, "t_fall") - 3.0642774e-9, log_value(log, "t_fall_lo") - log_value(log, "t_fall_hi"),
                        0, 0};
    for (Edge edge : {Edge::rise, Edge::fall}) {
        std::printf("A to Z %s: delay %.3f ps against %.3f ps, slew %.3f ps against %.3f ps\n", edge_name(edge),
                    ours[edge].delay / 1e-12, hand[edge].delay / 1e-12, ours[edge].slew / 1e-12,
                    hand[edge].slew / 1e-12);
        EXPECT_NEAR(ours[edge].delay, hand[edge].delay, 0.01 * hand[edge].delay);
        EXPECT_NEAR(ours[edge].slew, hand[edge].slew, 0.01 * hand[edge].slew);
    }
}

// TE_B as `char` takes it, against a hand-built deck in each state of A
// (tests/cases/spice/ebufn_2_te_b_cap.sp). The two edges lie more than 2%
// apart, so a 1% match on each also catches a rise taken as a fall.
TEST(ThreeStateBench, EnablePinCapacitanceAgainstAHandBuiltDeck)
{
    KitEbufn kit;
    PinCapacitance slot;
    StepSummary steps;
    std::map<std::pair<bool, Edge>, double> ours;

    // The per-state points below repeat the job's own requests, so a fresh
    // cache returns them without a second simulation
    kit.pool.cache_folder = fresh_folder("ebufn_cache").string();
    kit.run(kit.three_state.enable_deck, [&](bm::spice::JobContext& job) {
        // The job as `char` runs it
        enable_pin_capacitance_job(kit.context, kit.plan, kit.three_state, slot, steps).body(job);
        int simulated = job.points_simulated();

        // Each state on the job's benches
        Bench enabling = enable_bench(kit.context, kit.plan, kit.three_state);
        Bench disabling = disabling_charge_bench(kit.context, kit.plan, kit.three_state);
        for (Edge edge : {Edge::fall, Edge::rise}) {
            PointRunner runner(kit.context, edge == Edge::fall ? enabling : disabling, job, StepLimits{});
            for (bool high : {false, true}) {
                Stimulus stimulus{"TE_B", edge, high ? Edge::rise : Edge::fall, {{"A", high}}, first_slew,
                                  first_load, true};
                double charge = runner.run(stimulus, "TE_B capacitance").value.charge;
                ours[{high, edge}] = charge_capacitance(charge, 1.5, edge) / 1e-15;
            }
        }
        std::printf("job: %d points simulated, per state: %d more\n", simulated, job.points_simulated() - simulated);
    });

    std::string log = run_hand_deck(kit.context.kit, "tests/cases/spice/ebufn_2_te_b_cap.sp", {});
    std::map<Edge, double> hand_largest;
    for (bool high : {false, true})
        for (Edge edge : {Edge::rise, Edge::fall}) {
            std::string name = std::string("q_") + edge_name(edge) + (high ? "_a1" : "_a0");
            double value = charge_capacitance(log_value(log, name), 1.5, edge) / 1e-15;
            hand_largest[edge] = std::max(hand_largest[edge], value);
            std::printf("TE_B %s with A=%d: %.4f fF against %.4f fF\n", edge_name(edge), high ? 1 : 0,
                        ours[{high, edge}], value);
        }

    // Largest over states, as written
    std::map<Edge, double> written{{Edge::rise, slot.rise * kit.context.units.capacitance / 1e-15},
                                   {Edge::fall, slot.fall * kit.context.units.capacitance / 1e-15}};
    for (Edge edge : {Edge::rise, Edge::fall}) {
        std::printf("TE_B %s, largest: %.4f fF (%s) against %.4f fF\n", edge_name(edge), written[edge],
                    (edge == Edge::rise ? slot.rise_state : slot.fall_state).c_str(), hand_largest[edge]);
        EXPECT_NEAR(written[edge], hand_largest[edge], 0.01 * hand_largest[edge]) << edge_name(edge);
    }

    double apart = std::fabs(hand_largest[Edge::rise] - hand_largest[Edge::fall]);
    std::printf("hand rise and fall %.2f%% apart\n", 100 * apart / hand_largest[Edge::fall]);
    EXPECT_GT(apart, 0.02 * hand_largest[Edge::fall]);
}
