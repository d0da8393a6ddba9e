#pragma once

#include <filesystem>
#include <string>

#include "spice/spice.h"

namespace kaptra::spice::cache {

namespace fs = std::filesystem;

fs::path entry_path(const fs::path& folder, const std::string& key);

// Header line "* kaptra cache KEY bytes N sha256 HASH cpu S", then the raw output text. S is the CPU of
// the run that made raw, and the field is left out when that is unknown (negative).
std::string entry_text(const std::string& key, const std::string& raw, double cpu_seconds);

struct Entry {
    std::string raw;
    double cpu_seconds = -1;   // -1 for an entry written without the cpu field
};

// Error naming the path on anything that does not match its header, on a cpu field that is not a finite
// number of 0 or more, and on an output that fails check.
Entry read_entry(const fs::path& path, const std::string& key, const OutputCheck& check);

void write_entry(const fs::path& path, const std::string& key, const std::string& raw, double cpu_seconds);

// The writer's process id in a temporary name of files::write (KEY.txt.tmp.PID.SERIAL), or 0 when the
// name is not one
long temporary_writer(const std::string& file_name);

// Removes every temporary file under folder whose writer has ended (kill(pid, 0) gives ESRCH) and
// returns how many. A file of a live writer, or of one we may not signal, is kept.
int remove_stale_temporaries(const fs::path& folder);

}  // namespace kaptra::spice::cache
