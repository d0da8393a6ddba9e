#include "spice/cache.h"

#include <openssl/evp.h>
#include <signal.h>

#include <cerrno>

#include <charconv>
#include <iomanip>
#include <sstream>

#include "error.h"
#include "files.h"
#include "spice/spice.h"
#include "text.h"

namespace kaptra::spice {

std::string sha256_hex(const std::string& data) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    EVP_MD_CTX* context = EVP_MD_CTX_new();
    const bool ok = context && EVP_DigestInit_ex(context, EVP_sha256(), nullptr) == 1 &&
                    EVP_DigestUpdate(context, data.data(), data.size()) == 1 &&
                    EVP_DigestFinal_ex(context, digest, &length) == 1;
    EVP_MD_CTX_free(context);
    if (!ok)
        throw Error("OpenSSL SHA-256 failed");

    std::ostringstream hex;
    hex << std::hex << std::setfill('0');
    for (unsigned int i = 0; i < length; ++i)
        hex << std::setw(2) << static_cast<int>(digest[i]);
    return hex.str();
}

namespace cache {

namespace {

bool parse_count(std::string_view word, size_t& count) {
    if (word.empty() || word.size() > 18)
        return false;
    count = 0;
    for (char c : word) {
        if (c < '0' || c > '9')
            return false;
        count = count * 10 + static_cast<size_t>(c - '0');
    }
    return true;
}

// Decimal or exponent form as to_chars prints it. We filter the characters first because strtod
// alone would also take hex, inf and nan.
bool parse_cpu(std::string_view word, double& seconds) {
    if (word.empty() || word.find_first_not_of("0123456789.e+-") != std::string_view::npos || word[0] == '-' ||
        word[0] == '+')
        return false;
    return text::parse_number(word, seconds) && seconds >= 0;
}

}  // namespace

fs::path entry_path(const fs::path& folder, const std::string& key) {
    return folder / key.substr(0, 2) / (key + ".txt");
}

std::string entry_text(const std::string& key, const std::string& raw, double cpu_seconds) {
    std::string header =
        "* kaptra cache " + key + " bytes " + std::to_string(raw.size()) + " sha256 " + sha256_hex(raw);
    if (cpu_seconds >= 0) {
        // shortest text that reads back to the same double
        char number[64];
        const auto written = std::to_chars(number, number + sizeof number, cpu_seconds);
        header += " cpu " + std::string(number, written.ptr);
    }
    return header + "\n" + raw;
}

Entry read_entry(const fs::path& path, const std::string& key, const OutputCheck& check) {
    const std::string contents = files::read(path, "cache entry");
    const auto garbled = [&](const std::string& why) {
        return Error("garbled cache entry " + path.string() + ": " + why + " (delete it to rerun the job)");
    };
    if (contents.empty())
        throw garbled("empty file");

    // header
    const auto newline = contents.find('\n');
    if (newline == std::string::npos)
        throw garbled("no header line");
    const auto words = text::split_words(std::string_view(contents).substr(0, newline));
    const bool tagged = words.size() >= 6 && words[0] == "*" && words[1] == "kaptra" && words[2] == "cache" &&
                        words[4] == "bytes";
    if (tagged && words.size() == 6)
        throw Error("cache entry " + path.string() + " has no sha256 in its header, so it was written by an older "
                    "kaptra (delete the cache folder " + path.parent_path().parent_path().string() +
                    " to rerun its jobs)");
    size_t bytes = 0;
    if (!tagged || (words.size() != 8 && words.size() != 10) || words[6] != "sha256" || !parse_count(words[5], bytes))
        throw garbled("bad header line");
    if (words[3] != key)
        throw garbled("header names key " + std::string(words[3]));
    Entry entry;
    if (words.size() == 10 && (words[8] != "cpu" || !parse_cpu(words[9], entry.cpu_seconds)))
        throw garbled("bad cpu field \"" + std::string(words[8]) + " " + std::string(words[9]) + "\" in the header");

    // body
    const std::string raw = contents.substr(newline + 1);
    if (raw.size() != bytes)
        throw garbled("holds " + std::to_string(raw.size()) + " bytes, header says " + std::to_string(bytes));
    const std::string hash = sha256_hex(raw);
    if (hash != words[7])
        throw garbled("content has sha256 " + hash + ", header says " + std::string(words[7]));
    std::string short_reason;
    try {
        short_reason = short_output(raw, check, path.string());
    } catch (const Error& error) {
        throw garbled(error.what());
    }

    // Entries hold raw ngspice output, and one made before this check existed can be short.
    if (!short_reason.empty())
        throw Error("cache entry " + path.string() +
                    (check.analysis == Analysis::dc ? " is not the whole dc table: " : " is cut short: ") +
                    short_reason + " (delete it to rerun the job)");
    entry.raw = raw;
    return entry;
}

void write_entry(const fs::path& path, const std::string& key, const std::string& raw, double cpu_seconds) {
    try {
        files::write(path, entry_text(key, raw, cpu_seconds));
    } catch (const Error& error) {
        throw Error(std::string("cannot store cache entry: ") + error.what());
    }
}

long temporary_writer(const std::string& file_name) {
    const auto mark = file_name.rfind(".tmp.");
    if (mark == std::string::npos)
        return 0;
    const std::string_view rest = std::string_view(file_name).substr(mark + 5);
    const auto dot = rest.find('.');
    size_t pid = 0, serial = 0;
    if (dot == std::string_view::npos || !parse_count(rest.substr(0, dot), pid) ||
        !parse_count(rest.substr(dot + 1), serial) || pid == 0 || pid > 0x7fffffff)
        return 0;
    return static_cast<long>(pid);
}

int remove_stale_temporaries(const fs::path& folder) {
    std::error_code code;
    if (!fs::is_directory(folder, code))
        return 0;
    int removed = 0;
    fs::recursive_directory_iterator item(folder, code), end;
    for (; !code && item != end; item.increment(code)) {
        // A writer can rename its file away while we look, so this error only skips the file
        std::error_code gone;
        if (!item->is_regular_file(gone))
            continue;
        const long pid = temporary_writer(item->path().filename().string());
        if (pid == 0 || kill(static_cast<pid_t>(pid), 0) == 0 || errno != ESRCH)
            continue;
        std::error_code ignored;
        if (fs::remove(item->path(), ignored))
            ++removed;
    }
    if (code)
        throw Error("cannot list the cache folder " + folder.string() + ": " + code.message());
    return removed;
}

}  // namespace cache

}  // namespace kaptra::spice
