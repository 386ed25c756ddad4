// ============================================================================
// test_waveform_time.cpp   driver waveform lookup between and beyond grid points
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <stdexcept>
#include <string>
#include <utility>

#include "kit/kit_library.h"
#include "kit/liberty_parser.h"
#include "thrown.h"

using namespace bm::kit;

namespace {

// Three slews by four voltages, every time distinct and no row from zero, so
// a lookup in the wrong interval or along the wrong axis gives another value
DriverWaveform skewed_waveform()
{
    DriverWaveform waveform;
    waveform.template_name = "skewed_template";
    waveform.waveform_name = "skewed";
    waveform.slews    = {0.05, 0.2, 0.6};
    waveform.voltages = {0.1, 0.35, 0.7, 0.95};
    waveform.times    = {{0.011, 0.037, 0.068, 0.093},
                         {0.024, 0.081, 0.152, 0.213},
                         {0.057, 0.196, 0.415, 0.589}};
    return waveform;
}

// Bilinear value in the cell from slew row i and voltage column j, by corner
// weights rather than rows then columns
double hand_bilinear(const DriverWaveform& waveform, std::size_t i, std::size_t j, double slew, double voltage)
{
    const auto& t = waveform.times;
    double a = (slew - waveform.slews[i]) / (waveform.slews[i + 1] - waveform.slews[i]);
    double b = (voltage - waveform.voltages[j]) / (waveform.voltages[j + 1] - waveform.voltages[j]);
    return (1 - a) * (1 - b) * t[i][j] + (1 - a) * b * t[i][j + 1] + a * (1 - b) * t[i + 1][j] + a * b * t[i + 1][j + 1];
}

const std::string waveform_library = "tests/cases/kit/small_library.lib";

LibertyAttribute& waveform_item(LibertyGroup& library, const std::string& name)
{
    for (auto& group : library.groups)
        if (group.type == "normalized_driver_waveform")
            for (auto& attribute : group.attributes)
                if (attribute.name == name)
                    return attribute;
    throw std::runtime_error("no " + name + " in the normalized_driver_waveform");
}

}  // namespace

// ----------------------------------------------------------------------------
// Lookup
// ----------------------------------------------------------------------------

TEST(WaveformTime, ExactGridPoints)
{
    DriverWaveform waveform = skewed_waveform();
    for (std::size_t i = 0; i < waveform.slews.size(); ++i)
        for (std::size_t j = 0; j < waveform.voltages.size(); ++j)
            EXPECT_DOUBLE_EQ(waveform_time(waveform, waveform.slews[i], waveform.voltages[j]), waveform.times[i][j])
                << i << " " << j;
}

TEST(WaveformTime, OffTheGridInBothAxes)
{
    DriverWaveform waveform = skewed_waveform();
    struct Query {
        std::size_t i, j;
        double      slew, voltage;
    };
    const Query queries[] = {
        {0, 0, 0.12, 0.2},    // first interval of each
        {1, 1, 0.3, 0.5},     // last slew interval, middle voltage interval
        {1, 2, 0.45, 0.9},    // last interval of each
        {0, 2, 0.08, 0.81},   // first slew interval, last voltage interval
        {1, 2, 0.2, 0.8},     // grid slew, between voltages
        {1, 1, 0.4, 0.35},    // between slews, grid voltage
    };
    for (const auto& query : queries) {
        double hand = hand_bilinear(waveform, query.i, query.j, query.slew, query.voltage);
        EXPECT_NEAR(waveform_time(waveform, query.slew, query.voltage), hand, 1e-12)
            << "slew " << query.slew << " voltage " << query.voltage;
    }

    // The last-interval value is not the one the neighbouring cells would give
    double hand = hand_bilinear(waveform, 1, 2, 0.45, 0.9);
    EXPECT_GT(std::fabs(hand - hand_bilinear(waveform, 0, 2, 0.45, 0.9)), 1e-3);
    EXPECT_GT(std::fabs(hand - hand_bilinear(waveform, 1, 1, 0.45, 0.9)), 1e-3);
}

// The table is not extended: a slew or a voltage outside its index fails
TEST(WaveformTime, OutsideTheTableFails)
{
    DriverWaveform waveform = skewed_waveform();
    const std::pair<double, double> outside[] = {
        {0.03, 0.5}, {0.9, 0.5}, {0.3, 0.0}, {0.3, 1.0}, {0.01, 1.0}, {NAN, 0.5}, {0.3, NAN},
    };
    for (auto [slew, voltage] : outside) {
        std::string message = thrown_message([&] { waveform_time(waveform, slew, voltage); });
        EXPECT_TRUE(mentions(message, "outside")) << "slew " << slew << " voltage " << voltage << ": " << message;
    }

    // The corners themselves are inside, and a slew within a part in 10^6 of
    // an end takes that end's row
    EXPECT_DOUBLE_EQ(waveform_time(waveform, 0.05, 0.1), 0.011);
    EXPECT_DOUBLE_EQ(waveform_time(waveform, 0.6, 0.95), 0.589);
    EXPECT_DOUBLE_EQ(waveform_time(waveform, 0.05 * (1 - 0.9e-6), 0.35), 0.037);
    EXPECT_DOUBLE_EQ(waveform_time(waveform, 0.6 * (1 + 0.9e-6), 0.35), 0.196);
    for (double slew : {0.05 * (1 - 1.1e-6), 0.6 * (1 + 1.1e-6)}) {
        std::string message = thrown_message([&] { waveform_time(waveform, slew, 0.35); });
        EXPECT_TRUE(mentions(message, "outside index_1")) << slew << ": " << message;
    }
}

// ----------------------------------------------------------------------------
// Garbled tables
// ----------------------------------------------------------------------------

TEST(WaveformTime, GarbledTableFails)
{
    auto garbled = [](const std::function<void(DriverWaveform&)>& change) {
        DriverWaveform waveform = skewed_waveform();
        change(waveform);
        return thrown_message([&] { waveform_time(waveform, 0.3, 0.5); });
    };

    // Rows of the wrong length and the wrong number of rows
    std::string message = garbled([](DriverWaveform& w) { w.times[1].pop_back(); });
    EXPECT_TRUE(mentions(message, "entries for 4 voltages")) << message;
    message = garbled([](DriverWaveform& w) { w.times[2].push_back(0.7); });
    EXPECT_TRUE(mentions(message, "entries for 4 voltages")) << message;
    message = garbled([](DriverWaveform& w) { w.times.pop_back(); });
    EXPECT_TRUE(mentions(message, "2 rows for 3 slews")) << message;

    // Indices that repeat, fall back or are empty
    message = garbled([](DriverWaveform& w) { w.slews[2] = 0.2; });
    EXPECT_TRUE(mentions(message, "index_1 is not increasing")) << message;
    message = garbled([](DriverWaveform& w) { w.voltages = {0.1, 0.7, 0.35, 0.95}; });
    EXPECT_TRUE(mentions(message, "index_2 is not increasing")) << message;
    message = garbled([](DriverWaveform& w) {
        w.slews.clear();
        w.times.clear();
    });
    EXPECT_TRUE(mentions(message, "index_1 is empty")) << message;
}

// The reader refuses the same faults in a Liberty file
TEST(WaveformTime, GarbledLibertyTableFails)
{
    LibertyGroup library = parse_liberty_file(waveform_library);
    waveform_item(library, "values").values[1] = "0.0, 0.5";
    std::string message = thrown_message([&] { read_kit_header(library); });
    EXPECT_TRUE(mentions(message, "holds 2 entries for 3 voltages")) << message;

    library = parse_liberty_file(waveform_library);
    waveform_item(library, "index_2").values[0] = "0.0, 0.5, 0.5";
    message = thrown_message([&] { read_kit_header(library); });
    EXPECT_TRUE(mentions(message, "index_2 is not increasing")) << message;

    library = parse_liberty_file(waveform_library);
    waveform_item(library, "index_1").values[0] = "0.4, 0.1";
    message = thrown_message([&] { read_kit_header(library); });
    EXPECT_TRUE(mentions(message, "index_1 is not increasing")) << message;
}
