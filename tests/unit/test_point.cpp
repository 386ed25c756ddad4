// ============================================================================
// test_point.cpp   point validity rules and the charge method
// ============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "char/characterise.h"
#include "scratch.h"
#include "thrown.h"

namespace fs = std::filesystem;
using namespace bm::characterise;

namespace {

// A falling output at 1.5 V whose input crossed at 100 ps and ended at 110 ps
PointCheck falling_check()
{
    PointCheck check;
    check.vdd = 1.5;
    check.output_edge = Edge::fall;
    check.input_cross = 100e-12;
    check.input_slew = 20e-12;
    check.ramp_end = 110e-12;
    check.derate = 1.0;
    return check;
}

bm::spice::Measures falling_measures(double v_end)
{
    return {{"t_out", 130e-12}, {"t_out_last", 130e-12}, {"t_hi", 120e-12}, {"t_lo", 145e-12}, {"v_end", v_end}};
}

}  // namespace

TEST(Point, DelayAndSlewFromCrossings)
{
    PointValue value = evaluate_point(falling_measures(0.0), falling_check());
    EXPECT_NEAR(value.delay, 30e-12, 1e-18);
    EXPECT_NEAR(value.slew, 25e-12, 1e-18);
    EXPECT_NEAR(value.tail, 20e-12, 1e-18);
}

TEST(Point, SettleLimit)
{
    // 0.9% of 1.5 V from the rail passes, 1.1% fails as unsettled
    EXPECT_NO_THROW(evaluate_point(falling_measures(0.009 * 1.5), falling_check()));
    try {
        evaluate_point(falling_measures(0.011 * 1.5), falling_check());
        FAIL() << "an unsettled output was accepted";
    } catch (const PointFailure& failure) {
        EXPECT_TRUE(failure.unsettled);
    }

    // The same on a rising output, measured from the upper rail
    PointCheck rising = falling_check();
    rising.output_edge = Edge::rise;
    bm::spice::Measures measures = {{"t_out", 130e-12}, {"t_out_last", 130e-12}, {"t_lo", 120e-12},
                                    {"t_hi", 145e-12}, {"v_end", 1.5 * 0.991}};
    EXPECT_NO_THROW(evaluate_point(measures, rising));
    measures["v_end"] = 1.5 * 0.989;
    EXPECT_THROW(evaluate_point(measures, rising), PointFailure);
}

TEST(Point, SecondCrossingFails)
{
    auto measures = falling_measures(0.0);
    measures["t_out_last"] = 180e-12;
    EXPECT_THROW(evaluate_point(measures, falling_check()), PointFailure);
}

TEST(Point, SlewThresholdOrderMustMatchTheEdge)
{
    auto measures = falling_measures(0.0);
    std::swap(measures["t_hi"], measures["t_lo"]);
    EXPECT_THROW(evaluate_point(measures, falling_check()), PointFailure);
}

TEST(Point, OutputBeforeInputFails)
{
    // Allowed down to half a slew (10 ps) before the input crossing
    auto measures = falling_measures(0.0);
    measures["t_out"] = measures["t_out_last"] = 91e-12;
    EXPECT_NO_THROW(evaluate_point(measures, falling_check()));
    measures["t_out"] = measures["t_out_last"] = 89e-12;
    EXPECT_THROW(evaluate_point(measures, falling_check()), PointFailure);
}

TEST(Point, MissingMeasureFails)
{
    auto measures = falling_measures(0.0);
    measures.erase("t_lo");
    EXPECT_THROW(evaluate_point(measures, falling_check()), PointFailure);
}

TEST(ChargeMethod, ChargeMustCoverItsWindow)
{
    // Window ends at 1 ns; the output crossed its slew thresholds by 145 ps
    PointCheck check = falling_check();
    check.charge_measure = "q_a";
    check.charge_end = 1e-9;
    auto measures = falling_measures(0.0);
    measures["q_a"] = 7.5e-15;
    measures["q_a.to"] = 1e-9 * (1 + 0.9e-5);
    EXPECT_DOUBLE_EQ(evaluate_point(measures, check).charge, 7.5e-15);

    // An integral that ngspice cut short, or that reports no window, fails
    measures["q_a.to"] = 1e-9 * (1 - 1.1e-5);
    EXPECT_THROW(evaluate_point(measures, check), PointFailure);
    measures.erase("q_a.to");
    EXPECT_THROW(evaluate_point(measures, check), PointFailure);

    // An output still moving after the window ends fails, on either edge,
    // whichever slew threshold it crosses last
    check.charge_end = 140e-12;
    measures["q_a.to"] = 140e-12;
    EXPECT_THROW(evaluate_point(measures, check), PointFailure);
    PointCheck rising = check;
    rising.output_edge = Edge::rise;
    rising.vdd = 1.5;
    measures["v_end"] = 1.5;
    std::swap(measures["t_lo"], measures["t_hi"]);
    EXPECT_THROW(evaluate_point(measures, rising), PointFailure);
    rising.charge_end = measures["q_a.to"] = 150e-12;
    EXPECT_NO_THROW(evaluate_point(measures, rising));
}

TEST(ChargeMethod, CapacitanceFromChargeAndSign)
{
    // 7.5 fC over 1.5 V is 5 fF; a rising ramp gives a negative integral
    EXPECT_NEAR(charge_capacitance(-7.5e-15, 1.5, Edge::rise), 5e-15, 1e-21);
    EXPECT_NEAR(charge_capacitance(7.5e-15, 1.5, Edge::fall), 5e-15, 1e-21);
    EXPECT_THROW(charge_capacitance(7.5e-15, 1.5, Edge::rise), std::runtime_error);
    EXPECT_THROW(charge_capacitance(-7.5e-15, 1.5, Edge::fall), std::runtime_error);
    EXPECT_THROW(charge_capacitance(0.0, 1.5, Edge::fall), std::runtime_error);
}

TEST(EdgeEstimator, PrefersTheNextSmallerLoadOfTheSameSlewInBothOrders)
{
    // Two learned points: a 10 ps edge at (10 ps, 10 fF) and a 96 ps edge at
    // (10 ps, 30 fF), in both orders; a point at 10 ps and 20 fF takes the
    // smaller load's
    PointValue fast{12e-12, 10e-12, 2e-12};
    PointValue slow{128e-12, 96e-12, 100e-12};
    for (bool swapped : {false, true}) {
        EdgeEstimator estimator;
        if (swapped)
            estimator.learn(10e-12, 30e-15, slow);
        estimator.learn(10e-12, 10e-15, fast);
        if (!swapped)
            estimator.learn(10e-12, 30e-15, slow);
        EXPECT_NEAR(estimator.nearest(10e-12, 20e-15).edge, 10e-12 / 12e-15, 1e-6) << swapped;
        EXPECT_NEAR(estimator.nearest(10e-12, 40e-15).edge, 96e-12 / 32e-15, 1e-6) << swapped;
        // The later crossing, 100 ps after the ramp, is the output part there
        EXPECT_NEAR(estimator.nearest(10e-12, 40e-15).output, 100e-12 / 32e-15, 1e-6) << swapped;
    }

    // Nothing learned: a weak driver, so the stop time errs long
    EdgeEstimator empty;
    EXPECT_DOUBLE_EQ(empty.nearest(10e-12, 20e-15).output, 10e3);
    EXPECT_DOUBLE_EQ(empty.nearest(10e-12, 20e-15).edge, 10e3);
}

TEST(EdgeEstimator, SlowInputStopFollowsTheOutputNotTheRamp)
{
    // buf_8 at tt_100C_1v80, 1.77477 ns and 10.7722 fF: the output crosses
    // 418 ps after the input, within the 2.958 ns ramp, with a 54.9 ps edge.
    // The stop lies 20 edges after the ramp, not 20 delays.
    double slew = 1.77477e-9, load = 10.7722e-15, ramp = slew / 0.6;
    EdgeEstimator estimator;
    estimator.learn(slew, load, {418e-12, 54.9e-12, -1.06e-9});
    PointTiming timing = estimator.timing(slew, 20e-12 + ramp, load, StepLimits{});
    EXPECT_NEAR(timing.tstop, 20e-12 + ramp + 20 * 54.9e-12, 1e-15);
    EXPECT_NEAR(timing.edge, 54.9e-12, 1e-16);

    // The step follows the edge (54.9 ps / 40) where the stop is long, and
    // the stop (stop / 1000) where the edge is long beside it
    EXPECT_NEAR(timing.tmax, 54.9e-12 / 40, 1e-17);
    PointTiming coarse = estimator.timing(slew, 20e-12 + ramp, load, StepLimits{1000, 0.1});
    EXPECT_NEAR(coarse.tmax, coarse.tstop / 1000, 1e-18);
}

TEST(StepCheck, AgreementJustInsideAndJustPastEachLimit)
{
    // 0.5% of a 100 ps fine delay is 0.5 ps; the coarse run on either side
    PointValue fine{100e-12, 40e-12, 0};
    for (double sign : {1.0, -1.0}) {
        EXPECT_EQ(step_disagreement({100e-12 + sign * 0.49e-12, 40e-12, 0}, fine), "") << sign;
        EXPECT_NE(step_disagreement({100e-12 + sign * 0.51e-12, 40e-12, 0}, fine), "") << sign;
        // Slew on its own: 0.2 ps floor above 0.5% of 40 ps
        EXPECT_EQ(step_disagreement({100e-12, 40e-12 + sign * 0.19e-12, 0}, fine), "") << sign;
        EXPECT_NE(step_disagreement({100e-12, 40e-12 + sign * 0.21e-12, 0}, fine), "") << sign;
    }

    // Unequal values in both orders, the fine run giving the limit
    EXPECT_NE(step_disagreement({100.51e-12, 40e-12, 0}, fine), "");
    EXPECT_NE(step_disagreement(fine, {100.51e-12, 40e-12, 0}), "");
}

TEST(CellList, MissingGarbledAndEmptyListsFail)
{
    EXPECT_THROW(read_cell_list("tests/cases/absent_cells.txt"), std::runtime_error);
    EXPECT_THROW(read_cell_list("tests/cases/char/two_names_a_line.txt"), std::runtime_error);
    EXPECT_THROW(read_cell_list("tests/cases/char/no_cells.txt"), std::runtime_error);
    EXPECT_EQ(read_cell_list("tests/cases/drivers.txt").size(), 6u);
}

// A list that is not text, or names a cell twice, fails with the fault named
TEST(CellList, NotTextOrNamedTwiceFails)
{
    std::string message = thrown_message([] { read_cell_list("tests/cases/char/cell_twice.txt"); });
    EXPECT_TRUE(mentions(message, "names sky130_fd_sc_hd__inv_2 twice, on lines 2 and 4")) << message;

    fs::path folder = fresh_folder("cell_list");
    std::string binary = (folder / "binary.txt").string();
    {
        std::ofstream out(binary, std::ios::binary);
        out << "sky130_fd_sc_hd__inv_2\n" << std::string("\x00\x01", 2) << "\n";
    }
    message = thrown_message([&] { read_cell_list(binary); });
    EXPECT_TRUE(mentions(message, "is not a text file: byte 0x00 on line 2")) << message;

    std::string foreign = (folder / "foreign.txt").string();
    {
        std::ofstream out(foreign, std::ios::binary);
        out << "sky130_fd_sc_hd__inv_2\xc2\xb5\n";
    }
    message = thrown_message([&] { read_cell_list(foreign); });
    EXPECT_TRUE(mentions(message, "only letters, digits and '_'")) << message;
    EXPECT_EQ(message.find("\xc2"), std::string::npos) << "the message echoes the raw bytes";
    EXPECT_THROW(read_cell_list(folder.string()), std::runtime_error);
}

TEST(Units, UnknownUnitFails)
{
    bm::kit::KitHeader header;
    header.time_unit = "1ns";
    header.capacitive_load_unit = "pf";
    header.capacitive_load_scale = 1;
    Units units = library_units(header);
    EXPECT_DOUBLE_EQ(units.time, 1e-9);
    EXPECT_DOUBLE_EQ(units.capacitance, 1e-12);
    header.time_unit = "1fortnight";
    EXPECT_THROW(library_units(header), std::runtime_error);
}
