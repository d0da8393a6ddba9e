#pragma once

#include <filesystem>
#include <string>

namespace kaptra::report {

namespace fs = std::filesystem;

// Results of one corner under the build folder: results/CORNER/report.md and arcs.csv
void write_corner_results(const fs::path& build_dir, const std::string& corner, const std::string& markdown,
                          const std::string& csv);

// The committed report of a corner, DIR/CORNER.md, written only when asked for
void write_committed_report(const fs::path& dir, const std::string& corner, const std::string& markdown);

}  // namespace kaptra::report
