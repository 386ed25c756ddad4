// ============================================================================
// pool.h   worker pool that runs simulation jobs
// ============================================================================
#pragma once

#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "spice/cache.h"
#include "spice/measure.h"
#include "spice/session.h"
#include "spice/waveform.h"

namespace bm::spice {

constexpr const char* traced_end = "t_end";

// Where a job's wall time went, in seconds. The points' own time splits
// into ngspice's transient and the rest (alters, measures, output); a point
// whose log held no profile lines is counted apart.
struct Profile {
    double load       = 0;   // circuits loaded
    double points     = 0;   // point commands, sent to sentinel
    double transient  = 0;   // ngspice's transient analysis time
    double reached    = 0;   // simulated time the transients reached
    double limit      = 0;   // their stop limits, tstop
    int    profiled   = 0;
    int    unprofiled = 0;

    void add(const Profile& other);
};

struct PoolSettings {
    int         workers            = 2;
    std::string run_root           = "build/run";
    std::string cache_folder       = "build/cache";
    int         points_per_session = 5000;
    std::string spiceinit;                  // written as .spiceinit beside every deck
    bool        quiet              = false;
};

// What a job body sees: measures for points on its deck, from the cache or
// from the worker's open session
class JobContext {
public:
    JobContext(int worker, const std::string& run_dir, const std::string& deck_text,
               const Cache& cache, const PoolSettings& settings,
               std::unique_ptr<Session>& session);

    // Every measure the point names, or MeasureError; the log is kept in the run folder
    Measures measure(const PointRequest& point);

    // The measures and the named node waveforms of a point, always simulated
    // because the cache holds no waveforms; a missing, garbled or short file
    // throws. The measures also hold traced_end, the run's last time.
    struct Traced {
        Measures  measures;
        Waveforms waves;
    };
    Traced trace(const PointRequest& point);

    int worker() const { return worker_; }
    int points_simulated() const { return simulated_; }
    int points_cached() const { return cached_; }
    int model_loads() const { return loads_; }
    const Profile& profile() const { return profile_; }

private:
    void        open_session();
    std::string run_point(const PointRequest& point);

    int                       worker_;
    std::string               run_dir_;
    std::string               deck_;
    std::string               includes_hash_;
    const Cache&              cache_;
    const PoolSettings&       settings_;
    std::unique_ptr<Session>& session_;
    int simulated_ = 0;
    int cached_    = 0;
    int loads_     = 0;
    Profile profile_;
};

struct Job {
    std::string                       name;
    std::string                       deck_text;
    std::function<void(JobContext&)>  body;
};

struct JobOutcome {
    bool        ok = false;
    std::string error;
    int         points_simulated = 0;
    int         points_cached    = 0;
    int         model_loads      = 0;
    double      seconds          = 0;
    Profile     profile;
};

// "load 6.9 s, points 23.1 s, transient 14.0 s, 41% of the stop limits"
std::string profile_text(const Profile& profile);

// Jobs are taken in list order by the first free worker; each worker has its
// own run folder run_root/wK and its own session. Outcomes are in list order.
std::vector<JobOutcome> run_jobs(const std::vector<Job>& jobs, const PoolSettings& settings);

}  // namespace bm::spice
