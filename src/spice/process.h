#pragma once

#include <filesystem>
#include <string>

namespace kaptra::spice::process {

namespace fs = std::filesystem;

// Runs "program -b deck.sp" inside folder with stdout and stderr in run.log. Returns the exit status,
// or 128 + signal number when the process was killed.
int run_ngspice(const fs::path& folder, const std::string& program);

// The version line of "program -v"
std::string read_version(const std::string& program);

}  // namespace kaptra::spice::process
