// ============================================================================
// bus.h   the bus command: layout to coupled runs and study
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "bus/network.h"
#include "spice/pool.h"

namespace bm::bus {

struct BusSettings {
    std::string layer  = "met2";
    int         bits   = 5;
    std::string length = "1500um";
    std::string pitch  = "min";
    std::string driver = "sky130_fd_sc_hd__buf_8";
    std::string load   = "sky130_fd_sc_hd__nand3_1";
    std::string corner = "tt_1v50_085C";
    std::string out    = "build/bus";
    std::string liberty = "build/lib";   // written Liberty, CORNER/CELL.lib, for the SPEF check
    std::string models_header;   // empty: the kit's continuous models
    std::string cell_netlist;    // empty: the kit's SPICE
    bool        study = false;   // every candidate and the uniform-S sweep, not the frozen definition alone
    spice::PoolSettings pool;
};

// Bounds of the bus options
constexpr int    min_bits      = 3;       // a victim needs two neighbours
constexpr int    max_bits      = 16;
constexpr double max_length_um = 10000;

// Length option in um, "1500um" or "1500"; a garbled, non-positive or too
// long value throws
double parse_length_um(const std::string& text);

// Run folder under --out: layer, bits, length, pitch, canonical corner,
// driver and load, as met2_5b_1500um_min_tt_1v50_085C_buf_8_nand3_1
std::string bus_folder_name(const BusSettings& settings, double length_um, const std::string& corner_name);

// Stop time of a run from an Elmore estimate of its own network: driver and
// wire resistance into every capacitance on the net, coupling counted twice
double elmore_stop(double ramp_end, double driver_ohm, double wire_ohm, double ground_f, double coupling_f,
                   double load_f);

// Far-end delay of the middle bit rising out of phase on a bus of the given
// extracted values, with the kit's driver and load at the corner, seconds.
// Used for the segment count, and by tests on made-up networks.
double out_of_phase_far_delay(const Extraction& extraction, int bits, int segments, const std::string& corner,
                              const spice::PoolSettings& pool);

// The `bus` command; returns the process exit status
int run_bus(const BusSettings& settings);

}  // namespace bm::bus
