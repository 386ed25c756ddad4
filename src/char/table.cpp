// ============================================================================
// table.cpp   two-axis NLDM table and its interpolation
// ============================================================================
#include "char/table.h"

#include <stdexcept>

#include <fmt/format.h>

namespace bm::characterise {

size_t interval(const std::vector<double>& axis, double x)
{
    if (axis.size() < 2)
        throw std::runtime_error("an axis needs two points to interpolate");
    for (size_t index = 1; index < axis.size(); ++index)
        if (!(axis[index] > axis[index - 1]))
            throw std::runtime_error("axis values must rise strictly");
    if (x < axis.front() || x > axis.back())
        throw std::runtime_error(fmt::format("{} lies outside the axis {} to {}", x, axis.front(), axis.back()));
    for (size_t index = 0; index + 2 < axis.size(); ++index)
        if (x < axis[index + 1])
            return index;
    return axis.size() - 2;
}

double Table::at(double x, double y) const
{
    if (values.size() != index_1.size())
        throw std::runtime_error("table rows do not match index_1");
    for (const auto& row : values)
        if (row.size() != index_2.size())
            throw std::runtime_error("table columns do not match index_2");

    size_t i = interval(index_1, x);
    size_t j = interval(index_2, y);
    double u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double v = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
         + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1];
}

}  // namespace bm::characterise
