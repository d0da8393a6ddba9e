#include <algorithm>
#include <atomic>
#include <chrono>
#include <iostream>
#include <map>
#include <mutex>
#include <thread>

#include "error.h"
#include "files.h"
#include "spice/cache.h"
#include "spice/process.h"
#include "spice/spice.h"
#include "text.h"

namespace kaptra::spice {

namespace {

constexpr int log_tail_lines = 15;

fs::path worker_folder(const fs::path& run_root, int worker) {
    return run_root / ("w" + std::to_string(worker));
}

void prepare_workers(const RunnerOptions& options, const std::string& spiceinit) {
    for (int worker = 0; worker < options.workers; ++worker) {
        const fs::path folder = worker_folder(options.run_root, worker);
        std::error_code code;
        fs::create_directories(folder, code);
        if (code)
            throw Error("cannot create worker folder " + folder.string() + ": " + code.message());
        files::write(folder / ".spiceinit", spiceinit);
    }
}

std::string tail(const std::string& log, int count) {
    const auto lines = text::split_lines(log);
    const size_t start = lines.size() > static_cast<size_t>(count) ? lines.size() - count : 0;
    std::string result;
    for (size_t i = start; i < lines.size(); ++i)
        result.append("    ").append(lines[i]).append("\n");
    return result;
}

std::string first_error_line(const std::string& log) {
    for (const auto line : text::split_lines(log))
        if (line.find("Error") != std::string_view::npos || line.find("error:") != std::string_view::npos ||
            line.find("Timestep too small") != std::string_view::npos ||
            line.find("can't find model") != std::string_view::npos)
            return std::string(text::trim(line));
    return "";
}

// Runs one job in a worker folder and returns the output text; throws Error on any sign of failure.
// cpu_seconds gets the CPU of ngspice as soon as it has ended, failed runs included.
std::string run_job(const fs::path& folder, const std::string& program, const Job& job, const OutputCheck& check,
                    double& cpu_seconds) {
    const fs::path deck = folder / "deck.sp";
    const fs::path log = folder / "run.log";
    const fs::path output = folder / job.output_file;

    files::write(deck, job.deck);
    std::error_code code;
    fs::remove(output, code);
    if (fs::exists(output))
        throw Error("job " + job.name + ": cannot remove the old output " + output.string());

    const process::Exit ended = process::run_ngspice(folder, program);
    const int status = ended.status;
    cpu_seconds = ended.cpu_seconds;

    const std::string log_text = fs::is_regular_file(log) ? files::read(log, "ngspice log") : "";
    std::string raw;
    std::string reason;
    const std::string error_line = first_error_line(log_text);
    if (status != 0) {
        reason = "ngspice exited with status " + std::to_string(status);
        if (!error_line.empty())
            reason += " (\"" + error_line + "\")";
    } else if (!error_line.empty()) {
        reason = "log reports \"" + error_line + "\"";
    } else if (!fs::is_regular_file(output)) {
        reason = "no output file " + output.string();
    } else if ((raw = files::read(output, "ngspice output")).empty()) {
        reason = "empty output file " + output.string();
    } else {
        try {
            reason = short_output(raw, check, output.string());
        } catch (const Error& error) {
            reason = error.what();
        }
    }
    if (reason.empty())
        return raw;

    throw Error("ngspice run of job " + job.name + " failed: " + reason + "\n  deck: " + deck.string() +
                "\n  last lines of " + log.string() + ":\n" + tail(log_text, log_tail_lines));
}

}  // namespace

Runner::Runner(RunnerOptions options) : options_(std::move(options)) {
    if (options_.workers < 1 || options_.workers > process::max_children)
        throw Error("the ngspice runner takes 1 to " + std::to_string(process::max_children) + " workers, got " +
                    std::to_string(options_.workers));
    if (options_.osdi.empty())
        throw Error("no OSDI file given for the ngspice workers");
    options_.run_root = fs::absolute(options_.run_root).lexically_normal();
    options_.cache_dir = fs::absolute(options_.cache_dir).lexically_normal();
    options_.osdi = fs::absolute(options_.osdi).lexically_normal();
    osdi_bytes_hash_ = sha256_hex(files::read(options_.osdi, "OSDI file"));

    spiceinit_ = "set num_threads=1\n"
                 "set ng_nomodcheck\n"
                 "set norefvalue\n"
                 "osdi " + options_.osdi.string() + "\n";
    version_ = process::read_version(options_.ngspice);
    prepare_workers(options_, spiceinit_);

    stats_.stale_removed = cache::remove_stale_temporaries(options_.cache_dir);
    if (stats_.stale_removed > 0)
        std::cerr << "ngspice cache: removed " << stats_.stale_removed << " temporary file"
                  << (stats_.stale_removed == 1 ? "" : "s") << " left by ended kaptra processes in "
                  << options_.cache_dir.string() << "\n";
}

std::string run_counts(const RunnerStats& stats) {
    return std::to_string(stats.runs) + " ngspice runs, " + std::to_string(stats.cached) +
           " from cache entries of earlier runs, " + std::to_string(stats.repeated) + " repeats within this run";
}

std::string Runner::cache_key(const Job& job) const {
    // Decks run inside a worker folder and relative includes resolve from there. All worker folders
    // sit at the same depth, which lets w0 stand for every one of them.
    std::string material = "deck\n" + expand_includes(job.deck, worker_folder(options_.run_root, 0));
    material += "osdi sha256 " + osdi_bytes_hash_ + "\n";
    material += "spiceinit\n" + spiceinit_;
    material += "version " + version_ + "\n";
    return sha256_hex(material);
}

void Runner::start_step(const std::string& label, int total_jobs) {
    if (progress_.active())
        progress_.end();
    progress_.begin(label, total_jobs, options_.progress);
}

void Runner::skip_jobs(int count) {
    if (progress_.active())
        progress_.drop(count);
}

void Runner::finish_step() {
    if (progress_.active())
        progress_.end();
}

std::vector<JobResult> Runner::run(const std::vector<Job>& jobs) {
    struct Timer {
        std::chrono::steady_clock::time_point start;
        double& seconds;
        ~Timer() { seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(); }
    } timer{std::chrono::steady_clock::now(), stats_.seconds};

    const bool own_step = !progress_.active();
    if (own_step)
        progress_.begin("ngspice", static_cast<int>(jobs.size()), options_.progress);
    struct StepEnd {
        Progress& progress;
        bool own;
        ~StepEnd() {
            if (own)
                progress.end();
        }
    } step_end{progress_, own_step};
    progress_.expect(static_cast<int>(jobs.size()));

    std::vector<JobResult> results(jobs.size());
    std::vector<std::string> keys(jobs.size());
    std::vector<OutputCheck> checks(jobs.size());
    std::vector<size_t> pending;
    std::vector<std::pair<size_t, size_t>> repeats;  // job, earlier job of this batch with its key
    std::map<std::string, size_t> batch_keys;

    // cache lookup
    for (size_t i = 0; i < jobs.size(); ++i) {
        if (jobs[i].output_file.empty() || fs::path(jobs[i].output_file).has_parent_path())
            throw Error("job " + jobs[i].name + ": output file must be a plain file name, got \"" +
                        jobs[i].output_file + "\"");
        try {
            checks[i] = output_check(jobs[i]);
            if (!jobs[i].use_cache) {
                pending.push_back(i);
                continue;
            }
            keys[i] = cache_key(jobs[i]);
            if (const auto earlier = batch_keys.find(keys[i]); earlier != batch_keys.end()) {
                // A repeat takes the earlier job's output unchecked, so both must expect the same rows.
                if (jobs[i].expected_rows != jobs[earlier->second].expected_rows)
                    throw Error("the same deck as job " + jobs[earlier->second].name + " with expected_rows " +
                                std::to_string(jobs[i].expected_rows) + " instead of " +
                                std::to_string(jobs[earlier->second].expected_rows));
                repeats.emplace_back(i, earlier->second);
                continue;
            }
            batch_keys.emplace(keys[i], i);
            const fs::path path = cache::entry_path(options_.cache_dir, keys[i]);
            if (fs::exists(path)) {
                cache::Entry entry = cache::read_entry(path, keys[i], checks[i]);
                results[i].raw = std::move(entry.raw);
                results[i].cpu_seconds = entry.cpu_seconds;
                const bool seen = seen_keys_.count(keys[i]) > 0;
                results[i].cached = !seen;
                results[i].repeated = seen;
                ++(seen ? stats_.repeated : stats_.cached);
                seen_keys_.insert(keys[i]);
                progress_.found_cached();
                continue;
            }
        } catch (const Error& error) {
            throw Error("job " + jobs[i].name + ": " + error.what());
        }
        pending.push_back(i);
    }

    // Repeats of a batch take the result of the job they repeat, once it has one
    const auto fill_repeats = [&] {
        for (const auto& [repeat, earlier] : repeats) {
            results[repeat].raw = results[earlier].raw;
            results[repeat].cpu_seconds = results[earlier].cpu_seconds;
            results[repeat].repeated = true;
            ++stats_.repeated;
            progress_.found_cached();
        }
    };
    if (pending.empty()) {
        fill_repeats();
        return results;
    }

    prepare_workers(options_, spiceinit_);
    process::StopChildrenOnSignal stop_children;

    // worker pool
    std::mutex mutex;
    std::atomic<size_t> next{0};
    std::atomic<bool> stop{false};
    std::vector<std::pair<size_t, std::string>> failures;

    auto work = [&](int worker) {
        const fs::path folder = worker_folder(options_.run_root, worker);
        while (!stop) {
            const size_t slot = next++;
            if (slot >= pending.size() || stop)
                return;
            const size_t index = pending[slot];
            {
                std::lock_guard<std::mutex> lock(mutex);
                ++stats_.runs;
                progress_.started(jobs[index].name);
            }

            std::string failure;
            double cpu_seconds = 0;
            try {
                std::string raw = run_job(folder, options_.ngspice, jobs[index], checks[index], cpu_seconds);
                if (jobs[index].use_cache)
                    cache::write_entry(cache::entry_path(options_.cache_dir, keys[index]), keys[index], raw,
                                       cpu_seconds);
                results[index].raw = std::move(raw);
                results[index].cpu_seconds = cpu_seconds;
            } catch (const std::exception& error) {
                failure = error.what();
            }

            std::lock_guard<std::mutex> lock(mutex);
            stats_.cpu_seconds += cpu_seconds;
            progress_.ended(!failure.empty());
            if (!failure.empty()) {
                // The failed worker takes no further job, which keeps its deck.sp and run.log for inspection.
                ++stats_.failed;
                failures.emplace_back(index, failure);
                stop = true;
                return;
            }
        }
    };

    const int thread_count = std::min<int>(options_.workers, static_cast<int>(pending.size()));
    std::vector<std::thread> threads;
    progress_.pool_started();
    {
        process::BlockStopSignals blocked;
        for (int worker = 0; worker < thread_count; ++worker)
            threads.emplace_back(work, worker);
    }
    for (auto& thread : threads)
        thread.join();
    progress_.pool_stopped();

    // Jobs are taken in list order, so every job before a failed one has been run, and the first
    // failure in the list is the one we report.
    if (!failures.empty()) {
        std::sort(failures.begin(), failures.end());
        std::string message = failures.front().second;
        if (failures.size() > 1)
            message += "  (" + std::to_string(failures.size() - 1) + " more job(s) failed as well)\n";
        throw Error(message);
    }
    for (size_t index : pending)
        if (jobs[index].use_cache)
            seen_keys_.insert(keys[index]);
    fill_repeats();
    return results;
}

}  // namespace kaptra::spice
