#pragma once

#include <filesystem>
#include <string>

namespace kaptra::report {

namespace fs = std::filesystem;

// Short commit of the repository at root, marked when src, decks or config have uncommitted changes;
// "unknown" outside a git work tree
std::string commit_of(const fs::path& root);

// "ngspice-45" out of the line that ngspice -v prints
std::string ngspice_release(const std::string& version_line);

}  // namespace kaptra::report
