// ============================================================================
// test_measure.cpp   meas log parser
// ============================================================================
#include <gtest/gtest.h>

#include "spice/measure.h"

using bm::spice::MeasureError;
using bm::spice::parse_measures;

namespace {

// As ngspice 45 prints a point in `ngspice -p`: each command echoed at its
// prompt, and a marker echoed before each meas command
const char* good_log =
    "ngspice 84 -> alter cload=1.07722e-14\n"
    "ngspice 85 -> tran 1p 3n 0 3p\n"
    "No. of Data Rows : 1016\n"
    "ngspice 86 -> echo @@meas t_out\n"
    "@@meas t_out\n"
    "ngspice 87 -> meas tran t_out when v(X)=0.9 cross=1\n"
    "t_out               =  1.069262e-10\n"
    "ngspice 88 -> echo @@meas v_end\n"
    "@@meas v_end\n"
    "ngspice 89 -> meas tran v_end find v(X) at=2.997e-09\n"
    "v_end               =  6.622893e-09\n"
    "ngspice 90 -> echo @@meas q_a\n"
    "@@meas q_a\n"
    "ngspice 91 -> meas tran q_a integ i(vin_a) from=2e-11 to=3e-09\n"
    "q_a                 =   -6.07741e-15 from=  2.00000e-11 to=  3.00000e-09\n"
    "ngspice 92 -> destroy all\n";

// One measure command with its marker and the lines it printed
std::string measure(const std::string& name, const std::string& lines)
{
    return "ngspice 93 -> echo @@meas " + name + "\n@@meas " + name + "\nngspice 94 -> meas tran " + name
         + " when v(X)=0.9 cross=1\n" + lines;
}

}  // namespace

TEST(Measure, ReadsEveryExpectedValue)
{
    auto measures = parse_measures(good_log, {"t_out", "v_end", "q_a"});
    EXPECT_DOUBLE_EQ(measures.at("t_out"), 1.069262e-10);
    EXPECT_DOUBLE_EQ(measures.at("v_end"), 6.622893e-09);
    EXPECT_DOUBLE_EQ(measures.at("q_a"), -6.07741e-15);

    // The integral's window is kept beside it
    EXPECT_DOUBLE_EQ(measures.at("q_a.from"), 2e-11);
    EXPECT_DOUBLE_EQ(measures.at("q_a.to"), 3e-09);
}

TEST(Measure, GarbledFieldFails)
{
    EXPECT_THROW(parse_measures(measure("q_a", "q_a = -6e-15 from= 2e-11 to= 3e-0x9\n"), {"q_a"}), MeasureError);
}

TEST(Measure, MissingMeasureFails)
{
    EXPECT_THROW(parse_measures(good_log, {"t_out", "t_lo"}), MeasureError);
}

TEST(Measure, DuplicatedMeasureFails)
{
    std::string log = measure("t_out", "t_out = 1e-10\n") + measure("t_out", "t_out = 2e-10\n");
    EXPECT_THROW(parse_measures(log, {"t_out"}), MeasureError);
    EXPECT_THROW(parse_measures(measure("t_out", "t_out = 1e-10\nt_out = 2e-10\n"), {"t_out"}), MeasureError);
}

TEST(Measure, NonFiniteValueFails)
{
    EXPECT_THROW(parse_measures(measure("t_out", "t_out = nan\n"), {"t_out"}), MeasureError);
    EXPECT_THROW(parse_measures(measure("t_out", "t_out = inf\n"), {"t_out"}), MeasureError);
}

TEST(Measure, GarbledLineFails)
{
    EXPECT_THROW(parse_measures(measure("t_out", "t_out = 1e-10\nthis is not a measure\n"), {"t_out"}),
                 MeasureError);
    EXPECT_THROW(parse_measures(measure("t_out", "t_out = 1.0e-1x0\n"), {"t_out"}), MeasureError);
}

TEST(Measure, ValueUnderAnotherMeasuresCommandFails)
{
    // A result line must name the measure whose command printed it
    EXPECT_THROW(parse_measures(measure("t_out", "t_lo = 1e-10\n"), {"t_lo"}), MeasureError);
}

TEST(Measure, FailedMeasureFails)
{
    // As ngspice 45 prints a crossing that never happens
    std::string log = measure("t_out", "t_out = 1e-10\n")
                    + measure("t_lo",
                              "\n"
                              "Error: measure  t_lo  when(WHEN) : out of interval\n"
                              " meas tran t_lo when v(X)=0.36 cross=2 failed!\n"
                              "\n");
    try {
        parse_measures(log, {"t_out", "t_lo"});
        FAIL() << "a failed measure was accepted";
    } catch (const MeasureError& error) {
        // The measures that did parse are kept for the caller
        EXPECT_EQ(error.partial.count("t_out"), 1u);
        EXPECT_EQ(error.partial.count("t_lo"), 0u);
    }

    // A failure printed with no Error line still fails
    EXPECT_THROW(parse_measures(measure("t_lo", "\tmeasure 't_lo'  failed\n"), {"t_lo"}), MeasureError);
}

TEST(Measure, AlterOrRunErrorFails)
{
    std::string alter = "ngspice 83 -> alter @vin_b[pwl]=[ 0 0 1e-9 0 ]\n"
                        "Error: no such device or model name vin_b\n";
    EXPECT_THROW(parse_measures(alter + good_log, {"t_out"}), MeasureError);

    std::string aborted = "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n";
    EXPECT_THROW(parse_measures(aborted + good_log, {"t_out"}), MeasureError);
}

TEST(Measure, LogWithoutMeasureCommandFails)
{
    EXPECT_THROW(parse_measures("ngspice 1 -> tran 1p 1n\nt_out = 1e-10\n", {"t_out"}), MeasureError);
    EXPECT_THROW(parse_measures("", {"t_out"}), MeasureError);
}

// A command longer than the prompt's line is redrawn after a carriage return
// with cursor moves and its last character, as ngspice 45 printed it for
// q_output under TERM=xterm; the value still belongs to its marker
TEST(Measure, RedrawnLongCommandIsStillItsMeasure)
{
    std::string redraw = "\r\x1b[A";
    for (int column = 0; column < 80; ++column)
        redraw += "\x1b[C";
    redraw += "\x1b[K9";
    std::string log = "ngspice 10103 -> echo @@meas q_output\n@@meas q_output\n"
                      "ngspice 10104 -> meas tran q_output integ i(vhold) from=2e-11 to=1.036666667e-09 "
                    + redraw + "\n"
                      "q_output            =  -4.70588e-15 from=  2.00000e-11 to=  1.03667e-09\n";
    auto measures = parse_measures(log, {"q_output"});
    EXPECT_DOUBLE_EQ(measures.at("q_output"), -4.70588e-15);
    EXPECT_DOUBLE_EQ(measures.at("q_output.to"), 1.03667e-09);

    // A value line itself garbled by escapes still fails
    EXPECT_THROW(parse_measures(measure("t_out", "t_out \x1b[C= 1.0e-10 junk\n"), {"t_out"}), MeasureError);

    // With the line editor scrolling instead, the echoed command loses its
    // head after the return; the marker still names the measure
    std::string scrolled = "ngspice 10024 -> echo @@meas q_output\n@@meas q_output\n"
                           "ngspice 10025 -> \r<output integ i(vhold) from=2e-11 to=1.036666667e-09\n"
                           "q_output            =  -4.70588e-15 from=  2.00000e-11 to=  1.03667e-09\n";
    EXPECT_DOUBLE_EQ(parse_measures(scrolled, {"q_output"}).at("q_output"), -4.70588e-15);
}
