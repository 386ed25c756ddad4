// ============================================================================
// test_table.cpp   bilinear interpolation of NLDM tables
// ============================================================================
#include <gtest/gtest.h>

#include "char/table.h"

using bm::characterise::Table;

namespace {

// Nine values that all differ, on unequal intervals
Table sample()
{
    Table table;
    table.index_1 = {0.01, 0.05, 0.25};
    table.index_2 = {0.001, 0.004, 0.016};
    table.values = {{1.0, 2.0, 7.0},
                    {3.0, 5.0, 11.0},
                    {4.0, 9.0, 20.0}};
    return table;
}

}  // namespace

TEST(Table, GridPointsReturnTheirValues)
{
    Table table = sample();
    EXPECT_DOUBLE_EQ(table.at(0.01, 0.001), 1.0);
    EXPECT_DOUBLE_EQ(table.at(0.25, 0.016), 20.0);
    EXPECT_DOUBLE_EQ(table.at(0.05, 0.004), 5.0);
}

TEST(Table, OffGridInBothAxes)
{
    // x = 0.03 is half way in [0.01, 0.05], y = 0.002 a third of the way in
    // [0.001, 0.004]: 0.5*(1-1/3)*1 + 0.5*(1-1/3)*3 + 0.5*(1/3)*2 + 0.5*(1/3)*5
    EXPECT_NEAR(sample().at(0.03, 0.002), 2.5, 1e-12);
}

TEST(Table, LastIntervalOfEachAxis)
{
    // x = 0.15 half way in [0.05, 0.25], y = 0.013 three quarters in
    // [0.004, 0.016]: 0.5*0.25*5 + 0.5*0.25*9 + 0.5*0.75*11 + 0.5*0.75*20
    EXPECT_NEAR(sample().at(0.15, 0.013), 13.375, 1e-12);
}

TEST(Table, OutsideTheAxesFails)
{
    EXPECT_THROW(sample().at(0.3, 0.002), std::runtime_error);
    EXPECT_THROW(sample().at(0.03, 0.0005), std::runtime_error);
}

TEST(Table, RaggedTableFails)
{
    Table table = sample();
    table.values[1].pop_back();
    EXPECT_THROW(table.at(0.03, 0.002), std::runtime_error);
}
