// ============================================================================
// patterns.cpp   coupled bus patterns, pickers and skew rule
// ============================================================================
#include "bus/patterns.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

namespace bm::bus {

namespace {

// ----------------------------------------------------------------------------
// Pattern table
// ----------------------------------------------------------------------------

struct PatternRow {
    Pattern     pattern;
    const char* name;
    Source      left;
    Source      right;
    int         sense;
};

constexpr PatternRow pattern_table[] = {
    {Pattern::quiet,                  "quiet",                  Source::held,   Source::held,    0},
    {Pattern::in_phase,               "in_phase",               Source::driver, Source::driver,  1},
    {Pattern::out_of_phase,           "out_of_phase",           Source::driver, Source::driver, -1},
    {Pattern::in_phase_fast,          "in_phase_fast",          Source::fast,   Source::fast,    1},
    {Pattern::out_of_phase_fast,      "out_of_phase_fast",      Source::fast,   Source::fast,   -1},
    {Pattern::in_phase_slow,          "in_phase_slow",          Source::slow,   Source::slow,    1},
    {Pattern::out_of_phase_slow,      "out_of_phase_slow",      Source::slow,   Source::slow,   -1},
    {Pattern::in_phase_fast_slow,     "in_phase_fast_slow",     Source::fast,   Source::slow,    1},
    {Pattern::out_of_phase_fast_slow, "out_of_phase_fast_slow", Source::fast,   Source::slow,   -1},
    {Pattern::in_phase_slow_fast,     "in_phase_slow_fast",     Source::slow,   Source::fast,    1},
    {Pattern::out_of_phase_slow_fast, "out_of_phase_slow_fast", Source::slow,   Source::fast,   -1},
    {Pattern::glitch,                 "glitch",                 Source::driver, Source::driver,  1},
    {Pattern::glitch_fast,            "glitch_fast",            Source::fast,   Source::fast,    1},
};

const PatternRow& row(Pattern pattern)
{
    for (const PatternRow& entry : pattern_table)
        if (entry.pattern == pattern)
            return entry;
    throw std::runtime_error(fmt::format("unknown bus pattern {}", static_cast<int>(pattern)));
}

// Delay list checks
void check_delays(const std::vector<PatternDelay>& delays)
{
    if (delays.empty())
        throw std::runtime_error("no pattern delays to pick from");
    for (const PatternDelay& entry : delays) {
        if (is_glitch(entry.pattern))
            throw std::runtime_error(fmt::format("{} is a glitch pattern and has no delay", pattern_name(entry.pattern)));
        if (!std::isfinite(entry.delay))
            throw std::runtime_error(fmt::format("delay of {} is {}", pattern_name(entry.pattern), entry.delay));
    }
}

bool finite_positive(double value)
{
    return std::isfinite(value) && value > 0;
}

}  // namespace

// ----------------------------------------------------------------------------
// Lists and names
// ----------------------------------------------------------------------------

const std::vector<Pattern>& delay_patterns()
{
    static const std::vector<Pattern> patterns = {
        Pattern::quiet,
        Pattern::in_phase,
        Pattern::out_of_phase,
        Pattern::in_phase_fast,
        Pattern::out_of_phase_fast,
        Pattern::in_phase_slow,
        Pattern::out_of_phase_slow,
        Pattern::in_phase_fast_slow,
        Pattern::out_of_phase_fast_slow,
        Pattern::in_phase_slow_fast,
        Pattern::out_of_phase_slow_fast,
    };
    return patterns;
}

const std::vector<Pattern>& glitch_patterns()
{
    static const std::vector<Pattern> patterns = {Pattern::glitch, Pattern::glitch_fast};
    return patterns;
}

const char* pattern_name(Pattern pattern)
{
    return row(pattern).name;
}

const char* source_name(Source source)
{
    switch (source) {
    case Source::held:
        return "held";
    case Source::driver:
        return "driver";
    case Source::fast:
        return "fast";
    case Source::slow:
        return "slow";
    }
    throw std::runtime_error(fmt::format("unknown neighbour source {}", static_cast<int>(source)));
}

Pattern pattern_from_name(const std::string& name)
{
    for (const PatternRow& entry : pattern_table)
        if (name == entry.name)
            return entry.pattern;
    throw std::runtime_error(fmt::format("unknown bus pattern '{}'", name));
}

bool is_glitch(Pattern pattern)
{
    return pattern == Pattern::glitch || pattern == Pattern::glitch_fast;
}

// ----------------------------------------------------------------------------
// Neighbours
// ----------------------------------------------------------------------------

Source left_source(Pattern pattern)
{
    return row(pattern).left;
}

Source right_source(Pattern pattern)
{
    return row(pattern).right;
}

int neighbour_sense(Pattern pattern)
{
    return row(pattern).sense;
}

int boolean_switch_factor(Pattern pattern)
{
    if (is_glitch(pattern))
        throw std::runtime_error(fmt::format("{} has no switch factor because its victim does not switch", pattern_name(pattern)));
    return row(pattern).sense;
}

// ----------------------------------------------------------------------------
// Pickers
// ----------------------------------------------------------------------------

size_t fastest_pattern(const std::vector<PatternDelay>& delays)
{
    check_delays(delays);
    size_t best = 0;
    for (size_t i = 1; i < delays.size(); ++i)
        if (delays[i].delay < delays[best].delay)
            best = i;
    return best;
}

size_t slowest_pattern(const std::vector<PatternDelay>& delays)
{
    check_delays(delays);
    size_t best = 0;
    for (size_t i = 1; i < delays.size(); ++i)
        if (delays[i].delay > delays[best].delay)
            best = i;
    return best;
}

// ----------------------------------------------------------------------------
// Skew rule and slow source
// ----------------------------------------------------------------------------

bool skew_met(Source source, double ratio)
{
    if (!finite_positive(ratio))
        throw std::runtime_error(fmt::format("skew ratio {} must be finite and positive", ratio));
    switch (source) {
    case Source::fast:
        return ratio <= fast_skew_limit;
    case Source::slow:
        return ratio >= slow_skew_limit;
    case Source::held:
    case Source::driver:
        break;
    }
    throw std::runtime_error(fmt::format("no skew rule for a {} neighbour", source_name(source)));
}

bool skewed_along_wire(double ratio)
{
    if (!finite_positive(ratio))
        throw std::runtime_error(fmt::format("slew ratio along the wire {} must be finite and positive", ratio));
    return !(ratio > fast_skew_limit && ratio < slow_skew_limit);
}

double slow_source_resistance(double target_slew, double wire_ohm, double wire_f, double load_f)
{
    if (!finite_positive(target_slew) || !finite_positive(wire_ohm) || !finite_positive(wire_f) || !finite_positive(load_f))
        throw std::runtime_error(fmt::format("slow source inputs must be finite and positive: slew {} s, wire {} ohm, {} F, load {} F",
                                             target_slew, wire_ohm, wire_f, load_f));

    double wire_slew  = std::log(4.0) * wire_ohm * (wire_f / 2 + load_f);
    double resistance = (target_slew - wire_slew) / (std::log(4.0) * (wire_f + load_f));
    if (!(resistance > 0) || !std::isfinite(resistance))
        throw std::runtime_error(fmt::format("the wire alone gives {:.4g} s, so no source resistance reaches a {:.4g} s slew",
                                             wire_slew, target_slew));
    return resistance;
}

std::vector<size_t> near_extreme(const std::vector<PatternDelay>& delays, size_t extreme)
{
    if (extreme >= delays.size())
        throw std::runtime_error("the extreme entry is not in the list");
    for (const auto& entry : delays)
        if (!std::isfinite(entry.delay))
            throw std::runtime_error(fmt::format("{} has no finite delay", pattern_name(entry.pattern)));
    double reference = delays[extreme].delay;
    double band = std::max(near_fraction * std::fabs(reference), near_floor);
    std::vector<size_t> near;
    for (size_t index = 0; index < delays.size(); ++index)
        if (std::fabs(delays[index].delay - reference) <= band)
            near.push_back(index);
    return near;
}

}  // namespace bm::bus
