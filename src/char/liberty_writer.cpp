// ============================================================================
// liberty_writer.cpp   one Liberty file per cell and corner
// ============================================================================
#include "char/liberty_writer.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/interrupt.h"

namespace fs = std::filesystem;

namespace bm::characterise {

namespace {

// Six significant digits, as the tables are written
std::string number(double value)
{
    if (value == 0)
        return "0";
    return fmt::format("{:.6g}", value);
}

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return text;
}

// Header values copied from the kit keep ten digits, so they read back unchanged
std::string exact(double value)
{
    return fmt::format("{:.10g}", value);
}

std::string exact_list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + exact(value);
    return text;
}

std::string template_name(const Table& table)
{
    return fmt::format("del_1_{}_{}", table.index_1.size(), table.index_2.size());
}

class Writer {
public:
    void line(int depth, const std::string& text) { out_ += std::string(4 * depth, ' ') + text + "\n"; }
    const std::string& text() const { return out_; }

private:
    std::string out_;
};

void table_group(Writer& writer, int depth, const char* kind, const Table& table)
{
    writer.line(depth, fmt::format("{} (\"{}\") {{", kind, template_name(table)));
    writer.line(depth + 1, fmt::format("index_1 (\"{}\");", list(table.index_1)));
    writer.line(depth + 1, fmt::format("index_2 (\"{}\");", list(table.index_2)));
    for (size_t row = 0; row < table.values.size(); ++row) {
        std::string head = row == 0 ? "values (" : "        ";
        std::string tail = row + 1 == table.values.size() ? ");" : ", \\";
        writer.line(depth + 1, fmt::format("{}\"{}\"{}", head, list(table.values[row]), tail));
    }
    writer.line(depth, "}");
}

// Tables are simulated with the external capacitor on the output. Their
// index_2 is written as the whole net, because a timer adds the pin's own
// written capacitance of that edge to the external load.
const PinCapacitance* output_capacitance(const CellResult& result, const std::string& pin)
{
    auto found = std::find_if(result.output_capacitances.begin(), result.output_capacitances.end(),
                              [&](const PinCapacitance& entry) { return entry.pin == pin; });
    return found == result.output_capacitances.end() ? nullptr : &*found;
}

Table net_indexed(const Table& table, const CellResult& result, const ArcResult& arc)
{
    const PinCapacitance* own = output_capacitance(result, arc.arc.output_pin);
    if (!own)
        return table;
    double capacitance = arc.arc.output_edge == Edge::rise ? own->rise : own->fall;
    Table shifted = table;
    for (double& load : shifted.index_2)
        load += capacitance;
    return shifted;
}

}  // namespace

// ----------------------------------------------------------------------------
// Output limits
// ----------------------------------------------------------------------------

double slew_limited_load(const Table& slew, double max_transition)
{
    const auto& slews = slew.index_1;
    const auto& loads = slew.index_2;
    if (slews.empty() || loads.empty() || slew.values.size() != slews.size())
        throw std::runtime_error("a slew table without its indices cannot set max_capacitance");

    int row = -1;
    for (size_t index = 0; index < slews.size(); ++index)
        if (slews[index] <= max_transition)
            row = static_cast<int>(index);
    if (row < 0)
        throw std::runtime_error(fmt::format("no input slew of the table is at or below max_transition {}",
                                             number(max_transition)));
    const auto& values = slew.values[row];
    if (values.size() != loads.size())
        throw std::runtime_error("a slew table row does not match its load index");

    for (size_t column = 0; column < loads.size(); ++column) {
        if (!std::isfinite(values[column]))
            throw std::runtime_error("a slew table holds a value that is not a number");
        if (values[column] < max_transition)
            continue;
        if (column == 0)
            throw std::runtime_error(fmt::format("output slew {} at the smallest load {} already reaches "
                                                 "max_transition {} (input slew {})",
                                                 number(values[0]), number(loads[0]), number(max_transition),
                                                 number(slews[row])));

        // Linear in load between the two loads either side of the crossing
        double below = values[column - 1], above = values[column];
        double share = (max_transition - below) / (above - below);
        return loads[column - 1] + share * (loads[column] - loads[column - 1]);
    }
    return loads.back();
}

double slew_limited_load(const std::vector<const Table*>& slews, double max_transition)
{
    if (slews.empty())
        throw std::runtime_error("an output with no slew table has no max_capacitance");
    double least = slew_limited_load(*slews.front(), max_transition);
    for (const Table* table : slews)
        least = std::min(least, slew_limited_load(*table, max_transition));
    return least;
}

// ----------------------------------------------------------------------------
// Cell file
// ----------------------------------------------------------------------------

std::string liberty_text(const CellResult& result, const kit::KitCell& cell, const kit::KitHeader& header,
                         const kit::Corner& corner, const std::string& corner_name)
{
    Writer writer;
    std::string library = cell.name + "__" + corner_name;

    // Header
    writer.line(0, fmt::format("/* {} at {}, characterised by bay-miller with ngspice */", cell.name, corner_name));
    writer.line(0, fmt::format("/* units, thresholds, derate, driver waveform and grids from {} */",
                               header.library_name));
    writer.line(0, fmt::format("library (\"{}\") {{", library));
    writer.line(1, "technology (\"cmos\");");
    writer.line(1, "delay_model : \"table_lookup\";");
    writer.line(1, "bus_naming_style : \"%s[%d]\";");
    writer.line(1, fmt::format("time_unit : \"{}\";", header.time_unit));
    writer.line(1, fmt::format("voltage_unit : \"{}\";", header.voltage_unit));
    writer.line(1, fmt::format("current_unit : \"{}\";", header.current_unit));
    writer.line(1, fmt::format("pulling_resistance_unit : \"{}\";", header.pulling_resistance_unit));
    writer.line(1, fmt::format("leakage_power_unit : \"{}\";", header.leakage_power_unit));
    writer.line(1, fmt::format("capacitive_load_unit ({}, \"{}\");", number(header.capacitive_load_scale),
                               header.capacitive_load_unit));
    writer.line(1, fmt::format("default_fanout_load : {};", exact(header.default_fanout_load)));
    writer.line(1, fmt::format("default_inout_pin_cap : {};", exact(header.default_inout_pin_cap)));
    writer.line(1, fmt::format("default_input_pin_cap : {};", exact(header.default_input_pin_cap)));
    writer.line(1, fmt::format("default_max_transition : {};", exact(header.default_max_transition)));
    writer.line(1, fmt::format("default_output_pin_cap : {};", exact(header.default_output_pin_cap)));
    writer.line(1, fmt::format("in_place_swap_mode : \"{}\";", header.in_place_swap_mode));
    writer.line(1, fmt::format("nom_process : {};", number(header.nom_process)));
    writer.line(1, fmt::format("nom_voltage : {};", number(corner.vdd)));
    writer.line(1, fmt::format("nom_temperature : {};", number(corner.temp)));
    writer.line(1, fmt::format("operating_conditions (\"{}\") {{", corner_name));
    writer.line(2, fmt::format("process : {};", number(header.nom_process)));
    writer.line(2, fmt::format("voltage : {};", number(corner.vdd)));
    writer.line(2, fmt::format("temperature : {};", number(corner.temp)));
    writer.line(1, "}");
    writer.line(1, fmt::format("default_operating_conditions : \"{}\";", corner_name));

    // Thresholds
    writer.line(1, fmt::format("input_threshold_pct_rise : {};", number(header.input_threshold_pct_rise)));
    writer.line(1, fmt::format("input_threshold_pct_fall : {};", number(header.input_threshold_pct_fall)));
    writer.line(1, fmt::format("output_threshold_pct_rise : {};", number(header.output_threshold_pct_rise)));
    writer.line(1, fmt::format("output_threshold_pct_fall : {};", number(header.output_threshold_pct_fall)));
    writer.line(1, fmt::format("slew_lower_threshold_pct_rise : {};", number(header.slew_lower_threshold_pct_rise)));
    writer.line(1, fmt::format("slew_lower_threshold_pct_fall : {};", number(header.slew_lower_threshold_pct_fall)));
    writer.line(1, fmt::format("slew_upper_threshold_pct_rise : {};", number(header.slew_upper_threshold_pct_rise)));
    writer.line(1, fmt::format("slew_upper_threshold_pct_fall : {};", number(header.slew_upper_threshold_pct_fall)));
    writer.line(1, fmt::format("slew_derate_from_library : {};", number(header.slew_derate_from_library)));

    // Rails at the corner's supply
    for (const auto& [rail, volts] : header.voltage_map)
        writer.line(1, fmt::format("voltage_map (\"{}\", {});", rail, number(volts == 0 ? 0 : corner.vdd)));

    // Templates
    std::map<std::string, const Table*> templates;
    for (const auto& arc : result.arcs)
        if (arc.left_out.empty())
            templates.emplace(template_name(arc.delay), &arc.delay);
    for (const auto& [name, table] : templates) {
        writer.line(1, fmt::format("lu_table_template (\"{}\") {{", name));
        writer.line(2, "variable_1 : \"input_net_transition\";");
        writer.line(2, "variable_2 : \"total_output_net_capacitance\";");
        std::vector<double> first(table->index_1.size()), second(table->index_2.size());
        for (size_t index = 0; index < first.size(); ++index)
            first[index] = static_cast<double>(index + 1);
        for (size_t index = 0; index < second.size(); ++index)
            second[index] = static_cast<double>(index + 1);
        writer.line(2, fmt::format("index_1 (\"{}\");", list(first)));
        writer.line(2, fmt::format("index_2 (\"{}\");", list(second)));
        writer.line(1, "}");
    }

    // Driver waveform
    const auto& waveform = header.driver_waveform;
    writer.line(1, fmt::format("lu_table_template (\"{}\") {{", waveform.template_name));
    writer.line(2, "variable_1 : \"input_net_transition\";");
    writer.line(2, "variable_2 : \"normalized_voltage\";");
    writer.line(2, "index_1 (\"1, 2\");");
    writer.line(2, "index_2 (\"1, 2\");");
    writer.line(1, "}");
    writer.line(1, fmt::format("normalized_driver_waveform (\"{}\") {{", waveform.template_name));
    writer.line(2, fmt::format("driver_waveform_name : \"{}\";", waveform.waveform_name));
    writer.line(2, fmt::format("index_1 (\"{}\");", exact_list(waveform.slews)));
    writer.line(2, fmt::format("index_2 (\"{}\");", exact_list(waveform.voltages)));
    for (size_t row = 0; row < waveform.times.size(); ++row) {
        std::string head = row == 0 ? "values (" : "        ";
        std::string tail = row + 1 == waveform.times.size() ? ");" : ", \\";
        writer.line(2, fmt::format("{}\"{}\"{}", head, exact_list(waveform.times[row]), tail));
    }
    writer.line(1, "}");

    // Cell
    writer.line(1, fmt::format("cell (\"{}\") {{", cell.name));
    writer.line(2, fmt::format("area : {};", number(cell.area)));
    if (!cell.cell_footprint.empty())
        writer.line(2, fmt::format("cell_footprint : \"{}\";", cell.cell_footprint));
    if (!cell.driver_waveform_rise.empty())
        writer.line(2, fmt::format("driver_waveform_rise : \"{}\";", cell.driver_waveform_rise));
    if (!cell.driver_waveform_fall.empty())
        writer.line(2, fmt::format("driver_waveform_fall : \"{}\";", cell.driver_waveform_fall));

    for (const auto& pg : cell.pg_pins) {
        writer.line(2, fmt::format("pg_pin (\"{}\") {{", pg.name));
        writer.line(3, fmt::format("pg_type : \"{}\";", pg.pg_type));
        if (!pg.physical_connection.empty())
            writer.line(3, fmt::format("physical_connection : \"{}\";", pg.physical_connection));
        if (!pg.related_bias_pin.empty())
            writer.line(3, fmt::format("related_bias_pin : \"{}\";", pg.related_bias_pin));
        writer.line(3, fmt::format("voltage_name : \"{}\";", pg.voltage_name));
        writer.line(2, "}");
    }

    for (const auto& pin : cell.pins) {
        writer.line(2, fmt::format("pin (\"{}\") {{", pin.name));
        writer.line(3, fmt::format("direction : \"{}\";", pin.direction));
        if (pin.direction == "input") {
            auto found = std::find_if(result.capacitances.begin(), result.capacitances.end(),
                                      [&](const PinCapacitance& entry) { return entry.pin == pin.name; });
            if (found == result.capacitances.end())
                throw std::runtime_error(fmt::format("{} input {} has no measured capacitance", cell.name, pin.name));
            writer.line(3, "clock : \"false\";");
            writer.line(3, fmt::format("capacitance : {};", number((found->rise + found->fall) / 2)));
            writer.line(3, fmt::format("rise_capacitance : {};", number(found->rise)));
            writer.line(3, fmt::format("fall_capacitance : {};", number(found->fall)));
            writer.line(3, fmt::format("max_transition : {};", exact(header.default_max_transition)));
        }
        if (!pin.function.empty())
            writer.line(3, fmt::format("function : \"{}\";", pin.function));
        if (!pin.three_state.empty())
            writer.line(3, fmt::format("three_state : \"{}\";", pin.three_state));
        if (!pin.power_down_function.empty())
            writer.line(3, fmt::format("power_down_function : \"{}\";", pin.power_down_function));
        writer.line(3, fmt::format("related_ground_pin : \"{}\";", pin.related_ground_pin));
        writer.line(3, fmt::format("related_power_pin : \"{}\";", pin.related_power_pin));

        if (pin.direction != "input") {
            const PinCapacitance* found = output_capacitance(result, pin.name);
            if (!pin.three_state.empty() && !found)
                throw std::runtime_error(fmt::format("{} three-state output {} has no measured capacitance",
                                                     cell.name, pin.name));
            if (found) {
                writer.line(3, fmt::format("capacitance : {};", number((found->rise + found->fall) / 2)));
                writer.line(3, fmt::format("rise_capacitance : {};", number(found->rise)));
                writer.line(3, fmt::format("fall_capacitance : {};", number(found->fall)));
            }
            std::vector<Table> net_slews;
            for (const auto& arc : result.arcs)
                if (arc.arc.output_pin == pin.name && arc.left_out.empty()
                    && arc.arc.timing_type != "three_state_disable")
                    net_slews.push_back(net_indexed(arc.slew, result, arc));
            std::vector<const Table*> slews;
            for (const auto& table : net_slews)
                slews.push_back(&table);
            if (!slews.empty()) {
                double limit = header.default_max_transition;
                writer.line(3, fmt::format("max_capacitance : {};", number(slew_limited_load(slews, limit))));
                writer.line(3, fmt::format("max_transition : {};", exact(limit)));
            }

            // One timing group per kit group, rise and fall edges together
            for (const auto& timing : pin.timings) {
                const ArcResult* rise = nullptr;
                const ArcResult* fall = nullptr;
                bool left_out = false;
                for (const auto& arc : result.arcs) {
                    if (arc.arc.output_pin != pin.name || arc.arc.timing != &timing)
                        continue;
                    (arc.arc.output_edge == Edge::rise ? rise : fall) = &arc;
                    left_out = left_out || !arc.left_out.empty();
                }
                if (left_out)
                    continue;
                if (!rise || !fall)
                    throw std::runtime_error(fmt::format("{} {} to {}: an output edge was not characterised",
                                                         cell.name, timing.related_pin, pin.name));
                writer.line(3, "timing () {");
                writer.line(4, fmt::format("related_pin : \"{}\";", timing.related_pin));
                writer.line(4, fmt::format("timing_sense : \"{}\";", timing.timing_sense));
                writer.line(4, fmt::format("timing_type : \"{}\";", timing.timing_type));
                if (!timing.when.empty())
                    writer.line(4, fmt::format("when : \"{}\";", timing.when));
                table_group(writer, 4, "cell_rise", net_indexed(rise->delay, result, *rise));
                table_group(writer, 4, "rise_transition", net_indexed(rise->slew, result, *rise));
                table_group(writer, 4, "cell_fall", net_indexed(fall->delay, result, *fall));
                table_group(writer, 4, "fall_transition", net_indexed(fall->slew, result, *fall));
                writer.line(3, "}");
            }
        }
        writer.line(2, "}");
    }
    writer.line(1, "}");
    writer.line(0, "}");
    return writer.text();
}

std::string left_out_groups(const CellResult& result)
{
    Writer writer;
    std::vector<const kit::KitTiming*> done;
    for (const auto& arc : result.arcs) {
        if (arc.left_out.empty() || std::find(done.begin(), done.end(), arc.arc.timing) != done.end())
            continue;
        done.push_back(arc.arc.timing);
        const ArcResult* rise = nullptr;
        const ArcResult* fall = nullptr;
        for (const auto& other : result.arcs)
            if (other.arc.timing == arc.arc.timing)
                (other.arc.output_edge == Edge::rise ? rise : fall) = &other;
        writer.line(0, "timing () {");
        writer.line(1, fmt::format("related_pin : \"{}\";", arc.arc.related_pin));
        writer.line(1, fmt::format("timing_sense : \"{}\";", arc.arc.timing_sense));
        writer.line(1, fmt::format("timing_type : \"{}\";", arc.arc.timing_type));
        if (rise)
            table_group(writer, 1, "cell_rise", net_indexed(rise->delay, result, *rise));
        if (fall)
            table_group(writer, 1, "cell_fall", net_indexed(fall->delay, result, *fall));
        writer.line(0, "}");
    }
    return writer.text();
}

void write_liberty(const std::string& path, const CellResult& result, const kit::KitCell& cell,
                   const kit::KitHeader& header, const kit::Corner& corner, const std::string& corner_name)
{
    std::string text = liberty_text(result, cell, header, corner, corner_name);
    fs::create_directories(fs::path(path).parent_path());
    spice::write_file_whole(path, text);
}

}  // namespace bm::characterise
