// ============================================================================
// refine.h   adaptive grid refinement of one arc's tables
// ============================================================================
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "char/table.h"

namespace bm::characterise {

struct GridValue {
    double delay = 0;   // library time units
    double slew  = 0;
    int    state = 0;   // side state that set the point
};

// Simulates one point (slew, load) in library units
using GridSimulator = std::function<GridValue(double slew, double load)>;

struct RefineLimits {
    double insert_pct = 2.5;      // a midpoint missed by more than this is inserted
    double insert_abs = 1e-3;     // or by more than this, whichever is larger (1 ps in ns)
    double bound_pct  = 5.0;      // the arc bound for what is left at the end
    double bound_abs  = 2e-3;     // 2 ps in ns
    int    levels     = 2;
    int    max_points = 25;       // per axis, more than two levels can insert
};

// A simulated point that the final tables do not hold, against their interpolation
struct Miss {
    double      slew = 0;
    double      load = 0;
    std::string table;            // delay or slew
    double      simulated = 0;
    double      interpolated = 0;
    int         state = 0;        // that set the simulated value
    double      error_pct() const;
    double      error_abs() const;
};

struct RefineResult {
    Table delay;
    Table slew;
    std::vector<std::vector<int>> states;   // that set each table point, [index_1][index_2]
    int   points_simulated = 0;
    int   inserted_slews   = 0;
    int   crossing_points  = 0;   // midpoints run where neighbouring points came from different states
    int   inserted_loads   = 0;
    // Worst unseen point by its share of the bound (error / allowed)
    Miss  worst;
    double worst_ratio = 0;
    bool  within_bound = true;
    int   unseen_points = 0;
};

// Base grid first, then per level the midpoints of the active intervals in
// each axis and their cell centres, and last the midpoints between
// neighbouring table points set by different states. Points are asked for in
// a fixed order.
RefineResult refine_grid(const std::vector<double>& slews, const std::vector<double>& loads,
                         const GridSimulator& simulate, const RefineLimits& limits);

}  // namespace bm::characterise
