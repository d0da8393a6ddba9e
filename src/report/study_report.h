#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "surrogate/study.h"

namespace kaptra::report {

namespace fs = std::filesystem;

// One line per arc and basis: worst and median ratios, misses, edges and factors
std::string study_lines(const surrogate::NetStudy& study);

// Every compared point of every delay arc as CSV, changes in ps
std::string study_points_csv(const surrogate::NetStudy& study);

}  // namespace kaptra::report
