#pragma once

#include <filesystem>
#include <string>

namespace kaptra::spice::cache {

namespace fs = std::filesystem;

fs::path entry_path(const fs::path& folder, const std::string& key);

// Header line "* kaptra cache KEY bytes N sha256 HASH", then the raw waveform text
std::string entry_text(const std::string& key, const std::string& raw);

// The raw waveform of the entry. Error naming the path on anything that does not match its header.
std::string read_entry(const fs::path& path, const std::string& key);

void write_entry(const fs::path& path, const std::string& key, const std::string& raw);

}  // namespace kaptra::spice::cache
