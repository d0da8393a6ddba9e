#include "support.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "bench/sweep_file.h"
#include "error.h"
#include "text.h"

namespace {

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

constexpr double ps = 1e-12, mv = 1e-3;

SweepRow row_of(const std::string& set, const Case& item) {
    SweepRow row;
    row.set = set;
    row.item = item;
    return row;
}

// One row of each shape the sweep writes, all values exact in the file's four decimals
SweepFile sample() {
    SweepFile sweep;
    sweep.net = "clk_icg";
    sweep.corner = "tt";

    SweepRow quiet = row_of("quiet", Case::quiet(Edge::rise, Phase::in_phase, 20 * ps, 0.7, 0));
    quiet.delay = 31.25 * ps;
    quiet.slew = 18.5 * ps;
    quiet.crossings = 1;
    quiet.first = quiet.last = 31.25 * ps;
    sweep.rows.push_back(quiet);

    SweepRow grid = row_of("grid", Case::coupled(Edge::fall, Phase::anti_phase, 40 * ps, 0.85, -12.5 * ps, 0));
    grid.crossings = 3;
    grid.double_edge = true;
    grid.first = 20.5 * ps;
    grid.last = 64.75 * ps;
    grid.skew = -12.4875 * ps;
    sweep.rows.push_back(grid);

    SweepRow grounded = row_of("grounded", Case::grounded(Edge::rise, 10 * ps, 0.3, 2, 0));
    grounded.delay = 27.125 * ps;
    grounded.slew = 15.0625 * ps;
    grounded.crossings = 1;
    grounded.first = grounded.last = 27.125 * ps;
    sweep.rows.push_back(grounded);

    SweepRow timing = row_of("timing", Case::aggressors_only(Edge::rise, Phase::anti_phase, 20 * ps, 0.7, 0));
    timing.peak_near = -35.5 * mv;
    timing.peak_far = -41.25 * mv;
    timing.skew = 0.0125 * ps;
    sweep.rows.push_back(timing);

    SweepRow glitch = row_of("glitch", Case::glitch(true, false, 80 * ps, 0.5, -20 * ps, 0));
    glitch.peak_near = -112.5 * mv;
    glitch.peak_far = -98.25 * mv;
    glitch.skew = -19.875 * ps;
    sweep.rows.push_back(glitch);
    return sweep;
}

void expect_same_row(const SweepRow& read, const SweepRow& written, size_t index) {
    SCOPED_TRACE("row " + std::to_string(index));
    EXPECT_EQ(read.set, written.set);
    EXPECT_EQ(read.item.kind, written.item.kind);
    EXPECT_EQ(read.item.edge, written.item.edge);
    EXPECT_EQ(read.item.phase, written.item.phase);
    EXPECT_DOUBLE_EQ(read.item.slew, written.item.slew);
    EXPECT_DOUBLE_EQ(read.item.ratio, written.item.ratio);
    EXPECT_DOUBLE_EQ(read.item.skew, written.item.skew);
    EXPECT_DOUBLE_EQ(read.item.k, written.item.k);
    EXPECT_EQ(read.item.held_high, written.item.held_high);
    EXPECT_EQ(read.item.aggressors_rise, written.item.aggressors_rise);
    EXPECT_EQ(read.item.tstop, 0.0);
    EXPECT_DOUBLE_EQ(read.delay, written.delay);
    EXPECT_DOUBLE_EQ(read.slew, written.slew);
    EXPECT_EQ(read.crossings, written.crossings);
    EXPECT_EQ(read.double_edge, written.double_edge);
    EXPECT_DOUBLE_EQ(read.first, written.first);
    EXPECT_DOUBLE_EQ(read.last, written.last);
    EXPECT_DOUBLE_EQ(read.peak_near, written.peak_near);
    EXPECT_DOUBLE_EQ(read.peak_far, written.peak_far);
    EXPECT_DOUBLE_EQ(read.skew, written.skew);
}

void expect_same(const SweepFile& read, const SweepFile& written) {
    EXPECT_EQ(read.net, written.net);
    EXPECT_EQ(read.corner, written.corner);
    ASSERT_EQ(read.rows.size(), written.rows.size());
    for (size_t i = 0; i < read.rows.size(); ++i) expect_same_row(read.rows[i], written.rows[i], i);
}

// The sample's CSV with one field of one line (1 for the header) replaced
std::string with_field(size_t line, size_t column, const std::string& value) {
    std::string csv = sweep_csv(sample());
    std::vector<std::string> lines;
    for (auto part : text::split_lines(csv)) lines.emplace_back(part);
    std::vector<std::string> fields;
    size_t start = 0;
    const std::string& target = lines.at(line - 1);
    while (true) {
        size_t comma = target.find(',', start);
        fields.push_back(target.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    fields.at(column) = value;
    lines[line - 1] = text::join(fields, ",");
    return text::join(lines, "\n") + "\n";
}

std::string parse_error(const std::string& text) {
    return error_of([&] { parse_sweep(text, "sample.csv"); });
}

}  // namespace

// Round trip

TEST(BenchSweepFile, RoundTripKeepsEveryField) {
    SweepFile written = sample();
    std::string text = sweep_csv(written);
    SweepFile read = parse_sweep(text, "sample.csv");
    expect_same(read, written);
    EXPECT_EQ(sweep_csv(read), text);
}

TEST(BenchSweepFile, LinesCarryTheCaseFields) {
    std::string csv = sweep_csv(sample());
    std::vector<std::string> lines;
    for (auto part : text::split_lines(csv)) lines.emplace_back(part);
    ASSERT_EQ(lines.size(), 6u);
    EXPECT_TRUE(contains(lines[0], "net,corner,set,kind,edge,phase,slew_ps"));
    EXPECT_TRUE(contains(lines[2], "clk_icg,tt,grid,coupled,fall,anti_phase,40,0.85,-12.5,1,-,-,")) << lines[2];
    EXPECT_TRUE(contains(lines[3], ",2,-,-,")) << lines[3];
    EXPECT_TRUE(contains(lines[4], "timing,glitch,rise,anti_phase,20,0.7,0,1,low,fall,")) << lines[4];
    EXPECT_TRUE(contains(lines[5], "glitch,glitch,fall,anti_phase,80,0.5,-20,1,high,fall,")) << lines[5];
}

TEST(BenchSweepFile, CommittedFileReadsAsTheSample) {
    fs::path path = case_path("sweep/five_rows.csv");
    expect_same(read_sweep(path), sample());
    EXPECT_EQ(read_all(path), sweep_csv(sample()));
}

TEST(BenchSweepFile, TrailingBlankLinesAndCarriageReturnsAreRead) {
    std::string text = sweep_csv(sample());
    std::string dos;
    for (char c : text) dos += c == '\n' ? std::string("\r\n") : std::string(1, c);
    expect_same(parse_sweep(dos + "\r\n\n", "sample.csv"), sample());
}

// Missing and garbled files

TEST(BenchSweepFile, MissingFileIsNamed) {
    fs::path path = case_path("sweep/missing.csv");
    std::string message = error_of([&] { read_sweep(path); });
    EXPECT_TRUE(contains(message, path.string())) << message;
    EXPECT_TRUE(contains(message, "no sweep file")) << message;

    message = error_of([&] { read_sweep(case_path("sweep")); });
    EXPECT_TRUE(contains(message, case_path("sweep").string() + ": no sweep file")) << message;
}

TEST(BenchSweepFile, EmptyTextIsNamed) {
    for (const char* text : {"", "\n\n", "  \n"}) {
        std::string message = parse_error(text);
        EXPECT_TRUE(contains(message, "sample.csv: empty sweep file")) << message;
    }
}

TEST(BenchSweepFile, HeaderWithoutRowsIsNamed) {
    std::string text = sweep_csv(sample());
    std::string header = text.substr(0, text.find('\n'));
    std::string message = parse_error(header + "\n");
    EXPECT_TRUE(contains(message, "sample.csv: sweep file has no rows")) << message;
}

TEST(BenchSweepFile, WrongHeaderIsNamed) {
    std::string message = parse_error(with_field(1, 12, "delay"));
    EXPECT_TRUE(contains(message, "sample.csv:1: not the sweep header")) << message;

    message = parse_error(with_field(1, 20, "measured_skew_ps,extra"));
    EXPECT_TRUE(contains(message, "sample.csv:1: not the sweep header")) << message;
}

TEST(BenchSweepFile, RowWidthIsNamed) {
    std::string text = sweep_csv(sample());
    size_t third = text.find("clk_icg,tt,grid");
    size_t end = text.find('\n', third);
    std::string short_row = text.substr(0, text.rfind(',', end)) + text.substr(end);
    std::string message = parse_error(short_row);
    EXPECT_TRUE(contains(message, "sample.csv:3: 20 fields, expected 21")) << message;

    message = parse_error(with_field(3, 20, "-12.4875,0"));
    EXPECT_TRUE(contains(message, "sample.csv:3: 22 fields, expected 21")) << message;
}

TEST(BenchSweepFile, GarbledFieldsAreNamed) {
    struct Garbled {
        size_t line, column;
        std::string value, cause;
    };
    const std::vector<Garbled> cases = {
        {4, 12, "fast", "sample.csv:4: delay_ps \"fast\" is not a number"},
        {4, 12, "", "sample.csv:4: delay_ps \"\" is not a number"},
        {2, 6, "nan", "sample.csv:2: slew_ps \"nan\" is not a number"},
        {3, 2, "grids", "sample.csv:3: set \"grids\" is not one of quiet, timing, grounded, grid, step, search, glitch"},
        {2, 3, "coupling", "sample.csv:2: kind \"coupling\" is not one of"},
        {2, 4, "up", "sample.csv:2: edge \"up\" is not one of rise, fall"},
        {2, 5, "quadrature", "sample.csv:2: phase \"quadrature\" is not one of in_phase, anti_phase"},
        {6, 10, "-", "sample.csv:6: held \"-\" is not one of high, low"},
        {2, 10, "high", "sample.csv:2: held \"high\" is not one of -"},
        {6, 11, "-", "sample.csv:6: aggressors \"-\" is not one of rise, fall"},
        {4, 11, "rise", "sample.csv:4: aggressors \"rise\" is not one of -"},
        {2, 14, "1.5", "sample.csv:2: crossings \"1.5\" is not a count"},
        {2, 14, "-1", "sample.csv:2: crossings \"-1\" is not a count"},
        {2, 14, "1e10", "sample.csv:2: crossings \"1e10\" is not a count"},
        {3, 15, "2", "sample.csv:3: double_edge \"2\" is not one of 0, 1"},
        {5, 19, "high", "sample.csv:5: peak_far_mv \"high\" is not a number"},
    };
    for (const auto& garbled : cases) {
        std::string message = parse_error(with_field(garbled.line, garbled.column, garbled.value));
        EXPECT_TRUE(contains(message, garbled.cause)) << message;
    }
}

TEST(BenchSweepFile, SetAndKindMustAgree) {
    std::string message = parse_error(with_field(3, 2, "quiet"));
    EXPECT_TRUE(contains(message, "sample.csv:3: a quiet row of kind coupled, expected quiet")) << message;
    message = parse_error(with_field(2, 2, "grid"));
    EXPECT_TRUE(contains(message, "sample.csv:2: a grid row of kind quiet, expected coupled")) << message;
}

TEST(BenchSweepFile, DoubleEdgeNeedsTwoCrossings) {
    std::string message = parse_error(with_field(3, 14, "1"));
    EXPECT_TRUE(contains(message, "sample.csv:3: a double edge with 1 crossings")) << message;
}

TEST(BenchSweepFile, CrossingCountsAtTheirLimits) {
    EXPECT_EQ(parse_sweep(with_field(2, 14, "0"), "sample.csv").rows[0].crossings, 0);
    EXPECT_EQ(parse_sweep(with_field(2, 14, "2147483647"), "sample.csv").rows[0].crossings, 2147483647);
    std::string message = parse_error(with_field(2, 14, "2147483648"));
    EXPECT_TRUE(contains(message, "sample.csv:2: crossings \"2147483648\" is not a count")) << message;
}

TEST(BenchSweepFile, RowOfAnotherNetOrCornerIsNamed) {
    std::string message = parse_error(with_field(4, 0, "q_dffh"));
    EXPECT_TRUE(contains(message, "sample.csv:4: row of q_dffh at tt in a sweep of clk_icg at tt")) << message;

    message = parse_error(with_field(5, 1, "ss"));
    EXPECT_TRUE(contains(message, "sample.csv:5: row of clk_icg at ss in a sweep of clk_icg at tt")) << message;

    message = parse_error(with_field(2, 0, ""));
    EXPECT_TRUE(contains(message, "sample.csv:2: no net or corner")) << message;
}
