// ============================================================================
// test_capacitance.cpp   charge method against a known linear capacitor
// ============================================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "char/characterise.h"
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
