// ============================================================================
// logic_cell.h   hand-built multi-input cells for tests
// ============================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "kit/kit_library.h"

// Inputs, output Y with a function, one combinational group per
// (related pin, timing_sense) pair, in the order given
inline bm::kit::KitCell logic_cell(const std::string& name, const std::vector<std::string>& inputs,
                                   const std::string& function,
                                   const std::vector<std::pair<std::string, std::string>>& groups)
{
    bm::kit::KitCell cell;
    cell.name = name;
    for (const auto& pin_name : inputs) {
        bm::kit::KitPin pin;
        pin.name = pin_name;
        pin.direction = "input";
        cell.pins.push_back(pin);
    }

    bm::kit::KitPin output;
    output.name = "Y";
    output.direction = "output";
    output.function = function;
    for (const auto& [related, sense] : groups) {
        bm::kit::KitTiming timing;
        timing.related_pin = related;
        timing.timing_sense = sense;
        timing.timing_type = "combinational";
        output.timings.push_back(timing);
    }
    cell.pins.push_back(output);
    return cell;
}

// The kit's functions of the three multi-input drivers
inline bm::kit::KitCell a21oi_cell()
{
    return logic_cell("a21oi", {"A1", "A2", "B1"}, "(!A1&!B1) | (!A2&!B1)",
                      {{"A1", "negative_unate"}, {"A2", "negative_unate"}, {"B1", "negative_unate"}});
}

inline bm::kit::KitCell mux2i_cell()
{
    return logic_cell("mux2i", {"A0", "A1", "S"}, "(!A0&!S) | (!A1&S)",
                      {{"A0", "negative_unate"}, {"A1", "negative_unate"}, {"S", "negative_unate"},
                       {"S", "positive_unate"}});
}
