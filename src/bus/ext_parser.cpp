// ============================================================================
// ext_parser.cpp   Magic .ext reader
// ============================================================================
#include "bus/ext_parser.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>

#include <fmt/format.h>

namespace bm::bus {

namespace {

constexpr double ohm_per_milliohm = 1e-3;
constexpr double farad_per_attofarad = 1e-18;

struct NodeRecord {
    std::string         name;
    double              resistance = 0;   // R field, file units
    double              capacitance = 0;  // C field, file units
    std::vector<double> areas;            // per resistance class
    std::vector<double> perimeters;
    int                 line = 0;
};

struct CapRecord {
    std::string first;
    std::string second;
    double      capacitance = 0;   // file units
    int         line = 0;
};

struct ExtFile {
    std::string path;
    double      resistance_scale  = 1;   // file R to milliohm
    double      capacitance_scale = 1;   // file C to attofarad
    bool        scaled = false;
    std::vector<double>                              classes;   // milliohm per square
    std::vector<NodeRecord>                          nodes;
    std::set<std::string>                            substrates;
    std::vector<CapRecord>                           caps;
    std::vector<std::pair<std::string, std::string>> aliases;
};

// Words of a line; a double-quoted word keeps its spaces and loses its quotes
bool split_words(const std::string& line, std::vector<std::string>& words)
{
    words.clear();
    size_t at = 0;
    while (true) {
        while (at < line.size() && std::isspace(static_cast<unsigned char>(line[at])))
            ++at;
        if (at == line.size())
            return true;
        if (line[at] == '"') {
            size_t close = line.find('"', at + 1);
            if (close == std::string::npos)
                return false;
            words.push_back(line.substr(at + 1, close - at - 1));
            at = close + 1;
            if (at < line.size() && !std::isspace(static_cast<unsigned char>(line[at])))
                return false;
        } else {
            size_t end = at;
            while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end])))
                ++end;
            words.push_back(line.substr(at, end - at));
            at = end;
        }
    }
}

class Reader {
public:
    Reader(const std::string& path, int line) : path_(path), line_(line) {}

    [[noreturn]] void fail(const std::string& what) const
    {
        throw ExtError(fmt::format("{}:{}: {}", path_, line_, what));
    }

    double number(const std::string& word) const
    {
        const char* begin = word.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (word.empty() || end != begin + word.size() || errno == ERANGE || !std::isfinite(value))
            fail(fmt::format("\"{}\" is not a number", word));
        return value;
    }

    void count(const std::vector<std::string>& words, size_t least, size_t most) const
    {
        if (words.size() - 1 < least || words.size() - 1 > most)
            fail(fmt::format("{} record with {} fields", words[0], words.size() - 1));
    }

private:
    std::string path_;
    int         line_;
};

ExtFile parse(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ExtError(fmt::format("cannot read {}", path));

    ExtFile file;
    file.path = path;
    bool values_seen = false;
    std::string line;
    std::vector<std::string> words;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        Reader reader(path, number);
        if (!split_words(line, words))
            reader.fail("unbalanced quote");
        if (words.empty() || words[0][0] == '#')
            continue;
        const std::string& keyword = words[0];

        // Header
        if (keyword == "timestamp" || keyword == "version" || keyword == "tech" || keyword == "style") {
            reader.count(words, 1, 1);
        } else if (keyword == "parameters") {
            reader.count(words, 1, SIZE_MAX);
        } else if (keyword == "scale") {
            // ext(5): R times rscale is milliohms, C times cscale attofarads
            if (file.scaled || values_seen)
                reader.fail("a scale line after the first scale line or after values");
            if (words.size() != 4)
                reader.fail("scale line without exactly rscale, cscale and lscale");
            double factors[3];
            for (int i = 0; i < 3; ++i) {
                factors[i] = reader.number(words[i + 1]);
                if (!(factors[i] > 0))
                    reader.fail(fmt::format("unknown unit: scale factor {}", words[i + 1]));
            }
            file.resistance_scale = factors[0];
            file.capacitance_scale = factors[1];
            file.scaled = true;
        } else if (keyword == "resistclasses") {
            if (values_seen)
                reader.fail("resistclasses after values");
            file.classes.clear();
            for (size_t i = 1; i < words.size(); ++i) {
                double value = reader.number(words[i]);
                if (value < 0)
                    reader.fail(fmt::format("negative sheet resistance {}", words[i]));
                file.classes.push_back(value);
            }

        // Circuit
        } else if (keyword == "node" || keyword == "substrate") {
            values_seen = true;
            size_t pairs = file.classes.size();
            reader.count(words, 6 + 2 * pairs, 6 + 2 * pairs);
            NodeRecord node;
            node.name = words[1];
            node.resistance = reader.number(words[2]);
            node.capacitance = reader.number(words[3]);
            reader.number(words[4]);
            reader.number(words[5]);
            for (size_t i = 0; i < pairs; ++i) {
                node.areas.push_back(reader.number(words[7 + 2 * i]));
                node.perimeters.push_back(reader.number(words[8 + 2 * i]));
                if (node.areas.back() < 0 || node.perimeters.back() < 0)
                    reader.fail("negative area or perimeter");
            }
            node.line = number;
            if (node.name.empty())
                reader.fail("node without a name");
            if (keyword == "substrate")
                file.substrates.insert(node.name);
            file.nodes.push_back(node);
        } else if (keyword == "port") {
            reader.count(words, 7, 7);
        } else if (keyword == "cap") {
            values_seen = true;
            reader.count(words, 3, 3);
            file.caps.push_back({words[1], words[2], reader.number(words[3]), number});
        } else if (keyword == "equiv") {
            reader.count(words, 2, 2);
            file.aliases.emplace_back(words[1], words[2]);

        // Not read
        } else if (keyword == "use" || keyword == "merge") {
            reader.fail(fmt::format("{} record of a cell with subcells; a net's values are then split "
                                    "over several files, so only a flattened cell is read", keyword));
        } else {
            reader.fail(fmt::format("{} record is not read", keyword));
        }
    }
    return file;
}

// Lumped resistance of a node in milliohm, as Magic works it out: per class,
// the rectangle of the same perimeter P and area A has sides (P +- s) / 4,
// s = sqrt(P^2 - 16 A), and the current runs along the longer side
double lumped_resistance(const ExtFile& file, const NodeRecord& node)
{
    double total = 0;
    for (size_t i = 0; i < file.classes.size(); ++i) {
        double area = node.areas[i];
        double perimeter = node.perimeters[i];
        if (area == 0 || perimeter == 0 || file.classes[i] == 0)
            continue;
        double spread = std::sqrt(std::max(0.0, perimeter * perimeter - 16 * area));
        if (!(perimeter - spread > 0))
            throw ExtError(fmt::format("{}:{}: node {} has area {} and perimeter {} of no rectangle", file.path,
                                       node.line, node.name, area, perimeter));
        total += file.classes[i] * (perimeter + spread) / (perimeter - spread);
    }
    return total;
}

// Node names with their equiv aliases resolved to the name of the node
// record. ext(5) allows exactly one node record among names joined by equiv.
class Names {
public:
    explicit Names(const ExtFile& file)
    {
        for (const auto& node : file.nodes)
            parent_.emplace(node.name, node.name);
        for (const auto& [first, second] : file.aliases) {
            parent_.emplace(first, first);
            parent_.emplace(second, second);
            parent_[root(first)] = root(second);
        }
        for (const auto& node : file.nodes) {
            auto [found, added] = record_.emplace(root(node.name), node.name);
            if (!added && found->second != node.name)
                throw ExtError(fmt::format("{}:{}: equiv joins the nodes {} and {}", file.path, node.line,
                                           found->second, node.name));
        }
    }

    // Name of the node record, or empty for an undefined name
    std::string node(const std::string& name) const
    {
        if (!parent_.count(name))
            return "";
        auto found = record_.find(root(name));
        return found == record_.end() ? "" : found->second;
    }

private:
    std::string root(std::string name) const
    {
        while (parent_.at(name) != name)
            name = parent_.at(name);
        return name;
    }

    std::map<std::string, std::string> parent_;
    std::map<std::string, std::string> record_;   // group root to node record name
};

}  // namespace

Extraction read_ext(const std::string& path, const std::vector<std::string>& nets)
{
    ExtFile file = parse(path);
    Names names(file);

    // Listed nets and their node records
    std::map<std::string, int> index;   // node record name to net
    std::vector<const NodeRecord*> records(nets.size(), nullptr);
    for (size_t i = 0; i < nets.size(); ++i) {
        std::string node = names.node(nets[i]);
        if (node.empty())
            throw ExtError(fmt::format("{}: net {} is absent", path, nets[i]));
        auto [found, added] = index.emplace(node, static_cast<int>(i));
        if (!added)
            throw ExtError(fmt::format("{}: nets {} and {} are one node", path, nets[found->second], nets[i]));
        for (const auto& record : file.nodes) {
            if (record.name != node)
                continue;
            if (records[i])
                throw ExtError(fmt::format("{}:{}: net {} has a second node record", path, record.line, nets[i]));
            records[i] = &record;
        }
    }

    // Resistance and capacitance to substrate of each net
    Extraction extraction;
    for (size_t i = 0; i < nets.size(); ++i) {
        const NodeRecord& record = *records[i];
        double milliohm = lumped_resistance(file, record);
        if (!(milliohm > 0))
            throw ExtError(fmt::format("{}:{}: net {} has no resistance", path, record.line, nets[i]));

        // The R field is rounded to whole file units
        double field = record.resistance * file.resistance_scale;
        if (std::fabs(milliohm - field) > file.resistance_scale)
            throw ExtError(fmt::format("{}:{}: net {} has R {} mohm from its areas and perimeters but {} mohm "
                                       "in its R field", path, record.line, nets[i], milliohm, field));
        extraction.nets.push_back({nets[i], milliohm * ohm_per_milliohm,
                                   record.capacitance * file.capacitance_scale * farad_per_attofarad});
    }

    // Cap records: coupling between listed nets, ground otherwise
    std::map<std::pair<int, int>, double> couplings;
    for (const auto& cap : file.caps) {
        std::string first = names.node(cap.first);
        std::string second = names.node(cap.second);
        for (const auto* name : {&cap.first, &cap.second})
            if (names.node(*name).empty())
                throw ExtError(fmt::format("{}:{}: cap names {}, which no node record defines", path, cap.line,
                                           *name));
        double farad = cap.capacitance * file.capacitance_scale * farad_per_attofarad;

        // A node's capacitance to itself joins nothing
        if (first == second)
            continue;
        auto a = index.find(first);
        auto b = index.find(second);
        if (a != index.end() && b != index.end())
            couplings[std::minmax(a->second, b->second)] += farad;
        else if (a != index.end())
            extraction.nets[a->second].ground += farad;
        else if (b != index.end())
            extraction.nets[b->second].ground += farad;
    }
    for (const auto& [pair, farad] : couplings)
        extraction.couplings.push_back({nets[pair.first], nets[pair.second], farad});
    return extraction;
}

std::vector<std::string> read_ext_nodes(const std::string& path)
{
    ExtFile file = parse(path);
    std::vector<std::string> names;
    for (const auto& node : file.nodes)
        if (!file.substrates.count(node.name))
            names.push_back(node.name);
    return names;
}

}  // namespace bm::bus
