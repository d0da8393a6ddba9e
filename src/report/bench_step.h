#pragma once

#include <filesystem>
#include <string>

#include "config/config.h"

namespace kaptra::report {

namespace fs = std::filesystem;

struct BenchOptions {
    fs::path build_dir;          // results, runs, cache and prepared cells go below it
    int workers = 0;             // 0 keeps the configured pool
    fs::path committed_dir;      // empty: the committed reports are left alone
    std::string command_line;
};

// Error when dir, or the nearest part of it that exists, is not a folder, so that --report fails before
// any run. An empty dir passes.
void require_report_folder(const fs::path& dir);

// Benches of every net of config at one corner, with the report and CSV under the build folder and a
// line on stderr naming them with the run counts
void bench_corner(const config::Config& config, const std::string& corner, const BenchOptions& options);

}  // namespace kaptra::report
