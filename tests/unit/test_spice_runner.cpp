#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include "error.h"
#include "spice/measure.h"
#include "spice/spice.h"

using namespace kaptra;
using namespace kaptra::spice;

namespace {

std::string read_file(const fs::path& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
}

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// RC step whose load capacitor comes from an included file
std::string rc_deck(const fs::path& load, double level = 0.7) {
    std::ostringstream deck;
    deck << "* rc step\n"
         << "V1 in 0 PWL(0 0 10p 0 20p " << level << ")\n"
         << "R1 in out 1k\n"
         << ".include \"" << load.string() << "\"\n"
         << ".tran 1p 100p\n"
         << ".control\n"
         << "run\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "wrdata wave.txt v(out)\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

const char* broken_deck =
    "* broken\n"
    "V1 in 0 PWL(0 0 10p 0.7)\n"
    "R1 in out 1k\n"
    "C1 out 0 10f\n"
    "X1 out in nosuchcell\n"
    ".tran 1p 100p\n"
    ".control\n"
    "run\n"
    "set wr_singlescale\n"
    "set wr_vecnames\n"
    "wrdata wave.txt v(out)\n"
    ".endc\n"
    ".end\n";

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
        fs::create_directories(load.parent_path());
        write_file(load, "C1 out 0 10f\n");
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

    fs::path folder;
    fs::path osdi;
    fs::path load;
};

class SpiceRunner : public SpiceFolder {};
class SpiceCache : public SpiceFolder {};
class SpiceMeasureDeck : public SpiceFolder {};

}  // namespace

// Runner

TEST_F(SpiceRunner, WorkerSetup) {
    Runner runner(options(2));
    const std::string expected = "set num_threads=1\n"
                                 "set ng_nomodcheck\n"
                                 "set norefvalue\n"
                                 "osdi " + fs::absolute(osdi).lexically_normal().string() + "\n";
    EXPECT_EQ(runner.spiceinit_text(), expected);
    EXPECT_EQ(read_file(folder / "runs/w0/.spiceinit"), expected);
    EXPECT_EQ(read_file(folder / "runs/w1/.spiceinit"), expected);
    EXPECT_TRUE(contains(runner.ngspice_version(), "ngspice")) << runner.ngspice_version();
}

TEST_F(SpiceRunner, MissingNgspice) {
    RunnerOptions settings = options();
    settings.ngspice = "kaptra-no-such-ngspice";
    const std::string message = error_of([&] { Runner runner(settings); });
    EXPECT_TRUE(contains(message, "kaptra-no-such-ngspice")) << message;
}

TEST_F(SpiceRunner, SecondRunIsCached) {
    Runner runner(options());
    const Job job{"rc/first", rc_deck(load)};

    const auto first = runner.run({job});
    ASSERT_EQ(first.size(), 1u);
    EXPECT_FALSE(first[0].cached);
    const Waveform wave = parse_wrdata(first[0].raw, "first run");
    EXPECT_NEAR(wave.at("v(out)").back(), 0.7, 1e-3);
    EXPECT_TRUE(fs::is_regular_file(entry(runner, job)));

    const auto second = runner.run({job});
    ASSERT_EQ(second.size(), 1u);
    EXPECT_TRUE(second[0].cached);
    EXPECT_EQ(second[0].raw, first[0].raw);

    EXPECT_EQ(runner.stats().runs, 1);
    EXPECT_EQ(runner.stats().cached, 1);
    EXPECT_EQ(runner.stats().failed, 0);
    EXPECT_GT(runner.stats().seconds, 0);
}

TEST_F(SpiceRunner, IncludedFileChangesKey) {
    Runner runner(options());
    const Job job{"rc/load", rc_deck(load)};
    const std::string before = runner.cache_key(job);
    const auto first = runner.run({job});

    write_file(load, "C1 out 0 20f\n");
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

    EXPECT_TRUE(contains(message, "net7/arc0/case1/p3")) << message;
    EXPECT_TRUE(contains(message, (folder / "runs/w0/deck.sp").string())) << message;
    EXPECT_TRUE(contains(message, "unknown subckt")) << message;
    EXPECT_EQ(runner.stats().failed, 1);

    EXPECT_FALSE(fs::exists(entry(runner, job)));
    EXPECT_EQ(read_file(folder / "runs/w0/deck.sp"), broken_deck);
    EXPECT_TRUE(contains(read_file(folder / "runs/w0/run.log"), "unknown subckt"));
}

TEST_F(SpiceRunner, ErrorInLogFails) {
    // ngspice exits with status 0 and writes the waveform when a .meas misses, but logs an Error line
    std::string deck = rc_deck(load);
    deck.insert(deck.find(".tran"), ".meas tran kmiss WHEN v(out)=5 RISE=1\n");
    Runner runner(options());
    const Job job{"rc/meas", deck};
    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "rc/meas")) << message;
    EXPECT_TRUE(contains(message, "out of interval")) << message;
    EXPECT_TRUE(fs::exists(folder / "runs/w0/wave.txt"));
    EXPECT_FALSE(fs::exists(entry(runner, job)));
}

TEST_F(SpiceRunner, UnknownModelFails) {
    // A resistor value written without braces reads as a model name; ngspice only warns and runs on
    std::string deck = rc_deck(load);
    deck.replace(deck.find("R1 in out 1k"), 12, ".param rvalue=1k\nR1 in out rvalue");
    Runner runner(options());
    const Job job{"rc/model", deck};
    const std::string message = error_of([&] { runner.run({job}); });
    EXPECT_TRUE(contains(message, "can't find model")) << message;
    EXPECT_FALSE(fs::exists(entry(runner, job)));
}

TEST_F(SpiceRunner, FailureStopsUnstartedJobs) {
    Runner runner(options(1));
    const std::vector<Job> jobs{{"bad", broken_deck}, {"good/a", rc_deck(load, 0.5)}, {"good/b", rc_deck(load, 0.6)}};
    EXPECT_THROW(runner.run(jobs), Error);
    EXPECT_EQ(runner.stats().runs, 1);
    EXPECT_EQ(runner.stats().failed, 1);
    EXPECT_FALSE(fs::exists(entry(runner, jobs[1])));
}

TEST_F(SpiceRunner, TwoWorkersKeepOrder) {
    Runner runner(options(2));
    std::vector<Job> jobs;
    const std::vector<double> levels{0.1, 0.2, 0.3, 0.4};
    for (double level : levels)
        jobs.push_back({"rc/" + std::to_string(level), rc_deck(load, level), "wave.txt", false});

    const auto results = runner.run(jobs);
    ASSERT_EQ(results.size(), levels.size());
    for (size_t i = 0; i < levels.size(); ++i) {
        EXPECT_FALSE(results[i].cached);
        const Waveform wave = parse_wrdata(results[i].raw, jobs[i].name);
        EXPECT_NEAR(wave.at("v(out)").back(), levels[i], 1e-3) << jobs[i].name;
    }
    EXPECT_EQ(runner.stats().runs, 4);
    EXPECT_TRUE(fs::exists(folder / "runs/w0/deck.sp"));
    EXPECT_TRUE(fs::exists(folder / "runs/w1/deck.sp"));
    EXPECT_FALSE(fs::exists(folder / "cache"));
}

TEST_F(SpiceRunner, ProgressLine) {
    RunnerOptions settings = options(2);
    settings.progress = true;
    Runner runner(settings);
    const std::vector<Job> jobs{{"rc/a", rc_deck(load, 0.5)}, {"rc/b", rc_deck(load, 0.6)}};

    testing::internal::CaptureStderr();
    runner.run(jobs);
    const std::string first = testing::internal::GetCapturedStderr();
    EXPECT_TRUE(contains(first, "runs 2/2 (cached 0, failed 0)")) << first;

    testing::internal::CaptureStderr();
    runner.run(jobs);
    const std::string second = testing::internal::GetCapturedStderr();
    EXPECT_TRUE(contains(second, "runs 2/2 (cached 2, failed 0)")) << second;
}

// Cache entries

TEST_F(SpiceCache, GarbledEntryIsAnError) {
    Runner runner(options());
    const Job job{"rc/cache", rc_deck(load)};
    const auto first = runner.run({job});
    const fs::path path = entry(runner, job);
    const std::string good = read_file(path);
    ASSERT_EQ(good.rfind("* kaptra cache " + runner.cache_key(job), 0), 0u) << good.substr(0, 100);

    const std::string other_key(64, 'a');
    const std::vector<std::pair<std::string, std::string>> damage{
        {"junk", "this is not a cache entry\n"},
        {"empty", ""},
        {"truncated", good.substr(0, good.size() - 40)},
        {"other key", "* kaptra cache " + other_key + good.substr(good.find(" bytes"))},
        {"bad body", good.substr(0, good.find('\n') + 1) + std::string(good.size() - good.find('\n') - 1, 'x')},
    };
    for (const auto& [label, text] : damage) {
        write_file(path, text);
        const std::string message = error_of([&] { runner.run({job}); });
        EXPECT_TRUE(contains(message, path.string())) << label << ": " << message;
    }
    EXPECT_EQ(runner.stats().runs, 1);

    // use_cache = false neither reads nor rewrites the entry
    Job fresh = job;
    fresh.use_cache = false;
    const auto rerun = runner.run({fresh});
    EXPECT_EQ(rerun[0].raw, first[0].raw);
    EXPECT_EQ(read_file(path), damage.back().second);
}

TEST_F(SpiceCache, ExpandIncludes) {
    const fs::path library = folder / "lib";
    fs::create_directories(library / "deep");
    write_file(library / "top.inc", "* top\n.INC deep/leaf.inc\nR9 a b 1\n");
    write_file(library / "deep" / "leaf.inc", "C9 a 0 1f\n");
    write_file(library / "models.lib", ".lib tt\nR7 x y 7\n.inc 'deep/leaf.inc'\n.endl tt\n.lib ff\nR8 x y 8\n.endl ff\n");

    const std::string deck = "* deck\n.include 'lib/top.inc'\n.lib \"lib/models.lib\" TT\nV1 a 0 1\n.end\n";
    const std::string expanded = expand_includes(deck, folder);
    EXPECT_EQ(expanded, "* deck\n* top\nC9 a 0 1f\nR9 a b 1\nR7 x y 7\nC9 a 0 1f\nV1 a 0 1\n.end\n");

    const std::string missing = error_of([&] { expand_includes("* deck\n.inc nowhere.inc\n", folder); });
    EXPECT_TRUE(contains(missing, "nowhere.inc")) << missing;

    const std::string no_section = error_of([&] { expand_includes("* deck\n.lib lib/models.lib ss\n", folder); });
    EXPECT_TRUE(contains(no_section, "ss")) << no_section;

    write_file(library / "loop_a.inc", ".include loop_b.inc\n");
    write_file(library / "loop_b.inc", ".include loop_a.inc\n");
    const std::string cycle = error_of([&] { expand_includes("* deck\n.include lib/loop_a.inc\n", folder); });
    EXPECT_TRUE(contains(cycle, "cycle")) << cycle;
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

    const std::string log = read_file(folder / "runs/w0/run.log");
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
