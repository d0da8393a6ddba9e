#include "support.h"
#include "surrogate/trace.h"
#include "surrogate/waveform_basis.h"

#include <gtest/gtest.h>

#include <cmath>
#include <vector>

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;

constexpr double ps = 1e-12;
constexpr double volts = 1e-12;   // tolerance on a value read off a trace

// Samples 1, 2 and 4 ps apart
Trace uneven() { return make_trace({0, 1 * ps, 3 * ps, 7 * ps}, {0.1, 0.5, 0.2, 0.9}, 0, "uneven"); }

// Reading a trace

TEST(SurrogateTrace, ReadsBetweenUnequalSamples) {
    Trace trace = uneven();
    EXPECT_EQ(trace.step, 0);
    EXPECT_NEAR(trace.at(2 * ps), 0.5 + 0.5 * (0.2 - 0.5), volts);
    EXPECT_NEAR(trace.at(0.25 * ps), 0.1 + 0.25 * (0.5 - 0.1), volts);
    EXPECT_NEAR(trace.at(5 * ps), 0.2 + 0.5 * (0.9 - 0.2), volts);
    EXPECT_NEAR(trace.at(6.5 * ps), 0.2 + 0.875 * (0.9 - 0.2), volts);
}

TEST(SurrogateTrace, ReadsAtASample) {
    Trace trace = uneven();
    EXPECT_DOUBLE_EQ(trace.at(0), 0.1);
    EXPECT_DOUBLE_EQ(trace.at(1 * ps), 0.5);
    EXPECT_DOUBLE_EQ(trace.at(3 * ps), 0.2);
    EXPECT_DOUBLE_EQ(trace.at(7 * ps), 0.9);
}

TEST(SurrogateTrace, HoldsTheEndValuesOutsideItsSamples) {
    Trace trace = uneven();
    EXPECT_DOUBLE_EQ(trace.at(-0.01 * ps), 0.1);
    EXPECT_DOUBLE_EQ(trace.at(-1), 0.1);
    EXPECT_DOUBLE_EQ(trace.at(7.01 * ps), 0.9);
    EXPECT_DOUBLE_EQ(trace.at(1), 0.9);
}

TEST(SurrogateTrace, OriginMovesTheTimes) {
    Trace trace = make_trace({10 * ps, 11 * ps, 13 * ps}, {0.1, 0.5, 0.2}, 10 * ps, "moved");
    EXPECT_NEAR(trace.time.front(), 0, 1e-24);
    EXPECT_NEAR(trace.at(2 * ps), 0.35, volts);
}

TEST(SurrogateTrace, EmptyTraceFails) {
    Trace empty;
    EXPECT_TRUE(contains(error_of([&] { empty.at(0); }), "empty trace"));
    EXPECT_TRUE(contains(error_of([&] { empty.peak_time(0); }), "empty trace"));

    Trace stepped;
    stepped.step = ps;
    EXPECT_TRUE(contains(error_of([&] { stepped.at(0); }), "empty trace"));
}

TEST(SurrogateTrace, TimeThatIsNotANumberFails) {
    Trace trace = uneven();
    std::string message = error_of([&] { trace.at(NAN); });
    EXPECT_TRUE(contains(message, "not a number")) << message;

    Trace stepped = resample(trace, 0, 1 * ps, 8);
    message = error_of([&] { stepped.at(NAN); });
    EXPECT_TRUE(contains(message, "not a number")) << message;
}

TEST(SurrogateTrace, GarbledColumnsAreNamed) {
    std::string message = error_of([] { make_trace({0, ps}, {0.1}, 0, "v(far)"); });
    EXPECT_TRUE(contains(message, "v(far): 2 times and 1 values")) << message;

    message = error_of([] { make_trace({0}, {0.1}, 0, "v(far)"); });
    EXPECT_TRUE(contains(message, "v(far): 1 times and 1 values, need two or more")) << message;

    message = error_of([] { make_trace({0, 2 * ps, 1 * ps}, {0.1, 0.2, 0.3}, 0, "v(far)"); });
    EXPECT_TRUE(contains(message, "v(far): time goes back at sample 2")) << message;
}

// Crossings and peaks

// Rises through 0.35 V at 5 ps, falls back through it at 13 ps and rises again at 19 ps
Trace bounce() {
    return make_trace({0, 10 * ps, 16 * ps, 22 * ps}, {0, 0.7, 0.0, 0.7}, 0, "bounce");
}

TEST(SurrogateTrace, ReachFindsTheFirstCrossingFromAStart) {
    Trace trace = bounce();
    EXPECT_NEAR(trace.reach(0.35, true, 0, "v(mid)"), 5 * ps, 1e-6 * ps);
    EXPECT_NEAR(trace.reach(0.35, false, 0, "v(mid)"), 13 * ps, 1e-6 * ps);
    EXPECT_NEAR(trace.reach(0.35, true, 5 * ps, "v(mid)"), 5 * ps, 1e-6 * ps);
    EXPECT_NEAR(trace.reach(0.35, true, 5.01 * ps, "v(mid)"), 19 * ps, 1e-6 * ps);
    EXPECT_NEAR(trace.reach(0.35, true, 12 * ps, "v(mid)"), 19 * ps, 1e-6 * ps);
}

TEST(SurrogateTrace, ReachThatNeverComesIsNamed) {
    Trace trace = bounce();
    std::string message = error_of([&] { trace.reach(0.35, false, 13.01 * ps, "v(mid)"); });
    EXPECT_TRUE(contains(message, "v(mid) never falls through 0.35 V")) << message;
    message = error_of([&] { trace.reach(0.8, true, 0, "v(mid)"); });
    EXPECT_TRUE(contains(message, "v(mid) never rises through 0.8 V")) << message;
    message = error_of([] { Trace{}.reach(0.35, true, 0, "v(mid)"); });
    EXPECT_TRUE(contains(message, "v(mid) never rises")) << message;
}

TEST(SurrogateTrace, PeakIsTheSampleFurthestFromTheLevel) {
    std::vector<double> time = {0, 1 * ps, 2 * ps, 3 * ps};
    EXPECT_DOUBLE_EQ(make_trace(time, {0, 0.3, 0.1, -0.2}, 0, "v").peak_time(0), 1 * ps);
    EXPECT_DOUBLE_EQ(make_trace(time, {0, -0.2, 0.1, 0.3}, 0, "v").peak_time(0), 3 * ps);
    EXPECT_DOUBLE_EQ(make_trace(time, {0, 0.2, -0.3, 0.1}, 0, "v").peak_time(0), 2 * ps);
    EXPECT_DOUBLE_EQ(make_trace(time, {0.7, 0.65, 0.5, 0.6}, 0, "v").peak_time(0.7), 2 * ps);

    // equal excursions either way: the earliest
    EXPECT_DOUBLE_EQ(make_trace(time, {0, 0.3, -0.3, 0.1}, 0, "v").peak_time(0), 1 * ps);
}

// Resampled trace: the constant-time path

TEST(SurrogateTrace, ResampledTraceReadsLikeTheOriginal) {
    Trace trace = uneven();
    Trace stepped = resample(trace, 0, 1 * ps, 8);
    ASSERT_EQ(stepped.time.size(), 8u);
    EXPECT_DOUBLE_EQ(stepped.step, 1 * ps);

    // off the grid, in the first, a middle and the last interval
    EXPECT_NEAR(stepped.at(0.25 * ps), 0.1 + 0.25 * (0.5 - 0.1), volts);
    EXPECT_NEAR(stepped.at(2.5 * ps), 0.5 + 0.75 * (0.2 - 0.5), volts);
    EXPECT_NEAR(stepped.at(6.5 * ps), 0.2 + 0.875 * (0.9 - 0.2), volts);
    EXPECT_NEAR(stepped.at(6.999 * ps), 0.2 + 0.99975 * (0.9 - 0.2), volts);

    // at a sample
    EXPECT_NEAR(stepped.at(4 * ps), 0.2 + 0.25 * (0.9 - 0.2), volts);
    EXPECT_NEAR(stepped.at(7 * ps), 0.9, volts);

    // held outside
    EXPECT_DOUBLE_EQ(stepped.at(-0.01 * ps), 0.1);
    EXPECT_DOUBLE_EQ(stepped.at(7.01 * ps), 0.9);
    EXPECT_DOUBLE_EQ(stepped.at(1), 0.9);
}

TEST(SurrogateTrace, ResampledOffTheOriginalGrid) {
    // the new samples fall between the old ones, and the last one past the end is held
    Trace stepped = resample(uneven(), 0.5 * ps, 2 * ps, 5);
    ASSERT_EQ(stepped.time.size(), 5u);
    EXPECT_NEAR(stepped.time.back(), 8.5 * ps, 1e-24);
    EXPECT_NEAR(stepped.value[1], 0.5 + 0.75 * (0.2 - 0.5), volts);
    EXPECT_NEAR(stepped.value[4], 0.9, volts);

    // last interval, 6.5 to 8.5 ps, between 0.2 + 0.875 * 0.7 and the held 0.9
    double at_6_5 = 0.2 + 0.875 * (0.9 - 0.2);
    EXPECT_NEAR(stepped.at(7.5 * ps), at_6_5 + 0.5 * (0.9 - at_6_5), volts);
}

TEST(SurrogateTrace, ResampleNeedsAStepAndTwoPoints) {
    Trace trace = uneven();
    EXPECT_TRUE(contains(error_of([&] { resample(trace, 0, 0, 8); }), "positive step"));
    EXPECT_TRUE(contains(error_of([&] { resample(trace, 0, -ps, 8); }), "positive step"));
    EXPECT_TRUE(contains(error_of([&] { resample(trace, 0, ps, 1); }), "two or more points"));
    EXPECT_TRUE(contains(error_of([] { resample(Trace{}, 0, ps, 4); }), "empty trace"));
}

// Slew interpolation

const std::vector<double> trained = {10 * ps, 40 * ps, 80 * ps};

TEST(SurrogateSlew, IntervalAndWeightInside) {
    double w = -1;
    EXPECT_EQ(slew_interval(trained, 19 * ps, w, "clk_a quiet"), 0u);
    EXPECT_NEAR(w, 0.3, 1e-12);

    EXPECT_EQ(slew_interval(trained, 60 * ps, w, "clk_a quiet"), 1u);
    EXPECT_NEAR(w, 0.5, 1e-12);

    EXPECT_EQ(slew_interval(trained, 70 * ps, w, "clk_a quiet"), 1u);
    EXPECT_NEAR(w, 0.75, 1e-12);
}

TEST(SurrogateSlew, TrainingSlewsGiveTheirOwnValues) {
    const std::vector<double> values = {3, 5, 11};
    auto value_at = [&](double slew) {
        double w = -1;
        size_t low = slew_interval(trained, slew, w, "clk_a quiet");
        return values[low] + w * (values[low + 1] - values[low]);
    };
    EXPECT_NEAR(value_at(10 * ps), 3, 1e-12);
    EXPECT_NEAR(value_at(40 * ps), 5, 1e-12);
    EXPECT_NEAR(value_at(80 * ps), 11, 1e-12);

    double w = -1;
    EXPECT_EQ(slew_interval(trained, 80 * ps, w, "clk_a quiet"), 1u);
    EXPECT_NEAR(w, 1, 1e-12);
    EXPECT_EQ(slew_interval(trained, 10 * ps, w, "clk_a quiet"), 0u);
    EXPECT_NEAR(w, 0, 1e-12);
}

TEST(SurrogateSlew, JustPastEitherEndFails) {
    double w = 0;
    std::string message = error_of([&] { slew_interval(trained, 9.9 * ps, w, "clk_a quiet"); });
    EXPECT_TRUE(contains(message, "clk_a quiet")) << message;
    EXPECT_TRUE(contains(message, "9.9 outside the trained range 10 to 80")) << message;

    message = error_of([&] { slew_interval(trained, 80.1 * ps, w, "clk_a quiet"); });
    EXPECT_TRUE(contains(message, "clk_a quiet")) << message;
    EXPECT_TRUE(contains(message, "80.1 outside the trained range 10 to 80")) << message;
}

TEST(SurrogateSlew, GarbledTrainingSlewsFail) {
    double w = 0;
    std::string message = error_of([&] { slew_interval({10 * ps}, 10 * ps, w, "clk_a noise"); });
    EXPECT_TRUE(contains(message, "clk_a noise: 1 training slews, need two")) << message;

    message = error_of([&] { slew_interval(trained, NAN, w, "clk_a noise"); });
    EXPECT_TRUE(contains(message, "clk_a noise slew (ps) nan outside")) << message;

    // 60 ps would otherwise be read between 10 and 80 ps with the wrong weight
    message = error_of([&] { slew_interval({10 * ps, 80 * ps, 40 * ps}, 60 * ps, w, "clk_a noise"); });
    EXPECT_TRUE(contains(message, "clk_a noise: training slews 80 and 40 ps do not rise")) << message;
}

// One value short or one over: a list filled twice would otherwise be read at its first two entries
TEST(SurrogateSlew, ValuesThatAreNotOnePerSlewFail) {
    EXPECT_NEAR(linear_in_slew(trained, {3, 5, 11}, 60 * ps, "clk_a quiet"), 8, 1e-12);

    std::string message = error_of([&] { linear_in_slew(trained, {3, 5}, 20 * ps, "clk_a quiet"); });
    EXPECT_TRUE(contains(message, "clk_a quiet: 3 training slews and 2 values")) << message;

    message = error_of([&] { linear_in_slew(trained, {3, 5, 11, 3}, 20 * ps, "clk_a quiet"); });
    EXPECT_TRUE(contains(message, "clk_a quiet: 3 training slews and 4 values")) << message;

    message = error_of([&] { linear_in_slew(trained, {}, 20 * ps, "clk_a quiet"); });
    EXPECT_TRUE(contains(message, "clk_a quiet: 3 training slews and 0 values")) << message;
}

TEST(SurrogateSlew, WeightBetween) {
    EXPECT_NEAR(weight_between(19, 10, 40, "slew"), 0.3, 1e-12);
    EXPECT_NEAR(weight_between(70, 40, 80, "slew"), 0.75, 1e-12);
    EXPECT_DOUBLE_EQ(weight_between(40, 10, 40, "slew"), 1);
    EXPECT_DOUBLE_EQ(weight_between(10, 10, 40, "slew"), 0);
    EXPECT_DOUBLE_EQ(weight_between(80, 40, 80, "slew"), 1);

    std::string message = error_of([] { weight_between(9.9, 10, 80, "clk_a slew (ps)"); });
    EXPECT_TRUE(contains(message, "clk_a slew (ps) 9.9 outside the trained range 10 to 80")) << message;
    message = error_of([] { weight_between(80.1, 10, 80, "clk_a slew (ps)"); });
    EXPECT_TRUE(contains(message, "clk_a slew (ps) 80.1 outside the trained range 10 to 80")) << message;

    message = error_of([] { weight_between(NAN, 10, 80, "clk_a slew (ps)"); });
    EXPECT_TRUE(contains(message, "clk_a slew (ps) nan outside the trained range")) << message;

    message = error_of([] { weight_between(50, 80, 10, "clk_a slew (ps)"); });
    EXPECT_TRUE(contains(message, "clk_a slew (ps): training values 80 and 10 do not rise")) << message;
    message = error_of([] { weight_between(40, 40, 40, "clk_a slew (ps)"); });
    EXPECT_TRUE(contains(message, "training values 40 and 40 do not rise")) << message;
}

// Blend over time and slew

// Two training traces whose values differ at every time: start, slope, corner times and end level
Trace fast() {
    return make_trace({-10 * ps, 0, 5 * ps, 20 * ps, 40 * ps}, {0.1, 0.1, 0.2, 0.6, 0.65}, 0, "fast");
}
Trace slow() {
    return make_trace({0, 10 * ps, 30 * ps, 90 * ps, 120 * ps}, {0.05, 0.05, 0.2, 0.68, 0.7}, 0, "slow");
}
constexpr double fast_anchor = 12 * ps, slow_anchor = 55 * ps;

TEST(SurrogateBlend, ReadsOffTheGridInTimeAndSlew) {
    Trace low = fast(), high = slow();
    double w = 0;
    ASSERT_EQ(slew_interval({10 * ps, 80 * ps}, 31 * ps, w, "blend"), 0u);
    ASSERT_NEAR(w, 0.3, 1e-12);

    Blend mix = blend(low, fast_anchor, high, slow_anchor, w);
    EXPECT_NEAR(mix.anchor, 24.9 * ps, 1e-24);
    EXPECT_NEAR(mix.low_shift, 12.9 * ps, 1e-24);
    EXPECT_NEAR(mix.high_shift, -30.1 * ps, 1e-24);

    // at 20 ps: the fast trace read at 7.1 ps, the slow one at 50.1 ps
    double from_fast = 0.2 + (0.6 - 0.2) * (7.1 - 5) / (20 - 5);
    double from_slow = 0.2 + (0.68 - 0.2) * (50.1 - 30) / (90 - 30);
    EXPECT_NEAR(mix.at(20 * ps), 0.7 * from_fast + 0.3 * from_slow, volts);
}

TEST(SurrogateBlend, ReadsInTheLastIntervalOfEachTrace) {
    Trace low = fast(), high = slow();
    Blend mix = blend(low, fast_anchor, high, slow_anchor, 0.3);

    // at 45 ps: the fast trace at 32.1 ps in its last interval, the slow one at 75.1 ps
    double from_fast = 0.6 + (0.65 - 0.6) * (32.1 - 20) / (40 - 20);
    double from_slow = 0.2 + (0.68 - 0.2) * (75.1 - 30) / (90 - 30);
    EXPECT_NEAR(mix.at(45 * ps), 0.7 * from_fast + 0.3 * from_slow, volts);

    // at 80 ps: the fast trace held at its end, the slow one at 110.1 ps in its last interval
    from_slow = 0.68 + (0.7 - 0.68) * (110.1 - 90) / (120 - 90);
    EXPECT_NEAR(mix.at(80 * ps), 0.7 * 0.65 + 0.3 * from_slow, volts);
}

TEST(SurrogateBlend, EndWeightsGiveTheTrainingTraces) {
    Trace low = fast(), high = slow();
    Blend at_low = blend(low, fast_anchor, high, slow_anchor, 0);
    Blend at_high = blend(low, fast_anchor, high, slow_anchor, 1);
    for (double t : {-5 * ps, 7.1 * ps, 32.1 * ps, 50.1 * ps, 110.1 * ps}) {
        EXPECT_NEAR(at_low.at(t), low.at(t), volts) << t;
        EXPECT_NEAR(at_high.at(t), high.at(t), volts) << t;
    }
}

TEST(SurrogateBlend, WeightOutsideZeroToOneFails) {
    Trace low = fast(), high = slow();
    std::string message = error_of([&] { blend(low, fast_anchor, high, slow_anchor, -0.01); });
    EXPECT_TRUE(contains(message, "blend weight -0.01 outside 0 to 1")) << message;
    message = error_of([&] { blend(low, fast_anchor, high, slow_anchor, 1.01); });
    EXPECT_TRUE(contains(message, "blend weight 1.01 outside 0 to 1")) << message;
    message = error_of([&] { blend(low, fast_anchor, high, slow_anchor, NAN); });
    EXPECT_TRUE(contains(message, "blend weight nan outside 0 to 1")) << message;
}

}  // namespace
