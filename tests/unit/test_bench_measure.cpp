#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>

#include "bench/arc.h"
#include "bench/bench.h"
#include "error.h"

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

namespace {

constexpr double ps = 1e-12;
constexpr double vdd = 0.7;

using Signal = std::function<double(double)>;

config::Net clock_net() { return made_up_clock_net(2); }

DeckContext context() {
    DeckContext context;
    context.kit.corner = config::Corner{"tt", "TT", vdd, 25};
    context.kit.thresholds = seq_rvt_thresholds();
    context.timing.settle_ramp = 10 * ps;
    context.timing.data_change = 140 * ps;
    context.timing.edge_start = 300 * ps;
    return context;
}

double ramp(double t, double start, double length) { return std::clamp((t - start) / length, 0.0, 1.0) * vdd; }
Signal flat(double level) {
    return [level](double) { return level; };
}
Signal rising(double start, double length) {
    return [=](double t) { return ramp(t, start, length); };
}
Signal falling(double start, double length) {
    return [=](double t) { return vdd - ramp(t, start, length); };
}

// Columns of the probes on a 0.5 ps grid; near, middle and far all follow the receiver
struct Signals {
    Signal input = rising(300 * ps, 25 * ps);
    Signal aggressor_a = flat(0), aggressor_b = flat(0), aggressor_middle = flat(0);
    Signal far;
};

spice::Waveform wave(const Signals& signals) {
    spice::Waveform wave;
    wave.names = {"v(vin)", "v(vdata)", "v(ina)", "v(inb)", "v(v0)", "v(v1)", "v(v2)", "v(a1)"};
    wave.columns.resize(wave.names.size());
    for (int step = 0; step <= 1200; ++step) {
        double t = step * 0.5 * ps;
        wave.time.push_back(t);
        double values[] = {signals.input(t),       0,         signals.aggressor_a(t),
                           signals.aggressor_b(t), signals.far(t), signals.far(t),
                           signals.far(t),         signals.aggressor_middle(t)};
        for (size_t i = 0; i < wave.names.size(); ++i) wave.columns[i].push_back(values[i]);
    }
    return wave;
}

spice::Waveform wave(const Signal& far) {
    Signals signals;
    signals.far = far;
    return wave(signals);
}

Case quiet_rise(Phase phase) { return Case::quiet(Edge::rise, phase, 20 * ps, 0.7, 600 * ps); }

// rises to 0.7 V at 340 ps, falls back below the threshold, and rises again at 400 ps
double double_edge(double t) {
    if (t < 380 * ps) return ramp(t, 330 * ps, 20 * ps);
    if (t < 390 * ps) return 0.7 - 0.5 * (t - 380 * ps) / (10 * ps);
    return std::min(0.2 + 0.5 * (t - 390 * ps) / (20 * ps), 0.7);
}

// Both aggressors cross half supply at 312.5 ps, so their ramps start at 300 ps
Signals glitch_signals(bool held_high, double offset) {
    Signals signals;
    signals.input = flat(held_high ? vdd : 0);
    bool rise = !held_high;
    signals.aggressor_a = signals.aggressor_b = rise ? rising(300 * ps, 25 * ps) : falling(300 * ps, 25 * ps);
    signals.aggressor_middle = rise ? rising(305 * ps, 30 * ps) : falling(305 * ps, 30 * ps);
    double held = held_high ? vdd : 0.0, away = held_high ? -offset : offset;
    double push = held_high ? -0.2 : 0.2;
    signals.far = [=](double t) {
        if (t < 310 * ps) return held + away;
        return held + away + push * std::clamp((t - 310 * ps) / (20 * ps), 0.0, 1.0);
    };
    return signals;
}

Case glitch(bool held_high) { return Case::glitch(held_high, !held_high, 20 * ps, 0.7, 0, 600 * ps); }

// Quiet run of either edge with the receiver away from its start level by offset until its ramp
spice::Waveform quiet_with_start_offset(Edge edge, double offset) {
    Signals signals;
    if (edge == Edge::rise) {
        signals.far = [=](double t) { return std::max(offset, ramp(t, 330 * ps, 20 * ps)); };
    } else {
        signals.input = falling(300 * ps, 25 * ps);
        signals.far = [=](double t) { return std::min(vdd - offset, vdd - ramp(t, 330 * ps, 20 * ps)); };
    }
    return wave(signals);
}

// Quiet run of either edge that ends at final_level after a sag from 500 ps
spice::Waveform quiet_ending_at(Edge edge, double final_level) {
    Signals signals;
    if (edge == Edge::rise) {
        signals.far = [=](double t) {
            if (t < 500 * ps) return ramp(t, 330 * ps, 20 * ps);
            return vdd + (final_level - vdd) * std::min((t - 500 * ps) / (20 * ps), 1.0);
        };
    } else {
        signals.input = falling(300 * ps, 25 * ps);
        signals.far = [=](double t) {
            if (t < 500 * ps) return vdd - ramp(t, 330 * ps, 20 * ps);
            return final_level * std::min((t - 500 * ps) / (20 * ps), 1.0);
        };
    }
    return wave(signals);
}

Case quiet(Edge edge) { return Case::quiet(edge, Phase::anti_phase, 20 * ps, 0.7, 600 * ps); }

// The driver has settled at 150 ps (data change at 140 ps and its 10 ps ramp), and the receivers' pulse
// runs on to 260 ps, where a run may still start its aggressors
DeckContext settling_context() {
    DeckContext settling = context();
    settling.timing.receiver_pulse_start = 200 * ps;
    settling.timing.receiver_pulse_end = 250 * ps;
    return settling;
}

// Coupled rise run whose aggressor ramps of 25 ps start at ramp_a and ramp_b, falling for anti-phase
spice::Waveform coupled_ramps(Phase phase, double ramp_a, double ramp_b) {
    bool rise = phase == Phase::in_phase;
    auto move = [rise](double start, double length) { return rise ? rising(start, length) : falling(start, length); };
    Signals signals;
    signals.aggressor_a = move(ramp_a, 25 * ps);
    signals.aggressor_b = move(ramp_b, 25 * ps);
    signals.aggressor_middle = move(std::min(ramp_a, ramp_b) + 5 * ps, 30 * ps);
    signals.far = rising(330 * ps, 20 * ps);
    return wave(signals);
}

// Skew of aggressor a's crossing from the victim input's at 312.5 ps
Case coupled_rise(Phase phase, double ramp_a) {
    return Case::coupled(Edge::rise, phase, 20 * ps, 0.7, ramp_a + 12.5 * ps - 312.5 * ps, 600 * ps);
}

}  // namespace

TEST(BenchMeasure, SingleCrossingGivesDelay) {
    config::Net net = clock_net();
    Measured run = measure(wave([](double t) { return ramp(t, 330 * ps, 20 * ps); }), context(), net,
                           quiet_rise(Phase::anti_phase));
    EXPECT_FALSE(run.double_edge);
    EXPECT_EQ(run.far.count, 1);
    EXPECT_NEAR(run.victim_input, 312.5 * ps, 1e-3 * ps);
    EXPECT_NEAR(run.delay, 340 * ps - 312.5 * ps, 1e-3 * ps);
    EXPECT_NEAR(run.slew, 16 * ps, 1e-3 * ps);
}

TEST(BenchMeasure, SecondCrossingOnClockPinIsFailure) {
    config::Net net = clock_net();
    Measured run = measure(wave(double_edge), context(), net, quiet_rise(Phase::anti_phase));
    EXPECT_EQ(run.far.count, 2);
    EXPECT_TRUE(run.double_edge);
}

TEST(BenchMeasure, SecondCrossingOnDataNetPicksByArc) {
    config::Net net = clock_net();
    net.net_class = "data";
    Measured late = measure(wave(double_edge), context(), net, quiet_rise(Phase::anti_phase));
    Measured early = measure(wave(double_edge), context(), net, quiet_rise(Phase::in_phase));
    EXPECT_FALSE(late.double_edge);
    EXPECT_NEAR(late.delay, 396 * ps - 312.5 * ps, 1e-3 * ps);
    EXPECT_NEAR(early.delay, 340 * ps - 312.5 * ps, 1e-3 * ps);
}

TEST(BenchMeasure, NoCrossingIsNamedError) {
    config::Net net = clock_net();
    std::string message =
        error_of([&] { measure(wave([](double) { return 0.05; }), context(), net, quiet_rise(Phase::anti_phase)); });
    EXPECT_TRUE(contains(message, "never crosses")) << message;
    EXPECT_TRUE(contains(message, "clk_test")) << message;
    EXPECT_TRUE(contains(message, "v(v2)")) << message;
}

TEST(BenchMeasure, UnsettledReceiverIsError) {
    config::Net net = clock_net();
    auto sagging = [](double t) { return t < 500 * ps ? ramp(t, 330 * ps, 20 * ps) : 0.6; };
    std::string message = error_of([&] { measure(wave(sagging), context(), net, quiet_rise(Phase::anti_phase)); });
    EXPECT_TRUE(contains(message, "clk_test quiet rise anti_phase")) << message;
    EXPECT_TRUE(contains(message, "not settled")) << message;
    EXPECT_TRUE(contains(message, "0.6")) << message;
}

TEST(BenchMeasure, MissingProbeIsError) {
    config::Net net = clock_net();
    spice::Waveform broken = wave([](double t) { return ramp(t, 330 * ps, 20 * ps); });
    broken.names[6] = "v(elsewhere)";
    std::string message = error_of([&] { measure(broken, context(), net, quiet_rise(Phase::anti_phase)); });
    EXPECT_TRUE(contains(message, "clk_test quiet rise anti_phase")) << message;
    EXPECT_TRUE(contains(message, "v(v2)")) << message;

    spice::Waveform glitch_wave = wave(glitch_signals(false, 0));
    glitch_wave.names[6] = "v(elsewhere)";
    message = error_of([&] { measure(glitch_wave, context(), net, glitch(false)); });
    EXPECT_TRUE(contains(message, "clk_test glitch held_low")) << message;
    EXPECT_TRUE(contains(message, "v(v2)")) << message;
}

// Start level before the edge

TEST(BenchMeasure, StartLevelJustInsideToleranceAccepted) {
    config::Net net = clock_net();
    for (Edge edge : {Edge::rise, Edge::fall}) {
        Measured run = measure(quiet_with_start_offset(edge, 0.099 * vdd), context(), net, quiet(edge));
        EXPECT_EQ(run.far.count, 1) << spice::edge_name(edge);
        EXPECT_NEAR(run.delay, 340 * ps - 312.5 * ps, 1e-3 * ps) << spice::edge_name(edge);
    }
}

TEST(BenchMeasure, StartLevelJustPastToleranceIsError) {
    config::Net net = clock_net();
    for (Edge edge : {Edge::rise, Edge::fall}) {
        std::string message =
            error_of([&] { measure(quiet_with_start_offset(edge, 0.101 * vdd), context(), net, quiet(edge)); });
        EXPECT_TRUE(contains(message, std::string("clk_test quiet ") + spice::edge_name(edge))) << message;
        EXPECT_TRUE(contains(message, "before the edge, not at its start level")) << message;
    }
}

// Held level of a glitch case

TEST(BenchMeasure, HeldLevelJustInsideToleranceAccepted) {
    config::Net net = clock_net();
    for (bool held_high : {false, true}) {
        Measured run = measure(wave(glitch_signals(held_high, 0.099 * vdd)), context(), net, glitch(held_high));
        double expected = (held_high ? -1 : 1) * (0.099 * vdd + 0.2);
        EXPECT_NEAR(run.peak_far, expected, 1e-9) << "held high " << held_high;
        EXPECT_NEAR(run.peak_near, expected, 1e-9) << "held high " << held_high;
    }
}

TEST(BenchMeasure, HeldLevelJustPastToleranceIsError) {
    config::Net net = clock_net();
    for (bool held_high : {false, true}) {
        std::string message =
            error_of([&] { measure(wave(glitch_signals(held_high, 0.101 * vdd)), context(), net, glitch(held_high)); });
        EXPECT_TRUE(contains(message, std::string("clk_test glitch held_") + (held_high ? "high" : "low")))
            << message;
        EXPECT_TRUE(contains(message, "not at its held level")) << message;
    }
}

// Settled level at the end of the run

TEST(BenchMeasure, SettledJustPastSlewLevelAccepted) {
    config::Net net = clock_net();
    Measured rise = measure(quiet_ending_at(Edge::rise, 0.9 * vdd + 0.001 * vdd), context(), net, quiet(Edge::rise));
    Measured fall = measure(quiet_ending_at(Edge::fall, 0.1 * vdd - 0.001 * vdd), context(), net, quiet(Edge::fall));
    EXPECT_NEAR(rise.delay, 340 * ps - 312.5 * ps, 1e-3 * ps);
    EXPECT_NEAR(fall.delay, 340 * ps - 312.5 * ps, 1e-3 * ps);
}

TEST(BenchMeasure, SettledJustShortOfSlewLevelIsError) {
    config::Net net = clock_net();
    std::string message = error_of(
        [&] { measure(quiet_ending_at(Edge::rise, 0.9 * vdd - 0.001 * vdd), context(), net, quiet(Edge::rise)); });
    EXPECT_TRUE(contains(message, "clk_test quiet rise")) << message;
    EXPECT_TRUE(contains(message, "not settled")) << message;

    message = error_of(
        [&] { measure(quiet_ending_at(Edge::fall, 0.1 * vdd + 0.001 * vdd), context(), net, quiet(Edge::fall)); });
    EXPECT_TRUE(contains(message, "clk_test quiet fall")) << message;
    EXPECT_TRUE(contains(message, "not settled")) << message;
}

// Driver and aggressor inputs

TEST(BenchMeasure, DriverInputCrossingTwiceIsError) {
    config::Net net = clock_net();
    Signals signals;
    signals.input = [](double t) {
        if (t < 340 * ps) return ramp(t, 300 * ps, 25 * ps);
        if (t < 360 * ps) return vdd - ramp(t, 340 * ps, 10 * ps);
        return ramp(t, 360 * ps, 10 * ps);
    };
    signals.far = [](double t) { return ramp(t, 330 * ps, 20 * ps); };
    std::string message = error_of([&] { measure(wave(signals), context(), net, quiet_rise(Phase::anti_phase)); });
    EXPECT_TRUE(contains(message, "clk_test quiet rise anti_phase")) << message;
    EXPECT_TRUE(contains(message, "v(vin)")) << message;
    EXPECT_TRUE(contains(message, "2 times")) << message;
}

TEST(BenchMeasure, AggressorInputNeverCrossingIsError) {
    config::Net net = clock_net();
    Case item = Case::coupled(Edge::rise, Phase::anti_phase, 20 * ps, 0.7, 0, 600 * ps);
    for (const char* silent : {"v(ina)", "v(inb)"}) {
        Signals signals;
        signals.aggressor_a = std::string(silent) == "v(ina)" ? flat(vdd) : falling(300 * ps, 25 * ps);
        signals.aggressor_b = std::string(silent) == "v(inb)" ? flat(vdd) : falling(300 * ps, 25 * ps);
        signals.aggressor_middle = falling(305 * ps, 30 * ps);
        signals.far = [](double t) { return ramp(t, 330 * ps, 20 * ps); };
        std::string message = error_of([&] { measure(wave(signals), context(), net, item); });
        EXPECT_TRUE(contains(message, "clk_test coupled rise anti_phase")) << message;
        EXPECT_TRUE(contains(message, silent)) << message;
        EXPECT_TRUE(contains(message, "0 times")) << message;
    }
}

// Skew error

TEST(BenchMeasure, SkewErrorTakesLargerAggressorInBothOrders) {
    Measured run;
    run.item = Case::coupled(Edge::rise, Phase::anti_phase, 20 * ps, 0.7, 10 * ps, 600 * ps);
    run.victim_input = 300 * ps;

    run.aggressor_a = 310.7 * ps;
    run.aggressor_b = 310.3 * ps;
    EXPECT_NEAR(skew_error(run), 0.7 * ps, 1e-6 * ps);

    run.aggressor_a = 310.3 * ps;
    run.aggressor_b = 310.7 * ps;
    EXPECT_NEAR(skew_error(run), 0.7 * ps, 1e-6 * ps);

    // early by more than the other is late
    run.aggressor_a = 309.1 * ps;
    EXPECT_NEAR(skew_error(run), 0.9 * ps, 1e-6 * ps);
    run.aggressor_a = 310.7 * ps;
    run.aggressor_b = 309.1 * ps;
    EXPECT_NEAR(skew_error(run), 0.9 * ps, 1e-6 * ps);
}

TEST(BenchMeasure, GlitchSkewErrorIsBMinusA) {
    Measured run;
    run.item = Case::glitch(false, true, 20 * ps, 0.7, -20 * ps, 600 * ps);
    run.aggressor_a = 312.5 * ps;
    run.aggressor_b = 292.9 * ps;
    EXPECT_NEAR(skew_error(run), 0.4 * ps, 1e-6 * ps);
    run.aggressor_b = 292.1 * ps;
    EXPECT_NEAR(skew_error(run), 0.4 * ps, 1e-6 * ps);
}

// Double edge on a reset pin

TEST(BenchMeasure, SecondCrossingOnResetPinIsFailure) {
    config::Net net = clock_net();
    net.net_class = "reset";
    Measured run = measure(wave(double_edge), context(), net, quiet_rise(Phase::anti_phase));
    EXPECT_EQ(run.far.count, 2);
    EXPECT_TRUE(run.double_edge);
    EXPECT_EQ(run.delay, 0);
    EXPECT_EQ(run.slew, 0);

    // written as a failure of the reset pin, with no delay point
    EdgeRecord edge;
    edge.net = &net;
    edge.anti_phase.phase = Phase::anti_phase;
    edge.anti_phase.sweep = {run};
    std::vector<Failure> found = failures(edge, "tt");
    ASSERT_EQ(found.size(), 1u);
    EXPECT_EQ(found[0].pin, "reset");
    EXPECT_EQ(found[0].net, "clk_test");
    EXPECT_EQ(found[0].arc, "rise/anti_phase");
    EXPECT_EQ(found[0].crossings, 2);
    EXPECT_TRUE(edge.anti_phase.delays().empty());

    // the same waveform on a data net is a delay, the last crossing for anti-phase
    net.net_class = "data";
    Measured data = measure(wave(double_edge), context(), net, quiet_rise(Phase::anti_phase));
    EXPECT_FALSE(data.double_edge);
    EXPECT_EQ(data.far.count, 2);
    EXPECT_NEAR(data.delay, 396 * ps - 312.5 * ps, 1e-3 * ps);
    edge.anti_phase.sweep = {data};
    EXPECT_TRUE(failures(edge, "tt").empty());
    EXPECT_EQ(edge.anti_phase.delays().size(), 1u);
}

// Aggressor ramps against the settling interval

TEST(BenchMeasure, AggressorRampsJustAfterDriverSettlesAccepted) {
    config::Net net = clock_net();
    for (double ramp_start : {150.01 * ps, 200 * ps})
        for (Phase phase : {Phase::in_phase, Phase::anti_phase}) {
            Measured run = measure(coupled_ramps(phase, ramp_start, ramp_start), settling_context(), net,
                                   coupled_rise(phase, ramp_start));
            EXPECT_NEAR(run.skew, ramp_start + 12.5 * ps - 312.5 * ps, 1e-3 * ps) << phase_name(phase);
            EXPECT_NEAR(run.delay, 340 * ps - 312.5 * ps, 1e-3 * ps) << phase_name(phase);
        }
}

TEST(BenchMeasure, AggressorRampsJustBeforeDriverSettlesAreError) {
    config::Net net = clock_net();
    for (Phase phase : {Phase::in_phase, Phase::anti_phase}) {
        std::string message = error_of([&] {
            measure(coupled_ramps(phase, 149.99 * ps, 149.99 * ps), settling_context(), net,
                    coupled_rise(phase, 149.99 * ps));
        });
        EXPECT_TRUE(contains(message, std::string("clk_test coupled rise ") + phase_name(phase))) << message;
        EXPECT_TRUE(contains(message, "the aggressor ramps start at 149.99 ps")) << message;
        EXPECT_TRUE(contains(message, "before the driver has settled at 150.00 ps")) << message;
    }
}

TEST(BenchMeasure, EarlierAggressorDecidesInEitherOrder) {
    config::Net net = clock_net();
    Case item = coupled_rise(Phase::anti_phase, 149.99 * ps);
    std::string message = error_of(
        [&] { measure(coupled_ramps(Phase::anti_phase, 149.99 * ps, 280 * ps), settling_context(), net, item); });
    EXPECT_TRUE(contains(message, "start at 149.99 ps")) << message;

    item = coupled_rise(Phase::anti_phase, 280 * ps);
    message = error_of(
        [&] { measure(coupled_ramps(Phase::anti_phase, 280 * ps, 149.99 * ps), settling_context(), net, item); });
    EXPECT_TRUE(contains(message, "start at 149.99 ps")) << message;
}

TEST(BenchMeasure, GlitchAggressorRampBeforeDriverSettlesIsError) {
    config::Net net = clock_net();
    for (double ramp_b : {149.99 * ps, 150.01 * ps}) {
        Signals signals;
        signals.input = flat(0);
        signals.aggressor_a = rising(300 * ps, 25 * ps);
        signals.aggressor_b = rising(ramp_b, 25 * ps);
        signals.aggressor_middle = rising(ramp_b + 5 * ps, 30 * ps);
        signals.far = [](double t) { return 0.2 * std::clamp((t - 310 * ps) / (20 * ps), 0.0, 1.0); };
        Case item = Case::glitch(false, true, 20 * ps, 0.7, ramp_b - 300 * ps, 600 * ps);
        if (ramp_b > 150 * ps) {
            Measured run = measure(wave(signals), settling_context(), net, item);
            EXPECT_NEAR(run.skew, ramp_b - 300 * ps, 1e-3 * ps);
            EXPECT_NEAR(run.peak_far, 0.2, 1e-9);
            continue;
        }
        std::string message = error_of([&] { measure(wave(signals), settling_context(), net, item); });
        EXPECT_TRUE(contains(message, "clk_test glitch held_low")) << message;
        EXPECT_TRUE(contains(message, "before the driver has settled at 150.00 ps")) << message;
    }
}

// Driver input edge against the victim edge at the receiver

TEST(BenchMeasure, InvertingAndFallingClockDriversMeasureTheVictimEdge) {
    config::Net inverter = clock_net();
    inverter.driver.inverting = true;
    config::Net falling_clock = clock_net();
    falling_clock.net_class = "data";
    falling_clock.driver.kind = "flop_fall";
    falling_clock.driver.data = "D";
    falling_clock.driver.inverting = true;

    struct Expected {
        const config::Net& net;
        Edge victim, input;
    };
    const Expected cases[] = {{inverter, Edge::rise, Edge::fall},
                              {inverter, Edge::fall, Edge::rise},
                              {falling_clock, Edge::rise, Edge::fall},
                              {falling_clock, Edge::fall, Edge::fall}};
    for (const Expected& expected : cases) {
        Signals signals;
        signals.input = expected.input == Edge::rise ? rising(300 * ps, 25 * ps) : falling(300 * ps, 25 * ps);
        signals.far = expected.victim == Edge::rise ? rising(330 * ps, 20 * ps) : falling(330 * ps, 20 * ps);
        std::string where = expected.net.driver.kind + " " + spice::edge_name(expected.victim);
        Measured run = measure(wave(signals), context(), expected.net, quiet(expected.victim));
        EXPECT_NEAR(run.victim_input, 312.5 * ps, 1e-3 * ps) << where;
        EXPECT_NEAR(run.delay, 340 * ps - 312.5 * ps, 1e-3 * ps) << where;
        EXPECT_NEAR(run.slew, 16 * ps, 1e-3 * ps) << where;

        // the input making the victim's own edge never crosses in the asked direction
        if (expected.input != expected.victim) {
            signals.input = expected.victim == Edge::rise ? rising(300 * ps, 25 * ps) : falling(300 * ps, 25 * ps);
            std::string message =
                error_of([&] { measure(wave(signals), context(), expected.net, quiet(expected.victim)); });
            EXPECT_TRUE(contains(message, "v(vin)")) << where << ": " << message;
            EXPECT_TRUE(contains(message, "0 times")) << where << ": " << message;
        }
    }
}
