// ============================================================================
// refine.cpp   adaptive grid refinement of one arc's tables
// ============================================================================
#include "char/refine.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

namespace bm::characterise {

double Miss::error_abs() const
{
    return std::fabs(interpolated - simulated);
}

double Miss::error_pct() const
{
    return simulated == 0 ? INFINITY : 100 * error_abs() / std::fabs(simulated);
}

namespace {

using Point = std::pair<double, double>;

class Grid {
public:
    Grid(const GridSimulator& simulate) : simulate_(simulate) {}

    const GridValue& at(double slew, double load)
    {
        Point key{slew, load};
        auto found = values_.find(key);
        if (found != values_.end())
            return found->second;
        ++simulated_;
        return values_.emplace(key, simulate_(slew, load)).first->second;
    }

    Table table(const std::vector<double>& slews, const std::vector<double>& loads, bool delay)
    {
        Table table;
        table.index_1 = slews;
        table.index_2 = loads;
        for (double slew : slews) {
            std::vector<double> row;
            for (double load : loads) {
                const GridValue& value = at(slew, load);
                row.push_back(delay ? value.delay : value.slew);
            }
            table.values.push_back(row);
        }
        return table;
    }

    const std::map<Point, GridValue>& values() const { return values_; }
    int simulated() const { return simulated_; }

private:
    const GridSimulator&       simulate_;
    std::map<Point, GridValue> values_;
    int                        simulated_ = 0;
};

// Miss of both tables at one point, as a share of an allowance
double ratio(const Miss& miss, double pct, double abs)
{
    double allowed = std::max(pct / 100 * std::fabs(miss.simulated), abs);
    return miss.error_abs() / allowed;
}

std::vector<Miss> misses_at(const Table& delay, const Table& slew, double x, double y, const GridValue& value)
{
    return {Miss{x, y, "delay", value.delay, delay.at(x, y), value.state},
            Miss{x, y, "slew", value.slew, slew.at(x, y), value.state}};
}

std::vector<double> midpoints(const std::vector<double>& axis, const std::set<size_t>& intervals)
{
    std::vector<double> result;
    for (size_t index : intervals)
        result.push_back((axis[index] + axis[index + 1]) / 2);
    return result;
}

std::set<size_t> all_intervals(const std::vector<double>& axis)
{
    std::set<size_t> result;
    for (size_t index = 0; index + 1 < axis.size(); ++index)
        result.insert(index);
    return result;
}

// Intervals beside each inserted value, after insertion
std::set<size_t> beside(const std::vector<double>& axis, const std::set<double>& inserted)
{
    std::set<size_t> result;
    for (double value : inserted) {
        size_t index = std::find(axis.begin(), axis.end(), value) - axis.begin();
        if (index > 0)
            result.insert(index - 1);
        if (index + 1 < axis.size())
            result.insert(index);
    }
    return result;
}

}  // namespace

RefineResult refine_grid(const std::vector<double>& base_slews, const std::vector<double>& base_loads,
                         const GridSimulator& simulate, const RefineLimits& limits)
{
    if (base_slews.size() < 2 || base_loads.size() < 2)
        throw std::runtime_error("a grid needs two points in each axis");
    std::vector<double> slews = base_slews;
    std::vector<double> loads = base_loads;
    Grid grid(simulate);

    // Base grid
    Table delay = grid.table(slews, loads, true);
    Table slew = grid.table(slews, loads, false);
    std::set<size_t> active_slews = all_intervals(slews);
    std::set<size_t> active_loads = all_intervals(loads);
    RefineResult result;

    for (int level = 0; level < limits.levels; ++level) {
        std::vector<double> mid_slews = midpoints(slews, active_slews);
        std::vector<double> mid_loads = midpoints(loads, active_loads);
        if (mid_slews.empty() && mid_loads.empty())
            break;

        // Candidates: (ratio, slew to insert or NaN, load to insert or NaN)
        struct Candidate {
            double ratio;
            double slew;
            double load;
        };
        std::vector<Candidate> candidates;
        auto miss_ratio = [&](double x, double y) {
            const GridValue& value = grid.at(x, y);
            double worst = 0;
            for (const auto& miss : misses_at(delay, slew, x, y, value))
                worst = std::max(worst, ratio(miss, limits.insert_pct, limits.insert_abs));
            return worst;
        };

        // Edge midpoints insert in their own axis
        std::set<Point> flagged;
        for (double x : mid_slews)
            for (double y : loads)
                if (double worst = miss_ratio(x, y); worst > 1) {
                    candidates.push_back({worst, x, NAN});
                    flagged.insert({x, y});
                }
        for (double x : slews)
            for (double y : mid_loads)
                if (double worst = miss_ratio(x, y); worst > 1) {
                    candidates.push_back({worst, NAN, y});
                    flagged.insert({x, y});
                }

        // A cell centre that misses where none of its edge midpoints does is a
        // twist of the surface, so both of its midpoints are inserted
        for (double x : mid_slews)
            for (double y : mid_loads) {
                double worst = miss_ratio(x, y);
                if (worst <= 1)
                    continue;
                size_t i = interval(slews, x);
                size_t j = interval(loads, y);
                bool explained = flagged.count({x, loads[j]}) || flagged.count({x, loads[j + 1]})
                              || flagged.count({slews[i], y}) || flagged.count({slews[i + 1], y});
                if (!explained)
                    candidates.push_back({worst, x, y});
            }

        // Largest misses first, so the cap keeps the worst intervals
        std::stable_sort(candidates.begin(), candidates.end(),
                         [](const Candidate& a, const Candidate& b) { return a.ratio > b.ratio; });
        std::set<double> new_slews, new_loads;
        for (const auto& candidate : candidates) {
            if (!std::isnan(candidate.slew) && !new_slews.count(candidate.slew)
                && slews.size() + new_slews.size() < static_cast<size_t>(limits.max_points))
                new_slews.insert(candidate.slew);
            if (!std::isnan(candidate.load) && !new_loads.count(candidate.load)
                && loads.size() + new_loads.size() < static_cast<size_t>(limits.max_points))
                new_loads.insert(candidate.load);
        }
        if (new_slews.empty() && new_loads.empty())
            break;

        slews.insert(slews.end(), new_slews.begin(), new_slews.end());
        loads.insert(loads.end(), new_loads.begin(), new_loads.end());
        std::sort(slews.begin(), slews.end());
        std::sort(loads.begin(), loads.end());
        result.inserted_slews += static_cast<int>(new_slews.size());
        result.inserted_loads += static_cast<int>(new_loads.size());

        delay = grid.table(slews, loads, true);
        slew = grid.table(slews, loads, false);
        active_slews = beside(slews, new_slews);
        active_loads = beside(loads, new_loads);
    }

    // Where neighbouring table points were set by different side states the
    // tables may step between them, and no later level looks there, so the
    // midpoint of each such interval is simulated as an unseen point
    auto probe = [&](double x, double y) {
        if (!grid.values().count({x, y}))
            ++result.crossing_points;
        grid.at(x, y);
    };
    for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < loads.size(); ++j) {
            int state = grid.at(slews[i], loads[j]).state;
            if (i + 1 < slews.size() && grid.at(slews[i + 1], loads[j]).state != state)
                probe((slews[i] + slews[i + 1]) / 2, loads[j]);
            if (j + 1 < loads.size() && grid.at(slews[i], loads[j + 1]).state != state)
                probe(slews[i], (loads[j] + loads[j + 1]) / 2);
        }

    // Every simulated point the tables do not hold is an unseen point
    std::set<double> slew_set(slews.begin(), slews.end());
    std::set<double> load_set(loads.begin(), loads.end());
    for (const auto& [point, value] : grid.values()) {
        if (slew_set.count(point.first) && load_set.count(point.second))
            continue;
        ++result.unseen_points;
        for (const auto& miss : misses_at(delay, slew, point.first, point.second, value)) {
            double share = ratio(miss, limits.bound_pct, limits.bound_abs);
            if (share > result.worst_ratio) {
                result.worst_ratio = share;
                result.worst = miss;
            }
        }
    }
    result.within_bound = result.worst_ratio <= 1;
    result.delay = delay;
    result.slew = slew;
    for (double x : slews) {
        std::vector<int> row;
        for (double y : loads)
            row.push_back(grid.at(x, y).state);
        result.states.push_back(row);
    }
    result.points_simulated = grid.simulated();
    return result;
}

}  // namespace bm::characterise
