// ============================================================================
// test_liberty.cpp   Liberty parser, kit header and cell reader
// ============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>

#include "kit/kit_library.h"
#include "kit/liberty_parser.h"
#include "thrown.h"

using namespace bm::kit;

namespace {

const std::string small_library = "tests/cases/kit/small_library.lib";

// The tt_100C_1v80 file, parsed once for the suite
class KitLiberty : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        const char* root = std::getenv("PDK_ROOT");
        if (!root || !*root)
            return;
        path    = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib";
        library = new LibertyGroup(parse_liberty_file(path));
    }

    static void TearDownTestSuite()
    {
        delete library;
        library = nullptr;
    }

    void SetUp() override { ASSERT_NE(library, nullptr) << "PDK_ROOT is not set"; }

    static KitCell cell(const std::string& name) { return read_kit_cell(*library, "sky130_fd_sc_hd__" + name); }

    static std::string   path;
    static LibertyGroup* library;
};

std::string   KitLiberty::path;
LibertyGroup* KitLiberty::library = nullptr;

}  // namespace

// ============================================================================
// Parser
// ============================================================================
TEST(LibertyParser, MissingFile)
{
    std::string message = thrown_message([] { parse_liberty_file("tests/cases/kit/absent.lib"); });
    EXPECT_TRUE(mentions(message, "tests/cases/kit/absent.lib")) << message;
}

TEST(LibertyParser, GarbledLineNamesLine)
{
    std::string message = thrown_message([] { parse_liberty_file("tests/cases/kit/garbled_line.lib"); });
    EXPECT_TRUE(mentions(message, "garbled_line.lib:6:")) << message;
}

TEST(LibertyParser, UnclosedGroup)
{
    std::string message = thrown_message([] { parse_liberty_text("library (x) {\n  a : 1;\n", "text"); });
    EXPECT_TRUE(mentions(message, "text:1:")) << message;
}

TEST(LibertyParser, AttributeKinds)
{
    LibertyGroup library = parse_liberty_text(
        "library (\"demo\") {\n"
        "  define(sim_opt, timing, string);  /* kept */\n"
        "  capacitive_load_unit(1.0, \"pf\");\n"
        "  wire_load_mode : top ; // bare value\n"
        "  table (\"t\") {\n"
        "    index_1(\"0.01, 0.02\");\n"
        "    values(\"1, 2\", \\\n"
        "           \"3, 4\");\n"
        "  }\n"
        "}\n",
        "demo");

    EXPECT_EQ(library.args, std::vector<std::string>{"demo"});
    EXPECT_EQ(library.find("define")->values.size(), 3u);
    EXPECT_EQ(library.find("capacitive_load_unit")->values, (std::vector<std::string>{"1.0", "pf"}));
    EXPECT_EQ(library.text("wire_load_mode"), "top");
    EXPECT_EQ(library.find("wire_load_mode")->line, 4);

    const LibertyGroup* table = library.child("table", "t");
    ASSERT_NE(table, nullptr);
    EXPECT_EQ(table->line, 5);
    EXPECT_EQ(table->find("index_1")->values, std::vector<std::string>{"0.01, 0.02"});
    EXPECT_EQ(table->find("values")->values, (std::vector<std::string>{"1, 2", "3, 4"}));
    EXPECT_THROW(table->text("absent"), std::runtime_error);
}

TEST(LibertyParser, NumberList)
{
    EXPECT_EQ(parse_number_list("0.01, 0.023"), (std::vector<double>{0.01, 0.023}));
    EXPECT_EQ(parse_number_list("1 2,3"), (std::vector<double>{1, 2, 3}));
    EXPECT_THROW(parse_number_list("0.01, 0.0x3"), std::runtime_error);
    EXPECT_THROW(parse_number_list("0.01,, 0.02"), std::runtime_error);
}

// ============================================================================
// Header reader
// ============================================================================
TEST(KitHeaderReader, SmallFileRamp)
{
    KitHeader header = read_kit_header(parse_liberty_file(small_library));
    EXPECT_EQ(header.capacitive_load_unit, "ff");
    EXPECT_EQ(header.voltage_map.size(), 2u);

    // 10 to 90% with derate 0.5: ramp = slew / 0.8 / 0.5
    EXPECT_NEAR(header.ramp_time(0.1, true), 0.25, 1e-12);
    EXPECT_NEAR(header.ramp_time(0.25, true), 0.625, 1e-12);
}

TEST(KitHeaderReader, WaveformDisagrees)
{
    KitHeader header = read_kit_header(parse_liberty_file(small_library));

    // 20 to 80% on the fall side asks for a longer ramp than the waveform
    EXPECT_THROW(header.ramp_time(0.1, false), std::runtime_error);

    header.driver_waveform.times[0][1] = 0.1;
    EXPECT_THROW(header.ramp_time(0.1, true), std::runtime_error);
}

// A slew past the waveform's last row takes the straight ramp, which every
// row must follow; a bent last row fails even a slew in the first interval
TEST(KitHeaderReader, SlewPastTheWaveform)
{
    KitHeader header = read_kit_header(parse_liberty_file(small_library));
    EXPECT_NEAR(header.ramp_time(0.5, true), 1.25, 1e-12);
    EXPECT_NEAR(header.ramp_time(0.05, true), 0.125, 1e-12);

    header.driver_waveform.times[1][1] = 0.45;
    EXPECT_THROW(header.ramp_time(0.2, true), std::runtime_error);
    EXPECT_THROW(header.ramp_time(0.5, true), std::runtime_error);
}

TEST(KitHeaderReader, MissingItemNamed)
{
    LibertyGroup library = parse_liberty_file(small_library);
    auto& attributes = library.attributes;
    attributes.erase(std::remove_if(attributes.begin(), attributes.end(),
                                    [](const LibertyAttribute& item) { return item.name == "slew_derate_from_library"; }),
                     attributes.end());
    std::string message = thrown_message([&] { read_kit_header(library); });
    EXPECT_TRUE(mentions(message, "slew_derate_from_library")) << message;

    library = parse_liberty_file(small_library);
    attributes.erase(std::remove_if(attributes.begin(), attributes.end(),
                                    [](const LibertyAttribute& item) { return item.name == "default_max_transition"; }),
                     attributes.end());
    message = thrown_message([&] { read_kit_header(library); });
    EXPECT_TRUE(mentions(message, "default_max_transition")) << message;
}

TEST_F(KitLiberty, HeaderOfKit)
{
    KitHeader header = read_kit_header(*library);
    EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_100C_1v80");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.capacitive_load_unit, "pf");
    EXPECT_DOUBLE_EQ(header.capacitive_load_scale, 1.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_NEAR(header.ramp_time(0.01, true), 0.01 / 0.6, 1e-9);
    EXPECT_NEAR(header.ramp_time(0.2, false), 0.2 / 0.6, 1e-9);
    EXPECT_DOUBLE_EQ(header.default_max_transition, 1.5);
    EXPECT_DOUBLE_EQ(header.default_fanout_load, 1.0);
    EXPECT_EQ(header.in_place_swap_mode, "match_footprint");
}

// ============================================================================
// Cell reader
// ============================================================================
TEST_F(KitLiberty, Inverter)
{
    KitCell inv = cell("inv_2");
    ASSERT_EQ(inv.pins.size(), 2u);
    EXPECT_EQ(inv.pins[0].name, "A");
    EXPECT_EQ(inv.pins[0].direction, "input");
    EXPECT_EQ(inv.pins[1].name, "Y");
    EXPECT_EQ(inv.pins[1].function, "(!A)");

    ASSERT_EQ(inv.pins[1].timings.size(), 1u);
    const KitTiming& timing = inv.pins[1].timings.front();
    EXPECT_EQ(timing.related_pin, "A");
    EXPECT_EQ(timing.timing_sense, "negative_unate");
    EXPECT_EQ(timing.timing_type, "combinational");
    ASSERT_EQ(timing.slew_index.size(), 7u);
    ASSERT_EQ(timing.load_index.size(), 7u);
    EXPECT_DOUBLE_EQ(timing.slew_index.front(), 0.01);
    EXPECT_NEAR(timing.load_index.back(), 0.344248, 1e-9);
}

TEST_F(KitLiberty, ThreeStateBuffer)
{
    KitCell ebufn = cell("ebufn_2");
    const KitPin* z = ebufn.pin("Z");
    ASSERT_NE(z, nullptr);
    EXPECT_EQ(z->three_state, "(TE_B)");
    EXPECT_DOUBLE_EQ(z->capacitance, 0.00273);
    EXPECT_DOUBLE_EQ(cell("inv_2").pin("Y")->capacitance, 0);

    std::vector<std::string> types;
    for (const auto& timing : z->timings)
        types.push_back(timing.timing_type);
    EXPECT_NE(std::find(types.begin(), types.end(), "three_state_enable"), types.end());
    EXPECT_NE(std::find(types.begin(), types.end(), "three_state_disable"), types.end());
}

TEST_F(KitLiberty, MuxSelectSenses)
{
    KitCell mux = cell("mux2i_1");
    std::vector<std::string> senses;
    for (const auto& timing : mux.pin("Y")->timings)
        if (timing.related_pin == "S")
            senses.push_back(timing.timing_sense);
    EXPECT_EQ(senses, (std::vector<std::string>{"negative_unate", "positive_unate"}));
}

TEST_F(KitLiberty, DriverCells)
{
    std::vector<std::string> names;
    for (const char* name : {"inv_2", "nand3_1", "a21oi_2", "mux2i_1", "buf_8", "ebufn_2"})
        names.push_back(std::string("sky130_fd_sc_hd__") + name);
    KitLibrary kit = read_kit_library(path, names);

    ASSERT_EQ(kit.cells.size(), names.size());
    for (const auto& [name, entry] : kit.cells) {
        ASSERT_EQ(entry.outputs().size(), 1u) << name;
        EXPECT_FALSE(entry.outputs().front()->timings.empty()) << name;
        EXPECT_EQ(entry.pg_pins.size(), 4u) << name;
    }
}

TEST_F(KitLiberty, MissingCell)
{
    std::string message = thrown_message([] { cell("nocell_1"); });
    EXPECT_TRUE(mentions(message, "sky130_fd_sc_hd__nocell_1")) << message;
}

TEST(KitCellReader, TemplateIndexAndDefaults)
{
    KitCell inv = read_kit_cell(parse_liberty_file(small_library), "small_inv");
    const KitTiming& timing = inv.pin("Y")->timings.front();
    EXPECT_EQ(timing.timing_type, "combinational");
    EXPECT_EQ(timing.tables, std::vector<std::string>{"cell_fall"});
    EXPECT_EQ(timing.slew_index, (std::vector<double>{0.1, 0.4}));
    EXPECT_EQ(timing.load_index, (std::vector<double>{1, 2}));
}

// An output's own capacitance is read where the kit writes one, and is 0
// where it does not
TEST(KitCellReader, OutputCapacitance)
{
    LibertyGroup library = parse_liberty_file(small_library);
    EXPECT_DOUBLE_EQ(read_kit_cell(library, "small_inv").pin("Y")->capacitance, 0);
    EXPECT_DOUBLE_EQ(read_kit_cell(library, "own_capacitance").pin("Y")->capacitance, 0.5);
    EXPECT_DOUBLE_EQ(read_kit_cell(library, "own_capacitance").pin("A")->capacitance, 0);

    std::string message = thrown_message([&] { read_kit_cell(library, "garbled_capacitance"); });
    EXPECT_TRUE(mentions(message, "'capacitance'")) << message;
    EXPECT_TRUE(mentions(message, "0.5x1")) << message;
    message = thrown_message([&] { read_kit_cell(library, "negative_capacitance"); });
    EXPECT_TRUE(mentions(message, "pin 'Y'")) << message;
    EXPECT_TRUE(mentions(message, "is not a capacitance")) << message;
    message = thrown_message([&] { read_kit_cell(library, "edge_capacitance_only"); });
    EXPECT_TRUE(mentions(message, "pin 'Y': rise_capacitance or fall_capacitance without capacitance")) << message;
}

TEST(KitCellReader, GarbledFunction)
{
    LibertyGroup library = parse_liberty_file(small_library);
    for (const char* name : {"unbalanced", "stray_character"}) {
        std::string message = thrown_message([&] { read_kit_cell(library, name); });
        EXPECT_TRUE(mentions(message, name)) << message;
        EXPECT_TRUE(mentions(message, "pin 'Y'")) << message;
    }
}
