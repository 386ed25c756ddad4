// ============================================================================
// test_corner.cpp   corner names, shipped corners, nearest corner
// ============================================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>

#include "kit/corner.h"
#include "kit/kit_library.h"
#include "thrown.h"

using namespace bm::kit;

namespace {

ShippedCorner shipped(const std::string& library_name)
{
    return ShippedCorner{parse_corner(library_name), library_name, library_name + ".lib", {}};
}

// A missing PDK_ROOT fails the test instead of skipping it
class KitFolder : public ::testing::Test {
protected:
    void SetUp() override
    {
        const char* root = std::getenv("PDK_ROOT");
        ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
        pdk_root = root;
        lib_dir  = pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib";
    }

    std::string pdk_root;
    std::string lib_dir;
};

}  // namespace

// ============================================================================
// Corner names
// ============================================================================
TEST(CornerName, SupplyFirst)
{
    Corner corner = parse_corner("tt_1v50_085C");
    EXPECT_EQ(corner.process, "tt");
    EXPECT_DOUBLE_EQ(corner.vdd, 1.50);
    EXPECT_DOUBLE_EQ(corner.temp, 85.0);
    EXPECT_EQ(corner.name(), "tt_1v50_085C");
}

TEST(CornerName, TemperatureFirst)
{
    Corner corner = parse_corner("tt_100C_1v80");
    EXPECT_DOUBLE_EQ(corner.vdd, 1.80);
    EXPECT_DOUBLE_EQ(corner.temp, 100.0);
    EXPECT_EQ(corner.name(), "tt_1v80_100C");
}

TEST(CornerName, NegativeTemperature)
{
    Corner corner = parse_corner("ff_n40C_1v95");
    EXPECT_EQ(corner.process, "ff");
    EXPECT_DOUBLE_EQ(corner.temp, -40.0);
    EXPECT_EQ(corner.name(), "ff_1v95_n40C");
    EXPECT_DOUBLE_EQ(parse_corner("ss_1v8_n05C").vdd, 1.8);
    EXPECT_EQ(parse_corner("ss_1v8_n05C").name(), "ss_1v80_n05C");
}

// One corner, one name, whatever the order and number of digits
TEST(CornerName, AliasesGiveOneName)
{
    for (const char* alias : {"tt_1v50_085C", "tt_085C_1v50", "tt_1v5_085C", "tt_85C_1v500", "tt_1v500_0085C"})
        EXPECT_EQ(parse_corner(alias).name(), "tt_1v50_085C") << alias;
    EXPECT_EQ(parse_corner("tt_1v505_085C").name(), "tt_1v505_085C");
    EXPECT_EQ(parse_corner("tt_1v5050_085C").name(), "tt_1v505_085C");
    EXPECT_EQ(parse_corner("ss_n05C_1v8").name(), "ss_1v80_n05C");
}

// A name holds the supply to 1 mV, the corner match's tolerance
TEST(CornerName, FinerThanOneMillivoltFails)
{
    EXPECT_NO_THROW(parse_corner("tt_1v501_085C"));
    EXPECT_TRUE(mentions(thrown_message([] { parse_corner("tt_1v5001_085C"); }), "finer than 1 mV"));
    EXPECT_TRUE(mentions(thrown_message([] { parse_corner("tt_085C_1v5009"); }), "tt_085C_1v5009"));
}

// A message shows a control byte of the name as \xNN, never the byte
TEST(CornerName, ControlBytesAreNotEchoed)
{
    std::string message = thrown_message([] { parse_corner("tt\x1b[2J_1v50_085C"); });
    EXPECT_TRUE(mentions(message, "tt\\x1b[2J")) << message;
    EXPECT_EQ(message.find('\x1b'), std::string::npos) << message;
    message = thrown_message([] { parse_corner("tt_1v50_085C\x07"); });
    EXPECT_TRUE(mentions(message, "085C\\x07")) << message;
    EXPECT_EQ(message.find('\x07'), std::string::npos) << message;
}

TEST(CornerName, GarbledToken)
{
    EXPECT_TRUE(mentions(thrown_message([] { parse_corner("tt_1x50_085C"); }), "1x50"));
}

TEST(CornerName, MissingToken)
{
    EXPECT_TRUE(mentions(thrown_message([] { parse_corner("tt_1v50"); }), "missing temperature"));
}

TEST(CornerName, RepeatedToken)
{
    EXPECT_TRUE(mentions(thrown_message([] { parse_corner("tt_1v50_1v80"); }), "second supply"));
}

TEST(CornerName, ExtraToken)
{
    EXPECT_TRUE(mentions(thrown_message([] { parse_corner("tt_1v50_085C_fast"); }), "fast"));
}

TEST(CornerName, UnknownProcess)
{
    EXPECT_TRUE(mentions(thrown_message([] { parse_corner("xx_1v50_085C"); }), "xx"));
}

// ============================================================================
// Nearest corner on hand-built lists
// ============================================================================
TEST(NearestCorner, Distance)
{
    Corner target = parse_corner("tt_1v50_085C");
    EXPECT_NEAR(corner_distance(target, parse_corner("tt_025C_1v80")), 5.4, 1e-12);
    EXPECT_NEAR(corner_distance(target, parse_corner("tt_100C_1v80")), 3.6, 1e-12);
}

TEST(NearestCorner, UnequalDistancesBothOrders)
{
    Corner target = parse_corner("tt_1v50_085C");
    std::vector<ShippedCorner> forward  = {shipped("tt_025C_1v80"), shipped("tt_100C_1v80")};
    std::vector<ShippedCorner> backward = {shipped("tt_100C_1v80"), shipped("tt_025C_1v80")};
    EXPECT_EQ(nearest_shipped(target, forward).library_name, "tt_100C_1v80");
    EXPECT_EQ(nearest_shipped(target, backward).library_name, "tt_100C_1v80");
}

TEST(NearestCorner, OtherProcessesIgnored)
{
    Corner target = parse_corner("tt_1v50_085C");
    std::vector<ShippedCorner> list = {shipped("ff_085C_1v50"), shipped("tt_025C_1v80"),
                                       shipped("ss_085C_1v50")};
    EXPECT_EQ(nearest_shipped(target, list).library_name, "tt_025C_1v80");
    EXPECT_THROW(nearest_shipped(parse_corner("sf_1v50_085C"), list), std::runtime_error);
}

TEST(NearestCorner, TieNamesBoth)
{
    Corner target = parse_corner("tt_1v50_085C");
    std::vector<ShippedCorner> list = {shipped("tt_060C_1v50"), shipped("tt_110C_1v50")};
    std::string message = thrown_message([&] { nearest_shipped(target, list); });
    EXPECT_TRUE(mentions(message, "tt_060C_1v50")) << message;
    EXPECT_TRUE(mentions(message, "tt_110C_1v50")) << message;
}

TEST(NearestCorner, NearerCornerAfterTieWins)
{
    Corner target = parse_corner("tt_1v50_085C");
    std::vector<ShippedCorner> list = {shipped("tt_060C_1v50"), shipped("tt_110C_1v50"),
                                       shipped("tt_080C_1v50")};
    EXPECT_EQ(nearest_shipped(target, list).library_name, "tt_080C_1v50");
}

// ============================================================================
// Shipped corners of the kit
// ============================================================================
TEST_F(KitFolder, VariantsCollapse)
{
    auto corners = read_shipped_corners(lib_dir, "sky130_fd_sc_hd");
    std::size_t files = 0;
    for (const auto& corner : corners)
        files += 1 + corner.variant_paths.size();
    EXPECT_EQ(files, 18u);
    EXPECT_EQ(corners.size(), 16u);

    for (const char* name : {"ff_n40C_1v95", "ss_n40C_1v60"}) {
        const ShippedCorner* found = find_shipped(parse_corner(name), corners);
        ASSERT_NE(found, nullptr) << name;
        ASSERT_EQ(found->variant_paths.size(), 1u) << name;
        EXPECT_TRUE(mentions(found->variant_paths.front(), std::string(name) + "_ccsnoise.lib"));
        EXPECT_TRUE(mentions(found->liberty_path, std::string(name) + ".lib"));
    }
}

TEST_F(KitFolder, RequestedCornerNotShipped)
{
    auto corners = read_shipped_corners(lib_dir, "sky130_fd_sc_hd");
    EXPECT_EQ(find_shipped(parse_corner("tt_1v50_085C"), corners), nullptr);
    EXPECT_NE(find_shipped(parse_corner("tt_100C_1v80"), corners), nullptr);
}

TEST_F(KitFolder, NearestOfRequestedCorner)
{
    auto corners = read_shipped_corners(lib_dir, "sky130_fd_sc_hd");
    const ShippedCorner& nearest = nearest_shipped(parse_corner("tt_1v50_085C"), corners);
    EXPECT_EQ(nearest.library_name, "sky130_fd_sc_hd__tt_100C_1v80");

    const ShippedCorner& itself = nearest_shipped(parse_corner("tt_025C_1v80"), corners);
    EXPECT_EQ(itself.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
}

// A shipped corner keeps the kit's spelling under any alias, and runs at
// its own values when asked for within the match's tolerance; any other
// corner takes the canonical name and its own values
TEST_F(KitFolder, RunCorner)
{
    auto corners = read_shipped_corners(lib_dir, "sky130_fd_sc_hd");
    for (const char* alias : {"tt_100C_1v80", "tt_1v80_100C", "tt_1v8_100C", "tt_1v801_100C", "tt_1v799_100C"}) {
        RunCorner run = resolve_corner(parse_corner(alias), corners);
        EXPECT_EQ(run.name, "tt_100C_1v80") << alias;
        EXPECT_TRUE(run.shipped) << alias;
        EXPECT_DOUBLE_EQ(run.corner.vdd, 1.80) << alias;
        EXPECT_DOUBLE_EQ(run.corner.temp, 100.0) << alias;
    }
    EXPECT_EQ(resolve_corner(parse_corner("ff_1v95_n40C"), corners).name, "ff_n40C_1v95");

    // Just past the match: a corner of its own
    for (const char* alias : {"tt_1v802_100C", "tt_1v798_100C", "tt_1v80_101C"}) {
        RunCorner run = resolve_corner(parse_corner(alias), corners);
        EXPECT_FALSE(run.shipped) << alias;
        EXPECT_EQ(run.name, parse_corner(alias).name()) << alias;
        EXPECT_DOUBLE_EQ(run.corner.vdd, parse_corner(alias).vdd) << alias;
    }
    for (const char* alias : {"tt_085C_1v50", "tt_1v5_085C"})
        EXPECT_EQ(resolve_corner(parse_corner(alias), corners).name, "tt_1v50_085C") << alias;
}

// The supply spans the shipped corners and the temperature -40 to 150 C,
// each bound just inside and just past
TEST(CornerRange, JustInsideAndJustPast)
{
    std::vector<ShippedCorner> list = {shipped("ss_n40C_1v28"), shipped("ff_n40C_1v95"), shipped("tt_025C_1v80")};
    for (const char* inside : {"tt_1v281_085C", "tt_1v949_085C", "tt_1v50_n40C", "tt_1v50_150C", "tt_1v279_085C"})
        EXPECT_NO_THROW(check_corner_range(parse_corner(inside), list)) << inside;
    for (const char* past : {"tt_1v278_085C", "tt_1v952_085C", "tt_0v00_085C"})
        EXPECT_TRUE(mentions(thrown_message([&] { check_corner_range(parse_corner(past), list); }),
                             "outside the kit's shipped supplies, 1.28 to 1.95 V")) << past;
    for (const char* past : {"tt_1v50_n41C", "tt_1v50_151C", "tt_1v50_850C"})
        EXPECT_TRUE(mentions(thrown_message([&] { check_corner_range(parse_corner(past), list); }),
                             "outside -40 to 150 C")) << past;

    // The span does not hang on the order of the list
    std::vector<ShippedCorner> reversed(list.rbegin(), list.rend());
    EXPECT_THROW(check_corner_range(parse_corner("tt_1v952_085C"), reversed), std::runtime_error);
    EXPECT_THROW(check_corner_range(parse_corner("tt_1v278_085C"), reversed), std::runtime_error);
    EXPECT_THROW(check_corner_range(parse_corner("tt_1v50_085C"), {}), std::runtime_error);
}

TEST_F(KitFolder, WrongKitName)
{
    EXPECT_THROW(open_kit("nokit", pdk_root), std::runtime_error);
    EXPECT_THROW(read_shipped_corners(lib_dir, "nokit"), std::runtime_error);
}

TEST_F(KitFolder, OpenKit)
{
    Kit kit = open_kit("sky130_fd_sc_hd", pdk_root);
    EXPECT_EQ(kit.lib_dir, lib_dir);
    EXPECT_THROW(open_kit("sky130_fd_sc_hd", ""), std::runtime_error);
    EXPECT_THROW(open_kit("sky130_fd_sc_hd", "tests/cases/kit/no_such_root"), std::runtime_error);
}

TEST(ShippedCorners, HeaderDisagreesWithName)
{
    std::string message = thrown_message(
        [] { read_shipped_corners("tests/cases/kit/bad_nom_voltage", "sky130_fd_sc_hd"); });
    EXPECT_TRUE(mentions(message, "nom_voltage")) << message;
}

TEST(ShippedCorners, MissingFolder)
{
    EXPECT_THROW(read_shipped_corners("tests/cases/kit/no_such_folder", "sky130_fd_sc_hd"),
                 std::runtime_error);
}
