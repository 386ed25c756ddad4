// ============================================================================
// models.h   model lines of a deck from the kit's library
// ============================================================================
#pragma once

#include <set>
#include <string>
#include <vector>

namespace bm::kit {

struct DeckModels {
    std::string text;                   // lines for the deck, no final newline
    bool        whole_section = false;
    std::string reason;                 // why the whole section, empty otherwise
};

// `.lib "LIBRARY" SECTION`
std::string whole_section(const std::string& library, const std::string& section);

// The section's .param lines and continuous model includes, with absolute
// paths, when those files define every device that the cells instantiate.
// Otherwise the whole section. A missing library, section or cell throws.
DeckModels deck_models(const std::string& library, const std::string& section, const std::string& cell_netlist,
                       const std::vector<std::string>& cells);

// Devices under the cells in the netlist, nested subcircuits followed, in
// lower case as ngspice compares them
std::set<std::string> cell_devices(const std::string& cell_netlist, const std::vector<std::string>& cells);

}  // namespace bm::kit
