#pragma once

#include <string>

#include "bench/report_sweep.h"

namespace kaptra::report {

// Where the figures of a report came from
struct Source {
    std::string command;
    std::string commit;
    std::string ngspice;
    std::string wire;
    int workers = 0;
    int simulated = 0;   // ngspice runs made for this report
    int cached = 0;      // results taken from cache entries made earlier
    int repeated = 0;    // results of decks that this run had already simulated or read
    double seconds = 0;
};

// Short Markdown report of one corner
std::string corner_markdown(const bench::CornerRecords& records, const Source& source);

// Arc figures as CSV, one row per edge, times in ps
std::string corner_csv(const bench::CornerRecords& records);

}  // namespace kaptra::report
