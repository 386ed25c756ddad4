// ============================================================================
// test_capacitance.cpp   charge method against a known linear capacitor
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <utility>

#include "char/characterise.h"
#include "hand_deck.h"
#include "inverter_cell.h"
#include "scratch.h"

namespace fs = std::filesystem;
using namespace bm::characterise;

// The same job that `char` runs, on a cell whose input is a plain 5 fF
// capacitor: a factor of two or a swapped edge would miss by far more than 1%
TEST(ChargeMethod, KnownCapacitorThroughTheTestbench)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root) << "PDK_ROOT is not set";
    bm::kit::Kit kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root);
    auto library = bm::kit::read_kit_library(kit.lib_dir + "/sky130_fd_sc_hd__tt_100C_1v80.lib", {});

    CharContext context;
    context.kit.name = "known_cap";
    context.kit.spice_netlist = fs::absolute("tests/cases/spice/known_cap.spice").string();
    context.kit.model_library = fs::absolute("tests/cases/spice/known_cap_models.lib").string();
    context.corner = bm::kit::parse_corner("tt_1v50_085C");
    context.corner_name = "tt_1v50_085C";
    context.header = library.header;
    context.units = library_units(context.header);

    bm::kit::KitCell cell = inverter_cell("known_cap_5f", {0.01, 0.1}, {0.0005, 0.01});

    bm::spice::PoolSettings pool;
    pool.workers = 1;
    pool.quiet = true;
    pool.cache_folder = "";
    pool.run_root = fresh_folder("known_cap").string();

    auto capacitances = measure_capacitances(context, cell, pool);
    ASSERT_EQ(capacitances.size(), 1u);
    EXPECT_NEAR(capacitances[0].rise, 0.005, 0.005 * 0.01);
    EXPECT_NEAR(capacitances[0].fall, 0.005, 0.005 * 0.01);
}

namespace {

// A kit cell at tt_1v50_085C, its capacitances as `char` takes them, and
// hand-built decks run in batch beside them
struct KitCellCapacitance {
    CharContext         context;
    bm::kit::KitLibrary library;

    explicit KitCellCapacitance(const std::string& cell_name)
    {
        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root)
            throw std::runtime_error("PDK_ROOT is not set");
        context.kit = bm::kit::open_kit("sky130_fd_sc_hd", pdk_root);
        library = bm::kit::read_kit_library(context.kit.lib_dir + "/sky130_fd_sc_hd__tt_100C_1v80.lib", {cell_name});
        context.corner = bm::kit::parse_corner("tt_1v50_085C");
        context.corner_name = "tt_1v50_085C";
        context.header = library.header;
        context.units = library_units(context.header);
        cell = &library.cells.at(cell_name);
    }

    // The hand-built decks hold the first grid point and its ramp as numbers
    void expect_first_grid_point() const
    {
        const auto& timing = cell->pin("Y")->timings.front();
        ASSERT_DOUBLE_EQ(timing.slew_index.front(), 0.01);
        ASSERT_DOUBLE_EQ(timing.load_index.front(), 0.0005);
        ASSERT_NEAR(context.header.ramp_time(0.01, true), 0.0166667, 1e-7);
    }

    std::vector<PinCapacitance> measure() const
    {
        bm::spice::PoolSettings pool;
        pool.workers = 1;
        pool.quiet = true;
        pool.cache_folder = "";
        pool.run_root = fresh_folder("kit_pin").string();
        return measure_capacitances(context, *cell, pool);
    }

    // Rise and fall capacitance of a hand-built deck whose @TOKENS@ are replaced
    std::pair<double, double> hand_deck(const std::string& path, std::map<std::string, std::string> tokens) const
    {
        std::string log = run_hand_deck(context.kit, path, tokens);
        double swing = context.corner.vdd;
        return {-log_value(log, "q_rise") / swing / context.units.capacitance,
                log_value(log, "q_fall") / swing / context.units.capacitance};
    }

    const bm::kit::KitCell* cell = nullptr;
};

}  // namespace

// nand3_1 pin B has one state (A and C high): `char` against the hand-built
// deck tests/cases/spice/nand3_1_pin_b.sp
TEST(ChargeMethod, MultiInputPinAgainstAHandBuiltDeck)
{
    KitCellCapacitance kit("sky130_fd_sc_hd__nand3_1");
    kit.expect_first_grid_point();
    auto capacitances = kit.measure();
    ASSERT_EQ(capacitances.size(), 3u);
    const PinCapacitance& pin_b = capacitances[1];
    ASSERT_EQ(pin_b.pin, "B");
    EXPECT_EQ(pin_b.states, 1);
    EXPECT_EQ(pin_b.rise_state, "A=1 C=1");

    auto [rise, fall] = kit.hand_deck("tests/cases/spice/nand3_1_pin_b.sp", {});
    EXPECT_NEAR(pin_b.rise, rise, 0.01 * rise);
    EXPECT_NEAR(pin_b.fall, fall, 0.01 * fall);
    std::printf("nand3_1 B rise %.5g against %.5g, fall %.5g against %.5g (pF)\n", pin_b.rise, rise, pin_b.fall,
                fall);
}

// mux2i_1 pin S has two states that differ by several percent; the written
// value must be the larger, checked against tests/cases/spice/mux2i_1_pin_s.sp
// run in both states
TEST(ChargeMethod, LargestStateOfAMultiStatePin)
{
    KitCellCapacitance kit("sky130_fd_sc_hd__mux2i_1");
    kit.expect_first_grid_point();
    auto capacitances = kit.measure();
    ASSERT_EQ(capacitances.size(), 3u);
    const PinCapacitance& pin_s = capacitances[2];
    ASSERT_EQ(pin_s.pin, "S");
    EXPECT_EQ(pin_s.states, 2);

    auto first = kit.hand_deck("tests/cases/spice/mux2i_1_pin_s.sp", {{"@A0@", "1.5"}, {"@A1@", "0"}});
    auto second = kit.hand_deck("tests/cases/spice/mux2i_1_pin_s.sp", {{"@A0@", "0"}, {"@A1@", "1.5"}});
    std::printf("mux2i_1 S rise %.5g (A0=1 A1=0) and %.5g (A0=0 A1=1), fall %.5g and %.5g; written %.5g (%s), "
                "%.5g (%s) (pF)\n",
                first.first, second.first, first.second, second.second, pin_s.rise, pin_s.rise_state.c_str(),
                pin_s.fall, pin_s.fall_state.c_str());

    // The states must differ by more than the agreement asked for, or the pick is not tested
    ASSERT_GT(std::fabs(first.first - second.first), 0.02 * first.first);
    double rise = std::max(first.first, second.first);
    double fall = std::max(first.second, second.second);
    EXPECT_NEAR(pin_s.rise, rise, 0.01 * rise);
    EXPECT_NEAR(pin_s.fall, fall, 0.01 * fall);
    EXPECT_EQ(pin_s.rise_state, first.first > second.first ? "A0=1 A1=0" : "A0=0 A1=1");
    EXPECT_EQ(pin_s.fall_state, first.second > second.second ? "A0=1 A1=0" : "A0=0 A1=1");
}
