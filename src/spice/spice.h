#pragma once

#include <atomic>
#include <filesystem>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <string_view>
#include <vector>

#include "spice/progress.h"

namespace kaptra::spice {

namespace fs = std::filesystem;

// Waveforms written by "wrdata FILE v(a) v(b) ..." with wr_singlescale and wr_vecnames set
struct Waveform {
    std::vector<std::string> names;             // column names without the time column, as printed: v(a)
    std::vector<double> time;
    std::vector<std::vector<double>> columns;   // columns[i] belongs to names[i]
    const std::vector<double>& at(const std::string& name) const;  // throws Error naming a missing column
};

// Throws Error on an empty text, a bad header, a row with the wrong column count, a value that is not
// a number or a time that goes back. Equal consecutive times are kept, because ngspice prints them
// around a sharp breakpoint when the time steps are below its 9 printed digits.
Waveform parse_wrdata(const std::string& text, const std::string& source_name);

// Deck text with every .include / .inc / .lib FILE line replaced by that file's text, recursively.
// Relative paths are taken from base_dir. A missing file, an unclosed quote, a missing library
// section or .endl and an include cycle are Errors naming the file and line.
std::string expand_includes(const std::string& deck, const fs::path& base_dir);

// Step and stop time of a deck's .tran line, in seconds
struct Transient {
    double step = 0;
    double stop = 0;
};

// A SPICE number with its scale suffix (1p, 2.5meg, 1e-12, 10ns); false on anything else
bool parse_spice_number(std::string_view word, double& value);

// The deck's one .tran line, continuation lines joined. Error naming source_name and the line when there is
// none, a second one, or a step or stop time that is not a plain positive number.
Transient read_transient(const std::string& deck, const std::string& source_name);

// Why the waveform is shorter than its run, or "" when it is whole. A whole waveform ends with a newline
// and at no earlier than the stop time less one step, within the nine digits that wrdata prints.
std::string short_waveform(const std::string& raw, const Waveform& wave, const Transient& tran);

// Table written by "wrdata FILE ..." after a dc sweep, the sweep column first. A nested sweep is one
// table with the inner sweep running fastest, so the sweep column starts over at every outer step.
struct DcTable {
    std::vector<std::string> names;             // every column as printed: v-sweep v(out) i(v1)
    std::vector<std::vector<double>> columns;   // columns[i] belongs to names[i]
    size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
    const std::vector<double>& at(const std::string& name) const;  // throws Error naming a missing column
};

// Throws Error on an empty text, a bad header, a row with the wrong column count or a value that is not
// a finite number
DcTable parse_dc_table(const std::string& text, const std::string& source_name);

// Why the table is not the whole sweep, or "" when it is. A whole table ends with a newline and has
// exactly expected_rows data rows.
std::string short_dc_table(const std::string& raw, const DcTable& table, int expected_rows);

// A dc deck has no .tran line and exactly one dc analysis, as a .dc line or as a dc command in its
// control block. Error naming source_name and the line otherwise.
void check_dc_deck(const std::string& deck, const std::string& source_name);

enum class Analysis { transient, dc };

struct Job {
    std::string name;      // label for progress and errors: "net case at corner"
    std::string deck;      // whole deck text; it writes its waveforms with wrdata to output_file
    std::string output_file = "wave.txt";
    bool use_cache = true; // false for benches run by signoff
    Analysis analysis = Analysis::transient;
    int expected_rows = 0; // dc jobs: data rows of the output after its header line
};

// What a whole output of a job looks like, read from its deck
struct OutputCheck {
    Analysis analysis = Analysis::transient;
    Transient tran;
    int expected_rows = 0;
};

// Error naming the job's deck when its .tran line is missing or bad, when a dc deck fails check_dc_deck,
// and when a dc job's expected_rows is not positive
OutputCheck output_check(const Job& job);

// Why raw is not a whole output of its job, or "" when it is. Throws Error naming source_name when raw
// does not parse as a waveform or dc table.
std::string short_output(const std::string& raw, const OutputCheck& check, const std::string& source_name);

struct JobResult {
    std::string raw;       // the output file's text, from ngspice or from the cache
    bool cached = false;   // from a cache entry that this runner did not make or read before
    bool repeated = false; // the result of an earlier job of this runner with the same key
    double cpu_seconds = -1;  // CPU of the ngspice run that made raw, user plus system; -1 when unknown
};

struct RunnerOptions {
    int workers = 2;                     // 1 to process::max_children (64)
    fs::path run_root = "build/runs";    // workers use run_root/w0, w1, ...
    fs::path cache_dir = "build/cache";
    fs::path osdi;                       // bsimcmg.osdi, loaded in each worker's .spiceinit
    std::string ngspice = "ngspice";
    bool progress = true;                // progress line of each step on stderr
};

struct RunnerStats {
    int runs = 0;       // ngspice processes started
    int cached = 0;     // results from cache entries made by earlier runs
    int repeated = 0;   // results of jobs this runner had already run or read, in this batch or before
    int failed = 0;
    int stale_removed = 0;  // temporary files of ended writers removed from the cache on start
    double seconds = 0;
    double cpu_seconds = 0; // ngspice CPU of the runs counted in runs, failed ones included
};

// "12 ngspice runs, 30 from cache entries of earlier runs, 4 repeats within this run"
std::string run_counts(const RunnerStats& stats);

// Pool of ngspice workers, one process per worker at a time, num_threads=1. Each result is cached
// under SHA-256 of the expanded deck, the OSDI bytes, the .spiceinit text and the ngspice version,
// together with the CPU of the run that made it. A failed run is never cached, and a run whose output
// fails short_output is a failed run whatever its log says. Jobs of one batch with the same key run
// once and must expect the same rows. run() lets the jobs under way finish, starts no other, and
// throws Error naming the first failed job in list order, its deck file and its log tail. A cache
// entry whose header, length or SHA-256 does not match, or whose output is short, is an Error, not a
// miss. While run() has ngspice processes, SIGINT and SIGTERM stop them before kaptra ends.
//
// Several kaptra processes can share one cache. On start the runner removes the temporary files
// whose writing process has ended, and says how many on stderr.
class Runner {
public:
    explicit Runner(RunnerOptions options);
    std::vector<JobResult> run(const std::vector<Job>& jobs);

    // Progress over a step made of several batches; total_jobs may grow when a batch exceeds it.
    // Without a step, each run() is a step of its own.
    void start_step(const std::string& label, int total_jobs);
    void finish_step();
    void skip_jobs(int count);   // planned jobs of the step that will not run

    const RunnerStats& stats() const { return stats_; }
    std::string cache_key(const Job& job) const;
    const std::string& spiceinit_text() const { return spiceinit_; }
    const std::string& ngspice_version() const { return version_; }

private:
    RunnerOptions options_;
    std::string spiceinit_;
    std::string version_;
    std::string osdi_bytes_hash_;
    RunnerStats stats_;
    Progress progress_;
    std::set<std::string> seen_keys_;
};

// Lowercase hex SHA-256
std::string sha256_hex(const std::string& data);

}  // namespace kaptra::spice
