#include "support.h"
#include "surrogate/model.h"
#include "surrogate/study.h"
#include "surrogate/training.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <vector>

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

// Run budget

TEST(SurrogateBudget, TwelveRunsFitTwelve) {
    EXPECT_NO_THROW(check_budget(12, 12, "waveform basis clk_a rise/anti_phase"));
    EXPECT_NO_THROW(check_budget(0, 12, "waveform basis clk_a rise/anti_phase"));
}

TEST(SurrogateBudget, ThirteenRunsAreOverTwelve) {
    std::string message = error_of([] { check_budget(13, 12, "scalar basis clk_a glitch/held_high"); });
    EXPECT_TRUE(contains(message, "scalar basis clk_a glitch/held_high: 13 training runs")) << message;
    EXPECT_TRUE(contains(message, "budget of 12")) << message;
}

// Arc names

TEST(SurrogateArcKey, NamesTheNetEdgeAndPhaseOrHeldLevel) {
    config::Net net = made_up_clock_net(4);
    EXPECT_EQ((ArcKey{net, false, Edge::rise, Phase::anti_phase, false}.name()), "clk_test rise/anti_phase");
    EXPECT_EQ((ArcKey{net, false, Edge::fall, Phase::in_phase, false}.name()), "clk_test fall/in_phase");
    EXPECT_EQ((ArcKey{net, true, Edge::rise, Phase::anti_phase, false}.name()), "clk_test glitch/held_low");
    EXPECT_EQ((ArcKey{net, true, Edge::rise, Phase::anti_phase, true}.name()), "clk_test glitch/held_high");
}

// Grounded line

const std::string arc = "clk_a rise/anti_phase";
constexpr double cint = 10 * fF;

TrainingRun grounded(double slew, double k, double delay, double ratio = 0.5) {
    TrainingRun run;
    run.item = Case::grounded(Edge::rise, slew, ratio, k, 0);
    run.measured.delay = delay;
    return run;
}

// At 10 ps d(k=0) = 20 ps and d(k=2) = 30 ps, at 80 ps 40 and 60 ps, all at ratio 0.5 (Cc = 5 fF)
std::vector<TrainingRun> training() {
    return {grounded(10 * ps, 0, 20 * ps), grounded(10 * ps, 2, 30 * ps), grounded(80 * ps, 0, 40 * ps),
            grounded(80 * ps, 2, 60 * ps)};
}

std::vector<const TrainingRun*> pointers(const std::vector<TrainingRun>& runs) {
    std::vector<const TrainingRun*> result;
    for (const TrainingRun& run : runs) result.push_back(&run);
    return result;
}

TEST(SurrogateGroundedLine, SensitivityAndDelayBetweenTrainingSlews) {
    std::vector<TrainingRun> runs = training();
    GroundedLine line(pointers(runs), cint, arc);

    // 40 ps lies 3/7 of the way from 10 to 80 ps: d0 = 200/7 ps, d2 = 300/7 ps
    double d0 = 200.0 / 7 * ps, d2 = 300.0 / 7 * ps;
    double s = (d2 - d0) / (2 * 5 * fF);
    EXPECT_NEAR(line.sensitivity(40 * ps), s, 1e-9 * s);
    EXPECT_NEAR(line.delay_k1(40 * ps), 250.0 / 7 * ps, 1e-9 * ps);
    EXPECT_NEAR(line.delay_k0(40 * ps, 0.5), d0, 1e-9 * ps);

    // at ratio 0.3 the line d_g(k=1) - S ratio Cint gives 250/7 - 30/7 ps
    EXPECT_NEAR(line.delay_k0(40 * ps, 0.3), 220.0 / 7 * ps, 1e-9 * ps);
}

TEST(SurrogateGroundedLine, TrainingSlewsGiveTheirOwnDelays) {
    std::vector<TrainingRun> runs = training();
    GroundedLine line(pointers(runs), cint, arc);
    EXPECT_NEAR(line.delay_k0(10 * ps, 0.5), 20 * ps, 1e-9 * ps);
    EXPECT_NEAR(line.delay_k0(80 * ps, 0.5), 40 * ps, 1e-9 * ps);
    EXPECT_NEAR(line.sensitivity(10 * ps), 10 * ps / (10 * fF), 1e-9 * ps / fF);
    EXPECT_NEAR(line.sensitivity(80 * ps), 20 * ps / (10 * fF), 1e-9 * ps / fF);
}

TEST(SurrogateGroundedLine, RunOrderAndOtherKindsDoNotMatter) {
    std::vector<TrainingRun> runs = training();
    std::vector<TrainingRun> reversed(runs.rbegin(), runs.rend());
    TrainingRun quiet;
    quiet.item = Case::quiet(Edge::rise, Phase::anti_phase, 40 * ps, 0.3, 0);
    quiet.measured.delay = 1;
    reversed.insert(reversed.begin() + 1, quiet);

    GroundedLine forward(pointers(runs), cint, arc), backward(pointers(reversed), cint, arc);
    for (double slew : {10 * ps, 27 * ps, 40 * ps, 80 * ps}) {
        EXPECT_DOUBLE_EQ(forward.sensitivity(slew), backward.sensitivity(slew)) << slew;
        EXPECT_DOUBLE_EQ(forward.delay_k0(slew, 0.3), backward.delay_k0(slew, 0.3)) << slew;
    }
}

TEST(SurrogateGroundedLine, MissingRunIsNamed) {
    std::vector<TrainingRun> runs = training();
    runs.erase(runs.begin() + 3);
    std::string message = error_of([&] { GroundedLine line(pointers(runs), cint, arc); });
    EXPECT_TRUE(contains(message, arc + ": no grounded k = 2 run at slew 80 ps")) << message;

    runs = training();
    runs.erase(runs.begin());
    message = error_of([&] { GroundedLine line(pointers(runs), cint, arc); });
    EXPECT_TRUE(contains(message, arc + ": no grounded k = 0 run at slew 10 ps")) << message;
}

TEST(SurrogateGroundedLine, DoubleEdgeIsNamed) {
    std::vector<TrainingRun> runs = training();
    runs[3].measured.double_edge = true;
    std::string message = error_of([&] { GroundedLine line(pointers(runs), cint, arc); });
    EXPECT_TRUE(contains(message, arc + ": grounded run grounded rise k=2 slew=80ps ratio=0.5 has a double edge"))
        << message;
}

TEST(SurrogateGroundedLine, TwoRatiosFail) {
    std::vector<TrainingRun> runs = training();
    runs[2] = grounded(80 * ps, 0, 40 * ps, 0.3);
    std::string message = error_of([&] { GroundedLine line(pointers(runs), cint, arc); });
    EXPECT_TRUE(contains(message, arc + ": grounded runs at two ratios")) << message;
}

TEST(SurrogateGroundedLine, OneSlewFails) {
    std::vector<TrainingRun> runs = training();
    runs.resize(2);
    std::string message = error_of([&] { GroundedLine line(pointers(runs), cint, arc); });
    EXPECT_TRUE(contains(message, arc + ": grounded runs at one slew, and no quiet delays")) << message;

    message = error_of([] { GroundedLine line({}, cint, arc); });
    EXPECT_TRUE(contains(message, arc + ": no grounded runs")) << message;
}

// Quiet delays of 30 ps at 10 ps and 47.5 ps at 80 ps: 0.25 ps per ps of slew
QuietTable quiet_table() { return QuietTable{{10 * ps, 80 * ps}, {30 * ps, 47.5 * ps}}; }

// From one slew the delays move with the quiet delay, and S stays that slew's
TEST(SurrogateGroundedLine, OneSlewMovesWithTheQuietDelay) {
    std::vector<TrainingRun> runs = training();
    runs.resize(2);
    GroundedLine line(pointers(runs), cint, arc, quiet_table());
    double k0 = runs[0].item.k == 0 ? runs[0].measured.delay : runs[1].measured.delay;
    double k2 = runs[0].item.k == 2 ? runs[0].measured.delay : runs[1].measured.delay;
    double cc = runs[0].item.ratio * cint;
    double sensitivity = (k2 - k0) / (2 * cc);
    EXPECT_NEAR(line.sensitivity(60 * ps), sensitivity, 1e-9 * sensitivity);
    EXPECT_NEAR(line.delay_k1(60 * ps), 0.5 * (k0 + k2) + 12.5 * ps, 1e-18);
    EXPECT_NEAR(line.delay_k0(60 * ps, 0.3), 0.5 * (k0 + k2) + 12.5 * ps - sensitivity * 0.3 * cint, 1e-18);
    EXPECT_NEAR(line.delay_k1(80 * ps), 0.5 * (k0 + k2) + 17.5 * ps, 1e-18);
}

// A listed slew gives exactly its own quiet delay, never a weighted sum of two, and so exactly no shift
// at the grounded slew itself
TEST(SurrogateGroundedLine, ListedSlewsGiveTheirOwnQuietDelay) {
    std::vector<TrainingRun> runs = {grounded(20 * ps, 0, 20 * ps), grounded(20 * ps, 2, 30 * ps)};
    QuietTable table{{10 * ps, 20 * ps, 40 * ps, 80 * ps}, {0.1 * ps, 0.3 * ps, 0.7 * ps, 1.3 * ps}};
    GroundedLine line(pointers(runs), cint, arc, table);
    EXPECT_EQ(line.delay_k1(20 * ps), 0.5 * (20 * ps + 30 * ps));
    for (size_t i = 0; i < table.slews.size(); ++i) {
        double shift = table.delays[i] - table.delays[1];
        EXPECT_EQ(line.delay_k1(table.slews[i]), 0.5 * ((20 * ps + shift) + (30 * ps + shift))) << i;
    }

    // between listed slews the quiet delay is linear: 30 ps lies halfway from 20 to 40 ps
    EXPECT_NEAR(line.delay_k1(30 * ps), 25 * ps + 0.2 * ps, 1e-9 * ps);
}

TEST(SurrogateGroundedLine, QuietTableThatCannotCarryOneSlewFails) {
    std::vector<TrainingRun> runs = training();
    runs.resize(2);

    std::string message = error_of([&] { GroundedLine line(pointers(runs), cint, arc, {{10 * ps}, {30 * ps}}); });
    EXPECT_TRUE(contains(message, arc + " quiet table: 1 training slews, need two")) << message;

    message = error_of([&] { GroundedLine line(pointers(runs), cint, arc, {{10 * ps, 80 * ps}, {30 * ps}}); });
    EXPECT_TRUE(contains(message, arc + " quiet table: 2 training slews and 1 values")) << message;

    message = error_of(
        [&] { GroundedLine line(pointers(runs), cint, arc, {{80 * ps, 10 * ps}, {47.5 * ps, 30 * ps}}); });
    EXPECT_TRUE(contains(message, arc + " quiet table: training slews 80 and 10 ps do not rise")) << message;

    // the grounded slew of 10 ps just outside the table
    message = error_of([&] { GroundedLine line(pointers(runs), cint, arc, {{10.1 * ps, 80 * ps}, {30 * ps, 47.5 * ps}}); });
    EXPECT_TRUE(contains(message, arc + " quiet table slew (ps) 10 outside the trained range 10.1 to 80")) << message;

    GroundedLine inside(pointers(runs), cint, arc, {{10 * ps, 80 * ps}, {30 * ps, 47.5 * ps}});
    message = error_of([&] { inside.delay_k1(80.1 * ps); });
    EXPECT_TRUE(contains(message, arc + " quiet table slew (ps) 80.1 outside the trained range 10 to 80")) << message;
}

TEST(SurrogateGroundedLine, SlewOutsideTheTrainingFails) {
    std::vector<TrainingRun> runs = training();
    GroundedLine line(pointers(runs), cint, arc);
    std::string message = error_of([&] { line.sensitivity(9.9 * ps); });
    EXPECT_TRUE(contains(message, arc + " grounded slew (ps) 9.9 outside the trained range 10 to 80")) << message;
    message = error_of([&] { line.delay_k0(80.1 * ps, 0.3); });
    EXPECT_TRUE(contains(message, arc + " grounded slew (ps) 80.1 outside the trained range 10 to 80")) << message;
    message = error_of([&] { line.delay_k1(80.1 * ps); });
    EXPECT_TRUE(contains(message, "80.1 outside the trained range 10 to 80")) << message;
}

TEST(SurrogateGroundedLine, UnbuiltLineFails) {
    GroundedLine line;
    std::string message = error_of([&] { line.sensitivity(40 * ps); });
    EXPECT_TRUE(contains(message, "0 training slews, need two")) << message;
}

// Extreme delay over the model's window

// A delay model that reads its delays from a list, one per picosecond of skew from 0 to 10 ps
class Listed : public DelayModel {
public:
    Listed(std::vector<double> delays_ps, const GroundedLine& line, std::vector<int> double_edges = {})
        : delays_(std::move(delays_ps)), doubles_(std::move(double_edges)), line_(line) {}

    Prediction quiet(double, double) const override {
        Prediction result;
        result.crossings = 1;
        result.delay = 30 * ps;
        return result;
    }
    Prediction coupled(double, double, double skew) const override {
        int index = static_cast<int>(std::lround(skew / ps));
        Prediction result;
        if (std::find(doubles_.begin(), doubles_.end(), index) != doubles_.end()) {
            result.double_edge = true;
            result.crossings = 3;
            return result;
        }
        result.crossings = 1;
        result.delay = delays_.at(static_cast<size_t>(index)) * ps;
        return result;
    }
    Window window(double, double) const override { return Window{0, 10 * ps}; }
    const GroundedLine& grounded() const override { return line_; }
    int runs() const override { return 0; }

private:
    std::vector<double> delays_;
    std::vector<int> doubles_;
    const GroundedLine& line_;
};

TEST(SurrogateExtreme, GreatestDelayInEitherOrder) {
    std::vector<TrainingRun> runs = training();
    GroundedLine line(pointers(runs), cint, arc);

    Listed early({31, 33, 40, 35, 34, 33, 36, 38, 39, 32, 31}, line);
    Factor found = early.extreme(40 * ps, 0.5, cint, true, 1 * ps);
    EXPECT_NEAR(found.skew, 2 * ps, 1e-6 * ps);
    EXPECT_NEAR(found.delay, 40 * ps, 1e-9 * ps);

    Listed late({31, 33, 39, 35, 34, 33, 36, 38, 40, 32, 31}, line);
    found = late.extreme(40 * ps, 0.5, cint, true, 1 * ps);
    EXPECT_NEAR(found.skew, 8 * ps, 1e-6 * ps);
    EXPECT_NEAR(found.delay, 40 * ps, 1e-9 * ps);

    // S Cc = 50/7 ps and d_g(0) = 200/7 ps at 40 ps and ratio 0.5, so k = 80/50 and dCc/Cc = 70/50
    EXPECT_NEAR(found.k, 1.6, 1e-9);
    EXPECT_NEAR(found.dcc, 1.4, 1e-9);
}

TEST(SurrogateExtreme, LeastDelayInEitherOrder) {
    std::vector<TrainingRun> runs = training();
    GroundedLine line(pointers(runs), cint, arc);

    Listed early({31, 33, 25, 35, 34, 33, 36, 28, 26, 32, 31}, line);
    Factor found = early.extreme(40 * ps, 0.5, cint, false, 1 * ps);
    EXPECT_NEAR(found.skew, 2 * ps, 1e-6 * ps);
    EXPECT_NEAR(found.delay, 25 * ps, 1e-9 * ps);

    Listed late({31, 33, 26, 35, 34, 33, 36, 28, 25, 32, 31}, line);
    found = late.extreme(40 * ps, 0.5, cint, false, 1 * ps);
    EXPECT_NEAR(found.skew, 8 * ps, 1e-6 * ps);
}

TEST(SurrogateExtreme, WindowEndsAreScanned) {
    std::vector<TrainingRun> runs = training();
    GroundedLine line(pointers(runs), cint, arc);
    Listed last({31, 33, 35, 35, 34, 33, 36, 38, 39, 32, 41}, line);
    EXPECT_NEAR(last.extreme(40 * ps, 0.5, cint, true, 1 * ps).skew, 10 * ps, 1e-6 * ps);
    Listed first({29, 33, 35, 35, 34, 33, 36, 38, 39, 32, 31}, line);
    EXPECT_NEAR(first.extreme(40 * ps, 0.5, cint, false, 1 * ps).skew, 0, 1e-6 * ps);
}

TEST(SurrogateExtreme, DoubleEdgesAreSkipped) {
    std::vector<TrainingRun> runs = training();
    GroundedLine line(pointers(runs), cint, arc);
    Listed model({31, 33, 40, 35, 34, 90, 36, 38, 39, 32, 31}, line, {2, 5});
    Factor found = model.extreme(40 * ps, 0.5, cint, true, 1 * ps);
    EXPECT_NEAR(found.skew, 8 * ps, 1e-6 * ps);
    EXPECT_NEAR(found.delay, 39 * ps, 1e-9 * ps);
}

TEST(SurrogateExtreme, EveryPointADoubleEdgeFails) {
    std::vector<TrainingRun> runs = training();
    GroundedLine line(pointers(runs), cint, arc);
    Listed model(std::vector<double>(11, 35), line, {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10});
    std::string message = error_of([&] { model.extreme(40 * ps, 0.5, cint, true, 1 * ps); });
    EXPECT_TRUE(contains(message, "no modelled skew in the window at slew 40 ps, ratio 0.5 has a delay")) << message;
}

// Median and error bound

TEST(SurrogateMedian, OddAndEvenCounts) {
    EXPECT_DOUBLE_EQ(median({7}), 7);
    EXPECT_DOUBLE_EQ(median({1, 2, 4}), 2);
    EXPECT_DOUBLE_EQ(median({1, 2, 4, 10}), 3);
}

TEST(SurrogateMedian, UnsortedInputInEitherOrder) {
    EXPECT_DOUBLE_EQ(median({9, 1, 5}), 5);
    EXPECT_DOUBLE_EQ(median({5, 9, 1}), 5);
    EXPECT_DOUBLE_EQ(median({10, 1, 7, 3}), 5);
    EXPECT_DOUBLE_EQ(median({3, 7, 1, 10}), 5);
    EXPECT_DOUBLE_EQ(median({-2, -8, 4}), -2);
}

TEST(SurrogateMedian, EmptyListFails) {
    EXPECT_TRUE(contains(error_of([] { median({}); }), "median of an empty list"));
}

TEST(SurrogateChangeBound, FloorOfTwoPicosecondsUpToForty) {
    EXPECT_DOUBLE_EQ(change_bound(0), 2 * ps);
    EXPECT_DOUBLE_EQ(change_bound(39.9 * ps), 2 * ps);
    EXPECT_NEAR(change_bound(40 * ps), 2 * ps, 1e-9 * ps);
    EXPECT_NEAR(change_bound(40.1 * ps), 2.005 * ps, 1e-9 * ps);
    EXPECT_GT(change_bound(40.1 * ps), 2 * ps);
    EXPECT_NEAR(change_bound(100 * ps), 5 * ps, 1e-9 * ps);
}

TEST(SurrogateChangeBound, NegativeChangeUsesItsSize) {
    EXPECT_DOUBLE_EQ(change_bound(-39.9 * ps), 2 * ps);
    EXPECT_NEAR(change_bound(-40.1 * ps), 2.005 * ps, 1e-9 * ps);
    EXPECT_NEAR(change_bound(-100 * ps), 5 * ps, 1e-9 * ps);
}

// Error against the bound

TEST(SurrogateAgainstBound, ErrorAtTheFloorIsWithin) {
    Against at = against_bound(112 * ps - 110 * ps, 10 * ps);
    EXPECT_FALSE(at.over);
    EXPECT_EQ(at.ratio, 1.0);
    at = against_bound(-(112 * ps - 110 * ps), -10 * ps);
    EXPECT_FALSE(at.over);
    EXPECT_EQ(at.ratio, 1.0);
}

TEST(SurrogateAgainstBound, OneStepPastTheFloorIsOver) {
    Against past = against_bound(2.0001 * ps, 10 * ps);
    EXPECT_TRUE(past.over);
    EXPECT_NEAR(past.ratio, 1.00005, 1e-12);
    EXPECT_TRUE(against_bound(-2.0001 * ps, 10 * ps).over);

    // less than half a step past rounds to the bound
    EXPECT_FALSE(against_bound(2.00004 * ps, 10 * ps).over);
    EXPECT_TRUE(against_bound(2.00006 * ps, 10 * ps).over);
}

// 5% of a 100 ps change is 5 ps
TEST(SurrogateAgainstBound, FivePercentAboveTheFloor) {
    EXPECT_FALSE(against_bound(5 * ps, 100 * ps).over);
    EXPECT_FALSE(against_bound(5 * ps, -100 * ps).over);
    EXPECT_TRUE(against_bound(5.0001 * ps, 100 * ps).over);
    EXPECT_NEAR(against_bound(2.5 * ps, 100 * ps).ratio, 0.5, 1e-12);
    EXPECT_EQ(against_bound(0, 100 * ps).ratio, 0.0);
}

TEST(SurrogateAgainstBound, NotFiniteFails) {
    std::string message = error_of([] { against_bound(NAN, 10 * ps); });
    EXPECT_TRUE(contains(message, "not a finite number")) << message;
    message = error_of([] { against_bound(2 * ps, INFINITY); });
    EXPECT_TRUE(contains(message, "against a change of inf ps: not a finite number")) << message;
}

}  // namespace
