// ============================================================================
// test_lef.cpp   routing rules from the technology LEF
// ============================================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include "kit/lef_rules.h"
#include "scratch.h"
#include "thrown.h"

using namespace bm::kit;

namespace {

const std::string small_lef   = "tests/cases/lef/small.lef";
const std::string garbled_lef = "tests/cases/lef/garbled_number.lef";

// Copy of small.lef with one piece of text replaced, in a fresh folder
std::string small_variant(const std::string& name, const std::string& original, const std::string& replacement)
{
    std::ifstream in(small_lef);
    if (!in)
        throw std::runtime_error("cannot read " + small_lef);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

    std::size_t at = text.find(original);
    if (at == std::string::npos)
        throw std::runtime_error("'" + original + "' is not in " + small_lef);
    text.replace(at, original.size(), replacement);

    std::string   path = (fresh_folder("lef") / (name + ".lef")).string();
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
    return path;
}

// A missing PDK_ROOT fails the test instead of skipping it
class LefKit : public ::testing::Test {
protected:
    void SetUp() override
    {
        const char* root = std::getenv("PDK_ROOT");
        ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
        pdk_root = root;
        lef_path = nominal_tech_lef(pdk_root, "sky130_fd_sc_hd");
    }

    std::string pdk_root;
    std::string lef_path;
};

}  // namespace

// ============================================================================
// Kit technology LEF
// ============================================================================
TEST_F(LefKit, NominalPath)
{
    EXPECT_EQ(lef_path, pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    EXPECT_TRUE(std::filesystem::is_regular_file(lef_path));
}

TEST_F(LefKit, WrongKitName)
{
    std::string message = thrown_message([&] { nominal_tech_lef(pdk_root, "nokit"); });
    EXPECT_TRUE(mentions(message, "nokit")) << message;
}

TEST(LefKitFile, MissingFileNamesPath)
{
    std::string root    = fresh_folder("lef_root").string();
    std::string message = thrown_message([&] { nominal_tech_lef(root, "sky130_fd_sc_hd"); });
    EXPECT_TRUE(mentions(message, root + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"))
        << message;
}

TEST_F(LefKit, Met2Rules)
{
    bm::kit::LayerRules rules = read_layer_rules(lef_path, "met2");
    EXPECT_EQ(rules.layer, "met2");
    EXPECT_DOUBLE_EQ(rules.width_um, 0.14);
    EXPECT_DOUBLE_EQ(rules.spacing_um, 0.14);
    EXPECT_DOUBLE_EQ(rules.sheet_ohm, 0.125);
    EXPECT_DOUBLE_EQ(rules.min_pitch_um(), 0.28);

    EXPECT_EQ(rules.below, "met1");
    EXPECT_DOUBLE_EQ(rules.below_pitch_um, 0.34);
    EXPECT_DOUBLE_EQ(rules.below_width_um, 0.14);
    EXPECT_EQ(rules.above, "met3");
    EXPECT_DOUBLE_EQ(rules.above_pitch_um, 0.68);
    EXPECT_DOUBLE_EQ(rules.above_width_um, 0.3);
}

// li1 gives PITCH 0.46 0.34 and runs vertically, so 0.46 is its pitch
TEST_F(LefKit, Met1Rules)
{
    bm::kit::LayerRules rules = read_layer_rules(lef_path, "met1");
    EXPECT_DOUBLE_EQ(rules.width_um, 0.14);
    EXPECT_DOUBLE_EQ(rules.spacing_um, 0.14);
    EXPECT_DOUBLE_EQ(rules.sheet_ohm, 0.125);
    EXPECT_EQ(rules.below, "li1");
    EXPECT_DOUBLE_EQ(rules.below_pitch_um, 0.46);
    EXPECT_DOUBLE_EQ(rules.below_width_um, 0.17);
    EXPECT_EQ(rules.above, "met2");
    EXPECT_DOUBLE_EQ(rules.above_pitch_um, 0.46);
    EXPECT_DOUBLE_EQ(rules.above_width_um, 0.14);
}

TEST_F(LefKit, LayerRefused)
{
    std::string missing = thrown_message([&] { read_layer_rules(lef_path, "met9"); });
    EXPECT_TRUE(mentions(missing, "no LAYER met9")) << missing;

    std::string cut = thrown_message([&] { read_layer_rules(lef_path, "via2"); });
    EXPECT_TRUE(mentions(cut, "TYPE CUT, not a routing layer")) << cut;

    std::string bottom = thrown_message([&] { read_layer_rules(lef_path, "li1"); });
    EXPECT_TRUE(mentions(bottom, "no routing layer below")) << bottom;

    std::string top = thrown_message([&] { read_layer_rules(lef_path, "met5"); });
    EXPECT_TRUE(mentions(top, "no routing layer above")) << top;
}

// ============================================================================
// Pitch option
// ============================================================================
TEST_F(LefKit, PitchAtMinimum)
{
    bm::kit::LayerRules rules = read_layer_rules(lef_path, "met2");
    EXPECT_DOUBLE_EQ(resolve_pitch(rules, "min"), 0.28);
    EXPECT_DOUBLE_EQ(resolve_pitch(rules, "0.28"), 0.28);
    EXPECT_DOUBLE_EQ(resolve_pitch(rules, "0.28um"), 0.28);
    EXPECT_DOUBLE_EQ(resolve_pitch(rules, "0.46 um"), 0.46);
}

TEST_F(LefKit, PitchBelowMinimum)
{
    bm::kit::LayerRules rules   = read_layer_rules(lef_path, "met2");
    std::string         message = thrown_message([&] { resolve_pitch(rules, "0.279"); });
    EXPECT_EQ(message, "pitch 0.279 um is below met2's minimum 0.28 um (width 0.14 + spacing 0.14)");
    EXPECT_FALSE(thrown_message([&] { resolve_pitch(rules, "0.279um"); }).empty());
}

TEST_F(LefKit, PitchGarbled)
{
    bm::kit::LayerRules rules = read_layer_rules(lef_path, "met2");
    for (const char* option : {"", "wide", "0.3mm", "0.3.1", "nan", "um"}) {
        std::string message = thrown_message([&] { resolve_pitch(rules, option); });
        EXPECT_TRUE(mentions(message, "neither 'min' nor a number")) << option << ": " << message;
    }
}

TEST(LefPitch, EmptyRulesRefused)
{
    std::string message = thrown_message([] { resolve_pitch(bm::kit::LayerRules{}, "1.0"); });
    EXPECT_TRUE(mentions(message, "no width and spacing")) << message;
}

// R = 0.125 * 1500 / 0.14 = 1339.3 ohm
TEST_F(LefKit, WireResistanceByHand)
{
    bm::kit::LayerRules rules      = read_layer_rules(lef_path, "met2");
    double              resistance = rules.sheet_ohm * 1500.0 / rules.width_um;
    EXPECT_NEAR(resistance, 1339.3, 0.05);
}

// ============================================================================
// Written files
// ============================================================================
// The plain SPACING 0.28 of m2 is below its table's 0.3, and the commented
// 0.1 and the ranged 0.5 do not count. m3 runs horizontally, so its y pitch
// is the one kept.
TEST(LefFile, SmallFile)
{
    bm::kit::LayerRules rules = read_layer_rules(small_lef, "m2");
    EXPECT_DOUBLE_EQ(rules.width_um, 0.25);
    EXPECT_DOUBLE_EQ(rules.spacing_um, 0.28);
    EXPECT_DOUBLE_EQ(rules.sheet_ohm, 0.1);
    EXPECT_EQ(rules.below, "m1");
    EXPECT_DOUBLE_EQ(rules.below_pitch_um, 0.5);
    EXPECT_DOUBLE_EQ(rules.below_width_um, 0.2);
    EXPECT_EQ(rules.above, "m3");
    EXPECT_DOUBLE_EQ(rules.above_pitch_um, 0.7);
    EXPECT_DOUBLE_EQ(rules.above_width_um, 0.35);
}

TEST(LefFile, TableSpacingWithoutPlainSpacing)
{
    std::string path = small_variant("table_only", "  SPACING 0.28 ;\n", "");
    EXPECT_DOUBLE_EQ(read_layer_rules(path, "m2").spacing_um, 0.3);
}

TEST(LefFile, MissingFile)
{
    std::string message = thrown_message([] { read_layer_rules("tests/cases/lef/no_such_file.lef", "met2"); });
    EXPECT_TRUE(mentions(message, "tests/cases/lef/no_such_file.lef")) << message;
}

TEST(LefFile, GarbledNumber)
{
    std::string message = thrown_message([] { read_layer_rules(garbled_lef, "m2"); });
    EXPECT_TRUE(mentions(message, garbled_lef + ":15:")) << message;
    EXPECT_TRUE(mentions(message, "0.2S")) << message;
}

TEST(LefFile, UnparsableStatement)
{
    std::string lowercase = small_variant("lowercase", "  WIDTH 0.25 ;", "  width 0.25 ;");
    std::string message   = thrown_message([&] { read_layer_rules(lowercase, "m2"); });
    EXPECT_TRUE(mentions(message, lowercase + ":45: unparsable statement 'width'")) << message;

    std::string open_ended = small_variant("open_ended", "RESISTANCE RPERSQ 0.1 ;", "RESISTANCE RPERSQ 0.1");
    message                = thrown_message([&] { read_layer_rules(open_ended, "m2"); });
    EXPECT_TRUE(mentions(message, open_ended + ":53:")) << message;
    EXPECT_TRUE(mentions(message, "no ';'")) << message;

    std::string extra = small_variant("extra", "RESISTANCE RPERSQ 0.1 ;", "RESISTANCE RPERSQ 0.1 0.2 ;");
    message           = thrown_message([&] { read_layer_rules(extra, "m2"); });
    EXPECT_TRUE(mentions(message, extra + ":53: unparsable RESISTANCE")) << message;

    std::string short_row = small_variant("short_row", "WIDTH 3 0.5 0.6 ;", "WIDTH 3 0.5 ;");
    message               = thrown_message([&] { read_layer_rules(short_row, "m2"); });
    EXPECT_TRUE(mentions(message, "unparsable SPACINGTABLE row")) << message;
}

TEST(LefFile, MissingRule)
{
    std::string no_width = small_variant("no_width", "  WIDTH 0.25 ;", "");
    std::string message  = thrown_message([&] { read_layer_rules(no_width, "m2"); });
    EXPECT_TRUE(mentions(message, "LAYER m2 has no WIDTH")) << message;

    std::string no_resistance = small_variant("no_resistance", "  RESISTANCE RPERSQ 0.1 ;", "");
    message                   = thrown_message([&] { read_layer_rules(no_resistance, "m2"); });
    EXPECT_TRUE(mentions(message, "LAYER m2 has no RESISTANCE")) << message;

    std::string no_spacing = small_variant("no_spacing",
                                           "  SPACINGTABLE\n     PARALLELRUNLENGTH 0 1.5\n"
                                           "     WIDTH 0 0.3 0.35\n     WIDTH 3 0.5 0.6 ;\n  SPACING 0.28 ;\n",
                                           "");
    message = thrown_message([&] { read_layer_rules(no_spacing, "m2"); });
    EXPECT_TRUE(mentions(message, "LAYER m2 has no spacing")) << message;

    std::string no_pitch = small_variant("no_pitch", "  PITCH 0.8 0.7 ;", "");
    message              = thrown_message([&] { read_layer_rules(no_pitch, "m2"); });
    EXPECT_TRUE(mentions(message, "LAYER m3 has no PITCH")) << message;
}
