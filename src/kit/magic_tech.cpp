// ============================================================================
// magic_tech.cpp   capacitance rules from the Magic tech file
// ============================================================================
#include "kit/magic_tech.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace bm::kit {

namespace {

// Routing layers bottom up: LEF name, Magic type alias, plane
struct StackLayer {
    const char* lef_name;
    const char* type;
    const char* plane;
};

constexpr StackLayer stack[] = {
    {"li1",  "allli", "locali"},
    {"met1", "allm1", "metal1"},
    {"met2", "allm2", "metal2"},
    {"met3", "allm3", "metal3"},
    {"met4", "allm4", "metal4"},
    {"met5", "allm5", "metal5"},
};

// Fields after the keyword, fewest and most, and where the numbers start
// (the last field alone when negative)
struct LineForm {
    size_t fewest;
    size_t most;
    int    first_number;
};

const std::map<std::string, LineForm> forms = {
    {"defaultsidewall",    {3, 4,  2}},
    {"defaultareacap",     {3, 5, -1}},
    {"defaultperimeter",   {3, 5, -1}},
    {"defaultoverlap",     {5, 5,  4}},
    {"defaultsideoverlap", {5, 5,  4}},
    {"height",             {3, 3,  1}},
};

struct Rule {
    std::string              keyword;
    std::vector<std::string> words;
    std::vector<double>      numbers;
    int                      line = 0;
};

struct ExtractRules {
    std::string       path;
    std::vector<Rule> rules;
    bool              microns = false;

    // First rule of the keyword with exactly these types and planes
    const Rule* find(const std::string& keyword, const std::vector<std::string>& words) const
    {
        for (const auto& rule : rules) {
            if (rule.keyword != keyword || rule.words.size() != words.size())
                continue;
            bool same = true;
            for (size_t i = 0; i < words.size(); ++i)
                same = same && rule.words[i] == words[i];
            if (same)
                return &rule;
        }
        return nullptr;
    }

    double value(const std::string& keyword, const std::vector<std::string>& words, const std::string& what) const
    {
        const Rule* rule = find(keyword, words);
        if (!rule)
            throw std::runtime_error(fmt::format("{} has no {} line for {} in extract variant ()", path, keyword, what));
        if (!(rule->numbers.front() > 0))
            throw std::runtime_error(fmt::format("{}:{}: {} of {} is not positive", path, rule->line, keyword, what));
        return rule->numbers.front();
    }
};

bool parse_number(const std::string& text, double& value)
{
    size_t used = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        return false;
    }
    return used == text.size() && std::isfinite(value);
}

// Active lines of the first extract style, for variant "()"
ExtractRules read_extract_rules(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read the Magic tech file {}", path));

    ExtractRules result;
    result.path = path;
    bool in_section = false, in_style = false, active = false, found = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty() || words.front().front() == '#')
            continue;
        const std::string& keyword = words.front();

        // Section and style
        if (!in_section) {
            if (keyword == "extract" && words.size() == 1)
                in_section = found = true;
            continue;
        }
        if (keyword == "end")
            break;
        if (keyword == "style") {
            if (in_style)
                break;
            in_style = active = true;
            continue;
        }
        if (!in_style)
            continue;
        if (keyword == "variants") {
            if (words.size() != 2)
                throw std::runtime_error(fmt::format("{}:{}: garbled variants line", path, number));
            active = words[1] == "*" || words[1].find("()") != std::string::npos;
            continue;
        }
        if (!active)
            continue;
        if (keyword == "units") {
            result.microns = words.size() == 2 && words[1] == "microns";
            continue;
        }

        // Rules
        auto form = forms.find(keyword);
        if (form == forms.end())
            continue;
        Rule rule;
        rule.keyword = keyword;
        rule.line = number;
        rule.words.assign(words.begin() + 1, words.end());
        size_t count = rule.words.size();
        bool good = count >= form->second.fewest && count <= form->second.most;
        size_t first = form->second.first_number < 0 ? count - 1 : static_cast<size_t>(form->second.first_number);
        for (size_t i = first; good && i < count; ++i) {
            double value = 0;
            good = parse_number(rule.words[i], value);
            rule.numbers.push_back(value);
        }
        if (!good)
            throw std::runtime_error(fmt::format("{}:{}: garbled {} line", path, number, keyword));
        rule.words.resize(first);
        result.rules.push_back(rule);
    }
    if (!found)
        throw std::runtime_error(fmt::format("{} has no extract section", path));
    if (!result.microns)
        throw std::runtime_error(fmt::format("{}: the first extract style does not give its values per micron "
                                             "(units microns)", path));
    return result;
}

int stack_index(const std::string& layer)
{
    for (int i = 0; i < static_cast<int>(std::size(stack)); ++i)
        if (layer == stack[i].lef_name)
            return i;
    return -1;
}

LayerHeight read_height(const ExtractRules& rules, const StackLayer& layer)
{
    const Rule* rule = rules.find("height", {layer.type});
    if (!rule)
        throw std::runtime_error(fmt::format("{} has no height line for {} in extract variant ()", rules.path,
                                             layer.type));
    if (!(rule->numbers[1] > 0))
        throw std::runtime_error(fmt::format("{}:{}: thickness of {} is not positive", rules.path, rule->line,
                                             layer.type));
    return {rule->numbers[0], rule->numbers[1]};
}

}  // namespace

// ============================================================================
// Public
// ============================================================================

std::string magic_tech_path(const std::string& pdk_root)
{
    fs::path path = fs::path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech";
    if (!fs::is_regular_file(path))
        throw std::runtime_error(fmt::format("Magic tech file {} does not exist", path.string()));
    return path.string();
}

WireCapacitance read_wire_capacitance(const std::string& tech_path, const std::string& layer)
{
    int index = stack_index(layer);
    if (index < 1 || index + 1 >= static_cast<int>(std::size(stack)))
        throw std::runtime_error(fmt::format("{} is not a metal with a routing layer below and above it", layer));
    ExtractRules rules = read_extract_rules(tech_path);
    const StackLayer& wire = stack[index];
    const StackLayer& below = stack[index - 1];
    const StackLayer& above = stack[index + 1];
    auto pair = [](const StackLayer& from, const StackLayer& to) {
        return fmt::format("{} onto {}", from.plane, to.plane);
    };

    WireCapacitance result;
    result.layer = wire.lef_name;
    result.below = below.lef_name;
    result.above = above.lef_name;

    // Same layer
    const Rule* sidewall = rules.find("defaultsidewall", {wire.type, wire.plane});
    if (!sidewall)
        throw std::runtime_error(fmt::format("{} has no defaultsidewall line for {} in extract variant ()",
                                             tech_path, wire.plane));
    result.sidewall = sidewall->numbers[0];
    result.sidewall_offset = sidewall->numbers.size() > 1 ? sidewall->numbers[1] : 0;
    if (!(result.sidewall > 0) || result.sidewall_offset < 0)
        throw std::runtime_error(fmt::format("{}:{}: garbled defaultsidewall line", tech_path, sidewall->line));

    // Substrate
    result.area = rules.value("defaultareacap", {wire.type, wire.plane}, wire.plane);
    result.perimeter = rules.value("defaultperimeter", {wire.type, wire.plane}, wire.plane);

    // Layers below and above
    result.overlap_below = rules.value("defaultoverlap", {wire.type, wire.plane, below.type, below.plane},
                                       pair(wire, below));
    result.overlap_above = rules.value("defaultoverlap", {above.type, above.plane, wire.type, wire.plane},
                                       pair(above, wire));
    result.fringe_to_below = rules.value("defaultsideoverlap", {wire.type, wire.plane, below.type, below.plane},
                                         pair(wire, below));
    result.fringe_to_above = rules.value("defaultsideoverlap", {wire.type, wire.plane, above.type, above.plane},
                                         pair(wire, above));
    result.fringe_from_below = rules.value("defaultsideoverlap", {below.type, below.plane, wire.type, wire.plane},
                                           pair(below, wire));
    result.fringe_from_above = rules.value("defaultsideoverlap", {above.type, above.plane, wire.type, wire.plane},
                                           pair(above, wire));

    // Heights
    result.height = read_height(rules, wire);
    result.below_height = read_height(rules, below);
    result.above_height = read_height(rules, above);
    if (!(result.below_height.top_um() < result.height.bottom_um)
        || !(result.height.top_um() < result.above_height.bottom_um))
        throw std::runtime_error(fmt::format("{}: heights of {}, {} and {} leave no dielectric between them",
                                             tech_path, below.type, wire.type, above.type));
    return result;
}

}  // namespace bm::kit
