#include "report/provenance.h"

#include <cstdio>

namespace kaptra::report {

namespace {

std::string quoted(const std::string& word) {
    std::string result = "'";
    for (char c : word) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

std::string command_output(const std::string& command) {
    std::string text;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return text;
    char buffer[256];
    while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
    if (pclose(pipe) != 0) return "";
    while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
    return text;
}

}  // namespace

std::string commit_of(const fs::path& root) {
    std::string git = "git -C " + quoted(root.string());
    std::string commit = command_output(git + " rev-parse --short HEAD 2>/dev/null");
    if (commit.empty()) return "unknown";
    std::string dirty = command_output(git + " status --porcelain -- src decks config 2>/dev/null");
    return dirty.empty() ? commit : commit + " with uncommitted changes";
}

std::string ngspice_release(const std::string& version_line) {
    auto found = version_line.find("ngspice-");
    if (found == std::string::npos) return version_line;
    return version_line.substr(found, version_line.find(' ', found) - found);
}

}  // namespace kaptra::report
