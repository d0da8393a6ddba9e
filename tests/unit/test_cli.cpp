#include "support.h"

#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <fstream>
#include <filesystem>
#include <set>
#include <string>

using namespace kaptra::testing;
namespace fs = std::filesystem;

namespace {

struct Outcome {
    int status = -1;  // exit status, -1 when kaptra did not exit by itself
    std::string output;
};

// Runs the built kaptra in a scratch folder of its own, so nothing lands in the repository
class Cli : public ::testing::Test {
protected:
    void SetUp() override {
        char pattern[] = "/tmp/kaptra-cli-XXXXXX";
        ASSERT_NE(mkdtemp(pattern), nullptr);
        folder_ = pattern;
    }

    void TearDown() override {
        std::error_code ignored;
        fs::remove_all(folder_, ignored);
    }

    Outcome run(const std::string& arguments) {
        std::string command = "cd '" + folder_.string() + "' && '" + kaptra_binary().string() + "' " + arguments +
                              " > output.txt 2>&1";
        int raw = std::system(command.c_str());
        Outcome outcome;
        if (raw != -1 && WIFEXITED(raw)) outcome.status = WEXITSTATUS(raw);
        outcome.output = read_all(folder_ / "output.txt");
        fs::remove(folder_ / "output.txt");
        return outcome;
    }

    // A root holding a copy of the repository's config/
    std::string root() {
        fs::path copy = folder_ / "root";
        if (!fs::exists(copy)) {
            fs::create_directories(copy / "config");
            fs::copy(source_dir() / "config", copy / "config", fs::copy_options::recursive);
        }
        return "--root '" + copy.string() + "'";
    }

    // The same with decks/ as well, for commands that run ngspice
    std::string root_with_decks() {
        std::string option = root();
        fs::path decks = folder_ / "root/decks";
        if (!fs::exists(decks)) fs::copy(source_dir() / "decks", decks, fs::copy_options::recursive);
        return option;
    }

    // Everything in the scratch folder apart from the config copy
    std::set<std::string> written() const {
        std::set<std::string> found;
        for (const auto& entry : fs::recursive_directory_iterator(folder_)) {
            std::string path = fs::relative(entry.path(), folder_).string();
            if (path != "root" && path.rfind("root/config", 0) != 0 && path.rfind("root/decks", 0) != 0)
                found.insert(path);
        }
        return found;
    }

    fs::path folder_;
};

// Exit status 2 is bad command-line use, 1 an error of the input or the run
constexpr int usage = 2;
constexpr int input = 1;

void expect_failure(const Outcome& outcome, int status, const std::vector<std::string>& causes) {
    EXPECT_EQ(outcome.status, status) << outcome.output;
    for (const auto& cause : causes) EXPECT_TRUE(contains(outcome.output, cause)) << outcome.output;
}

}  // namespace

TEST_F(Cli, NoSubcommand) {
    expect_failure(run(""), usage, {"a command is required"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, UnknownSubcommandIsNamed) {
    expect_failure(run("frob"), usage, {"unknown command frob"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, ExtraArgumentIsNamed) {
    expect_failure(run(root() + " kit extra"), usage, {"extra"});
    expect_failure(run("--frob kit"), usage, {"--frob"});
}

TEST_F(Cli, SegmentsWithoutNet) {
    expect_failure(run("segments"), usage, {"--net is required"});
    expect_failure(run(root() + " segments --corner tt"), usage, {"--net is required"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, ZeroWorkers) {
    for (const char* arguments : {"bench --workers 0", "check --workers 0", "segments --net clk_icg --workers 0"})
        expect_failure(run(root() + " " + arguments), usage, {"--workers", "Value 0 not in range [1 - 64]"});
    expect_failure(run(root() + " bench --workers -1"), usage, {"--workers", "Value -1"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, UnknownCorner) {
    for (const char* arguments : {"kit --corner nocorner", "bench --corner nocorner",
                                  "segments --net clk_icg --corner nocorner"})
        expect_failure(run(root() + " " + arguments), input, {"no corner named nocorner", "config/kit.toml"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, UnknownNet) {
    expect_failure(run(root() + " segments --net nonet"), input, {"no net named nonet", "config/nets.toml"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, RootWithoutConfig) {
    fs::create_directory(folder_ / "empty");
    Outcome outcome = run("--root '" + (folder_ / "empty").string() + "' kit");
    expect_failure(outcome, input, {(folder_ / "empty/config/kit.toml").string(), "does not exist"});
    EXPECT_EQ(written(), std::set<std::string>{"empty"});
}

TEST_F(Cli, UnknownCommandListsSweep) {
    expect_failure(run("frob"), usage, {"unknown command frob", "sweep, study or benchmark"});
    expect_failure(run(""), usage, {"sweep, study or benchmark"});
}

// Each of these fails before the pool starts, so nothing is written under build/
TEST_F(Cli, SweepUnknownNet) {
    expect_failure(run(root() + " sweep --net nonet"), input, {"no net named nonet", "config/nets.toml"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, StudyNeedsItsSweep) {
    expect_failure(run(root() + " study --net clk_icg --corner tt"), input, {"build/sweep/tt/clk_icg.csv", "no sweep file"});
    EXPECT_TRUE(written().empty());
    expect_failure(run(root() + " study --net nonet"), input, {"no net named nonet"});
    expect_failure(run(root() + " benchmark --net clk_icg --corner tt"), input,
                   {"build/sweep/tt/clk_icg.csv", "no sweep file"});
    EXPECT_TRUE(written().empty());
    expect_failure(run(root() + " benchmark --net nonet"), input, {"no net named nonet"});
    expect_failure(run(root() + " benchmark --count 0"), usage, {"--count", "Value 0 not in range"});
}

TEST_F(Cli, SweepUnknownCorner) {
    expect_failure(run(root() + " sweep --corner nocorner"), input, {"no corner named nocorner", "config/kit.toml"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, SweepZeroWorkers) {
    expect_failure(run(root() + " sweep --workers 0"), usage, {"--workers", "Value 0 not in range [1 - 64]"});
    expect_failure(run(root() + " sweep --net clk_icg --corner tt --workers 65"), usage, {"--workers", "Value 65"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, RootAfterTheCommand) {
    fs::create_directory(folder_ / "empty");
    const std::string empty = "'" + (folder_ / "empty").string() + "'";
    for (const std::string& arguments : {"--root " + empty + " kit", "kit --root " + empty,
                                         "bench --corner tt --root " + empty})
        expect_failure(run(arguments), input, {(folder_ / "empty/config/kit.toml").string(), "does not exist"});
    expect_failure(run("--root " + empty + " kit --root " + empty), usage, {"--root"});
    EXPECT_EQ(written(), std::set<std::string>{"empty"});
}

TEST_F(Cli, CommandOptionBeforeTheCommand) {
    expect_failure(run(root() + " --workers 2 bench"), usage,
                   {"unexpected argument --workers", "options of a command go after it"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, UnknownNetOfBenchAndKitTables) {
    const std::string known = "(nets: clk_icg, q_dffh, clk_icg_mixed, q_dffl, q_dhl, q_sdfh, q_asr, rst_asr)";
    for (const char* arguments : {"bench --net nonet", "bench --net clk_icg --net nonet --corner tt",
                                  "kit-tables --net nonet", "kit-tables --corner tt --net nonet"})
        expect_failure(run(root() + " " + arguments), input, {"no net named nonet", "config/nets.toml", known});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, UnknownCornerOfBenchAndKitTables) {
    for (const char* arguments : {"bench --net clk_icg --corner nocorner", "kit-tables --corner tt --corner nocorner"})
        expect_failure(run(root() + " " + arguments), input,
                       {"no corner named nocorner", "config/kit.toml", "(corners: tt, ss, ff)"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, NameGivenTwice) {
    expect_failure(run(root() + " bench --net clk_icg --net clk_icg"), usage, {"--net clk_icg is given twice"});
    expect_failure(run(root() + " kit-tables --corner tt --corner tt"), usage, {"--corner tt is given twice"});
    expect_failure(run(root() + " sweep --net q_dffh --net q_dffh"), usage, {"--net q_dffh is given twice"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, CommittedReportOfSomeNetsIsRefused) {
    const fs::path reports = folder_ / "reports";
    fs::create_directories(reports);
    expect_failure(run(root() + " bench --net clk_icg --corner tt --report '" + reports.string() + "'"), usage,
                   {"bench --report writes the committed reports of every net and cannot take --net"});
    EXPECT_TRUE(fs::is_empty(reports));
}

TEST_F(Cli, ReportThatIsAFileIsRefused) {
    const fs::path plain = folder_ / "plain.md";
    std::ofstream(plain) << "kept\n";
    const std::string quoted = "'" + plain.string() + "'";
    expect_failure(run(root() + " bench --corner tt --report " + quoted), input,
                   {"--report " + plain.string() + " names a file, not a folder"});
    expect_failure(run(root() + " bench --report " + "'" + (plain / "tt").string() + "'"), input,
                   {"cannot be made, because " + plain.string() + " is not a folder"});
    expect_failure(run(root() + " study --net clk_icg --corner tt --report " + quoted), input,
                   {"--report " + plain.string() + " names a file, not a folder"});
    EXPECT_EQ(read_all(plain), "kept\n");
    EXPECT_EQ(written(), std::set<std::string>{"plain.md"});
}

// Two lumped-load runs of one net, then the same command again with both taken from the cache
TEST_F(Cli, KitTablesOfOneNet) {
    const std::string arguments = root_with_decks() + " kit-tables --net clk_icg --corner tt --workers 2";
    const fs::path file = folder_ / "root/build/results/tt/kit-tables.txt";
    Outcome first = run(arguments);
    ASSERT_EQ(first.status, 0) << first.output;
    EXPECT_TRUE(contains(first.output, "kit tables tt: median error ")) << first.output;
    EXPECT_TRUE(contains(first.output, " over 2 driver arcs, limit 25%\n")) << first.output;
    EXPECT_TRUE(contains(first.output, "kit tables tt: 2 ngspice runs, 0 from cache entries of earlier runs, 0 repeats "
                                       "within this run, "))
        << first.output;
    EXPECT_TRUE(contains(first.output, " s; wrote " + file.string() + "\n")) << first.output;
    EXPECT_FALSE(contains(first.output, "q_dffh")) << first.output;
    const std::string lines = read_all(file);
    EXPECT_TRUE(contains(first.output, lines)) << lines;

    Outcome second = run(arguments);
    ASSERT_EQ(second.status, 0) << second.output;
    EXPECT_TRUE(contains(second.output, "kit tables tt: 0 ngspice runs, 2 from cache entries of earlier runs, 0 "
                                        "repeats within this run, "))
        << second.output;
}
