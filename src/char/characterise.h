// ============================================================================
// characterise.h   cell characterisation at one corner
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/arcs.h"
#include "char/refine.h"
#include "char/table.h"
#include "char/testbench.h"
#include "kit/corner.h"
#include "kit/kit_library.h"
#include "spice/measure.h"
#include "spice/pool.h"

namespace bm::characterise {

struct ArcResult {
    ArcEdge      arc;
    Table        delay;        // library units
    Table        slew;
    int          points = 0;   // grid points, each run in every state
    int          runs   = 0;   // ngspice runs, reruns and step checks included
    RefineResult refinement;
    StepSummary  steps;
    std::string  error;        // the failed point, where the job failed
    std::string  left_out;     // why the arc is not written, where it is not
};

// The largest over the pin's sensitising states, each edge on its own
struct PinCapacitance {
    std::string pin;
    double      rise = 0;   // library units
    double      fall = 0;
    std::string rise_state;   // side levels that gave each value
    std::string fall_state;
    int         states = 0;
};

struct CellResult {
    std::string                 cell;
    bool                        ok = false;
    std::string                 error;
    std::vector<ArcResult>      arcs;
    std::vector<PinCapacitance> capacitances;          // inputs
    std::vector<PinCapacitance> output_capacitances;   // three-state outputs with the driver off
    StepSummary                 capacitance_steps;
    std::string                 disable_comparison;    // report text, three-state cells
    int                         points_simulated = 0;
    int                         points_cached = 0;
    int                         model_loads = 0;
    double                      seconds = 0;
    spice::Profile              profile;
};

// Charge drawn from the ideal source over an edge, as a capacitance; the sign
// must match the edge (a rising ramp draws charge out of the source)
double charge_capacitance(double charge, double swing, Edge input_edge);

// Charge method on every input of a cell in every sensitising state, as
// `char` runs it
std::vector<PinCapacitance> measure_capacitances(const CharContext& context, const kit::KitCell& cell,
                                                 const spice::PoolSettings& settings);

struct CharSettings {
    std::string        cells_file;
    std::string        corner;
    std::string        out_dir;
    spice::PoolSettings pool;
};

// One cell name a line, # comments; a file that is not text, a name given
// twice or a name that is not a plain identifier throws
std::vector<std::string> read_cell_list(const std::string& path);

// The `char` command; returns the process exit status
int run_char(const CharSettings& settings);

}  // namespace bm::characterise
