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
#include "kit/corner.h"
#include "kit/kit_library.h"
#include "spice/measure.h"
#include "spice/pool.h"

namespace bm::characterise {

// Library units in SI
struct Units {
    double time = 1e-9;          // seconds per time_unit
    double capacitance = 1e-12;  // farads per capacitive_load_unit
};
Units library_units(const kit::KitHeader& header);

// What a point is judged against
struct PointCheck {
    double vdd = 0;
    Edge   output_edge = Edge::rise;
    double input_cross = 0;   // s, input at its delay threshold
    double input_slew = 0;    // s, the table's slew value
    double derate = 1;
};

struct PointValue {
    double delay = 0;   // s
    double slew  = 0;   // s, derated
};

struct PointFailure : std::runtime_error {
    PointFailure(const std::string& what, bool unsettled_output)
        : std::runtime_error(what), unsettled(unsettled_output)
    {
    }
    bool unsettled;
};

// Settle, single crossing, edge order and causality; throws PointFailure
PointValue evaluate_point(const spice::Measures& measures, const PointCheck& check);

// Stop time from an Elmore estimate: the driver resistance learned at the
// nearest point already run (same slew and the next smaller load where there
// is one), times the load. Before any point it assumes a weak 10 kohm driver,
// so the first stop time errs long. Arguments in seconds and farads.
class StopEstimator {
public:
    double stop(double slew, double ramp, double load) const;
    void   learn(double slew, double load, const PointValue& value);
    double resistance(double slew, double load) const;

private:
    std::map<std::pair<double, double>, double> learned_;
};

// Fraction of the swing by which the output may miss its final rail
constexpr double settle_limit = 0.01;

struct ArcResult {
    ArcEdge     arc;
    Table       delay;   // library units
    Table       slew;
    int         points = 0;
    int         reruns = 0;
    RefineResult refinement;
};

struct PinCapacitance {
    std::string pin;
    double      rise = 0;   // library units
    double      fall = 0;
};

struct CellResult {
    std::string                 cell;
    bool                        ok = false;
    std::string                 error;
    std::vector<ArcResult>      arcs;
    std::vector<PinCapacitance> capacitances;
    int                         points_simulated = 0;
    int                         points_cached = 0;
    int                         model_loads = 0;
    double                      seconds = 0;
};

// Charge drawn from the ideal source over an edge, as a capacitance; the sign
// must match the edge (a rising ramp draws charge out of the source)
double charge_capacitance(double charge, double swing, Edge input_edge);

// What every deck and point of one corner is built from
struct CharContext {
    kit::Kit       kit;
    kit::Corner    corner;
    std::string    corner_name;
    kit::KitHeader header;
    Units          units;
};

// The kit's own ngspice init, with one thread a session
std::string kit_spiceinit(const kit::Kit& kit);

// Charge method on every input of a cell, as `char` runs it
std::vector<PinCapacitance> measure_capacitances(const CharContext& context, const kit::KitCell& cell,
                                                 const spice::PoolSettings& settings);

struct CharSettings {
    std::string        cells_file;
    std::string        corner;
    std::string        out_dir;
    spice::PoolSettings pool;
};

std::vector<std::string> read_cell_list(const std::string& path);

// The `char` command; returns the process exit status
int run_char(const CharSettings& settings);

}  // namespace bm::characterise
