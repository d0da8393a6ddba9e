#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "surrogate/study.h"

namespace kaptra::report {

namespace fs = std::filesystem;

// One line per arc and basis: worst and median ratios, misses, edges and factors, none for a missing figure
std::string study_lines(const surrogate::NetStudy& study);

// Every compared point of every delay arc as CSV, changes in ps
std::string study_points_csv(const surrogate::NetStudy& study);

// Where a study's figures came from
struct StudySource {
    std::string command, commit;
    std::vector<std::string> sweeps;   // the record of each sweep file's run
    int simulated = 0, cached = 0, repeated = 0;   // training runs
    int training_runs() const { return simulated + cached + repeated; }
    double seconds = 0;
};

// Score tables as reStructuredText (delay and slew, edges and switch factors per arc class, net and
// corner; glitch; arcs that neither basis brings within the bound), scores.csv beside them, and the
// error histograms of each arc class over every coupled run of the sweeps as PNG with CSV, all in dir.
// A figure the scores lack reads none. Error when no delay arc was scored, or, once the tables are
// written, when an arc class has no scored point in either basis.
void write_study_report(const std::vector<surrogate::NetStudy>& studies, const StudySource& source, const fs::path& dir);

}  // namespace kaptra::report
