#pragma once

#include <filesystem>
#include <ostream>
#include <string>

#include "bench/study_sweep.h"
#include "config/config.h"

namespace kaptra::report {

namespace fs = std::filesystem;

// kaptra study: both bases of each selected net and corner fitted and scored against build_dir/sweep,
// the lines of each arc to out, the per-point CSVs under build_dir/study, and the tables, CSV and
// histograms into report_dir. Every sweep file and its run record are read before any run; a missing
// one is an Error naming it.
void study_step(const config::Config& config, const bench::SweepSelection& selection, const fs::path& build_dir,
                int workers, const fs::path& report_dir, const std::string& command_line, std::ostream& out);

}  // namespace kaptra::report
