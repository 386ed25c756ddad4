// ============================================================================
// run.h   cases, records and figures of one bus run
// ============================================================================
#pragma once

#include <functional>
#include <map>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "bus/bench.h"
#include "bus/bus.h"
#include "bus/chain.h"
#include "bus/hand_sums.h"
#include "bus/network.h"
#include "bus/patterns.h"
#include "bus/study.h"
#include "bus/study_rule.h"
#include "bus/switch_factor.h"
#include "kit/corner.h"
#include "kit/kit_library.h"
#include "spice/pool.h"

namespace bm::bus {

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

struct BusCase {
    int     victim  = 1;
    bool    rise    = true;   // victim edge; for a glitch, the neighbours' edge
    Pattern pattern = Pattern::quiet;
};

// rise or fall, and for a glitch the held level, low or high
std::string edge_name(const BusCase& run);

// "b2 rise out_of_phase_fast"
std::string case_name(const BusCase& run);

// What one candidate made of a delay case
struct CandidateResult {
    bool                          ok = true;   // S found at every node and played back
    std::string                   error;
    std::vector<NeighbourFactors> factors;
    LoopCapacitance               loop;
    double                        playback_stage = 0;
    double                        playback_path  = 0;
    double                        ratio          = 0;   // stage-delay error over the bound's scale
};

// A switching neighbour's slew over the victim's along the wire
struct NeighbourSkew {
    int    bit    = 0;
    Source source = Source::held;
    double ratio  = 0;
};

// One coupled case from its run to its playback. Every step that fails
// records its failure through fail(), and a failed case takes no later step.
struct CaseRecord {
    explicit CaseRecord(const BusCase& of) : run(of) {}

    BusCase     run;
    bool        ok = true;
    std::string error;                         // step and reason of the first failure
    RunOutcome  outcome;
    bool        played = false;
    std::vector<CandidateResult> candidates;   // in the run's candidate order
    std::vector<NeighbourSkew>   along;

    void fail(const std::string& step, const std::string& reason);

    // A Thevenin neighbour whose ratio along the wire lies inside the band
    bool not_skewed_along_wire() const;
};

// Runs body and records an exception as the case's failure in step; a case
// that has already failed is left alone
void guarded(CaseRecord& record, const std::string& step, const std::function<void()>& body);

// The uniform-S sweep of one delay case of the middle victim
struct SweepRecord {
    explicit SweepRecord(const CaseRecord* of) : record(of) {}

    const CaseRecord*   record;
    bool                ok = false;
    std::string         error;
    std::vector<double> stage;   // s, per sweep value
    std::vector<double> path;
    UniformMatch        match;
};

// Victim quiet figures of one victim and edge
struct QuietFigures {
    double t_x       = 0;
    double slew      = 0;   // far end
    double near_slew = 0;   // driver output, the skew rule's reference
};

// SPEF patterns of one victim and edge at this length
struct Pick {
    int                  victim = 0;
    bool                 rise   = true;
    std::vector<Pattern> patterns;
    const CaseRecord*    fastest = nullptr;
    const CaseRecord*    slowest = nullptr;
    std::string          note;   // why no pattern was chosen
};

struct Cost {
    int            runs    = 0;
    int            loads   = 0;
    double         seconds = 0;
    spice::Profile profile;

    void add(const std::vector<spice::JobOutcome>& outcomes);
};

// ----------------------------------------------------------------------------
// Context and results
// ----------------------------------------------------------------------------

// What every step of a run reads: settings, kit, corner, geometry, network
struct BusContext {
    BusSettings            settings;
    kit::Kit               kit;
    kit::Corner            corner;
    std::string            corner_name;   // canonical
    std::string            tech_file;     // Magic's
    std::vector<std::string> liberty_files;   // driver and load, for the SPEF check
    BusGeometry            geometry;
    std::string            folder;
    Extraction             extraction;
    BenchSetup             setup;
    spice::PoolSettings    pool;
    int                    workers = 1;
    std::vector<Candidate> candidates;    // every candidate in the study, else the frozen definition
    size_t                 frozen = 0;    // its index in candidates
    int                    segments = 0;
    ChainNetwork           network;
    std::string            deck;
};

// Everything a run measured, for the report
struct BusRun {
    HandComparison                          hand;
    std::vector<std::pair<int, double>>     convergence;   // segments, far-end delay
    std::vector<CaseRecord>                 quiet_cases;
    std::vector<CaseRecord>                 cases;          // delay and glitch, quiet excepted
    std::vector<CaseRecord>                 half_step;      // middle victim rising, half the maximum step
    std::vector<SkewRun>                    skew;
    std::map<std::pair<int, bool>, QuietFigures> quiet;
    std::map<std::tuple<int, int, bool>, double> slow_ohm;
    std::vector<CaseRecord*>                delay_cases;    // quiet and delay, in report order
    std::vector<double>                     sweep;
    std::vector<double>                     sweep_clamped;  // sweep values with a node clamped at 0
    std::vector<SweepRecord>                sweeps;
    std::vector<Pick>                       picks;
    std::vector<CandidateScore>             scores;         // this length's, SPEF patterns scored
    bool                                    study_complete = true;
    std::string                             spef_check;     // empty when OpenSTA read every file cleanly
    std::vector<std::string>                spef_files;
    Cost                                    cost;
    double                                  seconds = 0;
};

// Kit, corner, bench and pool of the settings; reads the kit and corner only
BusContext open_context(const BusSettings& settings);

// Slew along the wire and every candidate's S from each case's coupled
// waveforms. A case whose frozen definition fails is failed.
void measure_switch_factors(const BusContext& context, const std::vector<CaseRecord*>& cases);

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------

// Each throws on an empty list, so a figure over no value never reads as 0
double median(std::vector<double> values);
double largest(const std::vector<double>& values);
double worst_signed(const std::vector<double>& values);   // largest magnitude, sign kept

// Least and greatest node value and Elmore-weighted mean of S over a set of
// neighbour summaries; throws on an empty set
struct SwitchRange {
    double low       = 0;
    double high      = 0;
    double mean_low  = 0;
    double mean_high = 0;
};
SwitchRange switch_range(const std::vector<SwitchSummary>& summaries);

// Stage and path delays of a case at the full and at half the maximum step,
// against the cell step check's limit; empty when both agree
std::string time_step_disagreement(const RunOutcome& full, const RunOutcome& half);

// The middle victim's full-step case of a half-step check, or nullptr
const CaseRecord* full_step_case(const BusRun& run, const CaseRecord& check);

// ----------------------------------------------------------------------------
// Verdict
// ----------------------------------------------------------------------------

// One row of the skew check: a source against one victim and edge that it
// stands beside; a source whose run failed gives one row, victim -1
struct SkewRow {
    const SkewRun* entry     = nullptr;
    int            victim    = -1;
    bool           rise      = true;
    double         ratio     = 0;   // near end, judged
    double         far_ratio = 0;   // far end, printed
    bool           met       = false;
};
std::vector<SkewRow> skew_rows(const BusContext& context, const BusRun& run);

// One line a failure: every failed case, skew miss, time-step miss and an
// incomplete study or SPEF check
std::vector<std::string> run_failures(const BusContext& context, const BusRun& run);

// Exit status of the command: 0, or 2 when anything failed
int bus_exit_status(const BusContext& context, const BusRun& run);

}  // namespace bm::bus
