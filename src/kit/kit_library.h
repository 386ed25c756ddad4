// ============================================================================
// kit_library.h   kit Liberty header and cell structure reader
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/corner.h"
#include "kit/liberty_parser.h"

namespace bm::kit {

struct DriverWaveform {
    std::string                      template_name;   // driver_waveform_template
    std::string                      waveform_name;   // ramp
    std::vector<double>              slews;           // index_1
    std::vector<double>              voltages;        // index_2, normalized
    std::vector<std::vector<double>> times;           // values, one row per slew
};

// Time at a normalized voltage for a slew: linear along each row, then
// across slews. A slew within a part in 10^6 of an index_1 value takes
// that row. Throws on a garbled table and on a slew or voltage outside it.
double waveform_time(const DriverWaveform& waveform, double slew, double voltage);

struct KitHeader {
    std::string library_name;

    // units, written back unchanged
    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string pulling_resistance_unit;
    double      capacitive_load_scale = 1.0;   // capacitive_load_unit(1.0, "pf")
    std::string capacitive_load_unit;          // pf
    std::string leakage_power_unit;

    // thresholds in percent
    double input_threshold_pct_rise  = 0;
    double input_threshold_pct_fall  = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 1.0;

    DriverWaveform driver_waveform;

    double nom_process     = 0;
    double nom_voltage     = 0;
    double nom_temperature = 0;

    // voltage_map(NAME, V) entries in file order
    std::vector<std::pair<std::string, double>> voltage_map;

    // Corner-independent defaults, written back unchanged
    double      default_max_transition = 0;   // time unit
    double      default_fanout_load    = 0;
    double      default_inout_pin_cap  = 0;   // capacitive load unit
    double      default_input_pin_cap  = 0;
    double      default_output_pin_cap = 0;
    std::string in_place_swap_mode;

    // Full 0 to 100% ramp time of an input edge for a given slew:
    // slew / ((upper - lower) / 100) / derate. Throws if the kit's
    // normalized_driver_waveform is not that straight ramp within 0.1%.
    double ramp_time(double slew, bool rise) const;
};

struct KitPgPin {
    std::string name;
    std::string pg_type;
    std::string voltage_name;
    std::string related_bias_pin;      // empty when absent
    std::string physical_connection;   // empty when absent
};

struct KitTiming {
    std::string              related_pin;
    std::string              timing_sense;   // positive_unate, negative_unate, non_unate
    std::string              timing_type;    // combinational, three_state_enable, ...
    std::string              when;           // empty when absent
    std::vector<std::string> tables;         // cell_rise, cell_fall, rise_transition, fall_transition present
    std::vector<double>      slew_index;     // index_1 of the delay tables
    std::vector<double>      load_index;     // index_2 of the delay tables
};

struct KitPin {
    std::string            name;
    std::string            direction;      // input, output, inout
    std::string            function;       // empty for inputs
    std::string            three_state;    // empty when absent
    std::string            related_power_pin;
    std::string            related_ground_pin;
    std::string            power_down_function;
    double                 capacitance = 0;   // outputs: the kit's own, 0 where none is written
    std::vector<KitTiming> timings;        // on output pins
};

struct KitCell {
    std::string           name;
    double                area = 0;
    std::string           cell_footprint;
    std::string           driver_waveform_rise;
    std::string           driver_waveform_fall;
    std::vector<KitPgPin> pg_pins;
    std::vector<KitPin>   pins;

    const KitPin*              pin(const std::string& name) const;
    std::vector<const KitPin*> inputs() const;
    std::vector<const KitPin*> outputs() const;
};

// Reads the header items and the structure of the named cells; no table
// value is kept. Throws on a missing cell or a header item that is absent.
struct KitLibrary {
    KitHeader                      header;
    std::map<std::string, KitCell> cells;
};

KitHeader  read_kit_header(const LibertyGroup& library);
KitCell    read_kit_cell(const LibertyGroup& library, const std::string& cell_name);
KitLibrary read_kit_library(const std::string& liberty_path,
                            const std::vector<std::string>& cell_names);

// The kit as installed: PDK root, kit name and its lib and spice folders.
// Only sky130_fd_sc_hd is known; any other name throws.
struct Kit {
    std::string pdk_root;        // $PDK_ROOT
    std::string name;            // sky130_fd_sc_hd
    std::string lib_dir;         // .../libs.ref/NAME/lib
    std::string spice_netlist;   // .../libs.ref/NAME/spice/NAME.spice
    std::string model_library;   // .../libs.tech/combined/sky130.lib.spice
};

Kit open_kit(const std::string& name, const std::string& pdk_root);

}  // namespace bm::kit
