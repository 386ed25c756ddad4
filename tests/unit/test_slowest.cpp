// ============================================================================
// test_slowest.cpp   slowest side state picker and its tables
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>

#include "char/slowest.h"

using namespace bm::characterise;

TEST(SlowestState, LargestDelayInBothOrders)
{
    EXPECT_EQ(slowest_state({{1.0, 9.0}, {2.0, 1.0}}), 1);
    EXPECT_EQ(slowest_state({{2.0, 1.0}, {1.0, 9.0}}), 0);
    EXPECT_EQ(slowest_state({{1.0, 0}, {3.0, 0}, {2.0, 0}}), 1);

    // Equal delays keep the first state
    EXPECT_EQ(slowest_state({{2.0, 5.0}, {2.0, 1.0}}), 0);

    EXPECT_THROW(slowest_state({}), std::runtime_error);
    EXPECT_THROW(slowest_state({{1.0, 0}, {NAN, 0}}), std::runtime_error);
}

TEST(SlowestState, DelayAndSlewComeFromTheSameState)
{
    GridSimulator first = [](double, double) { return GridValue{5.0, 100.0}; };
    GridSimulator second = [](double, double) { return GridValue{6.0, 1.0}; };
    auto simulate = slowest_of({first, second});
    GridValue value = simulate(0.1, 0.1);
    EXPECT_EQ(value.delay, 6.0);
    EXPECT_EQ(value.slew, 1.0);
    EXPECT_EQ(value.state, 1);

    auto swapped = slowest_of({second, first});
    value = swapped(0.1, 0.1);
    EXPECT_EQ(value.slew, 1.0);
    EXPECT_EQ(value.state, 0);
}

// Two states whose delays cross along the slew axis: the first is slower
// at small slews, the second at large ones. Each written point holds the
// slower state's delay and that state's own slew, so the tables mix states.
TEST(SlowestState, StatesThatSwapAcrossTheGridMixInTheTable)
{
    auto first = [](double slew, double load) { return GridValue{10 + 1 * slew + 2 * load, 100 + slew}; };
    auto second = [](double slew, double load) { return GridValue{4 + 3 * slew + 2 * load, 200 + slew}; };
    auto simulate = slowest_of({first, second});

    RefineLimits limits;
    limits.levels = 0;
    auto result = refine_grid({0, 1, 2, 4, 5}, {0, 1, 2}, simulate, limits);

    int from_first = 0, from_second = 0;
    for (size_t i = 0; i < result.delay.index_1.size(); ++i)
        for (size_t j = 0; j < result.delay.index_2.size(); ++j) {
            double slew = result.delay.index_1[i];
            double load = result.delay.index_2[j];
            GridValue a = first(slew, load), b = second(slew, load);
            bool second_slower = b.delay > a.delay;
            EXPECT_EQ(result.states[i][j], second_slower ? 1 : 0) << slew << " " << load;
            EXPECT_EQ(result.delay.values[i][j], std::max(a.delay, b.delay));
            EXPECT_EQ(result.slew.values[i][j], second_slower ? b.slew : a.slew);
            (second_slower ? from_second : from_first)++;
        }
    // Slews 0, 1 and 2 from the first state (tie at 3 not on the grid), 4 and 5 from the second
    EXPECT_EQ(from_first, 9);
    EXPECT_EQ(from_second, 6);
}

TEST(LargestIndex, UnequalValuesInBothOrders)
{
    EXPECT_EQ(largest_index({3.76, 3.98}), 1);
    EXPECT_EQ(largest_index({3.98, 3.76}), 0);
    EXPECT_EQ(largest_index({1.0, 1.0}), 0);
    EXPECT_THROW(largest_index({}), std::runtime_error);
    EXPECT_THROW(largest_index({1.0, INFINITY}), std::runtime_error);
}

// Where the slowest state changes between grid points, the slew table steps
// from one state's slew to the other's, and halving the interval cannot
// remove a step. Refinement ends with the step between slews 3 and 3.5, where
// no level looks, so the midpoint of every interval whose ends came from
// different states is run: slews 20% apart then miss by about 8% there and
// the arc fails the 5% bound.
TEST(SlowestState, SlewStepAtACrossingIsJudgedByTheArcBound)
{
    auto first = [](double slew, double) { return GridValue{10 + 1 * slew, 100}; };
    auto second = [](double slew, double) { return GridValue{4 + 3 * slew, 120}; };
    auto simulate = slowest_of({first, second});

    RefineLimits limits;
    limits.bound_abs = 0;
    auto result = refine_grid({0, 1, 2, 4, 5}, {0, 1, 2}, simulate, limits);
    EXPECT_FALSE(result.within_bound);
    EXPECT_EQ(result.worst.table, "slew");
    EXPECT_GT(result.worst.error_pct(), 5);
    EXPECT_GT(result.worst.slew, 3);
    EXPECT_LT(result.worst.slew, 3.5);
    EXPECT_EQ(result.crossing_points, 3);

    // Slews 1% apart step by less than the bound
    auto near = [](double slew, double) { return GridValue{4 + 3 * slew, 101}; };
    auto close = refine_grid({0, 1, 2, 4, 5}, {0, 1, 2}, slowest_of({first, near}), limits);
    EXPECT_TRUE(close.within_bound);
}
