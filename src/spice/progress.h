#pragma once

#include <chrono>
#include <string>

namespace kaptra::spice {

struct ProgressCounts {
    std::string label;        // step label: bench tt
    int total = 0;
    int done = 0;             // cached, finished and failed jobs
    int cached = 0;
    int failed = 0;
    int runs = 0;             // ngspice runs ended in the step
    double run_seconds = 0;   // wall time of the worker pool over those runs
    std::string job;          // name of the job last started
};

// "bench tt: 35/172 runs, 10 cached, 0 failed, about 2 min left; NAME". The time left is the pool's
// wall time per ended run times the jobs not done, and is left out until a run has ended.
std::string progress_line(const ProgressCounts& counts);

// Rounded for the progress line: "45 s", "12 min", "2 h 5 min"
std::string duration_text(double seconds);

// Progress of one step on stderr. A terminal gets one line rewritten in place; a log gets a plain
// line about every tenth of the total and one at the end.
class Progress {
public:
    void begin(const std::string& label, int total, bool enabled);
    void end();
    bool active() const { return active_; }

    void expect(int jobs);    // a batch arrives and the total grows when it must
    void drop(int jobs);      // planned jobs that will not run after all
    void found_cached();
    void started(const std::string& job);
    void ended(bool failed);
    void pool_started();
    void pool_stopped();

private:
    void show(bool last);

    ProgressCounts counts_;
    bool active_ = false;
    bool enabled_ = false;
    bool terminal_ = false;
    bool shown_ = false;
    int printed_tenth_ = 0;
    int printed_done_ = -1;
    bool pool_running_ = false;
    double pool_seconds_ = 0;
    std::chrono::steady_clock::time_point pool_start_;
};

}  // namespace kaptra::spice
