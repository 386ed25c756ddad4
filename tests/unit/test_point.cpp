// ============================================================================
// test_point.cpp   point validity rules and the charge method
// ============================================================================
#include <gtest/gtest.h>

#include "char/characterise.h"

using namespace bm::characterise;

namespace {

// A falling output at 1.5 V whose input crossed at 100 ps
PointCheck falling_check()
{
    PointCheck check;
    check.vdd = 1.5;
    check.output_edge = Edge::fall;
    check.input_cross = 100e-12;
    check.input_slew = 20e-12;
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

TEST(ChargeMethod, CapacitanceFromChargeAndSign)
{
    // 7.5 fC over 1.5 V is 5 fF; a rising ramp gives a negative integral
    EXPECT_NEAR(charge_capacitance(-7.5e-15, 1.5, Edge::rise), 5e-15, 1e-21);
    EXPECT_NEAR(charge_capacitance(7.5e-15, 1.5, Edge::fall), 5e-15, 1e-21);
    EXPECT_THROW(charge_capacitance(7.5e-15, 1.5, Edge::rise), std::runtime_error);
    EXPECT_THROW(charge_capacitance(-7.5e-15, 1.5, Edge::fall), std::runtime_error);
    EXPECT_THROW(charge_capacitance(0.0, 1.5, Edge::fall), std::runtime_error);
}

TEST(StopEstimator, PrefersTheNextSmallerLoadOfTheSameSlewInBothOrders)
{
    // Two learned points: 1 kohm at (10 ps, 10 fF) and 4 kohm at (10 ps, 30 fF),
    // in both orders; a point at 10 ps and 20 fF takes the smaller load's
    PointValue fast{12e-12, 10e-12};
    PointValue slow{128e-12, 100e-12};
    for (bool swapped : {false, true}) {
        StopEstimator estimator;
        if (swapped)
            estimator.learn(10e-12, 30e-15, slow);
        estimator.learn(10e-12, 10e-15, fast);
        if (!swapped)
            estimator.learn(10e-12, 30e-15, slow);
        EXPECT_NEAR(estimator.resistance(10e-12, 20e-15), 12e-12 / 12e-15, 1e-6) << swapped;
        EXPECT_NEAR(estimator.resistance(10e-12, 40e-15), 128e-12 / 32e-15, 1e-6) << swapped;
    }

    // Nothing learned: a weak driver, so the stop time errs long
    StopEstimator empty;
    EXPECT_DOUBLE_EQ(empty.resistance(10e-12, 20e-15), 10e3);
}

TEST(CellList, MissingGarbledAndEmptyListsFail)
{
    EXPECT_THROW(read_cell_list("tests/cases/absent_cells.txt"), std::runtime_error);
    EXPECT_THROW(read_cell_list("tests/cases/char/two_names_a_line.txt"), std::runtime_error);
    EXPECT_THROW(read_cell_list("tests/cases/char/no_cells.txt"), std::runtime_error);
    EXPECT_EQ(read_cell_list("tests/cases/drivers.txt").size(), 6u);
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
