// ============================================================================
// corner.cpp   corner names, shipped corners, nearest corner
// ============================================================================
#include "kit/corner.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <tuple>

#include <fmt/format.h>

#include "kit/liberty_parser.h"
#include "kit/printable.h"

namespace fs = std::filesystem;

namespace bm::kit {

namespace {

constexpr double supply_tolerance      = 1e-3;
constexpr double temperature_tolerance = 0.5;
constexpr double tie_tolerance         = 1e-9;
constexpr double lowest_temperature    = -40;    // C
constexpr double highest_temperature   = 150;    // C

const std::vector<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};

std::vector<std::string> split_underscores(const std::string& text)
{
    std::vector<std::string> tokens;
    std::size_t              start = 0;
    while (true) {
        std::size_t stop = text.find('_', start);
        tokens.push_back(text.substr(start, stop - start));
        if (stop == std::string::npos)
            return tokens;
        start = stop + 1;
    }
}

std::string join_underscores(std::vector<std::string>::const_iterator first,
                             std::vector<std::string>::const_iterator last)
{
    std::string text;
    for (auto token = first; token != last; ++token)
        text += (text.empty() ? "" : "_") + *token;
    return text;
}

bool all_digits(const std::string& text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(), [](char c) {
        return std::isdigit(static_cast<unsigned char>(c)) != 0;
    });
}

double decimal(const std::string& text)
{
    double value = 0;
    std::from_chars(text.data(), text.data() + text.size(), value);
    return value;
}

// 1v50, 1v8, 1v505; a name holds the supply to 1 mV, the tolerance of a
// corner match, so a finer digit that is not zero is refused
bool parse_supply(const std::string& token, double& vdd)
{
    std::size_t point = token.find('v');
    if (point == std::string::npos)
        return false;
    std::string whole    = token.substr(0, point);
    std::string fraction = token.substr(point + 1);
    if (!all_digits(whole) || !all_digits(fraction))
        return false;
    std::size_t last = fraction.find_last_not_of('0');
    if (last != std::string::npos && last >= 3)
        throw std::runtime_error(fmt::format("supply '{}' is finer than 1 mV", printable(token)));
    vdd = decimal(whole + "." + fraction);
    return true;
}

// 085C, 100C, n40C
bool parse_temperature(const std::string& token, double& temp)
{
    if (token.size() < 2 || token.back() != 'C')
        return false;
    bool        negative = token.front() == 'n';
    std::string digits   = token.substr(negative ? 1 : 0, token.size() - (negative ? 2 : 1));
    if (!all_digits(digits))
        return false;
    temp = negative ? -decimal(digits) : decimal(digits);
    return true;
}

std::string shipped_label(const ShippedCorner& shipped)
{
    return shipped.library_name.empty() ? shipped.corner.name() : shipped.library_name;
}

// Reads up to the first cell group only. The header holds every number a
// corner needs, and a whole parse of the folder (two ccsnoise files of about
// 70 MB) takes near two seconds.
LibertyGroup read_header(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error(fmt::format("{}: cannot open Liberty file", path));

    std::string text;
    std::string line;
    bool        cut = false;
    while (std::getline(in, line)) {
        std::size_t first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line.compare(first, 4, "cell") == 0) {
            std::size_t bracket = line.find_first_not_of(" \t", first + 4);
            if (bracket != std::string::npos && line[bracket] == '(') {
                cut = true;
                break;
            }
        }
        text += line;
        text += '\n';
    }

    // Close the library group that the cut left open
    if (cut)
        text += "}\n";
    return parse_liberty_text(text, path);
}

// Corner and suffix of NAME after KIT__, e.g. tt_100C_1v80_ccsnoise
Corner split_corner(const std::string& text, std::string& suffix, const std::string& where)
{
    std::vector<std::string> tokens = split_underscores(text);
    if (tokens.size() < 3)
        throw std::runtime_error(fmt::format("{}: '{}' holds no corner", where, text));
    suffix = join_underscores(tokens.begin() + 3, tokens.end());
    return parse_corner(join_underscores(tokens.begin(), tokens.begin() + 3));
}

}  // namespace

// ============================================================================
// Corner names
// ============================================================================
std::string Corner::name() const
{
    // Two decimals, and a third only where the supply needs it (1v505)
    long        millivolts = std::lround(vdd * 1000);
    std::string supply     = millivolts % 10 == 0 ? fmt::format("{:.2f}", millivolts / 1000.0)
                                                  : fmt::format("{:.3f}", millivolts / 1000.0);
    std::replace(supply.begin(), supply.end(), '.', 'v');

    long        degrees = std::lround(temp);
    std::string temperature = degrees < 0 ? fmt::format("n{:02d}C", -degrees)
                                          : fmt::format("{:03d}C", degrees);
    return fmt::format("{}_{}_{}", process, supply, temperature);
}

Corner parse_corner(const std::string& given)
{
    // Messages show the name with its control bytes escaped
    const std::string text = printable(given);
    std::vector<std::string> tokens = split_underscores(given);

    Corner corner;
    corner.process = tokens.front();
    if (std::find(processes.begin(), processes.end(), corner.process) == processes.end())
        throw std::runtime_error(fmt::format("corner '{}': unknown process '{}' (tt, ss, ff, sf, fs)",
                                             text, printable(corner.process)));
    if (tokens.size() > 3)
        throw std::runtime_error(fmt::format("corner '{}': extra token '{}' after supply and temperature",
                                             text, printable(tokens[3])));

    bool have_supply = false;
    bool have_temperature = false;
    for (std::size_t index = 1; index < tokens.size(); ++index) {
        const std::string& token = tokens[index];
        double             value = 0;
        if (token.empty())
            throw std::runtime_error(fmt::format("corner '{}': empty token", text));
        bool supply = false;
        try {
            supply = parse_supply(token, value);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(fmt::format("corner '{}': {}", text, error.what()));
        }
        if (supply) {
            if (have_supply)
                throw std::runtime_error(
                    fmt::format("corner '{}': second supply token '{}'", text, printable(token)));
            corner.vdd  = value;
            have_supply = true;
        } else if (parse_temperature(token, value)) {
            if (have_temperature)
                throw std::runtime_error(
                    fmt::format("corner '{}': second temperature token '{}'", text, printable(token)));
            corner.temp      = value;
            have_temperature = true;
        } else {
            throw std::runtime_error(fmt::format(
                "corner '{}': token '{}' is neither a supply (1v50) nor a temperature (085C, n40C)",
                text, printable(token)));
        }
    }

    if (!have_supply)
        throw std::runtime_error(fmt::format("corner '{}': missing supply token (1v50)", text));
    if (!have_temperature)
        throw std::runtime_error(fmt::format("corner '{}': missing temperature token (085C)", text));
    return corner;
}

bool same_corner(const Corner& a, const Corner& b)
{
    return a.process == b.process && std::abs(a.vdd - b.vdd) <= supply_tolerance + 1e-12 &&
           std::abs(a.temp - b.temp) <= temperature_tolerance;
}

double corner_distance(const Corner& a, const Corner& b)
{
    return std::abs(a.vdd - b.vdd) / 0.1 + std::abs(a.temp - b.temp) / 25.0;
}

// ============================================================================
// Shipped corners
// ============================================================================
std::vector<ShippedCorner> read_shipped_corners(const std::string& lib_dir,
                                                const std::string& kit_name)
{
    if (!fs::is_directory(lib_dir))
        throw std::runtime_error(fmt::format("Liberty folder '{}' does not exist", lib_dir));

    // Files of the kit, in name order
    std::string              prefix = kit_name + "__";
    std::vector<std::string> paths;
    for (const auto& entry : fs::directory_iterator(lib_dir)) {
        std::string file_name = entry.path().filename().string();
        if (entry.is_regular_file() && entry.path().extension() == ".lib" &&
            file_name.compare(0, prefix.size(), prefix) == 0)
            paths.push_back(entry.path().string());
    }
    if (paths.empty())
        throw std::runtime_error(fmt::format("no Liberty file of kit '{}' in '{}'", kit_name, lib_dir));
    std::sort(paths.begin(), paths.end());

    std::vector<ShippedCorner> shipped;
    for (const auto& path : paths) {
        LibertyGroup library = read_header(path);
        if (library.type != "library" || library.args.size() != 1)
            throw std::runtime_error(fmt::format("{}:{}: expected library (NAME), found {}", path,
                                                 library.line, library.type));
        const std::string& library_name = library.args.front();
        if (library_name.compare(0, prefix.size(), prefix) != 0)
            throw std::runtime_error(fmt::format("{}: library name '{}' is not of kit '{}'", path,
                                                 library_name, kit_name));

        // Corner from the library name, checked against the file name
        std::string library_suffix;
        Corner      corner = split_corner(library_name.substr(prefix.size()), library_suffix, path);
        std::string stem   = fs::path(path).stem().string().substr(prefix.size());
        std::string file_suffix;
        Corner      file_corner = split_corner(stem, file_suffix, path);
        if (!same_corner(corner, file_corner))
            throw std::runtime_error(fmt::format("{}: file name gives corner {} but library name '{}' gives {}",
                                                 path, file_corner.name(), library_name, corner.name()));

        // Header against the name
        double nom_voltage     = library.number("nom_voltage");
        double nom_temperature = library.number("nom_temperature");
        if (std::abs(nom_voltage - corner.vdd) > supply_tolerance + 1e-12)
            throw std::runtime_error(fmt::format("{}: nom_voltage {} disagrees with library name '{}' ({:.3f} V)",
                                                 path, nom_voltage, library_name, corner.vdd));
        if (std::abs(nom_temperature - corner.temp) > temperature_tolerance)
            throw std::runtime_error(fmt::format("{}: nom_temperature {} disagrees with library name '{}' ({} C)",
                                                 path, nom_temperature, library_name, corner.temp));

        // Plain file or variant of its corner
        bool variant = !library_suffix.empty() || !file_suffix.empty();
        auto known   = std::find_if(shipped.begin(), shipped.end(), [&](const ShippedCorner& entry) {
            return same_corner(entry.corner, corner);
        });
        if (known == shipped.end()) {
            shipped.push_back(ShippedCorner{corner, library_name, "", {}});
            known = shipped.end() - 1;
        }
        if (variant) {
            known->variant_paths.push_back(path);
        } else {
            if (!known->liberty_path.empty())
                throw std::runtime_error(fmt::format("corner {} has two plain files: {} and {}",
                                                     corner.name(), known->liberty_path, path));
            known->liberty_path = path;
            known->library_name = library_name;
        }
    }

    for (const auto& entry : shipped)
        if (entry.liberty_path.empty())
            throw std::runtime_error(fmt::format("corner {} has only variant files, first {}",
                                                 entry.corner.name(), entry.variant_paths.front()));

    std::sort(shipped.begin(), shipped.end(), [](const ShippedCorner& a, const ShippedCorner& b) {
        return std::tie(a.corner.process, a.corner.vdd, a.corner.temp) <
               std::tie(b.corner.process, b.corner.vdd, b.corner.temp);
    });
    return shipped;
}

void check_corner_range(const Corner& corner, const std::vector<ShippedCorner>& shipped)
{
    if (shipped.empty())
        throw std::runtime_error("no shipped corner to take the supply range from");
    double lowest = shipped.front().corner.vdd;
    double highest = lowest;
    for (const auto& entry : shipped) {
        lowest = std::min(lowest, entry.corner.vdd);
        highest = std::max(highest, entry.corner.vdd);
    }
    if (corner.vdd < lowest - supply_tolerance - 1e-12 || corner.vdd > highest + supply_tolerance + 1e-12)
        throw std::runtime_error(fmt::format("corner {}: supply {:.3f} V lies outside the kit's shipped supplies, "
                                             "{:.2f} to {:.2f} V",
                                             corner.name(), corner.vdd, lowest, highest));
    if (corner.temp < lowest_temperature || corner.temp > highest_temperature)
        throw std::runtime_error(fmt::format("corner {}: temperature {:g} C lies outside {:g} to {:g} C",
                                             corner.name(), corner.temp, lowest_temperature, highest_temperature));
}

RunCorner resolve_corner(const Corner& requested, const std::vector<ShippedCorner>& shipped)
{
    const ShippedCorner* known = find_shipped(requested, shipped);
    if (!known)
        return RunCorner{requested, requested.name(), false};
    std::size_t split = known->library_name.find("__");
    if (split == std::string::npos || split + 2 >= known->library_name.size())
        throw std::runtime_error(fmt::format("shipped library '{}' holds no corner after its kit name",
                                             known->library_name));
    return RunCorner{known->corner, known->library_name.substr(split + 2), true};
}

const ShippedCorner* find_shipped(const Corner& corner, const std::vector<ShippedCorner>& shipped)
{
    for (const auto& entry : shipped)
        if (same_corner(entry.corner, corner))
            return &entry;
    return nullptr;
}

const ShippedCorner& nearest_shipped(const Corner& corner, const std::vector<ShippedCorner>& shipped)
{
    const ShippedCorner* best = nullptr;
    double               best_distance = 0;
    for (const auto& entry : shipped) {
        if (entry.corner.process != corner.process)
            continue;
        double distance = corner_distance(corner, entry.corner);
        if (!best || distance < best_distance - tie_tolerance) {
            best          = &entry;
            best_distance = distance;
        }
    }
    if (!best)
        throw std::runtime_error(fmt::format("no shipped corner of process '{}' for {}", corner.process,
                                             corner.name()));

    // Tie check after the minimum is known, so a later nearer corner clears it
    for (const auto& entry : shipped) {
        if (entry.corner.process != corner.process || same_corner(entry.corner, best->corner))
            continue;
        double distance = corner_distance(corner, entry.corner);
        if (std::abs(distance - best_distance) <= tie_tolerance)
            throw std::runtime_error(fmt::format("{} is equally near to shipped corners {} and {} (d = {:.4g})",
                                                 corner.name(), shipped_label(*best), shipped_label(entry),
                                                 best_distance));
    }
    return *best;
}

}  // namespace bm::kit
