// ============================================================================
// liberty_parser.h   generic Liberty group and attribute tree
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace bm::kit {

struct LibertyAttribute {
    std::string              name;
    std::vector<std::string> values;    // quotes removed; a simple attribute has one
    bool                     complex = false;
    int                      line = 0;
};

struct LibertyGroup {
    std::string                   type;   // library, cell, pin, timing, ...
    std::vector<std::string>      args;   // quotes removed
    std::vector<LibertyAttribute> attributes;
    std::vector<LibertyGroup>     groups;
    int                           line = 0;

    const LibertyAttribute*          find(const std::string& name) const;
    bool                             has(const std::string& name) const;
    // Simple attribute value; throws naming the group and line when absent
    std::string                      text(const std::string& name) const;
    double                           number(const std::string& name) const;
    std::vector<const LibertyGroup*> children(const std::string& type) const;
    const LibertyGroup*              child(const std::string& type, const std::string& arg) const;
};

// Throws std::runtime_error with file and line on a missing file or any text
// that does not parse. define() statements are kept as complex attributes.
LibertyGroup parse_liberty_file(const std::string& path);
LibertyGroup parse_liberty_text(const std::string& text, const std::string& source);

// "0.01, 0.023" -> {0.01, 0.023}; throws on a garbled number
std::vector<double> parse_number_list(const std::string& text);

}  // namespace bm::kit
