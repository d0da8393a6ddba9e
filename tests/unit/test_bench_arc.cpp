#include "support.h"

#include <gtest/gtest.h>

#include <vector>

#include "bench/arc.h"
#include "error.h"
#include "text.h"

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

// Window start against the settling interval

namespace {

// Rising and falling aggressors reach their input threshold at different shares of the 25 ps ramp (0.4
// and 0.55), so the earliest skew differs by aggressor direction
DeckContext window_context() {
    DeckContext context;
    context.kit.corner = config::Corner{"tt", "TT", 0.7, 25};
    context.kit.thresholds = seq_rvt_thresholds();
    context.kit.thresholds.input_threshold_rise = 0.4;
    context.kit.thresholds.input_threshold_fall = 0.45;
    context.timing.settle_ramp = 10 * ps;
    context.timing.receiver_pulse_start = 200 * ps;
    context.timing.receiver_pulse_end = 250 * ps;
    context.timing.edge_start = 350 * ps;
    return context;
}

constexpr double victim_input = 362.5 * ps;

// First skew whose aggressor ramps start when the settling interval ends
double earliest_skew(const DeckContext& context, Edge edge, Phase phase) {
    const kit::LibertyHeader& header = context.kit.thresholds;
    bool aggressors_rise = (phase == Phase::in_phase) == (edge == Edge::rise);
    double ramp = 20 * ps * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise);
    double share = aggressors_rise ? header.input_threshold_rise : 1.0 - header.input_threshold_fall;
    double settled = context.timing.receiver_pulse_end + context.timing.settle_ramp;
    return settled + ramp * share - victim_input;
}

// Quiet and timing records that give the window from start to end
void set_records(ArcRecord& arc, double start, double end) {
    arc.quiet.victim_input = victim_input;
    arc.quiet.mid_start = victim_input + 5 * ps;
    arc.quiet.far_settled = victim_input + 40 * ps;
    arc.timing.aggressor_mid_end = 5 * ps - start;
    arc.timing.aggressor_mid_start = 40 * ps - end;
}

EdgeRecord window_record(const config::Net& net, Edge edge, double start, double end) {
    EdgeRecord record;
    record.net = &net;
    record.edge = edge;
    record.slew = 20 * ps;
    record.ratio = 0.5;
    record.in_phase.phase = Phase::in_phase;
    record.anti_phase.phase = Phase::anti_phase;
    set_records(record.in_phase, start, end);
    set_records(record.anti_phase, start, end);
    return record;
}

}  // namespace

TEST(BenchArc, EarliestSkewFollowsTheAggressorDirection) {
    DeckContext context = window_context();
    EXPECT_NEAR(earliest_skew(context, Edge::rise, Phase::in_phase), -92.5 * ps, 1e-6 * ps);
    EXPECT_NEAR(earliest_skew(context, Edge::rise, Phase::anti_phase), -88.75 * ps, 1e-6 * ps);
    EXPECT_NEAR(earliest_skew(context, Edge::fall, Phase::in_phase), -88.75 * ps, 1e-6 * ps);
    EXPECT_NEAR(earliest_skew(context, Edge::fall, Phase::anti_phase), -92.5 * ps, 1e-6 * ps);
}

TEST(BenchArc, WindowAfterTheEarliestSkewIsUntouched) {
    config::Net net = test_net();
    DeckContext context = window_context();
    for (Edge edge : edges)
        for (Phase phase : phases) {
            double earliest = earliest_skew(context, edge, phase);
            for (double start : {-60 * ps, earliest + 0.01 * ps}) {
                EdgeRecord record = window_record(net, edge, start, 30 * ps);
                set_windows(context, record);
                const ArcRecord& arc = record.arc(phase);
                EXPECT_FALSE(arc.window_clamped) << record.name(phase) << " start " << start / ps;
                EXPECT_NEAR(arc.window.start, start, 1e-6 * ps) << record.name(phase);
                EXPECT_NEAR(arc.window.end, 30 * ps, 1e-6 * ps) << record.name(phase);
            }
        }
}

TEST(BenchArc, WindowJustBeforeTheEarliestSkewIsClamped) {
    config::Net net = test_net();
    DeckContext context = window_context();
    for (Edge edge : edges)
        for (Phase phase : phases) {
            double earliest = earliest_skew(context, edge, phase);
            EdgeRecord record = window_record(net, edge, earliest - 0.01 * ps, 30 * ps);
            set_windows(context, record);
            const ArcRecord& arc = record.arc(phase);
            EXPECT_TRUE(arc.window_clamped) << record.name(phase);
            EXPECT_DOUBLE_EQ(arc.window.start, earliest) << record.name(phase);
            EXPECT_NEAR(arc.window_open, earliest - 0.01 * ps, 1e-6 * ps) << record.name(phase);
            EXPECT_NEAR(arc.window.end, 30 * ps, 1e-6 * ps) << record.name(phase);
        }

    // -90 ps lies after the in-phase rise limit (-92.5 ps) and before the anti-phase one (-88.75 ps)
    EdgeRecord record = window_record(net, Edge::rise, -90 * ps, 30 * ps);
    set_windows(context, record);
    EXPECT_FALSE(record.in_phase.window_clamped);
    EXPECT_NEAR(record.in_phase.window.start, -90 * ps, 1e-6 * ps);
    EXPECT_TRUE(record.anti_phase.window_clamped);
    EXPECT_DOUBLE_EQ(record.anti_phase.window.start, earliest_skew(context, Edge::rise, Phase::anti_phase));
}

TEST(BenchArc, WindowEndingBeforeTheEarliestSkewIsError) {
    config::Net net = test_net();
    DeckContext context = window_context();
    for (Edge edge : edges)
        for (Phase phase : phases) {
            double earliest = earliest_skew(context, edge, phase);
            Phase other = phase == Phase::in_phase ? Phase::anti_phase : Phase::in_phase;

            // the other arc's window is left open, so only this one can fail
            EdgeRecord record = window_record(net, edge, -150 * ps, earliest - 0.01 * ps);
            set_records(record.arc(other), -60 * ps, 30 * ps);
            std::string message = error_of([&] { set_windows(context, record); });
            EXPECT_TRUE(contains(message, record.name(phase) + ": the skew window ends at " +
                                              text::fixed((earliest - 0.01 * ps) * 1e12, 2) + " ps"))
                << message;
            EXPECT_TRUE(contains(message, "before the settling interval allows aggressors (" +
                                              text::fixed(earliest * 1e12, 2) + " ps)"))
                << message;
            EXPECT_TRUE(contains(message, "timing.edge_start_ps must move later")) << message;

            // just past the earliest skew, a sliver of window is left
            record = window_record(net, edge, -150 * ps, earliest + 0.01 * ps);
            set_records(record.arc(other), -60 * ps, 30 * ps);
            set_windows(context, record);
            EXPECT_DOUBLE_EQ(record.arc(phase).window.start, earliest) << record.name(phase);
            EXPECT_GT(record.arc(phase).window.end, record.arc(phase).window.start) << record.name(phase);
        }
}
