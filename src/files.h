#pragma once

#include <filesystem>
#include <string>

namespace kaptra::files {

namespace fs = std::filesystem;

// Whole file as bytes. Error naming what and the path when it is missing, not a regular file or unreadable.
std::string read(const fs::path& path, const std::string& what);

// Writes under a private temporary name in the same folder and renames it into place, so a reader never
// sees a partial file. The folder is created. Any write or rename failure is an Error naming the path,
// and the temporary file is removed.
void write(const fs::path& path, const std::string& text);

// Writes only when the content differs, so an unchanged file keeps its time stamp
void write_if_changed(const fs::path& path, const std::string& text);

}  // namespace kaptra::files
