// ============================================================================
// study_rule.cpp   switch-factor study over the study lengths
// ============================================================================
#include "bus/study_rule.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <fmt/format.h>

namespace bm::bus {

namespace {

constexpr double pico = 1e-12;

const std::vector<std::string> case_columns = {"length_um", "victim", "edge", "pattern", "stage_ps", "path_ps"};
const std::vector<std::string> sweep_columns = {"length_um", "victim", "edge",    "pattern",   "stage_ps",
                                                "path_ps",   "found",  "uniform_s", "path_at_s_ps"};

// ----------------------------------------------------------------------------
// Table files
// ----------------------------------------------------------------------------

std::vector<std::string> split_tabs(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, '\t'))
        fields.push_back(field);
    if (!line.empty() && line.back() == '\t')
        fields.push_back("");
    return fields;
}

struct Row {
    const std::string&              path;
    int                             number;
    const std::vector<std::string>& fields;

    [[noreturn]] void fail(const std::string& what) const
    {
        throw std::runtime_error(fmt::format("{}:{}: {}", path, number, what));
    }

    double number_at(size_t index) const
    {
        const std::string& text = fields[index];
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        bool plain = !text.empty() && text.find_first_of(" \txXpP") == std::string::npos;
        if (!plain || used == 0 || used != text.size() || !std::isfinite(value))
            fail(fmt::format("'{}' is not a number", text));
        return value;
    }

    int bit_at(size_t index) const
    {
        double value = number_at(index);
        if (value < 0 || value != std::floor(value))
            fail(fmt::format("'{}' is not a bit", fields[index]));
        return static_cast<int>(value);
    }

    bool rise_at(size_t index) const
    {
        if (fields[index] == "rise")
            return true;
        if (fields[index] == "fall")
            return false;
        fail(fmt::format("edge '{}' is neither rise nor fall", fields[index]));
    }

    Pattern pattern_at(size_t index) const
    {
        Pattern pattern = Pattern::quiet;
        try {
            pattern = pattern_from_name(fields[index]);
        } catch (const std::runtime_error& error) {
            fail(error.what());
        }
        if (is_glitch(pattern))
            fail(fmt::format("{} is a glitch pattern and has no delay", fields[index]));
        return pattern;
    }
};

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read {}", path));
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);
    if (lines.empty())
        throw std::runtime_error(fmt::format("{} is empty", path));
    return lines;
}

std::string edge_word(bool rise)
{
    return rise ? "rise" : "fall";
}

std::string number(double value, int digits)
{
    return fmt::format("{:.{}f}", value, digits);
}

// The six columns that open a row of either file, and their order
template <typename Case>
std::string case_fields(const Case& entry)
{
    return fmt::format("{:g}\t{}\t{}\t{}\t{}\t{}", entry.length_um, entry.victim, edge_word(entry.rise),
                       pattern_name(entry.pattern), number(entry.stage / pico, 4), number(entry.path / pico, 4));
}

template <typename Case>
void read_case_fields(const Row& row, Case& entry)
{
    entry.length_um = row.number_at(0);
    entry.victim = row.bit_at(1);
    entry.rise = row.rise_at(2);
    entry.pattern = row.pattern_at(3);
    entry.stage = row.number_at(4) * pico;
    entry.path = row.number_at(5) * pico;
    if (!(entry.length_um > 0) || !(entry.stage > 0) || !(entry.path > 0))
        row.fail("a length or coupled delay is not positive");
}

template <typename Case>
void sort_cases(std::vector<Case>& cases)
{
    std::sort(cases.begin(), cases.end(), [](const Case& a, const Case& b) {
        return std::make_tuple(a.length_um, a.victim, !a.rise, static_cast<int>(a.pattern))
             < std::make_tuple(b.length_um, b.victim, !b.rise, static_cast<int>(b.pattern));
    });
}

// ----------------------------------------------------------------------------
// reStructuredText
// ----------------------------------------------------------------------------

std::string rst_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows)
{
    std::vector<size_t> widths;
    for (const auto& title : header)
        widths.push_back(title.size());
    for (const auto& row : rows)
        for (size_t c = 0; c < row.size() && c < widths.size(); ++c)
            widths[c] = std::max(widths[c], row[c].size());

    auto rule = [&] {
        std::string text;
        for (size_t c = 0; c < widths.size(); ++c)
            text += std::string(widths[c], '=') + (c + 1 < widths.size() ? "  " : "\n");
        return text;
    };
    auto line = [&](const std::vector<std::string>& cells) {
        std::string text;
        for (size_t c = 0; c < widths.size(); ++c) {
            std::string cell = c < cells.size() ? cells[c] : "";
            text += c + 1 < widths.size() ? fmt::format("{:<{}}  ", cell, widths[c]) : cell + "\n";
        }
        return text;
    };
    std::string text = rule() + line(header) + rule();
    for (const auto& row : rows)
        text += line(row);
    return text + rule();
}

std::string length_name(double length_um)
{
    return fmt::format("{:g} um", length_um);
}

}  // namespace

// ============================================================================
// Case files
// ============================================================================

void write_study_cases(const std::string& path, const StudyTable& table)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(fmt::format("cannot write {}", path));
    std::vector<std::string> header = case_columns;
    for (const auto& name : table.candidates)
        for (const char* column : {"_stage_ps", "_path_ps", "_ratio"})
            header.push_back(name + column);
    for (size_t c = 0; c < header.size(); ++c)
        out << header[c] << (c + 1 < header.size() ? "\t" : "\n");

    for (const auto& entry : table.cases) {
        if (entry.candidates.size() != table.candidates.size())
            throw std::runtime_error("a study case does not hold every candidate");
        out << case_fields(entry);
        for (const auto& result : entry.candidates) {
            if (!result.ok)
                out << "\tfailed\tfailed\tfailed";
            else
                out << fmt::format("\t{}\t{}\t{}", number(result.stage / pico, 4), number(result.path / pico, 4),
                                   number(result.ratio, 5));
        }
        out << "\n";
    }
    if (!out)
        throw std::runtime_error(fmt::format("cannot write {}", path));
}

StudyTable read_study_cases(const std::string& path)
{
    std::vector<std::string> lines = read_lines(path);
    std::vector<std::string> header = split_tabs(lines.front());
    size_t fixed = case_columns.size();
    if (header.size() <= fixed || (header.size() - fixed) % 3 != 0
        || !std::equal(case_columns.begin(), case_columns.end(), header.begin()))
        throw std::runtime_error(fmt::format("{}:1: the header is not {} and three columns a candidate", path,
                                             fmt::join(case_columns, " ")));
    StudyTable table;
    for (size_t c = fixed; c < header.size(); c += 3) {
        std::string name = header[c].substr(0, header[c].rfind("_stage_ps"));
        if (header[c] != name + "_stage_ps" || header[c + 1] != name + "_path_ps" || header[c + 2] != name + "_ratio"
            || name.empty())
            throw std::runtime_error(fmt::format("{}:1: columns {} to {} do not name one candidate", path, c + 1,
                                                 c + 3));
        if (std::find(table.candidates.begin(), table.candidates.end(), name) != table.candidates.end())
            throw std::runtime_error(fmt::format("{}:1: candidate {} is named twice", path, name));
        table.candidates.push_back(name);
    }

    for (size_t index = 1; index < lines.size(); ++index) {
        std::vector<std::string> fields = split_tabs(lines[index]);
        Row row{path, static_cast<int>(index + 1), fields};
        if (fields.size() != header.size())
            row.fail(fmt::format("{} fields, not {}", fields.size(), header.size()));
        StudyCase entry;
        read_case_fields(row, entry);
        for (size_t c = fixed; c < fields.size(); c += 3) {
            CandidatePlayback result;
            bool failed = fields[c] == "failed";
            if (failed != (fields[c + 1] == "failed") || failed != (fields[c + 2] == "failed"))
                row.fail(fmt::format("candidate {} is failed in some columns only", table.candidates[(c - fixed) / 3]));
            if (!failed) {
                result.ok = true;
                result.stage = row.number_at(c) * pico;
                result.path = row.number_at(c + 1) * pico;
                result.ratio = row.number_at(c + 2);
                if (result.ratio < 0)
                    row.fail("a ratio is negative");
            }
            entry.candidates.push_back(result);
        }
        table.cases.push_back(entry);
    }
    if (table.cases.empty())
        throw std::runtime_error(fmt::format("{} holds no case", path));
    return table;
}

StudyTable join_study_tables(const std::vector<StudyTable>& tables)
{
    if (tables.empty())
        throw std::runtime_error("no study tables to join");
    StudyTable joined;
    joined.candidates = tables.front().candidates;
    std::set<std::tuple<double, int, bool, int>> seen;
    for (const auto& table : tables) {
        if (table.candidates != joined.candidates)
            throw std::runtime_error(fmt::format("study tables name different candidates ({} against {})",
                                                 fmt::join(table.candidates, " "), fmt::join(joined.candidates, " ")));
        for (const auto& entry : table.cases) {
            if (!seen.insert({entry.length_um, entry.victim, entry.rise, static_cast<int>(entry.pattern)}).second)
                throw std::runtime_error(fmt::format("b{} {} {} at {:g} um is held twice", entry.victim,
                                                     edge_word(entry.rise), pattern_name(entry.pattern),
                                                     entry.length_um));
            joined.cases.push_back(entry);
        }
    }
    return joined;
}

// ============================================================================
// Rule
// ============================================================================

std::vector<Pattern> spef_patterns(const std::vector<PatternDelay>& delays)
{
    std::set<size_t> chosen;
    for (size_t extreme : {fastest_pattern(delays), slowest_pattern(delays)})
        for (size_t index : near_extreme(delays, extreme))
            chosen.insert(index);
    std::vector<Pattern> patterns;
    for (Pattern pattern : delay_patterns())
        for (size_t index : chosen)
            if (delays[index].pattern == pattern)
                patterns.push_back(pattern);
    return patterns;
}

std::map<VictimKey, std::vector<Pattern>> scored_patterns(const StudyTable& table)
{
    std::map<std::tuple<double, int, bool>, std::vector<PatternDelay>> groups;
    for (const auto& entry : table.cases)
        groups[{entry.length_um, entry.victim, entry.rise}].push_back({entry.pattern, entry.stage});

    std::map<VictimKey, std::set<Pattern>> sets;
    std::set<double> lengths;
    for (const auto& [key, delays] : groups) {
        auto [length, victim, rise] = key;
        lengths.insert(length);
        for (Pattern pattern : delay_patterns()) {
            auto count = std::count_if(delays.begin(), delays.end(),
                                       [&](const PatternDelay& entry) { return entry.pattern == pattern; });
            if (count != 1)
                throw std::runtime_error(fmt::format("the study is incomplete: b{} {} at {:g} um holds {} {} cases",
                                                     victim, edge_word(rise), length, count, pattern_name(pattern)));
        }
        for (Pattern pattern : spef_patterns(delays))
            sets[{victim, rise}].insert(pattern);
    }
    std::map<VictimKey, std::vector<Pattern>> scored;
    for (const auto& [key, patterns] : sets) {
        for (double length : lengths)
            if (!groups.count({length, key.first, key.second}))
                throw std::runtime_error(fmt::format("the study is incomplete: b{} {} has no cases at {:g} um",
                                                     key.first, edge_word(key.second), length));
        for (Pattern pattern : delay_patterns())
            if (patterns.count(pattern))
                scored[key].push_back(pattern);
    }
    return scored;
}

std::vector<CandidateScore> score_candidates(const StudyTable& table,
                                             const std::map<VictimKey, std::vector<Pattern>>& scored)
{
    std::vector<CandidateScore> scores;
    for (const auto& name : table.candidates)
        scores.push_back({name, 0, 0, 0, 0, 0});
    if (table.cases.empty())
        throw std::runtime_error("the study holds no case to score");
    int scored_count = 0;
    for (const auto& entry : table.cases) {
        if (entry.candidates.size() != scores.size())
            throw std::runtime_error("a study case does not hold every candidate");
        auto found = scored.find({entry.victim, entry.rise});
        bool is_scored = found != scored.end()
                      && std::find(found->second.begin(), found->second.end(), entry.pattern) != found->second.end();
        scored_count += is_scored ? 1 : 0;
        for (size_t c = 0; c < scores.size(); ++c) {
            const auto& result = entry.candidates[c];
            if (!result.ok) {
                ++scores[c].failures;
                continue;
            }
            scores[c].worst_all = std::max(scores[c].worst_all, result.ratio);
            ++scores[c].all_cases;
            if (is_scored) {
                scores[c].worst_scored = std::max(scores[c].worst_scored, result.ratio);
                ++scores[c].scored_cases;
            }
        }
    }
    if (!scored_count)
        throw std::runtime_error("the study holds no case of a scored pattern");
    return scores;
}

size_t study_pick(const std::vector<CandidateScore>& scores)
{
    size_t pick = scores.size();
    for (size_t c = 0; c < scores.size(); ++c) {
        if (scores[c].failures || !scores[c].scored_cases)
            continue;
        if (pick == scores.size() || scores[c].worst_scored < scores[pick].worst_scored
            || (scores[c].worst_scored == scores[pick].worst_scored && scores[c].worst_all < scores[pick].worst_all))
            pick = c;
    }
    if (pick == scores.size())
        throw std::runtime_error("no candidate is eligible: every one failed on some case");
    return pick;
}

// ============================================================================
// Sweep files
// ============================================================================

void write_sweep_cases(const std::string& path, const std::vector<SweepCase>& sweeps)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(fmt::format("cannot write {}", path));
    for (size_t c = 0; c < sweep_columns.size(); ++c)
        out << sweep_columns[c] << (c + 1 < sweep_columns.size() ? "\t" : "\n");
    for (const auto& sweep : sweeps)
        out << fmt::format("{}\t{}\t{}\t{}\n", case_fields(sweep), sweep.found ? "yes" : "no",
                           sweep.found ? number(sweep.s, 4) : "-", sweep.found ? number(sweep.path_at_s / pico, 4) : "-");
    if (!out)
        throw std::runtime_error(fmt::format("cannot write {}", path));
}

std::vector<SweepCase> read_sweep_cases(const std::string& path)
{
    std::vector<std::string> lines = read_lines(path);
    if (split_tabs(lines.front()) != sweep_columns)
        throw std::runtime_error(fmt::format("{}:1: the header is not {}", path, fmt::join(sweep_columns, " ")));
    std::vector<SweepCase> sweeps;
    for (size_t index = 1; index < lines.size(); ++index) {
        std::vector<std::string> fields = split_tabs(lines[index]);
        Row row{path, static_cast<int>(index + 1), fields};
        if (fields.size() != sweep_columns.size())
            row.fail(fmt::format("{} fields, not {}", fields.size(), sweep_columns.size()));
        SweepCase sweep;
        read_case_fields(row, sweep);
        if (fields[6] == "yes") {
            sweep.found = true;
            sweep.s = row.number_at(7);
            sweep.path_at_s = row.number_at(8) * pico;
        } else if (fields[6] != "no" || fields[7] != "-" || fields[8] != "-") {
            row.fail("found is neither yes with two numbers nor no with two dashes");
        }
        sweeps.push_back(sweep);
    }
    if (sweeps.empty())
        throw std::runtime_error(fmt::format("{} holds no sweep", path));
    return sweeps;
}

// ============================================================================
// Report
// ============================================================================

std::string write_study_report(const std::string& path, const StudyTable& table,
                               const std::vector<SweepCase>& sweeps, const std::string& frozen)
{
    auto scored = scored_patterns(table);
    auto scores = score_candidates(table, scored);
    size_t pick = study_pick(scores);

    std::set<double> lengths;
    for (const auto& entry : table.cases)
        lengths.insert(entry.length_um);
    std::vector<std::string> length_names;
    for (double length : lengths)
        length_names.push_back(length_name(length));

    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(fmt::format("cannot write {}", path));
    out << fmt::format("Switch-factor study at {}\n\n", fmt::join(length_names, ", "));

    // Scored patterns
    out << "1. Scored patterns\n\nThe SPEF patterns of each victim and edge at each length (smallest and largest "
           "coupled stage delay, with every pattern within max(1%, 2 ps) of either), and their union, which is "
           "scored at every length.\n\n";
    std::vector<std::vector<std::string>> rows;
    for (const auto& [key, patterns] : scored) {
        for (double length : lengths) {
            std::vector<PatternDelay> delays;
            for (const auto& entry : table.cases)
                if (entry.length_um == length && entry.victim == key.first && entry.rise == key.second)
                    delays.push_back({entry.pattern, entry.stage});
            std::vector<std::string> names;
            for (Pattern pattern : spef_patterns(delays))
                names.push_back(pattern_name(pattern));
            rows.push_back({fmt::format("b{} {}", key.first, edge_word(key.second)), length_name(length),
                            fmt::format("{}", fmt::join(names, ", "))});
        }
        std::vector<std::string> names;
        for (Pattern pattern : patterns)
            names.push_back(pattern_name(pattern));
        rows.push_back({fmt::format("b{} {}", key.first, edge_word(key.second)), "scored",
                        fmt::format("{}", fmt::join(names, ", "))});
    }
    out << rst_table({"victim", "length", "patterns"}, rows) << "\n";

    // Worst ratio per scored pattern and length
    out << "2. Worst stage-delay error ratio per scored pattern and length\n\nEach row is the worst over the victims "
           "and edges that score the pattern; cases counts them. The last row of each length is the worst over "
           "every delay case of that length, scored or not.\n\n";
    std::vector<std::string> header = {"length", "pattern", "cases"};
    for (const auto& name : table.candidates)
        header.push_back(name);
    rows.clear();
    for (double length : lengths) {
        for (Pattern pattern : delay_patterns()) {
            std::vector<double> worst(table.candidates.size(), 0);
            std::vector<int> failed(table.candidates.size(), 0);
            int count = 0;
            for (const auto& entry : table.cases) {
                if (entry.length_um != length || entry.pattern != pattern)
                    continue;
                auto found = scored.find({entry.victim, entry.rise});
                if (found == scored.end()
                    || std::find(found->second.begin(), found->second.end(), pattern) == found->second.end())
                    continue;
                ++count;
                for (size_t c = 0; c < worst.size(); ++c) {
                    if (!entry.candidates[c].ok)
                        ++failed[c];
                    else
                        worst[c] = std::max(worst[c], entry.candidates[c].ratio);
                }
            }
            if (!count)
                continue;
            std::vector<std::string> row = {length_name(length), pattern_name(pattern), std::to_string(count)};
            for (size_t c = 0; c < worst.size(); ++c)
                row.push_back(failed[c] ? fmt::format("failed {}", failed[c]) : number(worst[c], 2));
            rows.push_back(row);
        }
        std::vector<double> worst(table.candidates.size(), 0);
        std::vector<int> failed(table.candidates.size(), 0);
        int count = 0;
        for (const auto& entry : table.cases) {
            if (entry.length_um != length)
                continue;
            ++count;
            for (size_t c = 0; c < worst.size(); ++c) {
                if (!entry.candidates[c].ok)
                    ++failed[c];
                else
                    worst[c] = std::max(worst[c], entry.candidates[c].ratio);
            }
        }
        std::vector<std::string> row = {length_name(length), "all patterns", std::to_string(count)};
        for (size_t c = 0; c < worst.size(); ++c)
            row.push_back(failed[c] ? fmt::format("failed {}", failed[c]) : number(worst[c], 2));
        rows.push_back(row);
    }
    out << rst_table(header, rows) << "\n";

    // Scores and pick
    out << "3. Scores\n\nThe worst ratio of each candidate over every scored pattern at every length, and over "
           "every case. A candidate that failed on any case is not eligible.\n\n";
    rows.clear();
    for (const auto& score : scores)
        rows.push_back({score.name, number(score.worst_scored, 3), number(score.worst_all, 3),
                        std::to_string(score.failures)});
    out << rst_table({"candidate", "scored patterns", "all patterns", "failures"}, rows) << "\n";
    out << fmt::format("The rule (least worst ratio over the scored patterns, ties to the least over all) picks {}. "
                       "The frozen definition of this build is {}{}.\n\n",
                       scores[pick].name, frozen, scores[pick].name == frozen ? "" : ", which differs from the pick");

    // Uniform sweep
    out << "4. Uniform switch factor on the scored patterns of the middle victim\n\nThe uniform S whose playback "
           "gives the coupled stage delay, by interpolation between sweep points, and the error that it leaves on "
           "the path delay to the load cell's output.\n\n";
    rows.clear();
    for (const auto& sweep : sweeps) {
        auto found = scored.find({sweep.victim, sweep.rise});
        if (found == scored.end()
            || std::find(found->second.begin(), found->second.end(), sweep.pattern) == found->second.end())
            continue;
        rows.push_back({length_name(sweep.length_um), fmt::format("b{} {}", sweep.victim, edge_word(sweep.rise)),
                        pattern_name(sweep.pattern), number(sweep.stage / pico, 1), number(sweep.path / pico, 1),
                        sweep.found ? fmt::format("{:+.3f}", sweep.s) : "outside the sweep",
                        sweep.found ? fmt::format("{:+.1f}%", 100 * (sweep.path_at_s / sweep.path - 1)) : "-"});
    }
    out << rst_table({"length", "victim", "pattern", "stage ps", "path ps", "uniform S", "path error"}, rows);
    if (!out)
        throw std::runtime_error(fmt::format("cannot write {}", path));
    return scores[pick].name;
}

std::string run_study(const std::vector<std::string>& runs, const std::string& report, const std::string& frozen)
{
    if (runs.empty())
        throw std::runtime_error("the study needs the run folder of at least one length");
    std::vector<StudyTable> tables;
    std::vector<SweepCase> sweeps;
    for (const auto& folder : runs) {
        tables.push_back(read_study_cases(folder + "/cases.tsv"));
        for (const auto& sweep : read_sweep_cases(folder + "/sweep.tsv"))
            sweeps.push_back(sweep);
    }
    sort_cases(sweeps);
    StudyTable joined = join_study_tables(tables);
    sort_cases(joined.cases);
    return write_study_report(report, joined, sweeps, frozen);
}

}  // namespace bm::bus
