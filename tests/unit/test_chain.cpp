// ============================================================================
// test_chain.cpp   RC chains, coupled SPICE, SPEF and convergence
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "bus/chain.h"
#include "scratch.h"
#include "thrown.h"

using namespace bm::bus;
namespace fs = std::filesystem;

namespace {

constexpr double femto = 1e-15;

// Three nets that all differ; b1 is the inner net with two neighbours, and
// b0 to b2 is the small second-neighbour coupling
Extraction sample()
{
    Extraction extraction;
    extraction.nets = {{"b0", 1339.0, 9.0 * femto},
                       {"b1", 1352.0, 7.0 * femto},
                       {"b2", 1327.0, 8.0 * femto}};
    extraction.couplings = {{"b0", "b1", 170.0 * femto},
                            {"b1", "b2", 168.0 * femto},
                            {"b0", "b2", 3.0 * femto}};
    return extraction;
}

void expect_relative(double actual, double expected, double tolerance)
{
    EXPECT_NEAR(actual, expected, tolerance * std::abs(expected)) << "expected " << expected;
}

std::string read_all(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_all(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

// The sample's nets as the bus of bus_verilog(3) names them
const SpefNames sample_names = bus_spef_names(3);

std::string written_spef(const std::string& folder_name)
{
    std::string path = (fresh_folder(folder_name) / "b1.spef").string();
    write_spef(build_chains(sample(), 8), "b1", sample_names, path);
    return path;
}

// Nodes of one file: its own net's, and the far nodes of its couplings
struct FileNodes {
    std::set<std::string>                         own;
    std::set<std::string>                         far;
    std::set<std::pair<std::string, std::string>> couplings;   // own node, far node
};

FileNodes file_nodes(const std::string& path)
{
    FileNodes nodes;
    std::vector<std::pair<std::string, std::string>> coupled;
    std::string section;
    std::istringstream in(read_all(path));
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<std::string> words{std::istream_iterator<std::string>(fields), {}};
        if (words.empty())
            continue;
        if (words[0] == "*CONN" || words[0] == "*CAP" || words[0] == "*RES" || words[0] == "*END") {
            section = words[0];
            continue;
        }
        if (section == "*CONN" && words.size() == 3) {
            nodes.own.insert(words[1]);
        } else if (section == "*CAP" && words.size() == 3) {
            nodes.own.insert(words[1]);
        } else if (section == "*CAP" && words.size() == 4) {
            coupled.push_back({words[1], words[2]});
        } else if (section == "*RES" && words.size() == 4) {
            nodes.own.insert(words[1]);
            nodes.own.insert(words[2]);
        }
    }

    // A coupling capacitor joins exactly one own node to a far node
    for (auto [near, far] : coupled) {
        EXPECT_NE(nodes.own.count(near), nodes.own.count(far)) << path << ": " << near << " " << far;
        if (!nodes.own.count(near))
            std::swap(near, far);
        nodes.far.insert(far);
        nodes.couplings.insert({near, far});
    }
    return nodes;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("sample text lacks " + from);
    return text.replace(at, from.size(), to);
}

const std::string liberty_folder = "samples/lib/tt_1v50_085C/";
const std::vector<std::string> liberty_files = {liberty_folder + "sky130_fd_sc_hd__buf_8.lib",
                                                liberty_folder + "sky130_fd_sc_hd__nand3_1.lib"};

}  // namespace

// ============================================================================
// Chains
// ============================================================================

TEST(Chain, TotalsConservedForEverySegmentCount)
{
    Extraction extraction = sample();
    for (int segments : {1, 8, 16}) {
        SCOPED_TRACE(segments);
        ChainNetwork network = build_chains(extraction, segments);
        EXPECT_EQ(network.node_count(), segments + 1);
        for (const auto& net : extraction.nets) {
            expect_relative(network.total_resistance(net.name), net.resistance, 1e-12);
            expect_relative(network.total_ground(net.name), net.ground, 1e-12);
        }
        for (const auto& coupling : extraction.couplings) {
            expect_relative(network.total_coupling(coupling.first, coupling.second), coupling.capacitance, 1e-12);
            expect_relative(network.total_coupling(coupling.second, coupling.first), coupling.capacitance, 1e-12);
        }
    }
}

TEST(Chain, PiEndsCarryHalfAnInnerNode)
{
    ChainNetwork network = build_chains(sample(), 8);
    int last = network.segments;

    // b1: 7 fF to ground, 170 fF to b0, 8 segments
    expect_relative(network.ground_at("b1", 3), 7.0 * femto / 8, 1e-12);
    expect_relative(network.ground_at("b1", 0), 7.0 * femto / 16, 1e-12);
    expect_relative(network.ground_at("b1", last), 7.0 * femto / 16, 1e-12);
    expect_relative(network.coupling_at("b1", "b0", 5), 170.0 * femto / 8, 1e-12);
    expect_relative(network.coupling_at("b0", "b1", 0), 170.0 * femto / 16, 1e-12);
    expect_relative(network.coupling_at("b0", "b1", last), 170.0 * femto / 16, 1e-12);
    expect_relative(network.net("b1").resistance[4], 1352.0 / 8, 1e-12);

    // One segment: each end holds half
    ChainNetwork single = build_chains(sample(), 1);
    expect_relative(single.ground_at("b2", 0), 4.0 * femto, 1e-12);
    expect_relative(single.ground_at("b2", 1), 4.0 * femto, 1e-12);
}

TEST(Chain, RepeatedCouplingIsAdded)
{
    Extraction extraction = sample();
    extraction.couplings.push_back({"b2", "b1", 2.0 * femto});
    ChainNetwork network = build_chains(extraction, 8);
    EXPECT_EQ(network.couplings.size(), 3u);
    expect_relative(network.total_coupling("b1", "b2"), 170.0 * femto, 1e-12);
}

TEST(Chain, BadExtractionFails)
{
    EXPECT_THROW(build_chains(sample(), 0), std::runtime_error);

    Extraction unknown = sample();
    unknown.couplings.push_back({"b1", "b7", femto});
    EXPECT_TRUE(mentions(thrown_message([&] { build_chains(unknown, 8); }), "b7"));

    Extraction resistance = sample();
    resistance.nets[1].resistance = -1;
    EXPECT_THROW(build_chains(resistance, 8), std::runtime_error);

    Extraction ground = sample();
    ground.nets[2].ground = -femto;
    EXPECT_THROW(build_chains(ground, 8), std::runtime_error);

    Extraction coupling = sample();
    coupling.couplings[0].capacitance = -femto;
    EXPECT_THROW(build_chains(coupling, 8), std::runtime_error);
}

// ============================================================================
// Coupled SPICE
// ============================================================================

TEST(CoupledSpice, CouplingJoinsSameIndexNodesOnly)
{
    ChainNetwork network = build_chains(sample(), 8);
    std::string text = coupled_spice(network);
    static const std::regex coupling_line(R"(^cc_(\w+?)_(\w+?)_(\d+) (\w+?)_(\d+) (\w+?)_(\d+) \S+$)");

    int couplings = 0;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("cc_", 0) != 0)
            continue;
        std::smatch match;
        ASSERT_TRUE(std::regex_match(line, match, coupling_line)) << line;
        EXPECT_EQ(match[1], match[4]) << line;
        EXPECT_EQ(match[2], match[6]) << line;
        EXPECT_EQ(match[3], match[5]) << line;
        EXPECT_EQ(match[5], match[7]) << line;
        ++couplings;
    }
    EXPECT_EQ(couplings, 3 * 9);
}

TEST(CoupledSpice, ElementsAndValues)
{
    std::string text = coupled_spice(build_chains(sample(), 8));
    EXPECT_TRUE(mentions(text, "\nrb1_1 b1_0 b1_1 169\n"));
    EXPECT_TRUE(mentions(text, "\nrb0_8 b0_7 b0_8 167.375\n"));
    EXPECT_TRUE(mentions(text, "\ncb2_0 b2_0 0 5e-16\n"));
    EXPECT_TRUE(mentions(text, "\ncb1_4 b1_4 0 8.75e-16\n"));
    EXPECT_TRUE(mentions(text, "\ncc_b1_b2_8 b1_8 b2_8 1.05e-14\n"));
    EXPECT_FALSE(mentions(text, ":"));

    // 1327 / 3 needs every digit kept
    ChainNetwork thirds = build_chains(sample(), 3);
    EXPECT_TRUE(mentions(coupled_spice(thirds), "\nrb2_2 b2_1 b2_2 442.3333333\n"));
}

// ============================================================================
// SPEF
// ============================================================================

TEST(Spef, TotalsReadBack)
{
    std::string path = written_spef("spef_totals");
    Extraction totals = read_spef_totals(path, "b1", sample_names);

    ASSERT_EQ(totals.nets.size(), 1u);
    EXPECT_EQ(totals.nets[0].name, "b1");
    expect_relative(totals.nets[0].resistance, 1352.0, 1e-9);
    expect_relative(totals.nets[0].ground, 7.0 * femto, 1e-9);

    ASSERT_EQ(totals.couplings.size(), 2u);
    for (const auto& coupling : totals.couplings) {
        EXPECT_EQ(coupling.first, "b1");
        if (coupling.second == "b0")
            expect_relative(coupling.capacitance, 170.0 * femto, 1e-9);
        else if (coupling.second == "b2")
            expect_relative(coupling.capacitance, 168.0 * femto, 1e-9);
        else
            ADD_FAILURE() << "unexpected neighbour " << coupling.second;
    }

    // The far neighbour of b0 is b2 alone
    std::string outer = (fs::path(path).parent_path() / "b0.spef").string();
    write_spef(build_chains(sample(), 8), "b0", sample_names, outer);
    Extraction outer_totals = read_spef_totals(outer, "b0", sample_names);
    ASSERT_EQ(outer_totals.couplings.size(), 2u);
    expect_relative(outer_totals.couplings[1].capacitance, 3.0 * femto, 1e-9);
}

TEST(Spef, CouplingNamesTheNeighbourNode)
{
    std::string text = read_all(written_spef("spef_names"));
    EXPECT_TRUE(mentions(text, " b1:3 b0:3 "));
    EXPECT_TRUE(mentions(text, " b1:3 b2:3 "));
    EXPECT_TRUE(mentions(text, " d1:X d2:X "));
    EXPECT_TRUE(mentions(text, " l1:A l0:A "));
    EXPECT_TRUE(mentions(text, "*I d1:X O\n"));
    EXPECT_TRUE(mentions(text, "*I l1:A I\n"));
    EXPECT_TRUE(mentions(text, "*C_UNIT 1 PF\n"));
    for (const char* end : {"b0:0", "b0:8", "b1:0", "b1:8", "b2:0", "b2:8"})
        EXPECT_FALSE(mentions(text, end)) << end;
}

TEST(Spef, NeighbourFilesNameTheSameNodes)
{
    for (int segments : {1, 8}) {
        SCOPED_TRACE(segments);
        fs::path folder = fresh_folder("spef_neighbours");
        ChainNetwork network = build_chains(sample(), segments);
        std::map<std::string, FileNodes> files;
        for (const std::string net : {"b0", "b1", "b2"}) {
            std::string path = (folder / (net + ".spef")).string();
            write_spef(network, net, sample_names, path);
            files[net] = file_nodes(path);
        }

        // Ends by pin, inner nodes NET:k
        for (int bit = 0; bit < 3; ++bit) {
            std::string net = "b" + std::to_string(bit);
            const auto& own = files[net].own;
            EXPECT_EQ(own.size(), static_cast<size_t>(segments + 1)) << net;
            EXPECT_TRUE(own.count("d" + std::to_string(bit) + ":X")) << net;
            EXPECT_TRUE(own.count("l" + std::to_string(bit) + ":A")) << net;
            EXPECT_FALSE(own.count(net + ":0")) << net;
            EXPECT_FALSE(own.count(net + ":" + std::to_string(segments))) << net;
            for (int k = 1; k < segments; ++k)
                EXPECT_TRUE(own.count(net + ":" + std::to_string(k))) << net << " node " << k;
        }

        // Every net couples to both others, so its far nodes are exactly
        // the nodes the other two files name as their own
        for (const auto& [net, nodes] : files) {
            std::set<std::string> others;
            for (const auto& [other, other_nodes] : files)
                if (other != net)
                    others.insert(other_nodes.own.begin(), other_nodes.own.end());
            EXPECT_EQ(nodes.far, others) << net;
        }

        // Each capacitor of a pair is listed by both files, reversed
        for (const auto& [net, nodes] : files)
            for (const auto& [near, far] : nodes.couplings) {
                int listed = 0;
                for (const auto& [other, other_nodes] : files)
                    if (other != net && other_nodes.couplings.count({far, near}))
                        ++listed;
                EXPECT_EQ(listed, 1) << net << ": " << near << " " << far;
            }
    }
}

TEST(Spef, CouplingsReadBackByNeighbour)
{
    fs::path folder = fresh_folder("spef_neighbour_totals");
    ChainNetwork network = build_chains(sample(), 8);

    // Coupling totals of the sample, fF: b0-b1 170, b1-b2 168, b0-b2 3
    const std::map<std::string, std::map<std::string, double>> expected = {
        {"b0", {{"b1", 170.0}, {"b2", 3.0}}},
        {"b1", {{"b0", 170.0}, {"b2", 168.0}}},
        {"b2", {{"b0", 3.0}, {"b1", 168.0}}},
    };
    for (const auto& [net, neighbours] : expected) {
        SCOPED_TRACE(net);
        std::string path = (folder / (net + ".spef")).string();
        write_spef(network, net, sample_names, path);
        Extraction totals = read_spef_totals(path, net, sample_names);

        std::map<std::string, double> read;
        double sum = 0;
        for (const auto& coupling : totals.couplings) {
            EXPECT_EQ(coupling.first, net);
            EXPECT_FALSE(read.count(coupling.second)) << "neighbour " << coupling.second << " listed twice";
            read[coupling.second] = coupling.capacitance;
            sum += coupling.capacitance;
        }
        ASSERT_EQ(read.size(), neighbours.size());
        double expected_sum = 0;
        for (const auto& [neighbour, femtofarads] : neighbours) {
            ASSERT_TRUE(read.count(neighbour)) << neighbour;
            expect_relative(read[neighbour], femtofarads * femto, 1e-9);
            expected_sum += femtofarads * femto;
        }
        expect_relative(sum, expected_sum, 1e-9);
    }
}

TEST(Spef, BusNames)
{
    SpefNames names = bus_spef_names(5);
    EXPECT_EQ(names.design, "bus_top");
    ASSERT_EQ(names.pins.size(), 5u);
    EXPECT_EQ(names.pins.at("b4").driver_pin, "d4:X");
    EXPECT_EQ(names.pins.at("b4").load_pin, "l4:A");
    EXPECT_THROW(bus_spef_names(0), std::runtime_error);

    EXPECT_EQ(spef_node(names, "b2", 0, 8), "d2:X");
    EXPECT_EQ(spef_node(names, "b2", 3, 8), "b2:3");
    EXPECT_EQ(spef_node(names, "b2", 8, 8), "l2:A");
    EXPECT_EQ(spef_node(names, "b2", 1, 1), "l2:A");
    EXPECT_THROW(spef_node(names, "b2", 9, 8), std::runtime_error);
    EXPECT_THROW(spef_node(names, "b2", -1, 8), std::runtime_error);
    EXPECT_TRUE(mentions(thrown_message([&] { spef_node(names, "b7", 1, 8); }), "b7"));
}

TEST(Spef, MissingNetInNamesFails)
{
    fs::path folder = fresh_folder("spef_names_missing");
    std::string path = (folder / "b0.spef").string();
    SpefNames names = sample_names;
    names.pins.erase("b2");

    // b2 coupled to b0, and b2 in the network but not coupled to b0
    Extraction apart = sample();
    apart.couplings = {{"b0", "b1", 170.0 * femto}};
    for (const Extraction& extraction : {sample(), apart}) {
        std::string message = thrown_message([&] { write_spef(build_chains(extraction, 8), "b0", names, path); });
        EXPECT_TRUE(mentions(message, "no pins for net b2")) << message;
        EXPECT_FALSE(fs::exists(path));
    }
}

TEST(Spef, GarbledPinFails)
{
    fs::path folder = fresh_folder("spef_names_garbled");
    std::string path = (folder / "b1.spef").string();
    ChainNetwork network = build_chains(sample(), 8);

    // Each garbled pin on a neighbour, so the written net's own names are fine
    for (const std::string pin : {"d0X", "d0:", ":X", "0d:X", "d0:X:Y", "d0:X-", "d 0:X", ""}) {
        SCOPED_TRACE(pin);
        SpefNames names = sample_names;
        names.pins["b0"].driver_pin = pin;
        std::string message = thrown_message([&] { write_spef(network, "b1", names, path); });
        EXPECT_TRUE(mentions(message, "instance:pin")) << message;
        EXPECT_FALSE(fs::exists(path));
    }

    // One pin at the ends of two nets
    SpefNames shared = sample_names;
    shared.pins["b2"].load_pin = "l0:A";
    EXPECT_TRUE(mentions(thrown_message([&] { write_spef(network, "b1", shared, path); }), "l0:A"));

    SpefNames design = sample_names;
    design.design = "bus top";
    EXPECT_THROW(write_spef(network, "b1", design, path), std::runtime_error);
    EXPECT_FALSE(fs::exists(path));
}

TEST(Spef, UnattributedNodeFails)
{
    // A far node that is no pin of the names
    std::string path = written_spef("spef_unattributed");
    std::string text = read_all(path);
    write_all(path, replaced(text, " l1:A l0:A ", " l1:A l9:A "));
    std::string message = thrown_message([&] { read_spef_totals(path, "b1", sample_names); });
    EXPECT_TRUE(mentions(message, "l9:A")) << message;

    // An inner node of a net the names lack
    write_all(path, replaced(text, " b1:3 b0:3 ", " b1:3 b7:3 "));
    message = thrown_message([&] { read_spef_totals(path, "b1", sample_names); });
    EXPECT_TRUE(mentions(message, "b7:3")) << message;

    // Names without a neighbour of the file
    write_all(path, text);
    SpefNames names = sample_names;
    names.pins.erase("b0");
    message = thrown_message([&] { read_spef_totals(path, "b1", names); });
    EXPECT_TRUE(mentions(message, "node d0:X")) << message;

    // A *CONN pin that the names give to another net
    write_all(path, replaced(text, "*I l1:A I", "*I l0:A I"));
    message = thrown_message([&] { read_spef_totals(path, "b1", sample_names); });
    EXPECT_TRUE(mentions(message, "l0:A")) << message;
}

TEST(Spef, MissingFileFails)
{
    std::string path = (fresh_folder("spef_missing") / "absent.spef").string();
    EXPECT_TRUE(mentions(thrown_message([&] { read_spef_totals(path, "b1", sample_names); }), "cannot read"));
}

TEST(Spef, GarbledLineFails)
{
    std::string path = written_spef("spef_garbled");
    write_all(path, replaced(read_all(path), "*RES\n", "*RES\n1 b1:1\n"));
    EXPECT_TRUE(mentions(thrown_message([&] { read_spef_totals(path, "b1", sample_names); }), "line"));

    write_all(path, replaced(read_all(written_spef("spef_garbled")), " b1:3 b0:3 ", " b1:3 b0:3 0.5 "));
    EXPECT_THROW(read_spef_totals(path, "b1", sample_names), std::runtime_error);
}

TEST(Spef, UnknownUnitFails)
{
    std::string path = written_spef("spef_unit");
    write_all(path, replaced(read_all(path), "*C_UNIT 1 PF", "*C_UNIT 1 XF"));
    EXPECT_TRUE(mentions(thrown_message([&] { read_spef_totals(path, "b1", sample_names); }), "unknown unit"));
}

TEST(Spef, AbsentNetFails)
{
    std::string path = written_spef("spef_absent");
    EXPECT_TRUE(mentions(thrown_message([&] { read_spef_totals(path, "b0", sample_names); }), "no *D_NET b0"));
}

// ============================================================================
// Convergence
// ============================================================================

TEST(Convergence, LaterPairAfterLargeChange)
{
    // 10% then 0.1%: the pair 16, 32 agrees
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 90.0}, {32, 89.91}, {64, 89.9}}, 0.002), 16);
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 110.0}, {32, 110.11}, {64, 110.12}}, 0.002), 16);
}

TEST(Convergence, FirstPairBeforeLargeChange)
{
    // 0.1% then 10%: the first pair already agrees
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 100.1}, {32, 110.1}}, 0.002), 8);
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 99.9}, {32, 89.9}}, 0.002), 8);
}

TEST(Convergence, JustPastTheLimit)
{
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 100.201}}, 0.002), 0);
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 99.799}}, 0.002), 0);
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 100.199}}, 0.002), 8);
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 99.801}}, 0.002), 8);
}

TEST(Convergence, NoAgreeingPair)
{
    EXPECT_EQ(converged_segments({{8, 100.0}, {16, 105.0}, {32, 108.0}}, 0.002), 0);
    EXPECT_EQ(converged_segments({{8, 100.0}}, 0.002), 0);
    EXPECT_EQ(converged_segments({}, 0.002), 0);
}

TEST(Convergence, BadInputFails)
{
    EXPECT_THROW(converged_segments({{16, 100.0}, {8, 100.0}}, 0.002), std::runtime_error);
    EXPECT_THROW(converged_segments({{8, 100.0}, {8, 100.0}}, 0.002), std::runtime_error);
    EXPECT_THROW(converged_segments({{8, 100.0}, {16, 0.0}}, 0.002), std::runtime_error);
    EXPECT_THROW(converged_segments({{8, 100.0}, {16, std::nan("")}}, 0.002), std::runtime_error);
    EXPECT_THROW(converged_segments({{8, 100.0}, {16, 100.0}}, 0.0), std::runtime_error);
}

// ============================================================================
// OpenSTA
// ============================================================================

TEST(BusVerilog, PortsAndInstances)
{
    std::string text = bus_verilog(3, "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_1");
    EXPECT_TRUE(mentions(text, "module bus_top (in0, in1, in2, out0, out1, out2);\n"));
    EXPECT_TRUE(mentions(text, "  sky130_fd_sc_hd__buf_8 d2 (.A(in2), .X(b2));\n"));
    EXPECT_TRUE(mentions(text, "  sky130_fd_sc_hd__nand3_1 l2 (.A(b2), .B(1'b1), .C(1'b1), .Y(out2));\n"));
    EXPECT_FALSE(mentions(text, "b3"));
    EXPECT_THROW(bus_verilog(0, "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_1"), std::runtime_error);
}

TEST(OpenSta, ReadsEveryNetWithoutWarning)
{
    fs::path folder = fresh_folder("spef_opensta");
    ChainNetwork network = build_chains(sample(), 8);
    std::vector<std::string> files;
    for (int bit = 0; bit < 3; ++bit) {
        files.push_back((folder / ("b" + std::to_string(bit) + ".spef")).string());
        write_spef(network, "b" + std::to_string(bit), sample_names, files.back());
    }
    EXPECT_NO_THROW(check_spef_with_opensta((folder / "sta").string(), liberty_files, files, 3,
                                            "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_1"));
}

TEST(OpenSta, MissingNetFails)
{
    fs::path folder = fresh_folder("spef_opensta_missing");
    ChainNetwork network = build_chains(sample(), 8);
    std::vector<std::string> files;
    for (int bit = 0; bit < 2; ++bit) {
        files.push_back((folder / ("b" + std::to_string(bit) + ".spef")).string());
        write_spef(network, "b" + std::to_string(bit), sample_names, files.back());
    }
    std::string message = thrown_message([&] {
        check_spef_with_opensta((folder / "sta").string(), liberty_files, files, 3, "sky130_fd_sc_hd__buf_8",
                                "sky130_fd_sc_hd__nand3_1");
    });
    EXPECT_TRUE(mentions(message, "driver d2/X is not annotated")) << message;
}

TEST(OpenSta, WarningFails)
{
    fs::path folder = fresh_folder("spef_opensta_warning");
    ChainNetwork network = build_chains(sample(), 8);
    std::vector<std::string> files;
    for (int bit = 0; bit < 3; ++bit) {
        files.push_back((folder / ("b" + std::to_string(bit) + ".spef")).string());
        write_spef(network, "b" + std::to_string(bit), sample_names, files.back());
    }

    // A load pin the cell lacks
    write_all(files[1], replaced(read_all(files[1]), "*I l1:A I", "*I l1:Q I"));
    std::string message = thrown_message([&] {
        check_spef_with_opensta((folder / "sta").string(), liberty_files, files, 3, "sky130_fd_sc_hd__buf_8",
                                "sky130_fd_sc_hd__nand3_1");
    });
    EXPECT_TRUE(mentions(message, "Warning")) << message;
}
