// ============================================================================
// test_hand_sums.cpp   Magic tech rules and hand sums of the bus
// ============================================================================
#include <gtest/gtest.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "bus/ext_parser.h"
#include "bus/hand_sums.h"
#include "bus/layout.h"
#include "kit/lef_rules.h"
#include "kit/magic_tech.h"
#include "kit_root.h"
#include "scratch.h"
#include "thrown.h"

using namespace bm::bus;

namespace fs = std::filesystem;

namespace {

std::string kit_tech()
{
    return bm::kit::magic_tech_path(pdk_root());
}

// Five met2 wires of the kit at minimum pitch, as the bus command builds them
BusGeometry kit_bus(double length_um)
{
    BusGeometry geometry;
    geometry.rules = bm::kit::read_layer_rules(bm::kit::nominal_tech_lef(pdk_root(), "sky130_fd_sc_hd"), "met2");
    geometry.bits = 5;
    geometry.length_um = length_um;
    geometry.width_um = geometry.rules.width_um;
    geometry.pitch_um = bm::kit::resolve_pitch(geometry.rules, "min");
    geometry.name = "met2_5b_" + std::to_string(static_cast<int>(length_um)) + "um_min";
    return geometry;
}

// Five nets of made-up values, each figure of b2 a factor times its hand sum
Extraction scaled_bus(const HandSums& hand, double resistance, double ground, double coupling)
{
    Extraction extraction;
    for (int bit = 0; bit < 5; ++bit)
        extraction.nets.push_back({"b" + std::to_string(bit), resistance * hand.resistance, ground * hand.ground});
    for (int bit = 0; bit < 4; ++bit)
        extraction.couplings.push_back({"b" + std::to_string(bit), "b" + std::to_string(bit + 1),
                                        coupling * hand.coupling});
    return extraction;
}

// Extract of the tech file's extract section for met2, with an lrlc line
// that must not be read
const std::vector<std::string> small_tech = {
    "tech",
    " format 35",
    " small",
    "end",
    "",
    "extract",
    " style ngspice variants (),(lrlc)",
    " units microns",
    " height allm1 1.3761 0.36",
    " height allm2 2.0061 0.36",
    " height allm3 2.7861 0.845",
    "variants (lrlc)",
    " defaultareacap allm2 metal2 99",
    "variants ()",
    " defaultsidewall allm2 metal2 50 0.3",
    " defaultareacap allm2 metal2 17.5",
    " defaultperimeter allm2 metal2 37.76",
    " defaultoverlap allm2 metal2 allm1 metal1 133.86",
    " defaultsideoverlap allm2 metal2 allm1 metal1 67.05",
    " defaultsideoverlap allm1 metal1 allm2 metal2 48.19",
    " defaultoverlap allm3 metal3 allm2 metal2 86.19",
    " defaultsideoverlap allm3 metal3 allm2 metal2 69.85",
    " defaultsideoverlap allm2 metal2 allm3 metal3 44.43",
    "end",
};

// The small tech file with one line replaced (an empty text drops it), written to a fresh folder
std::string written_tech(const std::string& from = "", const std::string& to = "")
{
    fs::path path = fresh_folder("magic_tech") / "small.tech";
    std::ofstream out(path);
    bool replaced = from.empty();
    for (const auto& line : small_tech) {
        if (!from.empty() && line == from) {
            replaced = true;
            if (!to.empty())
                out << to << "\n";
            continue;
        }
        out << line << "\n";
    }
    if (!replaced)
        throw std::runtime_error("the small tech file has no line " + from);
    return path.string();
}

int line_of(const std::string& text)
{
    for (size_t i = 0; i < small_tech.size(); ++i)
        if (small_tech[i] == text)
            return static_cast<int>(i) + 1;
    throw std::runtime_error("the small tech file has no line " + text);
}

}  // namespace

// ============================================================================
// Tech file
// ============================================================================

TEST(MagicTech, ReadsMet2AndItsNeighbours)
{
    auto caps = bm::kit::read_wire_capacitance(kit_tech(), "met2");
    EXPECT_EQ(caps.below, "met1");
    EXPECT_EQ(caps.above, "met3");
    EXPECT_DOUBLE_EQ(caps.sidewall, 50);
    EXPECT_DOUBLE_EQ(caps.sidewall_offset, 0.3);
    EXPECT_DOUBLE_EQ(caps.area, 17.5);
    EXPECT_DOUBLE_EQ(caps.perimeter, 37.76);
    EXPECT_DOUBLE_EQ(caps.overlap_below, 133.86);
    EXPECT_DOUBLE_EQ(caps.overlap_above, 86.19);
    EXPECT_DOUBLE_EQ(caps.fringe_to_below, 67.05);
    EXPECT_DOUBLE_EQ(caps.fringe_to_above, 44.43);
    EXPECT_DOUBLE_EQ(caps.fringe_from_below, 48.19);
    EXPECT_DOUBLE_EQ(caps.fringe_from_above, 69.85);
    EXPECT_DOUBLE_EQ(caps.height.bottom_um, 2.0061);
    EXPECT_DOUBLE_EQ(caps.height.thickness_um, 0.36);
    EXPECT_DOUBLE_EQ(caps.below_height.top_um(), 1.3761 + 0.36);
    EXPECT_DOUBLE_EQ(caps.above_height.bottom_um, 2.7861);

    // The same values from the small extract, not its lrlc line
    auto small = bm::kit::read_wire_capacitance(written_tech(), "met2");
    EXPECT_DOUBLE_EQ(small.area, 17.5);
    EXPECT_DOUBLE_EQ(small.fringe_from_above, 69.85);

    for (const char* layer : {"li1", "met5", "met9", "nokit"})
        EXPECT_THROW(bm::kit::read_wire_capacitance(kit_tech(), layer), std::runtime_error) << layer;
}

TEST(MagicTech, MissingFileFails)
{
    fs::path root = fresh_folder("no_tech");
    EXPECT_TRUE(mentions(thrown_message([&] { bm::kit::magic_tech_path(root.string()); }), "sky130A.tech"));

    std::string absent = (root / "absent.tech").string();
    EXPECT_TRUE(mentions(thrown_message([&] { bm::kit::read_wire_capacitance(absent, "met2"); }), absent));
}

TEST(MagicTech, GarbledOrMissingLineFails)
{
    // Garbled value, short line and bad height, each named by file and line
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {" defaultoverlap allm2 metal2 allm1 metal1 133.86", " defaultoverlap allm2 metal2 allm1 metal1 13x.86"},
             {" defaultperimeter allm2 metal2 37.76", " defaultperimeter allm2 metal2"},
             {" height allm3 2.7861 0.845", " height allm3 2.7861"},
             {" defaultsidewall allm2 metal2 50 0.3", " defaultsidewall allm2 metal2 fifty 0.3"}}) {
        std::string path = written_tech(from, to);
        std::string message = thrown_message([&] { bm::kit::read_wire_capacitance(path, "met2"); });
        EXPECT_TRUE(mentions(message, path + ":" + std::to_string(line_of(from)))) << message;
    }

    // Missing rule, named
    std::string path = written_tech(" defaultsideoverlap allm3 metal3 allm2 metal2 69.85", "");
    std::string message = thrown_message([&] { bm::kit::read_wire_capacitance(path, "met2"); });
    EXPECT_TRUE(mentions(message, path) && mentions(message, "defaultsideoverlap")
                && mentions(message, "metal3 onto metal2")) << message;
    path = written_tech(" height allm1 1.3761 0.36", "");
    EXPECT_TRUE(mentions(thrown_message([&] { bm::kit::read_wire_capacitance(path, "met2"); }), "allm1"));

    // Values per lambda are not read
    path = written_tech(" units microns", " units lambda");
    EXPECT_TRUE(mentions(thrown_message([&] { bm::kit::read_wire_capacitance(path, "met2"); }), "units microns"));
}

// Magic's met2 sidewall line of variant (): 50 aF/um over (0.14 + 0.3) um,
// 113.636 fF at 1000 um, which the extraction gives to the last digit
TEST(BusHandSum, SidewallCouplingFromTheTechFile)
{
    auto caps = bm::kit::read_wire_capacitance(kit_tech(), "met2");
    EXPECT_DOUBLE_EQ(caps.sidewall, 50);
    EXPECT_DOUBLE_EQ(caps.sidewall_offset, 0.3);
    EXPECT_NEAR(hand_sums(kit_bus(1000), kit_tech()).coupling / 1e-15, 113.636, 0.001);
    EXPECT_NEAR(hand_sums(kit_bus(1500), kit_tech()).coupling / 1e-15, 170.455, 0.001);
}

// ============================================================================
// Hand sums
// ============================================================================

// Worked by hand for the kit's met2 bus at 1000 um (0.14 um wide at 0.28 um
// pitch, met1 lines 0.14 um at 0.34 um, met3 lines 0.3 um at 0.68 um, gaps
// of 0.27 um to met1, 0.42 um to met3 and 2.0061 um to the substrate):
// area 14.481 fF, own edges 26.816 fF, crossing line edges 29.574 fF
TEST(BusHandSum, KitBusByHand)
{
    HandSums hand = hand_sums(kit_bus(1000), kit_tech());
    EXPECT_NEAR(hand.resistance, 0.125 * 1000 / 0.14, 1e-9);
    EXPECT_NEAR(hand.coupling / 1e-15, 113.636, 0.001);
    EXPECT_NEAR(hand.ground / 1e-15, 14.481 + 26.816 + 29.574, 0.005);

    BusGeometry touching = kit_bus(1000);
    touching.pitch_um = touching.width_um;
    EXPECT_THROW(hand_sums(touching, kit_tech()), std::runtime_error);
}

TEST(BusHandSum, BoundEnds)
{
    const HandSums hand{892.857, 113.636e-15, 70.871e-15};
    EXPECT_NO_THROW(compare_with_hand_sums(scaled_bus(hand, 1, 1, 1), hand, "b2"));

    // Each figure alone just past and just inside each end
    const std::vector<std::string> names = {"resistance", "ground", "coupling to b1"};
    for (size_t figure = 0; figure < names.size(); ++figure) {
        for (double factor : {1.26, 0.79, 1.24, 0.81}) {
            std::vector<double> scale(3, 1.0);
            scale[figure] = factor;
            Extraction extraction = scaled_bus(hand, scale[0], scale[1], scale[2]);
            std::string message = thrown_message([&] { compare_with_hand_sums(extraction, hand, "b2"); });
            bool inside = factor == 1.24 || factor == 0.81;
            EXPECT_EQ(message.empty(), inside) << names[figure] << " x " << factor << ": " << message;
            if (!inside) {
                EXPECT_TRUE(mentions(message, names[figure]) && mentions(message, "b2")) << message;
            }
        }
    }

    // All together, and the ratios returned
    auto comparison = compare_with_hand_sums(scaled_bus(hand, 1.24, 0.81, 1.24), hand, "b2");
    EXPECT_NEAR(comparison.resistance, 1.24, 1e-12);
    EXPECT_NEAR(comparison.ground, 0.81, 1e-12);
    EXPECT_NEAR(comparison.left, 1.24, 1e-12);
    EXPECT_NEAR(comparison.right, 1.24, 1e-12);
    EXPECT_THROW(compare_with_hand_sums(scaled_bus(hand, 1.26, 0.79, 1.26), hand, "b2"), std::runtime_error);

    // Outer and unknown nets, and a missing coupling record
    for (const char* net : {"b0", "b4", "b9", "x2", "b2x"})
        EXPECT_THROW(compare_with_hand_sums(scaled_bus(hand, 1, 1, 1), hand, net), std::runtime_error) << net;
    Extraction unpaired = scaled_bus(hand, 1, 1, 1);
    unpaired.couplings.erase(unpaired.couplings.begin() + 2);
    EXPECT_TRUE(mentions(thrown_message([&] { compare_with_hand_sums(unpaired, hand, "b2"); }), "b3"));
}

// The kit's 5-bit met2 bus at 1000 um, extracted by Magic: its middle net
// agrees with the hand sums, and a factor of 2 either way in c_c or c_g breaks
TEST(BusHandSum, ExtractedBusAgreesAndFactorsOfTwoBreak)
{
    BusGeometry geometry = kit_bus(1000);
    std::string folder = (fresh_folder("hand_sums") / geometry.name).string();
    write_layout(geometry, folder);
    auto started = std::chrono::steady_clock::now();
    extract_layout(folder, pdk_root());
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    Extraction extraction = read_ext((fs::path(folder) / "top.ext").string(), {"b0", "b1", "b2", "b3", "b4"});

    HandSums hand = hand_sums(geometry, kit_tech());
    std::string net = "b" + std::to_string(geometry.bits / 2);
    HandComparison comparison;
    std::string message = thrown_message([&] { comparison = compare_with_hand_sums(extraction, hand, net); });
    EXPECT_TRUE(message.empty()) << message;
    std::printf("Magic %.1f s; %s extracted over hand sum: R %.4f, c_g %.4f, c_c %.4f and %.4f\n", seconds,
                net.c_str(), comparison.resistance, comparison.ground, comparison.left, comparison.right);

    // Each factor of 2 alone
    auto scaled = [&](double coupling, double ground) {
        Extraction copy = extraction;
        for (auto& record : copy.couplings)
            record.capacitance *= coupling;
        for (auto& each : copy.nets)
            each.ground *= ground;
        return copy;
    };
    for (double factor : {2.0, 0.5}) {
        Extraction coupled = scaled(factor, 1);
        message = thrown_message([&] { compare_with_hand_sums(coupled, hand, net); });
        EXPECT_TRUE(mentions(message, "coupling to b1") && mentions(message, "coupling to b3")
                    && !mentions(message, "ground")) << "c_c x " << factor << ": " << message;

        Extraction grounded = scaled(1, factor);
        message = thrown_message([&] { compare_with_hand_sums(grounded, hand, net); });
        EXPECT_TRUE(mentions(message, "ground") && !mentions(message, "coupling"))
            << "c_g x " << factor << ": " << message;
    }
}
