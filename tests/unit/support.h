#pragma once

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "error.h"

namespace kaptra::testing {

inline std::filesystem::path source_dir() { return std::filesystem::path(KAPTRA_SOURCE_DIR); }
inline std::filesystem::path kaptra_binary() { return std::filesystem::path(KAPTRA_BINARY); }

// Inputs we wrote under tests/cases and copies taken from elsewhere under tests/fixtures
inline std::filesystem::path case_path(const std::string& relative) { return source_dir() / "tests/cases" / relative; }
inline std::filesystem::path fixture_path(const std::string& relative) {
    return source_dir() / "tests/fixtures" / relative;
}

inline std::string read_all(const std::filesystem::path& path) {
    std::ifstream stream(path);
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

// Runs the body and returns the Error message; fails the test when nothing is thrown
template <typename Body>
std::string error_of(Body body) {
    try {
        body();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no kaptra::Error thrown";
    return "";
}

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace kaptra::testing
