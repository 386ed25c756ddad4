// ============================================================================
// spice_netlist.h   port order of kit subcircuits
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace bm::kit {

// Ports of `.subckt NAME ...` in the kit's SPICE file, with + continuations.
// A missing file or cell throws.
std::vector<std::string> subckt_ports(const std::string& spice_path, const std::string& cell);

}  // namespace bm::kit
