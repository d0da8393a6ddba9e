#include "support.h"
#include "surrogate/model.h"
#include "surrogate/study.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double mV = 1e-3;
constexpr double cint = 10 * fF;

config::Net net_of(const std::string& net_class) {
    config::Net net = made_up_clock_net(4);
    net.net_class = net_class;
    if (net_class == "data") net.name = "data_test";
    return net;
}

config::Bench without_pairs() { return config::Bench{}; }

config::Bench one_pair(double slew_ps, double ratio) {
    config::Bench settings;
    settings.sweep.pair_slews = {slew_ps * ps};
    settings.sweep.pair_ratios = {ratio};
    return settings;
}

config::Surrogate surrogate_settings() {
    config::Surrogate settings;
    settings.skew_step = 1 * ps;
    return settings;
}

// Direct sweep rows, times in ps

class Direct {
public:
    explicit Direct(const std::string& net) {
        file.net = net;
        file.corner = "tt";
    }

    void quiet(Edge edge, Phase phase, double slew, double ratio, double delay, double out_slew) {
        bench::SweepRow row;
        row.set = "quiet";
        row.item = Case::quiet(edge, phase, slew * ps, ratio, 0);
        row.delay = delay * ps;
        row.slew = out_slew * ps;
        row.crossings = 1;
        file.rows.push_back(row);
    }

    void coupled(const std::string& set, Edge edge, Phase phase, double slew, double ratio, double skew, double delay,
                 double out_slew, int crossings = 1, bool double_edge = false) {
        bench::SweepRow row;
        row.set = set;
        row.item = Case::coupled(edge, phase, slew * ps, ratio, skew * ps, 0);
        row.delay = delay * ps;
        row.slew = out_slew * ps;
        row.crossings = crossings;
        row.double_edge = double_edge;
        row.skew = skew * ps;
        file.rows.push_back(row);
    }

    // rise, anti-phase, 20 ps and 0.5 unless said
    void grid(double skew, double delay, double out_slew = 40, int crossings = 1, bool double_edge = false) {
        coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.5, skew, delay, out_slew, crossings, double_edge);
    }

    void grounded(Edge edge, double slew, double ratio, double k, double delay) {
        bench::SweepRow row;
        row.set = "grounded";
        row.item = Case::grounded(edge, slew * ps, ratio, k, 0);
        row.delay = delay * ps;
        row.crossings = 1;
        file.rows.push_back(row);
    }

    void glitch(bool held_high, double slew, double ratio, double skew, double near, double far) {
        bench::SweepRow row;
        row.set = "glitch";
        row.item = Case::glitch(held_high, !held_high, slew * ps, ratio, skew * ps, 0);
        row.peak_near = near * mV;
        row.peak_far = far * mV;
        file.rows.push_back(row);
    }

    void reverse() { std::reverse(file.rows.begin(), file.rows.end()); }

    bench::SweepFile file;
};

// Scripted delay model

Prediction settled(double delay_ps, double slew_ps, int crossings = 1) {
    Prediction result;
    result.crossings = crossings;
    result.delay = delay_ps * ps;
    result.slew = slew_ps * ps;
    return result;
}

Prediction double_edge() {
    Prediction result;
    result.double_edge = true;
    result.crossings = 3;
    return result;
}

int whole_ps(double time) { return static_cast<int>(std::lround(time / ps)); }

// The grounded line of the existing extreme tests: ratio 0.5, d(k=0) and d(k=2) at 10 and 80 ps
GroundedLine made_up_line() {
    std::vector<TrainingRun> runs(4);
    double slews[] = {10, 10, 80, 80}, factors[] = {0, 2, 0, 2}, delays[] = {20, 30, 40, 60};
    std::vector<const TrainingRun*> pointers;
    for (int i = 0; i < 4; ++i) {
        runs[i].item = Case::grounded(Edge::rise, slews[i] * ps, 0.5, factors[i], 0);
        runs[i].measured.delay = delays[i] * ps;
        pointers.push_back(&runs[i]);
    }
    return GroundedLine(pointers, cint, "clk_test rise/anti_phase");
}

using Answer = std::function<Prediction(double slew, double ratio, double skew)>;

class Scripted : public DelayModel {
public:
    explicit Scripted(Answer answer, Prediction quiet = settled(30, 20))
        : answer_(std::move(answer)), quiet_(quiet), line_(made_up_line()) {}

    Prediction quiet(double, double ratio) const override {
        if (quiet_fails_at_ratio == ratio) throw Error("scripted quiet fails at ratio " + std::to_string(ratio));
        return quiet_;
    }
    Prediction coupled(double slew, double ratio, double skew) const override { return answer_(slew, ratio, skew); }
    Window window(double, double) const override { return Window{-40 * ps, 40 * ps}; }
    const GroundedLine& grounded() const override { return line_; }
    int runs() const override { return 9; }
    std::string notes() const override { return "scripted"; }

    double quiet_fails_at_ratio = -1;

private:
    Answer answer_;
    Prediction quiet_;
    GroundedLine line_;
};

// Answers by whole ps of skew. A skew missing from the table throws std::out_of_range, which the
// scorer lets through, so a slip in a test fails it instead of reading as a model Error.
Answer table(std::map<int, Prediction> points) {
    return [points](double, double, double skew) { return points.at(whole_ps(skew)); };
}

ArcKey delay_key(const config::Net& net, Edge edge = Edge::rise, Phase phase = Phase::anti_phase) {
    return ArcKey{net, false, edge, phase, false};
}

// Point errors against the bound

// Direct quiet 50 ps, model quiet 30 ps, so each side's change is taken from its own quiet delay
TEST(SurrogateScoreDelay, DelayErrorAtTheBoundAndJustPastIt) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.quiet(Edge::rise, Phase::anti_phase, 40, 0.7, 50, 20);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.5, 0, 90, 30);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 40, 0.7, 5, 90, 30);

    // other arcs of the net are not this arc's points
    direct.coupled("grid", Edge::fall, Phase::anti_phase, 20, 0.5, 0, 190, 30);
    direct.coupled("grid", Edge::rise, Phase::in_phase, 20, 0.5, 0, 190, 30);

    Scripted model(table({{0, settled(72, 30)}, {5, settled(67.999, 30)}}));
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");

    EXPECT_EQ(score.points, 2);
    EXPECT_EQ(score.misses, 1);
    EXPECT_EQ(score.state_mismatches, 0);
    EXPECT_EQ(score.no_reading, 0);
    ASSERT_EQ(score.delay_ratios.size(), 2u);
    EXPECT_NEAR(score.delay_ratios[0], 1, 1e-9);
    EXPECT_LE(score.delay_ratios[0], 1);
    EXPECT_NEAR(score.delay_ratios[1], 1.0005, 1e-9);
    EXPECT_NEAR(score.delay_errors[0], 2 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.delay_errors[1], -2.001 * ps, 1e-6 * ps);

    EXPECT_NEAR(score.worst_delay.value, 1.0005, 1e-9);
    EXPECT_NEAR(score.worst_delay.error, -2.001 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.worst_delay.slew, 40 * ps, 1e-9 * ps);
    EXPECT_DOUBLE_EQ(score.worst_delay.ratio, 0.7);
    EXPECT_NEAR(score.worst_delay.skew, 5 * ps, 1e-9 * ps);

    EXPECT_EQ(score.basis, "scripted");
    EXPECT_EQ(score.corner, "tt");
    EXPECT_EQ(score.arc, "clk_test rise/anti_phase");
    EXPECT_EQ(score.arc_class, "clock rise anti_phase");
    EXPECT_EQ(score.runs, 9);
}

// A 10 ps change has a 5% bound of 0.5 ps, so the 2 ps floor decides
TEST(SurrogateScoreDelay, SmallDelayChangeUsesTheFloor) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.grid(0, 60, 30);
    direct.grid(5, 60, 30);

    Scripted model(table({{0, settled(42, 30)}, {5, settled(42.001, 30)}}));
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");

    EXPECT_EQ(score.points, 2);
    EXPECT_EQ(score.misses, 1);
    ASSERT_EQ(score.delay_ratios.size(), 2u);
    EXPECT_NEAR(score.delay_ratios[0], 1, 1e-9);
    EXPECT_LE(score.delay_ratios[0], 1);
    EXPECT_NEAR(score.delay_ratios[1], 1.0005, 1e-9);
    EXPECT_NEAR(score.worst_delay.value, 1.0005, 1e-9);
    EXPECT_NEAR(score.worst_delay.error, 2.001 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.worst_delay.skew, 5 * ps, 1e-9 * ps);
}

// Times of 1 ps times a power of two subtract without rounding, so these ratios are exactly 1
TEST(SurrogateScoreDelay, ErrorExactlyAtTheFloorIsNoMiss) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 2, 2);
    direct.grid(0, 4, 4);
    Scripted model(table({{0, settled(8, 8)}}), settled(4, 4));
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");
    EXPECT_EQ(score.misses, 0);
    ASSERT_EQ(score.delay_ratios.size(), 1u);
    EXPECT_EQ(score.delay_ratios[0], 1.0);
    EXPECT_EQ(score.slew_ratios[0], 1.0);
}

// In seconds these errors come out 2.000000000000006 ps, over the bound by the ps-to-seconds scaling alone
TEST(SurrogateScoreDelay, ErrorEqualToTheBoundRoundsOverIt) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 100, 25);
    direct.grid(0, 110, 65);
    Scripted model(table({{0, settled(112, 62)}}), settled(100, 20));
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");
    EXPECT_EQ(score.misses, 0);
    EXPECT_LE(score.delay_ratios.at(0), 1);
    EXPECT_LE(score.slew_ratios.at(0), 1);
}

// One step of the sweep's 0.1 fs past the bound misses, and less than half a step reads at the bound
TEST(SurrogateScoreDelay, ErrorOneSweepStepPastTheBoundMisses) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 100, 25);
    direct.grid(0, 110, 65);
    direct.grid(1, 110, 65);
    direct.grid(2, 110, 65);
    direct.grid(3, 110, 65);
    Scripted model(table({{0, settled(112.0001, 62)},
                          {1, settled(112.00004, 62)},
                          {2, settled(112, 62.0001)},
                          {3, settled(112, 62.00004)}}),
                   settled(100, 20));
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");
    EXPECT_EQ(score.misses, 2);
    ASSERT_EQ(score.delay_ratios.size(), 4u);
    EXPECT_NEAR(score.delay_ratios[0], 1.00005, 1e-12);
    EXPECT_EQ(score.delay_ratios[1], 1.0);
    EXPECT_NEAR(score.slew_ratios[2], 1.00005, 1e-12);
    EXPECT_EQ(score.slew_ratios[3], 1.0);
    EXPECT_NEAR(score.worst_delay.skew, 0, 1e-9 * ps);
    EXPECT_NEAR(score.worst_slew.skew, 2 * ps, 1e-9 * ps);
}

// A model figure that is not a number is no reading, never a point within the bound
TEST(SurrogateScoreDelay, NotFiniteModelFigureIsANoReading) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.grid(0, 60, 30);
    direct.grid(1, 60, 30);
    direct.grid(2, 60, 30);
    Scripted model(table({{0, settled(NAN, 30)}, {1, settled(41, INFINITY)}, {2, settled(41, 30)}}));
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");
    EXPECT_EQ(score.no_reading, 2);
    EXPECT_EQ(score.misses, 2);
    EXPECT_EQ(score.delay_ratios.size(), 1u);
}

// Direct quiet slew 20 ps, model quiet slew 30 ps
TEST(SurrogateScoreDelay, SlewErrorAtTheBoundAndJustPastIt) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.quiet(Edge::rise, Phase::anti_phase, 40, 0.7, 50, 20);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.5, 0, 60, 60);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 40, 0.7, 5, 60, 60);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.5, 10, 60, 30);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.5, 15, 60, 30);

    // 40 ps changes at 0 and 5 ps and 10 ps changes at 10 and 15 ps, with equal delays
    Scripted model(table({{0, settled(40, 72)},
                          {5, settled(40, 67.999)},
                          {10, settled(40, 42)},
                          {15, settled(40, 42.0005)}}),
                   settled(30, 30));
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");

    EXPECT_EQ(score.points, 4);
    EXPECT_EQ(score.misses, 2);
    ASSERT_EQ(score.slew_ratios.size(), 4u);
    EXPECT_NEAR(score.slew_ratios[0], 1, 1e-9);
    EXPECT_LE(score.slew_ratios[0], 1);
    EXPECT_NEAR(score.slew_ratios[1], 1.0005, 1e-9);
    EXPECT_NEAR(score.slew_ratios[2], 1, 1e-9);
    EXPECT_LE(score.slew_ratios[2], 1);
    EXPECT_NEAR(score.slew_ratios[3], 1.00025, 1e-9);
    for (double ratio : score.delay_ratios) EXPECT_NEAR(ratio, 0, 1e-9);

    EXPECT_NEAR(score.worst_slew.value, 1.0005, 1e-9);
    EXPECT_NEAR(score.worst_slew.error, -2.001 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.worst_slew.slew, 40 * ps, 1e-9 * ps);
    EXPECT_DOUBLE_EQ(score.worst_slew.ratio, 0.7);
    EXPECT_NEAR(score.worst_slew.skew, 5 * ps, 1e-9 * ps);
    EXPECT_NEAR(score.worst_delay.value, 0, 1e-9);
}

// Worst point

// Errors of 3 and 5 ps on 10 ps changes: ratios 1.5 and 2.5
DelayScore two_errors(const config::Net& net, bool reversed) {
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.quiet(Edge::rise, Phase::anti_phase, 40, 0.7, 50, 20);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.5, -10, 60, 30);
    direct.coupled("step", Edge::rise, Phase::anti_phase, 40, 0.7, 10, 60, 30);
    if (reversed) direct.reverse();
    Scripted model(table({{-10, settled(43, 34)}, {10, settled(35, 30)}}));
    return score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint, "scripted");
}

TEST(SurrogateScoreDelay, WorstPointInEitherRowOrder) {
    config::Net net = net_of("data");
    for (bool reversed : {false, true}) {
        DelayScore score = two_errors(net, reversed);
        EXPECT_EQ(score.points, 2) << reversed;
        EXPECT_EQ(score.misses, 2) << reversed;
        EXPECT_NEAR(score.worst_delay.value, 2.5, 1e-9) << reversed;
        EXPECT_NEAR(score.worst_delay.error, -5 * ps, 1e-6 * ps) << reversed;
        EXPECT_NEAR(score.worst_delay.slew, 40 * ps, 1e-9 * ps) << reversed;
        EXPECT_DOUBLE_EQ(score.worst_delay.ratio, 0.7) << reversed;
        EXPECT_NEAR(score.worst_delay.skew, 10 * ps, 1e-9 * ps) << reversed;

        // slew errors 4 and 0 ps on 10 ps changes
        EXPECT_NEAR(score.worst_slew.value, 2, 1e-9) << reversed;
        EXPECT_NEAR(score.worst_slew.error, 4 * ps, 1e-6 * ps) << reversed;
        EXPECT_NEAR(score.worst_slew.skew, -10 * ps, 1e-9 * ps) << reversed;
    }
}

// Double edges

// Skew 0: direct double edge only, 1: model only, 2: both, 3: neither with a 1 ps error.
// At skew 1 the model still gives a delay 1.5 ps off, which a data net reads.
Direct double_edge_rows(const std::string& net) {
    Direct direct(net);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.grid(0, 0, 0, 3, true);
    direct.grid(1, 60, 30);
    direct.grid(2, 0, 0, 3, true);
    direct.grid(3, 60, 30);
    return direct;
}

Scripted double_edge_model() {
    Prediction flagged = settled(41.5, 30, 3);
    flagged.double_edge = true;
    return Scripted(table({{0, settled(40, 30)}, {1, flagged}, {2, double_edge()}, {3, settled(41, 30)}}));
}

TEST(SurrogateScoreDelay, ClockNetCountsEachStateMismatchAsAMiss) {
    config::Net net = net_of("clock");
    Direct direct = double_edge_rows(net.name);
    Scripted model = double_edge_model();
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");

    EXPECT_EQ(score.points, 4);
    EXPECT_EQ(score.state_mismatches, 2);
    EXPECT_EQ(score.misses, 2);
    ASSERT_EQ(score.delay_ratios.size(), 1u);
    EXPECT_NEAR(score.delay_ratios[0], 0.5, 1e-9);
    EXPECT_EQ(score.slew_ratios.size(), 1u);
    EXPECT_NEAR(score.worst_delay.skew, 3 * ps, 1e-9 * ps);

    ASSERT_EQ(score.records.size(), 4u);
    EXPECT_TRUE(score.records[0].direct_double && !score.records[0].model_double);
    EXPECT_TRUE(!score.records[1].direct_double && score.records[1].model_double);
    EXPECT_TRUE(score.records[2].direct_double && score.records[2].model_double);
    EXPECT_EQ(score.records[2].direct_crossings, 3);
    EXPECT_EQ(score.records[2].model_crossings, 3);
}

// A data net compares crossing counts and passes over the double-edge flag: the counts differ at skews 0
// and 1, the direct double edges at 0 and 2 are left out, and the model's delay at 1 is still scored
TEST(SurrogateScoreDelay, DataNetComparesCrossingCounts) {
    config::Net net = net_of("data");
    Direct direct = double_edge_rows(net.name);
    Scripted model = double_edge_model();
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");

    EXPECT_EQ(score.points, 4);
    EXPECT_EQ(score.state_mismatches, 2);
    EXPECT_EQ(score.misses, 2);
    ASSERT_EQ(score.delay_ratios.size(), 2u);
    EXPECT_NEAR(score.delay_ratios[0], 0.75, 1e-9);
    EXPECT_NEAR(score.delay_ratios[1], 0.5, 1e-9);
    EXPECT_EQ(score.arc_class, "data rise anti_phase");
}

// A point in another state and over the bound is one miss
TEST(SurrogateScoreDelay, StateMismatchOverTheBoundIsOneMiss) {
    config::Net net = net_of("data");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.grid(0, 60, 30, 3);
    direct.grid(1, 60, 30, 1);
    Scripted model(table({{0, settled(60, 30, 1)}, {1, settled(60, 30, 1)}}));
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");
    EXPECT_EQ(score.state_mismatches, 1);
    EXPECT_EQ(score.misses, 2);
    ASSERT_EQ(score.delay_ratios.size(), 2u);
    EXPECT_NEAR(score.delay_ratios[0], 10, 1e-9);
}

// Equal ratios keep the first point, which is a scored one even when every error is zero
TEST(SurrogateScoreDelay, WorstOfZeroErrorsIsTheFirstPoint) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.grid(-3, 60, 30);
    direct.grid(7, 60, 30);
    Scripted model([](double, double, double) { return settled(40, 40); });
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");
    EXPECT_TRUE(score.worst_delay.found);
    EXPECT_EQ(score.worst_delay.value, 0);
    EXPECT_NEAR(score.worst_delay.skew, -3 * ps, 1e-9 * ps);
    EXPECT_NEAR(score.worst_delay.slew, 20 * ps, 1e-9 * ps);
    EXPECT_DOUBLE_EQ(score.worst_delay.ratio, 0.5);
    EXPECT_TRUE(score.worst_slew.found);
}

// Model errors

TEST(SurrogateScoreDelay, ArcWithoutAReadingHasNoWorstPoint) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.grid(0, 60, 30);
    direct.grid(1, 60, 30);
    Scripted model([](double, double, double) -> Prediction { throw Error("scripted model has no reading"); });
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");
    EXPECT_EQ(score.points, 2);
    EXPECT_EQ(score.no_reading, 2);
    EXPECT_EQ(score.misses, 2);
    EXPECT_TRUE(score.delay_ratios.empty());
    EXPECT_FALSE(score.worst_delay.found);
    EXPECT_FALSE(score.worst_slew.found);
}

TEST(SurrogateScoreDelay, ModelErrorIsANoReadingAndTheRestIsScored) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.grid(0, 60, 30);
    direct.grid(1, 60, 30);
    direct.grid(2, 60, 30);
    Scripted model([](double, double, double skew) {
        if (whole_ps(skew) == 1) throw Error("scripted model has no reading at 1 ps");
        return settled(41, 30);
    });
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");

    EXPECT_EQ(score.points, 3);
    EXPECT_EQ(score.no_reading, 1);
    EXPECT_EQ(score.misses, 1);
    EXPECT_EQ(score.delay_ratios.size(), 2u);
    ASSERT_EQ(score.records.size(), 3u);
    EXPECT_FALSE(score.records[0].no_reading);
    EXPECT_TRUE(score.records[1].no_reading);
    EXPECT_FALSE(score.records[2].no_reading);
}

TEST(SurrogateScoreDelay, QuietModelErrorLosesOnlyItsPair) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.7, 50, 20);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.7, 0, 60, 30);
    direct.grid(0, 60, 30);
    direct.coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.7, 1, 60, 30);
    Scripted model([](double, double, double) { return settled(41, 30); });
    model.quiet_fails_at_ratio = 0.7;
    DelayScore score = score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint,
                                   "scripted");

    EXPECT_EQ(score.points, 3);
    EXPECT_EQ(score.no_reading, 2);
    EXPECT_EQ(score.misses, 2);
    ASSERT_EQ(score.delay_ratios.size(), 1u);
    EXPECT_NEAR(score.delay_ratios[0], 0.5, 1e-9);
}

// Missing references

TEST(SurrogateScoreDelay, MissingQuietRowIsNamed) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::in_phase, 20, 0.5, 50, 20);
    direct.quiet(Edge::fall, Phase::anti_phase, 20, 0.5, 50, 20);
    direct.quiet(Edge::rise, Phase::anti_phase, 40, 0.5, 50, 20);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.7, 50, 20);
    direct.grid(0, 60, 30);
    Scripted model([](double, double, double) { return settled(40, 30); });
    std::string message = error_of([&] {
        score_delay(model, delay_key(net), direct.file, without_pairs(), surrogate_settings(), cint, "scripted");
    });
    EXPECT_TRUE(contains(message, "sweep of clk_test at tt has no quiet row for rise anti_phase at slew 20 ps, ratio 0.5"))
        << message;
}

// Two grid rows at the pair of 20 ps and 0.5, with their quiet row
Direct pair_rows(const std::string& net) {
    Direct direct(net);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 66, 20);
    direct.grid(-20, 70, 30);
    direct.grid(20, 72, 30);
    return direct;
}

TEST(SurrogateScoreDelay, MissingGroundedRowNamesK) {
    config::Net net = net_of("clock");
    Scripted model([](double, double, double) { return settled(40, 30); });

    Direct direct = pair_rows(net.name);
    direct.grounded(Edge::rise, 20, 0.5, 0, 40);
    direct.grounded(Edge::rise, 20, 0.7, 2, 100);
    direct.grounded(Edge::fall, 20, 0.5, 2, 100);
    std::string message = error_of([&] {
        score_delay(model, delay_key(net), direct.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted");
    });
    EXPECT_TRUE(contains(message, "sweep of clk_test at tt has no grounded row for rise anti_phase at slew 20 ps, ratio 0.5, k 2"))
        << message;

    direct = pair_rows(net.name);
    direct.grounded(Edge::rise, 20, 0.5, 2, 100);
    message = error_of([&] {
        score_delay(model, delay_key(net), direct.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted");
    });
    EXPECT_TRUE(contains(message, "no grounded row for rise anti_phase at slew 20 ps, ratio 0.5, k 0")) << message;
}

// A sweep made with other pairs has no grid rows at this pair
TEST(SurrogateScoreDelay, PairWithoutGridRowsFails) {
    config::Net net = net_of("clock");
    Scripted model([](double, double, double) { return settled(40, 30); });
    Direct direct = pair_rows(net.name);
    direct.grounded(Edge::rise, 20, 0.5, 0, 40);
    direct.grounded(Edge::rise, 20, 0.5, 2, 100);
    std::string message = error_of([&] {
        score_delay(model, delay_key(net), direct.file, one_pair(40, 0.5), surrogate_settings(), cint, "scripted");
    });
    EXPECT_TRUE(contains(message, "sweep of clk_test at tt has 0 grid or step rows for rise anti_phase at slew 40 ps, "
                                  "ratio 0.5, need two"))
        << message;

    direct = Direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 66, 20);
    direct.grid(-20, 70, 30);
    direct.coupled("search", Edge::rise, Phase::anti_phase, 20, 0.5, -10, 75, 30);
    direct.grounded(Edge::rise, 20, 0.5, 0, 40);
    direct.grounded(Edge::rise, 20, 0.5, 2, 100);
    message = error_of([&] {
        score_delay(model, delay_key(net), direct.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted");
    });
    EXPECT_TRUE(contains(message, "has 1 grid or step rows for rise anti_phase at slew 20 ps, ratio 0.5, need two"))
        << message;
}

// A reduced net is scored at its own pairs, not at the sweep's
TEST(SurrogateScoreDelay, ReducedNetUsesItsOwnPairs) {
    config::Net net = net_of("clock");
    Scripted model([](double, double, double) { return settled(40, 30); });
    Direct direct = pair_rows(net.name);
    direct.grounded(Edge::rise, 20, 0.5, 0, 40);
    direct.grounded(Edge::rise, 20, 0.5, 2, 100);
    config::Bench settings = one_pair(40, 0.5);
    settings.sweep.reduced_nets = {net.name};
    settings.sweep.reduced_slews = {20 * ps};
    settings.sweep.reduced_ratios = {0.5};
    DelayScore score = score_delay(model, delay_key(net), direct.file, settings, surrogate_settings(), cint, "scripted");
    ASSERT_EQ(score.factors.size(), 1u);
    EXPECT_NEAR(score.factors[0].slew, 20 * ps, 1e-9 * ps);

    // the same net unreduced asks for the sweep's pair, which it does not have
    settings.sweep.reduced_nets = {"other"};
    std::string message = error_of([&] {
        score_delay(model, delay_key(net), direct.file, settings, surrogate_settings(), cint, "scripted");
    });
    EXPECT_TRUE(contains(message, "0 grid or step rows for rise anti_phase at slew 40 ps")) << message;
}

// Edges at the pair

// Quiet and grounded references of the pair of 20 ps and 0.5: S Cc = 30 ps
void add_pair_references(Direct& direct, Phase phase = Phase::anti_phase) {
    direct.quiet(Edge::rise, phase, 20, 0.5, 66, 20);
    direct.grounded(Edge::rise, 20, 0.5, 0, 40);
    direct.grounded(Edge::rise, 20, 0.5, 2, 100);
}

// Three crossings on each [from, to) of skew in ps, one elsewhere
Answer regions(std::vector<std::pair<double, double>> spans, bool clock = false) {
    return [spans, clock](double, double, double skew) {
        for (const auto& [from, to] : spans)
            if (skew >= from * ps && skew < to * ps) return clock ? double_edge() : settled(60, 30, 3);
        return settled(60, 30);
    };
}

Answer crossings_between(double from, double to, bool clock = false) { return regions({{from, to}}, clock); }

// The quiet run of add_pair_references, so a settled point has no delay or slew error
Prediction pair_quiet() { return settled(66, 20); }

// Data net: the crossing count goes from 1 to 3 between the steps at -10 and -5 ps
Direct data_edge_rows(const std::string& net) {
    Direct direct(net);
    add_pair_references(direct);
    for (double skew : {40, 0, -40, 20, -20}) direct.grid(skew, 60, 30, skew < -10 ? 1 : 3);
    for (double skew : {-5, -15, -10})
        direct.coupled("step", Edge::rise, Phase::anti_phase, 20, 0.5, skew, 60, 30, skew < -7 ? 1 : 3);
    return direct;
}

// Clock net at the pair: grid and step rows, double edges on each [from, to) of skew in ps
Direct clock_edge_rows(const std::string& net, std::vector<double> grid, std::vector<double> steps,
                       std::vector<std::pair<double, double>> spans) {
    Direct direct(net);
    add_pair_references(direct);
    auto add = [&](const std::string& set, double skew) {
        bool twice = false;
        for (const auto& [from, to] : spans) twice = twice || (skew >= from && skew < to);
        direct.coupled(set, Edge::rise, Phase::anti_phase, 20, 0.5, skew, twice ? 0 : 60, twice ? 0 : 30,
                       twice ? 3 : 1, twice);
    };
    for (double skew : grid) add("grid", skew);
    for (double skew : steps) add("step", skew);
    return direct;
}

DelayScore edges_of(const Scripted& model, const config::Net& net, const Direct& direct) {
    return score_delay(model, delay_key(net), direct.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted");
}

EdgeScore only_edge(const DelayScore& score) {
    EXPECT_EQ(score.edges.size(), 1u);
    return score.edges.empty() ? EdgeScore{} : score.edges.front();
}

constexpr int twice = -1;   // the state of a double edge

TEST(SurrogateScoreEdges, EdgeBetweenStepsAtTheMidpoint) {
    config::Net net = net_of("data");
    Direct direct = data_edge_rows(net.name);
    Scripted model(crossings_between(-6.2, 100), pair_quiet());
    DelayScore score = edges_of(model, net, direct);

    EdgeScore edge = only_edge(score);
    EXPECT_NEAR(edge.slew, 20 * ps, 1e-9 * ps);
    EXPECT_DOUBLE_EQ(edge.ratio, 0.5);
    EXPECT_EQ(edge.from, 1);
    EXPECT_EQ(edge.to, 3);
    EXPECT_TRUE(edge.has_direct);
    EXPECT_NEAR(edge.direct, -7.5 * ps, 1e-9 * ps);
    EXPECT_NEAR(edge.resolution, 2.5 * ps, 1e-9 * ps);
    EXPECT_TRUE(edge.has_model);
    EXPECT_NEAR(edge.model, -6.5 * ps, 1e-6 * ps);
    EXPECT_EQ(score.extra_edges, 0);
    EXPECT_EQ(score.state_mismatches, 0);
    EXPECT_EQ(score.misses, 0);
}

// Model edges at -30.5 (1 to 3), -25.5 and -6.5 ps, then at -8.5 (1 to 3), 10.5 and 14.5 ps
TEST(SurrogateScoreEdges, NearestModelEdgeOfTheSameStatesInEitherOrder) {
    config::Net net = net_of("data");
    Direct direct = data_edge_rows(net.name);

    Scripted near_last(regions({{-30.2, -25.2}, {-6.2, 100}}), pair_quiet());
    DelayScore score = edges_of(near_last, net, direct);
    ASSERT_EQ(score.edges.size(), 3u);
    EXPECT_FALSE(score.edges[0].has_direct);
    EXPECT_NEAR(score.edges[0].model, -30.5 * ps, 1e-6 * ps);
    EXPECT_FALSE(score.edges[1].has_direct);
    EXPECT_NEAR(score.edges[1].model, -25.5 * ps, 1e-6 * ps);
    EXPECT_EQ(score.edges[1].from, 3);
    EXPECT_EQ(score.edges[1].to, 1);
    EXPECT_TRUE(score.edges[2].has_direct && score.edges[2].has_model);
    EXPECT_NEAR(score.edges[2].model, -6.5 * ps, 1e-6 * ps);
    EXPECT_EQ(score.extra_edges, 2);
    EXPECT_EQ(score.misses, 2);

    Scripted near_first(regions({{-8.2, 10.2}, {14.8, 100}}), pair_quiet());
    score = edges_of(near_first, net, direct);
    ASSERT_EQ(score.edges.size(), 3u);
    EXPECT_TRUE(score.edges[0].has_direct && score.edges[0].has_model);
    EXPECT_NEAR(score.edges[0].model, -8.5 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.edges[1].model, 10.5 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.edges[2].model, 14.5 * ps, 1e-6 * ps);
    EXPECT_EQ(score.edges[2].from, 1);
    EXPECT_EQ(score.edges[2].to, 3);
    EXPECT_FALSE(score.edges[2].has_direct);
    EXPECT_EQ(score.extra_edges, 2);
}

// The model's 3 to 1 edge at -7.5 ps sits on the direct 1 to 3 edge, which takes the one at 20.5 ps
TEST(SurrogateScoreEdges, StatesDecideBeforeDistance) {
    config::Net net = net_of("data");
    Direct direct = data_edge_rows(net.name);
    Scripted model(regions({{-100, -7.2}, {20.8, 100}}), pair_quiet());
    DelayScore score = edges_of(model, net, direct);

    ASSERT_EQ(score.edges.size(), 2u);
    EXPECT_TRUE(score.edges[0].has_direct && score.edges[0].has_model);
    EXPECT_NEAR(score.edges[0].model, 20.5 * ps, 1e-6 * ps);
    EXPECT_FALSE(score.edges[1].has_direct);
    EXPECT_NEAR(score.edges[1].model, -7.5 * ps, 1e-6 * ps);
    EXPECT_EQ(score.edges[1].from, 3);
    EXPECT_EQ(score.edges[1].to, 1);

    // 3 crossings at -40 to -10 ps and 1 at -5 to 20 ps, against 1 and 3 in the sweep
    EXPECT_EQ(score.state_mismatches, 7);
    EXPECT_EQ(score.extra_edges, 1);
    EXPECT_EQ(score.misses, 8);
}

// Direct double edges from -5 to 35 ps and the model's from 5 ps to the end of the scan
TEST(SurrogateScoreEdges, DirectEdgeWithoutAModelOneReadsNone) {
    config::Net net = net_of("clock");
    Direct direct = clock_edge_rows(net.name, {-40, -20, 0, 20, 40}, {-6, -4, 34, 36}, {{-5, 35}});
    Scripted model(crossings_between(4.5, 100, true), pair_quiet());
    DelayScore score = edges_of(model, net, direct);

    ASSERT_EQ(score.edges.size(), 2u);
    const EdgeScore& matched = score.edges[0];
    EXPECT_EQ(matched.from, 1);
    EXPECT_EQ(matched.to, twice);
    EXPECT_NEAR(matched.direct, -5 * ps, 1e-9 * ps);
    EXPECT_NEAR(matched.resolution, 1 * ps, 1e-9 * ps);
    EXPECT_TRUE(matched.has_model);
    EXPECT_NEAR(matched.model, 4.5 * ps, 1e-6 * ps);
    const EdgeScore& unmatched = score.edges[1];
    EXPECT_EQ(unmatched.from, twice);
    EXPECT_EQ(unmatched.to, 1);
    EXPECT_TRUE(unmatched.has_direct);
    EXPECT_NEAR(unmatched.direct, 35 * ps, 1e-9 * ps);
    EXPECT_FALSE(unmatched.has_model);
    EXPECT_FALSE(unmatched.no_reading);
    EXPECT_EQ(score.extra_edges, 0);

    // the model's extra state at 36 and 40 ps, and its late start at -4 and 0 ps
    int extra = 0, late = 0;
    for (const auto& record : score.records) {
        extra += record.model_double && !record.direct_double;
        late += record.direct_double && !record.model_double;
    }
    EXPECT_EQ(extra, 2);
    EXPECT_EQ(late, 2);
    EXPECT_EQ(score.state_mismatches, 4);
    EXPECT_EQ(score.misses, 4);
}

// Direct edges 2 ps apart, as on clock fall anti-phase at tt, 20 ps and 0.7, against one model edge at
// 18.5 ps: a rising one pairs with the first direct edge only, a falling one with the second
TEST(SurrogateScoreEdges, OneModelEdgeStandsForOneDirectEdge) {
    config::Net net = net_of("clock");
    Direct direct = clock_edge_rows(net.name, {-40, -20, 0, 40}, {16.7, 18.7, 20.7}, {{18, 20}});

    Scripted rising(crossings_between(18.2, 100, true), pair_quiet());
    DelayScore score = edges_of(rising, net, direct);
    ASSERT_EQ(score.edges.size(), 2u);
    EXPECT_NEAR(score.edges[0].direct, 17.7 * ps, 1e-9 * ps);
    EXPECT_TRUE(score.edges[0].has_model);
    EXPECT_NEAR(score.edges[0].model, 18.5 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.edges[1].direct, 19.7 * ps, 1e-9 * ps);
    EXPECT_FALSE(score.edges[1].has_model);
    EXPECT_EQ(score.extra_edges, 0);

    Scripted falling(crossings_between(-100, 18.2, true), pair_quiet());
    score = edges_of(falling, net, direct);
    ASSERT_EQ(score.edges.size(), 2u);
    EXPECT_FALSE(score.edges[0].has_model);
    EXPECT_TRUE(score.edges[1].has_model);
    EXPECT_NEAR(score.edges[1].model, 18.5 * ps, 1e-6 * ps);
    EXPECT_EQ(score.edges[1].from, twice);
    EXPECT_EQ(score.extra_edges, 0);
}

// Direct double edges on 0 to 10 and 20 to 30 ps; the model's one region pairs with the nearer
TEST(SurrogateScoreEdges, EdgesPairForTheLeastDistanceInEitherOrder) {
    config::Net net = net_of("clock");
    Direct direct = clock_edge_rows(net.name, {-40, -20, 40}, {-1, 1, 9, 11, 19, 21, 29, 31}, {{0, 10}, {20, 30}});

    auto paired_at = [](const DelayScore& score) {
        std::vector<double> found;
        for (const auto& edge : score.edges)
            if (edge.has_direct && edge.has_model) found.push_back(edge.direct / ps);
        return found;
    };

    Scripted late(crossings_between(18.8, 30.8, true), pair_quiet());
    DelayScore score = edges_of(late, net, direct);
    ASSERT_EQ(score.edges.size(), 4u);
    std::vector<double> found = paired_at(score);
    ASSERT_EQ(found.size(), 2u);
    EXPECT_NEAR(found[0], 20, 1e-9);
    EXPECT_NEAR(found[1], 30, 1e-9);
    EXPECT_NEAR(score.edges[2].model, 18.5 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.edges[3].model, 30.5 * ps, 1e-6 * ps);

    Scripted early(crossings_between(-0.8, 10.8, true), pair_quiet());
    score = edges_of(early, net, direct);
    found = paired_at(score);
    ASSERT_EQ(found.size(), 2u);
    EXPECT_NEAR(found[0], 0, 1e-9);
    EXPECT_NEAR(found[1], 10, 1e-9);
    EXPECT_EQ(score.extra_edges, 0);
}

TEST(SurrogateScoreEdges, ModelEdgeWithoutADirectOneIsAMiss) {
    config::Net net = net_of("data");
    Direct direct(net.name);
    add_pair_references(direct);
    for (double skew : {-40, -20, 0, 20, 40}) direct.grid(skew, 60, 30);

    Scripted model(crossings_between(25.2, 100), pair_quiet());
    DelayScore score = edges_of(model, net, direct);
    EdgeScore edge = only_edge(score);
    EXPECT_FALSE(edge.has_direct);
    EXPECT_TRUE(edge.has_model);
    EXPECT_NEAR(edge.model, 25.5 * ps, 1e-6 * ps);
    EXPECT_EQ(edge.from, 1);
    EXPECT_EQ(edge.to, 3);
    EXPECT_EQ(score.extra_edges, 1);
    EXPECT_EQ(score.state_mismatches, 1);
    EXPECT_EQ(score.misses, 2);

    // a region that starts past the last scanned skew makes no edge
    Scripted past(crossings_between(40.2, 100), pair_quiet());
    score = edges_of(past, net, direct);
    EXPECT_TRUE(score.edges.empty());
    EXPECT_EQ(score.extra_edges, 0);
    EXPECT_EQ(score.misses, 0);
}

TEST(SurrogateScoreEdges, DoubleEdgeBoundariesCarryTheirStates) {
    config::Net net = net_of("clock");
    Direct direct = clock_edge_rows(net.name, {-40, -20, 0, 20, 40}, {}, {{0, 21}});

    // model double edges from -5 to 24 ps: edges at -5.5 and 24.5 ps
    Scripted model(crossings_between(-5.2, 24.2, true), pair_quiet());
    DelayScore score = edges_of(model, net, direct);

    ASSERT_EQ(score.edges.size(), 2u);
    EXPECT_NEAR(score.edges[0].direct, -10 * ps, 1e-9 * ps);
    EXPECT_NEAR(score.edges[0].resolution, 10 * ps, 1e-9 * ps);
    EXPECT_EQ(score.edges[0].from, 1);
    EXPECT_EQ(score.edges[0].to, twice);
    EXPECT_NEAR(score.edges[0].model, -5.5 * ps, 1e-6 * ps);
    EXPECT_NEAR(score.edges[1].direct, 30 * ps, 1e-9 * ps);
    EXPECT_EQ(score.edges[1].from, twice);
    EXPECT_EQ(score.edges[1].to, 1);
    EXPECT_NEAR(score.edges[1].model, 24.5 * ps, 1e-6 * ps);
    EXPECT_EQ(score.state_mismatches, 0);
    EXPECT_EQ(score.misses, 0);
}

TEST(SurrogateScoreEdges, ModelWithoutAStateChangeFindsNone) {
    config::Net net = net_of("data");
    Direct direct = data_edge_rows(net.name);
    Scripted flat([](double, double, double) { return settled(60, 30); }, pair_quiet());
    DelayScore score = edges_of(flat, net, direct);
    EdgeScore edge = only_edge(score);
    EXPECT_TRUE(edge.has_direct);
    EXPECT_FALSE(edge.has_model);
    EXPECT_FALSE(edge.no_reading);
    EXPECT_EQ(score.extra_edges, 0);

    // 1 crossing against 3 at -5, 0, 20 and 40 ps
    EXPECT_EQ(score.state_mismatches, 4);
    EXPECT_EQ(score.misses, 4);

    // an Error anywhere on the scan leaves the model's edges unknown, not absent
    Scripted failing([](double, double, double skew) {
        if (skew > 30 * ps) throw Error("scripted model has no reading past 30 ps");
        return crossings_between(-6.2, 15.2)(0, 0, skew);
    });
    score = edges_of(failing, net, direct);
    edge = only_edge(score);
    EXPECT_FALSE(edge.has_model);
    EXPECT_TRUE(edge.no_reading);
    EXPECT_EQ(score.extra_edges, 0);
}

// Extremes at the pair

// Clock net at 20 ps and 0.5. The delays at -20 ps (grid) and -12 ps (search) trade places when
// swapped. The double edge at 30 ps carries delays that would win either way if it were read.
Direct extreme_rows(const std::string& net, Phase phase, double at_grid, double at_search, bool reversed) {
    Direct direct(net);
    add_pair_references(direct, phase);
    bool anti = phase == Phase::anti_phase;
    auto row = [&](const std::string& set, double skew, double delay, bool double_edge = false) {
        direct.coupled(set, Edge::rise, phase, 20, 0.5, skew, delay, 30, double_edge ? 3 : 1, double_edge);
    };
    row("grid", -40, anti ? 80 : 60);
    row("grid", -20, at_grid);
    row("grid", 0, anti ? 70 : 50);
    row("grid", 20, anti ? 60 : 55);
    row("grid", 30, anti ? 150 : 1, true);
    row("grid", 40, anti ? 55 : 62);
    row("search", -12, at_search);
    row("search", -8, anti ? 108 : 41);
    if (reversed) direct.reverse();
    return direct;
}

// Anti-phase model peak of 115.45 ps at -10 ps
Scripted peak_model() {
    return Scripted([](double, double, double skew) {
        return std::fabs(skew + 10 * ps) < 0.5 * ps ? settled(115.45, 30) : settled(80, 30);
    }, settled(66, 20));
}

const FactorScore& only_factor(const DelayScore& score) {
    static const FactorScore none;
    EXPECT_EQ(score.factors.size(), 1u);
    return score.factors.empty() ? none : score.factors.front();
}

TEST(SurrogateScoreExtremes, AntiPhaseTakesTheGreatestDelay) {
    config::Net net = net_of("clock");
    Scripted model = peak_model();
    for (bool reversed : {false, true}) {
        Direct from_search = extreme_rows(net.name, Phase::anti_phase, 95, 112, reversed);
        DelayScore score = score_delay(model, delay_key(net), from_search.file, one_pair(20, 0.5),
                                       surrogate_settings(), cint, "scripted");
        FactorScore factor = only_factor(score);
        EXPECT_NEAR(factor.direct.skew, -12 * ps, 1e-9 * ps) << reversed;
        EXPECT_NEAR(factor.direct.delay, 112 * ps, 1e-9 * ps) << reversed;

        Direct from_grid = extreme_rows(net.name, Phase::anti_phase, 112, 95, reversed);
        score = score_delay(model, delay_key(net), from_grid.file, one_pair(20, 0.5), surrogate_settings(), cint,
                            "scripted");
        factor = only_factor(score);
        EXPECT_NEAR(factor.direct.skew, -20 * ps, 1e-9 * ps) << reversed;
        EXPECT_NEAR(factor.direct.delay, 112 * ps, 1e-9 * ps) << reversed;
    }
}

TEST(SurrogateScoreExtremes, InPhaseTakesTheLeastDelay) {
    config::Net net = net_of("clock");
    Scripted model = peak_model();
    ArcKey key = delay_key(net, Edge::rise, Phase::in_phase);
    for (bool reversed : {false, true}) {
        Direct from_search = extreme_rows(net.name, Phase::in_phase, 45, 38, reversed);
        FactorScore factor = only_factor(
            score_delay(model, key, from_search.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted"));
        EXPECT_NEAR(factor.direct.skew, -12 * ps, 1e-9 * ps) << reversed;
        EXPECT_NEAR(factor.direct.delay, 38 * ps, 1e-9 * ps) << reversed;

        Direct from_grid = extreme_rows(net.name, Phase::in_phase, 38, 45, reversed);
        factor = only_factor(
            score_delay(model, key, from_grid.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted"));
        EXPECT_NEAR(factor.direct.skew, -20 * ps, 1e-9 * ps) << reversed;
        EXPECT_NEAR(factor.direct.delay, 38 * ps, 1e-9 * ps) << reversed;

        // Cc = 5 fF, S = 60 ps / 10 fF, so S Cc = 30 ps: k = (38 - 40) / 30, dCc/Cc = (38 - 66) / 30
        EXPECT_NEAR(factor.direct.k, -2.0 / 30, 1e-9) << reversed;
        EXPECT_NEAR(factor.direct.dcc, -28.0 / 30, 1e-9) << reversed;
    }
}

// k = (112 - 40) / 30 and dCc/Cc = (112 - 66) / 30. The quiet delay is off the grounded line's k = 1
// point (70 ps), so k - 1 and dCc/Cc differ.
TEST(SurrogateScoreExtremes, SwitchFactorAndDelayRatioByHand) {
    config::Net net = net_of("clock");
    Scripted model = peak_model();
    Direct direct = extreme_rows(net.name, Phase::anti_phase, 95, 112, false);
    FactorScore factor = only_factor(
        score_delay(model, delay_key(net), direct.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted"));

    EXPECT_NEAR(factor.slew, 20 * ps, 1e-9 * ps);
    EXPECT_DOUBLE_EQ(factor.ratio, 0.5);
    EXPECT_NEAR(factor.direct.k, 2.4, 1e-9);
    EXPECT_NEAR(factor.direct.dcc, 46.0 / 30, 1e-9);

    // model extreme 115.45 ps against 112 ps over max(5% of 46 ps, 2 ps) = 2.3 ps
    EXPECT_NEAR(factor.model.skew, -10 * ps, 1e-6 * ps);
    EXPECT_NEAR(factor.model.delay, 115.45 * ps, 1e-9 * ps);
    EXPECT_NEAR(factor.delay_ratio, 1.5, 1e-9);
}

// A pair where every direct run is a double edge has no direct extreme, and says so
TEST(SurrogateScoreExtremes, EveryRunADoubleEdgeHasNoDirectExtreme) {
    config::Net net = net_of("clock");
    Direct direct(net.name);
    add_pair_references(direct);
    for (double skew : {-10.0, 0.0, 10.0})
        direct.coupled("grid", Edge::rise, Phase::anti_phase, 20, 0.5, skew, 0, 0, 2, true);
    Scripted model([](double, double, double) { return settled(70, 30); }, settled(66, 20));
    DelayScore score =
        score_delay(model, delay_key(net), direct.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted");
    const FactorScore& factor = only_factor(score);
    EXPECT_TRUE(factor.no_direct);
    EXPECT_TRUE(std::isinf(factor.delay_ratio));
}

TEST(SurrogateScoreExtremes, ModelWithoutAnExtremeHasAnInfiniteRatio) {
    config::Net net = net_of("clock");
    Scripted model([](double, double, double) { return double_edge(); });
    Direct direct = extreme_rows(net.name, Phase::anti_phase, 95, 112, false);
    FactorScore factor = only_factor(
        score_delay(model, delay_key(net), direct.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted"));
    EXPECT_NEAR(factor.direct.delay, 112 * ps, 1e-9 * ps);
    EXPECT_TRUE(std::isinf(factor.delay_ratio));
}

// k = 2 no slower than k = 0 leaves no sensitivity to divide by
TEST(SurrogateScoreExtremes, FlatGroundedLineNamesThePair) {
    config::Net net = net_of("clock");
    Scripted model = peak_model();
    Direct direct(net.name);
    direct.quiet(Edge::rise, Phase::anti_phase, 20, 0.5, 66, 20);
    direct.grounded(Edge::rise, 20, 0.5, 0, 70);
    direct.grounded(Edge::rise, 20, 0.5, 2, 70);
    direct.grid(-20, 80, 30);
    direct.grid(20, 75, 30);
    std::string message = error_of([&] {
        score_delay(model, delay_key(net), direct.file, one_pair(20, 0.5), surrogate_settings(), cint, "scripted");
    });
    EXPECT_TRUE(contains(message, "sweep of clk_test at tt, rise anti_phase at slew 20 ps, ratio 0.5: "))
        << message;
    EXPECT_TRUE(contains(message, "sensitivity")) << message;
}

// Glitch peaks

class ScriptedGlitch : public GlitchModel {
public:
    // peaks in mV by whole ps of skew, near end first
    explicit ScriptedGlitch(std::map<int, std::pair<double, double>> peaks) : peaks_(std::move(peaks)) {}
    double peak(bool far_end, double, double, double skew) const override {
        const auto& both = peaks_.at(whole_ps(skew));
        return (far_end ? both.second : both.first) * mV;
    }
    int runs() const override { return 11; }

private:
    std::map<int, std::pair<double, double>> peaks_;
};

// Held low: near errors 3 and 7 mV, far errors 20 and 4 mV. Held high at 10 ps is 500 mV off.
Direct glitch_rows(const std::string& net, bool reversed) {
    Direct direct(net);
    direct.glitch(false, 20, 0.5, 0, 120, 150);
    direct.glitch(false, 40, 0.7, 5, 80, 100);
    direct.glitch(true, 20, 0.5, 10, -120, -150);
    direct.grid(0, 60, 30);
    if (reversed) direct.reverse();
    return direct;
}

TEST(SurrogateScoreGlitch, NearAndFarErrorsWithTheWorstInEitherOrder) {
    config::Net net = net_of("clock");
    ArcKey key{net, true, Edge::rise, Phase::anti_phase, false};
    ScriptedGlitch model({{0, {123, 130}}, {5, {73, 104}}, {10, {380, 350}}});
    for (bool reversed : {false, true}) {
        Direct direct = glitch_rows(net.name, reversed);
        GlitchScore score = score_glitch(model, key, direct.file, "scripted");

        ASSERT_EQ(score.near_errors.size(), 2u) << reversed;
        ASSERT_EQ(score.far_errors.size(), 2u) << reversed;
        std::vector<double> near = score.near_errors, far = score.far_errors;
        std::sort(near.begin(), near.end());
        std::sort(far.begin(), far.end());
        EXPECT_NEAR(near[0], 3 * mV, 1e-9) << reversed;
        EXPECT_NEAR(near[1], 7 * mV, 1e-9) << reversed;
        EXPECT_NEAR(far[0], 4 * mV, 1e-9) << reversed;
        EXPECT_NEAR(far[1], 20 * mV, 1e-9) << reversed;

        EXPECT_NEAR(score.worst_near.value, 7, 1e-6) << reversed;
        EXPECT_NEAR(score.worst_near.error, 7 * mV, 1e-9) << reversed;
        EXPECT_NEAR(score.worst_near.slew, 40 * ps, 1e-9 * ps) << reversed;
        EXPECT_DOUBLE_EQ(score.worst_near.ratio, 0.7) << reversed;
        EXPECT_NEAR(score.worst_near.skew, 5 * ps, 1e-9 * ps) << reversed;

        EXPECT_NEAR(score.worst_far.value, 20, 1e-6) << reversed;
        EXPECT_NEAR(score.worst_far.error, 20 * mV, 1e-9) << reversed;
        EXPECT_NEAR(score.worst_far.slew, 20 * ps, 1e-9 * ps) << reversed;
        EXPECT_NEAR(score.worst_far.skew, 0, 1e-9 * ps) << reversed;

        EXPECT_EQ(score.arc, "clk_test glitch/held_low");
        EXPECT_EQ(score.runs, 11);
    }
}

TEST(SurrogateScoreGlitch, HeldHighArcReadsOnlyItsRows) {
    config::Net net = net_of("clock");
    ArcKey key{net, true, Edge::rise, Phase::anti_phase, true};
    ScriptedGlitch model({{0, {123, 130}}, {5, {73, 104}}, {10, {-118, -151}}});
    GlitchScore score = score_glitch(model, key, glitch_rows(net.name, false).file, "scripted");
    ASSERT_EQ(score.near_errors.size(), 1u);
    EXPECT_NEAR(score.near_errors[0], 2 * mV, 1e-9);
    EXPECT_NEAR(score.far_errors[0], 1 * mV, 1e-9);
}

TEST(SurrogateScoreGlitch, NoRowsOfTheHeldLevelNamesTheArc) {
    config::Net net = net_of("clock");
    ArcKey key{net, true, Edge::rise, Phase::anti_phase, false};
    ScriptedGlitch model({{10, {-118, -151}}});
    Direct direct(net.name);
    direct.glitch(true, 20, 0.5, 10, -120, -150);
    direct.grid(0, 60, 30);
    std::string message = error_of([&] { score_glitch(model, key, direct.file, "scripted"); });
    EXPECT_TRUE(contains(message, "sweep of clk_test at tt has no glitch rows for clk_test glitch/held_low")) << message;
}

}  // namespace
