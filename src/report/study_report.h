#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "surrogate/study.h"

namespace kaptra::report {

namespace fs = std::filesystem;

// One line per arc and basis: worst and median ratios, misses, edges and factors
std::string study_lines(const surrogate::NetStudy& study);

}  // namespace kaptra::report
