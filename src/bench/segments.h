#pragma once

#include <ostream>
#include <string>

#include "bench/bench.h"

namespace kaptra::bench {

// Quiet anti-phase rise delay of a net at the report's slew and ratio for each configured segment count,
// printed as it runs; returns the count chosen by the convergence rule
int sweep_segments(Bench& bench, const config::Net& net, std::ostream& log);

// kaptra segments: the sweep at one corner with the kit's own cells, results cached under build_dir
void segments_step(const config::Config& config, const std::string& net, const std::string& corner,
                   const fs::path& build_dir, int workers, std::ostream& log);

}  // namespace kaptra::bench
