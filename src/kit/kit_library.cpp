// ============================================================================
// kit_library.cpp   kit Liberty header and cell structure reader
// ============================================================================
#include "kit/kit_library.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace bm::kit {

namespace {

constexpr double ramp_tolerance  = 1e-3;
constexpr double slew_match      = 1e-6;

std::string where(const LibertyGroup& group)
{
    return fmt::format("{} ({}) at line {}", group.type,
                       group.args.empty() ? "" : "\"" + group.args.front() + "\"", group.line);
}

std::string optional_text(const LibertyGroup& group, const std::string& name)
{
    return group.has(name) ? group.text(name) : std::string();
}

const LibertyAttribute& complex_item(const LibertyGroup& group, const std::string& name,
                                     std::size_t count)
{
    const LibertyAttribute* attribute = group.find(name);
    if (!attribute)
        throw std::runtime_error(fmt::format("{}: missing {}", where(group), name));
    if (!attribute->complex || attribute->values.size() != count)
        throw std::runtime_error(fmt::format("{}: {} at line {} should be complex with {} value(s)",
                                             where(group), name, attribute->line, count));
    return *attribute;
}

std::vector<double> number_row(const LibertyGroup& group, const LibertyAttribute& attribute,
                               const std::string& text)
{
    try {
        return parse_number_list(text);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(fmt::format("{}: {} at line {}: {}", where(group), attribute.name,
                                             attribute.line, error.what()));
    }
}

void require_increasing(const LibertyGroup& group, const std::string& name,
                        const std::vector<double>& index)
{
    if (index.empty())
        throw std::runtime_error(fmt::format("{}: {} is empty", where(group), name));
    for (std::size_t i = 1; i < index.size(); ++i)
        if (index[i] <= index[i - 1])
            throw std::runtime_error(fmt::format("{}: {} is not increasing", where(group), name));
}

// Linear in x, which the caller keeps within the index
double interpolate(const std::vector<double>& xs, const std::vector<double>& ys, double x)
{
    if (xs.size() == 1)
        return ys.front();
    std::size_t upper = std::upper_bound(xs.begin(), xs.end(), x) - xs.begin();
    upper = std::clamp<std::size_t>(upper, 1, xs.size() - 1);
    std::size_t lower = upper - 1;
    double      share = (x - xs[lower]) / (xs[upper] - xs[lower]);
    return ys[lower] + share * (ys[upper] - ys[lower]);
}

// Waveform
DriverWaveform read_waveform(const LibertyGroup& library)
{
    auto found = library.children("normalized_driver_waveform");
    if (found.empty())
        throw std::runtime_error(fmt::format("{}: missing normalized_driver_waveform", where(library)));
    const LibertyGroup& group = *found.front();

    DriverWaveform waveform;
    if (group.args.size() != 1)
        throw std::runtime_error(fmt::format("{}: expected one template name", where(group)));
    waveform.template_name = group.args.front();
    waveform.waveform_name = group.text("driver_waveform_name");

    const LibertyAttribute& index_1 = complex_item(group, "index_1", 1);
    const LibertyAttribute& index_2 = complex_item(group, "index_2", 1);
    waveform.slews    = number_row(group, index_1, index_1.values.front());
    waveform.voltages = number_row(group, index_2, index_2.values.front());
    require_increasing(group, "index_1", waveform.slews);
    require_increasing(group, "index_2", waveform.voltages);

    const LibertyAttribute& values = complex_item(group, "values", waveform.slews.size());
    for (const auto& text : values.values) {
        waveform.times.push_back(number_row(group, values, text));
        if (waveform.times.back().size() != waveform.voltages.size())
            throw std::runtime_error(fmt::format("{}: a values row holds {} entries for {} voltages",
                                                 where(group), waveform.times.back().size(),
                                                 waveform.voltages.size()));
    }
    return waveform;
}

// Function strings
void check_function(const std::string& cell, const std::string& pin, const std::string& attribute,
                    const std::string& expression, const std::set<std::string>& names)
{
    auto fail = [&](const std::string& reason) {
        throw std::runtime_error(fmt::format("cell '{}' pin '{}': garbled {} \"{}\": {}", cell, pin,
                                             attribute, expression, reason));
    };

    int         depth = 0;
    bool        operand = false;
    std::size_t position = 0;
    while (position < expression.size()) {
        char c = expression[position];
        if (c == ' ' || c == '\t' || std::string("!~&*|+^'").find(c) != std::string::npos) {
            ++position;
        } else if (c == '(') {
            ++depth;
            ++position;
        } else if (c == ')') {
            if (--depth < 0)
                fail("unbalanced parentheses");
            ++position;
        } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
            std::size_t start = position;
            while (position < expression.size() &&
                   (std::isalnum(static_cast<unsigned char>(expression[position])) || expression[position] == '_'))
                ++position;
            std::string word = expression.substr(start, position - start);
            bool        constant = word == "0" || word == "1";
            if (!constant && !names.count(word))
                fail(fmt::format("'{}' is not a pin of the cell", word));
            operand = true;
        } else {
            fail(fmt::format("unexpected character '{}'", c));
        }
    }
    if (depth != 0)
        fail("unbalanced parentheses");
    if (!operand)
        fail("no operand");
}

// Timing groups
KitTiming read_timing(const LibertyGroup& library, const LibertyGroup& group)
{
    KitTiming timing;
    timing.related_pin  = group.text("related_pin");
    timing.timing_sense = optional_text(group, "timing_sense");
    timing.when         = optional_text(group, "when");

    // Liberty's default timing_type when the group leaves it out
    timing.timing_type = group.has("timing_type") ? group.text("timing_type") : "combinational";

    for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        if (!group.children(table).empty())
            timing.tables.push_back(table);

    // Indices of the first delay table; its values are never read
    auto delay = std::find_if(group.groups.begin(), group.groups.end(), [](const LibertyGroup& table) {
        return table.type == "cell_rise" || table.type == "cell_fall";
    });
    if (delay == group.groups.end() || delay->args.empty() || delay->args.front() == "scalar")
        return timing;

    const LibertyGroup* layout = library.child("lu_table_template", delay->args.front());
    if (!layout)
        throw std::runtime_error(fmt::format("{}: table template '{}' is not in the library", where(*delay),
                                             delay->args.front()));
    if (optional_text(*layout, "variable_1") != "input_net_transition" ||
        optional_text(*layout, "variable_2") != "total_output_net_capacitance")
        throw std::runtime_error(fmt::format("{}: expected input_net_transition by total_output_net_capacitance",
                                             where(*layout)));

    // A table without its own index uses the template's
    auto read_index = [&](const std::string& name) {
        const LibertyGroup&     source = delay->has(name) ? *delay : *layout;
        const LibertyAttribute& index  = complex_item(source, name, 1);
        return number_row(source, index, index.values.front());
    };
    timing.slew_index = read_index("index_1");
    timing.load_index = read_index("index_2");
    return timing;
}

}  // namespace

// ============================================================================
// Driver waveform
// ============================================================================
double waveform_time(const DriverWaveform& waveform, double slew, double voltage)
{
    auto fail = [&](const std::string& reason) {
        throw std::runtime_error(fmt::format("driver waveform '{}': {}", waveform.waveform_name, reason));
    };

    // Table shape
    auto check_index = [&](const char* name, const std::vector<double>& index) {
        if (index.empty())
            fail(fmt::format("{} is empty", name));
        for (std::size_t i = 1; i < index.size(); ++i)
            if (!(index[i] > index[i - 1]))
                fail(fmt::format("{} is not increasing", name));
    };
    check_index("index_1", waveform.slews);
    check_index("index_2", waveform.voltages);
    if (waveform.times.size() != waveform.slews.size())
        fail(fmt::format("values holds {} rows for {} slews", waveform.times.size(), waveform.slews.size()));
    for (const auto& row : waveform.times)
        if (row.size() != waveform.voltages.size())
            fail(fmt::format("a values row holds {} entries for {} voltages", row.size(), waveform.voltages.size()));

    // The table is never extended, as its end segments need not hold beyond it
    if (!(voltage >= waveform.voltages.front() && voltage <= waveform.voltages.back()))
        fail(fmt::format("voltage {} lies outside index_2 ({} to {})", voltage, waveform.voltages.front(),
                         waveform.voltages.back()));

    std::vector<double> column;
    for (const auto& row : waveform.times)
        column.push_back(interpolate(waveform.voltages, row, voltage));

    for (std::size_t row = 0; row < waveform.slews.size(); ++row)
        if (std::abs(waveform.slews[row] - slew) <= slew_match * std::abs(slew))
            return column[row];
    if (!(slew > waveform.slews.front() && slew < waveform.slews.back()))
        fail(fmt::format("slew {} lies outside index_1 ({} to {})", slew, waveform.slews.front(),
                         waveform.slews.back()));
    return interpolate(waveform.slews, column, slew);
}

// ============================================================================
// Header
// ============================================================================
double KitHeader::ramp_time(double slew, bool rise) const
{
    double lower = rise ? slew_lower_threshold_pct_rise : slew_lower_threshold_pct_fall;
    double upper = rise ? slew_upper_threshold_pct_rise : slew_upper_threshold_pct_fall;
    if (!(slew > 0) || !(upper > lower) || !(slew_derate_from_library > 0))
        throw std::runtime_error(fmt::format("ramp time: bad slew {} or thresholds {}/{} or derate {}",
                                             slew, lower, upper, slew_derate_from_library));
    double ramp = slew / ((upper - lower) / 100.0) / slew_derate_from_library;

    // The kit's waveform must be that same straight ramp at each of its own
    // slews. Its times then grow in proportion to the slew, so the ramp holds
    // for any slew, one past the waveform's last (buf_8's 1.775 ns against
    // 1.5 ns) included.
    const DriverWaveform& waveform = driver_waveform;
    if (waveform.slews.empty())
        throw std::runtime_error(fmt::format("{}: no driver waveform to check a ramp against", library_name));
    for (double row_slew : waveform.slews) {
        double row_ramp = ramp * row_slew / slew;
        double full = waveform_time(waveform, row_slew, 1.0);
        double half = waveform_time(waveform, row_slew, 0.5);
        if (std::abs(full - row_ramp) > ramp_tolerance * row_ramp)
            throw std::runtime_error(fmt::format(
                "{}: driver waveform '{}' reaches 1.0 at {:.6g} for slew {}, thresholds give a ramp of {:.6g}",
                library_name, waveform.waveform_name, full, row_slew, row_ramp));
        if (std::abs(half - row_ramp / 2) > ramp_tolerance * row_ramp / 2)
            throw std::runtime_error(fmt::format(
                "{}: driver waveform '{}' reaches 0.5 at {:.6g} for slew {}, a straight ramp gives {:.6g}",
                library_name, waveform.waveform_name, half, row_slew, row_ramp / 2));
    }
    return ramp;
}

KitHeader read_kit_header(const LibertyGroup& library)
{
    if (library.type != "library" || library.args.size() != 1)
        throw std::runtime_error(fmt::format("{}: expected library (NAME)", where(library)));

    KitHeader header;
    header.library_name = library.args.front();

    // Units
    header.time_unit               = library.text("time_unit");
    header.voltage_unit            = library.text("voltage_unit");
    header.current_unit            = library.text("current_unit");
    header.pulling_resistance_unit = library.text("pulling_resistance_unit");
    header.leakage_power_unit      = library.text("leakage_power_unit");

    const LibertyAttribute& load_unit = complex_item(library, "capacitive_load_unit", 2);
    std::vector<double>     scale     = number_row(library, load_unit, load_unit.values[0]);
    if (scale.size() != 1)
        throw std::runtime_error(fmt::format("{}: capacitive_load_unit at line {} needs one scale",
                                             where(library), load_unit.line));
    header.capacitive_load_scale = scale.front();
    header.capacitive_load_unit  = load_unit.values[1];

    // Thresholds
    header.input_threshold_pct_rise      = library.number("input_threshold_pct_rise");
    header.input_threshold_pct_fall      = library.number("input_threshold_pct_fall");
    header.output_threshold_pct_rise     = library.number("output_threshold_pct_rise");
    header.output_threshold_pct_fall     = library.number("output_threshold_pct_fall");
    header.slew_lower_threshold_pct_rise = library.number("slew_lower_threshold_pct_rise");
    header.slew_lower_threshold_pct_fall = library.number("slew_lower_threshold_pct_fall");
    header.slew_upper_threshold_pct_rise = library.number("slew_upper_threshold_pct_rise");
    header.slew_upper_threshold_pct_fall = library.number("slew_upper_threshold_pct_fall");
    header.slew_derate_from_library      = library.number("slew_derate_from_library");

    header.driver_waveform = read_waveform(library);

    // Nominal conditions
    header.nom_process     = library.number("nom_process");
    header.nom_voltage     = library.number("nom_voltage");
    header.nom_temperature = library.number("nom_temperature");

    // Defaults that hold at every corner
    header.default_max_transition = library.number("default_max_transition");
    header.default_fanout_load    = library.number("default_fanout_load");
    header.default_inout_pin_cap  = library.number("default_inout_pin_cap");
    header.default_input_pin_cap  = library.number("default_input_pin_cap");
    header.default_output_pin_cap = library.number("default_output_pin_cap");
    header.in_place_swap_mode     = library.text("in_place_swap_mode");
    if (!(header.default_max_transition > 0))
        throw std::runtime_error(fmt::format("{}: default_max_transition {} is not a time", where(library),
                                             header.default_max_transition));

    for (const auto& attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        std::vector<double> level;
        if (attribute.values.size() == 2)
            level = number_row(library, attribute, attribute.values[1]);
        if (level.size() != 1)
            throw std::runtime_error(fmt::format("{}: voltage_map at line {} needs a name and one voltage",
                                                 where(library), attribute.line));
        header.voltage_map.emplace_back(attribute.values[0], level.front());
    }
    if (header.voltage_map.empty())
        throw std::runtime_error(fmt::format("{}: missing voltage_map", where(library)));
    return header;
}

// ============================================================================
// Cells
// ============================================================================
const KitPin* KitCell::pin(const std::string& name) const
{
    for (const auto& entry : pins)
        if (entry.name == name)
            return &entry;
    return nullptr;
}

std::vector<const KitPin*> KitCell::inputs() const
{
    std::vector<const KitPin*> found;
    for (const auto& entry : pins)
        if (entry.direction == "input" || entry.direction == "inout")
            found.push_back(&entry);
    return found;
}

std::vector<const KitPin*> KitCell::outputs() const
{
    std::vector<const KitPin*> found;
    for (const auto& entry : pins)
        if (entry.direction == "output" || entry.direction == "inout")
            found.push_back(&entry);
    return found;
}

KitCell read_kit_cell(const LibertyGroup& library, const std::string& cell_name)
{
    const LibertyGroup* group = library.child("cell", cell_name);
    if (!group)
        throw std::runtime_error(fmt::format("cell '{}' is not in library '{}'", cell_name,
                                             library.args.empty() ? "" : library.args.front()));

    KitCell cell;
    cell.name                 = cell_name;
    cell.area                 = group->number("area");
    cell.cell_footprint       = optional_text(*group, "cell_footprint");
    cell.driver_waveform_rise = optional_text(*group, "driver_waveform_rise");
    cell.driver_waveform_fall = optional_text(*group, "driver_waveform_fall");

    for (const LibertyGroup* pg : group->children("pg_pin")) {
        if (pg->args.size() != 1)
            throw std::runtime_error(fmt::format("{}: expected one pg_pin name", where(*pg)));
        cell.pg_pins.push_back(KitPgPin{pg->args.front(), pg->text("pg_type"), pg->text("voltage_name"),
                                        optional_text(*pg, "related_bias_pin"),
                                        optional_text(*pg, "physical_connection")});
    }

    // Names a function may use: pins and state variables
    std::set<std::string> names;
    for (const LibertyGroup* pin : group->children("pin"))
        names.insert(pin->args.begin(), pin->args.end());
    for (const auto& state : group->groups)
        if (state.type == "ff" || state.type == "latch" || state.type == "ff_bank" || state.type == "latch_bank")
            names.insert(state.args.begin(), state.args.end());

    for (const LibertyGroup* group_pin : group->children("pin")) {
        if (group_pin->args.size() != 1)
            throw std::runtime_error(fmt::format("{}: expected one pin name", where(*group_pin)));

        KitPin pin;
        pin.name                = group_pin->args.front();
        pin.direction           = group_pin->text("direction");
        pin.function            = optional_text(*group_pin, "function");
        pin.three_state         = optional_text(*group_pin, "three_state");
        pin.related_power_pin   = optional_text(*group_pin, "related_power_pin");
        pin.related_ground_pin  = optional_text(*group_pin, "related_ground_pin");
        pin.power_down_function = optional_text(*group_pin, "power_down_function");
        if (!pin.function.empty())
            check_function(cell_name, pin.name, "function", pin.function, names);
        if (!pin.three_state.empty())
            check_function(cell_name, pin.name, "three_state", pin.three_state, names);

        // The index less the pin's capacitance is simulated, so an edge's own
        // value without the one the index was formed from cannot be used
        bool output = pin.direction == "output" || pin.direction == "inout";
        if (output && !group_pin->has("capacitance")
            && (group_pin->has("rise_capacitance") || group_pin->has("fall_capacitance")))
            throw std::runtime_error(fmt::format("{} pin '{}': rise_capacitance or fall_capacitance without "
                                                 "capacitance",
                                                 cell_name, pin.name));
        if (output && group_pin->has("capacitance")) {
            pin.capacitance = group_pin->number("capacitance");
            if (!std::isfinite(pin.capacitance) || pin.capacitance < 0)
                throw std::runtime_error(fmt::format("{} pin '{}': capacitance {} is not a capacitance", cell_name,
                                                     pin.name, pin.capacitance));
        }
        if (pin.direction == "output" || pin.direction == "inout")
            for (const LibertyGroup* timing : group_pin->children("timing"))
                pin.timings.push_back(read_timing(library, *timing));
        cell.pins.push_back(std::move(pin));
    }
    return cell;
}

KitLibrary read_kit_library(const std::string& liberty_path, const std::vector<std::string>& cell_names)
{
    LibertyGroup library = parse_liberty_file(liberty_path);

    KitLibrary kit;
    kit.header = read_kit_header(library);
    for (const auto& name : cell_names)
        kit.cells.emplace(name, read_kit_cell(library, name));
    return kit;
}

// ============================================================================
// Installed kit
// ============================================================================
Kit open_kit(const std::string& name, const std::string& pdk_root)
{
    if (name != "sky130_fd_sc_hd")
        throw std::runtime_error(fmt::format("unknown kit '{}'; the known kit is sky130_fd_sc_hd", name));
    if (pdk_root.empty())
        throw std::runtime_error("PDK root is empty; set PDK_ROOT");
    if (!fs::is_directory(pdk_root))
        throw std::runtime_error(fmt::format("PDK root '{}' is not a folder", pdk_root));

    Kit  kit;
    auto reference = fs::path(pdk_root) / "sky130A" / "libs.ref" / name;
    kit.pdk_root      = pdk_root;
    kit.name          = name;
    kit.lib_dir       = (reference / "lib").string();
    kit.spice_netlist = (reference / "spice" / (name + ".spice")).string();
    kit.model_library = (fs::path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").string();

    if (!fs::is_directory(kit.lib_dir))
        throw std::runtime_error(fmt::format("kit Liberty folder '{}' does not exist", kit.lib_dir));
    for (const auto& file : {kit.spice_netlist, kit.model_library})
        if (!fs::is_regular_file(file))
            throw std::runtime_error(fmt::format("kit file '{}' does not exist", file));
    return kit;
}

}  // namespace bm::kit
