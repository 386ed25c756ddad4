// ============================================================================
// network.h   bus geometry, extracted values and rules
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "kit/lef_rules.h"

namespace bm::bus {

// Parallel wires b0 .. b(bits-1) of one layer, placed at the pitch
struct BusGeometry {
    std::string name;          // folder under build/bus
    int         bits      = 5;
    double      length_um = 0;
    double      width_um  = 0;
    double      pitch_um  = 0;
    kit::LayerRules rules;
};

// Extracted values of each net, in SI units
struct ExtractedNet {
    std::string name;
    double      resistance = 0;   // ohm, end to end
    double      ground     = 0;   // F, to ground and substrate
};

struct ExtractedCoupling {
    std::string first;
    std::string second;
    double      capacitance = 0;   // F
};

struct Extraction {
    std::vector<ExtractedNet>      nets;
    std::vector<ExtractedCoupling> couplings;
};

}  // namespace bm::bus
