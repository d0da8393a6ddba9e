#include <gtest/gtest.h>

#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <charconv>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include "error.h"
#include "files.h"
#include "spice/cache.h"
#include "spice/measure.h"
#include "spice/spice.h"
#include "support.h"
#include "text.h"

using namespace kaptra;
using namespace kaptra::spice;
using kaptra::testing::contains;
using kaptra::testing::error_of;

namespace {

std::string transient_deck(const std::string& title, const std::string& netlist, const std::string& tran) {
    return "* " + title + "\n" + netlist + tran +
           "\n.control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata wave.txt v(out)\n.endc\n.end\n";
}

// RC step whose load capacitor comes from an included file
std::string rc_deck(const fs::path& load, double level = 0.7) {
    std::ostringstream netlist;
    netlist << "V1 in 0 PWL(0 0 10p 0 20p " << level << ")\n"
            << "R1 in out 1k\n"
            << ".include \"" << load.string() << "\"\n";
    return transient_deck("rc step", netlist.str(), ".tran 1p 100p");
}

// About 10^9 steps of 1 fs with nothing stored before the last 10 ps, so it runs for minutes in little memory
std::string long_deck(const fs::path& load, int millivolts) {
    return transient_deck("long rc run",
                          "V1 in 0 PWL(0 0 10p 0 20p " + std::to_string(millivolts) + "m)\nR1 in out 1k\n.include \"" +
                              load.string() + "\"\n",
                          ".tran 1f 1u 0.99999u 1f");
}

// A resistor value written without braces reads as a model name; ngspice only warns and runs on.
// 10^5 steps make it slower than the syntax error of broken_deck.
std::string missing_model_deck(const fs::path& load) {
    return transient_deck("missing model",
                          "V1 in 0 PWL(0 0 10p 0 20p 0.7)\n.param rvalue=1k\nR1 in out rvalue\n.include \"" +
                              load.string() + "\"\n",
                          ".tran 1f 100p 99p 1f");
}

const std::string broken_deck = transient_deck("broken",
                                               "V1 in 0 PWL(0 0 10p 0.7)\nR1 in out 1k\nC1 out 0 10f\n"
                                               "X1 out in nosuchcell\n",
                                               ".tran 1p 100p");

// Resistor divider with out = (2 in + ref) / 3, so every row can be checked by hand
std::string divider_deck(const std::string& sweep_line, const std::string& analysis = "run",
                         const std::string& after_wrdata = "") {
    return "* resistor divider\nV1 in 0 0\nV2 ref 0 0\nR1 in out 1k\nR2 out ref 2k\n" + sweep_line +
           ".control\n" + analysis + "\nset wr_singlescale\nset wr_vecnames\nwrdata dc.txt v(out) v(ref)\n" +
           after_wrdata + ".endc\n.end\n";
}

// V1 inner in 5 points, V2 outer in 3
const std::string nested_sweep = ".dc V1 0 1 0.25 V2 0 0.5 0.25\n";

Job dc_job(const std::string& name, const std::string& deck, int expected_rows) {
    return {name, deck, "dc.txt", true, Analysis::dc, expected_rows};
}

// Every test gets its own folder under /tmp, removed when the test passes
class SpiceFolder : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = (fs::temp_directory_path() / "kaptra-spice-XXXXXX").string();
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        folder = pattern;

        const char* pdk_root = std::getenv("PDK_ROOT");
        ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT must point at the PDK install holding asap7";
        osdi = fs::path(pdk_root) / "asap7/models/osdi/bsimcmg.osdi";
        ASSERT_TRUE(fs::is_regular_file(osdi)) << osdi;

        load = folder / "parts" / "load.inc";
        files::write(load, "C1 out 0 10f\n");
    }

    void TearDown() override {
        if (HasFailure())
            std::cerr << "test files kept in " << folder << "\n";
        else
            fs::remove_all(folder);
    }

    RunnerOptions options(int workers = 1) const {
        RunnerOptions result;
        result.workers = workers;
        result.run_root = folder / "runs";
        result.cache_dir = folder / "cache";
        result.osdi = osdi;
        result.progress = false;
        return result;
    }

    fs::path entry(const Runner& runner, const Job& job) const {
        const std::string key = runner.cache_key(job);
        return folder / "cache" / key.substr(0, 2) / (key + ".txt");
    }

    std::vector<fs::path> files_under(const fs::path& root) const {
        std::vector<fs::path> found;
        if (fs::exists(root))
            for (const auto& item : fs::recursive_directory_iterator(root))
                if (item.is_regular_file())
                    found.push_back(item.path());
        return found;
    }

    fs::path folder;
    fs::path osdi;
    fs::path load;
};

class SpiceRunner : public SpiceFolder {
protected:
    void expect_order(Runner& runner, const std::vector<double>& levels);
};
class SpiceCache : public SpiceFolder {};
class SpiceSignal : public SpiceFolder {};
class SpiceMeasureDeck : public SpiceFolder {};

// Shortest text that reads back to the same double
std::string cpu_text(double seconds) {
    char number[64];
    const auto written = std::to_chars(number, number + sizeof number, seconds);
    return std::string(number, written.ptr);
}

// Cache entry text as the runner writes it, or without the cpu field as older runners did
std::string entry_of(const std::string& key, const std::string& raw, double cpu_seconds = -1) {
    std::string header =
        "* kaptra cache " + key + " bytes " + std::to_string(raw.size()) + " sha256 " + sha256_hex(raw);
    if (cpu_seconds >= 0)
        header += " cpu " + cpu_text(cpu_seconds);
    return header + "\n" + raw;
}

// Processes

std::string proc_text(const std::string& path) {
    std::ifstream stream(path);
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

// The ngspice process whose working folder is folder, or 0
pid_t ngspice_in(const fs::path& folder) {
    for (const auto& item : fs::directory_iterator("/proc")) {
        const std::string name = item.path().filename().string();
        if (name.find_first_not_of("0123456789") != std::string::npos)
            continue;
        if (text::trim(proc_text("/proc/" + name + "/comm")) != "ngspice")
            continue;
        std::error_code code;
        if (fs::read_symlink(item.path() / "cwd", code) == folder && !code)
            return static_cast<pid_t>(std::stol(name));
    }
    return 0;
}

// Gone or a zombie waiting for its new parent to reap it
bool ended(pid_t pid) {
    const std::string stat = proc_text("/proc/" + std::to_string(pid) + "/stat");
    const auto close = stat.rfind(')');
    return close == std::string::npos || stat.substr(close + 2, 1) == "Z";
}

bool wait_with_polls(pid_t child, int& status, int polls) {
    for (int poll = 0; poll < polls; ++poll) {
        if (waitpid(child, &status, WNOHANG) == child)
            return true;
        usleep(10000);
    }
    return false;
}

void record_signal(int) {}

}  // namespace

// Runner

TEST_F(SpiceRunner, WorkerSetup) {
    Runner runner(options(2));
    const std::string expected = "set num_threads=1\n"
                                 "set ng_nomodcheck\n"
                                 "set norefvalue\n"
                                 "osdi " + fs::absolute(osdi).lexically_normal().string() + "\n";
    EXPECT_EQ(runner.spiceinit_text(), expected);
    EXPECT_EQ(files::read(folder / "runs/w0/.spiceinit", "spiceinit"), expected);
    EXPECT_EQ(files::read(folder / "runs/w1/.spiceinit", "spiceinit"), expected);
    EXPECT_TRUE(contains(runner.ngspice_version(), "ngspice")) << runner.ngspice_version();
}

TEST_F(SpiceRunner, WorkerCount) {
    for (int workers : {0, 65}) {
        const std::string message = error_of([&] { Runner runner(options(workers)); });
        EXPECT_TRUE(contains(message, "takes 1 to 64 workers, got " + std::to_string(workers))) << message;
    }
    Runner runner(options(64));
    EXPECT_TRUE(fs::is_regular_file(folder / "runs/w63/.spiceinit"));
    EXPECT_FALSE(fs::exists(folder / "runs/w64"));
}

TEST_F(SpiceRunner, MissingNgspice) {
    RunnerOptions settings = options();
    settings.ngspice = "kaptra-no-such-ngspice";
    const std::string message = error_of([&] { Runner runner(settings); });
    EXPECT_TRUE(contains(message, "cannot start ngspice with \"kaptra-no-such-ngspice -v\"")) << message;
}

TEST_F(SpiceRunner, MissingOsdi) {
    RunnerOptions settings = options();
    settings.osdi = folder / "nokit.osdi";
    const std::string message = error_of([&] { Runner runner(settings); });
    EXPECT_TRUE(contains(message, "OSDI file")) << message;
    EXPECT_TRUE(contains(message, "nokit.osdi")) << message;
}

TEST_F(SpiceRunner, OutputFileMustBePlainName) {
    Runner runner(options());
    const Job job{"rc/nested", rc_deck(load), "sub/wave.txt"};
    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "job rc/nested: output file must be a plain file name, got \"sub/wave.txt\""))
        << message;
    EXPECT_EQ(runner.stats().runs, 0);
}

TEST_F(SpiceRunner, SecondRunIsCached) {
    Runner runner(options());
    const Job job{"rc/first", rc_deck(load)};

    const auto first = runner.run({job});
    ASSERT_EQ(first.size(), 1u);
    EXPECT_FALSE(first[0].cached);
    const Waveform wave = parse_wrdata(first[0].raw, "first run");
    EXPECT_NEAR(wave.at("v(out)").back(), 0.7, 1e-3);
    EXPECT_EQ(files::read(entry(runner, job), "entry"),
              entry_of(runner.cache_key(job), first[0].raw, first[0].cpu_seconds));

    // the same runner counts its own entry as a repeat, another runner as an earlier run's entry
    const auto second = runner.run({job});
    ASSERT_EQ(second.size(), 1u);
    EXPECT_FALSE(second[0].cached);
    EXPECT_TRUE(second[0].repeated);
    EXPECT_EQ(second[0].raw, first[0].raw);

    EXPECT_EQ(runner.stats().runs, 1);
    EXPECT_EQ(runner.stats().cached, 0);
    EXPECT_EQ(runner.stats().repeated, 1);
    EXPECT_EQ(runner.stats().failed, 0);
    EXPECT_GT(runner.stats().seconds, 0);

    Runner later(options());
    const auto third = later.run({job, job});
    EXPECT_TRUE(third[0].cached);
    EXPECT_FALSE(third[0].repeated);
    EXPECT_TRUE(third[1].repeated);
    EXPECT_EQ(third[1].raw, first[0].raw);
    EXPECT_EQ(later.stats().runs, 0);
    EXPECT_EQ(later.stats().cached, 1);
    EXPECT_EQ(later.stats().repeated, 1);
    EXPECT_EQ(run_counts(later.stats()), "0 ngspice runs, 1 from cache entries of earlier runs, 1 repeats within this run");
}

TEST_F(SpiceRunner, RepeatInOneBatchRunsOnce) {
    Runner runner(options(2));
    const Job job{"rc/twice", rc_deck(load, 0.4)};
    const Job other{"rc/other", rc_deck(load, 0.5)};
    const auto results = runner.run({job, other, job});
    ASSERT_EQ(results.size(), 3u);
    EXPECT_EQ(runner.stats().runs, 2);
    EXPECT_EQ(runner.stats().cached, 0);
    EXPECT_EQ(runner.stats().repeated, 1);
    EXPECT_FALSE(results[0].repeated);
    EXPECT_TRUE(results[2].repeated);
    EXPECT_FALSE(results[2].cached);
    EXPECT_EQ(results[2].raw, results[0].raw);
    EXPECT_NEAR(parse_wrdata(results[2].raw, "repeat").at("v(out)").back(), 0.4, 1e-3);

    // uncached jobs are never taken as repeats
    Job fresh = job;
    fresh.use_cache = false;
    runner.run({fresh, fresh});
    EXPECT_EQ(runner.stats().runs, 4);
    EXPECT_EQ(runner.stats().repeated, 1);
}

TEST_F(SpiceRunner, IncludedFileChangesKey) {
    Runner runner(options());
    const Job job{"rc/load", rc_deck(load)};
    const std::string before = runner.cache_key(job);
    const auto first = runner.run({job});

    files::write(load, "C1 out 0 20f\n");
    const std::string after = runner.cache_key(job);
    EXPECT_NE(before, after);

    const auto second = runner.run({job});
    EXPECT_FALSE(second[0].cached);
    EXPECT_NE(second[0].raw, first[0].raw);
    EXPECT_EQ(runner.stats().runs, 2);
}

TEST_F(SpiceRunner, SyntaxErrorFails) {
    Runner runner(options());
    const Job job{"net7/arc0/case1/p3", broken_deck};
    const std::string message = error_of([&] { runner.run({job}); });

    EXPECT_TRUE(contains(message, "ngspice run of job net7/arc0/case1/p3 failed")) << message;
    EXPECT_TRUE(contains(message, (folder / "runs/w0/deck.sp").string())) << message;
    EXPECT_TRUE(contains(message, "unknown subckt")) << message;
    EXPECT_EQ(runner.stats().failed, 1);

    EXPECT_FALSE(fs::exists(entry(runner, job)));
    EXPECT_EQ(files::read(folder / "runs/w0/deck.sp", "deck"), broken_deck);
    EXPECT_TRUE(contains(files::read(folder / "runs/w0/run.log", "log"), "unknown subckt"));
}

TEST_F(SpiceRunner, ErrorInLogFails) {
    // ngspice exits with status 0 and writes the waveform when a .meas misses, but logs an Error line
    std::string deck = rc_deck(load);
    deck.insert(deck.find(".tran"), ".meas tran kmiss WHEN v(out)=5 RISE=1\n");
    Runner runner(options());
    const Job job{"rc/meas", deck};
    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "ngspice run of job rc/meas failed: log reports")) << message;
    EXPECT_TRUE(contains(message, "out of interval")) << message;
    EXPECT_TRUE(fs::exists(folder / "runs/w0/wave.txt"));
    EXPECT_FALSE(fs::exists(entry(runner, job)));
}

TEST_F(SpiceRunner, UnknownModelFails) {
    Runner runner(options());
    const Job job{"rc/model", missing_model_deck(load)};
    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "ngspice run of job rc/model failed")) << message;
    EXPECT_TRUE(contains(message, "can't find model 'rvalue'")) << message;
    EXPECT_FALSE(fs::exists(entry(runner, job)));
}

TEST_F(SpiceRunner, MissingOutputFails) {
    Runner runner(options());
    const Job job{"rc/other name", rc_deck(load), "other.txt"};
    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "no output file " + (folder / "runs/w0/other.txt").string())) << message;
    EXPECT_FALSE(fs::exists(entry(runner, job)));
}

TEST_F(SpiceRunner, FailureStopsUnstartedJobs) {
    Runner runner(options(1));
    const std::vector<Job> jobs{{"bad", broken_deck}, {"good/a", rc_deck(load, 0.5)}, {"good/b", rc_deck(load, 0.6)}};
    const std::string message = error_of([&] { runner.run(jobs); });
    EXPECT_TRUE(contains(message, "ngspice run of job bad failed")) << message;
    EXPECT_TRUE(contains(message, "unknown subckt")) << message;
    EXPECT_FALSE(contains(message, "more job(s) failed")) << message;
    EXPECT_EQ(runner.stats().runs, 1);
    EXPECT_EQ(runner.stats().failed, 1);
    EXPECT_FALSE(fs::exists(entry(runner, jobs[1])));
}

TEST_F(SpiceRunner, FirstFailureInListIsReported) {
    const Job syntax{"syntax", broken_deck};
    const Job model{"model", missing_model_deck(load)};

    // The slow missing model goes first, so the syntax error behind it fails earlier.
    Runner runner(options(2));
    std::string message = error_of([&] { runner.run({model, syntax}); });
    EXPECT_EQ(message.rfind("ngspice run of job model failed", 0), 0u) << message;
    EXPECT_TRUE(contains(message, "can't find model 'rvalue'")) << message;
    EXPECT_FALSE(contains(message, "unknown subckt")) << message;
    EXPECT_TRUE(contains(message, "(1 more job(s) failed as well)")) << message;
    EXPECT_EQ(runner.stats().failed, 2);

    message = error_of([&] { runner.run({syntax, model}); });
    EXPECT_EQ(message.rfind("ngspice run of job syntax failed", 0), 0u) << message;
    EXPECT_TRUE(contains(message, "unknown subckt")) << message;
    EXPECT_FALSE(contains(message, "can't find model")) << message;
}

// Short waveforms

TEST_F(SpiceRunner, CutWaveformFailsWithItsDeck) {
    RunnerOptions settings = options();
    settings.ngspice = kaptra::testing::case_path("spice/ngspice_half_rows.sh").string();
    Runner runner(settings);
    const Job job{"rc/cut", rc_deck(load)};
    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_EQ(message.rfind("ngspice run of job rc/cut failed: the waveform ends at ", 0), 0u) << message;
    EXPECT_TRUE(contains(message, "before the stop time 1e-10 s less one step of 1e-12 s")) << message;
    EXPECT_TRUE(contains(message, "deck: " + (folder / "runs/w0/deck.sp").string())) << message;
    EXPECT_EQ(runner.stats().failed, 1);
    EXPECT_FALSE(fs::exists(entry(runner, job)));

    // the log of the cut run is clean
    EXPECT_FALSE(contains(files::read(folder / "runs/w0/run.log", "log"), "rror")) << message;
}

TEST_F(SpiceRunner, WaveformUnderOneStepShortPasses) {
    // The maximum step of 0.25 ps leaves the last row but one within a step of the stop time.
    RunnerOptions settings = options();
    settings.ngspice = kaptra::testing::case_path("spice/ngspice_no_last_row.sh").string();
    Runner runner(settings);
    std::string deck = rc_deck(load);
    deck.replace(deck.find(".tran 1p 100p"), 13, ".tran 1p 100p 0 0.25p");
    const auto results = runner.run({{"rc/no last row", deck}});
    const Waveform wave = parse_wrdata(results[0].raw, "no last row");
    EXPECT_LT(wave.time.back(), 100e-12);
    EXPECT_GE(wave.time.back(), 99e-12);
    EXPECT_EQ(runner.stats().runs, 1);
}

TEST_F(SpiceRunner, DeckWithoutTranFailsBeforeAnyRun) {
    Runner runner(options());
    std::string deck = rc_deck(load);
    deck.replace(deck.find(".tran 1p 100p"), 13, "");
    const std::string message = error_of([&] { runner.run({{"rc/a", rc_deck(load)}, {"rc/no tran", deck}}); });
    EXPECT_TRUE(contains(message, "job rc/no tran: deck of job rc/no tran: the deck has no .tran line")) << message;
    EXPECT_EQ(runner.stats().runs, 0);
}

TEST_F(SpiceCache, CutEntryFailsWhenReadBack) {
    const Job job{"rc/cut entry", rc_deck(load)};
    std::string raw;
    fs::path path;
    std::string key;
    {
        Runner runner(options());
        raw = runner.run({job})[0].raw;
        path = entry(runner, job);
        key = runner.cache_key(job);
    }

    // the first half of the rows under a header that matches them
    const auto lines = text::split_lines(raw);
    std::string half;
    for (size_t i = 0; i < lines.size() / 2; ++i) half.append(lines[i]).append("\n");
    files::write(path, entry_of(key, half));
    Runner runner(options());
    std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "job rc/cut entry: cache entry " + path.string() + " is cut short: the waveform ends at "))
        << message;
    EXPECT_TRUE(contains(message, "(delete it to rerun the job)")) << message;
    EXPECT_EQ(runner.stats().runs, 0);

    // a last row without its newline
    files::write(path, entry_of(key, raw.substr(0, raw.size() - 1)));
    message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "is cut short: the waveform file ends inside a row")) << message;
}

TEST_F(SpiceCache, EntryEndingOneStepShortIsRead) {
    // .tran 1p 100p: rows to 99 ps pass, rows to 98.999 ps do not
    const Job job{"rc/made-up entry", rc_deck(load)};
    Runner runner(options());
    const fs::path path = entry(runner, job);
    const std::string key = runner.cache_key(job);
    const std::string head = " time            v(out)         \n 0.00000000e+00  0.00000000e+00 \n";

    files::write(path, entry_of(key, head + " 9.90000000e-11  6.99000000e-01 \n"));
    EXPECT_NEAR(parse_wrdata(runner.run({job})[0].raw, "entry").at("v(out)").back(), 0.699, 1e-12);

    Runner other(options());
    files::write(path, entry_of(key, head + " 9.89990000e-11  6.99000000e-01 \n"));
    const std::string message = error_of([&] { other.run({job}); });
    EXPECT_TRUE(contains(message, "is cut short: the waveform ends at 9.8999e-11 s, before the stop time 1e-10 s"))
        << message;
    EXPECT_EQ(runner.stats().runs + other.stats().runs, 0);
}

// CPU time

TEST_F(SpiceRunner, CpuTimeOfEachRun) {
    const Job job{"rc/cpu", rc_deck(load, 0.45)};
    const Job other{"rc/cpu other", rc_deck(load, 0.55)};
    Runner runner(options(2));
    const auto first = runner.run({job, other, job});
    ASSERT_EQ(first.size(), 3u);
    EXPECT_GT(first[0].cpu_seconds, 0);
    EXPECT_GT(first[1].cpu_seconds, 0);
    EXPECT_TRUE(first[2].repeated);
    EXPECT_EQ(first[2].cpu_seconds, first[0].cpu_seconds);
    const double spent = first[0].cpu_seconds + first[1].cpu_seconds;
    EXPECT_EQ(runner.stats().cpu_seconds, spent);

    // the header carries the run's CPU exactly
    const std::string text = files::read(entry(runner, job), "entry");
    const auto header = text::split_words(text.substr(0, text.find('\n')));
    ASSERT_EQ(header.size(), 10u) << text.substr(0, text.find('\n'));
    EXPECT_EQ(header[8], "cpu");
    EXPECT_EQ(std::strtod(std::string(header[9]).c_str(), nullptr), first[0].cpu_seconds);

    // results read back from entries, in this runner or another, add nothing
    const auto again = runner.run({job});
    EXPECT_TRUE(again[0].repeated);
    EXPECT_EQ(again[0].cpu_seconds, first[0].cpu_seconds);
    EXPECT_EQ(runner.stats().cpu_seconds, spent);

    Runner later(options());
    const auto read = later.run({job, job});
    EXPECT_TRUE(read[0].cached);
    EXPECT_TRUE(read[1].repeated);
    EXPECT_EQ(read[0].cpu_seconds, first[0].cpu_seconds);
    EXPECT_EQ(read[1].cpu_seconds, first[0].cpu_seconds);
    EXPECT_EQ(later.stats().cpu_seconds, 0);
    EXPECT_EQ(run_counts(later.stats()),
              "0 ngspice runs, 1 from cache entries of earlier runs, 1 repeats within this run");

    // uncached and failed runs count as well
    Job fresh = job;
    fresh.use_cache = false;
    const auto uncached = later.run({fresh});
    EXPECT_GT(uncached[0].cpu_seconds, 0);
    EXPECT_EQ(later.stats().cpu_seconds, uncached[0].cpu_seconds);
    error_of([&] { later.run({{"bad", broken_deck}}); });
    EXPECT_EQ(later.stats().runs, 2);
    EXPECT_GT(later.stats().cpu_seconds, uncached[0].cpu_seconds);
}

// DC jobs

TEST_F(SpiceRunner, DcSweepOfADivider) {
    const Job job = dc_job("divider/nested", divider_deck(nested_sweep), 15);
    Runner runner(options());
    const auto results = runner.run({job});
    const DcTable table = parse_dc_table(results[0].raw, "divider");
    EXPECT_EQ(table.names, (std::vector<std::string>{"v-sweep", "v(out)", "v(ref)"}));
    ASSERT_EQ(table.rows(), 15u);
    for (size_t row = 0; row < table.rows(); ++row) {
        const double in = 0.25 * static_cast<double>(row % 5);
        const double ref = 0.25 * static_cast<double>(row / 5);
        EXPECT_NEAR(table.at("v-sweep")[row], in, 1e-12) << row;
        EXPECT_NEAR(table.at("v(ref)")[row], ref, 1e-12) << row;
        EXPECT_NEAR(table.at("v(out)")[row], (2 * in + ref) / 3, 1e-8) << row;
    }
    EXPECT_GT(results[0].cpu_seconds, 0);
    EXPECT_TRUE(fs::is_regular_file(entry(runner, job)));

    Runner later(options());
    const auto read = later.run({job});
    EXPECT_TRUE(read[0].cached);
    EXPECT_EQ(read[0].raw, results[0].raw);
    EXPECT_EQ(read[0].cpu_seconds, results[0].cpu_seconds);
    EXPECT_EQ(later.stats().runs, 0);

    // the entry is checked against the job that reads it
    Job more = job;
    more.expected_rows = 16;
    Runner other(options());
    const std::string message = error_of([&] { other.run({more}); });
    EXPECT_TRUE(contains(message, "job divider/nested: cache entry " + entry(other, job).string() +
                                      " is not the whole dc table: the dc table has 15 data rows, the job expects 16 "
                                      "(delete it to rerun the job)"))
        << message;
    EXPECT_EQ(other.stats().runs, 0);
}

TEST_F(SpiceRunner, DcCommandAndOnePointSweep) {
    Runner runner(options());
    const auto results =
        runner.run({dc_job("divider/control", divider_deck("", "dc V1 0 1 0.25 V2 0 0.5 0.25"), 15),
                    dc_job("divider/one point", divider_deck(".dc V1 0.6 0.6 0.1\n"), 1)});
    const DcTable control = parse_dc_table(results[0].raw, "control");
    ASSERT_EQ(control.rows(), 15u);
    EXPECT_NEAR(control.at("v(out)")[14], 2.5 / 3, 1e-8);
    const DcTable single = parse_dc_table(results[1].raw, "one point");
    ASSERT_EQ(single.rows(), 1u);
    EXPECT_NEAR(single.at("v(out)")[0], 0.4, 1e-8);
    EXPECT_EQ(runner.stats().runs, 2);
}

TEST_F(SpiceRunner, DcTableOfOtherLengthFails) {
    Runner runner(options());
    for (int rows : {16, 14}) {
        const Job job = dc_job("divider/rows " + std::to_string(rows), divider_deck(nested_sweep), rows);
        const std::string message = error_of([&] { runner.run({job}); });
        EXPECT_TRUE(contains(message, "ngspice run of job " + job.name + " failed: the dc table has 15 data rows, the "
                                      "job expects " + std::to_string(rows) + "\n  deck: " +
                                      (folder / "runs/w0/deck.sp").string()))
            << message;
        EXPECT_FALSE(fs::exists(entry(runner, job)));
    }
    EXPECT_EQ(runner.stats().runs, 2);
    EXPECT_EQ(runner.stats().failed, 2);
    EXPECT_TRUE(files_under(folder / "cache").empty());
}

TEST_F(SpiceRunner, DcTableWithGarbledNumberFails) {
    // sed runs after wrdata and spoils the V1 value of the second row
    const std::string garble = "shell sed -i '3s/e-01/x-01/' dc.txt\n";
    const Job job = dc_job("divider/garbled", divider_deck(nested_sweep, "run", garble), 15);
    Runner runner(options());
    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "ngspice run of job divider/garbled failed: " + (folder / "runs/w0/dc.txt").string() +
                                      ":3: \"2.50000000x-01\" is not a finite number"))
        << message;
    EXPECT_EQ(runner.stats().failed, 1);
    EXPECT_TRUE(files_under(folder / "cache").empty());
}

TEST_F(SpiceRunner, DcJobNeedsRows) {
    Runner runner(options());
    for (int rows : {0, -1}) {
        const Job job = dc_job("divider/no rows", divider_deck(nested_sweep), rows);
        const std::string message = error_of([&] { runner.run({{"rc/a", rc_deck(load)}, job}); });
        EXPECT_TRUE(contains(message, "job divider/no rows: a dc job needs expected_rows of 1 or more, got " +
                                          std::to_string(rows)))
            << message;
    }
    EXPECT_EQ(runner.stats().runs, 0);
}

TEST_F(SpiceRunner, RepeatsMustExpectTheSameRows) {
    Runner runner(options());
    const std::string deck = divider_deck(nested_sweep);
    const std::string message =
        error_of([&] { runner.run({dc_job("divider/a", deck, 15), dc_job("divider/b", deck, 14)}); });
    EXPECT_TRUE(contains(message, "job divider/b: the same deck as job divider/a with expected_rows 14 instead of 15"))
        << message;
    EXPECT_EQ(runner.stats().runs, 0);
}

TEST_F(SpiceRunner, DcDeckWithTranFailsBeforeAnyRun) {
    Runner runner(options());
    const std::string deck = divider_deck(nested_sweep + ".tran 1p 100p\n");
    const std::string message = error_of([&] { runner.run({dc_job("divider/tran", deck, 15)}); });
    EXPECT_TRUE(contains(message, "job divider/tran: deck of job divider/tran:7 (\".tran 1p 100p\"): a dc deck must "
                                  "have no .tran line"))
        << message;
    EXPECT_EQ(runner.stats().runs, 0);
}

// Temporary files left in the cache

TEST(SpiceCacheNames, WriterOfATemporaryName) {
    EXPECT_EQ(cache::temporary_writer("ab12.txt.tmp.4321.0"), 4321);
    EXPECT_EQ(cache::temporary_writer("ab12.txt.tmp.17.305"), 17);
    for (const char* name : {"ab12.txt", "ab12.txt.tmp.", "ab12.txt.tmp.4321", "ab12.txt.tmp.x.0", "ab12.txt.tmp.12.",
                             "ab12.txt.tmp.0.1", "ab12.txt.tmp.12.3x", "ab12.txt.tmp.99999999999.0"})
        EXPECT_EQ(cache::temporary_writer(name), 0) << name;
}

TEST_F(SpiceCache, StaleTemporaryOfAnEndedWriterIsRemoved) {
    // a process that has ended and been reaped
    const pid_t ended_writer = fork();
    ASSERT_GE(ended_writer, 0);
    if (ended_writer == 0)
        _exit(0);
    int status = 0;
    ASSERT_EQ(waitpid(ended_writer, &status, 0), ended_writer);

    const std::string key(64, 'c');
    const fs::path stale = folder / "cache/cc" / (key + ".txt.tmp." + std::to_string(ended_writer) + ".0");
    const fs::path live = folder / "cache/cc" / (key + ".txt.tmp." + std::to_string(getpid()) + ".7");
    const fs::path other = folder / "cache/cc" / (key + ".txt.tmp.unknown");
    const fs::path whole = folder / "cache/cc" / (key + ".txt");
    for (const auto& path : {stale, live, other, whole})
        files::write(path, "partial\n");

    RunnerOptions settings = options();
    settings.progress = true;
    ::testing::internal::CaptureStderr();
    Runner runner(settings);
    const std::string printed = ::testing::internal::GetCapturedStderr();
    EXPECT_EQ(runner.stats().stale_removed, 1);
    EXPECT_EQ(printed, "ngspice cache: removed 1 temporary file left by ended kaptra processes in " +
                           (folder / "cache").string() + "\n");
    EXPECT_FALSE(fs::exists(stale));
    EXPECT_TRUE(fs::exists(live));
    EXPECT_TRUE(fs::exists(other));
    EXPECT_TRUE(fs::exists(whole));

    // nothing left to remove, nothing said
    ::testing::internal::CaptureStderr();
    Runner again(settings);
    EXPECT_EQ(::testing::internal::GetCapturedStderr(), "");
    EXPECT_EQ(again.stats().stale_removed, 0);
    EXPECT_TRUE(fs::exists(live));
}

TEST_F(SpiceCache, NoCacheFolderYet) {
    Runner runner(options());
    EXPECT_EQ(runner.stats().stale_removed, 0);
    EXPECT_FALSE(fs::exists(folder / "cache"));
}

// Runs one uncached RC deck per level and checks that each result belongs to its own job
void SpiceRunner::expect_order(Runner& runner, const std::vector<double>& levels) {
    std::vector<Job> jobs;
    for (double level : levels)
        jobs.push_back({"rc/" + std::to_string(level), rc_deck(load, level), "wave.txt", false});

    const auto results = runner.run(jobs);
    ASSERT_EQ(results.size(), levels.size());
    for (size_t i = 0; i < levels.size(); ++i) {
        EXPECT_FALSE(results[i].cached);
        const Waveform wave = parse_wrdata(results[i].raw, jobs[i].name);
        EXPECT_NEAR(wave.at("v(out)").back(), levels[i], 1e-3) << jobs[i].name;
    }
    EXPECT_EQ(runner.stats().runs, static_cast<int>(levels.size()));
}

TEST_F(SpiceRunner, OneWorkerKeepsOrder) {
    Runner runner(options(1));
    expect_order(runner, {0.3, 0.1, 0.2});
    EXPECT_TRUE(fs::exists(folder / "runs/w0/deck.sp"));
    EXPECT_FALSE(fs::exists(folder / "runs/w1"));
}

TEST_F(SpiceRunner, TwoWorkersKeepOrder) {
    Runner runner(options(2));
    expect_order(runner, {0.1, 0.4, 0.2, 0.3});
    EXPECT_TRUE(fs::exists(folder / "runs/w0/deck.sp"));
    EXPECT_TRUE(fs::exists(folder / "runs/w1/deck.sp"));
    EXPECT_FALSE(fs::exists(folder / "cache"));
}

// Progress

TEST(SpiceProgress, LineShowsEveryCount) {
    ProgressCounts counts;
    counts.label = "bench tt";
    counts.total = 172;
    counts.done = 35;
    counts.cached = 10;
    counts.failed = 1;
    counts.runs = 25;
    counts.run_seconds = 17.5;
    counts.job = "q_dffh coupled rise anti_phase slew=20ps ratio=0.7 skew=12.5ps at tt";
    // 0.7 s a run for the 137 jobs left
    EXPECT_EQ(progress_line(counts), "bench tt: 35/172 runs, 10 cached, 1 failed, about 2 min left; q_dffh "
                                     "coupled rise anti_phase slew=20ps ratio=0.7 skew=12.5ps at tt");

    counts.runs = 0;
    EXPECT_EQ(progress_line(counts), "bench tt: 35/172 runs, 10 cached, 1 failed; q_dffh coupled rise "
                                     "anti_phase slew=20ps ratio=0.7 skew=12.5ps at tt");

    counts.runs = 161;
    counts.done = 172;
    counts.job.clear();
    EXPECT_EQ(progress_line(counts), "bench tt: 172/172 runs, 10 cached, 1 failed");

    counts.done = 171;
    counts.run_seconds = 322;
    EXPECT_EQ(progress_line(counts), "bench tt: 171/172 runs, 10 cached, 1 failed, about 2 s left");
}

TEST(SpiceProgress, DurationLimits) {
    EXPECT_EQ(duration_text(0.2), "1 s");
    EXPECT_EQ(duration_text(89.4), "89 s");
    EXPECT_EQ(duration_text(89.5), "2 min");
    EXPECT_EQ(duration_text(149), "2 min");
    EXPECT_EQ(duration_text(150), "3 min");
    EXPECT_EQ(duration_text(5369), "89 min");
    EXPECT_EQ(duration_text(5370), "1 h 30 min");
    EXPECT_EQ(duration_text(7200), "2 h 0 min");
}

TEST_F(SpiceRunner, ProgressOfAStep) {
    RunnerOptions settings = options(1);
    settings.progress = true;
    Runner runner(settings);

    // The step grows from 3 to 4 jobs in its second batch, and stderr is a file, so each tenth
    // of the total gets its own line.
    runner.start_step("bench tt", 3);
    ::testing::internal::CaptureStderr();
    runner.run({{"rc/a", rc_deck(load, 0.5)}, {"rc/b", rc_deck(load, 0.6)}});
    runner.run({{"rc/c", rc_deck(load, 0.4)}, {"rc/d", rc_deck(load, 0.3)}});
    runner.finish_step();
    const std::string step = ::testing::internal::GetCapturedStderr();
    const auto lines = text::split_lines(step);
    ASSERT_EQ(lines.size(), 4u) << step;
    EXPECT_EQ(lines[0].rfind("bench tt: 1/3 runs, 0 cached, 0 failed, about ", 0), 0u) << step;
    EXPECT_TRUE(contains(std::string(lines[0]), " left; rc/a")) << step;
    EXPECT_EQ(lines[2].rfind("bench tt: 3/4 runs, 0 cached, 0 failed, about ", 0), 0u) << step;
    EXPECT_EQ(lines[3], "bench tt: 4/4 runs, 0 cached, 0 failed; rc/d") << step;

    // without a step, each run is its own step
    ::testing::internal::CaptureStderr();
    runner.run({{"rc/a", rc_deck(load, 0.5)}, {"rc/b", rc_deck(load, 0.6)}});
    const std::string cached = ::testing::internal::GetCapturedStderr();
    EXPECT_EQ(cached, "ngspice: 1/2 runs, 1 cached, 0 failed\nngspice: 2/2 runs, 2 cached, 0 failed\n");

    ::testing::internal::CaptureStderr();
    error_of([&] { runner.run({{"bad", broken_deck}, {"rc/e", rc_deck(load, 0.2)}}); });
    const std::string failed = ::testing::internal::GetCapturedStderr();
    EXPECT_EQ(failed, "ngspice: 1/2 runs, 0 cached, 1 failed, about 1 s left; bad\n");
}

TEST_F(SpiceRunner, ProgressLinesAreTenths) {
    std::vector<Job> jobs;
    for (int i = 1; i <= 30; ++i)
        jobs.push_back({"rc/" + std::to_string(i), rc_deck(load, 0.01 * i)});
    Runner(options(2)).run(jobs);

    RunnerOptions settings = options(2);
    settings.progress = true;
    Runner runner(settings);
    ::testing::internal::CaptureStderr();
    runner.run(jobs);
    const std::string printed = ::testing::internal::GetCapturedStderr();
    const auto lines = text::split_lines(printed);
    ASSERT_EQ(lines.size(), 10u) << printed;
    EXPECT_EQ(lines[0], "ngspice: 3/30 runs, 3 cached, 0 failed");
    EXPECT_EQ(lines[9], "ngspice: 30/30 runs, 30 cached, 0 failed");
}

TEST_F(SpiceRunner, NoProgressWhenOff) {
    Runner runner(options(1));
    runner.start_step("bench tt", 1);
    ::testing::internal::CaptureStderr();
    runner.run({{"rc/a", rc_deck(load, 0.5)}});
    runner.finish_step();
    EXPECT_EQ(::testing::internal::GetCapturedStderr(), "");
}

// Cache entries

TEST_F(SpiceCache, GarbledEntryIsAnError) {
    Runner runner(options());
    const Job job{"rc/cache", rc_deck(load)};
    const auto first = runner.run({job});
    const fs::path path = entry(runner, job);
    const std::string key = runner.cache_key(job);
    const std::string good = files::read(path, "entry");
    ASSERT_EQ(good, entry_of(key, first[0].raw, first[0].cpu_seconds));
    const std::string header = good.substr(0, good.find('\n') + 1);
    const std::string raw = first[0].raw;

    const std::string other_key(64, 'a');
    const std::string not_wave = std::string(raw.size(), 'x');
    struct Damage {
        std::string label;
        std::string text;
        std::string cause;
    };
    const std::vector<Damage> damage{
        {"junk", "this is not a cache entry\n", "bad header line"},
        {"empty", "", "empty file"},
        {"no newline", "* kaptra cache " + key, "no header line"},
        {"truncated", good.substr(0, good.size() - 40),
         "holds " + std::to_string(raw.size() - 40) + " bytes, header says " + std::to_string(raw.size())},
        {"other key", entry_of(other_key, raw), "header names key " + other_key},
        {"bad count", "* kaptra cache " + key + " bytes 12x sha256 " + sha256_hex(raw) + "\n" + raw,
         "bad header line"},
        {"extra word", header.substr(0, header.size() - 1) + " more\n" + raw, "bad header line"},
        {"body of x", header + not_wave, "content has sha256 " + sha256_hex(not_wave)},
        {"not a waveform", entry_of(key, not_wave), path.string() + ":1: expected a header starting with \"time\""},
    };
    for (const auto& item : damage) {
        files::write(path, item.text);
        const std::string message = error_of([&] { runner.run({job}); });
        EXPECT_TRUE(contains(message, "job rc/cache: garbled cache entry " + path.string() + ": " + item.cause))
            << item.label << ": " << message;
        EXPECT_TRUE(contains(message, "(delete it to rerun the job)")) << item.label << ": " << message;
    }
    EXPECT_EQ(runner.stats().runs, 1);

    // use_cache = false neither reads nor rewrites the entry
    Job fresh = job;
    fresh.use_cache = false;
    const auto rerun = runner.run({fresh});
    EXPECT_EQ(rerun[0].raw, first[0].raw);
    EXPECT_EQ(files::read(path, "entry"), damage.back().text);
}

TEST_F(SpiceCache, EditedDigitFailsItsHash) {
    Runner runner(options());
    const Job job{"rc/edited", rc_deck(load)};
    const std::string raw = runner.run({job})[0].raw;
    const fs::path path = entry(runner, job);

    // one digit of the last row changed, the length kept
    std::string edited = raw;
    const size_t digit = edited.find_last_of("123456789");
    ASSERT_NE(digit, std::string::npos);
    edited[digit] = edited[digit] == '9' ? '8' : static_cast<char>(edited[digit] + 1);
    const std::string header = files::read(path, "entry").substr(0, files::read(path, "entry").find('\n') + 1);
    files::write(path, header + edited);

    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "garbled cache entry " + path.string() + ": content has sha256 " +
                                      sha256_hex(edited) + ", header says " + sha256_hex(raw)))
        << message;
    EXPECT_EQ(runner.stats().runs, 1);

    // The same text under a header with its own hash is read back as it stands.
    files::write(path, entry_of(runner.cache_key(job), edited));
    Runner later(options());
    const auto results = later.run({job});
    EXPECT_TRUE(results[0].cached);
    EXPECT_EQ(results[0].raw, edited);
    EXPECT_EQ(later.stats().runs, 0);
}

TEST_F(SpiceCache, EntryWithoutHashIsAnError) {
    Runner runner(options());
    const Job job{"rc/old", rc_deck(load)};
    const std::string raw = runner.run({job})[0].raw;
    const fs::path path = entry(runner, job);
    files::write(path, "* kaptra cache " + runner.cache_key(job) + " bytes " + std::to_string(raw.size()) + "\n" + raw);

    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "cache entry " + path.string() + " has no sha256 in its header")) << message;
    EXPECT_TRUE(contains(message, "delete the cache folder " + (folder / "cache").string())) << message;
}

TEST_F(SpiceCache, EntryWithoutCpuReadsAsUnknown) {
    const Job job{"rc/no cpu", rc_deck(load)};
    Runner runner(options());
    const std::string raw = runner.run({job})[0].raw;
    files::write(entry(runner, job), entry_of(runner.cache_key(job), raw));

    Runner later(options());
    const auto results = later.run({job, job});
    EXPECT_TRUE(results[0].cached);
    EXPECT_EQ(results[0].raw, raw);
    EXPECT_EQ(results[0].cpu_seconds, -1);
    EXPECT_EQ(results[1].cpu_seconds, -1);
    EXPECT_EQ(later.stats().runs, 0);
    EXPECT_EQ(later.stats().cpu_seconds, 0);
}

TEST_F(SpiceCache, GarbledCpuFieldIsAnError) {
    const Job job{"rc/cpu field", rc_deck(load)};
    Runner runner(options());
    const std::string raw = runner.run({job})[0].raw;
    const fs::path path = entry(runner, job);
    const std::string head = "* kaptra cache " + runner.cache_key(job) + " bytes " + std::to_string(raw.size()) +
                             " sha256 " + sha256_hex(raw);

    const std::vector<std::pair<std::string, std::string>> damage{
        {" cpu", "bad header line"},
        {" cpu x", "bad cpu field \"cpu x\" in the header"},
        {" cpu -3", "bad cpu field \"cpu -3\" in the header"},
        {" cpu nan", "bad cpu field \"cpu nan\" in the header"},
        {" cpu inf", "bad cpu field \"cpu inf\" in the header"},
        {" cpu 0x1p3", "bad cpu field \"cpu 0x1p3\" in the header"},
        {" cpu 1.5s", "bad cpu field \"cpu 1.5s\" in the header"},
        {" time 1.5", "bad cpu field \"time 1.5\" in the header"},
        {" cpu 1.5 2", "bad header line"},
    };
    for (const auto& [field, cause] : damage) {
        files::write(path, head + field + "\n" + raw);
        const std::string message = error_of([&] { runner.run({job}); });
        EXPECT_TRUE(contains(message, "job rc/cpu field: garbled cache entry " + path.string() + ": " + cause +
                                          " (delete it to rerun the job)"))
            << field << ": " << message;
    }
    EXPECT_EQ(runner.stats().runs, 1);

    // zero and the exponent form read as written
    for (const auto& [field, seconds] : std::vector<std::pair<std::string, double>>{{"0", 0}, {"2.5e-05", 2.5e-5}}) {
        files::write(path, head + " cpu " + field + "\n" + raw);
        Runner later(options());
        EXPECT_EQ(later.run({job})[0].cpu_seconds, seconds) << field;
    }
}

TEST_F(SpiceCache, DcEntryIsChecked) {
    const Job job = dc_job("divider/entry", divider_deck(nested_sweep), 2);
    Runner runner(options());
    const fs::path path = entry(runner, job);
    const std::string key = runner.cache_key(job);
    const std::string head = " v-sweep         v(out)          v(ref)          \n";
    const std::string first = " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n";
    const std::string second = " 2.50000000e-01  1.66666667e-01  0.00000000e+00 \n";

    files::write(path, entry_of(key, head + first + second, 0.125));
    const auto results = runner.run({job});
    EXPECT_TRUE(results[0].cached);
    EXPECT_EQ(results[0].cpu_seconds, 0.125);

    const std::string whole = "cache entry " + path.string() + " is not the whole dc table: ";
    const std::vector<std::pair<std::string, std::string>> damage{
        {head + first, whole + "the dc table has 1 data rows, the job expects 2"},
        {head + first + second + first, whole + "the dc table has 3 data rows, the job expects 2"},
        {head + first + second.substr(0, second.size() - 1), whole + "the dc table ends inside a row"},
        {head + first + " 2.50000000e-01  nan  0.00000000e+00 \n",
         "garbled cache entry " + path.string() + ": " + path.string() + ":3: \"nan\" is not a finite number"},
    };
    for (const auto& [body, cause] : damage) {
        files::write(path, entry_of(key, body, 0.125));
        Runner later(options());
        const std::string message = error_of([&] { later.run({job}); });
        EXPECT_TRUE(contains(message, "job divider/entry: " + cause)) << message;
        EXPECT_TRUE(contains(message, "(delete it to rerun the job)")) << message;
        EXPECT_EQ(later.stats().runs, 0);
    }
}

TEST_F(SpiceCache, ExpandIncludes) {
    const fs::path library = folder / "lib";
    files::write(library / "top.inc", "* top\n.INC deep/leaf.inc\nR9 a b 1\n");
    files::write(library / "deep" / "leaf.inc", "C9 a 0 1f\n");
    files::write(library / "models.lib",
                 ".lib tt\nR7 x y 7\n.inc 'deep/leaf.inc'\n.endl tt\n.lib ff\nR8 x y 8\n.endl ff\n");

    const std::string deck = "* deck\n.include 'lib/top.inc'\n.lib \"lib/models.lib\" TT\nV1 a 0 1\n.end\n";
    const std::string expanded = expand_includes(deck, folder);
    EXPECT_EQ(expanded, "* deck\n* top\nC9 a 0 1f\nR9 a b 1\nR7 x y 7\nC9 a 0 1f\nV1 a 0 1\n.end\n");

    // quotes on other dot lines are not ours to check
    const std::string quoted = "* deck\n.param gain='2*x\n.meas tran t1 find v(a) at='1n\n";
    EXPECT_EQ(expand_includes(quoted, folder), quoted);
}

TEST_F(SpiceCache, BadIncludesFail) {
    const fs::path library = folder / "lib";
    files::write(library / "models.lib", ".lib tt\nR7 x y 7\n.endl tt\n.lib ss\nR8 x y 8\n");
    files::write(library / "quote.inc", "R1 a b 1\n.include \"leaf.inc\n");
    files::write(library / "loop_a.inc", ".include loop_b.inc\n");
    files::write(library / "loop_b.inc", "* b\n.include 'loop_a.inc'\n");
    auto failure = [&](const std::string& deck) { return error_of([&] { expand_includes(deck, folder); }); };

    std::string message = failure("* deck\n.inc nowhere.inc\n");
    EXPECT_TRUE(contains(message, "included file " + (folder / "nowhere.inc").string() +
                                      " not found, named at deck:2 (\".inc nowhere.inc\")"))
        << message;

    message = failure("* deck\n\n.include 'lib/models.lib\n");
    EXPECT_TRUE(contains(message, "deck:3 (\".include 'lib/models.lib\"): unclosed quote")) << message;

    message = failure("* deck\n.include lib/quote.inc\n");
    EXPECT_TRUE(contains(message, (library / "quote.inc").string() + ":2 (\".include \"leaf.inc\"): unclosed quote"))
        << message;

    message = failure("* deck\n.include\n");
    EXPECT_TRUE(contains(message, "deck:2 (\".include\"): .include names no file")) << message;

    message = failure("* deck\n.lib lib/models.lib ff\n");
    EXPECT_TRUE(contains(message, "library " + (library / "models.lib").string() + " has no section ff")) << message;

    message = failure("* deck\n.lib lib/models.lib ss\n");
    EXPECT_TRUE(contains(message, "library section ss in " + (library / "models.lib").string() + " has no .endl"))
        << message;

    message = failure("* deck\n.include lib/loop_a.inc\n");
    const std::string a = fs::weakly_canonical(library / "loop_a.inc").string();
    const std::string b = fs::weakly_canonical(library / "loop_b.inc").string();
    EXPECT_TRUE(contains(message, "include cycle: " + a + " -> " + b + " -> " + a)) << message;
}

// Signals

namespace {

// Runs a long job on each worker in a forked kaptra, sends it the signal once every ngspice runs,
// and checks that each ngspice ends with it and that no cache entry is written.
void signal_stops_ngspice(const fs::path& folder, const RunnerOptions& options, const fs::path& load,
                          int signal_number) {
    Runner runner(options);
    std::vector<Job> jobs;
    std::vector<fs::path> workers;
    for (int worker = 0; worker < options.workers; ++worker) {
        jobs.push_back({"rc/long " + std::to_string(worker), long_deck(load, 100 * (worker + 1))});
        workers.push_back(fs::canonical(folder / "runs" / ("w" + std::to_string(worker))));
    }

    const pid_t child = fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
        // ctest may start us with SIGINT ignored, and an ignored signal keeps its action.
        signal(SIGINT, SIG_DFL);
        signal(SIGTERM, SIG_DFL);
        try {
            runner.run(jobs);
        } catch (...) {
            _exit(3);
        }
        _exit(0);
    }

    std::vector<pid_t> ngspice(workers.size(), 0);
    for (int poll = 0; poll < 3000 && std::count(ngspice.begin(), ngspice.end(), 0) > 0; ++poll) {
        for (size_t i = 0; i < workers.size(); ++i)
            if (ngspice[i] == 0)
                ngspice[i] = ngspice_in(workers[i]);
        usleep(10000);
    }
    int status = 0;
    if (std::count(ngspice.begin(), ngspice.end(), 0) > 0) {
        kill(child, SIGKILL);
        waitpid(child, &status, 0);
        for (pid_t pid : ngspice)
            if (pid > 0)
                kill(pid, SIGKILL);
        FAIL() << "no ngspice process found in every worker folder under " << folder / "runs";
    }

    kill(child, signal_number);
    const bool child_ended = wait_with_polls(child, status, 3000);
    if (!child_ended) {
        kill(child, SIGKILL);
        waitpid(child, &status, 0);
    }
    EXPECT_TRUE(child_ended) << "kaptra went on after signal " << signal_number;
    EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == signal_number) << "status " << status;

    for (pid_t pid : ngspice) {
        bool stopped = false;
        for (int poll = 0; poll < 500 && !stopped; ++poll) {
            stopped = ended(pid);
            if (!stopped)
                usleep(10000);
        }
        if (!stopped)
            kill(pid, SIGKILL);
        EXPECT_TRUE(stopped) << "ngspice " << pid << " still runs after signal " << signal_number;
    }

    for (const auto& job : jobs) {
        const std::string key = runner.cache_key(job);
        EXPECT_FALSE(fs::exists(folder / "cache" / key.substr(0, 2) / (key + ".txt"))) << job.name;
    }
    for (const auto& worker : workers)
        EXPECT_FALSE(fs::exists(worker / "wave.txt")) << worker;
}

}  // namespace

TEST_F(SpiceSignal, TermStopsNgspice) {
    signal_stops_ngspice(folder, options(2), load, SIGTERM);
    EXPECT_TRUE(files_under(folder / "cache").empty());
}

TEST_F(SpiceSignal, InterruptStopsNgspice) {
    signal_stops_ngspice(folder, options(1), load, SIGINT);
    EXPECT_TRUE(files_under(folder / "cache").empty());
}

TEST_F(SpiceSignal, HandlersRestoredAfterRun) {
    struct sigaction mine = {};
    mine.sa_handler = record_signal;
    sigemptyset(&mine.sa_mask);
    struct sigaction ignore = {};
    ignore.sa_handler = SIG_IGN;
    sigemptyset(&ignore.sa_mask);
    struct sigaction old_interrupt, old_terminate;
    sigaction(SIGINT, &ignore, &old_interrupt);
    sigaction(SIGTERM, &mine, &old_terminate);

    Runner runner(options(1));
    runner.run({{"rc/a", rc_deck(load), "wave.txt", false}});
    error_of([&] { runner.run({{"bad", broken_deck}}); });

    struct sigaction interrupt, terminate;
    sigaction(SIGINT, &old_interrupt, &interrupt);
    sigaction(SIGTERM, &old_terminate, &terminate);
    EXPECT_TRUE(interrupt.sa_handler == SIG_IGN);
    EXPECT_TRUE(terminate.sa_handler == record_signal);
}

// Crossings against ngspice's own .meas on a ringing RLC

TEST_F(SpiceMeasureDeck, CrossingsMatchNgspiceMeas) {
    const std::string deck =
        "* ringing rlc\n"
        "V1 in 0 PWL(0 0 10p 0 11p 0.4)\n"
        "R1 in a 20\n"
        "L1 a out 500p\n"
        "C1 out 0 10f\n"
        ".tran 0.1p 200p\n"
        ".meas tran kfirst WHEN v(out)=0.35 RISE=1\n"
        ".meas tran klast WHEN v(out)=0.35 RISE=LAST\n"
        ".meas tran kfall WHEN v(out)=0.35 FALL=LAST\n"
        ".control\n"
        "run\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "wrdata wave.txt v(out)\n"
        ".endc\n"
        ".end\n";
    Runner runner(options(1));
    const auto results = runner.run({{"rlc", deck, "wave.txt", false}});
    const Waveform wave = parse_wrdata(results[0].raw, "rlc");

    const std::string log = files::read(folder / "runs/w0/run.log", "log");
    auto measured = [&](const std::string& name) {
        std::smatch match;
        const std::regex pattern(name + R"(\s*=\s*([-+0-9.eE]+))");
        if (!std::regex_search(log, match, pattern))
            throw std::runtime_error("no " + name + " in the ngspice log");
        return std::stod(match[1]);
    };

    const auto rises = crossings(wave.time, wave.at("v(out)"), 0.35, Edge::rise);
    const auto falls = crossings(wave.time, wave.at("v(out)"), 0.35, Edge::fall);
    ASSERT_GE(rises.count, 3);
    EXPECT_NEAR(rises.first, measured("kfirst"), 0.05e-12);
    EXPECT_NEAR(rises.last, measured("klast"), 0.05e-12);
    EXPECT_NEAR(falls.last, measured("kfall"), 0.05e-12);
}
