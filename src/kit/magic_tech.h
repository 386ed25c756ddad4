// ============================================================================
// magic_tech.h   capacitance rules from the Magic tech file
// ============================================================================
#pragma once

#include <string>

namespace bm::kit {

// $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech; throws when the file is missing
std::string magic_tech_path(const std::string& pdk_root);

// Height of a layer above the substrate, um
struct LayerHeight {
    double bottom_um    = 0;
    double thickness_um = 0;

    double top_um() const { return bottom_um + thickness_um; }
};

// Capacitance rules of a wire on one metal and of the routing layers directly
// below and above it. Areas are in aF/um2 and edges in aF/um.
struct WireCapacitance {
    std::string layer;   // LEF names: met2, with met1 below and met3 above
    std::string below;
    std::string above;

    // Same layer: sidewall / (spacing + sidewall_offset) per um of run
    double sidewall        = 0;
    double sidewall_offset = 0;   // um

    // Substrate
    double area      = 0;
    double perimeter = 0;

    // Layers below and above
    double overlap_below     = 0;   // wire over the layer below
    double overlap_above     = 0;   // layer above over the wire
    double fringe_to_below   = 0;   // edge of the wire onto the layer below
    double fringe_to_above   = 0;   // edge of the wire onto the layer above
    double fringe_from_below = 0;   // edge of the layer below onto the wire
    double fringe_from_above = 0;   // edge of the layer above onto the wire

    LayerHeight height;
    LayerHeight below_height;
    LayerHeight above_height;
};

// Rules of a wire on met1 .. met4 from the first style of the extract
// section, lines of variant "()" and "*" only: defaultsidewall,
// defaultareacap, defaultperimeter, defaultoverlap and defaultsideoverlap of
// the wire's type and plane (allm2 on metal2), and the height of each of the
// three layers. The style must give its values per micron ("units microns").
// Throws std::runtime_error on a missing file, a layer outside met1 .. met4,
// a missing rule (named) and a garbled line (naming file and line).
WireCapacitance read_wire_capacitance(const std::string& tech_path, const std::string& layer);

}  // namespace bm::kit
