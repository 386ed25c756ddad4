// ============================================================================
// layout.cpp   Magic layout and extraction of the bus
// ============================================================================
#include "bus/layout.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <vector>

#include <fmt/format.h>

#include "bus/ext_parser.h"
#include "spice/deck.h"
#include "spice/interrupt.h"

namespace fs = std::filesystem;

namespace bm::bus {

namespace {

constexpr double grid_um          = 0.005;   // one unit of a magscale 1 2 cell
constexpr double strap_clearance  = 2.0;     // um, bus edge to ground strap
constexpr double strap_width      = 1.0;     // um
constexpr double tie_depth        = 3.0;     // um, strap run below the bus for the via stack
constexpr double via_size         = 0.5;     // um
constexpr double pad_margin       = 0.15;    // um, middle layer around each via

// Routing layers of the sky130A Magic tech, bottom up, and the via above each
struct StackLayer {
    const char* lef_name;
    const char* magic_name;
    const char* via_above;
};

constexpr StackLayer stack[] = {
    {"li1",  "locali", "mcon"},
    {"met1", "metal1", "via1"},
    {"met2", "metal2", "via2"},
    {"met3", "metal3", "via3"},
    {"met4", "metal4", "via4"},
    {"met5", "metal5", ""},
};

int stack_index(const std::string& layer)
{
    for (int i = 0; i < static_cast<int>(std::size(stack)); ++i)
        if (layer == stack[i].lef_name || layer == stack[i].magic_name)
            return i;
    throw std::runtime_error(fmt::format("layer {} is not a sky130A routing layer", layer));
}

long grid(double um, const std::string& what)
{
    double units = um / grid_um;
    long rounded = std::lround(units);
    if (!std::isfinite(units) || std::fabs(units - static_cast<double>(rounded)) > 1e-6)
        throw std::runtime_error(fmt::format("{} of {} um is off the 5 nm grid", what, um));
    return rounded;
}

struct Box {
    long left, bottom, right, top;
};

// One cell's paint and pins, written as a .mag file
struct Cell {
    std::map<std::string, std::vector<Box>> paint;   // Magic layer name
    std::ostringstream                      labels;
    std::ostringstream                      uses;

    void pin(const std::string& layer, const Box& box, const std::string& name, int port)
    {
        labels << fmt::format("rlabel {} {} {} {} {} 0 {}\n", layer, box.left, box.bottom, box.right,
                              box.top, name);
        labels << fmt::format("port {} nsew {} bidirectional\n", port,
                              name == ground_net ? "ground" : "signal");
    }

    void write(const fs::path& path, const std::vector<std::string>& layer_order) const
    {
        std::ofstream out(path);
        out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
        for (const auto& layer : layer_order) {
            auto found = paint.find(layer);
            if (found == paint.end())
                continue;
            out << "<< " << layer << " >>\n";
            for (const auto& box : found->second)
                out << fmt::format("rect {} {} {} {}\n", box.left, box.bottom, box.right, box.top);
        }
        out << uses.str();
        out << "<< labels >>\n" << labels.str();
        out << "<< end >>\n";
        if (!out)
            throw std::runtime_error(fmt::format("cannot write {}", path.string()));
    }
};

std::string read_text(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string last_lines(const std::string& text, int count)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);
    std::string tail;
    for (size_t i = lines.size() > static_cast<size_t>(count) ? lines.size() - count : 0; i < lines.size(); ++i)
        tail += "\n  " + lines[i];
    return tail;
}

// Runs a program in folder with its output in log_path. Returns the exit
// status; throws when it cannot start. It has no time-out, because no stage
// gives up on elapsed time.
int run_logged(const std::vector<std::string>& arguments, const std::string& folder, const std::string& log_path,
               const std::string& pdk_root)
{
    std::string program = find_program(arguments.front());
    if (program.empty())
        throw std::runtime_error(fmt::format("{} is not on PATH", arguments.front()));
    std::vector<char*> argv;
    for (const auto& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);

    // Own process group, so an interrupt stops Magic and its children
    pid_t pid = spice::fork_child(program.c_str());
    if (pid == 0) {
        if (chdir(folder.c_str()) != 0)
            _exit(126);
        int log = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int nothing = open("/dev/null", O_RDONLY);
        if (log < 0 || nothing < 0)
            _exit(126);
        dup2(nothing, STDIN_FILENO);
        dup2(log, STDOUT_FILENO);
        dup2(log, STDERR_FILENO);
        setenv("PDK_ROOT", pdk_root.c_str(), 1);
        execv(program.c_str(), argv.data());
        _exit(127);
    }

    int status = spice::wait_child(pid);
    if (WIFSIGNALED(status))
        return 128 + WTERMSIG(status);
    return WEXITSTATUS(status);
}

}  // namespace

// ============================================================================
// Layout
// ============================================================================

void write_layout(const BusGeometry& geometry, const std::string& folder)
{
    const kit::LayerRules& rules = geometry.rules;
    if (geometry.bits < 1)
        throw std::runtime_error(fmt::format("bus {} has {} bits", geometry.name, geometry.bits));
    if (!(geometry.width_um > 0) || !(geometry.length_um > 0) || !(geometry.pitch_um > geometry.width_um))
        throw std::runtime_error(fmt::format("bus {}: width {} um, length {} um and pitch {} um do not make "
                                             "separate wires", geometry.name, geometry.width_um,
                                             geometry.length_um, geometry.pitch_um));
    if (!(rules.below_width_um > 0) || !(rules.below_pitch_um > rules.below_width_um)
        || !(rules.above_width_um > 0) || !(rules.above_pitch_um > rules.above_width_um))
        throw std::runtime_error(fmt::format("layer rules of {} lack the pitch and width of {} or {}", rules.layer,
                                             rules.below, rules.above));

    int middle = stack_index(rules.layer);
    int below = stack_index(rules.below);
    int above = stack_index(rules.above);
    if (below != middle - 1 || above != middle + 1)
        throw std::runtime_error(fmt::format("{} and {} are not the layers directly below and above {}",
                                             rules.below, rules.above, rules.layer));
    const std::string layer = stack[middle].magic_name;
    const std::string below_layer = stack[below].magic_name;
    const std::string above_layer = stack[above].magic_name;
    const std::string lower_via = stack[below].via_above;
    const std::string upper_via = stack[middle].via_above;

    long width = grid(geometry.width_um, "wire width");
    long length = grid(geometry.length_um, "wire length");
    long pitch = grid(geometry.pitch_um, "bus pitch");
    fs::create_directories(folder);

    // One cell per net
    for (int bit = 0; bit < geometry.bits; ++bit) {
        std::string net = fmt::format("b{}", bit);
        Cell cell;
        cell.paint[layer].push_back({0, 0, width, length});
        cell.pin(layer, {0, 0, width, width}, net, 1);
        cell.pin(layer, {0, length - width, width, length}, net, 1);
        cell.write(fs::path(folder) / (net + ".mag"), {layer});
    }

    // Top cell: the nets at the pitch, with their pins repeated
    Cell top;
    for (int bit = 0; bit < geometry.bits; ++bit) {
        std::string net = fmt::format("b{}", bit);
        long x = bit * pitch;
        top.uses << fmt::format("use {0} {0}_0\ntimestamp 0\ntransform 1 0 {1} 0 1 0\nbox 0 0 {2} {3}\n", net, x,
                                width, length);
        top.pin(layer, {x, 0, x + width, width}, net, bit + 1);
        top.pin(layer, {x, length - width, x + width, length}, net, bit + 1);
    }

    // Ground straps beside the bus, below it and above it
    long bus_right = (geometry.bits - 1) * pitch + width;
    long clearance = grid(strap_clearance, "strap clearance");
    long strap = grid(strap_width, "strap width");
    long depth = grid(tie_depth, "tie depth");
    long left = -clearance - strap;
    long right = bus_right + clearance + strap;
    for (const auto& name : {below_layer, above_layer}) {
        top.paint[name].push_back({left, -depth, left + strap, length});
        top.paint[name].push_back({right - strap, -depth, right, length});
    }

    // Crossing lines, one per routing track that fits the bus length
    auto crossing = [&](const std::string& name, double pitch_um, double width_um) {
        long line_pitch = grid(pitch_um, name + " pitch");
        long line_width = grid(width_um, name + " width");
        if ((line_pitch - line_width) % 2 != 0)
            throw std::runtime_error(fmt::format("{} track of pitch {} um and width {} um is off the 5 nm grid",
                                                 name, pitch_um, width_um));
        long offset = (line_pitch - line_width) / 2;
        for (long bottom = offset; bottom + line_width <= length; bottom += line_pitch)
            top.paint[name].push_back({left, bottom, right, bottom + line_width});
    };
    crossing(below_layer, rules.below_pitch_um, rules.below_width_um);
    crossing(above_layer, rules.above_pitch_um, rules.above_width_um);

    // Via stack under the left straps ties both line sets into one net
    long centre = left + strap / 2;
    long half_via = grid(via_size / 2, "via size");
    long margin = grid(pad_margin, "pad margin");
    long lower_bottom = -depth + grid(0.25, "via offset");
    long upper_bottom = lower_bottom + 2 * half_via + grid(0.5, "via spacing");
    top.paint[layer].push_back({centre - half_via - margin, lower_bottom - margin, centre + half_via + margin,
                                upper_bottom + 2 * half_via + margin});
    top.paint[lower_via].push_back({centre - half_via, lower_bottom, centre + half_via, lower_bottom + 2 * half_via});
    top.paint[upper_via].push_back({centre - half_via, upper_bottom, centre + half_via, upper_bottom + 2 * half_via});

    Box below_pin{left, 0, left + strap, strap};
    top.pin(below_layer, below_pin, ground_net, geometry.bits + 1);
    top.pin(above_layer, below_pin, ground_net, geometry.bits + 1);

    // Contacts are written after the metals so that they replace them where they overlap
    top.write(fs::path(folder) / "top.mag", {below_layer, layer, above_layer, lower_via, upper_via});
}

// ============================================================================
// Extraction
// ============================================================================

std::string find_program(const std::string& name)
{
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / name;
        if (fs::is_regular_file(candidate) && access(candidate.c_str(), X_OK) == 0)
            return candidate.string();
    }
    return "";
}

void extract_layout(const std::string& folder, const std::string& pdk_root)
{
    fs::path base(folder);
    if (!fs::is_regular_file(base / "top.mag"))
        throw std::runtime_error(fmt::format("no top.mag in {}", folder));
    if (!fs::is_regular_file(base / "b0.mag"))
        throw std::runtime_error(fmt::format("no wire cell b0.mag beside top.mag in {}", folder));
    fs::path rcfile = fs::path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc";
    if (!fs::is_regular_file(rcfile))
        throw std::runtime_error(fmt::format("Magic startup file {} does not exist", rcfile.string()));

    // Stale results must not pass for new ones
    for (const char* name : {"top.ext", "top.res.ext", "top.spice", "magic.log"})
        fs::remove(base / name);

    std::string script = spice::render(spice::load_template("bus_extract.tcl"), {{"cell", "top"}});
    {
        std::ofstream out(base / "bus_extract.tcl");
        out << script;
        if (!out)
            throw std::runtime_error(fmt::format("cannot write {}", (base / "bus_extract.tcl").string()));
    }

    fs::path log_path = fs::absolute(base / "magic.log");
    int status = run_logged({"magic", "-dnull", "-noconsole", "-rcfile", rcfile.string(), "bus_extract.tcl"},
                            folder, log_path.string(), pdk_root);
    std::string log = read_text(log_path);
    auto fail = [&](const std::string& what) {
        throw std::runtime_error(fmt::format("Magic extraction in {} {}; log {}{}", folder, what, log_path.string(),
                                             last_lines(log, 10)));
    };

    if (status != 0)
        fail(fmt::format("exited with status {}", status));

    // A Tcl error stops the script but Magic still exits with 0, so the
    // script's last line is looked for as well as error lines
    static const std::regex error_line(R"(\berror|\bfatal|segmentation fault|electrically shorted)", std::regex::icase);
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (std::regex_search(line, error_line))
            fail("reported \"" + line + "\"");
    if (log.find("bus_extract finished") == std::string::npos)
        fail("stopped before the end of its script");
    if (!fs::is_regular_file(base / "top.ext"))
        fail("wrote no top.ext");

    // Nets: every wire whole and alone, every ground line on one VGND
    std::multiset<std::string> expected{ground_net};
    for (int bit = 0; fs::is_regular_file(base / fmt::format("b{}.mag", bit)); ++bit)
        expected.insert(fmt::format("b{}", bit));
    auto nodes = read_ext_nodes((base / "top.ext").string());
    std::multiset<std::string> found(nodes.begin(), nodes.end());
    if (found != expected) {
        std::string names;
        for (const auto& name : nodes)
            names += " " + name;
        fail(fmt::format("gave the nodes{} where b0 .. b{} and {} were expected once each", names,
                         expected.size() - 2, ground_net));
    }
}

}  // namespace bm::bus
