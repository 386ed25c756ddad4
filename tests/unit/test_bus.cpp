// ============================================================================
// test_bus.cpp   bus options, stop time and coupled runs
// ============================================================================
#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <string>

#include "bus/bus.h"
#include "scratch.h"
#include "thrown.h"

using namespace bm::bus;

TEST(BusOptions, LengthInMicrons)
{
    EXPECT_DOUBLE_EQ(parse_length_um("1500um"), 1500);
    EXPECT_DOUBLE_EQ(parse_length_um("700"), 700);
    for (const char* bad : {"", "um", "15x0um", "-100um", "0um", "1500mm", "nan"})
        EXPECT_THROW(parse_length_um(bad), std::runtime_error) << bad;
}

// Worked by hand: 1 kohm driver and 1339 ohm wire, 7 fF to ground, 170 fF to
// each of two neighbours counted twice (687 fF on the wire), 2 fF load:
// 1e3 x 689 fF + 1339 x (343.5 + 2) fF = 689.0 + 462.6 ps, times 20 after the ramp
TEST(BusStop, ElmoreByHand)
{
    double stop = elmore_stop(0.2e-9, 1e3, 1339, 7e-15, 340e-15, 2e-15);
    EXPECT_NEAR(stop, 0.2e-9 + 20 * (689e-12 + 1339 * 345.5e-15), 1e-15);
    EXPECT_THROW(elmore_stop(0.2e-9, 0, 0, 0, 0, 0), std::runtime_error);
}

namespace {

Extraction three_nets(double scale)
{
    Extraction extraction;
    for (const char* name : {"b0", "b1", "b2"})
        extraction.nets.push_back({name, 893, 5e-15 * scale});
    extraction.couplings = {{"b0", "b1", 110e-15 * scale}, {"b1", "b2", 110e-15 * scale}};
    return extraction;
}

}  // namespace

// A network with every capacitance 1000 times larger still completes, with
// a delay, because the stop time comes from the network itself
TEST(BusStop, ThousandTimesTheCapacitanceStillGivesADelay)
{
    bm::spice::PoolSettings pool;
    pool.workers = 1;
    pool.quiet = true;
    pool.cache_folder = "";
    pool.run_root = fresh_folder("bus_stop").string();
    double base = out_of_phase_far_delay(three_nets(1), 3, 8, "tt_1v50_085C", pool);
    double large = out_of_phase_far_delay(three_nets(1000), 3, 8, "tt_1v50_085C", pool);
    std::printf("far-end delay %.2f ps, and %.1f ns with 1000 times the capacitance\n", base / 1e-12, large / 1e-9);
    EXPECT_GT(base, 0);
    EXPECT_GT(large, 100 * base);
}

// Magic's met2 sidewall line of variant (): 50 aF/um over (0.14 + 0.3) um,
// 113.636 fF at 1000 um, which the extraction gives to the last digit
TEST(BusHandSum, SidewallCouplingFromTheTechFile)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root);
    std::string tech = std::string(pdk_root) + "/sky130A/libs.tech/magic/sky130A.tech";
    EXPECT_NEAR(sidewall_coupling(tech, "met2", 0.14, 1000) / 1e-15, 113.636, 0.001);
    EXPECT_NEAR(sidewall_coupling(tech, "met2", 0.14, 1500) / 1e-15, 170.455, 0.001);
    EXPECT_THROW(sidewall_coupling("tests/cases/absent.tech", "met2", 0.14, 1000), std::runtime_error);
    EXPECT_THROW(sidewall_coupling(tech, "li1", 0.17, 1000), std::runtime_error);
    EXPECT_THROW(sidewall_coupling(tech, "met9", 0.14, 1000), std::runtime_error);
}
