// ============================================================================
// slowest.cpp   slowest side state at each grid point
// ============================================================================
#include "char/slowest.h"

#include <cmath>
#include <stdexcept>

namespace bm::characterise {

int largest_index(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("no value to pick the largest from");
    int largest = 0;
    for (int index = 0; index < static_cast<int>(values.size()); ++index) {
        if (!std::isfinite(values[index]))
            throw std::runtime_error("a value to pick from is not finite");
        if (values[index] > values[largest])
            largest = index;
    }
    return largest;
}

int slowest_state(const std::vector<GridValue>& values)
{
    if (values.empty())
        throw std::runtime_error("no side state to pick the slowest from");
    std::vector<double> delays;
    for (const auto& value : values)
        delays.push_back(value.delay);
    return largest_index(delays);
}

GridSimulator slowest_of(std::vector<GridSimulator> states)
{
    if (states.empty())
        throw std::runtime_error("no side state to simulate");
    return [states = std::move(states)](double slew, double load) {
        std::vector<GridValue> values;
        for (const auto& state : states)
            values.push_back(state(slew, load));
        int slowest = slowest_state(values);
        GridValue value = values[slowest];
        value.state = slowest;
        return value;
    };
}

}  // namespace bm::characterise
