// ============================================================================
// table.h   two-axis NLDM table and its interpolation
// ============================================================================
#pragma once

#include <cstddef>
#include <vector>

namespace bm::characterise {

struct Table {
    std::vector<double>              index_1;   // input_net_transition
    std::vector<double>              index_2;   // total_output_net_capacitance
    std::vector<std::vector<double>> values;    // [index_1][index_2]

    // Bilinear, linear in the index values as OpenSTA interpolates; a point
    // outside the axes throws
    double at(double x, double y) const;
};

// Lower index of the interval holding x; the last interval for x at the end
std::size_t interval(const std::vector<double>& axis, double x);

}  // namespace bm::characterise
