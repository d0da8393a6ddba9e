#include <gtest/gtest.h>

#include <cmath>

#include "error.h"
#include "files.h"
#include "spice/measure.h"
#include "spice/spice.h"
#include "support.h"

using namespace kaptra;
using namespace kaptra::spice;
using kaptra::testing::contains;
using kaptra::testing::error_of;

namespace {

std::string case_text(const std::string& name) {
    return files::read(kaptra::testing::source_dir() / "tests/cases/spice" / name, "test case");
}

double after(double value) { return std::nextafter(value, 1e300); }

}  // namespace

// Crossings

TEST(SpiceMeasure, RampCrossing) {
    const std::vector<double> time{0, 1, 2, 3};
    const std::vector<double> v{0, 0.2, 0.6, 0.8};
    const auto found = crossings(time, v, 0.35, Edge::rise);
    EXPECT_EQ(found.count, 1);
    EXPECT_DOUBLE_EQ(found.first, 1.375);
    EXPECT_DOUBLE_EQ(found.last, 1.375);
    EXPECT_EQ(crossings(time, v, 0.35, Edge::fall).count, 0);
}

TEST(SpiceMeasure, RiseDipRise) {
    const std::vector<double> time{0, 1, 2, 3, 4, 5, 6};
    const std::vector<double> v{0, 0.7, 0.7, 0.1, 0.1, 0.7, 0.7};

    const auto rises = crossings(time, v, 0.35, Edge::rise);
    EXPECT_EQ(rises.count, 2);
    EXPECT_DOUBLE_EQ(rises.first, 0.5);
    EXPECT_NEAR(rises.last, 4 + 0.25 / 0.6, 1e-12);

    const auto falls = crossings(time, v, 0.35, Edge::fall);
    EXPECT_EQ(falls.count, 1);
    EXPECT_NEAR(falls.first, 2 + 0.35 / 0.6, 1e-12);
}

TEST(SpiceMeasure, FallingEdge) {
    const std::vector<double> time{0, 1e-11, 3e-11, 4e-11};
    const std::vector<double> v{0.7, 0.7, 0.0, 0.0};
    const auto found = crossings(time, v, 0.35, Edge::fall);
    EXPECT_EQ(found.count, 1);
    EXPECT_NEAR(found.first, 2e-11, 1e-24);
    EXPECT_EQ(crossings(time, v, 0.35, Edge::rise).count, 0);
}

TEST(SpiceMeasure, SampleOnTheLevelCountsOnce) {
    const std::vector<double> time{0, 1, 2};
    const auto rise = crossings(time, {0, 0.35, 0.7}, 0.35, Edge::rise);
    EXPECT_EQ(rise.count, 1);
    EXPECT_DOUBLE_EQ(rise.first, 1.0);

    const auto fall = crossings(time, {0.7, 0.35, 0}, 0.35, Edge::fall);
    EXPECT_EQ(fall.count, 1);
    EXPECT_DOUBLE_EQ(fall.first, 1.0);
}

TEST(SpiceMeasure, SampleJustShortOfTheLevel) {
    // A rise that stops on the level counts, and one that stops just below it does not.
    const std::vector<double> time{0, 1, 2};
    const double below = std::nextafter(0.35, 0.0);
    EXPECT_EQ(crossings(time, {0, 0.35, 0}, 0.35, Edge::rise).count, 1);
    EXPECT_EQ(crossings(time, {0, below, 0}, 0.35, Edge::rise).count, 0);

    const double above = after(0.35);
    EXPECT_EQ(crossings(time, {0.7, 0.35, 0.7}, 0.35, Edge::fall).count, 1);
    EXPECT_EQ(crossings(time, {0.7, above, 0.7}, 0.35, Edge::fall).count, 0);

    // From the level itself there is no crossing, because the first sample must lie below it.
    EXPECT_EQ(crossings(time, {0.35, 0.7, 0.7}, 0.35, Edge::rise).count, 0);
}

TEST(SpiceMeasure, TFromLimit) {
    // one rise through 0.35 V at 10 ps, then a second at 30 ps
    const std::vector<double> time{0, 2e-11, 2.5e-11, 3e-11, 3.5e-11};
    const std::vector<double> v{0, 0.7, 0.0, 0.35, 0.7};
    const double first = crossings(time, v, 0.35, Edge::rise).first;
    ASSERT_NEAR(first, 1e-11, 1e-24);
    const double epsilon = 1e-6 * first;

    const auto before = crossings(time, v, 0.35, Edge::rise, first - epsilon);
    EXPECT_EQ(before.count, 2);
    EXPECT_DOUBLE_EQ(before.first, first);

    const auto at = crossings(time, v, 0.35, Edge::rise, first);
    EXPECT_EQ(at.count, 2);

    const auto later = crossings(time, v, 0.35, Edge::rise, first + epsilon);
    EXPECT_EQ(later.count, 1);
    EXPECT_NEAR(later.first, 3e-11, 1e-24);
    EXPECT_NEAR(later.last, 3e-11, 1e-24);

    // the second crossing lies exactly on the sample at 30 ps
    EXPECT_EQ(crossings(time, v, 0.35, Edge::rise, 3e-11).count, 1);
    EXPECT_EQ(crossings(time, v, 0.35, Edge::rise, after(3e-11)).count, 0);
}

TEST(SpiceMeasure, BadLengths) {
    std::string message = error_of([] { crossings({0, 1, 2}, {0, 1}, 0.5, Edge::rise); });
    EXPECT_TRUE(contains(message, "crossings: time has 3 samples but the signal has 2")) << message;

    message = error_of([] { crossings({0}, {0}, 0.5, Edge::rise); });
    EXPECT_TRUE(contains(message, "crossings: need at least 2 samples, got 1")) << message;
    EXPECT_EQ(crossings({0, 1}, {0, 1}, 0.5, Edge::rise).count, 1);

    message = error_of([] { slew({0, 1, 2}, {0, 1}, 0.2, 0.8, Edge::rise, Pick::first, 1, 0, "x1/victim"); });
    EXPECT_TRUE(contains(message, "slew of x1/victim: time has 3 samples but the signal has 2")) << message;

    message = error_of([] { peak_excursion({0, 1, 2}, {0, 1}, 0, 0); });
    EXPECT_TRUE(contains(message, "peak excursion: time has 3 samples but the signal has 2")) << message;
}

// Slew

TEST(SpiceMeasure, SlewAndDerate) {
    std::vector<double> time, rise, fall;
    for (int i = 0; i <= 10; ++i) {
        time.push_back(i * 1e-12);
        rise.push_back(0.07 * i);
        fall.push_back(0.7 - 0.07 * i);
    }
    // 20 % and 80 % of 0.7 V are crossed at 2 ps and 8 ps
    EXPECT_NEAR(slew(time, rise, 0.14, 0.56, Edge::rise, Pick::first, 1.0, 0, "a"), 6e-12, 1e-20);
    EXPECT_NEAR(slew(time, rise, 0.14, 0.56, Edge::rise, Pick::first, 0.5, 0, "a"), 12e-12, 1e-20);
    EXPECT_NEAR(slew(time, fall, 0.14, 0.56, Edge::fall, Pick::last, 1.0, 0, "a"), 6e-12, 1e-20);
    EXPECT_NEAR(slew(time, fall, 0.14, 0.56, Edge::fall, Pick::first, 0.5, 0, "a"), 12e-12, 1e-20);
}

TEST(SpiceMeasure, SlewLimits) {
    const std::vector<double> time{0, 1, 2};
    const std::vector<double> v{0, 0.5, 1};

    std::string message = error_of([&] { slew(time, v, 0.5, 0.5, Edge::rise, Pick::first, 1, 0, "x1/victim"); });
    EXPECT_TRUE(contains(message, "slew of x1/victim: lower level 0.5 is not below upper level 0.5")) << message;
    EXPECT_NEAR(slew(time, v, 0.5, after(0.5), Edge::rise, Pick::first, 1, 0, "x1/victim"), 0, 1e-12);

    message = error_of([&] { slew(time, v, 0.2, 0.8, Edge::rise, Pick::first, 0, 0, "x1/victim"); });
    EXPECT_TRUE(contains(message, "slew of x1/victim: derate must be positive, got 0")) << message;
    EXPECT_GT(slew(time, v, 0.2, 0.8, Edge::rise, Pick::first, 1e-300, 0, "x1/victim"), 0);
}

TEST(SpiceMeasure, SlewPicksFirstOrLast) {
    // a slow first rise (10 s) and a fast second one (2 s), each from 0 to 1
    const std::vector<double> time{0, 10, 11, 12, 14, 15};
    const std::vector<double> v{0, 1, 0, 0, 1, 1};
    EXPECT_NEAR(slew(time, v, 0.2, 0.8, Edge::rise, Pick::first, 1, 0, "a"), 6.0, 1e-12);
    EXPECT_NEAR(slew(time, v, 0.2, 0.8, Edge::rise, Pick::last, 1, 0, "a"), 1.2, 1e-12);

    // the same two rises, fast first
    const std::vector<double> swapped_time{0, 2, 3, 4, 14, 15};
    EXPECT_NEAR(slew(swapped_time, v, 0.2, 0.8, Edge::rise, Pick::first, 1, 0, "a"), 1.2, 1e-12);
    EXPECT_NEAR(slew(swapped_time, v, 0.2, 0.8, Edge::rise, Pick::last, 1, 0, "a"), 6.0, 1e-12);
}

TEST(SpiceMeasure, SlewCrossingsOutOfOrder) {
    // a full rise, a fall, then a rise that reaches the lower level only: the last lower crossing
    // comes after the last upper one
    const std::vector<double> time{0, 10, 20, 30};
    const std::vector<double> v{0, 1, 0, 0.5};
    const std::string message = error_of([&] {
        slew(time, v, 0.2, 0.8, Edge::rise, Pick::last, 1, 0, "x1/victim");
    });
    EXPECT_TRUE(contains(message, "slew of x1/victim: rise crossings out of order (0.2 V at 24 s, 0.8 V at 8 s)"))
        << message;
}

TEST(SpiceMeasure, SlewLevelNeverCrossed) {
    // reaches 0.5 V, so the 0.56 V level is never crossed
    const std::vector<double> time{0, 1, 2};
    const std::vector<double> v{0, 0.3, 0.5};
    std::string message = error_of([&] { slew(time, v, 0.14, 0.56, Edge::rise, Pick::first, 1, 0, "x1/victim"); });
    EXPECT_TRUE(contains(message, "slew of x1/victim: no rise crossing of 0.56 V at or after 0 s")) << message;

    message = error_of([&] { slew(time, v, 0.14, 0.56, Edge::fall, Pick::first, 1, 0, "x1/victim"); });
    EXPECT_TRUE(contains(message, "slew of x1/victim: no fall crossing of 0.14 V at or after 0 s")) << message;
}

// Peak excursion

TEST(SpiceMeasure, PeakLargerWinsEitherOrder) {
    const std::vector<double> time{0, 1, 2, 3};
    // positive larger, first and second
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.0, 0.25, -0.125, 0.0}, 0.0, 0), 0.25);
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.0, -0.125, 0.25, 0.0}, 0.0, 0), 0.25);
    // negative larger, first and second
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.0, -0.25, 0.125, 0.0}, 0.0, 0), -0.25);
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.0, 0.125, -0.25, 0.0}, 0.0, 0), -0.25);
    // away from a held level
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.75, 0.625, 1.0, 0.75}, 0.75, 0), 0.25);
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.75, 1.0, 0.625, 0.75}, 0.75, 0), 0.25);
}

TEST(SpiceMeasure, PeakTieTakesTheEarlier) {
    const std::vector<double> time{0, 1, 2, 3};
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.0, 0.25, -0.25, 0.0}, 0.0, 0), 0.25);
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.0, -0.25, 0.25, 0.0}, 0.0, 0), -0.25);
}

TEST(SpiceMeasure, PeakFromTime) {
    const std::vector<double> time{0, 1, 2, 3};
    const std::vector<double> v{0.0, 0.3, 0.05, -0.1};
    EXPECT_NEAR(peak_excursion(time, v, 0.0, 2), -0.1, 1e-15);

    // t_from exactly on a sample takes it, and just after it does not
    EXPECT_NEAR(peak_excursion(time, v, 0.0, 1), 0.3, 1e-15);
    EXPECT_NEAR(peak_excursion(time, v, 0.0, after(1)), -0.1, 1e-15);
    EXPECT_NEAR(peak_excursion(time, v, 0.0, 3), -0.1, 1e-15);

    const std::string message = error_of([&] { peak_excursion(time, v, 0.0, after(3)); });
    EXPECT_TRUE(contains(message, "peak excursion: no sample at or after 3")) << message;
}

// wrdata reader

TEST(SpiceWrdata, GoodFile) {
    const Waveform wave = parse_wrdata(case_text("rc_wave.txt"), "rc_wave.txt");
    ASSERT_EQ(wave.names, (std::vector<std::string>{"v(out)", "v(in)"}));
    ASSERT_EQ(wave.time.size(), 65u);
    ASSERT_EQ(wave.columns.size(), 2u);
    EXPECT_EQ(wave.columns[0].size(), 65u);
    EXPECT_DOUBLE_EQ(wave.time.front(), 0.0);
    EXPECT_DOUBLE_EQ(wave.time.back(), 4e-11);
    EXPECT_DOUBLE_EQ(wave.at("v(out)").back(), 6.40158837e-01);
    EXPECT_DOUBLE_EQ(wave.at("v(in)")[37], 0.7);

    const std::string message = error_of([&] { wave.at("v(nowhere)"); });
    EXPECT_TRUE(contains(message, "waveform has no column v(nowhere) (columns: v(out) v(in))")) << message;
}

TEST(SpiceWrdata, GarbledFilesFail) {
    const std::vector<std::pair<std::string, std::string>> garbled{
        {"bad_number.txt", "bad_number.txt:28: \"1.3091o052e-02\" is not a number"},
        {"short_row.txt", "short_row.txt:40: row has 2 values, the header has 3"},
        {"empty.txt", "empty.txt: empty waveform file"},
        {"no_header.txt", "no_header.txt:1: expected a header starting with \"time\" (set wr_vecnames), got "
                          "\"0.00000000e+00\""},
    };
    for (const auto& [name, cause] : garbled) {
        const std::string text = case_text(name);
        const std::string message = error_of([&] { parse_wrdata(text, name); });
        EXPECT_TRUE(contains(message, cause)) << name << " gave \"" << message << "\"";
    }
}

TEST(SpiceWrdata, TimeOrder) {
    // ngspice's own output of a deck with sharp PWL corners repeats times around 30 ps
    const Waveform corner = parse_wrdata(case_text("pwl_corner.txt"), "pwl_corner.txt");
    ASSERT_EQ(corner.time.size(), 106u);
    EXPECT_EQ(corner.time[56], corner.time[55]);
    EXPECT_EQ(corner.time[57], corner.time[56]);
    EXPECT_DOUBLE_EQ(corner.at("v(in)")[57], 0.49);

    // equal times are kept, and a time back by the smallest printed step fails
    const Waveform equal =
        parse_wrdata(" time v(a)\n 0 0\n 1.00000000e-11 0.1\n 1.00000000e-11 0.2\n 2e-11 0.3\n", "equal");
    EXPECT_EQ(equal.time.size(), 4u);
    const std::string message = error_of([] {
        parse_wrdata(" time v(a)\n 0 0\n 1.00000000e-11 0.1\n 9.99999999e-12 0.2\n", "backwards");
    });
    EXPECT_TRUE(contains(message, "backwards:4: time goes back from 1e-11 to 9.99999999e-12")) << message;
}

TEST(SpiceWrdata, OtherMalformedText) {
    const std::vector<std::pair<std::string, std::string>> malformed{
        {" time v(a)\n", "header only: waveform file has a header but no data rows"},
        {"\n  \n", "blank: empty waveform file"},
        {" time\n 0\n", "no signal:1: header names no signal after time"},
        {" time v(a) time v(b)\n 0 0 0 0\n", "no singlescale:1: header repeats the time column (set wr_singlescale)"},
        {" time 1.5\n 0 0\n", "number in header:1: header holds a number \"1.5\""},
        {" time v(a) v(a)\n 0 0 0\n", "twice:1: header names v(a) twice"},
        {" time v(a)\n 0 0 0\n", "long row:2: row has 3 values, the header has 2"},
        {" time v(a)\n 0 nan\n", "nan:2: \"nan\" is not a number"},
        {" time v(a)\n 0 1e999\n", "overflow:2: \"1e999\" is not a number"},
    };
    for (const auto& [text, cause] : malformed) {
        const std::string source = cause.substr(0, cause.find(':'));
        const std::string message = error_of([&] { parse_wrdata(text, source); });
        EXPECT_TRUE(contains(message, cause)) << source << " gave \"" << message << "\"";
    }
}
