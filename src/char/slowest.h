// ============================================================================
// slowest.h   slowest side state at each grid point
// ============================================================================
#pragma once

#include <vector>

#include "char/refine.h"

namespace bm::characterise {

// Index of the largest value; the first of equal values. Throws on an empty
// list or a value that is not finite.
int largest_index(const std::vector<double>& values);

// Index of the value with the largest delay; the first of equal delays
int slowest_state(const std::vector<GridValue>& values);

// Runs every state at a point and returns the slowest state's delay with
// that same state's slew, its index in GridValue::state
GridSimulator slowest_of(std::vector<GridSimulator> states);

}  // namespace bm::characterise
