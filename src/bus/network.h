// ============================================================================
// network.h   bus geometry, extracted values and rules
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace bm::bus {

// Routing rules of one layer and its neighbours, from the technology LEF, um
struct LayerRules {
    std::string layer;
    double      width_um   = 0;   // minimum width
    double      spacing_um = 0;   // minimum spacing
    double      sheet_ohm  = 0;   // ohm per square
    std::string below;            // routing layer directly below, and its pitch and width
    double      below_pitch_um = 0;
    double      below_width_um = 0;
    std::string above;
    double      above_pitch_um = 0;
    double      above_width_um = 0;

    double min_pitch_um() const { return width_um + spacing_um; }
};

// Parallel wires b0 .. b(bits-1) of one layer, placed at the pitch
struct BusGeometry {
    std::string name;          // folder under build/bus
    int         bits      = 5;
    double      length_um = 0;
    double      width_um  = 0;
    double      pitch_um  = 0;
    LayerRules  rules;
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
