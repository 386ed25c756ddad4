// ============================================================================
// measure.h   meas results parsed from an ngspice log
// ============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace bm::spice {

using Measures = std::map<std::string, double>;

// Reads what each `meas` command echoed at the ngspice prompt printed. Each
// expected name must appear exactly once with a finite value; a failed or
// garbled measure line or an ngspice error throws MeasureError. Fields after
// the value (an integral's from= and to=) are kept as NAME.FIELD.
Measures parse_measures(const std::string& log, const std::vector<std::string>& expected);

// Carries the measures that did parse, so a caller can tell an output that
// had not settled from other failures
struct MeasureError : std::runtime_error {
    explicit MeasureError(const std::string& what, Measures found = {})
        : std::runtime_error(what), partial(std::move(found))
    {
    }
    Measures partial;
};

// Two runs of one figure at different time steps agree when they differ by
// at most 0.5% of the finer run's value or 0.2 ps, whichever is larger
constexpr double step_limit_fraction = 0.005;
constexpr double step_limit_floor    = 0.2e-12;   // s

bool steps_agree(double coarse, double fine);

}  // namespace bm::spice
