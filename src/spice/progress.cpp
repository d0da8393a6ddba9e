#include "spice/progress.h"

#include <sys/ioctl.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <iostream>

namespace kaptra::spice {

std::string duration_text(double seconds) {
    const long whole = std::max(1L, std::lround(seconds));
    if (whole < 90)
        return std::to_string(whole) + " s";
    const long minutes = (whole + 30) / 60;
    if (minutes < 90)
        return std::to_string(minutes) + " min";
    return std::to_string(minutes / 60) + " h " + std::to_string(minutes % 60) + " min";
}

std::string progress_line(const ProgressCounts& counts) {
    std::string line = counts.label + ": " + std::to_string(counts.done) + "/" + std::to_string(counts.total) +
                       " runs, " + std::to_string(counts.cached) + " cached, " + std::to_string(counts.failed) +
                       " failed";
    const int left = counts.total - counts.done;
    if (left > 0 && counts.runs > 0)
        line += ", about " + duration_text(counts.run_seconds / counts.runs * left) + " left";
    if (!counts.job.empty())
        line += "; " + counts.job;
    return line;
}

void Progress::begin(const std::string& label, int total, bool enabled) {
    *this = Progress();
    counts_.label = label;
    counts_.total = std::max(total, 0);
    active_ = true;
    enabled_ = enabled;
    terminal_ = enabled && isatty(STDERR_FILENO);
}

void Progress::end() {
    if (pool_running_)
        pool_stopped();
    if (shown_ || counts_.done > 0)
        show(true);
    active_ = false;
}

void Progress::expect(int jobs) {
    counts_.total = std::max(counts_.total, counts_.done + jobs);
}

void Progress::drop(int jobs) {
    counts_.total = std::max(counts_.done, counts_.total - jobs);
}

void Progress::found_cached() {
    ++counts_.cached;
    ++counts_.done;
    show(false);
}

void Progress::started(const std::string& job) {
    counts_.job = job;
    show(false);
}

void Progress::ended(bool failed) {
    ++counts_.done;
    ++counts_.runs;
    if (failed)
        ++counts_.failed;
    show(false);
}

void Progress::pool_started() {
    pool_running_ = true;
    pool_start_ = std::chrono::steady_clock::now();
}

void Progress::pool_stopped() {
    pool_seconds_ += std::chrono::duration<double>(std::chrono::steady_clock::now() - pool_start_).count();
    pool_running_ = false;
}

void Progress::show(bool last) {
    if (!enabled_)
        return;
    counts_.run_seconds = pool_seconds_;
    if (pool_running_)
        counts_.run_seconds +=
            std::chrono::duration<double>(std::chrono::steady_clock::now() - pool_start_).count();

    if (terminal_) {
        // A line wider than the terminal wraps, and \r would then rewrite only its last part.
        std::string line = progress_line(counts_);
        winsize size = {};
        if (ioctl(STDERR_FILENO, TIOCGWINSZ, &size) == 0 && size.ws_col > 1 && line.size() >= size.ws_col)
            line.resize(size.ws_col - 1);
        std::cerr << "\r" << line << "\x1b[K" << (last ? "\n" : "") << std::flush;
        shown_ = true;
        return;
    }

    const int tenth = counts_.total > 0 ? counts_.done * 10 / counts_.total : 10;
    if (last ? counts_.done == printed_done_ : tenth <= printed_tenth_)
        return;
    printed_tenth_ = tenth;
    printed_done_ = counts_.done;
    shown_ = true;
    std::cerr << progress_line(counts_) << std::endl;
}

}  // namespace kaptra::spice
