// ============================================================================
// waveform.cpp   node waveforms written by ngspice wrdata
// ============================================================================
#include "spice/waveform.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/deck.h"

namespace bm::spice {

namespace {

// Lower case and without v( ), so a column title and a node name compare
std::string bare_name(const std::string& name)
{
    std::string bare = lower_case(name);
    if (bare.size() > 3 && bare.compare(0, 2, "v(") == 0 && bare.back() == ')')
        bare = bare.substr(2, bare.size() - 3);
    return bare;
}

std::vector<std::string> fields_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> fields;
    for (std::string field; in >> field;)
        fields.push_back(field);
    return fields;
}

bool finite_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(value);
}

[[noreturn]] void fail(const std::string& path, int line, const std::string& what)
{
    throw std::runtime_error(fmt::format("{}:{}: {}", path, line, what));
}

void check_sizes(const std::vector<double>& time, const std::vector<double>& values, const char* caller)
{
    if (time.empty() || time.size() != values.size())
        throw std::runtime_error(
            fmt::format("{}: {} time points against {} values", caller, time.size(), values.size()));
}

}  // namespace

const std::vector<double>& Waveforms::at(const std::string& node) const
{
    auto found = nodes.find(node);
    if (found == nodes.end())
        throw std::runtime_error(fmt::format("the waveforms hold no node {}", node));
    return found->second;
}

// ============================================================================
// wrdata reader
// ============================================================================

Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& nodes, double tstop)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(fmt::format("{}: cannot open the wrdata file", path));

    // Header
    std::string text;
    int line = 0;
    std::vector<std::string> titles;
    while (titles.empty() && std::getline(in, text)) {
        ++line;
        titles = fields_of(text);
    }
    if (titles.empty())
        fail(path, std::max(line, 1), "the file has no header line");
    if (lower_case(titles[0]) != "time")
        fail(path, line, fmt::format("the header starts with '{}', not time", titles[0]));

    // Requested columns
    std::vector<size_t> columns;
    for (const auto& node : nodes) {
        auto found = std::find_if(titles.begin() + 1, titles.end(),
                                  [&](const std::string& title) { return bare_name(title) == bare_name(node); });
        if (found == titles.end())
            fail(path, line, fmt::format("the header has no column for node {}", node));
        columns.push_back(static_cast<size_t>(found - titles.begin()));
    }

    // Rows
    Waveforms waves;
    std::vector<std::vector<double>> values(nodes.size());
    std::vector<double> row(titles.size());
    int last_row = line;
    while (std::getline(in, text)) {
        ++line;
        auto fields = fields_of(text);
        if (fields.empty())
            continue;
        if (fields.size() != titles.size())
            fail(path, line, fmt::format("the row has {} fields where the header has {}", fields.size(), titles.size()));
        for (size_t i = 0; i < fields.size(); ++i)
            if (!finite_number(fields[i], row[i]))
                fail(path, line, fmt::format("'{}' is not a finite number", fields[i]));
        if (!waves.time.empty() && row[0] <= waves.time.back())
            fail(path, line, fmt::format("time {:g} s does not rise past {:g} s", row[0], waves.time.back()));

        waves.time.push_back(row[0]);
        for (size_t i = 0; i < columns.size(); ++i)
            values[i].push_back(row[columns[i]]);
        last_row = line;
    }
    if (in.bad())
        fail(path, line, "the read failed");

    // Completeness
    if (waves.time.size() < 2)
        fail(path, last_row, fmt::format("the file holds {} rows, fewer than two", waves.time.size()));
    if (waves.time.back() < tstop - 1e-6 * std::abs(tstop))
        fail(path, last_row,
             fmt::format("the last time {:g} s falls short of tstop {:g} s, so the file is truncated",
                         waves.time.back(), tstop));

    for (size_t i = 0; i < nodes.size(); ++i)
        waves.nodes[nodes[i]] = std::move(values[i]);
    return waves;
}

// ============================================================================
// Sampling
// ============================================================================

double value_at(const std::vector<double>& time, const std::vector<double>& values, double t)
{
    check_sizes(time, values, "value_at");
    if (!(t >= time.front() && t <= time.back()))
        throw std::runtime_error(
            fmt::format("value_at: {:g} s lies outside the samples, {:g} to {:g} s", t, time.front(), time.back()));

    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return values.back();
    size_t i = static_cast<size_t>(upper - time.begin());
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

double first_crossing(const std::vector<double>& time, const std::vector<double>& values, double level,
                      double after)
{
    check_sizes(time, values, "first_crossing");
    auto never = [&]() {
        return std::runtime_error(fmt::format("first_crossing: the samples never reach {:g} V at or after {:g} s",
                                              level, after));
    };
    if (!std::isfinite(level) || !(after <= time.back()))
        throw never();

    double t_a = std::max(after, time.front());
    double v_a = value_at(time, values, t_a);
    if (v_a == level)
        return t_a;

    // Walk on until the level lies between two points or on the later one
    for (size_t i = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), t_a) - time.begin());
         i < time.size(); ++i) {
        double t_b = time[i];
        double v_b = values[i];
        if ((v_a < level) != (v_b < level) || v_b == level)
            return t_a + (level - v_a) / (v_b - v_a) * (t_b - t_a);
        t_a = t_b;
        v_a = v_b;
    }
    throw never();
}

double last_crossing(const std::vector<double>& time, const std::vector<double>& values, double level)
{
    check_sizes(time, values, "last_crossing");
    for (size_t i = 0; i < values.size(); ++i)
        if (!std::isfinite(values[i]) || !std::isfinite(time[i]))
            throw std::runtime_error(fmt::format("last_crossing: sample {} is not finite", i));
    if (std::isfinite(level))
        for (size_t i = time.size() - 1; i > 0; --i) {
            double v_a = values[i - 1];
            double v_b = values[i];
            if (v_b == level)
                return time[i];
            if ((v_a < level) != (v_b < level))
                return time[i - 1] + (level - v_a) / (v_b - v_a) * (time[i] - time[i - 1]);
        }
    if (!time.empty() && values.front() == level)
        return time.front();
    throw std::runtime_error(fmt::format("last_crossing: the samples never reach {:g} V", level));
}

}  // namespace bm::spice
