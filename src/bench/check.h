#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "bench/arc.h"

namespace kaptra::bench {

// Signoff sweep of every net at one corner
struct CheckResult {
    std::vector<EdgeRecord> edges;
    std::vector<GlitchRecord> glitches;
    int sense_violations = 0;
    double skew_err = 0;
    std::vector<Failure> failures;
    std::vector<std::string> lines;  // per-arc details for the log
    int runs = 0;
};

// Quiet and timing references of both phases of every edge and the glitch sweeps in one batch, then a
// sweep of the configured count of skews across each arc's window in a second
CheckResult run_check(Bench& bench);

// Skew error, failures, sense violations and the per-arc lines, once every run is in and the windows are set
void summarize_check(CheckResult& result, const std::vector<config::Net>& nets, const std::string& corner);

// Runs of run_check
int check_run_count(const config::Config& config);

// The figures that signoff reads, as "name = value" lines
std::string check_figures(const CheckResult& result);

// Signoff's bench at $SIGNOFF_CORNER under $SIGNOFF_HEADER and $SIGNOFF_NETLIST, working in $SIGNOFF_DIR
// with no cache: the figures go to out and the per-arc lines to log
void check_step(const config::Config& config, int workers, std::ostream& out, std::ostream& log);

}  // namespace kaptra::bench
