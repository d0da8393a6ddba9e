#pragma once

#include <ostream>
#include <string>

#include "config/config.h"

namespace kaptra::surrogate {

// kaptra benchmark: the three bases of the net fitted once from the cache (the load), then count evaluations
// of one point of its rise anti-phase arc against one ngspice run of the same point without the cache,
// and the runs per arc against the sweep's 144 at the accuracy reached on the sweep. Prints the times
// and the ratios. Error when the sweep file of the net and corner is missing.
void benchmark_step(const config::Config& config, const std::string& net, const std::string& corner,
                    const std::filesystem::path& build_dir, int workers, int count, std::ostream& out);

}  // namespace kaptra::surrogate
