#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "bench/bench.h"
#include "bench/sweep_file.h"

namespace kaptra::bench {

// Skew intervals of one arc's grid (runs in skew order) that a finer step must cross: every neighbour pair
// whose crossing count or double-edge state differs, or when there is none, the pair whose delays differ
// most. Each interval is returned as the pair's indices.
std::vector<std::pair<size_t, size_t>> edge_intervals(const std::vector<Measured>& grid);

// Skews strictly inside (start, end) at step from start, none closer than a quarter step to end. Error when
// the step is not positive or an end is not finite.
std::vector<double> inner_steps(double start, double end, double step);

// Error naming a sweep pair whose slew or ratio is not on the axes, so that its grid points would not exist
void check_sweep_pairs(const config::Bench& settings);

// Direct sweep of one net at the bench's corner: references, grounded k = 0 and 2 and the glitch grid at
// every slew and ratio of the axes (a reduced net's own pairs only), the skew grid of every delay arc, and at the configured pairs the
// searched extremes and the finer steps across each edge
SweepFile run_study_sweep(Bench& bench, const config::Net& net);

// Runs that run_study_sweep expects of a net before the edges are known (each edge interval adds a few)
int study_sweep_run_count(const config::Config& config, const std::string& net);

// Nets and corners of the sweep and the study: the asked ones, else config/bench.toml's [sweep]. Error
// naming an unknown net or corner.
struct SweepSelection {
    std::vector<std::string> nets, corners;
};
SweepSelection sweep_selection(const config::Config& config, const std::vector<std::string>& nets,
                               const std::vector<std::string>& corners);

// kaptra sweep: each net at each corner, written to build_dir/sweep/CORNER/NET.csv with its run counts,
// time and commit in NET.source beside it
void sweep_step(const config::Config& config, const SweepSelection& selection, const fs::path& build_dir, int workers,
                std::ostream& log);

}  // namespace kaptra::bench
