// ============================================================================
// test_liberty_writer.cpp   output limits and header of written Liberty
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

#include "char/arcs.h"
#include "char/liberty_writer.h"
#include "kit/corner.h"
#include "kit/kit_library.h"
#include "kit/liberty_parser.h"
#include "thrown.h"

using namespace bm::characterise;

namespace {

// Output slew over load, in ns, with a last row above the 1.5 ns limit. The
// row at 1.5 ns crosses between 0.1 and 0.3 pF: 0.1 + (1.5 - 1.2) / (2.4 - 1.2) * 0.2 = 0.15 pF.
// The 3 ns row would cross earlier and must not be read.
Table crossing_table()
{
    Table table;
    table.index_1 = {0.01, 0.5, 1.5, 3.0};
    table.index_2 = {0.001, 0.01, 0.1, 0.3};
    table.values  = {{0.02, 0.1, 0.9, 2.1}, {0.2, 0.3, 1.0, 2.2}, {0.3, 0.8, 1.2, 2.4}, {1.4, 1.6, 1.8, 3.0}};
    return table;
}

}  // namespace

// ----------------------------------------------------------------------------
// max_capacitance
// ----------------------------------------------------------------------------

TEST(SlewLimitedLoad, CrossesBetweenTwoLoads)
{
    EXPECT_NEAR(slew_limited_load(crossing_table(), 1.5), 0.15, 1e-12);
}

TEST(SlewLimitedLoad, NeverCrossingKeepsTheLastIndex)
{
    Table table = crossing_table();
    table.values[2] = {0.3, 0.5, 0.9, 1.4};
    EXPECT_DOUBLE_EQ(slew_limited_load(table, 1.5), 0.3);
}

// A slew exactly at the limit gives that load, and one just past it a load
// just short of it
TEST(SlewLimitedLoad, JustAtAndJustPastTheLimit)
{
    Table table = crossing_table();
    table.values[2][2] = 1.5;
    EXPECT_DOUBLE_EQ(slew_limited_load(table, 1.5), 0.1);
    table.values[2][2] = 1.5 + 1e-6;
    double load = slew_limited_load(table, 1.5);
    EXPECT_LT(load, 0.1);
    EXPECT_GT(load, 0.0999);
}

// Without a row at the limit, the largest slew below it is read
TEST(SlewLimitedLoad, RowOfTheLargestSlewBelowTheLimit)
{
    Table table = crossing_table();
    table.index_1 = {0.01, 0.5, 1.2, 3.0};
    EXPECT_NEAR(slew_limited_load(table, 1.5), 0.15, 1e-12);
    EXPECT_NEAR(slew_limited_load(table, 1.0), 0.01 + (1.0 - 0.3) / 0.7 * 0.09, 1e-12);
}

// The least over the pin's tables, whichever comes first
TEST(SlewLimitedLoad, LeastOverTablesInBothOrders)
{
    Table later = crossing_table();
    Table sooner = crossing_table();
    sooner.values[2] = {0.3, 0.9, 1.8, 2.4};   // 0.01 + (1.5 - 0.9) / 0.9 * 0.09 = 0.07 pF
    EXPECT_NEAR(slew_limited_load({&later, &sooner}, 1.5), 0.07, 1e-12);
    EXPECT_NEAR(slew_limited_load({&sooner, &later}, 1.5), 0.07, 1e-12);
}

TEST(SlewLimitedLoad, UnusableTablesFail)
{
    Table table = crossing_table();
    table.values[2][0] = 1.6;
    std::string message = thrown_message([&] { slew_limited_load(table, 1.5); });
    EXPECT_TRUE(mentions(message, "smallest load")) << message;

    table = crossing_table();
    message = thrown_message([&] { slew_limited_load(table, 0.005); });
    EXPECT_TRUE(mentions(message, "no input slew")) << message;

    table = crossing_table();
    table.values[2].pop_back();
    EXPECT_THROW(slew_limited_load(table, 1.5), std::runtime_error);

    table = crossing_table();
    table.values[2][1] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(slew_limited_load(table, 1.5), std::runtime_error);

    EXPECT_THROW(slew_limited_load(std::vector<const Table*>{}, 1.5), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Written file
// ----------------------------------------------------------------------------

// The small inverter written with the crossing table as its rise slew: the
// output's max_capacitance is the crossing, max_transition the header's
// default on every pin, and the corner-independent defaults are kept. An
// output with no capacitance of its own keeps the index as simulated.
TEST(LibertyWriter, OutputLimitsAndHeaderDefaults)
{
    auto library = bm::kit::parse_liberty_file("tests/cases/kit/small_library.lib");
    bm::kit::KitHeader header = bm::kit::read_kit_header(library);
    bm::kit::KitCell cell = bm::kit::read_kit_cell(library, "small_inv");
    bm::kit::Corner corner = bm::kit::parse_corner("tt_1v50_085C");

    Table flat = crossing_table();
    for (auto& row : flat.values)
        for (auto& value : row)
            value = 0.5;
    CellResult result;
    result.cell = cell.name;
    for (const auto& arc : plan_arcs(cell)) {
        ArcResult entry;
        entry.arc = arc;
        entry.delay = flat;
        entry.slew = arc.output_edge == Edge::rise ? crossing_table() : flat;
        result.arcs.push_back(entry);
    }
    result.capacitances = {{"A", 0.0013, 0.0014, "", "", 1}};

    std::string text = liberty_text(result, cell, header, corner, "tt_1v50_085C");
    size_t output = text.find("pin (\"Y\")");
    ASSERT_NE(output, std::string::npos);
    EXPECT_NE(text.find("max_capacitance : 0.15;", output), std::string::npos) << text;
    EXPECT_NE(text.find("index_2 (\"0.001, 0.01, 0.1, 0.3\");", output), std::string::npos) << text;
    EXPECT_NE(text.find("max_transition : 1.5;", output), std::string::npos);
    size_t input = text.find("pin (\"A\")");
    ASSERT_NE(input, std::string::npos);
    EXPECT_NE(text.find("max_transition : 1.5;", input), std::string::npos);
    EXPECT_LT(text.find("max_transition : 1.5;", input), output);
    for (const char* line : {"default_max_transition : 1.5;", "default_fanout_load : 1;",
                             "default_input_pin_cap : 0;", "default_output_pin_cap : 0;",
                             "default_inout_pin_cap : 0;", "in_place_swap_mode : \"match_footprint\";"})
        EXPECT_NE(text.find(line), std::string::npos) << line;

    // The written file reads back with the same defaults
    bm::kit::KitHeader back = bm::kit::read_kit_header(bm::kit::parse_liberty_text(text, "written"));
    EXPECT_DOUBLE_EQ(back.default_max_transition, 1.5);
    EXPECT_EQ(back.in_place_swap_mode, "match_footprint");
}
