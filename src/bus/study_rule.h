// ============================================================================
// study_rule.h   switch-factor study over the study lengths
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "bus/patterns.h"

namespace bm::bus {

// One candidate's playback of one coupled case
struct CandidatePlayback {
    bool   ok    = false;   // S found at every node and played back
    double stage = 0;       // s
    double path  = 0;       // s
    double ratio = 0;       // stage-delay error over max(5%, 2 ps)
};

// One delay case of one study length
struct StudyCase {
    double  length_um = 0;
    int     victim    = 0;
    bool    rise      = true;
    Pattern pattern   = Pattern::quiet;
    double  stage     = 0;   // s, coupled
    double  path      = 0;   // s, coupled
    std::vector<CandidatePlayback> candidates;
};

struct StudyTable {
    std::vector<std::string> candidates;
    std::vector<StudyCase>   cases;
};

// cases.tsv of one length: a header "length_um victim edge pattern stage_ps
// path_ps" then NAME_stage_ps NAME_path_ps NAME_ratio for every candidate,
// and one row a case, "failed" in the three columns of a candidate that
// failed. A missing file, a wrong header, a row of the wrong width or an
// unparsed value throws.
void write_study_cases(const std::string& path, const StudyTable& table);
StudyTable read_study_cases(const std::string& path);

// Tables of several lengths joined; their candidate lists must agree, and a
// case that two tables both hold throws
StudyTable join_study_tables(const std::vector<StudyTable>& tables);

// A victim and edge
using VictimKey = std::pair<int, bool>;

// Patterns that a victim's SPEF files can stand for at one length: the
// smallest and largest coupled stage delay, with every pattern within
// max(1%, 2 ps) of either, in the order of delay_patterns()
std::vector<Pattern> spef_patterns(const std::vector<PatternDelay>& delays);

// Scored patterns of each victim and edge: the SPEF patterns at any length.
// Every length must hold every delay pattern of the victim and edge once,
// or the study is incomplete and this throws.
std::map<VictimKey, std::vector<Pattern>> scored_patterns(const StudyTable& table);

struct CandidateScore {
    std::string name;
    double      worst_scored = 0;   // over every scored pattern at every length
    double      worst_all    = 0;   // over every case
    int         failures     = 0;   // cases where the candidate failed
    int         scored_cases = 0;   // cases that worst_scored is taken over
    int         all_cases    = 0;   // cases that worst_all is taken over
};

// Each candidate's worst ratios. A table without a case, or without a case
// of a scored pattern, throws, so no maximum is taken over no value.
std::vector<CandidateScore> score_candidates(const StudyTable& table,
                                             const std::map<VictimKey, std::vector<Pattern>>& scored);

// The rule: least worst_scored among the candidates that never failed, ties
// to the least worst_all, then to the earlier entry. No eligible candidate
// throws.
size_t study_pick(const std::vector<CandidateScore>& scores);

// One uniform-S sweep of the middle victim
struct SweepCase {
    double  length_um = 0;
    int     victim    = 0;
    bool    rise      = true;
    Pattern pattern   = Pattern::quiet;
    double  stage     = 0;   // s, coupled
    double  path      = 0;   // s, coupled
    bool    found     = false;
    double  s         = 0;   // uniform S whose playback matches the stage delay
    double  path_at_s = 0;   // s, played-back path delay at that S
};

// sweep.tsv of one length, with the same failures as the cases file
void write_sweep_cases(const std::string& path, const std::vector<SweepCase>& sweeps);
std::vector<SweepCase> read_sweep_cases(const std::string& path);

// The study's report over every length: the scored patterns, the worst
// ratio of each candidate per scored pattern and length, the scores, the
// pick, and the uniform sweep on the scored patterns of the middle victim.
// Tables are reStructuredText. Returns the pick's name.
std::string write_study_report(const std::string& path, const StudyTable& table,
                               const std::vector<SweepCase>& sweeps, const std::string& frozen);

// The `study` command: cases.tsv and sweep.tsv of every run folder, one a
// length, into one report; returns the pick's name
std::string run_study(const std::vector<std::string>& runs, const std::string& report, const std::string& frozen);

}  // namespace bm::bus
