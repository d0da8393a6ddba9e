#include "support.h"

#include <gtest/gtest.h>

#include <vector>

#include "bench/arc.h"
#include "error.h"

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

config::Net test_net() { return made_up_clock_net(4); }

Measured glitch_run(double skew, double near, double far) {
    Measured run;
    run.item = Case::glitch(false, true, 20 * ps, 0.7, skew, 800 * ps);
    run.peak_near = near;
    run.peak_far = far;
    return run;
}

Measured delay_run(double delay) {
    Measured run;
    run.item = Case::grounded(Edge::rise, 20 * ps, 0.5, 1, 800 * ps);
    run.delay = delay;
    return run;
}

Measured swept(Phase phase, double skew, double delay, double slew, int crossings = 1) {
    Measured run;
    run.item = Case::coupled(Edge::rise, phase, 20 * ps, 0.5, skew, 900 * ps);
    run.delay = delay;
    run.slew = slew;
    run.far.count = crossings;
    run.double_edge = crossings > 1;
    return run;
}

// Grounded delays 20, 25.5 and 30 ps with Cc = 4 fF, so S = 10 ps / 8 fF = 1.25 ps/fF
EdgeRecord edge_record(const config::Net& net) {
    EdgeRecord edge;
    edge.net = &net;
    edge.edge = Edge::rise;
    edge.slew = 20 * ps;
    edge.ratio = 0.5;
    edge.cint = 8 * fF;
    edge.coupling_cap = 4 * fF;
    edge.in_phase.phase = Phase::in_phase;
    edge.grounded[0] = delay_run(20 * ps);
    edge.grounded[1] = delay_run(25.5 * ps);
    edge.grounded[2] = delay_run(30 * ps);
    return edge;
}

}  // namespace

// Largest glitch peak of a sweep

TEST(BenchArc, LargestPeakPositiveLargerFirst) {
    config::Net net = test_net();
    GlitchRecord glitch{&net, false, {glitch_run(-20 * ps, 0, 0.12), glitch_run(20 * ps, 0, -0.05)}};
    Point peak = glitch.largest(true);
    EXPECT_EQ(peak.skew, -20 * ps);
    EXPECT_EQ(peak.value, 0.12);
}

TEST(BenchArc, LargestPeakNegativeLargerFirst) {
    config::Net net = test_net();
    GlitchRecord glitch{&net, false, {glitch_run(-20 * ps, 0, -0.12), glitch_run(20 * ps, 0, 0.05)}};
    Point peak = glitch.largest(true);
    EXPECT_EQ(peak.skew, -20 * ps);
    EXPECT_EQ(peak.value, -0.12);
}

TEST(BenchArc, LargestPeakLaterInSweep) {
    config::Net net = test_net();
    GlitchRecord negative{&net, false, {glitch_run(-20 * ps, 0, 0.05), glitch_run(20 * ps, 0, -0.12)}};
    EXPECT_EQ(negative.largest(true).skew, 20 * ps);
    EXPECT_EQ(negative.largest(true).value, -0.12);

    GlitchRecord positive{&net, false, {glitch_run(-20 * ps, 0, -0.05), glitch_run(20 * ps, 0, 0.12)}};
    EXPECT_EQ(positive.largest(true).skew, 20 * ps);
    EXPECT_EQ(positive.largest(true).value, 0.12);
}

TEST(BenchArc, LargestPeakReadsTheAskedEnd) {
    config::Net net = test_net();
    GlitchRecord glitch{&net, false, {glitch_run(-20 * ps, 0.09, 0.01), glitch_run(20 * ps, 0.02, 0.11)}};
    EXPECT_EQ(glitch.largest(false).skew, -20 * ps);
    EXPECT_EQ(glitch.largest(false).value, 0.09);
    EXPECT_EQ(glitch.largest(true).skew, 20 * ps);
    EXPECT_EQ(glitch.largest(true).value, 0.11);
}

TEST(BenchArc, EmptyGlitchSweepIsError) {
    config::Net net = test_net();
    GlitchRecord glitch{&net, true, {}};
    std::string message = error_of([&] { glitch.largest(true); });
    EXPECT_TRUE(contains(message, "clk_test glitch held high")) << message;
    message = error_of([&] { glitch.peak(); });
    EXPECT_TRUE(contains(message, "clk_test glitch held high")) << message;
}

// Near or far peak

TEST(BenchArc, PeakNearLarger) {
    config::Net net = test_net();
    GlitchRecord glitch{&net, false, {glitch_run(0, 0.13, 0.08), glitch_run(20 * ps, 0.02, 0.1)}};
    EXPECT_EQ(glitch.peak(), 0.13);
    GlitchRecord negative{&net, true, {glitch_run(0, -0.13, -0.08), glitch_run(20 * ps, -0.02, -0.1)}};
    EXPECT_EQ(negative.peak(), -0.13);
}

TEST(BenchArc, PeakFarLarger) {
    config::Net net = test_net();
    GlitchRecord glitch{&net, false, {glitch_run(0, 0.08, 0.13), glitch_run(20 * ps, 0.1, 0.02)}};
    EXPECT_EQ(glitch.peak(), 0.13);
    GlitchRecord negative{&net, true, {glitch_run(0, -0.08, -0.13), glitch_run(20 * ps, -0.1, -0.02)}};
    EXPECT_EQ(negative.peak(), -0.13);
}

TEST(BenchArc, PeakTieGoesToFarEnd) {
    config::Net net = test_net();
    GlitchRecord same_sign{&net, false, {glitch_run(0, 0.1, 0.1)}};
    EXPECT_EQ(same_sign.peak(), 0.1);

    // the far value is returned, sign included
    GlitchRecord opposite{&net, false, {glitch_run(0, 0.1, -0.1)}};
    EXPECT_EQ(opposite.peak(), -0.1);
    GlitchRecord reversed{&net, false, {glitch_run(0, -0.1, 0.1)}};
    EXPECT_EQ(reversed.peak(), 0.1);
}

// Grounded references of an edge

TEST(BenchArc, GroundedAtFactorNotRunIsError) {
    config::Net net = test_net();
    EdgeRecord edge = edge_record(net);
    std::string message = error_of([&] { edge.grounded_at(1.5); });
    EXPECT_TRUE(contains(message, "clk_test rise")) << message;
    EXPECT_TRUE(contains(message, "k = 1.5")) << message;

    edge.grounded.erase(2);
    message = error_of([&] { edge.sensitivity(); });
    EXPECT_TRUE(contains(message, "k = 2")) << message;
}

TEST(BenchArc, GroundedDoubleEdgeIsError) {
    config::Net net = test_net();
    EdgeRecord edge = edge_record(net);
    edge.edge = Edge::fall;
    edge.grounded[2].double_edge = true;
    std::string message = error_of([&] { edge.grounded_at(2); });
    EXPECT_TRUE(contains(message, "clk_test fall")) << message;
    EXPECT_TRUE(contains(message, "k = 2")) << message;
    EXPECT_TRUE(contains(message, "double edge")) << message;
}

TEST(BenchArc, FiguresAtTheExtreme) {
    config::Net net = test_net();
    EdgeRecord edge = edge_record(net);
    edge.anti_phase.quiet.delay = 26 * ps;
    edge.anti_phase.extreme = Point{5 * ps, 32 * ps};
    edge.in_phase.quiet.delay = 24 * ps;
    edge.in_phase.extreme = Point{-5 * ps, 17 * ps};

    // one unit of k is S Cc = 5 ps
    EXPECT_NEAR(edge.sensitivity(), 1250.0, 1e-9);
    EXPECT_NEAR(edge.factor(Phase::anti_phase), 12.0 / 5, 1e-12);
    EXPECT_NEAR(edge.factor(Phase::in_phase), -3.0 / 5, 1e-12);
    EXPECT_NEAR(edge.dcc(Phase::anti_phase), 6.0 / 5, 1e-12);
    EXPECT_NEAR(edge.dcc(Phase::in_phase), -7.0 / 5, 1e-12);
    EXPECT_EQ(edge.name(Phase::anti_phase), "clk_test rise/anti_phase");
}

TEST(BenchArc, FiguresWithoutExtremeAreError) {
    config::Net net = test_net();
    EdgeRecord edge = edge_record(net);
    std::string message = error_of([&] { edge.factor(Phase::in_phase); });
    EXPECT_TRUE(contains(message, "clk_test rise/in_phase: no searched extreme")) << message;
    message = error_of([&] { edge.dcc(Phase::anti_phase); });
    EXPECT_TRUE(contains(message, "clk_test rise/anti_phase: no searched extreme")) << message;
    message = error_of([&] { edge.in_phase.extreme_slew(); });
    EXPECT_TRUE(contains(message, "in_phase")) << message;
}

// Slew at the extreme

TEST(BenchArc, ExtremeSlewOfTheSweptRun) {
    ArcRecord arc;
    arc.phase = Phase::anti_phase;
    arc.sweep = {swept(Phase::anti_phase, -10 * ps, 30 * ps, 15 * ps),
                 swept(Phase::anti_phase, 5 * ps, 32 * ps, 17.5 * ps),
                 swept(Phase::anti_phase, 20 * ps, 31 * ps, 16 * ps)};
    arc.extreme = Point{5 * ps, 32 * ps};
    EXPECT_EQ(arc.extreme_slew(), 17.5 * ps);
}

TEST(BenchArc, ExtremeSlewWithoutSweptRunIsError) {
    ArcRecord arc;
    arc.phase = Phase::anti_phase;
    arc.sweep = {swept(Phase::anti_phase, -10 * ps, 30 * ps, 15 * ps),
                 swept(Phase::anti_phase, 5 * ps, 32 * ps, 17.5 * ps, 2)};
    arc.extreme = Point{5 * ps, 32 * ps};
    std::string message = error_of([&] { arc.extreme_slew(); });
    EXPECT_TRUE(contains(message, "anti_phase")) << message;
    EXPECT_TRUE(contains(message, "5 ps")) << message;

    arc.extreme = Point{7 * ps, 32 * ps};
    message = error_of([&] { arc.extreme_slew(); });
    EXPECT_TRUE(contains(message, "7 ps")) << message;
}

// Failures

TEST(BenchArc, FailuresInPhaseFirstInRunOrder) {
    config::Net net = test_net();
    EdgeRecord edge = edge_record(net);
    edge.anti_phase.sweep = {swept(Phase::anti_phase, 20 * ps, 0, 0, 3),
                             swept(Phase::anti_phase, -20 * ps, 31 * ps, 0),
                             swept(Phase::anti_phase, -10 * ps, 0, 0, 2)};
    edge.in_phase.sweep = {swept(Phase::in_phase, 0, 0, 0, 2)};
    std::vector<Failure> found = failures(edge, "tt");
    ASSERT_EQ(found.size(), 3u);
    EXPECT_EQ(found[0].arc, "rise/in_phase");
    EXPECT_EQ(found[1].arc, "rise/anti_phase");
    EXPECT_EQ(found[1].skew, 20 * ps);
    EXPECT_EQ(found[1].crossings, 3);
    EXPECT_EQ(found[2].skew, -10 * ps);
    EXPECT_EQ(found[2].crossings, 2);
    EXPECT_EQ(found[2].net, "clk_test");
    EXPECT_EQ(found[2].corner, "tt");
    EXPECT_EQ(found[2].ratio, 0.5);
}

TEST(BenchArc, LargestPeakTieKeepsTheFirst) {
    config::Net net = test_net();
    GlitchRecord glitch{&net, false, {glitch_run(-20 * ps, 0, -0.12), glitch_run(20 * ps, 0, 0.12)}};
    EXPECT_EQ(glitch.largest(true).skew, -20 * ps);
    EXPECT_EQ(glitch.largest(true).value, -0.12);

    GlitchRecord swapped{&net, false, {glitch_run(-20 * ps, 0, 0.12), glitch_run(20 * ps, 0, -0.12)}};
    EXPECT_EQ(swapped.largest(true).value, 0.12);
}
