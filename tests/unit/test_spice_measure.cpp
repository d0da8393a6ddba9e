#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "error.h"
#include "spice/measure.h"
#include "spice/spice.h"

using namespace kaptra;
using namespace kaptra::spice;

namespace {

std::string case_text(const std::string& name) {
    const std::string path = std::string(KAPTRA_SOURCE_DIR) + "/tests/cases/spice/" + name;
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error("missing test case " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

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
    const std::vector<double> v{0, 0.35, 0.7};
    const auto found = crossings(time, v, 0.35, Edge::rise);
    EXPECT_EQ(found.count, 1);
    EXPECT_DOUBLE_EQ(found.first, 1.0);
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

    const auto after = crossings(time, v, 0.35, Edge::rise, first + epsilon);
    EXPECT_EQ(after.count, 1);
    EXPECT_NEAR(after.first, 3e-11, 1e-24);
    EXPECT_NEAR(after.last, 3e-11, 1e-24);

    EXPECT_EQ(crossings(time, v, 0.35, Edge::rise, 3e-11 + 1e-17).count, 0);
}

TEST(SpiceMeasure, BadLengths) {
    EXPECT_THROW(crossings({0, 1, 2}, {0, 1}, 0.5, Edge::rise), Error);
    EXPECT_THROW(crossings({0}, {0}, 0.5, Edge::rise), Error);
    EXPECT_THROW(slew({0, 1, 2}, {0, 1}, 0.2, 0.8, Edge::rise, Pick::first, 1, 0, "x"), Error);
    EXPECT_THROW(peak_excursion({0, 1, 2}, {0, 1}, 0, 0), Error);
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

TEST(SpiceMeasure, SlewPicksFirstOrLast) {
    // a slow first rise (10 s) and a fast second one (2 s), each from 0 to 1
    const std::vector<double> time{0, 10, 11, 12, 14, 15};
    const std::vector<double> v{0, 1, 0, 0, 1, 1};
    EXPECT_NEAR(slew(time, v, 0.2, 0.8, Edge::rise, Pick::first, 1, 0, "a"), 6.0, 1e-12);
    EXPECT_NEAR(slew(time, v, 0.2, 0.8, Edge::rise, Pick::last, 1, 0, "a"), 1.2, 1e-12);
}

TEST(SpiceMeasure, SlewLevelNeverCrossed) {
    // reaches 0.5 V, so the 0.56 V level is never crossed
    const std::vector<double> time{0, 1, 2};
    const std::vector<double> v{0, 0.3, 0.5};
    const std::string message = error_of([&] {
        slew(time, v, 0.14, 0.56, Edge::rise, Pick::first, 1, 0, "x1/victim");
    });
    EXPECT_NE(message.find("x1/victim"), std::string::npos) << message;

    const std::string fall_message = error_of([&] {
        slew(time, v, 0.14, 0.56, Edge::fall, Pick::first, 1, 0, "x1/victim");
    });
    EXPECT_NE(fall_message.find("x1/victim"), std::string::npos) << fall_message;
}

// Peak excursion

TEST(SpiceMeasure, PeakLargerWinsEitherOrder) {
    const std::vector<double> time{0, 1, 2, 3};
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.7, 0.6, 0.95, 0.7}, 0.7, 0), 0.25);
    EXPECT_DOUBLE_EQ(peak_excursion(time, {0.7, 0.95, 0.6, 0.7}, 0.7, 0), 0.25);
    EXPECT_NEAR(peak_excursion(time, {0.0, -0.2, 0.1, 0.0}, 0.0, 0), -0.2, 1e-15);
    EXPECT_NEAR(peak_excursion(time, {0.0, 0.1, -0.2, 0.0}, 0.0, 0), -0.2, 1e-15);
}

TEST(SpiceMeasure, PeakFromTime) {
    const std::vector<double> time{0, 1, 2, 3};
    const std::vector<double> v{0.0, 0.3, 0.05, -0.1};
    EXPECT_NEAR(peak_excursion(time, v, 0.0, 2), -0.1, 1e-15);
    EXPECT_THROW(peak_excursion(time, v, 0.0, 3.5), Error);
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
    EXPECT_THROW(wave.at("v(nowhere)"), Error);
}

TEST(SpiceWrdata, GarbledFilesFail) {
    for (const std::string name : {"bad_number.txt", "short_row.txt", "empty.txt", "no_header.txt"}) {
        const std::string text = case_text(name);
        const std::string message = error_of([&] { parse_wrdata(text, name); });
        EXPECT_NE(message.find(name), std::string::npos) << name << " gave \"" << message << "\"";
    }
}

TEST(SpiceWrdata, TimeOrder) {
    // equal consecutive times come from ngspice at sharp breakpoints and are kept
    const Waveform wave = parse_wrdata(" time v(a)\n 0 0\n 1e-12 0.1\n 1e-12 0.2\n 2e-12 0.3\n", "repeat");
    EXPECT_EQ(wave.time.size(), 4u);

    EXPECT_THROW(parse_wrdata(" time v(a)\n 0 0\n 2e-12 0.1\n 1e-12 0.2\n", "backwards"), Error);
}

TEST(SpiceWrdata, OtherMalformedText) {
    EXPECT_THROW(parse_wrdata(" time v(a)\n", "header only"), Error);
    EXPECT_THROW(parse_wrdata("\n  \n", "blank"), Error);
    EXPECT_THROW(parse_wrdata(" time v(a) time v(b)\n 0 0 0 0\n", "no singlescale"), Error);
    EXPECT_THROW(parse_wrdata(" time v(a)\n 0 0 0\n", "long row"), Error);
    EXPECT_THROW(parse_wrdata(" time v(a)\n 0 nan\n", "nan"), Error);
}
