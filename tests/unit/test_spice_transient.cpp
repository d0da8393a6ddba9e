#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "error.h"
#include "spice/spice.h"
#include "support.h"

using namespace kaptra;
using namespace kaptra::spice;
using kaptra::testing::contains;
using kaptra::testing::error_of;

namespace {

constexpr double ps = 1e-12;

// Waveform text as wrdata prints it, one column, ending at last
std::string wave_text(double last) {
    char row[64];
    std::snprintf(row, sizeof row, " %.8e  7.00000000e-01 \n", last);
    return " time            v(out)         \n 0.00000000e+00  0.00000000e+00 \n" + std::string(row);
}

std::string short_reason(double last, const Transient& tran) {
    const std::string raw = wave_text(last);
    return short_waveform(raw, parse_wrdata(raw, "made-up"), tran);
}

}  // namespace

// Numbers

TEST(SpiceTransient, NumbersWithScale) {
    const std::vector<std::pair<std::string, double>> cases{
        {"1p", 1e-12},  {"100p", 1e-10}, {"1e-12", 1e-12}, {"2.5E3", 2500},  {"0.99999u", 0.99999e-6},
        {"10ns", 1e-8}, {"1f", 1e-15},   {"3meg", 3e6},     {"2MEG", 2e6},    {"4m", 4e-3},
        {"1mil", 25.4e-6}, {"5k", 5e3},  {"7", 7},          {"1e-9s", 1e-9},  {"-2n", -2e-9},
        {".5p", 0.5e-12}};
    for (const auto& [word, expected] : cases) {
        double value = 0;
        ASSERT_TRUE(parse_spice_number(word, value)) << word;
        EXPECT_NEAR(value, expected, 1e-9 * std::fabs(expected)) << word;
    }
}

TEST(SpiceTransient, NumbersThatAreNot) {
    for (const char* word : {"", "p", "{tstop}", "1p2", "1..2", "x1", "1e-", "1p-"}) {
        double value = 0;
        EXPECT_FALSE(parse_spice_number(word, value)) << word;
    }
}

// .tran lines

TEST(SpiceTransient, ReadsStepAndStop) {
    Transient tran = read_transient("* deck\nR1 a b 1k\n.tran 1e-12 1e-09 0 1e-12 uic\n.end\n", "deck");
    EXPECT_DOUBLE_EQ(tran.step, 1e-12);
    EXPECT_DOUBLE_EQ(tran.stop, 1e-9);

    tran = read_transient("* deck\n  .TRAN 1p 100p\n", "deck");
    EXPECT_DOUBLE_EQ(tran.step, 1e-12);
    EXPECT_DOUBLE_EQ(tran.stop, 1e-10);

    // continuation lines are joined
    tran = read_transient("* deck\n.tran 2p\n+ 300p 0 1p\n.end\n", "deck");
    EXPECT_DOUBLE_EQ(tran.step, 2e-12);
    EXPECT_DOUBLE_EQ(tran.stop, 3e-10);

    // a .tran inside a comment or a .meas is not one
    tran = read_transient("* .tran 5p 5n\n.meas tran t1 find v(a) at=1n\n.tran 1p 2n\n", "deck");
    EXPECT_DOUBLE_EQ(tran.stop, 2e-9);
}

TEST(SpiceTransient, BadTranLines) {
    std::string message = error_of([] { read_transient("* deck\nR1 a b 1k\n.end\n", "deck of job x"); });
    EXPECT_TRUE(contains(message, "deck of job x: the deck has no .tran line")) << message;

    message = error_of([] { read_transient("* deck\n.tran 1p 1n\n.tran 1p 2n\n", "deck"); });
    EXPECT_TRUE(contains(message, "deck:3: a second .tran line (the first is at line 2)")) << message;

    message = error_of([] { read_transient("* deck\n.tran 1p {tstop}\n", "deck"); });
    EXPECT_TRUE(contains(message, "deck:2 (\".tran 1p {tstop}\"): cannot read the step and stop time")) << message;

    message = error_of([] { read_transient("* deck\n.tran 1p\n", "deck"); });
    EXPECT_TRUE(contains(message, "cannot read the step and stop time")) << message;

    for (const char* line : {".tran 0 1n", ".tran -1p 1n", ".tran 1n 1n", ".tran 2n 1n"}) {
        message = error_of([&] { read_transient(std::string("* deck\n") + line + "\n", "deck"); });
        EXPECT_TRUE(contains(message, ".tran needs a positive step below its stop time")) << line << ": " << message;
    }
}

// Short waveforms

TEST(SpiceTransient, EndOneStepShortPasses) {
    const Transient tran{1 * ps, 100 * ps};
    EXPECT_EQ(short_reason(100 * ps, tran), "");
    EXPECT_EQ(short_reason(99 * ps, tran), "");
    EXPECT_EQ(short_reason(99.001 * ps, tran), "");
    EXPECT_EQ(short_reason(101 * ps, tran), "");
}

TEST(SpiceTransient, EndJustPastOneStepFails) {
    const Transient tran{1 * ps, 100 * ps};
    EXPECT_EQ(short_reason(98.999 * ps, tran),
              "the waveform ends at 9.8999e-11 s, before the stop time 1e-10 s less one step of 1e-12 s");
    EXPECT_TRUE(contains(short_reason(50 * ps, tran), "ends at 5e-11 s")) << short_reason(50 * ps, tran);

    // a larger step moves the limit with it
    EXPECT_EQ(short_reason(98.999 * ps, Transient{2 * ps, 100 * ps}), "");
    EXPECT_NE(short_reason(97.999 * ps, Transient{2 * ps, 100 * ps}), "");
}

TEST(SpiceTransient, RowCutInsideFails) {
    const Transient tran{1 * ps, 100 * ps};
    std::string raw = wave_text(100 * ps);
    raw.pop_back();
    EXPECT_EQ(short_waveform(raw, parse_wrdata(raw, "made-up"), tran),
              "the waveform file ends inside a row (no newline after its last row)");
}
