// ============================================================================
// hand_sums.h   hand sums of a bus net against its extraction
// ============================================================================
#pragma once

#include <string>

#include "bus/network.h"

namespace bm::bus {

// Bound on extracted over hand sum, for every figure. A factor of 2 in
// either direction always falls outside it.
constexpr double hand_sum_low  = 0.8;
constexpr double hand_sum_high = 1.25;

// Hand sums of one inner net of the bus, SI units
struct HandSums {
    double resistance = 0;   // ohm, sheet resistance x length / width
    double coupling   = 0;   // F, to each neighbour, sidewall
    double ground     = 0;   // F, to the crossing lines below and above and to the substrate
};

// From the geometry's layer rules and the Magic tech file; throws on a
// geometry that does not make separate wires and crossing lines, and on the
// tech file's faults (see kit::read_wire_capacitance)
HandSums hand_sums(const BusGeometry& geometry, const std::string& tech_path);

// Extracted over hand sum for the net's resistance, ground and its coupling
// to each neighbour (left is the next lower bit)
struct HandComparison {
    std::string net;
    double resistance = 0, ground = 0, left = 0, right = 0;
};

// Throws, naming the net, the figure and both values, when a ratio lies
// outside [hand_sum_low, hand_sum_high]; also when the net is not an inner
// net bN of the extraction or lacks a coupling record to a neighbour
HandComparison compare_with_hand_sums(const Extraction& extraction, const HandSums& hand, const std::string& net);

}  // namespace bm::bus
