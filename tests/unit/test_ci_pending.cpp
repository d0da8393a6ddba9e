#include "support.h"

#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <string>

using namespace kaptra::testing;
namespace fs = std::filesystem;

namespace {

struct Outcome {
    int status = -1;
    std::string output;
};

Outcome accuracy_rows(const fs::path& list) {
    char pattern[] = "/tmp/kaptra-pending-XXXXXX";
    if (!mkdtemp(pattern)) return {};
    fs::path folder = pattern;
    std::string command = "'" + (source_dir() / "scripts" / "pending-accuracy-rows.sh").string() + "' '" +
                          list.string() + "' > '" + (folder / "output.txt").string() + "' 2>&1";
    int raw = std::system(command.c_str());
    Outcome outcome;
    if (raw != -1 && WIFEXITED(raw)) outcome.status = WEXITSTATUS(raw);
    outcome.output = read_all(folder / "output.txt");
    fs::remove_all(folder);
    return outcome;
}

fs::path cases() { return source_dir() / "tests" / "cases" / "pending"; }

}  // namespace

TEST(CiPending, ProjectRowsAndOtherChecksPass) {
    Outcome outcome = accuracy_rows(cases() / "open_rows.txt");
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_EQ(outcome.output, "");
}

// Each file is the open rows plus one accuracy row, which must be printed with its line number
TEST(CiPending, EveryAccuracyRowFails) {
    struct Gate {
        const char* file;
        const char* key;
    };
    const Gate gates[] = {
        {"gate_kaptra_spec_heldout_delay.txt", "kaptra:spec:heldout_delay"},
        {"gate_kaptra_heldout_points.txt", "kaptra:heldout_points"},
        {"gate_kaptra_sf_equivalence.txt", "kaptra:sf_equivalence"},
        {"gate_kaptra_spec_ring_eq10.txt", "kaptra:spec:ring_eq10"},
        {"gate_kaptra_spec_paths.txt", "kaptra:spec:paths "},
        {"gate_kaptra_spec_paths_count.txt", "kaptra:spec:paths_count"},
        {"gate_kaptra_lib_reference.txt", "kaptra_lib:reference"},
        {"gate_kaptra_lib_arcs_DFFHQNx1_ASAP7_75t_R.txt", "kaptra_lib:arcs:DFFHQNx1_ASAP7_75t_R"},
        {"gate_kaptra_lib_tt_arcs.txt", "kaptra_lib-tt:arcs"},
    };
    for (const auto& gate : gates) {
        Outcome outcome = accuracy_rows(cases() / gate.file);
        EXPECT_EQ(outcome.status, 1) << gate.file;
        EXPECT_NE(outcome.output.find(std::string("6:") + gate.key), std::string::npos) << outcome.output;
    }
}

TEST(CiPending, MissingListFails) {
    Outcome outcome = accuracy_rows(cases() / "no_such_list.txt");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.output.find("cannot read"), std::string::npos) << outcome.output;
}
