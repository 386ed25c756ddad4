// ============================================================================
// test_refine.cpp   grid refinement on synthetic tables
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>

#include "char/refine.h"

using namespace bm::characterise;

namespace {

// Triangle of height one on [left, right], peaking at the middle
double hat(double x, double left, double right)
{
    double middle = (left + right) / 2;
    if (x <= left || x >= right)
        return 0;
    return x < middle ? (x - left) / (middle - left) : (right - x) / (right - middle);
}

// Delay is 1 ns on the grid and bumps up between 1 and 2 and between 2 and 3,
// so that linear interpolation misses each midpoint by the given share of the
// simulated value
GridSimulator bumps(double first_miss, double second_miss)
{
    double first = 1 / (1 - first_miss) - 1;
    double second = 1 / (1 - second_miss) - 1;
    return [first, second](double slew, double) {
        return GridValue{1 + first * hat(slew, 1, 2) + second * hat(slew, 2, 3), 0.5};
    };
}

const std::vector<double> slews = {1, 2, 3};
const std::vector<double> loads = {0.1, 0.2};

}  // namespace

TEST(Refine, MissJustPastTheTriggerIsInsertedAndJustUnderIsNot)
{
    RefineResult result = refine_grid(slews, loads, bumps(0.026, 0.024), RefineLimits{});
    EXPECT_EQ(result.delay.index_1, (std::vector<double>{1, 1.5, 2, 3}));
    EXPECT_EQ(result.inserted_slews, 1);
    EXPECT_EQ(result.inserted_loads, 0);

    // What stays unseen is the 2.4% point, inside the arc bound
    EXPECT_TRUE(result.within_bound);
    EXPECT_DOUBLE_EQ(result.worst.slew, 2.5);
    EXPECT_NEAR(result.worst.error_pct(), 2.4, 1e-9);
}

TEST(Refine, SameResultWithTheMissesSwapped)
{
    RefineResult result = refine_grid(slews, loads, bumps(0.024, 0.026), RefineLimits{});
    EXPECT_EQ(result.delay.index_1, (std::vector<double>{1, 2, 2.5, 3}));
    EXPECT_DOUBLE_EQ(result.worst.slew, 1.5);
    EXPECT_NEAR(result.worst.error_pct(), 2.4, 1e-9);
}

TEST(Refine, CapKeepsTheLargerMissInBothOrders)
{
    RefineLimits limits;
    limits.max_points = 4;
    EXPECT_EQ(refine_grid(slews, loads, bumps(0.03, 0.04), limits).delay.index_1,
              (std::vector<double>{1, 2, 2.5, 3}));
    EXPECT_EQ(refine_grid(slews, loads, bumps(0.04, 0.03), limits).delay.index_1,
              (std::vector<double>{1, 1.5, 2, 3}));
}

TEST(Refine, MissLeftAtTheCapIsJudgedAgainstTheArcBound)
{
    RefineLimits limits;
    limits.max_points = 3;

    // 4.9% stays within the 5% bound, 5.1% does not; both are reported
    RefineResult inside = refine_grid(slews, loads, bumps(0.049, 0.0), limits);
    EXPECT_EQ(inside.inserted_slews, 0);
    EXPECT_TRUE(inside.within_bound);
    EXPECT_DOUBLE_EQ(inside.worst.slew, 1.5);
    EXPECT_NEAR(inside.worst.error_pct(), 4.9, 1e-9);

    RefineResult outside = refine_grid(slews, loads, bumps(0.051, 0.0), limits);
    EXPECT_FALSE(outside.within_bound);
    EXPECT_DOUBLE_EQ(outside.worst.slew, 1.5);
    EXPECT_EQ(outside.worst.table, "delay");
}

TEST(Refine, AbsoluteFloorForSmallValues)
{
    // 0.9 ps on a 10 ps delay is 9%, but under the 1 ps trigger and 2 ps bound
    GridSimulator small = [](double slew, double) {
        return GridValue{0.010 + 0.0009 / (1 - 0.0) * hat(slew, 1, 2), 0.5};
    };
    RefineResult result = refine_grid(slews, loads, small, RefineLimits{});
    EXPECT_EQ(result.inserted_slews, 0);
    EXPECT_TRUE(result.within_bound);
}

TEST(Refine, LoadAxisAndCellCentres)
{
    // A bump in load only is inserted in the load axis
    GridSimulator load_bump = [](double, double load) {
        return GridValue{1.0, 0.5 + 0.05 * hat(load, 0.1, 0.2)};
    };
    RefineResult result = refine_grid(slews, loads, load_bump, RefineLimits{});
    EXPECT_EQ(result.inserted_loads, 1);
    EXPECT_EQ(result.inserted_slews, 0);
    EXPECT_NEAR(result.slew.index_2[1], 0.15, 1e-12);
}

TEST(Refine, TooSmallGridFails)
{
    EXPECT_THROW(refine_grid({1}, loads, bumps(0, 0), RefineLimits{}), std::runtime_error);
}

TEST(Refine, TwistSeenOnlyAtACellCentreInsertsBothAxes)
{
    GridSimulator twist = [](double slew, double load) {
        return GridValue{1.0 + 0.1 * hat(slew, 1, 2) * hat(load, 0.1, 0.2), 0.5};
    };
    RefineResult result = refine_grid(slews, loads, twist, RefineLimits{});
    EXPECT_EQ(result.inserted_slews, 1);
    EXPECT_EQ(result.inserted_loads, 1);
    EXPECT_TRUE(result.within_bound);
}
