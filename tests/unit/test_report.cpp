#include "support.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "bench/check.h"
#include "bench/report_sweep.h"
#include "report/markdown.h"

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;
namespace fs = std::filesystem;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

// Records of a made-up net. Every delay, slew and peak below is chosen for easy arithmetic and comes
// from no simulation.

const std::vector<config::Net>& nets() {
    static const std::vector<config::Net> made_up = [] {
        config::Net net = made_up_clock_net(4);
        net.driver.ties = {{"ENA", 1}, {"SE", 0}};
        net.receivers.push_back(config::Receiver{"DFFHQNx1_ASAP7_75t_R", "CLK", 4, {}, {}});
        return std::vector<config::Net>{net};
    }();
    return made_up;
}

constexpr double input_crossing = 312.5 * ps;

Measured reference(const Case& item, double delay, double slew) {
    Measured run;
    run.item = item;
    run.victim_input = input_crossing;
    run.far.count = 1;
    run.delay = delay;
    run.slew = slew;
    return run;
}

// Aggressors switching at zero skew with the victim held, aggressor b late by b_error
Measured timing_run(Edge edge, Phase phase, double b_error) {
    Measured run;
    run.item = Case::aggressors_only(edge, phase, 20 * ps, 0.5, 800 * ps);
    run.victim_input = run.aggressor_a = input_crossing;
    run.aggressor_b = input_crossing + b_error;
    run.skew = b_error;
    return run;
}

Measured swept(Edge edge, Phase phase, double skew, double delay, double slew, double b_error = 0) {
    Measured run = reference(Case::coupled(edge, phase, 20 * ps, 0.5, skew, 900 * ps), delay, slew);
    run.aggressor_a = input_crossing + skew;
    run.aggressor_b = input_crossing + skew + b_error;
    run.skew = skew;
    return run;
}

Measured double_edge(Edge edge, Phase phase, double skew, int crossings) {
    Measured run = swept(edge, phase, skew, 0, 0);
    run.far.count = crossings;
    run.double_edge = true;
    return run;
}

Measured glitch_run(bool held_high, double skew, double near, double far, double b_error = 0) {
    Measured run;
    run.item = Case::glitch(held_high, !held_high, 20 * ps, 0.5, skew, 840 * ps);
    run.victim_input = run.aggressor_a = input_crossing;
    run.aggressor_b = input_crossing + skew + b_error;
    run.skew = skew + b_error;
    run.peak_near = near;
    run.peak_far = far;
    return run;
}

// Both edges of clk_test at ratio 0.5 with Cint L = 8 fF, so Cc = 4 fF
std::vector<EdgeRecord> made_up_edges() {
    const config::Net& net = nets().front();
    std::vector<EdgeRecord> records(2);
    for (size_t i = 0; i < 2; ++i) {
        EdgeRecord& edge = records[i];
        edge.net = &net;
        edge.edge = i == 0 ? Edge::rise : Edge::fall;
        edge.slew = 20 * ps;
        edge.ratio = 0.5;
        edge.cint = 8 * fF;
        edge.coupling_cap = 4 * fF;
        edge.in_phase.phase = Phase::in_phase;
        edge.anti_phase.phase = Phase::anti_phase;
    }
    auto grounded = [](Edge edge, double k, double delay) {
        return reference(Case::grounded(edge, 20 * ps, 0.5, k, 800 * ps), delay, 14 * ps);
    };
    auto quiet = [](Edge edge, Phase phase, double delay, double slew) {
        return reference(Case::quiet(edge, phase, 20 * ps, 0.5, 800 * ps), delay, slew);
    };

    // rise: S = (30 - 20) ps / 8 fF = 1.25 ps/fF, one unit of k is 5 ps
    EdgeRecord& rise = records[0];
    rise.grounded[0] = grounded(Edge::rise, 0, 20 * ps);
    rise.grounded[1] = grounded(Edge::rise, 1, 25.5 * ps);
    rise.grounded[2] = grounded(Edge::rise, 2, 30 * ps);
    rise.in_phase.quiet = quiet(Edge::rise, Phase::in_phase, 24 * ps, 14 * ps);
    rise.in_phase.timing = timing_run(Edge::rise, Phase::in_phase, 0.1 * ps);
    rise.in_phase.window = Window{-30 * ps, 40 * ps};
    rise.in_phase.sweep = {swept(Edge::rise, Phase::in_phase, -30 * ps, 21 * ps, 13.5 * ps),
                           swept(Edge::rise, Phase::in_phase, -5 * ps, 17 * ps, 12.5 * ps),
                           swept(Edge::rise, Phase::in_phase, 40 * ps, 23.5 * ps, 14 * ps)};
    rise.in_phase.extreme = Point{-5 * ps, 17 * ps};
    rise.in_phase.searched = Window{-30 * ps, 40 * ps};
    rise.in_phase.grounded_at_factor = grounded(Edge::rise, -0.6, 17.2 * ps);
    rise.anti_phase.quiet = quiet(Edge::rise, Phase::anti_phase, 26 * ps, 14 * ps);
    rise.anti_phase.timing = timing_run(Edge::rise, Phase::anti_phase, -0.2 * ps);
    rise.anti_phase.window = Window{-25 * ps, 45 * ps};
    rise.anti_phase.sweep = {swept(Edge::rise, Phase::anti_phase, -25 * ps, 27 * ps, 14.5 * ps),
                             swept(Edge::rise, Phase::anti_phase, 5 * ps, 32 * ps, 17.5 * ps),
                             swept(Edge::rise, Phase::anti_phase, 45 * ps, 26.5 * ps, 14 * ps, 0.8 * ps)};
    rise.anti_phase.extreme = Point{5 * ps, 32 * ps};
    rise.anti_phase.grounded_at_factor = grounded(Edge::rise, 2.4, 31.6 * ps);

    // fall: S = (26 - 18) ps / 8 fF = 1 ps/fF, one unit of k is 4 ps; the best factor -1.5 is out of reach
    EdgeRecord& fall = records[1];
    fall.grounded[0] = grounded(Edge::fall, 0, 18 * ps);
    fall.grounded[1] = grounded(Edge::fall, 1, 21.6 * ps);
    fall.grounded[2] = grounded(Edge::fall, 2, 26 * ps);
    fall.in_phase.quiet = quiet(Edge::fall, Phase::in_phase, 21 * ps, 11 * ps);
    fall.in_phase.timing = timing_run(Edge::fall, Phase::in_phase, 0.3 * ps);
    fall.in_phase.window = Window{-35 * ps, 30 * ps};
    fall.in_phase.sweep = {swept(Edge::fall, Phase::in_phase, -35 * ps, 19 * ps, 10.5 * ps),
                           swept(Edge::fall, Phase::in_phase, -10 * ps, 12 * ps, 9 * ps),
                           swept(Edge::fall, Phase::in_phase, 30 * ps, 29.5 * ps, 12 * ps)};
    fall.in_phase.extreme = Point{-10 * ps, 12 * ps};
    fall.in_phase.searched = Window{-61 * ps, 30 * ps};
    fall.anti_phase.quiet = quiet(Edge::fall, Phase::anti_phase, 23 * ps, 11 * ps);
    fall.anti_phase.timing = timing_run(Edge::fall, Phase::anti_phase, 0);
    fall.anti_phase.window = Window{-20 * ps, 50 * ps};
    fall.anti_phase.sweep = {swept(Edge::fall, Phase::anti_phase, -20 * ps, 24 * ps, 11.5 * ps),
                             swept(Edge::fall, Phase::anti_phase, 10 * ps, 29 * ps, 13.2 * ps),
                             double_edge(Edge::fall, Phase::anti_phase, 30 * ps, 3),
                             swept(Edge::fall, Phase::anti_phase, 50 * ps, 23.5 * ps, 11 * ps)};
    fall.anti_phase.window_clamped = true;
    fall.anti_phase.window_open = -35 * ps;
    fall.anti_phase.extreme = Point{10 * ps, 29 * ps};
    fall.anti_phase.grounded_at_factor = grounded(Edge::fall, 2.75, 28.7 * ps);
    return records;
}

std::vector<GlitchRecord> made_up_glitches() {
    const config::Net* net = &nets().front();
    GlitchRecord low{net, false,
                     {glitch_run(false, -40 * ps, 0.041, 0.055), glitch_run(false, 0, 0.062, 0.083, 0.2 * ps),
                      glitch_run(false, 40 * ps, 0.038, 0.049)}};
    GlitchRecord high{net, true,
                      {glitch_run(true, -40 * ps, -0.035, -0.047), glitch_run(true, 0, -0.058, -0.079),
                       glitch_run(true, 40 * ps, -0.061, -0.081, -0.3 * ps)}};
    return {low, high};
}

CornerRecords corner_records() {
    CornerRecords records;
    records.corner = "tt";
    records.slew = 20 * ps;
    records.ratio = 0.5;
    records.edges = made_up_edges();
    records.glitches = made_up_glitches();
    for (const auto& edge : records.edges)
        for (const auto& failure : failures(edge, records.corner)) records.failures.push_back(failure);
    const EdgeRecord& fall = records.edges[1];
    std::ostringstream line;
    line << fall.name(Phase::in_phase) << " at " << records.corner << ": ratio " << fall.ratio << ", k "
         << fall.factor(Phase::in_phase);
    records.out_of_reach.push_back(line.str());

    // driver arcs: errors of +5% and -10% on delay, +2% and 30% on transition, median (5 + 10) / 2 = 7.5%
    const config::Net* net = &nets().front();
    DriverArc rise;
    rise.net = net;
    rise.edge = rise.input_edge = Edge::rise;
    rise.slew = 20 * ps;
    rise.line_cap = 7 * 1e-15;
    rise.pin_cap = 2 * 1e-15;
    rise.simulated = DriverTiming{42 * ps, 51 * ps};
    rise.table_delay = kit::Lookup{40 * ps, false};
    rise.table_transition = kit::Lookup{50 * ps, false};
    DriverArc fall_arc = rise;
    fall_arc.edge = fall_arc.input_edge = Edge::fall;
    fall_arc.simulated = DriverTiming{36 * ps, 52 * ps};
    fall_arc.table_delay = kit::Lookup{40 * ps, false};
    fall_arc.table_transition = kit::Lookup{40 * ps, true};
    records.driver_arcs = {rise, fall_arc};
    records.runs = 46;
    return records;
}

report::Source source() {
    report::Source source;
    source.command = "kaptra bench --corner tt";
    source.commit = "1a2b3c4";
    source.ngspice = "ngspice-45";
    source.wire = "wire values of M2 are fixed by the test";
    source.workers = 2;
    source.simulated = 41;
    source.cached = 3;
    source.repeated = 2;
    source.seconds = 12.4;
    return source;
}

CheckResult check_result() {
    CheckResult result;
    result.edges = made_up_edges();
    result.glitches = made_up_glitches();
    summarize_check(result, nets(), "tt");
    result.runs = 36;
    return result;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    return lines;
}

// Compares text with tests/cases/report/NAME.ok. On a difference the test names the first differing
// line and leaves the whole text as NAME.out in the build folder, for diff -u against the .ok file.
void expect_golden(const std::string& text, const std::string& name) {
    fs::path golden = source_dir() / "tests/cases/report" / (name + ".ok");
    ASSERT_TRUE(fs::is_regular_file(golden)) << golden << " does not exist";
    std::string expected = read_all(golden);
    if (text == expected) return;

    fs::path actual = kaptra_binary().parent_path() / (name + ".out");
    std::ofstream(actual) << text;
    std::vector<std::string> want = lines_of(expected), got = lines_of(text);
    size_t line = 0;
    while (line < want.size() && line < got.size() && want[line] == got[line]) ++line;
    ADD_FAILURE() << golden << " differs from the output at line " << line + 1 << "\n  expected: "
                  << (line < want.size() ? want[line] : "(end of file)")
                  << "\n  actual:   " << (line < got.size() ? got[line] : "(end of output)")
                  << "\nThe output is in " << actual << ", so run: diff -u " << golden << " " << actual;
}

// Row of the CSV file by net and edge, as column name to text
std::map<std::string, std::string> csv_row(const std::string& text, const std::string& net, const std::string& edge) {
    std::vector<std::string> lines = lines_of(text);
    auto cells = [](const std::string& line) {
        std::vector<std::string> found;
        std::istringstream stream(line);
        for (std::string cell; std::getline(stream, cell, ',');) found.push_back(cell);
        if (!line.empty() && line.back() == ',') found.push_back("");
        return found;
    };
    std::vector<std::string> header = cells(lines.at(0));
    for (size_t i = 1; i < lines.size(); ++i) {
        std::vector<std::string> row = cells(lines[i]);
        if (row.size() != header.size()) throw Error("CSV line " + std::to_string(i + 1) + " has the wrong cell count");
        if (row[0] != net || row[1] != edge) continue;
        std::map<std::string, std::string> named;
        for (size_t column = 0; column < header.size(); ++column) named[header[column]] = row[column];
        return named;
    }
    throw Error("CSV has no row for " + net + " " + edge);
}

double number_at(const std::map<std::string, std::string>& row, const std::string& column) {
    auto found = row.find(column);
    if (found == row.end()) throw Error("CSV has no column " + column);
    return std::stod(found->second);
}

}  // namespace

TEST(ReportGolden, CornerMarkdown) { expect_golden(report::corner_markdown(corner_records(), source()), "corner.md"); }

TEST(ReportGolden, CornerCsv) { expect_golden(report::corner_csv(corner_records()), "corner.csv"); }

TEST(ReportGolden, CheckOutput) {
    CheckResult result = check_result();
    std::string text = check_figures(result);
    for (const auto& line : result.lines) text += line + "\n";
    expect_golden(text, "check.txt");
}

// Figures of the committed files against arithmetic on the records above

TEST(ReportGolden, CsvFiguresMatchHandArithmetic) {
    std::string text = read_all(source_dir() / "tests/cases/report/corner.csv.ok");
    auto rise = csv_row(text, "clk_test", "rise");
    auto fall = csv_row(text, "clk_test", "fall");

    // S = (d_g(2) - d_g(0)) / 2 Cc
    EXPECT_NEAR(number_at(rise, "s_ps_per_ff"), (30.0 - 20.0) / (2 * 4.0), 1e-6);
    EXPECT_NEAR(number_at(fall, "s_ps_per_ff"), (26.0 - 18.0) / (2 * 4.0), 1e-6);

    // k = (d - d_g(0)) / S Cc
    EXPECT_NEAR(number_at(rise, "k_worst"), (32.0 - 20.0) / (1.25 * 4.0), 1e-6);
    EXPECT_NEAR(number_at(rise, "k_best"), (17.0 - 20.0) / (1.25 * 4.0), 1e-6);
    EXPECT_NEAR(number_at(fall, "k_best"), (12.0 - 18.0) / (1.0 * 4.0), 1e-6);

    // dCc/Cc = (d - quiet) / S Cc
    EXPECT_NEAR(number_at(rise, "dcc_worst"), (32.0 - 26.0) / (1.25 * 4.0), 1e-6);
    EXPECT_NEAR(number_at(fall, "dcc_best"), (12.0 - 21.0) / (1.0 * 4.0), 1e-6);

    // slew change against the quiet run of the same phase
    EXPECT_NEAR(number_at(rise, "ds_worst_ps"), 17.5 - 14.0, 1e-6);
    EXPECT_NEAR(number_at(fall, "ds_best_ps"), 9.0 - 11.0, 1e-6);

    // the out-of-reach factor has no grounded run
    EXPECT_EQ(fall.at("grounded_best_ps"), "");
    EXPECT_NEAR(number_at(fall, "grounded_worst_ps"), 28.7, 1e-6);
}

TEST(ReportGolden, MarkdownAndCheckFiguresMatchHandArithmetic) {
    std::string markdown = read_all(source_dir() / "tests/cases/report/corner.md.ok");

    // k=1 off line is d_g(1) - (d_g(0) + d_g(2)) / 2: 25.5 - 25 and 21.6 - 22
    EXPECT_TRUE(contains(markdown, "| clk_test | rise | 24.0 | 26.0 | 20.0 | 25.5 | 30.0 | 0.50 |")) << markdown;
    EXPECT_TRUE(contains(markdown, "| clk_test | fall | 21.0 | 23.0 | 18.0 | 21.6 | 26.0 | -0.40 |")) << markdown;

    // S 1.25 ps/fF, k best -3 / 5, dCc/Cc best -7 / 5, k worst 12 / 5, dCc/Cc worst 6 / 5
    EXPECT_TRUE(contains(markdown, "| clk_test | rise | 1.250 | -0.60 | -1.40 | 17.2 | 2.40 | 1.20 | 31.6 |"))
        << markdown;
    EXPECT_TRUE(contains(markdown, "- clk_test fall/in_phase at tt: ratio 0.5, k -1.5\n")) << markdown;

    // anti-phase b of the rise run at 45 ps lands 0.8 ps late, the largest skew error of any run
    std::string check = read_all(source_dir() / "tests/cases/report/check.txt.ok");
    EXPECT_EQ(check.rfind("sense_violations = 1\nskew_err_ps = 0.8\n", 0), 0u) << check;

    // the fall in-phase sweep reaches 29.5 ps, above the anti-phase maximum of 29 ps
    EXPECT_TRUE(contains(check, "clk_test fall at tt: in-phase 12.00 to 29.50 ps, anti-phase 23.50 to 29.00 ps, "
                                "SENSE VIOLATION\n"))
        << check;
}

// Incomplete records

TEST(ReportRecords, MissingExtremeIsNamed) {
    CornerRecords records = corner_records();
    records.edges[0].anti_phase.extreme.reset();
    std::string message = error_of([&] { report::corner_markdown(records, source()); });
    EXPECT_TRUE(contains(message, "clk_test rise/anti_phase: no searched extreme")) << message;
    message = error_of([&] { report::corner_csv(records); });
    EXPECT_TRUE(contains(message, "clk_test rise/anti_phase: no searched extreme")) << message;
}

TEST(ReportRecords, MissingGroundedReferenceIsNamed) {
    CornerRecords records = corner_records();
    records.edges[1].grounded.erase(1);
    std::string message = error_of([&] { report::corner_markdown(records, source()); });
    EXPECT_TRUE(contains(message, "clk_test fall: no grounded reference at k = 1")) << message;
}

TEST(ReportRecords, MissingSweptRunAtExtremeIsNamed) {
    CornerRecords records = corner_records();
    records.edges[0].in_phase.sweep.erase(records.edges[0].in_phase.sweep.begin() + 1);
    std::string message = error_of([&] { report::corner_csv(records); });
    EXPECT_TRUE(contains(message, "in_phase arc: no swept run with a delay at the extreme skew -5 ps")) << message;
}

TEST(BenchCheckSummary, SweepWithoutDelayIsNamed) {
    CheckResult result;
    result.edges = made_up_edges();
    for (auto& run : result.edges[1].anti_phase.sweep) run = double_edge(Edge::fall, Phase::anti_phase, 0, 2);
    std::string message = error_of([&] { summarize_check(result, nets(), "tt"); });
    EXPECT_TRUE(contains(message, "clk_test fall/anti_phase at tt: no swept point has a delay")) << message;
}

TEST(BenchCheckSummary, RecordOfAnotherNetListIsError) {
    CheckResult result;
    result.edges = made_up_edges();
    result.glitches = made_up_glitches();
    std::vector<config::Net> copy = nets();
    std::string message = error_of([&] { summarize_check(result, copy, "tt"); });
    EXPECT_TRUE(contains(message, "check at tt: 4 edge or glitch records belong to no net")) << message;
}
