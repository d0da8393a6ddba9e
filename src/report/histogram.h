#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace kaptra::report {

namespace fs = std::filesystem;

struct HistogramSeries {
    std::string label;            // legend entry and CSV column, e.g. "scalar" or "waveform"
    std::vector<double> values;   // one per compared grid point
};

// Bins of width `bin` from 0 up to top, then one open bin [top, inf). A value equal to a lower edge goes
// in that bin. Edges are rounded to the nine significant digits the CSV carries, so a value typed as 0.3
// lands in the bin the CSV says starts at 0.3.
struct Histogram {
    std::vector<double> edges;                // lower edge of each bin, the last one equal to top
    std::vector<std::vector<int>> counts;     // counts[series][bin]
};

// Most bins below top
constexpr int max_histogram_bins = 1000;

// Largest PNG write_histogram accepts, in bytes, because the committed report keeps each under 50 KB
constexpr long max_histogram_png_bytes = 50000;

// Error for a negative, NaN or infinite value (naming the series and index), an empty series list, a
// series with no values or without a label, bin not above 0, or top not a whole number of bins above 0
Histogram bin_values(const std::vector<HistogramSeries>& series, double bin, double top);

// Header "bin_from,bin_to,<label>..." and one row a bin, the open bin's upper edge written as "inf".
// Error when the counts do not match the series or do not sum to each series' value count.
std::string histogram_csv(const std::vector<HistogramSeries>& series, const Histogram& histogram);

// Plots the counts with gnuplot from PATH (pngcairo, else png, 640x400, boxes side by side, y label
// "points") and writes the CSV beside it. Neither file is written when anything fails: gnuplot missing,
// exiting non-zero (its stderr tail is in the message), writing no PNG, or writing one over
// max_histogram_png_bytes.
void write_histogram(const fs::path& png, const fs::path& csv, const std::string& title,
                     const std::string& x_label, const std::vector<HistogramSeries>& series, double bin, double top);

}  // namespace kaptra::report
