#include "kit/paths.h"

#include <cctype>
#include <cerrno>
#include <cstdlib>

#include "error.h"
#include "text.h"

namespace kaptra::kit {

using text::lower;
using text::upper;

std::string require_env(const std::string& name) {
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) throw Error("environment variable " + name + " is not set");
    return value;
}

double require_env_number(const std::string& name) {
    std::string value = require_env(name);
    double number = 0;
    if (!text::parse_number(value, number))
        throw Error("environment variable " + name + " is \"" + value + "\", not a number");
    return number;
}

namespace {

std::string env_for_path(const std::string& name, const std::string& pattern) {
    if (name.empty()) throw Error("empty variable name ${} in path " + pattern);
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) throw Error("environment variable " + name + " is not set (needed by " + pattern + ")");
    return value;
}

}  // namespace

std::string expand_path(const std::string& pattern, const std::string& process) {
    auto is_name_char = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };

    std::string result;
    size_t i = 0;
    while (i < pattern.size()) {
        char c = pattern[i];

        if (c == '$' && i + 1 < pattern.size() && pattern[i + 1] == '{') {
            size_t close = pattern.find('}', i + 2);
            if (close == std::string::npos) throw Error("unclosed ${ in path " + pattern);
            result += env_for_path(pattern.substr(i + 2, close - i - 2), pattern);
            i = close + 1;
            continue;
        }

        if (c == '$' && i + 1 < pattern.size() && is_name_char(pattern[i + 1]) &&
            !std::isdigit(static_cast<unsigned char>(pattern[i + 1]))) {
            size_t end = i + 1;
            while (end < pattern.size() && is_name_char(pattern[end])) ++end;
            result += env_for_path(pattern.substr(i + 1, end - i - 1), pattern);
            i = end;
            continue;
        }

        if (!process.empty() && pattern.compare(i, 9, "{PROCESS}") == 0) {
            result += upper(process);
            i += 9;
            continue;
        }
        if (!process.empty() && pattern.compare(i, 9, "{process}") == 0) {
            result += lower(process);
            i += 9;
            continue;
        }

        result += c;
        ++i;
    }
    return result;
}

void require_file(const fs::path& path, const std::string& what) {
    std::error_code error;
    auto status = fs::status(path, error);
    if (!fs::exists(status)) throw Error(what + ": " + path.string() + " does not exist");
    if (!fs::is_regular_file(status)) throw Error(what + ": " + path.string() + " is not a regular file");
}

std::string portable(const std::string& path) {
    // The deeper root wins when one lies inside the other
    std::string best_name, best_root;
    for (const char* name : {"PDK_ROOT", "FLOW_HOME"}) {
        const char* value = std::getenv(name);
        if (!value || !*value) continue;
        std::string root = value;
        while (root.size() > 1 && root.back() == '/') root.pop_back();

        bool inside = path.compare(0, root.size(), root) == 0 &&
                      (path.size() == root.size() || path[root.size()] == '/');
        if (inside && root.size() > best_root.size()) {
            best_name = name;
            best_root = root;
        }
    }
    if (best_name.empty()) return path;
    return "$" + best_name + path.substr(best_root.size());
}

}  // namespace kaptra::kit
