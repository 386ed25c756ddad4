// ============================================================================
// chain.h   uniform RC chains, coupled SPICE and SPEF
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "bus/network.h"

namespace bm::bus {

// One net as N pi segments, nodes 0 (driver) to N (load), in SI units
struct ChainNet {
    std::string         name;
    std::vector<double> resistance;   // ohm, segment k joins nodes k and k + 1
    std::vector<double> ground;       // F, node k to ground
};

// Coupling of two nets, one capacitor between node k of each, F
struct ChainCoupling {
    std::string         first;
    std::string         second;
    std::vector<double> capacitance;
};

struct ChainNetwork {
    int                        segments = 0;
    std::vector<ChainNet>      nets;
    std::vector<ChainCoupling> couplings;   // one per pair of nets

    int node_count() const { return segments + 1; }   // per net

    const ChainNet& net(const std::string& name) const;
    double ground_at(const std::string& name, int node) const;
    // Zero for a pair with no coupling; the order of the two nets is free
    double coupling_at(const std::string& first, const std::string& second, int node) const;

    double total_resistance(const std::string& name) const;
    double total_ground(const std::string& name) const;
    double total_coupling(const std::string& first, const std::string& second) const;
};

// Couplings listed more than once for a pair are added. Net names must be
// legal in SPICE and SPEF (letters, digits, underscores).
ChainNetwork build_chains(const Extraction& extraction, int segments);

// Element lines for ngspice, nodes NET_k and ground 0
std::string coupled_spice(const ChainNetwork& network);

// End pins of one net
struct NetPins {
    std::string driver_pin;   // instance:pin at node 0, as d2:X
    std::string load_pin;     // instance:pin at node N, as l2:A
};

// Names shared by every SPEF file of a network
struct SpefNames {
    std::string                    design;
    std::map<std::string, NetPins> pins;   // every net of the network
};

// Bus of bus_verilog: design bus_top, net bN from dN:X to lN:A
SpefNames bus_spef_names(int bits);

// Node k of a net as every file names it: its pins at the ends, NET:k inside
std::string spef_node(const SpefNames& names, const std::string& net, int k, int segments);

// One net's file, in the kit Liberty's units (ns, pF, kohm). Names must hold
// every net of the network, so that a coupling capacitor names the
// neighbour's node as the neighbour's own file does.
void write_spef(const ChainNetwork& network, const std::string& net, const SpefNames& names,
                const std::string& path);

// The net's total resistance and ground capacitance, and its total coupling
// to each neighbour (first is the net), in SI units. Every node must be the
// net's own or a node of a net in names.
Extraction read_spef_totals(const std::string& path, const std::string& net, const SpefNames& names);

// Smaller segment count of the first pair of neighbouring entries whose
// far-end delays differ by less than limit (a fraction of the earlier
// delay), or 0 when no pair does. Counts must rise.
int converged_segments(const std::vector<std::pair<int, double>>& delays, double limit);

// Structural netlist of the bus for OpenSTA
std::string bus_verilog(int bits, const std::string& driver_cell, const std::string& load_cell);

// Writes bus_top.v and bus_spef_check.tcl into folder and runs OpenSTA there,
// its output in sta.log. Throws with the log on any warning or error, or
// when a bus net is left without parasitics.
void check_spef_with_opensta(const std::string& folder, const std::vector<std::string>& liberty_files,
                             const std::vector<std::string>& spef_files, int bits,
                             const std::string& driver_cell, const std::string& load_cell);

}  // namespace bm::bus
