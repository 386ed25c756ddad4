// ============================================================================
// sampled.h   sampled time grids and ramps for tests
// ============================================================================
#pragma once

#include <algorithm>
#include <cmath>
#include <vector>

// Samples every step from 0 to end
inline std::vector<double> grid(double end, double step)
{
    long count = std::lround(end / step);
    std::vector<double> time(static_cast<size_t>(count) + 1);
    for (long i = 0; i <= count; ++i)
        time[static_cast<size_t>(i)] = static_cast<double>(i) * step;
    return time;
}

// Linear from `from` to `to` over start to start + duration, flat either side
inline std::vector<double> ramp(const std::vector<double>& time, double start, double duration, double from,
                                double to)
{
    std::vector<double> values;
    for (double t : time) {
        double fraction = std::clamp((t - start) / duration, 0.0, 1.0);
        values.push_back(from + fraction * (to - from));
    }
    return values;
}
