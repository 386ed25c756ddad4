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
    std::string models_header;   // empty: the kit's tt section
    std::string cell_netlist;    // empty: the kit's SPICE
    bool        study = false;   // every candidate and the uniform-S sweep, not the frozen definition alone
    spice::PoolSettings pool;
};

// Length option in um, "1500um" or "1500"; a garbled or non-positive value throws
double parse_length_um(const std::string& text);

// Hand sum of the coupling between two parallel wires of a layer, F: the
// sidewall coupling of Magic's tech file (the first defaultsidewall line of
// the layer's plane in the extract style variant "()"), cap / (spacing +
// offset) per um of length. A missing file or line throws.
double sidewall_coupling(const std::string& tech_path, const std::string& layer, double spacing_um, double length_um);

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
