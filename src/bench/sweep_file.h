#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "bench/case.h"
#include "bench/measure.h"

namespace kaptra::bench {

namespace fs = std::filesystem;

// One run of the direct sweep as the study reads it back, times in seconds from the victim input crossing
struct SweepRow {
    std::string set;              // quiet, timing, grounded, grid, step, search or glitch
    Case item;
    double delay = 0, slew = 0;   // receiver; unset on a double edge and in timing and glitch rows
    int crossings = 0;            // receiver crossings of its threshold in the direction of the edge
    bool double_edge = false;
    double first = 0, last = 0;   // first and last of those crossings
    double peak_near = 0, peak_far = 0;   // glitch rows, volts
    double skew = 0;              // measured at the input crossings
};

struct SweepFile {
    std::string net, corner;
    std::vector<SweepRow> rows;
};

extern const char* const sweep_sets[7];

SweepRow sweep_row(const std::string& set, const Measured& run);

// CSV with a fixed header, one row a run
std::string sweep_csv(const SweepFile& sweep);

// Error naming the file and line for a missing file, a header that differs, a row of the wrong width,
// an unknown set, kind, edge or phase, a value that is not a number, or rows of another net or corner
SweepFile read_sweep(const fs::path& path);
SweepFile parse_sweep(const std::string& text, const std::string& source);

}  // namespace kaptra::bench
