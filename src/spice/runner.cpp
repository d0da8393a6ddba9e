#include <fcntl.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <openssl/evp.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <mutex>
#include <sstream>
#include <thread>

#include "error.h"
#include "spice/spice.h"

namespace kaptra::spice {

namespace {

constexpr const char* cache_header = "* kaptra cache ";
constexpr int log_tail_lines = 15;

std::string lowercase(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text) {
    const auto begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos)
        return "";
    const auto end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

bool read_text(const fs::path& path, std::string& text) {
    std::ifstream file(path, std::ios::binary);
    if (!file)
        return false;
    std::ostringstream buffer;
    buffer << file.rdbuf();
    if (file.bad())
        return false;
    text = buffer.str();
    return true;
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file << text;
    file.close();
    if (!file)
        throw Error("cannot write " + path.string());
}

std::string shell_quote(const std::string& word) {
    std::string quoted = "'";
    for (char c : word) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::string tail(const std::string& text, int count) {
    const auto lines = split_lines(text);
    const size_t start = lines.size() > static_cast<size_t>(count) ? lines.size() - count : 0;
    std::string result;
    for (size_t i = start; i < lines.size(); ++i)
        result += "    " + lines[i] + "\n";
    return result;
}

std::string first_error_line(const std::string& log) {
    for (const auto& line : split_lines(log))
        if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos || line.find("can't find model") != std::string::npos)
            return trim(line);
    return "";
}

// Include expansion

struct IncludeLine {
    enum Kind { none, include, library } kind = none;
    std::string file;
    std::string section;
};

// Splits the words after the dot command, keeping a quoted path whole
std::vector<std::string> include_words(const std::string& rest) {
    std::vector<std::string> words;
    size_t position = 0;
    while (position < rest.size()) {
        while (position < rest.size() && std::isspace(static_cast<unsigned char>(rest[position])))
            ++position;
        if (position >= rest.size())
            break;
        const char quote = rest[position];
        if (quote == '"' || quote == '\'') {
            const auto close = rest.find(quote, position + 1);
            if (close == std::string::npos) {
                words.push_back(rest.substr(position + 1));
                break;
            }
            words.push_back(rest.substr(position + 1, close - position - 1));
            position = close + 1;
        } else {
            const auto end = rest.find_first_of(" \t\r", position);
            words.push_back(rest.substr(position, end == std::string::npos ? std::string::npos : end - position));
            position = end == std::string::npos ? rest.size() : end;
        }
    }
    return words;
}

IncludeLine parse_include(const std::string& line) {
    IncludeLine parsed;
    const auto begin = line.find_first_not_of(" \t");
    if (begin == std::string::npos || line[begin] != '.')
        return parsed;
    const auto end = line.find_first_of(" \t\r", begin);
    if (end == std::string::npos)
        return parsed;
    const std::string command = lowercase(line.substr(begin, end - begin));
    const auto words = include_words(line.substr(end));

    if ((command == ".include" || command == ".inc") && !words.empty()) {
        parsed.kind = IncludeLine::include;
        parsed.file = words[0];
    } else if (command == ".lib" && words.size() >= 2) {
        // ".lib NAME" alone opens a section inside a library file and stays as it is
        parsed.kind = IncludeLine::library;
        parsed.file = words[0];
        parsed.section = words[1];
    }
    return parsed;
}

std::string library_section(const std::string& text, const std::string& section, const fs::path& path) {
    const std::string wanted = lowercase(section);
    std::string body;
    bool inside = false;
    for (const auto& line : split_lines(text)) {
        std::istringstream stream(line);
        std::string command, name, extra;
        stream >> command >> name;
        command = lowercase(command);
        if (!inside) {
            if (command == ".lib" && lowercase(name) == wanted && !(stream >> extra))
                inside = true;
            continue;
        }
        if (command == ".endl")
            return body;
        body += line + "\n";
    }
    if (inside)
        throw Error("library section " + section + " in " + path.string() + " has no .endl");
    throw Error("library " + path.string() + " has no section " + section);
}

class IncludeExpander {
public:
    std::string expand(const std::string& text, const fs::path& folder) {
        std::string result;
        for (const auto& line : split_lines(text)) {
            const IncludeLine include = parse_include(line);
            if (include.kind == IncludeLine::none) {
                result += line + "\n";
                continue;
            }

            fs::path path = include.file;
            if (path.is_relative())
                path = folder / path;
            path = path.lexically_normal();
            std::string contents;
            if (!fs::is_regular_file(path) || !read_text(path, contents))
                throw Error("included file " + path.string() + " not found (\"" + trim(line) + "\")");

            std::string identity = fs::weakly_canonical(path).string();
            if (include.kind == IncludeLine::library)
                identity += " section " + lowercase(include.section);
            if (std::find(open_.begin(), open_.end(), identity) != open_.end()) {
                std::string chain;
                for (const auto& entry : open_)
                    chain += entry + " -> ";
                throw Error("include cycle: " + chain + identity);
            }

            if (include.kind == IncludeLine::library)
                contents = library_section(contents, include.section, path);
            open_.push_back(identity);
            result += expand(contents, path.parent_path());
            open_.pop_back();
        }
        return result;
    }

private:
    std::vector<std::string> open_;
};

// ngspice processes

// Runs "program -b deck.sp" inside folder with stdout and stderr in run.log. Returns the exit status,
// or 128 + signal number when the process was killed.
int run_ngspice(const fs::path& folder, const std::string& program) {
    // Everything the child touches is prepared before fork, because only async-signal-safe calls
    // are allowed between fork and exec in a threaded process.
    const std::string folder_text = folder.string();
    const char* argv[] = {"sh", "-c", "exec \"$0\" -b deck.sp", program.c_str(), nullptr};

    const pid_t pid = fork();
    if (pid < 0)
        throw Error("cannot fork to run " + program + " in " + folder_text);
    if (pid == 0) {
        if (chdir(folder_text.c_str()) != 0)
            _exit(126);
        const int log = open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        const int input = open("/dev/null", O_RDONLY);
        if (log < 0 || input < 0)
            _exit(126);
        dup2(input, 0);
        dup2(log, 1);
        dup2(log, 2);
        execv("/bin/sh", const_cast<char* const*>(argv));
        _exit(127);
    }

    int status = 0;
    while (waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR)
            throw Error("lost the " + program + " process running in " + folder_text);
    }
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    if (WIFSIGNALED(status))
        return 128 + WTERMSIG(status);
    return 255;
}

std::string read_version(const std::string& program) {
    const std::string command = shell_quote(program) + " -v 2>&1 </dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw Error("cannot start ngspice with \"" + command + "\"");
    std::string output;
    char buffer[4096];
    size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
        output.append(buffer, count);
    const int status = pclose(pipe);

    if (status != 0)
        throw Error("cannot start ngspice with \"" + program + " -v\" (status " + std::to_string(status) +
                    "): " + trim(output));
    for (const auto& line : split_lines(output))
        if (line.find("ngspice") != std::string::npos)
            return trim(line);
    throw Error("\"" + program + " -v\" printed no ngspice version line: " + trim(output));
}

// Cache entries

fs::path entry_path(const fs::path& cache_dir, const std::string& key) {
    return cache_dir / key.substr(0, 2) / (key + ".txt");
}

std::string entry_header(const std::string& key, size_t bytes) {
    return cache_header + key + " bytes " + std::to_string(bytes) + "\n";
}

std::string read_entry(const fs::path& path, const std::string& key) {
    std::string text;
    if (!read_text(path, text))
        throw Error("cannot read cache entry " + path.string());
    const auto garbled = [&](const std::string& why) {
        return Error("garbled cache entry " + path.string() + ": " + why + " (delete it to rerun the job)");
    };
    if (text.empty())
        throw garbled("empty file");

    const auto newline = text.find('\n');
    if (newline == std::string::npos)
        throw garbled("no header line");
    std::istringstream header(text.substr(0, newline));
    std::string star, tool, word, entry_key, bytes_word;
    size_t bytes = 0;
    header >> star >> tool >> word >> entry_key >> bytes_word >> bytes;
    if (star != "*" || tool != "kaptra" || word != "cache" || bytes_word != "bytes" || header.fail())
        throw garbled("bad header line");
    if (entry_key != key)
        throw garbled("header names key " + entry_key);

    std::string raw = text.substr(newline + 1);
    if (raw.size() != bytes)
        throw garbled("holds " + std::to_string(raw.size()) + " bytes, header says " + std::to_string(bytes));
    try {
        parse_wrdata(raw, path.string());
    } catch (const Error& error) {
        throw garbled(error.what());
    }
    return raw;
}

void write_entry(const fs::path& path, const std::string& key, const std::string& raw) {
    static std::atomic<unsigned> serial{0};
    std::error_code code;
    fs::create_directories(path.parent_path(), code);
    if (code)
        throw Error("cannot create cache folder " + path.parent_path().string() + ": " + code.message());

    // We write under a private name and rename, because a concurrent reader must never see a partial entry.
    const fs::path temporary =
        path.parent_path() / (key + ".tmp." + std::to_string(getpid()) + "." + std::to_string(serial++));
    try {
        write_text(temporary, entry_header(key, raw.size()) + raw);
    } catch (...) {
        fs::remove(temporary, code);
        throw;
    }
    fs::rename(temporary, path, code);
    if (code) {
        fs::remove(temporary, code);
        throw Error("cannot store cache entry " + path.string());
    }
}

}  // namespace

// Hashing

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

std::string expand_includes(const std::string& deck, const fs::path& base_dir) {
    IncludeExpander expander;
    return expander.expand(deck, base_dir);
}

// Runner

namespace {

fs::path worker_folder(const fs::path& run_root, int worker) {
    return run_root / ("w" + std::to_string(worker));
}

void prepare_workers(const RunnerOptions& options, const std::string& spiceinit) {
    for (int worker = 0; worker < options.workers; ++worker) {
        const fs::path folder = worker_folder(options.run_root, worker);
        std::error_code code;
        fs::create_directories(folder, code);
        if (code)
            throw Error("cannot create worker folder " + folder.string() + ": " + code.message());
        write_text(folder / ".spiceinit", spiceinit);
    }
}

// Runs one job in a worker folder and returns the output text; throws Error on any sign of failure
std::string run_job(const fs::path& folder, const std::string& program, const Job& job) {
    const fs::path deck = folder / "deck.sp";
    const fs::path log = folder / "run.log";
    const fs::path output = folder / job.output_file;

    write_text(deck, job.deck);
    std::error_code code;
    fs::remove(output, code);
    if (fs::exists(output))
        throw Error("job " + job.name + ": cannot remove the old output " + output.string());

    const int status = run_ngspice(folder, program);

    std::string log_text;
    read_text(log, log_text);
    std::string raw;
    std::string reason;
    const std::string error_line = first_error_line(log_text);
    if (status != 0) {
        reason = "ngspice exited with status " + std::to_string(status);
        if (!error_line.empty())
            reason += " (\"" + error_line + "\")";
    } else if (!error_line.empty()) {
        reason = "log reports \"" + error_line + "\"";
    } else if (!read_text(output, raw)) {
        reason = "no output file " + output.string();
    } else if (raw.empty()) {
        reason = "empty output file " + output.string();
    } else {
        try {
            parse_wrdata(raw, output.string());
        } catch (const Error& error) {
            reason = error.what();
        }
    }
    if (reason.empty())
        return raw;

    throw Error("ngspice run of job " + job.name + " failed: " + reason + "\n  deck: " + deck.string() +
                "\n  last lines of " + log.string() + ":\n" + tail(log_text, log_tail_lines));
}

}  // namespace

Runner::Runner(RunnerOptions options) : options_(std::move(options)) {
    if (options_.workers < 1)
        throw Error("the ngspice runner needs at least one worker, got " + std::to_string(options_.workers));
    if (options_.osdi.empty())
        throw Error("no OSDI file given for the ngspice workers");
    options_.run_root = fs::absolute(options_.run_root).lexically_normal();
    options_.cache_dir = fs::absolute(options_.cache_dir).lexically_normal();
    options_.osdi = fs::absolute(options_.osdi).lexically_normal();

    std::string osdi_bytes;
    if (!fs::is_regular_file(options_.osdi) || !read_text(options_.osdi, osdi_bytes))
        throw Error("cannot read OSDI file " + options_.osdi.string());
    osdi_bytes_hash_ = sha256_hex(osdi_bytes);

    spiceinit_ = "set num_threads=1\n"
                 "set ng_nomodcheck\n"
                 "set norefvalue\n"
                 "osdi " + options_.osdi.string() + "\n";
    version_ = read_version(options_.ngspice);
    prepare_workers(options_, spiceinit_);
}

std::string Runner::cache_key(const Job& job) const {
    // Decks run inside a worker folder and relative includes resolve from there. All worker folders
    // sit at the same depth, which lets w0 stand for every one of them.
    std::string material = "deck\n" + expand_includes(job.deck, worker_folder(options_.run_root, 0));
    material += "osdi sha256 " + osdi_bytes_hash_ + "\n";
    material += "spiceinit\n" + spiceinit_;
    material += "version " + version_ + "\n";
    return sha256_hex(material);
}

std::vector<JobResult> Runner::run(const std::vector<Job>& jobs) {
    struct Timer {
        std::chrono::steady_clock::time_point start;
        double& seconds;
        ~Timer() { seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(); }
    } timer{std::chrono::steady_clock::now(), stats_.seconds};

    std::vector<JobResult> results(jobs.size());
    std::vector<std::string> keys(jobs.size());
    std::vector<size_t> pending;
    int cached = 0;

    // cache lookup
    for (size_t i = 0; i < jobs.size(); ++i) {
        if (jobs[i].output_file.empty() || fs::path(jobs[i].output_file).has_parent_path())
            throw Error("job " + jobs[i].name + ": output file must be a plain file name, got \"" +
                        jobs[i].output_file + "\"");
        if (jobs[i].use_cache) {
            try {
                keys[i] = cache_key(jobs[i]);
                const fs::path path = entry_path(options_.cache_dir, keys[i]);
                if (fs::exists(path)) {
                    results[i].raw = read_entry(path, keys[i]);
                    results[i].cached = true;
                    ++cached;
                    continue;
                }
            } catch (const Error& error) {
                throw Error("job " + jobs[i].name + ": " + error.what());
            }
        }
        pending.push_back(i);
    }
    stats_.cached += cached;

    // progress
    int finished = 0;
    int failed = 0;
    const int total = static_cast<int>(jobs.size());
    const int progress_step = std::max(1, total / 50);
    auto report = [&]() {
        const int done = cached + finished + failed;
        if (options_.progress && (done % progress_step == 0 || done == total))
            std::cerr << "runs " << done << "/" << total << " (cached " << cached << ", failed " << failed << ")"
                      << std::endl;
    };
    if (cached > 0)
        report();
    if (pending.empty())
        return results;

    prepare_workers(options_, spiceinit_);

    // worker pool
    std::mutex mutex;
    std::atomic<size_t> next{0};
    std::atomic<bool> stop{false};
    std::vector<std::pair<size_t, std::string>> failures;

    auto work = [&](int worker) {
        const fs::path folder = worker_folder(options_.run_root, worker);
        while (!stop) {
            const size_t slot = next++;
            if (slot >= pending.size() || stop)
                return;
            const size_t index = pending[slot];
            {
                std::lock_guard<std::mutex> lock(mutex);
                ++stats_.runs;
            }

            std::string failure;
            try {
                std::string raw = run_job(folder, options_.ngspice, jobs[index]);
                if (jobs[index].use_cache)
                    write_entry(entry_path(options_.cache_dir, keys[index]), keys[index], raw);
                results[index].raw = std::move(raw);
            } catch (const std::exception& error) {
                failure = error.what();
            }

            std::lock_guard<std::mutex> lock(mutex);
            if (failure.empty()) {
                ++finished;
            } else {
                // The failed worker takes no further job, which keeps its deck.sp and run.log for inspection.
                ++failed;
                ++stats_.failed;
                failures.emplace_back(index, failure);
                stop = true;
            }
            report();
            if (!failure.empty())
                return;
        }
    };

    const int thread_count = std::min<int>(options_.workers, static_cast<int>(pending.size()));
    std::vector<std::thread> threads;
    for (int worker = 0; worker < thread_count; ++worker)
        threads.emplace_back(work, worker);
    for (auto& thread : threads)
        thread.join();

    if (!failures.empty()) {
        std::sort(failures.begin(), failures.end());
        std::string message = failures.front().second;
        if (failures.size() > 1)
            message += "  (" + std::to_string(failures.size() - 1) + " more job(s) failed as well)\n";
        throw Error(message);
    }
    return results;
}

}  // namespace kaptra::spice
