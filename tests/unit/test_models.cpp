// ============================================================================
// test_models.cpp   model lines of decks against the kit's whole section
// ============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <regex>
#include <sstream>
#include <string>

#include "bus/bench.h"
#include "hand_deck.h"
#include "kit/kit_library.h"
#include "kit/models.h"
#include "kit_root.h"
#include "scratch.h"
#include "thrown.h"

namespace fs = std::filesystem;
using bm::kit::deck_models;

namespace {

const std::vector<std::string> seven_drivers = {
    "sky130_fd_sc_hd__inv_2",   "sky130_fd_sc_hd__buf_8",   "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a21oi_2",
    "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__xor2_1"};

// Delay and slew measures of a batch log, as printed
std::map<std::string, std::string> printed_measures(const std::string& log)
{
    std::map<std::string, std::string> values;
    std::regex line("^([ds]_[a-z0-9]+_[12])\\s+=\\s+(\\S+)");
    std::istringstream lines(log);
    std::string text;
    std::smatch match;
    while (std::getline(lines, text))
        if (std::regex_search(text, match, line))
            values[match[1]] = match[2];
    return values;
}

}  // namespace

// ----------------------------------------------------------------------------
// Second simulation
// ----------------------------------------------------------------------------

// Seven kit cells on one ramp, run with the whole tt section and with the
// kept lines: every delay and slew must print the same digits
TEST(ModelLines, SevenDriversMatchTheWholeSection)
{
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root());
    bm::kit::DeckModels kept = deck_models(kit.model_library, "tt", kit.spice_netlist, seven_drivers);
    ASSERT_FALSE(kept.whole_section) << kept.reason;
    EXPECT_EQ(kept.text.find("corners/"), std::string::npos);
    EXPECT_EQ(kept.text.find("rescap/"), std::string::npos);
    EXPECT_NE(kept.text.find("continuous/models_fet.spice"), std::string::npos);

    std::string deck = "tests/cases/spice/seven_drivers.sp";
    auto whole = printed_measures(
        run_hand_deck(kit, deck, {{"@MODEL_LINES@", bm::kit::whole_section(kit.model_library, "tt")}}));
    auto lines = printed_measures(run_hand_deck(kit, deck, {{"@MODEL_LINES@", kept.text}}));

    ASSERT_EQ(whole.size(), 28u);
    ASSERT_EQ(lines.size(), 28u);
    for (const auto& [name, value] : whole) {
        EXPECT_EQ(lines[name], value) << name;
        EXPECT_GT(std::stod(value), 0) << name;
    }
}

// ----------------------------------------------------------------------------
// Rule
// ----------------------------------------------------------------------------

TEST(ModelLines, SpecialFetCellTakesTheWholeSection)
{
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root());
    for (const auto& cells : std::vector<std::vector<std::string>>{
             {"sky130_fd_sc_hd__dfxtp_1"}, {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxtp_1"}}) {
        auto models = deck_models(kit.model_library, "tt", kit.spice_netlist, cells);
        EXPECT_TRUE(models.whole_section);
        EXPECT_EQ(models.text, ".lib \"" + kit.model_library + "\" tt");
        EXPECT_TRUE(mentions(models.reason, "sky130_fd_pr__special_nfet_01v8")) << models.reason;
    }
}

TEST(ModelLines, NestedSubcircuitsAreFollowed)
{
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root());

    // The spare cell holds nand2_2, nor2_2, inv_2 and conb_1, whose resistors are continuous models
    auto devices = bm::kit::cell_devices(kit.spice_netlist, {"sky130_fd_sc_hd__macro_sparecell"});
    EXPECT_EQ(devices, (std::set<std::string>{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                              "sky130_fd_pr__res_generic_po"}));
    EXPECT_FALSE(deck_models(kit.model_library, "tt", kit.spice_netlist, {"sky130_fd_sc_hd__macro_sparecell"})
                     .whole_section);
}

TEST(ModelLines, StatisticalSectionTakesTheWholeSection)
{
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root());
    for (const char* section : {"mc", "tt_mm"}) {
        auto models = deck_models(kit.model_library, section, kit.spice_netlist, {"sky130_fd_sc_hd__inv_2"});
        EXPECT_TRUE(models.whole_section) << section;
        EXPECT_EQ(models.text, bm::kit::whole_section(kit.model_library, section));
    }
}

TEST(ModelLines, GivenHeaderIsIncludedWhole)
{
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root());
    bm::bus::BenchSetup setup;
    setup.driver = "sky130_fd_sc_hd__buf_8";
    setup.load = "sky130_fd_sc_hd__nand3_1";
    setup.model_library = kit.model_library;
    setup.cell_netlist = kit.spice_netlist;
    setup.process = "tt";
    EXPECT_EQ(bm::bus::bench_models(setup),
              deck_models(kit.model_library, "tt", kit.spice_netlist, {setup.driver, setup.load}).text);

    setup.models_header = (fresh_folder("models") / "header.lib").string();
    EXPECT_EQ(bm::bus::bench_models(setup), ".lib \"" + setup.models_header + "\" tt");
}

// ----------------------------------------------------------------------------
// Failures
// ----------------------------------------------------------------------------

TEST(ModelLines, MissingLibrarySectionOrCellFails)
{
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root());
    std::string absent = (fresh_folder("models") / "absent.lib.spice").string();
    std::vector<std::string> inverter = {"sky130_fd_sc_hd__inv_2"};

    auto message = thrown_message([&] { deck_models(absent, "tt", kit.spice_netlist, inverter); });
    EXPECT_TRUE(mentions(message, absent)) << message;

    message = thrown_message([&] { deck_models(kit.model_library, "nokit", kit.spice_netlist, inverter); });
    EXPECT_TRUE(mentions(message, "no section nokit")) << message;

    for (const char* cell : {"sky130_fd_sc_hd__inv_99", "sky130_fd_sc_hd__inv_2 A", "", "inv_2"}) {
        message = thrown_message([&] { deck_models(kit.model_library, "tt", kit.spice_netlist, {cell}); });
        EXPECT_TRUE(mentions(message, std::string("no subcircuit '") + cell + "'")) << message;
    }
}
