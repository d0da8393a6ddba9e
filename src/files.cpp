#include "files.h"

#include <unistd.h>

#include <atomic>
#include <fstream>
#include <sstream>

#include "error.h"

namespace kaptra::files {

std::string read(const fs::path& path, const std::string& what) {
    std::error_code code;
    auto status = fs::status(path, code);
    if (!fs::exists(status)) throw Error(what + ": " + path.string() + " does not exist");
    if (!fs::is_regular_file(status)) throw Error(what + ": " + path.string() + " is not a regular file");
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw Error(what + ": cannot open " + path.string());
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    if (stream.bad()) throw Error(what + ": cannot read " + path.string());
    return buffer.str();
}

void write(const fs::path& path, const std::string& text) {
    static std::atomic<unsigned> serial{0};
    std::error_code code;
    if (path.has_parent_path()) {
        fs::create_directories(path.parent_path(), code);
        if (code) throw Error("cannot create folder " + path.parent_path().string() + ": " + code.message());
    }

    fs::path temporary = path;
    temporary += ".tmp." + std::to_string(getpid()) + "." + std::to_string(serial++);
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        out << text;
        out.close();
        if (!out) {
            fs::remove(temporary, code);
            throw Error("cannot write " + path.string());
        }
    }
    fs::rename(temporary, path, code);
    if (code) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw Error("cannot move " + temporary.string() + " to " + path.string() + ": " + code.message());
    }
}

void write_if_changed(const fs::path& path, const std::string& text) {
    std::error_code code;
    if (fs::is_regular_file(path, code)) {
        std::ifstream stream(path, std::ios::binary);
        std::ostringstream buffer;
        buffer << stream.rdbuf();
        if (stream && buffer.str() == text) return;
    }
    write(path, text);
}

}  // namespace kaptra::files
