// ============================================================================
// run.cpp   cases, records and figures of one bus run
// ============================================================================
#include "bus/run.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/measure.h"

namespace bm::bus {

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

std::string edge_name(const BusCase& run)
{
    if (is_glitch(run.pattern))
        return run.rise ? "low" : "high";
    return run.rise ? "rise" : "fall";
}

std::string case_name(const BusCase& run)
{
    return fmt::format("b{} {} {}", run.victim, edge_name(run), pattern_name(run.pattern));
}

void CaseRecord::fail(const std::string& step, const std::string& reason)
{
    if (!ok)
        return;
    ok = false;
    error = step + ": " + reason;
    outcome.waves = {};
}

bool CaseRecord::not_skewed_along_wire() const
{
    for (const auto& entry : along)
        if ((entry.source == Source::fast || entry.source == Source::slow) && !skewed_along_wire(entry.ratio))
            return true;
    return false;
}

void guarded(CaseRecord& record, const std::string& step, const std::function<void()>& body)
{
    if (!record.ok)
        return;
    try {
        body();
    } catch (const std::exception& error) {
        record.fail(step, error.what());
    }
}

void Cost::add(const std::vector<spice::JobOutcome>& outcomes)
{
    for (const auto& outcome : outcomes) {
        runs += outcome.points_simulated;
        loads += outcome.model_loads;
        seconds += outcome.seconds;
        profile.add(outcome.profile);
    }
}

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------

double median(std::vector<double> values)
{
    if (values.empty())
        throw std::runtime_error("a median over no value");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

double largest(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("a maximum over no value");
    return *std::max_element(values.begin(), values.end());
}

double worst_signed(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("a worst value over no value");
    double worst = values.front();
    for (double value : values)
        if (std::fabs(value) > std::fabs(worst))
            worst = value;
    return worst;
}

SwitchRange switch_range(const std::vector<SwitchSummary>& summaries)
{
    if (summaries.empty())
        throw std::runtime_error("a switch-factor range over no value");
    SwitchRange range{summaries.front().low, summaries.front().high, summaries.front().mean,
                      summaries.front().mean};
    for (const auto& summary : summaries) {
        range.low = std::min(range.low, summary.low);
        range.high = std::max(range.high, summary.high);
        range.mean_low = std::min(range.mean_low, summary.mean);
        range.mean_high = std::max(range.mean_high, summary.mean);
    }
    return range;
}

std::string time_step_disagreement(const RunOutcome& full, const RunOutcome& half)
{
    std::string text;
    auto compare = [&](const char* name, double coarse, double fine) {
        if (!spice::steps_agree(coarse, fine))
            text += fmt::format("{}{} delay {:.4f} ps against {:.4f} ps at half the step", text.empty() ? "" : ", ",
                                name, coarse / 1e-12, fine / 1e-12);
    };
    compare("stage", full.stage_delay, half.stage_delay);
    compare("path", full.path_delay, half.path_delay);
    return text;
}

const CaseRecord* full_step_case(const BusRun& run, const CaseRecord& check)
{
    for (const CaseRecord* record : run.delay_cases)
        if (record->run.victim == check.run.victim && record->run.rise == check.run.rise
            && record->run.pattern == check.run.pattern)
            return record;
    return nullptr;
}

// ----------------------------------------------------------------------------
// Verdict
// ----------------------------------------------------------------------------

std::vector<SkewRow> skew_rows(const BusContext& context, const BusRun& run)
{
    std::vector<SkewRow> rows;
    int bits = context.geometry.bits;
    for (const auto& entry : run.skew) {
        if (!entry.ok) {
            rows.push_back({&entry, -1, true, 0, 0, false});
            continue;
        }
        std::vector<std::pair<int, bool>> victims;
        if (entry.kind == Source::slow)
            victims.push_back({entry.victim, entry.victim_rise});
        else
            for (int victim : {entry.bit - 1, entry.bit + 1})
                if (victim >= 1 && victim + 1 < bits)
                    for (bool rise : {true, false})
                        victims.push_back({victim, rise});
        for (const auto& [victim, rise] : victims) {
            auto found = run.quiet.find({victim, rise});
            if (found == run.quiet.end())
                continue;
            double ratio = entry.slew / found->second.near_slew;
            rows.push_back({&entry, victim, rise, ratio, entry.far_slew / found->second.slew,
                            skew_met(entry.kind, ratio)});
        }
    }
    return rows;
}

std::vector<std::string> run_failures(const BusContext& context, const BusRun& run)
{
    std::vector<std::string> lines;
    for (const auto* group : {&run.quiet_cases, &run.cases})
        for (const auto& record : *group)
            if (!record.ok)
                lines.push_back(fmt::format("case {} failed at {}", case_name(record.run), record.error));

    for (const auto& check : run.half_step) {
        std::string name = case_name(check.run);
        const CaseRecord* full = full_step_case(run, check);
        if (!check.ok)
            lines.push_back(fmt::format("time step of {} failed at {}", name, check.error));
        else if (!full || !full->ok)
            lines.push_back(fmt::format("time step of {}: the full-step case failed", name));
        else if (auto text = time_step_disagreement(full->outcome, check.outcome); !text.empty())
            lines.push_back(fmt::format("time step of {}: {}, past 0.5% or 0.2 ps", name, text));
    }

    for (const auto& row : skew_rows(context, run)) {
        const SkewRun& entry = *row.entry;
        if (row.victim < 0)
            lines.push_back(fmt::format("skew run of the {} source on b{} {} failed: {}", source_name(entry.kind),
                                        entry.bit, entry.source_rise ? "rise" : "fall", entry.error));
        else if (!row.met)
            lines.push_back(fmt::format("skew of the {} source on b{} {} against b{} {}: ratio {:.3f}, limit {} {}",
                                        source_name(entry.kind), entry.bit, entry.source_rise ? "rise" : "fall",
                                        row.victim, row.rise ? "rise" : "fall", row.ratio,
                                        entry.kind == Source::fast ? "at most" : "at least",
                                        entry.kind == Source::fast ? fast_skew_limit : slow_skew_limit));
    }

    for (const auto& entry : run.sweeps)
        if (!entry.ok)
            lines.push_back(fmt::format("sweep of {} failed: {}", case_name(entry.record->run), entry.error));
    for (const auto& pick : run.picks)
        if (!pick.fastest)
            lines.push_back(fmt::format("no SPEF pattern for b{} {}: {}", pick.victim, pick.rise ? "rise" : "fall",
                                        pick.note));
    if (!run.spef_check.empty())
        lines.push_back("SPEF check: " + run.spef_check);
    return lines;
}

int bus_exit_status(const BusContext& context, const BusRun& run)
{
    return run_failures(context, run).empty() ? 0 : 2;
}

}  // namespace bm::bus
