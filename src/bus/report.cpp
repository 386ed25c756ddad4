// ============================================================================
// report.cpp   the bus command's report
// ============================================================================
#include "bus/report.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace bm::bus {

namespace {

using Out = std::ostringstream;

const char* edge_word(bool rise) { return rise ? "rise" : "fall"; }

// Errors of one candidate's playbacks on one pattern, over victims and edges
struct PatternErrors {
    std::vector<double> stage;   // % of the coupled delay
    std::vector<double> path;
    double              worst_ratio = 0;
};

PatternErrors pattern_errors(const BusRun& run, Pattern pattern, size_t candidate)
{
    PatternErrors errors;
    for (const CaseRecord* record : run.delay_cases) {
        if (record->run.pattern != pattern || !record->played || !record->candidates[candidate].ok)
            continue;
        const auto& result = record->candidates[candidate];
        errors.stage.push_back(100 * (result.playback_stage / record->outcome.stage_delay - 1));
        errors.path.push_back(100 * (result.playback_path / record->outcome.path_delay - 1));
        errors.worst_ratio = std::max(errors.worst_ratio, result.ratio);
    }
    return errors;
}

std::string error_row(const PatternErrors& errors)
{
    return fmt::format("{:<6} {:<+12.2f} {:<+13.2f} {:<+11.2f} {:<+12.2f} {:.3f}", errors.stage.size(),
                       worst_signed(errors.stage), median(errors.stage), worst_signed(errors.path),
                       median(errors.path), errors.worst_ratio);
}

// ----------------------------------------------------------------------------
// Sections
// ----------------------------------------------------------------------------

void geometry_section(Out& out, const BusContext& context)
{
    const BusGeometry& geometry = context.geometry;
    const kit::LayerRules& rules = geometry.rules;
    out << "1. Geometry and rules\n";
    out << fmt::format("wires {} of {}, length {} um, width {} um, pitch {} um (minimum {} um)\n", geometry.bits,
                       rules.layer, geometry.length_um, geometry.width_um, geometry.pitch_um, rules.min_pitch_um());
    out << fmt::format("sheet resistance {} ohm/sq; {} below at {} um pitch, {} um wide; {} above at {} um pitch, "
                       "{} um wide, both grounded\n",
                       rules.sheet_ohm, rules.below, rules.below_pitch_um, rules.below_width_um, rules.above,
                       rules.above_pitch_um, rules.above_width_um);
    out << fmt::format("driver {}, load {}, corner {}\n\n", context.settings.driver, context.settings.load,
                       context.corner_name);
}

void extraction_section(Out& out, const BusContext& context, const BusRun& run)
{
    const HandComparison& hand = run.hand;
    out << fmt::format("2. Extracted values against hand sums\nHand sums of the middle net {} from the LEF sheet "
                       "resistance and Magic's per-length capacitances: R = sheet resistance x length / width, c_c = "
                       "sidewall coupling, c_g = area and fringe capacitance to the crossing lines. Each extracted "
                       "value over its hand sum must lie in {} to {}.\n",
                       hand.net, hand_sum_low, hand_sum_high);
    out << fmt::format("{} ratios: R {:.3f}, c_g {:.3f}, c_c {:.3f} to the left and {:.3f} to the right\n", hand.net,
                       hand.resistance, hand.ground, hand.left, hand.right);
    out << "net   R ohm      c_g fF     c_c fF to each neighbour\n";
    for (const auto& net : context.extraction.nets) {
        std::string couplings;
        for (const auto& coupling : context.extraction.couplings)
            if (coupling.first == net.name || coupling.second == net.name)
                couplings += fmt::format(" {}:{:.3f}", coupling.first == net.name ? coupling.second : coupling.first,
                                         coupling.capacitance / 1e-15);
        out << fmt::format("{:<5} {:<10.2f} {:<10.3f}{}\n", net.name, net.resistance, net.ground / 1e-15, couplings);
    }
    out << "\n";
}

void segments_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << "3. Segments (far-end delay of b" << context.geometry.bits / 2 << " rising, out_of_phase)\n";
    out << "N     delay ps    change\n";
    const auto& convergence = run.convergence;
    for (size_t index = 0; index < convergence.size(); ++index) {
        std::string change = "-";
        if (index > 0)
            change = fmt::format("{:.3f}%", 100
                                                * std::fabs(convergence[index].second - convergence[index - 1].second)
                                                / convergence[index - 1].second);
        out << fmt::format("{:<5} {:<11.3f} {}\n", convergence[index].first, convergence[index].second / 1e-12,
                           change);
    }
    out << fmt::format("chosen N = {} (first N whose delay moves by less than 0.2% at the next doubling)\n\n",
                       context.segments);
}

void skew_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << fmt::format("4. Thevenin sources and skew check\n"
                       "fast source {} ohm; slow source by an Elmore estimate of its own net (coupling once, {} fF "
                       "load) for 3 times the victim's quiet far-end slew; every ramp {} ps from 0% to 100%, its 50% "
                       "point at the victim driver's output crossing in the quiet run. Each source drove its net with "
                       "every other bit held at the source's starting rail. The rule is judged at the driving point: "
                       "the source's 20% to 80% slew at its wire's near end over the near-end slew of the victim "
                       "driver's output in the quiet run, fast at most {}, slow at least {}. The far-end ratio, "
                       "against the victim's quiet far-end slew, is printed and judges nothing.\n",
                       fast_source_ohm, load_guess / 1e-15, source_ramp / 1e-12, fast_skew_limit, slow_skew_limit);
    out << "victim quiet slews ps, near end / far end:";
    for (const auto& [key, figures] : run.quiet)
        out << fmt::format(" b{} {}: {:.2f} / {:.2f}", key.first, edge_word(key.second), figures.near_slew / 1e-12,
                           figures.slew / 1e-12);
    out << "\nElmore column: ln 4 x (R_source (c_wire + c_load) + R_wire (c_wire / 2 + c_load)), coupling counted once, "
           "the hand estimate beside each source's measured far-end slew\n";
    out << "source bit edge  ohm       near ps   far ps    Elmore ps victim  near ratio  limit   met  far ratio\n";

    const ChainNetwork& network = context.network;
    auto elmore_slew = [&](int bit, double ohm) {
        std::string net = bit_net(bit);
        double wire = network.total_ground(net);
        for (const auto& other : network.nets)
            if (other.name != net)
                wire += network.total_coupling(net, other.name);
        double wire_ohm = network.total_resistance(net);
        return std::log(4.0) * (ohm * (wire + load_guess) + wire_ohm * (wire / 2 + load_guess));
    };
    std::map<Source, std::pair<double, double>> near_range, far_range;
    auto widen = [](std::map<Source, std::pair<double, double>>& range, Source kind, double value) {
        auto [place, fresh] = range.try_emplace(kind, value, value);
        if (!fresh)
            place->second = {std::min(place->second.first, value), std::max(place->second.second, value)};
    };
    for (const auto& row : skew_rows(context, run)) {
        const SkewRun& entry = *row.entry;
        if (row.victim < 0) {
            out << fmt::format("{:<6} b{}  {:<5} {:<9.1f} FAILED: {}\n", source_name(entry.kind), entry.bit,
                               edge_word(entry.source_rise), entry.ohm, entry.error);
            continue;
        }
        widen(near_range, entry.kind, row.ratio);
        widen(far_range, entry.kind, row.far_ratio);
        out << fmt::format("{:<6} b{}  {:<5} {:<9.1f} {:<9.2f} {:<9.2f} {:<9.2f} b{} {} {:<11.3f} {:<7} {:<4} "
                           "{:.3f}\n",
                           source_name(entry.kind), entry.bit, edge_word(entry.source_rise), entry.ohm,
                           entry.slew / 1e-12, entry.far_slew / 1e-12, elmore_slew(entry.bit, entry.ohm) / 1e-12,
                           row.victim, edge_word(row.rise), row.ratio,
                           entry.kind == Source::fast ? fmt::format("<= {}", fast_skew_limit)
                                                      : fmt::format(">= {}", slow_skew_limit),
                           row.met ? "yes" : "NO", row.far_ratio);
    }
    for (Source kind : {Source::fast, Source::slow})
        if (near_range.count(kind))
            out << fmt::format("{} sources: near-end ratio {:.3f} to {:.3f}, far-end ratio {:.3f} to {:.3f}\n",
                               source_name(kind), near_range[kind].first, near_range[kind].second,
                               far_range[kind].first, far_range[kind].second);
    out << "\n";
}

// Frozen definition's summary of one neighbour of a case
SwitchSummary frozen_summary(const BusContext& context, const CaseRecord& record, const std::string& net)
{
    for (const auto& entry : record.candidates.at(context.frozen).factors)
        if (entry.net == net)
            return summarise_switch(entry.s, elmore_weights(context.network.net(bit_net(record.run.victim)).resistance,
                                                            entry.coupling));
    throw std::runtime_error(fmt::format("no switch factor for {}", net));
}

void cases_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << fmt::format("5. Coupled cases (driver inputs {} ps at 20% to 80%; stage delay from the driver input's 50% "
                       "point to the receiver pin's, path delay to the load cell output's; S of each neighbour by the "
                       "frozen definition, {}, as its Elmore-weighted mean over the nodes and its range; the slew "
                       "ratio of each switching neighbour to the victim along the wire, weighted as S is, a skewed "
                       "case with a Thevenin neighbour's ratio inside {} to {} marked \"not skewed along the wire\"; "
                       "far-end 20% to 80% slews of every switching net; glitch cases give the held victim's largest "
                       "excursion at the receiver pin)\n",
                       input_slew / 1e-12, candidate_name(frozen_definition), fast_skew_limit, slow_skew_limit);
    out << "victim edge pattern                  bool S  left S mean [range]      right S mean [range]     "
           "stage ps  path ps   along the wire            far-end slews ps\n";
    std::vector<const CaseRecord*> listed(run.delay_cases.begin(), run.delay_cases.end());
    for (const auto& record : run.cases)
        if (is_glitch(record.run.pattern))
            listed.push_back(&record);

    int not_skewed = 0;
    for (const CaseRecord* record : listed) {
        const BusCase& of = record->run;
        std::string head = fmt::format("b{}     {:<4} {:<24}", of.victim, edge_name(of), pattern_name(of.pattern));
        if (!record->ok) {
            out << head << " FAILED at " << record->error << "\n";
            continue;
        }
        std::string slews;
        for (const auto& [bit, slew] : record->outcome.slews)
            slews += fmt::format(" b{}:{:.2f}", bit, slew / 1e-12);
        if (is_glitch(of.pattern)) {
            out << head << fmt::format(" -       peak {:+.1f} mV at the receiver pin, held {}{}\n",
                                       record->outcome.peak / 1e-3, of.rise ? "low" : "high",
                                       slews.empty() ? "" : "; neighbour slews ps" + slews);
            continue;
        }
        std::string recrossed;
        if (record->outcome.t_far - record->outcome.t_far_first > record->outcome.tmax)
            recrossed = fmt::format("; far end RECROSSED VDD/2, first crossing {:.2f} ps earlier",
                                    (record->outcome.t_far - record->outcome.t_far_first) / 1e-12);
        std::string sides;
        for (int bit : {of.victim - 1, of.victim + 1}) {
            SwitchSummary summary = frozen_summary(context, *record, bit_net(bit));
            sides += fmt::format(" {:+.3f} [{:+.3f}, {:+.3f}]  ", summary.mean, summary.low, summary.high);
        }
        std::string along;
        for (const auto& entry : record->along)
            along += fmt::format("b{} {:.3f} ", entry.bit, entry.ratio);
        if (along.empty())
            along = "-";
        if (record->not_skewed_along_wire()) {
            along += "not skewed along the wire";
            ++not_skewed;
        }
        out << head << fmt::format(" {:+d}     {} {:<9.2f} {:<9.2f} {:<25}{}{}\n", boolean_switch_factor(of.pattern),
                                   sides, record->outcome.stage_delay / 1e-12, record->outcome.path_delay / 1e-12,
                                   along, slews, recrossed);
    }
    out << fmt::format("{} skewed cases marked not skewed along the wire\n\n", not_skewed);
}

void switch_range_section(Out& out, const BusContext& context, const BusRun& run)
{
    std::vector<SwitchSummary> summaries;
    for (const CaseRecord* record : run.delay_cases)
        if (record->ok)
            for (int bit : {record->run.victim - 1, record->run.victim + 1})
                summaries.push_back(frozen_summary(context, *record, bit_net(bit)));
    out << "6. Measured switch factor range\n";
    if (summaries.empty()) {
        out << "none: no delay case has a switch factor\n\n";
        return;
    }
    SwitchRange range = switch_range(summaries);
    out << fmt::format("By the frozen definition ({}), over every delay pattern, victim, edge and segment node: S "
                       "from {:+.3f} to {:+.3f}, and its Elmore-weighted means from {:+.3f} to {:+.3f}. The factor "
                       "1 - S that multiplies c_c runs from {:+.3f} to {:+.3f}, beside the bound of -1 to 3 for that "
                       "factor that the paper (Switch-Factor Based Loop RLC Modeling for Efficient Timing Analysis, "
                       "Section 1) gives.\n\n",
                       candidate_name(frozen_definition), range.low, range.high, range.mean_low, range.mean_high,
                       1 - range.high, 1 - range.low);
}

void frozen_playback_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << fmt::format("7. Decoupled playback of the frozen definition ({})\nEach delay case's grounded chain, c_loop = "
                       "c_g + sum of (1 - S) c_c at each node from the coupled run's waveforms, played back in ngspice "
                       "with the transistor driver and load at the coupled run's step. Error ratio: the stage-delay "
                       "error over max(5% of the coupled stage delay, 2 ps). Errors in % of the coupled delay, the "
                       "worst keeping its sign, over victims and edges.\n",
                       candidate_name(frozen_definition));
    out << "pattern                  cases  worst stage  median stage  worst path  median path  worst ratio\n";
    double pattern_error = 0;
    int unplayed = 0;
    for (const CaseRecord* record : run.delay_cases)
        if (!record->played || !record->candidates[context.frozen].ok)
            ++unplayed;
    for (Pattern pattern : delay_patterns()) {
        PatternErrors errors = pattern_errors(run, pattern, context.frozen);
        if (errors.stage.empty()) {
            out << fmt::format("{:<24} 0      no case played back\n", pattern_name(pattern));
            continue;
        }
        pattern_error = std::max(pattern_error, errors.worst_ratio);
        out << fmt::format("{:<24} {}\n", pattern_name(pattern), error_row(errors));
    }
    if (unplayed)
        out << fmt::format("pattern_error_ratio: none, {} delay cases were not played back with the frozen "
                           "definition\n\n",
                           unplayed);
    else
        out << fmt::format("pattern_error_ratio = {:.4f}\n\n", pattern_error);
}

void study_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << "8. Switch-factor study at this length\n";
    if (!context.settings.study) {
        out << "not run: bus --study scores the six candidates\n\n";
        return;
    }
    out << fmt::format("SPEF patterns by coupled stage delay (smallest and largest, with every pattern within "
                       "max({}%, {} ps) of either):\n",
                       100 * near_fraction, near_floor / 1e-12);
    for (const auto& pick : run.picks) {
        if (!pick.fastest) {
            out << fmt::format("  b{} {}: {}\n", pick.victim, edge_word(pick.rise), pick.note);
            continue;
        }
        std::string names;
        for (Pattern pattern : pick.patterns)
            names += std::string(" ") + pattern_name(pattern);
        out << fmt::format("  b{} {}: fast {} ({:.2f} ps), slow {} ({:.2f} ps); SPEF patterns:{}\n", pick.victim,
                           edge_word(pick.rise), pattern_name(pick.fastest->run.pattern),
                           pick.fastest->outcome.stage_delay / 1e-12, pattern_name(pick.slowest->run.pattern),
                           pick.slowest->outcome.stage_delay / 1e-12, names);
    }
    out << "candidate   worst ratio, SPEF patterns of this length   worst ratio, all patterns\n";
    for (const auto& score : run.scores) {
        std::string scored = score.scored_cases ? fmt::format("{:.3f}", score.worst_scored) : "none";
        std::string all = score.all_cases ? fmt::format("{:.3f}", score.worst_all) : "none";
        out << fmt::format("{:<11} {:<43} {}{}\n", score.name, scored, all,
                           score.failures ? fmt::format(" (failed on {} cases)", score.failures) : "");
    }
    out << fmt::format("the rule is applied over every study length by the study command; this length's "
                       "figures are in cases.tsv{}\n",
                       run.study_complete ? ""
                                          : "; the study is INCOMPLETE here, a case failed or was not played back");
    out << "\nper pattern and candidate, errors in % of the coupled delay (worst keeps its sign), over victims and "
           "edges:\npattern                  candidate   cases  worst stage  median stage  worst path  median "
           "path  worst ratio\n";
    for (Pattern pattern : delay_patterns())
        for (size_t c = 0; c < context.candidates.size(); ++c) {
            PatternErrors errors = pattern_errors(run, pattern, c);
            std::string head = fmt::format("{:<24} {:<11}", pattern_name(pattern), candidate_name(context.candidates[c]));
            if (errors.stage.empty())
                out << head << " 0      no case played back\n";
            else
                out << head << " " << error_row(errors) << "\n";
        }
    out << "\n";
}

void playback_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << "9. Playback per case (coupled stage and path delays, ps, then each candidate's errors in % at the "
           "receiver pin / load output)\n";
    out << "victim edge pattern                  stage ps  path ps  ";
    for (Candidate candidate : context.candidates)
        out << fmt::format(" {:<15}", candidate_name(candidate));
    out << " clamped\n";
    for (const CaseRecord* record : run.delay_cases) {
        std::string head = fmt::format("b{}     {:<4} {:<24}", record->run.victim, edge_name(record->run),
                                       pattern_name(record->run.pattern));
        if (!record->played) {
            out << head << " not played: failed at " << record->error << "\n";
            continue;
        }
        out << head << fmt::format(" {:<9.2f} {:<9.2f}", record->outcome.stage_delay / 1e-12,
                                   record->outcome.path_delay / 1e-12);
        std::string clamped;
        for (size_t c = 0; c < context.candidates.size(); ++c) {
            const auto& result = record->candidates[c];
            if (!result.ok) {
                out << fmt::format(" {:<15}", "failed");
                continue;
            }
            out << fmt::format(" {:<15}", fmt::format("{:+.2f}/{:+.2f}",
                                                      100 * (result.playback_stage / record->outcome.stage_delay - 1),
                                                      100 * (result.playback_path / record->outcome.path_delay - 1)));
            if (result.loop.clamped) {
                double least = *std::min_element(result.loop.unclamped.begin(), result.loop.unclamped.end());
                clamped += fmt::format(" {} (least {:.2f} fF)", candidate_name(context.candidates[c]), least / 1e-15);
            }
        }
        out << (clamped.empty() ? " -" : clamped) << "\n";
    }
    out << "\n";
}

void candidates_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << "10. Switch factor of every candidate (each neighbour's Elmore-weighted mean over the nodes and its "
           "range)\n";
    if (!context.settings.study) {
        out << "not run: bus --study computes the six candidates; section 5 gives the frozen definition's\n\n";
        return;
    }
    for (const CaseRecord* record : run.delay_cases) {
        if (record->candidates.size() != context.candidates.size())
            continue;
        for (size_t c = 0; c < context.candidates.size(); ++c) {
            const auto& result = record->candidates[c];
            std::string line = fmt::format("b{}     {:<4} {:<24} {:<10}", record->run.victim, edge_name(record->run),
                                           pattern_name(record->run.pattern), candidate_name(context.candidates[c]));
            if (!result.ok) {
                out << line << " FAILED: " << result.error << "\n";
                continue;
            }
            for (const auto& entry : result.factors) {
                SwitchSummary summary = summarise_switch(
                    entry.s,
                    elmore_weights(context.network.net(bit_net(record->run.victim)).resistance, entry.coupling));
                line += fmt::format(" {}: {:+.3f} [{:+.3f}, {:+.3f}]", entry.net, summary.mean, summary.low,
                                    summary.high);
            }
            out << line << "\n";
        }
    }
    out << "\n";
}

void sweep_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << fmt::format("11. Uniform switch factor, b{}\n", context.geometry.bits / 2);
    if (!context.settings.study) {
        out << "not run: bus --study plays the sweep back\n\n";
        return;
    }
    out << fmt::format("One S for every coupled net at every node, {} values from {:+.2f} to {:+.2f}, each a "
                       "copy of one playback run per case; a loop capacitance below zero is written as 0. The "
                       "uniform S whose stage delay matches the coupled one is interpolated between sweep "
                       "points, and the path delay at that S is compared with the coupled path delay.\n",
                       run.sweep.size(), run.sweep.front(), run.sweep.back());
    std::string clamped;
    for (double s : run.sweep_clamped)
        clamped += fmt::format(" {:+.2f}", s);
    out << fmt::format("values with a node clamped at 0:{}\n", clamped.empty() ? " none" : clamped);
    out << "edge pattern                  stage ps  path ps   uniform S  path error  stage ps at each S\n";
    for (const auto& entry : run.sweeps) {
        const CaseRecord& record = *entry.record;
        std::string head = fmt::format("{:<4} {:<24}", edge_name(record.run), pattern_name(record.run.pattern));
        if (!entry.ok) {
            out << head << " FAILED: " << entry.error << "\n";
            continue;
        }
        std::string points;
        for (double value : entry.stage)
            points += fmt::format(" {:.1f}", value / 1e-12);
        std::string s = entry.match.found ? fmt::format("{:+.3f}", entry.match.s) : "outside";
        std::string error =
            entry.match.found ? fmt::format("{:+.2f}%", 100 * (entry.match.path / record.outcome.path_delay - 1)) : "-";
        out << head << fmt::format(" {:<9.2f} {:<9.2f} {:<10} {:<11}{}\n", record.outcome.stage_delay / 1e-12,
                                   record.outcome.path_delay / 1e-12, s, error, points);
    }
    out << "\n";
}

void time_step_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << fmt::format("12. Time step\nb{} rising in every delay pattern, run again at half the maximum step; "
                       "change of the stage and path delays, each held to 0.5% or 0.2 ps, whichever is larger, as "
                       "the cell step check is\n",
                       context.geometry.bits / 2);
    double worst = 0;
    int missed = 0;
    for (const auto& check : run.half_step) {
        const CaseRecord* full = full_step_case(run, check);
        std::string head = fmt::format("{:<24}", pattern_name(check.run.pattern));
        if (!check.ok) {
            out << head << " FAILED at " << check.error << "\n";
            ++missed;
            continue;
        }
        if (!full || !full->ok) {
            out << head << " FAILED: the full-step case failed\n";
            ++missed;
            continue;
        }
        double stage = 100 * (check.outcome.stage_delay / full->outcome.stage_delay - 1);
        double path = 100 * (check.outcome.path_delay / full->outcome.path_delay - 1);
        worst = std::max({worst, std::fabs(stage), std::fabs(path)});
        bool met = time_step_disagreement(full->outcome, check.outcome).empty();
        missed += met ? 0 : 1;
        out << head << fmt::format(" step {:.2f} ps against {:.2f} ps: {:+.3f}% / {:+.3f}%  {}\n",
                                   check.outcome.tmax / 1e-12, full->outcome.tmax / 1e-12, stage, path,
                                   met ? "met" : "NOT MET");
    }
    out << fmt::format("largest change {:.3f}%, {} of {} checks missed\n\n", worst, missed, run.half_step.size());
}

void spef_section(Out& out, const BusContext& context, const BusRun& run)
{
    out << fmt::format("13. SPEF\none file a net, b0.spef to b{}.spef, every coupling capacitor naming the "
                       "neighbour's node as the neighbour's own file does; ",
                       context.geometry.bits - 1);
    if (run.spef_check.empty())
        out << fmt::format("OpenSTA read them with the written Liberty of {} and {} with no warning, every bus net "
                           "annotated\n\n",
                           context.settings.driver, context.settings.load);
    else
        out << "the OpenSTA check FAILED: " << run.spef_check << "\n\n";
}

void cost_section(Out& out, const BusContext& context, const BusRun& run)
{
    const Cost& cost = run.cost;
    out << fmt::format("14. Cost\n{} runs on {} workers (coupled cases, skew check, time-step check, playback{}, "
                       "after {} segment-count runs), {} model loads, {:.2f} s a run with its share of the loads; "
                       "steps of at most 1/{} of each run's stop time; {:.1f} s for the whole command\n"
                       "job time: {}\n\n",
                       cost.runs, context.workers, context.settings.study ? " and sweep" : "", run.convergence.size(),
                       cost.loads, cost.runs ? cost.seconds / cost.runs : 0.0, context.setup.steps_per_stop,
                       run.seconds, spice::profile_text(cost.profile));
}

void verdict_section(Out& out, const BusContext& context, const BusRun& run)
{
    std::vector<std::string> failures = run_failures(context, run);
    out << "15. Verdict\n";
    if (failures.empty()) {
        out << "every case, skew check, time-step check and the SPEF check passed\n";
        return;
    }
    out << fmt::format("{} failures; the command exits with status 2\n", failures.size());
    for (const auto& line : failures)
        out << "FAILED " << line << "\n";
}

}  // namespace

void write_bus_report(const BusContext& context, const BusRun& run, const std::string& path)
{
    Out out;
    out << fmt::format("bus {} at {}\n\n", context.geometry.name, context.corner_name);
    geometry_section(out, context);
    extraction_section(out, context, run);
    segments_section(out, context, run);
    skew_section(out, context, run);
    cases_section(out, context, run);
    switch_range_section(out, context, run);
    frozen_playback_section(out, context, run);
    study_section(out, context, run);
    playback_section(out, context, run);
    candidates_section(out, context, run);
    sweep_section(out, context, run);
    time_step_section(out, context, run);
    spef_section(out, context, run);
    cost_section(out, context, run);
    verdict_section(out, context, run);

    std::ofstream file(path);
    file << out.str();
    if (!file)
        throw std::runtime_error(fmt::format("cannot write the bus report {}", path));
}

}  // namespace bm::bus
