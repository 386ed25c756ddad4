// ============================================================================
// lef_rules.h   routing rules from the technology LEF
// ============================================================================
#pragma once

#include <string>

#include "bus/network.h"

namespace bm::kit {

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
bm::bus::LayerRules read_layer_rules(const std::string& lef_path, const std::string& layer);

// "min" gives width + spacing; a number of um ("0.3", "0.3um") is returned
// when it is at or above that minimum, and throws below it or when garbled.
double resolve_pitch(const bm::bus::LayerRules& rules, const std::string& option);

}  // namespace bm::kit
