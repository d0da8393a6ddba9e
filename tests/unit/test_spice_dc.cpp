#include <gtest/gtest.h>

#include "error.h"
#include "spice/spice.h"
#include "support.h"

using namespace kaptra;
using namespace kaptra::spice;
using kaptra::testing::contains;
using kaptra::testing::error_of;

namespace {

const std::string header = " v-sweep         v(out)          i(v1)          \n";
const std::string first_row = " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n";
const std::string second_row = " 5.00000000e-01  3.33333333e-01 -1.66666667e-04 \n";

std::string parse_error(const std::string& text) {
    return error_of([&] { parse_dc_table(text, "dc.txt"); });
}

std::string deck_error(const std::string& deck) {
    return error_of([&] { check_dc_deck(deck, "deck"); });
}

Job dc_job(const std::string& deck, int expected_rows) {
    return {"divider", deck, "dc.txt", true, Analysis::dc, expected_rows};
}

const std::string dc_deck = "* divider\nV1 in 0 0\nR1 in out 1k\nR2 out 0 2k\n.dc V1 0 1 0.5\n.end\n";

}  // namespace

// Tables

TEST(SpiceDc, ReadsEveryColumn) {
    const DcTable table = parse_dc_table(header + first_row + "\n" + second_row, "dc.txt");
    EXPECT_EQ(table.names, (std::vector<std::string>{"v-sweep", "v(out)", "i(v1)"}));
    ASSERT_EQ(table.rows(), 2u);
    EXPECT_EQ(table.at("v-sweep")[1], 0.5);
    EXPECT_EQ(table.at("v(out)")[1], 0.333333333);
    EXPECT_EQ(table.at("i(v1)")[1], -1.66666667e-4);

    const std::string message = error_of([&] { table.at("v(in)"); });
    EXPECT_TRUE(contains(message, "dc table has no column v(in) (columns: v-sweep v(out) i(v1))")) << message;
}

TEST(SpiceDc, SweepColumnMayGoBack) {
    const DcTable table = parse_dc_table(header + second_row + first_row, "dc.txt");
    EXPECT_EQ(table.at("v-sweep"), (std::vector<double>{0.5, 0}));
}

TEST(SpiceDc, BadTablesFail) {
    const std::vector<std::pair<std::string, std::string>> cases{
        {"", "dc.txt: empty dc table"},
        {"\n  \n", "dc.txt: empty dc table"},
        {header, "dc.txt: dc table has a header but no data rows"},
        {" v-sweep \n" + first_row, "dc.txt:1: header names no vector after the sweep column"},
        {first_row + second_row, "dc.txt:1: header holds a number \"0.00000000e+00\" (set wr_vecnames)"},
        {" v-sweep v(out) v(out)\n" + first_row, "dc.txt:1: header names v(out) twice"},
        {header + first_row + " 5.0e-01 3.3e-01\n", "dc.txt:3: row has 2 values, the header has 3"},
        {header + first_row + " 5.0e-01 3.3e-01 1 2\n", "dc.txt:3: row has 4 values, the header has 3"},
        {header + " 0 nan 0\n", "dc.txt:2: \"nan\" is not a finite number"},
        {header + " 0 0 -inf\n", "dc.txt:2: \"-inf\" is not a finite number"},
        {header + " 0 1.0e 0\n", "dc.txt:2: \"1.0e\" is not a finite number"},
    };
    for (const auto& [text, expected] : cases) {
        const std::string message = parse_error(text);
        EXPECT_TRUE(contains(message, expected)) << expected << ": " << message;
    }
}

TEST(SpiceDc, WholeTableHasExactlyItsRows) {
    const std::string raw = header + first_row + second_row;
    const DcTable table = parse_dc_table(raw, "dc.txt");
    EXPECT_EQ(short_dc_table(raw, table, 2), "");
    EXPECT_EQ(short_dc_table(raw, table, 3), "the dc table has 2 data rows, the job expects 3");
    EXPECT_EQ(short_dc_table(raw, table, 1), "the dc table has 2 data rows, the job expects 1");

    const std::string cut = raw.substr(0, raw.size() - 1);
    EXPECT_EQ(short_dc_table(cut, parse_dc_table(cut, "dc.txt"), 2),
              "the dc table ends inside a row (no newline after its last row)");
}

// Decks

TEST(SpiceDc, DeckWithOneDcAnalysis) {
    check_dc_deck(dc_deck, "deck");
    check_dc_deck("* divider\nR1 in out 1k\n  .DC V1 0 1 0.5\n.end\n", "deck");
    check_dc_deck("* divider\nR1 in out 1k\n.control\nDC V1 0 1 0.5\nwrdata dc.txt v(out)\n.endc\n.end\n", "deck");

    // a dc word outside the control block or in a comment is no analysis
    check_dc_deck("* dc sweep\n* .tran is not used here\nR1 in out 1k\n.dc V1 0 1 0.5\n.end\n", "deck");
}

TEST(SpiceDc, BadDecksFail) {
    std::string message = deck_error("* divider\nR1 in out 1k\n.end\n");
    EXPECT_TRUE(contains(message, "deck: the deck has no .dc line and no dc command in its control block")) << message;

    message = deck_error("* divider\n.dc V1 0 1 0.5\n.dc V1 0 2 0.5\n");
    EXPECT_TRUE(contains(message, "deck:3: a second dc analysis (the first is at line 2)")) << message;

    message = deck_error("* divider\n.dc V1 0 1 0.5\n.control\ndc V1 0 2 0.5\n.endc\n");
    EXPECT_TRUE(contains(message, "deck:4: a second dc analysis (the first is at line 2)")) << message;

    message = deck_error("* divider\n.dc V1 0 1 0.5\n.TRAN 1p 1n\n");
    EXPECT_TRUE(contains(message, "deck:3 (\".TRAN 1p 1n\"): a dc deck must have no .tran line")) << message;
}

// Checks of a job

TEST(SpiceDc, CheckOfEachAnalysis) {
    const OutputCheck dc = output_check(dc_job(dc_deck, 1));
    EXPECT_EQ(dc.analysis, Analysis::dc);
    EXPECT_EQ(dc.expected_rows, 1);

    const std::string tran_deck = "* rc\nR1 in out 1k\n.tran 1p 100p\n.end\n";
    const OutputCheck tran = output_check({"rc", tran_deck});
    EXPECT_EQ(tran.analysis, Analysis::transient);
    EXPECT_EQ(tran.tran.stop, 100e-12);

    for (int rows : {0, -3}) {
        const std::string message = error_of([&] { output_check(dc_job(dc_deck, rows)); });
        EXPECT_TRUE(contains(message, "a dc job needs expected_rows of 1 or more, got " + std::to_string(rows)))
            << message;
    }

    std::string message = error_of([&] { output_check({"rc", tran_deck, "wave.txt", true, Analysis::transient, 5}); });
    EXPECT_TRUE(contains(message, "expected_rows is for dc jobs, this transient job gives 5")) << message;

    message = error_of([&] { output_check({"rc", dc_deck}); });
    EXPECT_TRUE(contains(message, "deck of job rc: the deck has no .tran line")) << message;

    message = error_of([&] { output_check(dc_job(tran_deck, 3)); });
    EXPECT_TRUE(contains(message, "deck of job divider:3 (\".tran 1p 100p\"): a dc deck must have no .tran line"))
        << message;
}

TEST(SpiceDc, ShortOutputOfEachAnalysis) {
    const std::string raw = header + first_row + second_row;
    OutputCheck dc;
    dc.analysis = Analysis::dc;
    dc.expected_rows = 2;
    EXPECT_EQ(short_output(raw, dc, "dc.txt"), "");
    dc.expected_rows = 3;
    EXPECT_EQ(short_output(raw, dc, "dc.txt"), "the dc table has 2 data rows, the job expects 3");

    // a dc table is no waveform
    OutputCheck tran;
    tran.tran.step = 1e-12;
    tran.tran.stop = 1e-10;
    const std::string message = error_of([&] { short_output(raw, tran, "dc.txt"); });
    EXPECT_TRUE(contains(message, "dc.txt:1: expected a header starting with \"time\"")) << message;
}
