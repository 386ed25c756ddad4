// ============================================================================
// inverter_cell.h   hand-built inverter cell for tests
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "kit/kit_library.h"

// Input A, output Y = !A, one negative_unate combinational group
inline bm::kit::KitCell inverter_cell(const std::string& name, const std::vector<double>& slews = {},
                                      const std::vector<double>& loads = {})
{
    bm::kit::KitPin input;
    input.name = "A";
    input.direction = "input";

    bm::kit::KitTiming timing;
    timing.related_pin = "A";
    timing.timing_sense = "negative_unate";
    timing.timing_type = "combinational";
    timing.slew_index = slews;
    timing.load_index = loads;

    bm::kit::KitPin output;
    output.name = "Y";
    output.direction = "output";
    output.function = "(!A)";
    output.timings.push_back(timing);

    bm::kit::KitCell cell;
    cell.name = name;
    cell.pins = {input, output};
    return cell;
}
