#include <gtest/gtest.h>
#include <stdlib.h>

#include <filesystem>
#include <fstream>

#include "error.h"
#include "report/bench_step.h"
#include "support.h"

using namespace kaptra;
using kaptra::testing::contains;
using kaptra::testing::error_of;
namespace fs = std::filesystem;

namespace {

class ReportFolder : public ::testing::Test {
protected:
    void SetUp() override {
        char pattern[] = "/tmp/kaptra-report-XXXXXX";
        ASSERT_NE(mkdtemp(pattern), nullptr);
        folder = pattern;
        fs::create_directory(folder / "reports");
        std::ofstream(folder / "plain.md") << "kept\n";
    }
    void TearDown() override { fs::remove_all(folder); }

    fs::path folder;
};

}  // namespace

TEST_F(ReportFolder, FolderOrNewFolderPasses) {
    report::require_report_folder("");
    report::require_report_folder(folder / "reports");
    report::require_report_folder(folder / "reports/");
    report::require_report_folder(folder / "new/deeper");
    EXPECT_FALSE(fs::exists(folder / "new"));
}

TEST_F(ReportFolder, PlainFileIsRefused) {
    for (const fs::path& dir : {folder / "plain.md", folder / "plain.md/", folder / "reports/../plain.md"}) {
        const std::string message = error_of([&] { report::require_report_folder(dir); });
        EXPECT_TRUE(contains(message, "--report " + dir.string() + " names a file, not a folder")) << message;
    }
}

TEST_F(ReportFolder, FolderBelowAPlainFileIsRefused) {
    const std::string message = error_of([&] { report::require_report_folder(folder / "plain.md/tt/more"); });
    EXPECT_TRUE(contains(message, "cannot be made, because " + (folder / "plain.md").string() + " is not a folder"))
        << message;
}
