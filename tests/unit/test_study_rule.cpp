// ============================================================================
// test_study_rule.cpp   study rule, scored patterns and study files
// ============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "bus/study_rule.h"
#include "scratch.h"
#include "thrown.h"

using namespace bm::bus;
namespace fs = std::filesystem;

namespace {

constexpr double pico = 1e-12;

using StageDelays = std::map<Pattern, double>;   // ps

// Fastest in_phase_fast and slowest out_of_phase_fast, every other pattern
// well outside both bands
const StageDelays base_delays = {
    {Pattern::quiet,                  400}, {Pattern::in_phase,               300},
    {Pattern::out_of_phase,           520}, {Pattern::in_phase_fast,          280},
    {Pattern::out_of_phase_fast,      560}, {Pattern::in_phase_slow,          340},
    {Pattern::out_of_phase_slow,      480}, {Pattern::in_phase_fast_slow,     310},
    {Pattern::out_of_phase_fast_slow, 530}, {Pattern::in_phase_slow_fast,     320},
    {Pattern::out_of_phase_slow_fast, 540},
};

const std::vector<std::string> two_candidates = {"plain", "far_end"};

std::vector<PatternDelay> in_seconds(const std::vector<PatternDelay>& delays_ps)
{
    std::vector<PatternDelay> delays;
    for (const auto& entry : delays_ps)
        delays.push_back({entry.pattern, entry.delay * pico});
    return delays;
}

std::vector<PatternDelay> reversed(const std::vector<PatternDelay>& delays)
{
    return {delays.rbegin(), delays.rend()};
}

// Every delay pattern of one victim and edge, each candidate ok at ratio 0.1
void add_group(StudyTable& table, double length_um, int victim, bool rise, const StageDelays& changes = {})
{
    for (Pattern pattern : delay_patterns()) {
        double stage_ps = changes.count(pattern) ? changes.at(pattern) : base_delays.at(pattern);

        StudyCase entry;
        entry.length_um = length_um;
        entry.victim    = victim;
        entry.rise      = rise;
        entry.pattern   = pattern;
        entry.stage     = stage_ps * pico;
        entry.path      = (stage_ps + 150) * pico;
        for (size_t c = 0; c < table.candidates.size(); ++c)
            entry.candidates.push_back({true, entry.stage, entry.path, 0.1});
        table.cases.push_back(entry);
    }
}

StudyCase& case_at(StudyTable& table, double length_um, int victim, bool rise, Pattern pattern)
{
    for (auto& entry : table.cases)
        if (entry.length_um == length_um && entry.victim == victim && entry.rise == rise && entry.pattern == pattern)
            return entry;
    throw std::runtime_error("no such case in the test table");
}

void erase_case(StudyTable& table, double length_um, int victim, bool rise, Pattern pattern)
{
    StudyCase& entry = case_at(table, length_um, victim, rise, pattern);
    table.cases.erase(table.cases.begin() + (&entry - table.cases.data()));
}

// Candidate columns in the opposite order
StudyTable swapped(StudyTable table)
{
    std::reverse(table.candidates.begin(), table.candidates.end());
    for (auto& entry : table.cases)
        std::reverse(entry.candidates.begin(), entry.candidates.end());
    return table;
}

std::string picked(const StudyTable& table)
{
    auto scores = score_candidates(table, scored_patterns(table));
    return scores[study_pick(scores)].name;
}

// Victim 1 rising at 1000 and 2000 um, plain in the first column
StudyTable two_length_table()
{
    StudyTable table;
    table.candidates = two_candidates;
    add_group(table, 1000, 1, true);
    add_group(table, 2000, 1, true);
    return table;
}

void set_ratios(StudyTable& table, double length_um, Pattern pattern, double plain, double far_end)
{
    StudyCase& entry = case_at(table, length_um, 1, true, pattern);
    entry.candidates[0].ratio = plain;
    entry.candidates[1].ratio = far_end;
}

void fail_candidate(StudyTable& table, double length_um, Pattern pattern, size_t candidate)
{
    case_at(table, length_um, 1, true, pattern).candidates[candidate] = CandidatePlayback{};
}

std::string write_text(const fs::path& folder, const std::string& name, const std::string& text)
{
    fs::path path = folder / name;
    std::ofstream(path) << text;
    return path.string();
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

// ============================================================================
// SPEF patterns of one length
// ============================================================================

TEST(StudyRuleSpef, ExactTiesAtBothExtremes)
{
    auto delays = in_seconds({{Pattern::out_of_phase_fast, 560},
                              {Pattern::quiet,             400},
                              {Pattern::in_phase_fast,     300},
                              {Pattern::out_of_phase,      560},
                              {Pattern::in_phase,          300}});
    std::vector<Pattern> expected = {Pattern::in_phase, Pattern::out_of_phase, Pattern::in_phase_fast,
                                     Pattern::out_of_phase_fast};
    EXPECT_EQ(spef_patterns(delays), expected);
    EXPECT_EQ(spef_patterns(reversed(delays)), expected);
}

TEST(StudyRuleSpef, UnequalDelaysInBothOrders)
{
    auto delays = in_seconds({{Pattern::out_of_phase_slow_fast, 540},
                              {Pattern::quiet,                  400},
                              {Pattern::in_phase,               300}});
    std::vector<Pattern> expected = {Pattern::in_phase, Pattern::out_of_phase_slow_fast};
    EXPECT_EQ(spef_patterns(delays), expected);
    EXPECT_EQ(spef_patterns(reversed(delays)), expected);

    // Extremes exchanged, same patterns in table order
    delays = in_seconds({{Pattern::out_of_phase_slow_fast, 300},
                         {Pattern::quiet,                  400},
                         {Pattern::in_phase,               540}});
    EXPECT_EQ(spef_patterns(delays), expected);
    EXPECT_EQ(spef_patterns(reversed(delays)), expected);
}

// About 500 ps the 1% band wins: 5 ps about 500 ps, 5.2 ps about 520 ps
TEST(StudyRuleSpef, PercentBandJustInsideAndJustPast)
{
    auto delays = in_seconds({{Pattern::out_of_phase_slow,  514.7},
                              {Pattern::in_phase_slow,      505.1},
                              {Pattern::out_of_phase_fast,  520.0},
                              {Pattern::quiet,              510.0},
                              {Pattern::in_phase,           504.9},
                              {Pattern::out_of_phase,       514.9},
                              {Pattern::in_phase_fast,      500.0}});
    std::vector<Pattern> expected = {Pattern::in_phase, Pattern::out_of_phase, Pattern::in_phase_fast,
                                     Pattern::out_of_phase_fast};
    EXPECT_EQ(spef_patterns(delays), expected);
    EXPECT_EQ(spef_patterns(reversed(delays)), expected);
}

// About 100 ps the 2 ps floor wins over 1 ps and 1.3 ps
TEST(StudyRuleSpef, FloorBandJustInsideAndJustPast)
{
    auto delays = in_seconds({{Pattern::in_phase_slow_fast,     130.0},
                              {Pattern::out_of_phase_fast_slow, 101.9},
                              {Pattern::out_of_phase,           127.9},
                              {Pattern::quiet,                  115.0},
                              {Pattern::in_phase_fast,          128.1},
                              {Pattern::in_phase_slow,          102.1},
                              {Pattern::out_of_phase_slow_fast, 100.0},
                              {Pattern::in_phase,               101.5}});
    std::vector<Pattern> expected = {Pattern::in_phase, Pattern::in_phase_fast, Pattern::out_of_phase_fast_slow,
                                     Pattern::in_phase_slow_fast, Pattern::out_of_phase_slow_fast};
    EXPECT_EQ(spef_patterns(delays), expected);
    EXPECT_EQ(spef_patterns(reversed(delays)), expected);
}

TEST(StudyRuleSpef, FullTableOfOneVictim)
{
    std::vector<PatternDelay> delays;
    for (const auto& [pattern, stage_ps] : base_delays)
        delays.push_back({pattern, stage_ps * pico});
    EXPECT_EQ(spef_patterns(delays), (std::vector<Pattern>{Pattern::in_phase_fast, Pattern::out_of_phase_fast}));
}

// ============================================================================
// Scored patterns over the lengths
// ============================================================================

TEST(StudyRuleScored, SpefPatternOfOneLengthScoredAtEvery)
{
    // out_of_phase_slow_fast is slowest at 2000 um only, out_of_phase_fast
    // at 500 and 1000 um only
    StudyTable table;
    table.candidates = two_candidates;
    add_group(table, 500, 1, true);
    add_group(table, 1000, 1, true);
    add_group(table, 2000, 1, true, {{Pattern::out_of_phase_slow_fast, 600}});

    auto scored = scored_patterns(table);
    ASSERT_EQ(scored.size(), 1u);
    std::vector<Pattern> expected = {Pattern::in_phase_fast, Pattern::out_of_phase_fast,
                                     Pattern::out_of_phase_slow_fast};
    EXPECT_EQ(scored.at({1, true}), expected);

    // Ratios count at lengths where the pattern is not a SPEF pattern
    case_at(table, 500, 1, true, Pattern::out_of_phase_slow_fast).candidates[0].ratio = 3.0;
    case_at(table, 2000, 1, true, Pattern::out_of_phase_fast).candidates[1].ratio = 2.5;
    auto scores = score_candidates(table, scored);
    ASSERT_EQ(scores.size(), 2u);
    EXPECT_DOUBLE_EQ(scores[0].worst_scored, 3.0);
    EXPECT_DOUBLE_EQ(scores[1].worst_scored, 2.5);
}

TEST(StudyRuleScored, VictimsAndEdgesKeptApart)
{
    StudyTable table;
    table.candidates = two_candidates;
    for (double length : {1000.0, 2000.0}) {
        add_group(table, length, 1, true);
        add_group(table, length, 1, false, {{Pattern::quiet, 600}});
        add_group(table, length, 2, true, {{Pattern::in_phase, 250}});
    }

    auto scored = scored_patterns(table);
    ASSERT_EQ(scored.size(), 3u);
    EXPECT_EQ(scored.at({1, true}), (std::vector<Pattern>{Pattern::in_phase_fast, Pattern::out_of_phase_fast}));
    EXPECT_EQ(scored.at({1, false}), (std::vector<Pattern>{Pattern::quiet, Pattern::in_phase_fast}));
    EXPECT_EQ(scored.at({2, true}), (std::vector<Pattern>{Pattern::in_phase, Pattern::out_of_phase_fast}));

    // quiet is scored for b1 fall, not for b1 rise
    case_at(table, 1000, 1, true, Pattern::quiet).candidates[0].ratio = 4.0;
    case_at(table, 2000, 1, false, Pattern::quiet).candidates[1].ratio = 1.5;
    auto scores = score_candidates(table, scored);
    EXPECT_DOUBLE_EQ(scores[0].worst_scored, 0.1);
    EXPECT_DOUBLE_EQ(scores[0].worst_all, 4.0);
    EXPECT_DOUBLE_EQ(scores[1].worst_scored, 1.5);
    EXPECT_DOUBLE_EQ(scores[1].worst_all, 1.5);
}

TEST(StudyRuleScored, LengthMissingOnePatternThrows)
{
    StudyTable table;
    table.candidates = two_candidates;
    for (double length : {500.0, 1000.0, 2000.0})
        add_group(table, length, 1, true);
    ASSERT_NO_THROW(scored_patterns(table));

    erase_case(table, 1000, 1, true, Pattern::in_phase_slow);
    std::string message = thrown_message([&] { scored_patterns(table); });
    EXPECT_TRUE(mentions(message, "incomplete")) << message;
    EXPECT_TRUE(mentions(message, "in_phase_slow")) << message;
    EXPECT_TRUE(mentions(message, "1000 um")) << message;
}

TEST(StudyRuleScored, PatternHeldTwiceThrows)
{
    StudyTable table;
    table.candidates = two_candidates;
    add_group(table, 1000, 1, true);
    add_group(table, 2000, 1, true);
    table.cases.push_back(case_at(table, 2000, 1, true, Pattern::quiet));

    std::string message = thrown_message([&] { scored_patterns(table); });
    EXPECT_TRUE(mentions(message, "incomplete")) << message;
    EXPECT_TRUE(mentions(message, "2 quiet")) << message;
}

TEST(StudyRuleScored, VictimAtOneLengthOnlyThrows)
{
    StudyTable table;
    table.candidates = two_candidates;
    add_group(table, 1000, 1, true);
    add_group(table, 2000, 1, true);
    add_group(table, 1000, 1, false);
    std::string message = thrown_message([&] { scored_patterns(table); });
    EXPECT_TRUE(mentions(message, "b1 fall")) << message;
    EXPECT_TRUE(mentions(message, "2000 um")) << message;

    // The same with the lone group at the longer length
    table.cases.clear();
    add_group(table, 1000, 1, true);
    add_group(table, 2000, 1, true);
    add_group(table, 2000, 2, true);
    message = thrown_message([&] { scored_patterns(table); });
    EXPECT_TRUE(mentions(message, "b2 rise")) << message;
    EXPECT_TRUE(mentions(message, "1000 um")) << message;
}

// ============================================================================
// Scores and pick
// ============================================================================

TEST(StudyRulePick, UnequalWorstRatiosInBothOrders)
{
    StudyTable table = two_length_table();
    set_ratios(table, 1000, Pattern::in_phase_fast, 0.8, 1.2);
    set_ratios(table, 2000, Pattern::out_of_phase_fast, 0.6, 0.3);

    auto scores = score_candidates(table, scored_patterns(table));
    EXPECT_DOUBLE_EQ(scores[0].worst_scored, 0.8);
    EXPECT_DOUBLE_EQ(scores[1].worst_scored, 1.2);
    EXPECT_EQ(study_pick(scores), 0u);
    EXPECT_EQ(picked(table), "plain");

    StudyTable other = swapped(table);
    EXPECT_EQ(study_pick(score_candidates(other, scored_patterns(other))), 1u);
    EXPECT_EQ(picked(other), "plain");

    // Ratios exchanged between the candidates
    set_ratios(table, 1000, Pattern::in_phase_fast, 1.2, 0.8);
    set_ratios(table, 2000, Pattern::out_of_phase_fast, 0.3, 0.6);
    EXPECT_EQ(picked(table), "far_end");
    EXPECT_EQ(picked(swapped(table)), "far_end");
}

TEST(StudyRulePick, TieOnScoredGoesToTheLeastOverAll)
{
    // quiet is not scored, so it decides through worst_all only
    StudyTable table = two_length_table();
    set_ratios(table, 1000, Pattern::in_phase_fast, 0.9, 0.9);
    set_ratios(table, 2000, Pattern::quiet, 1.4, 1.1);
    auto scores = score_candidates(table, scored_patterns(table));
    EXPECT_DOUBLE_EQ(scores[0].worst_scored, scores[1].worst_scored);
    EXPECT_DOUBLE_EQ(scores[0].worst_all, 1.4);
    EXPECT_DOUBLE_EQ(scores[1].worst_all, 1.1);
    EXPECT_EQ(picked(table), "far_end");
    EXPECT_EQ(picked(swapped(table)), "far_end");

    set_ratios(table, 2000, Pattern::quiet, 1.1, 1.4);
    EXPECT_EQ(picked(table), "plain");
    EXPECT_EQ(picked(swapped(table)), "plain");
}

TEST(StudyRulePick, ScoresGivenDirectly)
{
    std::vector<CandidateScore> scores = {
        {"plain", 0.9, 1.4, 0, 4, 8}, {"far_end", 0.9, 1.1, 0, 4, 8}, {"slope", 1.0, 1.0, 0, 4, 8}};
    EXPECT_EQ(study_pick(scores), 1u);
    std::swap(scores[0], scores[1]);
    EXPECT_EQ(study_pick(scores), 0u);

    // A full tie goes to the earlier entry
    std::vector<CandidateScore> equal = {{"slope", 0.7, 1.0, 0, 4, 8}, {"plain", 0.7, 1.0, 0, 4, 8}};
    EXPECT_EQ(study_pick(equal), 0u);

    // A candidate whose worst is over no scored case is not eligible
    std::vector<CandidateScore> empty = {{"slope", 0, 0, 0, 0, 8}, {"plain", 0.7, 1.0, 0, 4, 8}};
    EXPECT_EQ(study_pick(empty), 1u);
    std::swap(empty[0], empty[1]);
    EXPECT_EQ(study_pick(empty), 0u);
}

TEST(StudyRuleScored, MaximaPerCandidateInBothOrders)
{
    // Each candidate's worst comes from a different case, and the order of
    // the cases does not move it
    StudyTable table = two_length_table();
    set_ratios(table, 1000, Pattern::in_phase_fast, 0.7, 0.2);
    set_ratios(table, 2000, Pattern::in_phase_fast, 0.4, 0.9);
    set_ratios(table, 2000, Pattern::quiet, 1.3, 0.1);
    set_ratios(table, 1000, Pattern::quiet, 0.2, 1.6);
    for (int order = 0; order < 2; ++order) {
        auto scores = score_candidates(table, scored_patterns(table));
        EXPECT_DOUBLE_EQ(scores[0].worst_scored, 0.7);
        EXPECT_DOUBLE_EQ(scores[1].worst_scored, 0.9);
        EXPECT_DOUBLE_EQ(scores[0].worst_all, 1.3);
        EXPECT_DOUBLE_EQ(scores[1].worst_all, 1.6);
        EXPECT_EQ(scores[0].all_cases, static_cast<int>(table.cases.size()));
        EXPECT_GT(scores[0].scored_cases, 0);
        EXPECT_LT(scores[0].scored_cases, scores[0].all_cases);
        std::reverse(table.cases.begin(), table.cases.end());
    }
}

TEST(StudyRuleScored, MaximumOverNoValueThrows)
{
    StudyTable table = two_length_table();
    EXPECT_TRUE(mentions(thrown_message([&] { score_candidates(table, {}); }), "no case of a scored pattern"));
    StudyTable empty;
    empty.candidates = table.candidates;
    EXPECT_TRUE(mentions(thrown_message([&] { score_candidates(empty, {}); }), "no case"));
}

TEST(StudyRulePick, FailedCandidateNotEligible)
{
    // plain has the least ratios everywhere but fails on one unscored case
    StudyTable table = two_length_table();
    set_ratios(table, 1000, Pattern::in_phase_fast, 0.2, 1.3);
    fail_candidate(table, 2000, Pattern::in_phase_slow, 0);

    auto scores = score_candidates(table, scored_patterns(table));
    EXPECT_EQ(scores[0].failures, 1);
    EXPECT_EQ(scores[1].failures, 0);
    EXPECT_LT(scores[0].worst_scored, scores[1].worst_scored);
    EXPECT_LT(scores[0].worst_all, scores[1].worst_all);
    EXPECT_EQ(study_pick(scores), 1u);
    EXPECT_EQ(picked(swapped(table)), "far_end");
}

TEST(StudyRulePick, EveryCandidateFailedThrows)
{
    StudyTable table = two_length_table();
    fail_candidate(table, 1000, Pattern::quiet, 0);
    fail_candidate(table, 2000, Pattern::in_phase, 1);
    auto scores = score_candidates(table, scored_patterns(table));
    EXPECT_EQ(scores[0].failures, 1);
    EXPECT_EQ(scores[1].failures, 1);
    EXPECT_TRUE(mentions(thrown_message([&] { study_pick(scores); }), "eligible"));

    EXPECT_THROW(study_pick({}), std::runtime_error);
}

TEST(StudyRulePick, OnlyScoredPatternsCountTowardWorstScored)
{
    StudyTable table = two_length_table();
    set_ratios(table, 2000, Pattern::out_of_phase_fast, 0.3, 0.5);
    set_ratios(table, 1000, Pattern::out_of_phase_slow, 50.0, 0.2);

    auto scores = score_candidates(table, scored_patterns(table));
    EXPECT_DOUBLE_EQ(scores[0].worst_scored, 0.3);
    EXPECT_DOUBLE_EQ(scores[0].worst_all, 50.0);
    EXPECT_DOUBLE_EQ(scores[1].worst_scored, 0.5);
    EXPECT_DOUBLE_EQ(scores[1].worst_all, 0.5);
    EXPECT_EQ(study_pick(scores), 0u);
}

// ============================================================================
// Case files
// ============================================================================

namespace {

const std::string case_header = "length_um\tvictim\tedge\tpattern\tstage_ps\tpath_ps"
                                "\tplain_stage_ps\tplain_path_ps\tplain_ratio"
                                "\tfar_end_stage_ps\tfar_end_path_ps\tfar_end_ratio\n";
const std::string case_row    = "1000\t1\trise\tin_phase\t300.0000\t450.0000"
                                "\t301.0000\t452.0000\t0.20000\t299.5000\t449.0000\t0.10000\n";

// The good row with one field replaced
std::string case_row_with(size_t column, const std::string& text)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(case_row.substr(0, case_row.size() - 1));
    while (std::getline(in, field, '\t'))
        fields.push_back(field);
    fields.at(column) = text;

    std::string row;
    for (size_t c = 0; c < fields.size(); ++c)
        row += fields[c] + (c + 1 < fields.size() ? "\t" : "\n");
    return row;
}

struct BadFile {
    std::string label;
    std::string text;
    std::string word;   // expected in the message
};

void expect_case_file_throws(const fs::path& folder, const BadFile& bad)
{
    SCOPED_TRACE(bad.label);
    std::string path = write_text(folder, "cases.tsv", bad.text);
    std::string message = thrown_message([&] { read_study_cases(path); });
    EXPECT_FALSE(message.empty());
    EXPECT_TRUE(mentions(message, bad.word)) << message;
}

}  // namespace

TEST(StudyCases, RoundTrip)
{
    StudyTable table;
    table.candidates = two_candidates;

    StudyCase first;
    first.length_um  = 1000;
    first.victim     = 1;
    first.rise       = true;
    first.pattern    = Pattern::out_of_phase_fast_slow;
    first.stage      = 345.678912e-12;
    first.path       = 512.345678e-12;
    first.candidates = {{true, 344.123456e-12, 510.987654e-12, 0.1234567}, {true, 346.000049e-12, 513.2e-12, 2.0}};
    table.cases.push_back(first);

    StudyCase second;
    second.length_um  = 2500;
    second.victim     = 0;
    second.rise       = false;
    second.pattern    = Pattern::quiet;
    second.stage      = 98.76543e-12;
    second.path       = 210.5e-12;
    second.candidates = {CandidatePlayback{}, {true, 99.1e-12, 211.00004e-12, 0.0}};
    table.cases.push_back(second);

    fs::path folder = fresh_folder("study_cases");
    std::string path = (folder / "cases.tsv").string();
    write_study_cases(path, table);
    StudyTable read = read_study_cases(path);

    EXPECT_EQ(read.candidates, two_candidates);
    ASSERT_EQ(read.cases.size(), 2u);
    const StudyCase& one = read.cases[0];
    EXPECT_DOUBLE_EQ(one.length_um, 1000);
    EXPECT_EQ(one.victim, 1);
    EXPECT_TRUE(one.rise);
    EXPECT_EQ(one.pattern, Pattern::out_of_phase_fast_slow);
    EXPECT_NEAR(one.stage / pico, 345.6789, 1e-9);
    EXPECT_NEAR(one.path / pico, 512.3457, 1e-9);
    ASSERT_EQ(one.candidates.size(), 2u);
    EXPECT_TRUE(one.candidates[0].ok);
    EXPECT_NEAR(one.candidates[0].stage / pico, 344.1235, 1e-9);
    EXPECT_NEAR(one.candidates[0].path / pico, 510.9877, 1e-9);
    EXPECT_NEAR(one.candidates[0].ratio, 0.12346, 1e-12);
    EXPECT_NEAR(one.candidates[1].stage / pico, 346.0000, 1e-9);
    EXPECT_NEAR(one.candidates[1].ratio, 2.0, 1e-12);

    const StudyCase& two = read.cases[1];
    EXPECT_DOUBLE_EQ(two.length_um, 2500);
    EXPECT_EQ(two.victim, 0);
    EXPECT_FALSE(two.rise);
    EXPECT_EQ(two.pattern, Pattern::quiet);
    EXPECT_NEAR(two.stage / pico, 98.7654, 1e-9);
    EXPECT_NEAR(two.path / pico, 210.5, 1e-9);
    ASSERT_EQ(two.candidates.size(), 2u);
    EXPECT_FALSE(two.candidates[0].ok);
    EXPECT_TRUE(two.candidates[1].ok);
    EXPECT_NEAR(two.candidates[1].path / pico, 211.0000, 1e-9);
    EXPECT_NEAR(two.candidates[1].ratio, 0.0, 1e-12);

    // A second pass writes the same text
    std::string again = (folder / "again.tsv").string();
    write_study_cases(again, read);
    EXPECT_EQ(read_text(again), read_text(path));
    EXPECT_TRUE(mentions(read_text(path), "\tfailed\tfailed\tfailed\t"));
}

TEST(StudyCases, GoodHandWrittenFileReads)
{
    fs::path folder = fresh_folder("study_cases_good");
    StudyTable table = read_study_cases(write_text(folder, "cases.tsv", case_header + case_row));
    EXPECT_EQ(table.candidates, two_candidates);
    ASSERT_EQ(table.cases.size(), 1u);
    EXPECT_NEAR(table.cases[0].candidates[1].stage / pico, 299.5, 1e-9);
}

TEST(StudyCases, MissingOrEmptyFileThrows)
{
    fs::path folder = fresh_folder("study_cases_missing");
    EXPECT_TRUE(mentions(thrown_message([&] { read_study_cases((folder / "absent.tsv").string()); }), "absent.tsv"));
    expect_case_file_throws(folder, {"empty", "", "empty"});
    expect_case_file_throws(folder, {"header only", case_header, "no case"});
}

TEST(StudyCases, BadHeaderThrows)
{
    const std::string fixed = "length_um\tvictim\tedge\tpattern\tstage_ps\tpath_ps";
    const std::string plain = "\tplain_stage_ps\tplain_path_ps\tplain_ratio";
    fs::path folder = fresh_folder("study_cases_header");
    for (const BadFile& bad : std::vector<BadFile>{
             {"length column renamed", "length\tvictim\tedge\tpattern\tstage_ps\tpath_ps" + plain + "\n", ":1:"},
             {"fixed columns swapped", "length_um\tvictim\tpattern\tedge\tstage_ps\tpath_ps" + plain + "\n", ":1:"},
             {"no candidate", fixed + "\n", ":1:"},
             {"two columns of a candidate", fixed + "\tplain_stage_ps\tplain_path_ps\n", ":1:"},
             {"four columns", fixed + plain + "\tfar_end_stage_ps\n", ":1:"},
             {"two names", fixed + "\tplain_stage_ps\tfar_end_path_ps\tplain_ratio\n", "one candidate"},
             {"columns out of order", fixed + "\tplain_stage_ps\tplain_ratio\tplain_path_ps\n", "one candidate"},
             {"no stage column", fixed + "\tplain_path_ps\tplain_stage_ps\tplain_ratio\n", "one candidate"},
             {"empty name", fixed + "\t_stage_ps\t_path_ps\t_ratio\n", "one candidate"},
             {"second candidate", fixed + plain + "\tfar_end_stage_ps\tfar_end_path_ps\tslope_ratio\n",
              "one candidate"},
             {"candidate named twice", fixed + plain + plain + "\n", "named twice"},
         })
        expect_case_file_throws(folder, {bad.label, bad.text + case_row, bad.word});
}

TEST(StudyCases, BadRowsThrow)
{
    std::string short_row = case_row.substr(0, case_row.rfind('\t')) + "\n";
    std::string long_row  = case_row.substr(0, case_row.size() - 1) + "\t0.1\n";
    fs::path folder = fresh_folder("study_cases_rows");
    for (const BadFile& bad : std::vector<BadFile>{
             {"short row", short_row, "11 fields"},
             {"long row", long_row, "13 fields"},
             {"trailing tab", case_row.substr(0, case_row.size() - 1) + "\t\n", "13 fields"},
             {"blank line", "\n", "0 fields"},
             {"unit on stage", case_row_with(4, "300.0ps"), "'300.0ps'"},
             {"leading space", case_row_with(4, " 300.0"), "' 300.0'"},
             {"hexadecimal float", case_row_with(4, "0x1p8"), "'0x1p8'"},
             {"word for length", case_row_with(0, "long"), "'long'"},
             {"empty path", case_row_with(5, ""), "'' is not a number"},
             {"nan ratio", case_row_with(8, "nan"), "'nan'"},
             {"unparsed candidate stage", case_row_with(9, "299,5"), "'299,5'"},
             {"fractional victim", case_row_with(1, "1.5"), "'1.5' is not a bit"},
             {"negative victim", case_row_with(1, "-1"), "'-1' is not a bit"},
             {"edge up", case_row_with(2, "up"), "'up'"},
             {"edge capitalised", case_row_with(2, "Rise"), "'Rise'"},
             {"unknown pattern", case_row_with(3, "in_phase_medium"), "'in_phase_medium'"},
             {"glitch pattern", case_row_with(3, "glitch"), "glitch is a glitch"},
             {"glitch_fast pattern", case_row_with(3, "glitch_fast"), "glitch_fast is a glitch"},
             {"stage failed only", case_row_with(6, "failed"), "candidate plain"},
             {"ratio failed only", case_row_with(11, "failed"), "candidate far_end"},
             {"negative ratio", case_row_with(8, "-0.10000"), "negative"},
             {"zero length", case_row_with(0, "0"), "not positive"},
             {"negative length", case_row_with(0, "-1000"), "not positive"},
             {"zero stage", case_row_with(4, "0.0000"), "not positive"},
             {"negative path", case_row_with(5, "-450.0000"), "not positive"},
         }) {
        SCOPED_TRACE(bad.label);
        std::string path = write_text(folder, "cases.tsv", case_header + case_row + bad.text);
        std::string message = thrown_message([&] { read_study_cases(path); });
        EXPECT_TRUE(mentions(message, ":3:")) << message;
        EXPECT_TRUE(mentions(message, bad.word)) << message;
    }

    // Messages also name the fault
    expect_case_file_throws(folder, {"edge word", case_header + case_row_with(2, "up"), "neither rise nor fall"});
    expect_case_file_throws(folder, {"glitch word", case_header + case_row_with(3, "glitch"), "glitch pattern"});
    expect_case_file_throws(folder, {"some columns", case_header + case_row_with(7, "failed"), "some columns"});
}

TEST(StudyCases, FailedInTwoOfThreeColumnsThrows)
{
    fs::path folder = fresh_folder("study_cases_failed");
    std::string row = case_row_with(9, "failed");
    row = row.substr(0, row.find("failed")) + "failed\tfailed\t0.10000\n";
    expect_case_file_throws(folder, {"two of three", case_header + row, "candidate far_end"});

    std::string good = case_row.substr(0, case_row.find("\t299.5000")) + "\tfailed\tfailed\tfailed\n";
    StudyTable table = read_study_cases(write_text(folder, "cases.tsv", case_header + good));
    EXPECT_FALSE(table.cases[0].candidates[1].ok);
    EXPECT_TRUE(table.cases[0].candidates[0].ok);
}

// ============================================================================
// Joined tables
// ============================================================================

TEST(StudyCasesJoin, LengthsJoinInOrder)
{
    StudyTable short_table;
    short_table.candidates = two_candidates;
    add_group(short_table, 1000, 1, true);
    StudyTable long_table;
    long_table.candidates = two_candidates;
    add_group(long_table, 2000, 1, true);

    StudyTable joined = join_study_tables({short_table, long_table});
    EXPECT_EQ(joined.candidates, two_candidates);
    ASSERT_EQ(joined.cases.size(), 2 * delay_patterns().size());
    EXPECT_DOUBLE_EQ(joined.cases.front().length_um, 1000);
    EXPECT_DOUBLE_EQ(joined.cases.back().length_um, 2000);
    EXPECT_NO_THROW(scored_patterns(joined));
}

TEST(StudyCasesJoin, DifferentCandidatesThrow)
{
    StudyTable first;
    first.candidates = two_candidates;
    add_group(first, 1000, 1, true);
    StudyTable second;
    second.candidates = {"far_end", "plain"};
    add_group(second, 2000, 1, true);
    EXPECT_TRUE(mentions(thrown_message([&] { join_study_tables({first, second}); }), "different candidates"));

    second.candidates = {"plain", "far_end", "slope"};
    EXPECT_THROW(join_study_tables({first, second}), std::runtime_error);
    EXPECT_THROW(join_study_tables({}), std::runtime_error);
}

TEST(StudyCasesJoin, CaseHeldTwiceThrows)
{
    StudyTable first;
    first.candidates = two_candidates;
    add_group(first, 1000, 1, true);
    StudyTable second;
    second.candidates = two_candidates;
    add_group(second, 2000, 1, true);
    second.cases.push_back(case_at(first, 1000, 1, true, Pattern::in_phase_slow));

    std::string message = thrown_message([&] { join_study_tables({first, second}); });
    EXPECT_TRUE(mentions(message, "b1 rise in_phase_slow at 1000 um")) << message;

    // Twice within one table
    StudyTable doubled = first;
    doubled.cases.push_back(doubled.cases.front());
    EXPECT_THROW(join_study_tables({doubled}), std::runtime_error);

    // Same pattern on the other edge is a different case
    StudyTable falling;
    falling.candidates = two_candidates;
    add_group(falling, 1000, 1, false);
    EXPECT_NO_THROW(join_study_tables({first, falling}));
}

// ============================================================================
// Sweep files
// ============================================================================

namespace {

const std::string sweep_header = "length_um\tvictim\tedge\tpattern\tstage_ps\tpath_ps\tfound\tuniform_s\tpath_at_s_ps\n";
const std::string sweep_found  = "1000\t1\trise\tout_of_phase\t520.0000\t670.0000\tyes\t1.2500\t668.0000\n";
const std::string sweep_missed = "1000\t1\tfall\tin_phase_fast\t280.0000\t430.0000\tno\t-\t-\n";

void expect_sweep_file_throws(const fs::path& folder, const BadFile& bad)
{
    SCOPED_TRACE(bad.label);
    std::string path = write_text(folder, "sweep.tsv", bad.text);
    std::string message = thrown_message([&] { read_sweep_cases(path); });
    EXPECT_FALSE(message.empty());
    EXPECT_TRUE(mentions(message, bad.word)) << message;
}

}  // namespace

TEST(SweepCases, RoundTripFoundAndNot)
{
    SweepCase found;
    found.length_um = 1500;
    found.victim    = 1;
    found.rise      = true;
    found.pattern   = Pattern::out_of_phase_slow_fast;
    found.stage     = 533.123456e-12;
    found.path      = 701.987654e-12;
    found.found     = true;
    found.s         = -0.251234;
    found.path_at_s = 699.000049e-12;

    SweepCase missed;
    missed.length_um = 1500;
    missed.victim    = 1;
    missed.rise      = false;
    missed.pattern   = Pattern::in_phase_fast;
    missed.stage     = 281.5e-12;
    missed.path      = 431.25e-12;
    missed.found     = false;
    missed.s         = 0.5;
    missed.path_at_s = 400e-12;

    fs::path folder = fresh_folder("sweep_cases");
    std::string path = (folder / "sweep.tsv").string();
    write_sweep_cases(path, {found, missed});
    auto read = read_sweep_cases(path);

    ASSERT_EQ(read.size(), 2u);
    EXPECT_DOUBLE_EQ(read[0].length_um, 1500);
    EXPECT_EQ(read[0].victim, 1);
    EXPECT_TRUE(read[0].rise);
    EXPECT_EQ(read[0].pattern, Pattern::out_of_phase_slow_fast);
    EXPECT_NEAR(read[0].stage / pico, 533.1235, 1e-9);
    EXPECT_NEAR(read[0].path / pico, 701.9877, 1e-9);
    EXPECT_TRUE(read[0].found);
    EXPECT_NEAR(read[0].s, -0.2512, 1e-12);
    EXPECT_NEAR(read[0].path_at_s / pico, 699.0000, 1e-9);

    EXPECT_FALSE(read[1].rise);
    EXPECT_EQ(read[1].pattern, Pattern::in_phase_fast);
    EXPECT_NEAR(read[1].stage / pico, 281.5, 1e-9);
    EXPECT_NEAR(read[1].path / pico, 431.25, 1e-9);
    EXPECT_FALSE(read[1].found);
    EXPECT_EQ(read[1].s, 0.0);
    EXPECT_EQ(read[1].path_at_s, 0.0);

    EXPECT_TRUE(mentions(read_text(path), "\tno\t-\t-\n"));
    std::string again = (folder / "again.tsv").string();
    write_sweep_cases(again, read);
    EXPECT_EQ(read_text(again), read_text(path));
}

TEST(SweepCases, GoodHandWrittenFileReads)
{
    fs::path folder = fresh_folder("sweep_cases_good");
    auto sweeps = read_sweep_cases(write_text(folder, "sweep.tsv", sweep_header + sweep_found + sweep_missed));
    ASSERT_EQ(sweeps.size(), 2u);
    EXPECT_NEAR(sweeps[0].s, 1.25, 1e-12);
    EXPECT_FALSE(sweeps[1].found);
}

TEST(SweepCases, BadFilesThrow)
{
    fs::path folder = fresh_folder("sweep_cases_bad");
    EXPECT_TRUE(mentions(thrown_message([&] { read_sweep_cases((folder / "absent.tsv").string()); }), "absent.tsv"));

    std::string renamed = sweep_header;
    renamed.replace(renamed.find("uniform_s"), 9, "s");
    std::string extra = sweep_header.substr(0, sweep_header.size() - 1) + "\tnote\n";
    std::string tail  = sweep_found.substr(0, sweep_found.size() - 1);
    for (const BadFile& bad : std::vector<BadFile>{
             {"empty", "", "empty"},
             {"header only", sweep_header, "no sweep"},
             {"renamed column", renamed + sweep_found, ":1:"},
             {"extra column", extra + sweep_found, ":1:"},
             {"case header", "length_um\tvictim\tedge\tpattern\tstage_ps\tpath_ps\n" + sweep_found, ":1:"},
             {"short row", sweep_header + tail.substr(0, tail.rfind('\t')) + "\n", ":2: 8 fields"},
             {"long row", sweep_header + tail + "\t1\n", ":2: 10 fields"},
             {"found maybe", sweep_header + "1000\t1\trise\tin_phase\t300.0\t450.0\tmaybe\t-\t-\n", "neither yes"},
             {"found no with numbers", sweep_header + "1000\t1\trise\tin_phase\t300.0\t450.0\tno\t0.5\t440.0\n",
              "neither yes"},
             {"found no with one number", sweep_header + "1000\t1\trise\tin_phase\t300.0\t450.0\tno\t-\t440.0\n",
              "neither yes"},
             {"found yes with dashes", sweep_header + "1000\t1\trise\tin_phase\t300.0\t450.0\tyes\t-\t-\n", "'-'"},
             {"unparsed s", sweep_header + "1000\t1\trise\tin_phase\t300.0\t450.0\tyes\t0.5x\t440.0\n", "'0.5x'"},
             {"unparsed stage", sweep_header + "1000\t1\trise\tin_phase\tfast\t450.0\tno\t-\t-\n", "'fast'"},
             {"edge up", sweep_header + "1000\t1\tup\tin_phase\t300.0\t450.0\tno\t-\t-\n", "'up'"},
             {"glitch pattern", sweep_header + "1000\t1\trise\tglitch\t300.0\t450.0\tno\t-\t-\n", "glitch is a glitch"},
             {"zero length", sweep_header + "0\t1\trise\tin_phase\t300.0\t450.0\tno\t-\t-\n", "not positive"},
         })
        expect_sweep_file_throws(folder, bad);
}
