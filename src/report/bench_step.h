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

// Benches of every net at one corner, with the report and CSV under the build folder
void bench_corner(const config::Config& config, const std::string& corner, const BenchOptions& options);

}  // namespace kaptra::report
