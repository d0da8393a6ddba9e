#include "support.h"

#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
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

    // Everything in the scratch folder apart from the config copy
    std::set<std::string> written() const {
        std::set<std::string> found;
        for (const auto& entry : fs::recursive_directory_iterator(folder_)) {
            std::string path = fs::relative(entry.path(), folder_).string();
            if (path != "root" && path.rfind("root/config", 0) != 0) found.insert(path);
        }
        return found;
    }

    fs::path folder_;
};

void expect_failure(const Outcome& outcome, const std::vector<std::string>& causes) {
    EXPECT_GT(outcome.status, 0) << outcome.output;
    for (const auto& cause : causes) EXPECT_TRUE(contains(outcome.output, cause)) << outcome.output;
}

}  // namespace

TEST_F(Cli, NoSubcommand) {
    expect_failure(run(""), {"a command is required"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, UnknownSubcommandIsNamed) {
    expect_failure(run("frob"), {"unknown command frob"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, ExtraArgumentIsNamed) {
    expect_failure(run(root() + " kit extra"), {"extra"});
    expect_failure(run("--frob kit"), {"--frob"});
}

TEST_F(Cli, SegmentsWithoutNet) {
    expect_failure(run("segments"), {"--net is required"});
    expect_failure(run(root() + " segments --corner tt"), {"--net is required"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, ZeroWorkers) {
    for (const char* arguments : {"bench --workers 0", "check --workers 0", "segments --net clk_icg --workers 0"})
        expect_failure(run(root() + " " + arguments), {"--workers", "Value 0 not in range [1 - 64]"});
    expect_failure(run(root() + " bench --workers -1"), {"--workers", "Value -1"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, UnknownCorner) {
    for (const char* arguments : {"kit --corner nocorner", "bench --corner nocorner",
                                  "segments --net clk_icg --corner nocorner"})
        expect_failure(run(root() + " " + arguments), {"no corner named nocorner", "config/kit.toml"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, UnknownNet) {
    expect_failure(run(root() + " segments --net nonet"), {"no net named nonet", "config/nets.toml"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, RootWithoutConfig) {
    fs::create_directory(folder_ / "empty");
    Outcome outcome = run("--root '" + (folder_ / "empty").string() + "' kit");
    expect_failure(outcome, {(folder_ / "empty/config/kit.toml").string(), "does not exist"});
    EXPECT_EQ(written(), std::set<std::string>{"empty"});
}

TEST_F(Cli, UnknownCommandListsSweep) {
    expect_failure(run("frob"), {"unknown command frob", "sweep, study or benchmark"});
    expect_failure(run(""), {"sweep, study or benchmark"});
}

// Each of these fails before the pool starts, so nothing is written under build/
TEST_F(Cli, SweepUnknownNet) {
    expect_failure(run(root() + " sweep --net nonet"), {"no net named nonet", "config/nets.toml"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, StudyNeedsItsSweep) {
    expect_failure(run(root() + " study --net clk_icg --corner tt"), {"build/sweep/tt/clk_icg.csv", "no sweep file"});
    EXPECT_TRUE(written().empty());
    expect_failure(run(root() + " study --net nonet"), {"no net named nonet"});
    expect_failure(run(root() + " benchmark --net clk_icg --corner tt"), {"build/sweep/tt/clk_icg.csv", "no sweep file"});
    EXPECT_TRUE(written().empty());
    expect_failure(run(root() + " benchmark --net nonet"), {"no net named nonet"});
    expect_failure(run(root() + " benchmark --count 0"), {"--count", "Value 0 not in range"});
}

TEST_F(Cli, SweepUnknownCorner) {
    expect_failure(run(root() + " sweep --corner nocorner"), {"no corner named nocorner", "config/kit.toml"});
    EXPECT_TRUE(written().empty());
}

TEST_F(Cli, SweepZeroWorkers) {
    expect_failure(run(root() + " sweep --workers 0"), {"--workers", "Value 0 not in range [1 - 64]"});
    expect_failure(run(root() + " sweep --net clk_icg --corner tt --workers 65"), {"--workers", "Value 65"});
    EXPECT_TRUE(written().empty());
}
