// ============================================================================
// test_ext.cpp   Magic .ext reader and bus extraction
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "bus/ext_parser.h"
#include "bus/layout.h"
#include "scratch.h"
#include "thrown.h"

using bm::bus::ExtError;
using bm::bus::read_ext;

namespace fs = std::filesystem;

namespace {

const char* const hand_file = "tests/cases/ext/bus3.ext";
const std::vector<std::string> bus3 = {"b0", "b1", "b2"};

std::string hand_text()
{
    std::ifstream in(hand_file);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// The hand file with one line replaced, or with a line added when `from` is empty
std::string edited(const std::string& from, const std::string& to)
{
    std::string text = hand_text();
    if (from.empty())
        return text + to + "\n";
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("the hand file has no line " + from);
    return text.replace(at, from.size(), to);
}

std::string written(const std::string& text)
{
    fs::path path = fresh_folder("ext") / "edited.ext";
    std::ofstream out(path);
    out << text;
    return path.string();
}

const bm::bus::ExtractedNet& net(const bm::bus::Extraction& extraction, const std::string& name)
{
    for (const auto& each : extraction.nets)
        if (each.name == name)
            return each;
    throw std::runtime_error("no net " + name);
}

double coupling(const bm::bus::Extraction& extraction, const std::string& first, const std::string& second)
{
    double total = 0;
    int found = 0;
    for (const auto& each : extraction.couplings)
        if ((each.first == first && each.second == second) || (each.first == second && each.second == first)) {
            total += each.capacitance;
            ++found;
        }
    if (found != 1)
        throw std::runtime_error("coupling " + first + " " + second + " listed " + std::to_string(found) + " times");
    return total;
}

}  // namespace

// ============================================================================
// Reader
// ============================================================================

TEST(Ext, ReadsHandWorkedTotals)
{
    auto extraction = read_ext(hand_file, bus3);
    ASSERT_EQ(extraction.nets.size(), 3u);
    EXPECT_NEAR(net(extraction, "b0").resistance, 89.2857, 1e-4);
    EXPECT_NEAR(net(extraction, "b1").resistance, 89.2857, 1e-4);
    EXPECT_NEAR(net(extraction, "b2").resistance, 44.6429, 1e-4);
    EXPECT_NEAR(net(extraction, "b0").ground, 8200e-18, 1e-21);
    EXPECT_NEAR(net(extraction, "b1").ground, 5620e-18, 1e-21);
    EXPECT_NEAR(net(extraction, "b2").ground, 8202e-18, 1e-21);
    ASSERT_EQ(extraction.couplings.size(), 3u);
    EXPECT_NEAR(coupling(extraction, "b0", "b1"), 11363.6e-18, 1e-21);
    EXPECT_NEAR(coupling(extraction, "b1", "b2"), 11363.6e-18, 1e-21);
    EXPECT_NEAR(coupling(extraction, "b0", "b2"), 10e-18, 1e-21);
}

TEST(Ext, UnlistedNetCountsAsGround)
{
    auto extraction = read_ext(hand_file, {"b0", "b1"});
    EXPECT_NEAR(net(extraction, "b1").ground, (5620 + 11363.6) * 1e-18, 1e-21);
    EXPECT_NEAR(net(extraction, "b0").ground, (8200 + 10) * 1e-18, 1e-21);
    EXPECT_EQ(extraction.couplings.size(), 1u);
}

TEST(Ext, MissingFileFails)
{
    EXPECT_THROW(read_ext("tests/cases/ext/absent.ext", bus3), ExtError);
}

TEST(Ext, GarbledLineFails)
{
    std::string path = written(edited("cap \"b1\" \"b2\" 5000", "cap \"b1\" \"b2\" 50x0"));
    std::string message = thrown_message([&] { read_ext(path, bus3); });
    EXPECT_TRUE(mentions(message, path + ":27:")) << message;

    EXPECT_THROW(read_ext(written(edited("node \"b1\" 89 50 56 0 m2 0 0 560000 40056 0 0",
                                         "node \"b1\" 89 50 56 0 m2 0 0 560000 40056 0")),
                          bus3),
                 ExtError);
    EXPECT_THROW(read_ext(written(edited("equiv \"VSS\" \"VGND\"", "equiv \"VSS \"VGND\"")), bus3), ExtError);
}

TEST(Ext, UnknownUnitFails)
{
    EXPECT_THROW(read_ext(written(edited("scale 1000 2 500000", "scale 1000 0 500000")), bus3), ExtError);
    EXPECT_THROW(read_ext(written(edited("scale 1000 2 500000", "scale 1000 2")), bus3), ExtError);
    EXPECT_THROW(read_ext(written(edited("", "scale 1000 1 500000")), bus3), ExtError);
}

TEST(Ext, UnreadRecordFails)
{
    EXPECT_THROW(read_ext(written(edited("", "use b0 b0_0 1 0 0 0 1 0")), bus3), ExtError);
    EXPECT_THROW(read_ext(written(edited("", "resist \"b0\" \"b1\" 89.16")), bus3), ExtError);
    EXPECT_THROW(read_ext(written(edited("", "fet nfet 0 0 1 1 4 8 \"w\" \"b0\" 2 0 \"b1\" 2 0")), bus3), ExtError);
}

TEST(Ext, AbsentNetFails)
{
    EXPECT_THROW(read_ext(hand_file, {"b0", "b1", "b2", "b3"}), ExtError);
}

TEST(Ext, JoinedOrUndefinedNodesFail)
{
    EXPECT_THROW(read_ext(written(edited("", "equiv \"b1\" \"b2\"")), bus3), ExtError);
    EXPECT_THROW(read_ext(written(edited("", "cap \"b1\" \"b9\" 3")), bus3), ExtError);
    EXPECT_THROW(read_ext(written(edited("", "node \"b1\" 89 50 56 0 m2 0 0 560000 40056 0 0")), bus3), ExtError);
}

TEST(Ext, ResistanceFieldMustAgree)
{
    EXPECT_THROW(read_ext(written(edited("node \"b2\" 45 100", "node \"b2\" 89 100")), bus3), ExtError);
    EXPECT_THROW(read_ext(written(edited("node \"b2\" 45 100 112 0 m2 0 0 280000 20056 0 0",
                                         "node \"b2\" 0 100 112 0 m2 0 0 0 0 0 0")),
                          bus3),
                 ExtError);
}

// ============================================================================
// Magic
// ============================================================================

// Three met2 wires of 100 um at minimum pitch, met1 and met3 rules from the
// kit's nominal technology LEF
TEST(BusLayout, ExtractsThreeWiresWithMagic)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root) << "PDK_ROOT is not set";

    bm::bus::BusGeometry geometry;
    geometry.name = "three";
    geometry.bits = 3;
    geometry.length_um = 100;
    geometry.width_um = 0.14;
    geometry.rules.layer = "met2";
    geometry.rules.width_um = 0.14;
    geometry.rules.spacing_um = 0.14;
    geometry.rules.sheet_ohm = 0.125;
    geometry.rules.below = "met1";
    geometry.rules.below_pitch_um = 0.34;
    geometry.rules.below_width_um = 0.14;
    geometry.rules.above = "met3";
    geometry.rules.above_pitch_um = 0.68;
    geometry.rules.above_width_um = 0.3;
    geometry.pitch_um = geometry.rules.min_pitch_um();

    std::string folder = fresh_folder("bus_layout").string();
    bm::bus::write_layout(geometry, folder);
    bm::bus::extract_layout(folder, pdk_root);
    EXPECT_TRUE(fs::is_regular_file(fs::path(folder) / "magic.log"));
    auto extraction = read_ext((fs::path(folder) / "top.ext").string(), bus3);

    double hand = 0.125 * 100 / 0.14;
    for (const auto& each : extraction.nets)
        EXPECT_NEAR(each.resistance, hand, 0.05 * hand) << each.name;

    double left = coupling(extraction, "b0", "b1");
    double right = coupling(extraction, "b1", "b2");
    EXPECT_GT(left, 0);
    EXPECT_NEAR(left, right, 0.01 * left);
    EXPECT_GT(net(extraction, "b1").ground, 0);
}
