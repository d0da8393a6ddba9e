#include "support.h"

#include <gtest/gtest.h>
#include <stdlib.h>

#include <cmath>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include "files.h"
#include "report/study_report.h"
#include "text.h"

using namespace kaptra;
using namespace kaptra::report;
using namespace kaptra::surrogate;
using namespace kaptra::testing;
namespace fs = std::filesystem;

namespace {

constexpr double ps = 1e-12;

// Made-up scores of two clock nets of one class at tt. No figure here comes from a run.

DelayScore delay_score(const std::string& net, const std::string& basis, double worst) {
    DelayScore score;
    score.basis = basis;
    score.corner = "tt";
    score.net = net;
    score.arc = net + " rise/anti_phase";
    score.arc_class = "clock rise anti_phase";
    score.runs = 12;
    score.points = 3;
    score.misses = worst > 1 ? 1 : 0;
    score.delay_ratios = {0.25, worst, 0.5};
    score.slew_ratios = {0.5, 0.75, 0.25};
    score.delay_errors = {0.5 * ps, worst * 2 * ps, 1 * ps};
    score.worst_delay = Worst{true, worst, worst * 2 * ps, 20 * ps, 0.7, 18 * ps};
    score.worst_slew = Worst{true, 0.75, 1.5 * ps, 20 * ps, 0.7, 10 * ps};
    return score;
}

EdgeScore edge(double direct_ps, double model_ps, bool has_direct, bool has_model, int from, int to) {
    EdgeScore edge;
    edge.slew = 20 * ps;
    edge.ratio = 0.7;
    edge.from = from;
    edge.to = to;
    edge.has_direct = has_direct;
    edge.direct = direct_ps * ps;
    edge.resolution = 1 * ps;
    edge.has_model = has_model;
    edge.model = model_ps * ps;
    return edge;
}

FactorScore factor(double direct_k, double model_k, double delay_ratio) {
    FactorScore factor;
    factor.slew = 20 * ps;
    factor.ratio = 0.7;
    factor.direct = Factor{13 * ps, 110 * ps, direct_k, direct_k - 0.9};
    factor.model = Factor{18.1 * ps, 112 * ps, model_k, model_k - 0.9};
    factor.delay_ratio = delay_ratio;
    return factor;
}

GlitchScore glitch_score(const std::string& net, const std::string& basis, double worst_mv) {
    GlitchScore score;
    score.basis = basis;
    score.corner = "tt";
    score.arc = net + " glitch/held_low";
    score.runs = 12;
    score.near_errors = {1e-3, worst_mv * 1e-3};
    score.far_errors = {2e-3, 1e-3};
    score.worst_near = Worst{true, worst_mv, worst_mv * 1e-3, 80 * ps, 0.5, 0};
    score.worst_far = Worst{true, 2, 2e-3, 80 * ps, 0.85, 20 * ps};
    return score;
}

// clk_icg: direct edges at 9.5, 17.7 and 19.7 ps, the waveform basis pairing the first two and adding
// one of its own at 40.5 ps
NetStudy clk_icg() {
    NetStudy study;
    DelayScore waveform = delay_score("clk_icg", "waveform", 1.55);
    waveform.edges = {edge(9.5, 10.1, true, true, 1, -1), edge(17.7, 18.1, true, true, -1, 1),
                      edge(19.7, 0, true, false, 1, -1), edge(0, 40.5, false, true, -1, 1)};
    waveform.extra_edges = 1;
    waveform.factors = {factor(2.47, 2.56, 0.52)};
    DelayScore scalar = delay_score("clk_icg", "scalar", 11.8);
    scalar.edges = {edge(9.5, 0, true, false, 1, -1), edge(17.7, 0, true, false, -1, 1),
                    edge(19.7, 0, true, false, 1, -1)};
    scalar.factors = {factor(2.47, 2.58, 0.30)};
    study.delays = {waveform, scalar};
    study.glitches = {glitch_score("clk_icg", "waveform", 4.4), glitch_score("clk_icg", "scalar", 31.8)};
    return study;
}

// clk_icg_mixed: its own edge at 21.3 ps and factors, and a scalar basis without a scored point
NetStudy clk_icg_mixed() {
    NetStudy study;
    DelayScore waveform = delay_score("clk_icg_mixed", "waveform", 0.85);
    waveform.edges = {edge(21.3, 22.9, true, true, 1, -1)};
    waveform.factors = {factor(2.31, 2.40, 0.81)};
    DelayScore scalar;
    scalar.basis = "scalar";
    scalar.corner = "tt";
    scalar.net = "clk_icg_mixed";
    scalar.arc = "clk_icg_mixed rise/anti_phase";
    scalar.arc_class = "clock rise anti_phase";
    scalar.runs = 12;
    scalar.points = 3;
    scalar.misses = 3;
    scalar.no_reading = 3;
    EdgeScore unknown = edge(21.3, 0, true, false, 1, -1);
    unknown.no_reading = true;
    scalar.edges = {unknown};
    FactorScore none = factor(2.31, 0, INFINITY);
    none.model = Factor{};
    scalar.factors = {none};
    study.delays = {waveform, scalar};
    study.glitches = {glitch_score("clk_icg_mixed", "waveform", 5.1), glitch_score("clk_icg_mixed", "scalar", 12.5)};
    return study;
}

StudySource source() {
    StudySource made_up;
    made_up.command = "kaptra study --report out";
    made_up.commit = "abc1234";
    made_up.sweeps = {"sweep clk_icg tt: made up", "sweep clk_icg_mixed tt: made up"};
    made_up.simulated = 30;
    made_up.cached = 12;
    made_up.repeated = 6;
    return made_up;
}

// Cells of the table under a heading of scores.rst, cut at the columns its rule lines give
std::vector<std::vector<std::string>> table(const std::string& rst, const std::string& heading) {
    std::vector<std::vector<std::string>> rows;
    size_t at = rst.find("\n" + heading + "\n");
    if (at == std::string::npos) {
        ADD_FAILURE() << "no table " << heading;
        return rows;
    }
    std::vector<std::string> lines;
    std::istringstream in(rst.substr(at + heading.size() + 2));
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    size_t rule = 0;
    while (rule < lines.size() && lines[rule].rfind("==", 0) != 0) ++rule;
    if (rule + 2 >= lines.size()) {
        ADD_FAILURE() << "no rule under " << heading;
        return rows;
    }
    std::vector<std::pair<size_t, size_t>> columns;
    const std::string& ruler = lines[rule];
    for (size_t c = 0; c < ruler.size();) {
        size_t end = ruler.find(' ', c);
        if (end == std::string::npos) end = ruler.size();
        columns.emplace_back(c, end);
        c = ruler.find_first_not_of(' ', end);
        if (c == std::string::npos) break;
    }
    for (size_t i = rule + 3; i < lines.size() && lines[i].rfind("==", 0) != 0; ++i) {
        std::vector<std::string> cells;
        for (size_t c = 0; c < columns.size(); ++c) {
            size_t from = columns[c].first, to = c + 1 < columns.size() ? columns[c + 1].first : std::string::npos;
            std::string cell = from < lines[i].size() ? lines[i].substr(from, to == std::string::npos ? to : to - from) : "";
            cells.push_back(std::string(text::trim(cell)));
        }
        rows.push_back(cells);
    }
    return rows;
}

// The rows whose second cell is the net
std::vector<std::vector<std::string>> of_net(const std::vector<std::vector<std::string>>& rows, const std::string& net) {
    std::vector<std::vector<std::string>> found;
    for (const auto& row : rows)
        if (row.size() > 1 && row[1] == net) found.push_back(row);
    return found;
}

// A scratch folder of its own
class ReportStudy : public ::testing::Test {
protected:
    void SetUp() override {
        char pattern[] = "/tmp/kaptra-study-report-test-XXXXXX";
        ASSERT_NE(mkdtemp(pattern), nullptr);
        folder_ = pattern;
    }

    void TearDown() override {
        std::error_code ignored;
        fs::remove_all(folder_, ignored);
    }

    std::string written(const std::vector<NetStudy>& studies, const std::string& name) {
        fs::path dir = folder_ / name;
        write_study_report(studies, source(), dir);
        return files::read(dir / "scores.rst", "scores");
    }

    fs::path folder_;
};

TEST_F(ReportStudy, RunCountsAreNamedApart) {
    std::string rst = written({clk_icg()}, "report");
    EXPECT_NE(rst.find("at commit abc1234 (48 training runs: 30 simulated, 12 from cache entries of earlier runs, "
                       "6 repeats within this run, "),
              std::string::npos)
        << rst.substr(0, 300);
}

TEST_F(ReportStudy, TwoNetsOfOneClassKeepTheirOwnFactors) {
    std::string rst = written({clk_icg(), clk_icg_mixed()}, "report");
    auto factors = table(rst, "Switch factors");
    auto first = of_net(factors, "clk_icg"), second = of_net(factors, "clk_icg_mixed");
    ASSERT_EQ(first.size(), 1u);
    ASSERT_EQ(second.size(), 1u);
    EXPECT_EQ(first[0][0], "clock rise anti_phase");
    EXPECT_EQ(first[0][2], "tt");
    EXPECT_EQ(first[0][3], "20 ps, 0.7");
    EXPECT_EQ(first[0][4], "2.47, 1.57 at 13.0");
    EXPECT_EQ(first[0][5], "");
    EXPECT_EQ(first[0][6], "2.56, 1.66 at 18.1 (0.52)");
    EXPECT_EQ(first[0][7], "2.58, 1.68 at 18.1 (0.30)");
    EXPECT_EQ(second[0][4], "2.31, 1.41 at 13.0");
    EXPECT_EQ(second[0][6], "2.40, 1.50 at 18.1 (0.81)");
    EXPECT_EQ(second[0][7], "none");
}

TEST_F(ReportStudy, TwoNetsOfOneClassKeepTheirOwnEdges) {
    std::string rst = written({clk_icg(), clk_icg_mixed()}, "report");
    auto edges = table(rst, "Edges");
    auto first = of_net(edges, "clk_icg"), second = of_net(edges, "clk_icg_mixed");

    // in skew order, the model's own edge on a row of its own
    ASSERT_EQ(first.size(), 4u);
    EXPECT_EQ(first[0][4], "1 to double");
    EXPECT_EQ(first[0][5], "9.5 +- 1.0");
    EXPECT_EQ(first[0][6], "");
    EXPECT_EQ(first[0][7], "10.1 (0.6)");
    EXPECT_EQ(first[0][8], "none");
    EXPECT_EQ(first[1][4], "double to 1");
    EXPECT_EQ(first[1][5], "17.7 +- 1.0");
    EXPECT_EQ(first[1][7], "18.1 (0.4)");
    EXPECT_EQ(first[2][5], "19.7 +- 1.0");
    EXPECT_EQ(first[2][7], "none");
    EXPECT_EQ(first[3][5], "none");
    EXPECT_EQ(first[3][7], "40.5 (miss)");
    EXPECT_EQ(first[3][8], "");

    ASSERT_EQ(second.size(), 1u);
    EXPECT_EQ(second[0][5], "21.3 +- 1.0");
    EXPECT_EQ(second[0][7], "22.9 (1.6)");
    EXPECT_EQ(second[0][8], "no reading");
}

TEST_F(ReportStudy, TwoNetsOfOneClassKeepTheirOwnScores) {
    std::string rst = written({clk_icg(), clk_icg_mixed()}, "report");
    auto delays = table(rst, "Delay and slew change");
    auto first = of_net(delays, "clk_icg"), second = of_net(delays, "clk_icg_mixed");
    ASSERT_EQ(first.size(), 2u);
    ASSERT_EQ(second.size(), 2u);
    EXPECT_EQ(first[1][3], "scalar");
    EXPECT_EQ(first[1][9], "11.80 (23.6 ps at 20 ps, 0.7, 18.0 ps)");
    EXPECT_EQ(first[0][3], "waveform");
    EXPECT_EQ(first[0][8], "1");
    EXPECT_EQ(first[0][9], "1.55 (3.1 ps at 20 ps, 0.7, 18.0 ps)");
    EXPECT_EQ(second[0][9], "0.85 (1.7 ps at 20 ps, 0.7, 18.0 ps)");
}

// An arc with no scored point reads none in every figure, never 0.00
TEST_F(ReportStudy, ArcWithoutAScoredPointReadsNone) {
    std::string rst = written({clk_icg(), clk_icg_mixed()}, "report");
    auto delays = of_net(table(rst, "Delay and slew change"), "clk_icg_mixed");
    ASSERT_EQ(delays.size(), 2u);
    EXPECT_EQ(delays[1][3], "scalar");
    for (size_t cell : {9, 10, 11, 12}) EXPECT_EQ(delays[1][cell], "none") << cell;

    bool listed = false;
    for (const auto& row : table(rst, "Arcs that no basis brings within the bound"))
        if (row[0] == "clk_icg_mixed rise/anti_phase") {
            listed = true;
            EXPECT_EQ(row[4], "3 of 3, delay none, slew none");
        }
    EXPECT_FALSE(listed) << "the waveform basis has no miss, so the arc is within the bound";

    std::string csv = files::read(folder_ / "report" / "scores.csv", "scores");
    EXPECT_TRUE(contains(csv, "scalar,tt,clk_icg_mixed,clock rise anti_phase,clk_icg_mixed rise/anti_phase,12,none,3,3,0,3,0,"
                              "none,none,none,none,none\n"))
        << csv;
    EXPECT_FALSE(contains(csv, "0.000")) << csv;
}

// The delay, edge and factor tables are sorted by arc, so the order of the studies changes nothing there.
// The glitch table keeps the order of the studies.
TEST_F(ReportStudy, StudyOrderDoesNotMatter) {
    std::string forward = written({clk_icg(), clk_icg_mixed()}, "forward");
    std::string backward = written({clk_icg_mixed(), clk_icg()}, "backward");
    for (const char* heading : {"Delay and slew change", "Edges", "Switch factors", "By arc class",
                                "Arcs that no basis brings within the bound"})
        EXPECT_EQ(table(forward, heading), table(backward, heading)) << heading;
    EXPECT_EQ(files::read(folder_ / "forward" / "scores.csv", "scores"),
              files::read(folder_ / "backward" / "scores.csv", "scores"));
}

TEST_F(ReportStudy, ArcsWithMissesInEveryBasisAreListed) {
    NetStudy study = clk_icg_mixed();
    study.delays[0].misses = 1;
    std::string rst = written({clk_icg(), study}, "report");
    auto listed = table(rst, "Arcs that no basis brings within the bound");
    ASSERT_EQ(listed.size(), 2u);
    EXPECT_EQ(listed[0][0], "clk_icg rise/anti_phase");
    EXPECT_EQ(listed[0][2], "none");
    EXPECT_EQ(listed[0][3], "1 of 3, delay 1.55, slew 0.75");
    EXPECT_EQ(listed[1][0], "clk_icg_mixed rise/anti_phase");
    EXPECT_EQ(listed[1][3], "1 of 3, delay 0.85, slew 0.75");
    EXPECT_EQ(listed[1][4], "3 of 3, delay none, slew none");
}

// The class row takes the worst of both nets and of every paired edge, whichever net comes first
TEST_F(ReportStudy, ClassRowTakesTheWorstOfItsNets) {
    for (bool swapped : {false, true}) {
        std::vector<NetStudy> studies{clk_icg(), clk_icg_mixed()};
        if (swapped) std::swap(studies[0], studies[1]);
        std::string rst = written(studies, swapped ? "backward" : "forward");
        auto classes = table(rst, "By arc class");
        ASSERT_EQ(classes.size(), 2u);
        const auto& waveform = classes[0];
        EXPECT_EQ(waveform[2], "waveform");
        EXPECT_EQ(waveform[3], "6");
        EXPECT_EQ(waveform[4], "1");
        EXPECT_EQ(waveform[6], "1.55");   // clk_icg's 1.55 against clk_icg_mixed's 0.85
        EXPECT_EQ(waveform[7], "0.50");
        EXPECT_EQ(waveform[10], "3, 1.6");   // 0.6 and 0.4 on clk_icg, 1.6 on clk_icg_mixed
        EXPECT_EQ(waveform[11], "2");
        const auto& scalar = classes[1];
        EXPECT_EQ(scalar[2], "scalar");
        EXPECT_EQ(scalar[6], "11.80");
        EXPECT_EQ(scalar[10], "0, none");
        EXPECT_EQ(scalar[11], "4");
    }
}

TEST_F(ReportStudy, CoreRowsCarryTheirCpu) {
    NetStudy study = clk_icg();
    DelayScore core = delay_score("clk_icg", "core", 0.6);
    core.runs = 6;
    core.cpu_units = 48.26;
    study.delays.push_back(core);
    std::string rst = written({study}, "report");
    auto delays = table(rst, "Delay and slew change");
    ASSERT_EQ(delays.size(), 3u);
    EXPECT_EQ(delays[0][3], "core");
    EXPECT_EQ(delays[0][4], "6 (48.3 units)");
    EXPECT_EQ(delays[1][4], "12");
    std::string csv = files::read(folder_ / "report" / "scores.csv", "scores");
    EXPECT_TRUE(contains(csv, "core,tt,clk_icg,clock rise anti_phase,clk_icg rise/anti_phase,6,48.26,3,0,")) << csv;
}

TEST_F(ReportStudy, UnknownBasisFails) {
    NetStudy study = clk_icg();
    study.delays[0].basis = "nobasis";
    std::string message = error_of([&] { write_study_report({study}, source(), folder_ / "report"); });
    EXPECT_TRUE(contains(message, "study report: unknown basis nobasis")) << message;
}

TEST_F(ReportStudy, NoDelayArcFails) {
    NetStudy study;
    study.glitches = clk_icg().glitches;
    std::string message = error_of([&] { write_study_report({study}, source(), folder_ / "report"); });
    EXPECT_TRUE(contains(message, "study report: no delay arc was scored")) << message;
}

// The tables are written before the histogram fails, so nothing scored is lost
TEST_F(ReportStudy, ClassWithoutAScoredPointFailsAfterTheTables) {
    NetStudy study = clk_icg_mixed();
    study.delays.erase(study.delays.begin());
    std::string message = error_of([&] { write_study_report({study}, source(), folder_ / "report"); });
    EXPECT_TRUE(contains(message, "study report: clock rise anti_phase: delay change error has no scored point in "
                                  "any basis"))
        << message;
    EXPECT_TRUE(fs::exists(folder_ / "report" / "scores.rst"));
    EXPECT_TRUE(fs::exists(folder_ / "report" / "scores.csv"));
}

// Lines of the study step

TEST(ReportStudyLines, NoneForEveryMissingFigure) {
    std::string lines = study_lines(clk_icg_mixed());
    EXPECT_TRUE(contains(lines, "scalar clk_icg_mixed rise/anti_phase at tt: runs 12, points 3, misses 3 (state 0, no "
                                "reading 3, extra edges 0), delay none, slew none"))
        << lines;
    EXPECT_TRUE(contains(lines, "    edge 20/0.7 1 to double: direct 21.3 +- 1.0 ps, model no reading\n")) << lines;
    EXPECT_TRUE(contains(lines, "    factor 20/0.7: direct k 2.31 at 13.0 ps (110.0 ps), model none\n")) << lines;
    EXPECT_FALSE(contains(lines, "0.00 (")) << lines;

    lines = study_lines(clk_icg());
    EXPECT_TRUE(contains(lines, "    edge 20/0.7 1 to double: direct 19.7 +- 1.0 ps, model none\n")) << lines;
    EXPECT_TRUE(contains(lines, "    edge 20/0.7 double to 1: direct none, model 40.5 (a miss)\n")) << lines;
    EXPECT_TRUE(contains(lines, "extra edges 1), delay worst 1.55 (3.1 ps at 20/0.7/18.0) median 0.50")) << lines;
}

TEST(ReportStudyLines, EveryRunADoubleEdgeHasNoDirectFactor) {
    NetStudy study = clk_icg();
    study.delays[0].factors[0].no_direct = true;
    study.delays[0].factors[0].delay_ratio = INFINITY;
    std::string lines = study_lines(study);
    EXPECT_TRUE(contains(lines, "    factor 20/0.7: direct none (every run a double edge), model none\n")) << lines;
}

}  // namespace
