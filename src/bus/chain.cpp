// ============================================================================
// chain.cpp   uniform RC chains, coupled SPICE and SPEF
// ============================================================================
#include "bus/chain.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/deck.h"
#include "spice/interrupt.h"

namespace fs = std::filesystem;

namespace bm::bus {

namespace {

// SPEF units of the kit's Liberty files
constexpr double spef_time        = 1e-9;    // NS
constexpr double spef_capacitance = 1e-12;   // PF
constexpr double spef_resistance  = 1e3;     // KOHM

bool legal_name(const std::string& name)
{
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0])))
        return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            return false;
    return true;
}

void check_value(double value, const std::string& what)
{
    if (!std::isfinite(value) || value < 0)
        throw std::runtime_error(fmt::format("{} is {}; it must be finite and not negative", what, value));
}

// Pi split: each end node carries half the share of an inner node
std::vector<double> split_over_nodes(double total, int segments)
{
    std::vector<double> nodes(segments + 1, total / segments);
    nodes.front() = total / (2.0 * segments);
    nodes.back()  = total / (2.0 * segments);
    return nodes;
}

void check_node(const ChainNetwork& network, int node)
{
    if (node < 0 || node > network.segments)
        throw std::runtime_error(fmt::format("node {} lies outside 0 to {}", node, network.segments));
}

const ChainCoupling* find_coupling(const ChainNetwork& network, const std::string& first,
                                   const std::string& second)
{
    for (const auto& coupling : network.couplings)
        if ((coupling.first == first && coupling.second == second)
            || (coupling.first == second && coupling.second == first))
            return &coupling;
    return nullptr;
}

double sum(const std::vector<double>& values)
{
    double total = 0;
    for (double value : values)
        total += value;
    return total;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read {}", path));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary);
    out << text;
    out.close();
    if (!out)
        throw std::runtime_error(fmt::format("cannot write {}", path));
}

std::string upper(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split_words(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

// Every name legal, and no pin the end of two nets
void check_names(const SpefNames& names)
{
    if (!legal_name(names.design))
        throw std::runtime_error(fmt::format("design name '{}' is not legal in SPEF", names.design));

    std::map<std::string, std::string> ends;   // pin to its net
    for (const auto& [net, pins] : names.pins) {
        if (!legal_name(net))
            throw std::runtime_error(fmt::format("net name '{}' is not legal in SPEF", net));
        for (const auto& pin : {pins.driver_pin, pins.load_pin}) {
            size_t colon = pin.find(':');
            if (colon == std::string::npos || !legal_name(pin.substr(0, colon))
                || !legal_name(pin.substr(colon + 1)))
                throw std::runtime_error(
                    fmt::format("pin '{}' of net {} is not of the form instance:pin", pin, net));
            auto [entry, added] = ends.emplace(pin, net);
            if (!added)
                throw std::runtime_error(
                    fmt::format("pin {} ends both net {} and net {}", pin, entry->second, net));
        }
    }
}

}  // namespace

// ============================================================================
// Chains
// ============================================================================

const ChainNet& ChainNetwork::net(const std::string& name) const
{
    for (const auto& chain : nets)
        if (chain.name == name)
            return chain;
    throw std::runtime_error(fmt::format("the network has no net {}", name));
}

double ChainNetwork::ground_at(const std::string& name, int node) const
{
    check_node(*this, node);
    return net(name).ground[node];
}

double ChainNetwork::coupling_at(const std::string& first, const std::string& second, int node) const
{
    check_node(*this, node);
    net(first);
    net(second);
    const ChainCoupling* coupling = find_coupling(*this, first, second);
    return coupling ? coupling->capacitance[node] : 0.0;
}

double ChainNetwork::total_resistance(const std::string& name) const
{
    return sum(net(name).resistance);
}

double ChainNetwork::total_ground(const std::string& name) const
{
    return sum(net(name).ground);
}

double ChainNetwork::total_coupling(const std::string& first, const std::string& second) const
{
    net(first);
    net(second);
    const ChainCoupling* coupling = find_coupling(*this, first, second);
    return coupling ? sum(coupling->capacitance) : 0.0;
}

ChainNetwork build_chains(const Extraction& extraction, int segments)
{
    if (segments < 1)
        throw std::runtime_error(fmt::format("a chain needs at least one segment, not {}", segments));

    ChainNetwork network;
    network.segments = segments;

    // Nets
    std::set<std::string> names;
    for (const auto& net : extraction.nets) {
        if (!legal_name(net.name))
            throw std::runtime_error(fmt::format("net name '{}' is not a legal SPICE and SPEF name", net.name));
        if (!names.insert(net.name).second)
            throw std::runtime_error(fmt::format("net {} is listed twice", net.name));
        check_value(net.resistance, "resistance of " + net.name);
        check_value(net.ground, "ground capacitance of " + net.name);

        ChainNet chain;
        chain.name = net.name;
        chain.resistance.assign(segments, net.resistance / segments);
        chain.ground = split_over_nodes(net.ground, segments);
        network.nets.push_back(std::move(chain));
    }

    // Couplings, same-index nodes
    for (const auto& coupling : extraction.couplings) {
        for (const auto& name : {coupling.first, coupling.second})
            if (!names.count(name))
                throw std::runtime_error(fmt::format("coupling {} to {} names unknown net {}",
                                                     coupling.first, coupling.second, name));
        if (coupling.first == coupling.second)
            throw std::runtime_error(fmt::format("coupling joins net {} to itself", coupling.first));
        check_value(coupling.capacitance, fmt::format("coupling {} to {}", coupling.first, coupling.second));

        auto shares = split_over_nodes(coupling.capacitance, segments);
        auto existing = network.couplings.begin();
        while (existing != network.couplings.end()
               && !(existing->first == coupling.first && existing->second == coupling.second)
               && !(existing->first == coupling.second && existing->second == coupling.first))
            ++existing;
        if (existing == network.couplings.end()) {
            network.couplings.push_back({coupling.first, coupling.second, shares});
            continue;
        }
        for (int node = 0; node <= segments; ++node)
            existing->capacitance[node] += shares[node];
    }
    return network;
}

// ============================================================================
// Coupled SPICE
// ============================================================================

std::string coupled_spice(const ChainNetwork& network)
{
    // Node NET_k stands for SPEF's NET:k, because a colon is not legal in a
    // SPICE node name
    auto node = [](const std::string& net, int k) { return fmt::format("{}_{}", net, k); };

    std::string text = fmt::format("* {} pi segments per net, nodes NET_0 (driver) to NET_{} (load)\n",
                                   network.segments, network.segments);
    std::set<std::string> elements;
    auto add = [&](const std::string& name, const std::string& a, const std::string& b, double value) {
        if (!elements.insert(upper(name)).second)
            throw std::runtime_error(fmt::format("element name {} is used twice", name));
        text += fmt::format("{} {} {} {}\n", name, a, b, spice::spice_number(value));
    };

    for (const auto& net : network.nets) {
        for (int k = 1; k <= network.segments; ++k)
            add(fmt::format("r{}_{}", net.name, k), node(net.name, k - 1), node(net.name, k),
                net.resistance[k - 1]);
        for (int k = 0; k <= network.segments; ++k)
            add(fmt::format("c{}_{}", net.name, k), node(net.name, k), "0", net.ground[k]);
    }
    for (const auto& coupling : network.couplings)
        for (int k = 0; k <= network.segments; ++k)
            add(fmt::format("cc_{}_{}_{}", coupling.first, coupling.second, k), node(coupling.first, k),
                node(coupling.second, k), coupling.capacitance[k]);
    return text;
}

// ============================================================================
// SPEF
// ============================================================================

SpefNames bus_spef_names(int bits)
{
    if (bits < 1)
        throw std::runtime_error(fmt::format("a bus needs at least one bit, not {}", bits));
    SpefNames names;
    names.design = "bus_top";
    for (int bit = 0; bit < bits; ++bit)
        names.pins[fmt::format("b{}", bit)] = {fmt::format("d{}:X", bit), fmt::format("l{}:A", bit)};
    return names;
}

std::string spef_node(const SpefNames& names, const std::string& net, int k, int segments)
{
    if (segments < 1)
        throw std::runtime_error(fmt::format("a chain needs at least one segment, not {}", segments));
    if (k < 0 || k > segments)
        throw std::runtime_error(fmt::format("node {} lies outside 0 to {}", k, segments));
    auto pins = names.pins.find(net);
    if (pins == names.pins.end())
        throw std::runtime_error(fmt::format("the SPEF names hold no pins for net {}", net));

    if (k == 0)
        return pins->second.driver_pin;
    if (k == segments)
        return pins->second.load_pin;
    return fmt::format("{}:{}", net, k);
}

void write_spef(const ChainNetwork& network, const std::string& net, const SpefNames& names,
                const std::string& path)
{
    const ChainNet& chain = network.net(net);
    int last = network.segments;
    check_names(names);
    for (const auto& other : network.nets)
        if (!names.pins.count(other.name))
            throw std::runtime_error(fmt::format("the SPEF names hold no pins for net {}", other.name));
    const NetPins& ends = names.pins.at(net);

    // Nodes as every file names them
    auto node = [&](const std::string& name, int k) { return spef_node(names, name, k, last); };
    auto number = [](double value, double unit) { return fmt::format("{:.12g}", value / unit); };

    // Capacitors: ground first, then each neighbour
    std::string capacitors;
    int index = 0;
    double total = 0;
    for (int k = 0; k <= last; ++k) {
        capacitors += fmt::format("{} {} {}\n", ++index, node(net, k), number(chain.ground[k], spef_capacitance));
        total += chain.ground[k];
    }
    for (const auto& coupling : network.couplings) {
        if (coupling.first != net && coupling.second != net)
            continue;
        const std::string& neighbour = coupling.first == net ? coupling.second : coupling.first;
        for (int k = 0; k <= last; ++k) {
            capacitors += fmt::format("{} {} {} {}\n", ++index, node(net, k), node(neighbour, k),
                                      number(coupling.capacitance[k], spef_capacitance));
            total += coupling.capacitance[k];
        }
    }

    std::string resistors;
    for (int k = 1; k <= last; ++k)
        resistors += fmt::format("{} {} {} {}\n", k, node(net, k - 1), node(net, k),
                                 number(chain.resistance[k - 1], spef_resistance));

    // An empty *DATE, so that the same network always gives the same file
    std::string text;
    text += "*SPEF \"IEEE 1481-1998\"\n";
    text += fmt::format("*DESIGN \"{}\"\n", names.design);
    text += "*DATE \"\"\n";
    text += "*VENDOR \"bay-miller\"\n";
    text += "*PROGRAM \"bay-miller bus\"\n";
    text += "*VERSION \"1\"\n";
    text += "*DESIGN_FLOW \"PIN_CAP NONE\"\n";
    text += "*DIVIDER /\n";
    text += "*DELIMITER :\n";
    text += "*BUS_DELIMITER [ ]\n";
    text += "*T_UNIT 1 NS\n";
    text += "*C_UNIT 1 PF\n";
    text += "*R_UNIT 1 KOHM\n";
    text += "*L_UNIT 1 HENRY\n";
    text += "\n";
    text += fmt::format("*D_NET {} {}\n", net, number(total, spef_capacitance));
    text += "*CONN\n";
    text += fmt::format("*I {} O\n", ends.driver_pin);
    text += fmt::format("*I {} I\n", ends.load_pin);
    text += "*CAP\n" + capacitors;
    text += "*RES\n" + resistors;
    text += "*END\n";
    write_text(path, text);
}

Extraction read_spef_totals(const std::string& path, const std::string& net, const SpefNames& names)
{
    check_names(names);
    std::string text = read_text(path);

    int number = 0;
    auto fail = [&](const std::string& why) {
        throw std::runtime_error(fmt::format("{} line {}: {}", path, number, why));
    };
    auto value = [&](const std::string& word) {
        size_t used = 0;
        double parsed = 0;
        try {
            parsed = std::stod(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(parsed))
            fail(fmt::format("'{}' is not a number", word));
        return parsed;
    };

    // Units
    static const std::map<std::string, std::map<std::string, double>> known_units = {
        {"*T_UNIT", {{"NS", 1e-9}, {"PS", 1e-12}}},
        {"*C_UNIT", {{"PF", 1e-12}, {"FF", 1e-15}}},
        {"*R_UNIT", {{"OHM", 1.0}, {"KOHM", 1e3}}},
        {"*L_UNIT", {{"HENRY", 1.0}, {"MH", 1e-3}, {"UH", 1e-6}}},
    };
    static const std::set<std::string> header_keywords = {
        "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION",
        "*DESIGN_FLOW", "*DIVIDER", "*BUS_DELIMITER",
    };
    std::map<std::string, double> units;
    std::map<std::string, std::string> name_map;
    char delimiter = ':';

    // Totals of the asked net
    bool found = false;
    double resistance = 0;
    double ground = 0;
    double stated_total = 0;
    double read_total = 0;
    std::vector<std::pair<std::string, double>> neighbours;

    // Section being read, and the nodes of the current *D_NET
    std::string section;
    std::string current;
    std::set<std::string> pins;

    auto mapped = [&](const std::string& word) {
        if (word.size() < 2 || word[0] != '*')
            return word;
        size_t split = word.find(delimiter);
        std::string key = word.substr(1, split == std::string::npos ? std::string::npos : split - 1);
        auto found_name = name_map.find(key);
        if (found_name == name_map.end())
            fail(fmt::format("name {} is not in the *NAME_MAP", word));
        return split == std::string::npos ? found_name->second : found_name->second + word.substr(split);
    };
    auto unit = [&](const std::string& keyword) {
        auto found_unit = units.find(keyword);
        if (found_unit == units.end())
            fail(fmt::format("a value comes before {}", keyword));
        return found_unit->second;
    };
    // Net that a pin of the names ends, or empty
    auto pin_owner = [&](const std::string& node) -> std::string {
        for (const auto& [name, ends] : names.pins)
            for (std::string pin : {ends.driver_pin, ends.load_pin}) {
                pin[pin.find(':')] = delimiter;
                if (pin == node)
                    return name;
            }
        return "";
    };
    // Net of a node: a pin of the current *CONN, a pin of the names, or
    // NET:k of the current net or a named one
    auto owner = [&](const std::string& node) -> std::string {
        if (pins.count(node))
            return current;
        if (std::string name = pin_owner(node); !name.empty())
            return name;
        size_t split = node.rfind(delimiter);
        std::string name = split == std::string::npos ? "" : node.substr(0, split);
        std::string index = split == std::string::npos ? "" : node.substr(split + 1);
        if (index.empty() || index.find_first_not_of("0123456789") != std::string::npos
            || (name != current && !names.pins.count(name)))
            fail(fmt::format("node {} is no pin of *CONN, no end pin of a named net and not NET{}k of a known net",
                             node, delimiter));
        return name;
    };

    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        ++number;
        if (size_t comment = line.find("//"); comment != std::string::npos)
            line.erase(comment);
        auto words = split_words(line);
        if (words.empty())
            continue;
        std::string keyword = upper(words[0]);

        // Header
        if (header_keywords.count(keyword)) {
            if (words.size() < 2 || !section.empty())
                fail("header line out of place or without a value");
            continue;
        }
        if (keyword == "*DELIMITER") {
            if (words.size() != 2 || words[1].size() != 1 || !section.empty())
                fail("*DELIMITER takes one character");
            delimiter = words[1][0];
            continue;
        }
        if (known_units.count(keyword)) {
            if (words.size() != 3)
                fail(fmt::format("{} takes a multiplier and a unit", keyword));
            const auto& choices = known_units.at(keyword);
            auto choice = choices.find(upper(words[2]));
            if (choice == choices.end())
                fail(fmt::format("unknown unit {} for {}", words[2], keyword));
            double multiplier = value(words[1]);
            if (!(multiplier > 0))
                fail(fmt::format("{} multiplier must be positive", keyword));
            units[keyword] = multiplier * choice->second;
            continue;
        }
        if (keyword == "*NAME_MAP") {
            if (words.size() != 1)
                fail("*NAME_MAP stands alone on its line");
            section = "map";
            continue;
        }

        // Nets
        if (keyword == "*D_NET") {
            if (words.size() != 3 || !(section.empty() || section == "map" || section == "end"))
                fail("*D_NET takes a name and a total capacitance, outside another net");
            current = mapped(words[1]);
            pins.clear();
            section = "net";
            if (current == net) {
                if (found)
                    fail(fmt::format("net {} appears twice", net));
                found = true;
                stated_total = value(words[2]) * unit("*C_UNIT");
            }
            continue;
        }
        if (keyword == "*CONN" || keyword == "*CAP" || keyword == "*RES") {
            if (words.size() != 1 || section == "map" || section == "end" || section.empty())
                fail(fmt::format("{} out of place", keyword));
            section = keyword;
            continue;
        }
        if (keyword == "*END") {
            if (words.size() != 1 || section.empty() || section == "map" || section == "end")
                fail("*END out of place");
            section = "end";
            continue;
        }

        // Section lines
        bool ours = current == net;
        if (section == "map" && words.size() == 2 && words[0].size() > 1 && words[0][0] == '*'
            && words[0].find_first_not_of("0123456789", 1) == std::string::npos) {
            name_map[words[0].substr(1)] = words[1];
        } else if (section == "*CONN" && words.size() >= 3 && (keyword == "*I" || keyword == "*P")
                   && (words[2] == "I" || words[2] == "O" || words[2] == "B")) {
            std::string pin = mapped(words[1]);
            if (std::string name = pin_owner(pin); !name.empty() && name != current)
                fail(fmt::format("pin {} of net {} is an end of net {} in the names", pin, current, name));
            pins.insert(pin);
        } else if (section == "*CAP" && words.size() == 3) {
            if (owner(mapped(words[1])) != current)
                fail(fmt::format("ground capacitor on node {} of another net", words[1]));
            double capacitance = value(words[2]) * unit("*C_UNIT");
            if (ours) {
                ground += capacitance;
                read_total += capacitance;
            }
        } else if (section == "*CAP" && words.size() == 4) {
            std::string first = owner(mapped(words[1]));
            std::string second = owner(mapped(words[2]));
            if ((first == current) == (second == current))
                fail("a coupling capacitor must join a node of the net to a neighbour's node");
            const std::string& neighbour = first == current ? second : first;
            double capacitance = value(words[3]) * unit("*C_UNIT");
            if (ours) {
                read_total += capacitance;
                auto entry = neighbours.begin();
                while (entry != neighbours.end() && entry->first != neighbour)
                    ++entry;
                if (entry == neighbours.end())
                    neighbours.push_back({neighbour, capacitance});
                else
                    entry->second += capacitance;
            }
        } else if (section == "*RES" && words.size() == 4) {
            if (owner(mapped(words[1])) != current || owner(mapped(words[2])) != current)
                fail("a resistor must join two nodes of the net");
            double ohms = value(words[3]) * unit("*R_UNIT");
            if (ours)
                resistance += ohms;
        } else {
            fail(fmt::format("cannot read '{}'", line));
        }
    }

    if (!found)
        throw std::runtime_error(fmt::format("{} holds no *D_NET {}", path, net));
    if (section != "end")
        throw std::runtime_error(fmt::format("{} ends before the *END of its last net", path));

    // The stated total is rounded like every value, so only a real mismatch fails
    if (std::abs(stated_total - read_total) > 1e-6 * std::max(stated_total, read_total) + 1e-24)
        throw std::runtime_error(fmt::format("{}: net {} states {} F in total but its capacitors add to {} F",
                                             path, net, stated_total, read_total));

    Extraction totals;
    totals.nets.push_back({net, resistance, ground});
    for (const auto& [neighbour, capacitance] : neighbours)
        totals.couplings.push_back({net, neighbour, capacitance});
    return totals;
}

// ============================================================================
// Convergence
// ============================================================================

int converged_segments(const std::vector<std::pair<int, double>>& delays, double limit)
{
    if (!std::isfinite(limit) || !(limit > 0))
        throw std::runtime_error(fmt::format("convergence limit {} must be positive", limit));
    for (size_t index = 0; index < delays.size(); ++index) {
        const auto& [segments, delay] = delays[index];
        if (segments < 1 || (index > 0 && segments <= delays[index - 1].first))
            throw std::runtime_error(fmt::format("segment counts must rise from 1; {} follows {}", segments,
                                                 index > 0 ? delays[index - 1].first : 0));
        if (!std::isfinite(delay) || !(delay > 0))
            throw std::runtime_error(fmt::format("far-end delay {} at {} segments is not a delay", delay,
                                                 segments));
    }

    for (size_t index = 1; index < delays.size(); ++index) {
        double previous = delays[index - 1].second;
        if (std::abs(delays[index].second - previous) / previous < limit)
            return delays[index - 1].first;
    }
    return 0;
}

// ============================================================================
// OpenSTA check
// ============================================================================

std::string bus_verilog(int bits, const std::string& driver_cell, const std::string& load_cell)
{
    if (bits < 1)
        throw std::runtime_error(fmt::format("a bus needs at least one bit, not {}", bits));
    for (const auto& cell : {driver_cell, load_cell})
        if (!legal_name(cell))
            throw std::runtime_error(fmt::format("cell name '{}' is not a legal Verilog name", cell));

    std::vector<std::string> ports;
    for (int bit = 0; bit < bits; ++bit)
        ports.push_back(fmt::format("in{}", bit));
    for (int bit = 0; bit < bits; ++bit)
        ports.push_back(fmt::format("out{}", bit));

    // The load is the kit's nand3_1 with B and C tied high, so A alone sets Y
    std::string text;
    text += "// Bus wires bN from driver dN to load lN; each load is a nand3 with B and C tied high\n";
    text += fmt::format("module bus_top ({});\n", fmt::join(ports, ", "));
    for (int bit = 0; bit < bits; ++bit)
        text += fmt::format("  input in{};\n", bit);
    for (int bit = 0; bit < bits; ++bit)
        text += fmt::format("  output out{};\n", bit);
    for (int bit = 0; bit < bits; ++bit)
        text += fmt::format("  wire b{};\n", bit);
    for (int bit = 0; bit < bits; ++bit) {
        text += fmt::format("  {} d{} (.A(in{}), .X(b{}));\n", driver_cell, bit, bit, bit);
        text += fmt::format("  {} l{} (.A(b{}), .B(1'b1), .C(1'b1), .Y(out{}));\n", load_cell, bit, bit, bit);
    }
    text += "endmodule\n";
    return text;
}

void check_spef_with_opensta(const std::string& folder, const std::vector<std::string>& liberty_files,
                             const std::vector<std::string>& spef_files, int bits,
                             const std::string& driver_cell, const std::string& load_cell)
{
    if (liberty_files.empty() || spef_files.empty())
        throw std::runtime_error("the OpenSTA check needs Liberty files and SPEF files");

    // Paths as a Tcl list, absolute because OpenSTA runs in the folder
    auto tcl_list = [](const std::vector<std::string>& paths) {
        std::vector<std::string> items;
        for (const auto& path : paths) {
            if (!fs::is_regular_file(path))
                throw std::runtime_error(fmt::format("{} does not exist", path));
            std::string absolute = fs::absolute(path).string();
            if (absolute.find_first_of("{}\\") != std::string::npos)
                throw std::runtime_error(fmt::format("path {} holds a character Tcl would read", absolute));
            items.push_back("{" + absolute + "}");
        }
        return fmt::format("{}", fmt::join(items, " "));
    };

    fs::create_directories(folder);
    write_text((fs::path(folder) / "bus_top.v").string(), bus_verilog(bits, driver_cell, load_cell));
    write_text((fs::path(folder) / "bus_spef_check.tcl").string(),
               spice::render(spice::load_template("bus_spef_check.tcl"),
                             {{"liberty_files", tcl_list(liberty_files)},
                              {"verilog", "bus_top.v"},
                              {"spef_files", tcl_list(spef_files)}}));

    std::string log_path = (fs::path(folder) / "sta.log").string();
    pid_t child = spice::fork_child("sta");
    if (child == 0) {
        int log = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0 || chdir(folder.c_str()) != 0)
            _exit(126);
        dup2(log, STDOUT_FILENO);
        dup2(log, STDERR_FILENO);
        int nothing = open("/dev/null", O_RDONLY);
        if (nothing >= 0)
            dup2(nothing, STDIN_FILENO);
        execlp("sta", "sta", "-no_init", "-no_splash", "-exit", "bus_spef_check.tcl", static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = spice::wait_child(child);

    std::string log = fs::exists(log_path) ? read_text(log_path) : "";
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127)
        throw std::runtime_error("cannot run sta; is OpenSTA on PATH?\n" + log);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error(fmt::format("OpenSTA check in {} failed:\n{}", folder, log));

    // The script's own verdict, and its warnings checked again here
    std::istringstream in(log);
    std::string line;
    bool passed = false;
    while (std::getline(in, line)) {
        if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0)
            throw std::runtime_error(fmt::format("OpenSTA check in {} printed a warning:\n{}", folder, log));
        if (line == "bus_spef_check: every bus net is annotated")
            passed = true;
    }
    if (!passed)
        throw std::runtime_error(fmt::format("OpenSTA check in {} gave no verdict:\n{}", folder, log));
}

}  // namespace bm::bus
