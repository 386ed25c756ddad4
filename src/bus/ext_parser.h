// ============================================================================
// ext_parser.h   Magic .ext reader
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "bus/network.h"

namespace bm::bus {

struct ExtError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Reads the .ext file of a flat cell, as Magic 8.3 writes it (ext(5)), for
// the listed nets.
//
// Values are scaled by the file's scale line to milliohms and attofarads,
// then returned in ohm and F. A net's resistance is its lumped resistance,
// the resistance along the longer side of the rectangle with the node's
// perimeter and area in each resistance class, summed over the classes. It
// is worked from the node's own areas and perimeters and must agree with the
// node's rounded R field. Ground is the node's capacitance to substrate plus
// every cap record to a node that is not listed (VGND and the substrate
// included). Cap records between two listed nets are added per pair.
//
// Throws ExtError on a missing file, a garbled line (naming file and line),
// a scale line that does not give three positive factors, a record that is
// not read (a subcell, merge or resistor network record among them), a cap
// naming an undefined node, two listed nets on one node, a listed net that
// is absent or defined twice, and a listed net without resistance. Lines
// that begin with # are comments, which Magic never writes.
Extraction read_ext(const std::string& path, const std::vector<std::string>& nets);

// Names of the node records, in file order, with any repeats
std::vector<std::string> read_ext_nodes(const std::string& path);

}  // namespace bm::bus
