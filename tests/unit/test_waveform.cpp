// ============================================================================
// test_waveform.cpp   wrdata reader, interpolation and crossings
// ============================================================================
#include <gtest/gtest.h>

#include <fstream>

#include "scratch.h"
#include "spice/waveform.h"
#include "thrown.h"

using namespace bm::spice;

namespace {

const std::string header = " time              v(b)              v(c)             \n";
const std::string good_rows = " 0.0000000000e+00  0.0000000000e+00  1.8000000000e+00 \n"
                              " 1.0000000000e-13  4.5000000000e-01  1.2000000000e+00 \n"
                              " 2.0000000000e-13  9.0000000000e-01  6.0000000000e-01 \n";

std::string written(const std::string& folder_name, const std::string& text)
{
    std::string path = (fresh_folder(folder_name) / "run.data").string();
    std::ofstream(path) << text;
    return path;
}

// Message of reading the text back for nodes b and c up to 0.2 ps
std::string read_failure(const std::string& folder_name, const std::string& text,
                         const std::vector<std::string>& nodes = {"b", "c"})
{
    std::string path = written(folder_name, text);
    std::string message = thrown_message([&] { read_wrdata(path, nodes, 2e-13); });
    EXPECT_TRUE(mentions(message, path)) << message;
    return message;
}

}  // namespace

// ============================================================================
// Reader
// ============================================================================

TEST(Waveform, ReadsColumnsByCallerSpelling)
{
    std::string path = written("wrdata_good", header + good_rows);
    Waveforms waves = read_wrdata(path, {"C", "b"}, 2e-13);

    ASSERT_EQ(waves.time.size(), 3u);
    EXPECT_DOUBLE_EQ(waves.time[1], 1e-13);
    EXPECT_EQ(waves.nodes.size(), 2u);
    EXPECT_DOUBLE_EQ(waves.at("b")[2], 0.9);
    EXPECT_DOUBLE_EQ(waves.at("C")[1], 1.2);
    EXPECT_TRUE(mentions(thrown_message([&] { waves.at("c"); }), "c"));
}

TEST(Waveform, ReadFailuresNameFileAndLine)
{
    std::string missing = (fresh_folder("wrdata_missing") / "absent.data").string();
    EXPECT_TRUE(mentions(thrown_message([&] { read_wrdata(missing, {"b"}, 2e-13); }), missing));

    std::string message = read_failure("wrdata_node", header + good_rows, {"b", "d"});
    EXPECT_TRUE(mentions(message, ":1:") && mentions(message, "node d")) << message;

    // Line 3 carries the fault
    std::string garbled = header + " 0.0e+00 0.0e+00 1.8e+00\n 1.0e-13 4.5x-01 1.2e+00\n 2.0e-13 0.9 0.6\n";
    EXPECT_TRUE(mentions(read_failure("wrdata_garbled", garbled), ":3:"));

    std::string infinite = header + " 0.0e+00 0.0e+00 1.8e+00\n 1.0e-13 inf 1.2e+00\n 2.0e-13 0.9 0.6\n";
    EXPECT_TRUE(mentions(read_failure("wrdata_infinite", infinite), ":3:"));

    std::string short_row = header + " 0.0e+00 0.0e+00 1.8e+00\n 1.0e-13 4.5e-01\n 2.0e-13 0.9 0.6\n";
    EXPECT_TRUE(mentions(read_failure("wrdata_short_row", short_row), ":3:"));

    std::string falling = header + " 0.0e+00 0.0e+00 1.8e+00\n 1.0e-13 0.45 1.2\n 1.0e-13 0.9 0.6\n";
    EXPECT_TRUE(mentions(read_failure("wrdata_falling", falling), ":4:"));

    // Stops at 0.1 ps of 0.2 ps
    std::string truncated = header + " 0.0e+00 0.0e+00 1.8e+00\n 1.0e-13 0.45 1.2\n";
    EXPECT_TRUE(mentions(read_failure("wrdata_truncated", truncated), "tstop"));

    std::string single = header + " 2.0e-13 0.9 0.6\n";
    EXPECT_TRUE(mentions(read_failure("wrdata_single", single), "fewer than two"));
}

TEST(Waveform, LastRowWithinRelativeToleranceOfTstop)
{
    // 0.2 ps less 1e-7 relative passes, less 1e-5 relative fails
    std::string near = header + " 0.0 0.0 1.8\n 1.99999980e-13 0.9 0.6\n";
    EXPECT_EQ(read_wrdata(written("wrdata_near", near), {"b"}, 2e-13).time.size(), 2u);

    std::string short_stop = header + " 0.0 0.0 1.8\n 1.99998e-13 0.9 0.6\n";
    EXPECT_FALSE(thrown_message([&] { read_wrdata(written("wrdata_short", short_stop), {"b"}, 2e-13); }).empty());
}

// ============================================================================
// Interpolation and crossings
// ============================================================================

TEST(Waveform, ValueAtInterpolatesInsideSpanOnly)
{
    // 0.25 of the way from 1.0 to 3.0
    std::vector<double> time = {0.0, 1.0, 2.0};
    std::vector<double> values = {0.0, 1.0, 3.0};
    EXPECT_DOUBLE_EQ(value_at(time, values, 1.25), 1.5);
    EXPECT_DOUBLE_EQ(value_at(time, values, 0.5), 0.5);
    EXPECT_DOUBLE_EQ(value_at(time, values, 2.0), 3.0);
    EXPECT_FALSE(thrown_message([&] { value_at(time, values, -0.1); }).empty());
    EXPECT_FALSE(thrown_message([&] { value_at(time, values, 2.1); }).empty());
}

TEST(Waveform, FirstCrossingEitherSide)
{
    // Up through 1.0 at 0.5, down through it at 3.5
    std::vector<double> time = {0.0, 1.0, 2.0, 3.0, 4.0};
    std::vector<double> values = {0.0, 2.0, 2.0, 2.0, 0.0};
    EXPECT_DOUBLE_EQ(first_crossing(time, values, 1.0, 0.0), 0.5);
    EXPECT_DOUBLE_EQ(first_crossing(time, values, 1.0, 1.0), 3.5);
    EXPECT_TRUE(mentions(thrown_message([&] { first_crossing(time, values, 2.5, 0.0); }), "never"));
    EXPECT_FALSE(thrown_message([&] { first_crossing(time, values, 1.0, 3.6); }).empty());
}
