// ============================================================================
// bench.h   coupled bus deck, bit drives and runs
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "bus/chain.h"
#include "bus/patterns.h"
#include "spice/pool.h"
#include "spice/waveform.h"

namespace bm::bus {

// ----------------------------------------------------------------------------
// Bench constants
// ----------------------------------------------------------------------------

constexpr double input_slew      = 100e-12;   // s, 20% to 80% at every driver input
constexpr double ramp_start      = 20e-12;    // s
constexpr double fast_source_ohm = 50;
constexpr double source_ramp     = 10e-12;    // s, 0% to 100% of every Thevenin ramp
constexpr double open_ohm        = 1e9;       // join or source resistance of a path that is off
constexpr double output_load     = 2e-15;     // F, on each load cell's output
constexpr double load_guess      = 2e-15;     // F, load cell input in Elmore estimates
constexpr double stop_factor     = 20;
constexpr double settle_limit    = 0.01;      // of VDD, far end against its rail at the stop

// 0% to 100% time of a driver input ramp, and its 50% point
double input_ramp();
double input_mid();

// What one length's circuit is built from
struct BenchSetup {
    std::string name;
    std::string layer;
    double      length_um = 0;
    int         bits      = 5;
    std::string driver;          // non-inverting cell, pins A and X
    std::string load;            // cell whose pin A takes the far end, its output Y
    std::string model_library;   // the kit's library
    std::string models_header;   // given by --models, used whole in place of the kit's lines
    std::string process;
    std::string cell_netlist;
    double      temp = 0;
    double      vdd  = 0;
    double      driver_ohm = 0;  // driver resistance for Elmore stop times
    double      steps_per_stop = 2000;
};

std::string bit_net(int bit);
std::string far_node(int bit, int segments);

// One bit's drive in a run. A held or switching driver cell joins the wire
// through 1 mohm with the source open; a Thevenin source joins through its
// resistance with the cell open.
struct BitDrive {
    Source source     = Source::held;
    int    direction  = 0;     // +1 rises, -1 falls, 0 held at start_level
    double start_level = 0;    // V
    double source_ohm = 0;     // Thevenin resistance
    double source_mid = 0;     // s, 50% point of the Thevenin ramp
};

// Instance line of a driver (A to X) or load cell (A to Y, other inputs high)
std::string cell_instance(const std::string& instance, const std::string& cell, const std::string& netlist,
                          const std::string& input, const std::string& output, bool driver);

// Model lines of the bench's decks
std::string bench_models(const BenchSetup& setup);

// The coupled deck of a length: every bit with its driver cell, Thevenin
// source, joins, wire and load cell
std::string render_coupled_deck(const BenchSetup& setup, const ChainNetwork& network);

// Alters that apply a set of drives; every bit is set on every run, so no
// run inherits a value from the one before it
std::vector<spice::Alter> drive_alters(const std::vector<BitDrive>& drives, double vdd);

// Elmore stop time of a run, coupling counted twice: the victim's net with
// the driver cell's resistance when there is a victim, else the slowest
// switching net with its own drive resistance
double run_stop(const BenchSetup& setup, const ChainNetwork& network, const std::vector<BitDrive>& drives,
                int victim);

// What a coupled run measures
struct RunPlan {
    std::vector<BitDrive>    drives;
    int                      victim = -1;   // bit whose delays or glitch are read, -1 none
    std::vector<std::string> traced;        // nodes whose waveforms are kept
    double                   step_scale = 1;   // maximum step, times stop / steps_per_stop
};

// Stop conditions of a node within half the settle limit of a rail
std::vector<std::string> at_rail(const std::string& node, bool high, double vdd);

// Breakpoints of a run's measured stop: every ramp over, both ends of every
// switching wire within half the settle limit of its final rail, a held
// victim's far end back at its rail, and a switching victim's load output at
// either rail; the Elmore stop stays the limit
std::vector<std::vector<std::string>> run_stops(const BenchSetup& setup, const ChainNetwork& network,
                                                const RunPlan& plan);

// The far end is the receiver pin, the load cell's input. The stage delay
// ends there and the path delay at the load cell's output, both from the
// driver input's 50% point.
struct RunOutcome {
    double t_x         = 0;   // s, victim driver output crossing VDD/2
    double t_far       = 0;   // s, victim far end crossing VDD/2, last crossing
    double t_far_first = 0;   // s, its first crossing
    double t_out       = 0;   // s, victim load output crossing VDD/2, last crossing
    double stage_delay = 0;   // s
    double path_delay  = 0;   // s
    double peak        = 0;   // V, held victim's largest far-end excursion from its rail, signed
    double stop        = 0;   // s
    double tmax        = 0;   // s, maximum step
    std::map<int, double> slews;        // s, far-end 20% to 80% of every switching bit
    std::map<int, double> near_slews;   // s, the same at the wire's near end, node 0
    spice::Waveforms      waves;
};

// Runs a plan on the worker's open session. Throws when a measure is
// missing, a switching far end or a held victim does not settle at its rail,
// or a traced waveform is garbled.
RunOutcome run_plan(const BenchSetup& setup, const ChainNetwork& network, const RunPlan& plan,
                    spice::JobContext& job);

// One run of the skew check: a Thevenin source on its own net, every other
// bit held at the source's starting rail
struct SkewRun {
    SkewRun(Source of, int on, bool source_edge, int for_victim, bool victim_edge, double resistance)
        : kind(of), bit(on), source_rise(source_edge), victim(for_victim), victim_rise(victim_edge), ohm(resistance)
    {
    }

    Source      kind        = Source::fast;
    int         bit         = 0;
    bool        source_rise = true;
    int         victim      = -1;     // slow source: the victim whose slew sets it
    bool        victim_rise = true;
    double      ohm         = 0;
    double      slew        = 0;      // s, near end, which the rule judges
    double      far_slew    = 0;      // s, far end, printed only
    bool        ok          = false;
    std::string error;
};

// Ratio of a source on bit, making the given edge, against the victim's quiet
// slew, both at the wire's near end, from the skew check runs; a missing or
// failed check throws
double case_skew_ratio(const std::vector<SkewRun>& skew, Source kind, int bit, bool source_rise, int victim,
                       bool victim_rise, double victim_slew);

// The skew rule on a case's Thevenin neighbours: a source that misses its
// limit throws, so the case fails
void check_case_skew(int victim, bool victim_rise, const std::vector<BitDrive>& drives,
                     const std::vector<SkewRun>& skew, double victim_slew);

}  // namespace bm::bus
