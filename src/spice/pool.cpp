// ============================================================================
// pool.cpp   worker pool that runs simulation jobs
// ============================================================================
#include "spice/pool.h"

#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <mutex>
#include <thread>

#include <fmt/format.h>

#include "spice/deck.h"

namespace fs = std::filesystem;

namespace bm::spice {

void Profile::add(const Profile& other)
{
    load += other.load;
    points += other.points;
    transient += other.transient;
    reached += other.reached;
    limit += other.limit;
    profiled += other.profiled;
    unprofiled += other.unprofiled;
}

std::string profile_text(const Profile& profile)
{
    std::string text = fmt::format("load {:.1f} s, points {:.1f} s, transient {:.1f} s", profile.load,
                                   profile.points, profile.transient);
    if (profile.limit > 0)
        text += fmt::format(", {:.0f}% of the stop limits", 100 * profile.reached / profile.limit);
    if (profile.unprofiled > 0)
        text += fmt::format(", {} points unprofiled", profile.unprofiled);
    return text;
}

JobContext::JobContext(int worker, const std::string& run_dir, const std::string& deck_text,
                       const Cache& cache, const PoolSettings& settings,
                       std::unique_ptr<Session>& session)
    : worker_(worker), run_dir_(run_dir), deck_(deck_text), cache_(cache), settings_(settings),
      session_(session)
{
    includes_hash_ = included_files_hash(deck_text, run_dir);
}

// A new circuit is loaded only when the netlist changes or the session is full
void JobContext::open_session()
{
    if (!session_ || session_->deck_text() != deck_
        || session_->points_run() >= settings_.points_per_session) {
        session_.reset();
        session_ = std::make_unique<Session>(run_dir_, deck_, settings_.spiceinit);
        ++loads_;
        profile_.load += session_->load_seconds();
    }
}

// A session that fails is dropped, so the next point loads a fresh one
std::string JobContext::run_point(const PointRequest& point)
{
    open_session();
    std::string log;
    try {
        log = session_->run(point);
    } catch (const std::exception& error) {
        session_.reset();
        throw MeasureError(error.what());
    }
    ++simulated_;

    const Session::PointCost& cost = session_->last_cost();
    profile_.points += cost.wall;
    if (std::isfinite(cost.transient) && std::isfinite(cost.reached)) {
        profile_.transient += cost.transient;
        profile_.reached += cost.reached;
        profile_.limit += point.tstop;
        ++profile_.profiled;
    } else {
        ++profile_.unprofiled;
    }
    return log;
}

Measures JobContext::measure(const PointRequest& point)
{
    std::vector<std::string> expected = measure_names(point);
    std::string key = Cache::key(deck_, point_text(point), includes_hash_,
                                 ngspice_version() + "\n" + settings_.spiceinit);

    // Cached points must still hold every expected measure
    if (auto cached = cache_.load(key)) {
        bool complete = true;
        for (const auto& name : expected)
            complete = complete && cached->count(name);
        if (complete) {
            ++cached_;
            return *cached;
        }
        std::error_code ignored;
        fs::remove(cache_.path(key), ignored);
    }

    std::string log = run_point(point);
    Measures measures = parse_measures(log, expected);
    cache_.store(key, measures);
    return measures;
}

JobContext::Traced JobContext::trace(const PointRequest& point)
{
    if (point.waveforms.empty())
        throw MeasureError("a traced point names no waveform");
    // A file left by the previous point must not pass for this one's
    fs::path file = fs::path(run_dir_) / point.waveform_file;
    std::error_code ignored;
    fs::remove(file, ignored);

    // The file must reach the run's own last time, which a measured stop
    // sets short of tstop
    PointRequest request = point;
    request.measures.push_back({traced_end, "time", true});
    std::string log = run_point(request);

    Traced traced;
    traced.measures = parse_measures(log, measure_names(request));
    double end = traced.measures.at(traced_end);
    if (!(end > 0 && end <= point.tstop * (1 + print_tolerance)))
        throw MeasureError(fmt::format("the run ends at {:g} s, outside 0 to its tstop {:g} s", end, point.tstop),
                           traced.measures);
    try {
        traced.waves = read_wrdata(file.string(), point.waveforms, std::min(end, point.tstop));
    } catch (const std::exception& error) {
        throw MeasureError(error.what(), traced.measures);
    }
    return traced;
}

std::vector<JobOutcome> run_jobs(const std::vector<Job>& jobs, const PoolSettings& settings)
{
    std::vector<JobOutcome> outcomes(jobs.size());
    Cache cache(settings.cache_folder);
    std::atomic<size_t> next{0};
    std::mutex print_mutex;
    int done = 0;
    int failed = 0;

    // Version read once before the workers start
    ngspice_version();

    auto worker = [&](int index) {
        std::string run_dir = (fs::path(settings.run_root) / fmt::format("w{}", index)).string();
        fs::create_directories(run_dir);
        std::unique_ptr<Session> session;

        while (true) {
            size_t job_index = next++;
            if (job_index >= jobs.size())
                break;
            const Job& job = jobs[job_index];
            JobOutcome& outcome = outcomes[job_index];
            auto start = std::chrono::steady_clock::now();

            try {
                JobContext context(index, run_dir, job.deck_text, cache, settings, session);
                try {
                    job.body(context);
                    outcome.ok = true;
                } catch (const std::exception& error) {
                    outcome.error = error.what();
                }
                outcome.points_simulated = context.points_simulated();
                outcome.points_cached    = context.points_cached();
                outcome.model_loads      = context.model_loads();
                outcome.profile          = context.profile();
            } catch (const std::exception& error) {
                outcome.error = error.what();
            }
            outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

            // Progress line
            std::lock_guard<std::mutex> lock(print_mutex);
            ++done;
            if (!outcome.ok)
                ++failed;
            if (!settings.quiet)
                std::printf("[%d/%zu done, %d failed] %s: %d simulated, %d cached, %d loads, %.1f s (%s)%s\n",
                            done, jobs.size(), failed, job.name.c_str(), outcome.points_simulated,
                            outcome.points_cached, outcome.model_loads, outcome.seconds,
                            profile_text(outcome.profile).c_str(), outcome.ok ? "" : " FAILED");
            std::fflush(stdout);
        }
    };

    int count = std::max(1, settings.workers);
    std::vector<std::thread> threads;
    for (int index = 0; index < count; ++index)
        threads.emplace_back(worker, index);
    for (auto& thread : threads)
        thread.join();
    return outcomes;
}

}  // namespace bm::spice
