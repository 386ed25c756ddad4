// ============================================================================
// lef_rules.cpp   routing rules from the technology LEF
// ============================================================================
#include "kit/lef_rules.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <optional>
#include <set>
#include <stdexcept>
#include <vector>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace bm::kit {

namespace {

// Far below the 0.005 um manufacturing grid, so only rounding is forgiven
constexpr double pitch_tolerance = 1e-9;

const std::string known_kit = "sky130_fd_sc_hd";

// Top-level sections other than LAYER, closed by END NAME or END KEYWORD
const std::set<std::string> named_sections   = {"SITE", "VIA", "VIARULE", "NONDEFAULTRULE", "MACRO", "ARRAY"};
const std::set<std::string> keyword_sections = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "NOISETABLE",
                                                "CORRECTIONTABLE", "IRDROP"};

struct Token {
    std::string text;
    int         line = 0;
};

using Statement = std::vector<Token>;   // without its ';'

struct LayerSection {
    std::string            name;
    int                    line = 0;
    std::vector<Statement> statements;
};

struct LayerFile {
    std::string               path;
    std::vector<LayerSection> layers;   // file order
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& message)
{
    throw std::runtime_error(fmt::format("{}:{}: {}", path, line, message));
}

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t");
    return text.substr(first, last - first + 1);
}

bool keyword_like(const std::string& text)
{
    return !text.empty() && std::isupper(static_cast<unsigned char>(text.front())) &&
           std::all_of(text.begin(), text.end(), [](char c) {
               return std::isupper(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) ||
                      c == '_';
           });
}

// Whole text must be a finite decimal
std::optional<double> strict_number(const std::string& text)
{
    double value = 0;
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (text.empty() || error != std::errc() || end != text.data() + text.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

// ============================================================================
// Tokens and sections
// ============================================================================

// Quoted strings stay whole and may span lines (LEF58 properties do)
std::vector<Token> tokenize(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error(fmt::format("{}: cannot open LEF file", path));
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

    std::vector<Token> tokens;
    int                line = 1;
    std::size_t        at   = 0;
    while (at < text.size()) {
        char c = text[at];
        if (c == '\n') {
            ++line;
            ++at;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (c == '#') {
            at = std::min(text.find('\n', at), text.size());
        } else if (c == '"') {
            std::size_t close = text.find('"', at + 1);
            if (close == std::string::npos)
                fail(path, line, "quoted string has no closing quote");
            tokens.push_back({text.substr(at, close + 1 - at), line});
            line += static_cast<int>(std::count(text.begin() + at, text.begin() + close, '\n'));
            at = close + 1;
        } else {
            std::size_t start = at;
            while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at])) && text[at] != '#')
                ++at;
            tokens.push_back({text.substr(start, at - start), line});
        }
    }
    return tokens;
}

// From the LAYER token to past its END NAME
LayerSection read_layer_section(const std::vector<Token>& tokens, std::size_t& at, const std::string& path)
{
    const Token& header = tokens[at];
    if (at + 1 >= tokens.size() || tokens[at + 1].text == ";")
        fail(path, header.line, "LAYER has no name");

    LayerSection layer{tokens[at + 1].text, header.line, {}};
    at += 2;
    while (true) {
        if (at >= tokens.size())
            fail(path, layer.line, fmt::format("LAYER {} has no END {}", layer.name, layer.name));
        if (tokens[at].text == "END") {
            if (at + 1 >= tokens.size() || tokens[at + 1].text != layer.name)
                fail(path, tokens[at].line, fmt::format("END {} does not close LAYER {} of line {}",
                                                        at + 1 < tokens.size() ? tokens[at + 1].text : "",
                                                        layer.name, layer.line));
            at += 2;
            return layer;
        }

        Statement statement;
        while (at < tokens.size() && tokens[at].text != ";") {
            if (tokens[at].text == "END")
                fail(path, statement.front().line,
                     fmt::format("statement in LAYER {} has no ';' before END", layer.name));
            statement.push_back(tokens[at++]);
        }
        if (at >= tokens.size())
            fail(path, statement.front().line, fmt::format("statement in LAYER {} has no ';'", layer.name));
        if (statement.empty())
            fail(path, tokens[at].line, fmt::format("empty statement in LAYER {}", layer.name));
        if (!keyword_like(statement.front().text))
            fail(path, statement.front().line,
                 fmt::format("unparsable statement '{}' in LAYER {}", statement.front().text, layer.name));
        ++at;
        layer.statements.push_back(std::move(statement));
    }
}

// Other sections are passed over whole, other statements up to their ';'
void skip_item(const std::vector<Token>& tokens, std::size_t& at, const std::string& path)
{
    const Token& keyword = tokens[at];
    std::string  closing;
    if (named_sections.count(keyword.text)) {
        if (at + 1 >= tokens.size())
            fail(path, keyword.line, fmt::format("{} has no name", keyword.text));
        closing = tokens[at + 1].text;
    } else if (keyword_sections.count(keyword.text)) {
        closing = keyword.text;
    }

    if (closing.empty()) {
        while (at < tokens.size() && tokens[at].text != ";")
            ++at;
        if (at >= tokens.size())
            fail(path, keyword.line, fmt::format("statement {} has no ';'", keyword.text));
        ++at;
        return;
    }

    for (std::size_t index = at + 1; index + 1 < tokens.size(); ++index)
        if (tokens[index].text == "END" && tokens[index + 1].text == closing) {
            at = index + 2;
            return;
        }
    fail(path, keyword.line, fmt::format("{} {} has no END {}", keyword.text, closing, closing));
}

LayerFile read_layer_file(const std::string& path)
{
    if (!fs::is_regular_file(path))
        throw std::runtime_error(fmt::format("technology LEF '{}' does not exist", path));

    std::vector<Token> tokens = tokenize(path);
    LayerFile          file{path, {}};
    std::size_t        at = 0;
    while (at < tokens.size()) {
        if (tokens[at].text == "END") {
            if (at + 1 < tokens.size() && tokens[at + 1].text == "LIBRARY")
                break;
            fail(path, tokens[at].line, fmt::format("END {} closes no section",
                                                    at + 1 < tokens.size() ? tokens[at + 1].text : ""));
        }
        if (tokens[at].text != "LAYER") {
            skip_item(tokens, at, path);
            continue;
        }

        LayerSection layer = read_layer_section(tokens, at, path);
        for (const auto& known : file.layers)
            if (known.name == layer.name)
                fail(path, layer.line, fmt::format("LAYER {} is defined again (first at line {})",
                                                   layer.name, known.line));
        file.layers.push_back(std::move(layer));
    }
    return file;
}

// ============================================================================
// Layer statements
// ============================================================================
double number(const Token& token, const std::string& path)
{
    std::optional<double> value = strict_number(token.text);
    if (!value)
        fail(path, token.line, fmt::format("'{}' is not a number", token.text));
    return *value;
}

double positive(const Token& token, const std::string& path)
{
    double value = number(token, path);
    if (value <= 0)
        fail(path, token.line, fmt::format("{} should be positive", token.text));
    return value;
}

std::vector<const Statement*> statements_of(const LayerSection& layer, const std::string& keyword)
{
    std::vector<const Statement*> found;
    for (const auto& statement : layer.statements)
        if (statement.front().text == keyword)
            found.push_back(&statement);
    return found;
}

// At most one; null when absent
const Statement* single(const LayerSection& layer, const std::string& keyword, const std::string& path)
{
    auto found = statements_of(layer, keyword);
    if (found.size() > 1)
        fail(path, found[1]->front().line, fmt::format("second {} in LAYER {}", keyword, layer.name));
    return found.empty() ? nullptr : found.front();
}

std::string layer_type(const LayerSection& layer, const std::string& path)
{
    const Statement* type = single(layer, "TYPE", path);
    if (!type)
        fail(path, layer.line, fmt::format("LAYER {} has no TYPE", layer.name));
    if (type->size() != 2)
        fail(path, type->front().line, fmt::format("unparsable TYPE statement in LAYER {}", layer.name));
    return (*type)[1].text;
}

double layer_width(const LayerSection& layer, const std::string& path)
{
    const Statement* width = single(layer, "WIDTH", path);
    if (!width)
        fail(path, layer.line, fmt::format("LAYER {} has no WIDTH", layer.name));
    if (width->size() != 2)
        fail(path, width->front().line, fmt::format("unparsable WIDTH statement in LAYER {}", layer.name));
    return positive((*width)[1], path);
}

// Two values are the x and y pitch; the one across the wires is kept
double layer_pitch(const LayerSection& layer, const std::string& path)
{
    const Statement* pitch = single(layer, "PITCH", path);
    if (!pitch)
        fail(path, layer.line, fmt::format("LAYER {} has no PITCH", layer.name));
    if (pitch->size() == 2)
        return positive((*pitch)[1], path);
    if (pitch->size() != 3)
        fail(path, pitch->front().line, fmt::format("unparsable PITCH statement in LAYER {}", layer.name));

    const Statement* direction = single(layer, "DIRECTION", path);
    if (!direction || direction->size() != 2)
        fail(path, pitch->front().line,
             fmt::format("LAYER {} gives an x and a y pitch but no DIRECTION to choose one", layer.name));
    if ((*direction)[1].text == "VERTICAL")
        return positive((*pitch)[1], path);
    if ((*direction)[1].text == "HORIZONTAL")
        return positive((*pitch)[2], path);
    fail(path, direction->front().line,
         fmt::format("unknown DIRECTION {} in LAYER {}", (*direction)[1].text, layer.name));
}

double sheet_resistance(const LayerSection& layer, const std::string& path)
{
    const Statement* resistance = single(layer, "RESISTANCE", path);
    if (!resistance)
        fail(path, layer.line, fmt::format("LAYER {} has no RESISTANCE RPERSQ", layer.name));
    if (resistance->size() != 3 || (*resistance)[1].text != "RPERSQ")
        fail(path, resistance->front().line,
             fmt::format("unparsable RESISTANCE statement in LAYER {}", layer.name));
    return positive((*resistance)[2], path);
}

// SPACINGTABLE PARALLELRUNLENGTH l1 .. ln  WIDTH w s1 .. sn  WIDTH ..
std::optional<double> table_spacing(const LayerSection& layer, const Statement& table, const std::string& path)
{
    int line = table.front().line;
    if (table.size() < 2)
        fail(path, line, fmt::format("unparsable SPACINGTABLE in LAYER {}", layer.name));

    // An influence table widens spacing near wide wires and sets no minimum
    if (table[1].text == "INFLUENCE")
        return std::nullopt;
    if (table[1].text != "PARALLELRUNLENGTH")
        fail(path, line, fmt::format("SPACINGTABLE {} in LAYER {} is not read (only PARALLELRUNLENGTH)",
                                     table[1].text, layer.name));

    std::size_t at      = 2;
    std::size_t lengths = 0;
    for (; at < table.size() && table[at].text != "WIDTH"; ++at, ++lengths)
        number(table[at], path);
    if (lengths == 0)
        fail(path, line, fmt::format("SPACINGTABLE in LAYER {} has no run length", layer.name));

    std::optional<double> least;
    int                   rows = 0;
    while (at < table.size()) {
        if (table[at].text != "WIDTH" || at + 1 + lengths >= table.size())
            fail(path, table[at].line, fmt::format("unparsable SPACINGTABLE row in LAYER {}", layer.name));
        double width = number(table[at + 1], path);
        for (std::size_t column = 0; column < lengths; ++column) {
            double spacing = positive(table[at + 2 + column], path);
            if (width == 0)
                least = std::min(least.value_or(spacing), spacing);
        }
        at += 2 + lengths;
        ++rows;
    }
    if (rows == 0)
        fail(path, line, fmt::format("SPACINGTABLE in LAYER {} has no WIDTH row", layer.name));
    return least;
}

// Least of width-0 table entries and plain SPACING values. A SPACING with
// RANGE, ENDOFLINE or other terms is conditional and sets no minimum.
double layer_spacing(const LayerSection& layer, const std::string& path)
{
    std::optional<double> least;
    for (const Statement* table : statements_of(layer, "SPACINGTABLE"))
        if (auto spacing = table_spacing(layer, *table, path))
            least = std::min(least.value_or(*spacing), *spacing);

    for (const Statement* rule : statements_of(layer, "SPACING")) {
        if (rule->size() < 2)
            fail(path, rule->front().line, fmt::format("unparsable SPACING statement in LAYER {}", layer.name));
        double spacing = positive((*rule)[1], path);
        if (rule->size() == 2)
            least = std::min(least.value_or(spacing), spacing);
    }

    if (!least)
        fail(path, layer.line,
             fmt::format("LAYER {} has no spacing (SPACINGTABLE width 0 or plain SPACING)", layer.name));
    return *least;
}

}  // namespace

// ============================================================================
// Kit file
// ============================================================================
std::string nominal_tech_lef(const std::string& pdk_root, const std::string& kit_name)
{
    if (kit_name != known_kit)
        throw std::runtime_error(fmt::format("unknown kit '{}'; the known kit is {}", kit_name, known_kit));
    if (pdk_root.empty())
        throw std::runtime_error("PDK root is empty; set PDK_ROOT");

    fs::path path = fs::path(pdk_root) / "sky130A" / "libs.ref" / kit_name / "techlef" / (kit_name + "__nom.tlef");
    if (!fs::is_regular_file(path))
        throw std::runtime_error(fmt::format("technology LEF '{}' does not exist", path.string()));
    return path.string();
}

// ============================================================================
// Layer rules
// ============================================================================
LayerRules read_layer_rules(const std::string& lef_path, const std::string& layer)
{
    LayerFile file = read_layer_file(lef_path);

    // Routing layers in file order
    std::vector<const LayerSection*> routing;
    const LayerSection*              target = nullptr;
    for (const auto& section : file.layers) {
        std::string type = layer_type(section, lef_path);
        if (section.name == layer) {
            if (type != "ROUTING")
                fail(lef_path, section.line, fmt::format("LAYER {} is TYPE {}, not a routing layer", layer, type));
            target = &section;
        }
        if (type == "ROUTING")
            routing.push_back(&section);
    }
    if (!target)
        throw std::runtime_error(fmt::format("{}: no LAYER {}", lef_path, layer));

    std::size_t index = std::find(routing.begin(), routing.end(), target) - routing.begin();
    if (index == 0)
        fail(lef_path, target->line, fmt::format("LAYER {} has no routing layer below it", layer));
    if (index + 1 == routing.size())
        fail(lef_path, target->line, fmt::format("LAYER {} has no routing layer above it", layer));
    const LayerSection& below = *routing[index - 1];
    const LayerSection& above = *routing[index + 1];

    LayerRules rules;
    rules.layer          = layer;
    rules.width_um       = layer_width(*target, lef_path);
    rules.spacing_um     = layer_spacing(*target, lef_path);
    rules.sheet_ohm      = sheet_resistance(*target, lef_path);
    rules.below          = below.name;
    rules.below_pitch_um = layer_pitch(below, lef_path);
    rules.below_width_um = layer_width(below, lef_path);
    rules.above          = above.name;
    rules.above_pitch_um = layer_pitch(above, lef_path);
    rules.above_width_um = layer_width(above, lef_path);
    return rules;
}

double resolve_pitch(const LayerRules& rules, const std::string& option)
{
    double minimum = rules.min_pitch_um();
    if (rules.width_um <= 0 || rules.spacing_um <= 0)
        throw std::runtime_error(fmt::format("pitch '{}': the rules of layer '{}' hold no width and spacing",
                                             option, rules.layer));

    std::string text = trim(option);
    if (text == "min")
        return minimum;

    std::string digits = text;
    if (digits.size() >= 2 && digits.compare(digits.size() - 2, 2, "um") == 0)
        digits = trim(digits.substr(0, digits.size() - 2));
    std::optional<double> pitch = strict_number(digits);
    if (!pitch)
        throw std::runtime_error(fmt::format("pitch '{}' is neither 'min' nor a number of um", option));

    if (*pitch < minimum - pitch_tolerance)
        throw std::runtime_error(fmt::format("pitch {} um is below {}'s minimum {:g} um (width {:g} + spacing {:g})",
                                             digits, rules.layer, minimum, rules.width_um, rules.spacing_um));
    return *pitch;
}

}  // namespace bm::kit
