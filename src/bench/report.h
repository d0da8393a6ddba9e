#pragma once

#include <string>

#include "bench/bench.h"

namespace kaptra::bench {

struct ReportSource {
    std::string command;
    std::string commit;
    std::string ngspice;
    std::string wire;
    int runs = 0, cached = 0;
    double seconds = 0;
};

// Short Markdown report of one corner
std::string report_markdown(const CornerReport& report, const ReportSource& source);

// Arc figures as CSV, one row per arc, times in ps
std::string report_csv(const CornerReport& report);

}  // namespace kaptra::bench
