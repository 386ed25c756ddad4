// ============================================================================
// lef_rules.h   routing rules from the technology LEF
// ============================================================================
#pragma once

#include <string>

namespace bm::kit {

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

// $PDK_ROOT/sky130A/libs.ref/KIT/techlef/KIT__nom.tlef. Only sky130_fd_sc_hd
// is known; any other kit name, or a missing file, throws.
std::string nominal_tech_lef(const std::string& pdk_root, const std::string& kit_name);

// Width, spacing and sheet resistance of one routing layer, with the pitch
// and width of the routing layers next to it in file order. The spacing is
// the least of width 0 in a SPACINGTABLE PARALLELRUNLENGTH and of plain
// SPACING statements. Throws std::runtime_error, naming the file and line,
// on a missing or non-routing layer, a missing rule, a garbled statement or
// a layer without a routing neighbour on each side. A statement without its
// ';' or a section without its END fails in any layer, not only those read.
LayerRules read_layer_rules(const std::string& lef_path, const std::string& layer);

// "min" gives width + spacing; a number of um ("0.3", "0.3um") is returned
// when it is at or above that minimum, and throws below it or when garbled.
double resolve_pitch(const LayerRules& rules, const std::string& option);

}  // namespace bm::kit
