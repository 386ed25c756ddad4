// ============================================================================
// models.cpp   model lines of a deck from the kit's library
// ============================================================================
#include "kit/models.h"

#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/deck.h"

namespace fs = std::filesystem;

namespace bm::kit {

namespace {

// Statements of a SPICE file: comments and blank lines dropped, + lines joined
std::vector<std::string> statements(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read {}", path));

    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        if (line[first] == '+' && !lines.empty())
            lines.back() += " " + line.substr(first + 1);
        else
            lines.push_back(line.substr(first));
    }
    return lines;
}

std::string absolute_include(const std::string& target, const fs::path& folder)
{
    fs::path path(target);
    return (path.is_absolute() ? path : folder / path).lexically_normal().string();
}

// ----------------------------------------------------------------------------
// Process section
// ----------------------------------------------------------------------------

struct Section {
    std::vector<std::string> lines;      // .param as written, kept includes with absolute paths
    std::vector<std::string> files;      // kept includes
    std::string              other;      // first statement that is neither .param nor .include
    bool                     statistical = false;
};

bool switch_set(const std::string& param_line)
{
    std::string text = spice::lower_case(param_line);
    for (const char* name : {"mc_mm_switch", "mc_pr_switch"}) {
        size_t at = text.find(name);
        if (at == std::string::npos)
            continue;
        size_t equals = text.find('=', at);
        if (equals == std::string::npos)
            return true;
        std::istringstream value(text.substr(equals + 1));
        double number = 1;
        if (!(value >> number) || number != 0)
            return true;
    }
    return false;
}

Section read_section(const std::string& library, const std::string& name)
{
    if (!fs::is_regular_file(library))
        throw std::runtime_error(fmt::format("model library {} does not exist", library));
    fs::path folder = fs::path(library).parent_path();

    Section section;
    bool inside = false, closed = false;
    for (const auto& statement : statements(library)) {
        auto words = spice::split_words(statement);
        std::string keyword = spice::lower_case(words[0]);
        if (!inside) {
            inside = keyword == ".lib" && words.size() == 2 && spice::lower_case(words[1]) == spice::lower_case(name);
            continue;
        }
        if (keyword == ".endl") {
            closed = true;
            break;
        }

        // Only includes under continuous/ are kept. Every legacy discrete model
        // (corners/, rescap/, parameters/) follows the kit's legacy comment and
        // lies outside that folder.
        if (keyword == ".param") {
            section.lines.push_back(statement);
            section.statistical = section.statistical || switch_set(statement);
        } else if ((keyword == ".include" || keyword == ".inc") && words.size() == 2) {
            if (fs::path(words[1]).begin()->string() == "continuous") {
                section.files.push_back(absolute_include(words[1], folder));
                section.lines.push_back(fmt::format(".include \"{}\"", section.files.back()));
            }
        } else if (section.other.empty()) {
            section.other = statement;
        }
    }
    if (!inside)
        throw std::runtime_error(fmt::format("{} has no section {}", library, name));
    if (!closed)
        throw std::runtime_error(fmt::format("section {} of {} has no .endl", name, library));
    return section;
}

// .subckt and .model names of the files, their own includes followed
void collect_definitions(const std::string& path, std::set<std::string>& visited, std::set<std::string>& names)
{
    if (!visited.insert(path).second)
        return;
    if (!fs::is_regular_file(path))
        throw std::runtime_error(fmt::format("included file {} does not exist", path));

    fs::path folder = fs::path(path).parent_path();
    for (const auto& statement : statements(path)) {
        auto words = spice::split_words(statement);
        std::string keyword = spice::lower_case(words[0]);
        if ((keyword == ".subckt" || keyword == ".model") && words.size() >= 2)
            names.insert(spice::lower_case(words[1]));
        else if ((keyword == ".include" || keyword == ".inc") && words.size() >= 2)
            collect_definitions(absolute_include(words[1], folder), visited, names);
    }
}

// ----------------------------------------------------------------------------
// Cell netlist
// ----------------------------------------------------------------------------

// What each subcircuit's body instantiates: the X-lines' subcircuit or
// device names, and any semiconductor primitive (M, D, Q, J, Z) by its own
// name, since its model is not followed here
std::map<std::string, std::vector<std::string>> netlist_bodies(const std::string& cell_netlist)
{
    std::map<std::string, std::vector<std::string>> bodies;
    std::vector<std::string>* body = nullptr;
    for (const auto& statement : statements(cell_netlist)) {
        auto words = spice::split_words(statement);
        std::string keyword = spice::lower_case(words[0]);
        if (keyword == ".subckt" && words.size() >= 2) {
            body = &bodies[spice::lower_case(words[1])];
            continue;
        }
        if (keyword == ".ends") {
            body = nullptr;
            continue;
        }
        if (!body || keyword[0] == '.')
            continue;

        if (keyword[0] == 'x') {
            for (size_t index = words.size() - 1; index > 0; --index)
                if (words[index].find('=') == std::string::npos) {
                    body->push_back(spice::lower_case(words[index]));
                    break;
                }
        } else if (std::string("mdqjz").find(keyword[0]) != std::string::npos) {
            body->push_back(keyword + " (a primitive)");
        }
    }
    return bodies;
}

void follow(const std::map<std::string, std::vector<std::string>>& bodies, const std::string& cell,
            std::set<std::string>& seen, std::set<std::string>& devices)
{
    if (!seen.insert(cell).second)
        return;
    for (const auto& name : bodies.at(cell)) {
        if (bodies.count(name))
            follow(bodies, name, seen, devices);
        else
            devices.insert(name);
    }
}

}  // namespace

// ============================================================================
// Deck models
// ============================================================================

std::string whole_section(const std::string& library, const std::string& section)
{
    return fmt::format(".lib \"{}\" {}", library, section);
}

std::set<std::string> cell_devices(const std::string& cell_netlist, const std::vector<std::string>& cells)
{
    auto bodies = netlist_bodies(cell_netlist);
    std::set<std::string> seen, devices;
    for (const auto& cell : cells) {
        if (!bodies.count(spice::lower_case(cell)))
            throw std::runtime_error(fmt::format("{} has no subcircuit '{}'", cell_netlist, cell));
        follow(bodies, spice::lower_case(cell), seen, devices);
    }
    return devices;
}

DeckModels deck_models(const std::string& library, const std::string& section, const std::string& cell_netlist,
                       const std::vector<std::string>& cells)
{
    Section process = read_section(library, section);
    std::set<std::string> devices = cell_devices(cell_netlist, cells);

    DeckModels models;
    auto whole = [&](const std::string& reason) {
        models.text = whole_section(library, section);
        models.whole_section = true;
        models.reason = reason;
        return models;
    };

    // Monte Carlo and mismatch sections are taken whole, because their
    // statistical parameters were never checked against the continuous files alone
    if (process.statistical)
        return whole(fmt::format("section {} sets a Monte Carlo or mismatch switch", section));
    if (!process.other.empty())
        return whole(fmt::format("section {} holds '{}'", section, process.other));

    std::set<std::string> visited, defined;
    for (const auto& path : process.files)
        collect_definitions(path, visited, defined);
    std::string missing;
    for (const auto& device : devices)
        if (!defined.count(device))
            missing += (missing.empty() ? "" : ", ") + device;
    if (!missing.empty())
        return whole(fmt::format("the continuous models of section {} do not define {}", section, missing));

    models.text = fmt::format("* section {} of {} without its legacy discrete models", section, library);
    for (const auto& line : process.lines)
        models.text += "\n" + line;
    return models;
}

}  // namespace bm::kit
