// ============================================================================
// test_measure.cpp   .measure log parser
// ============================================================================
#include <gtest/gtest.h>

#include "spice/measure.h"

using bm::spice::MeasureError;
using bm::spice::parse_measures;

namespace {

const char* good_log =
    "ngspice 84 -> tran 1p 3n 0 3p\n"
    "No. of Data Rows : 1016\n"
    "  Measurements for Transient Analysis\n"
    "t_out               =  1.069262e-10 at=  1.069262e-10\n"
    "v_end               =  6.622893e-09\n"
    "q_a                 =   -6.07741e-15 from=  2.00000e-11 to=  3.00000e-09\n"
    "ngspice 85 -> destroy all\n";

std::string with_block(const std::string& lines)
{
    return "  Measurements for Transient Analysis\n" + lines + "ngspice 85 -> destroy all\n";
}

}  // namespace

TEST(Measure, ReadsEveryExpectedValue)
{
    auto measures = parse_measures(good_log, {"t_out", "v_end", "q_a"});
    EXPECT_DOUBLE_EQ(measures.at("t_out"), 1.069262e-10);
    EXPECT_DOUBLE_EQ(measures.at("v_end"), 6.622893e-09);
    EXPECT_DOUBLE_EQ(measures.at("q_a"), -6.07741e-15);
}

TEST(Measure, MissingMeasureFails)
{
    EXPECT_THROW(parse_measures(good_log, {"t_out", "t_lo"}), MeasureError);
}

TEST(Measure, DuplicatedMeasureFails)
{
    std::string log = with_block("t_out = 1e-10\nt_out = 2e-10\n");
    EXPECT_THROW(parse_measures(log, {"t_out"}), MeasureError);
}

TEST(Measure, NonFiniteValueFails)
{
    EXPECT_THROW(parse_measures(with_block("t_out = nan\n"), {"t_out"}), MeasureError);
    EXPECT_THROW(parse_measures(with_block("t_out = inf\n"), {"t_out"}), MeasureError);
}

TEST(Measure, GarbledLineFails)
{
    EXPECT_THROW(parse_measures(with_block("t_out = 1e-10\nthis is not a measure\n"), {"t_out"}), MeasureError);
    EXPECT_THROW(parse_measures(with_block("t_out = 1.0e-1x0\n"), {"t_out"}), MeasureError);
}

TEST(Measure, FailedMeasureFails)
{
    std::string log = with_block(
        "Error: measure  t_lo  trig(TRIG) : out of interval\n"
        " .measure tran t_lo when v(y)=0.3 cross=1 failed!\n"
        "t_out = 1e-10\n");
    try {
        parse_measures(log, {"t_out", "t_lo"});
        FAIL() << "a failed measure was accepted";
    } catch (const MeasureError& error) {
        // The measures that did parse are kept for the caller
        EXPECT_EQ(error.partial.count("t_out"), 1u);
    }
}

TEST(Measure, AbortedTransientFails)
{
    std::string log = "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n" + with_block("t_out = 1e-10\n");
    EXPECT_THROW(parse_measures(log, {"t_out"}), MeasureError);
}

TEST(Measure, LogWithoutBlockFails)
{
    EXPECT_THROW(parse_measures("ngspice 1 -> tran 1p 1n\n", {"t_out"}), MeasureError);
    EXPECT_THROW(parse_measures("", {"t_out"}), MeasureError);
}
