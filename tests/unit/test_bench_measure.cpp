#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "bench/bench.h"
#include "error.h"

using namespace kaptra;
using namespace kaptra::bench;

namespace {

constexpr double ps = 1e-12;

config::Net clock_net() {
    config::Net net;
    net.name = "clk_test";
    net.net_class = "clock";
    net.layer = "M2";
    net.length_um = 40;
    net.segments = 2;
    net.driver.cell = "ICGx2_ASAP7_75t_R";
    net.driver.kind = "gate";
    net.driver.input = "CLK";
    net.driver.output = "GCLK";
    return net;
}

DeckContext context() {
    DeckContext context;
    context.kit.corner = config::Corner{"tt", "TT", 0.7, 25};
    kit::LibertyHeader& header = context.kit.thresholds;
    header.input_threshold_rise = header.input_threshold_fall = 0.5;
    header.output_threshold_rise = header.output_threshold_fall = 0.5;
    header.slew_lower_rise = header.slew_lower_fall = 0.1;
    header.slew_upper_rise = header.slew_upper_fall = 0.9;
    header.slew_derate = 1;
    context.timing.settle_ramp = 10 * ps;
    context.timing.data_change = 140 * ps;
    context.timing.edge_start = 300 * ps;
    return context;
}

// Piecewise-linear signals on a 0.5 ps grid; the receiver follows far(t)
spice::Waveform wave(const std::function<double(double)>& far) {
    spice::Waveform wave;
    wave.names = {"v(vin)", "v(vdata)", "v(ina)", "v(inb)", "v(v0)", "v(v1)", "v(v2)", "v(a1)"};
    wave.columns.resize(wave.names.size());
    for (double t = 0; t <= 600 * ps; t += 0.5 * ps) {
        wave.time.push_back(t);
        double input = std::clamp((t - 300 * ps) / (25 * ps), 0.0, 1.0) * 0.7;
        double values[] = {input, 0, 0, 0, far(t), far(t), far(t), 0};
        for (size_t i = 0; i < wave.names.size(); ++i) wave.columns[i].push_back(values[i]);
    }
    return wave;
}

double ramp(double t, double start, double length) { return std::clamp((t - start) / length, 0.0, 1.0) * 0.7; }

Case quiet_rise(Phase phase) {
    Case item;
    item.kind = CaseKind::quiet;
    item.edge = Edge::rise;
    item.phase = phase;
    item.slew = 20 * ps;
    item.ratio = 0.7;
    return item;
}

// rises to 0.7 V at 340 ps, falls back below the threshold, and rises again at 400 ps
double double_edge(double t) {
    if (t < 380 * ps) return ramp(t, 330 * ps, 20 * ps);
    if (t < 390 * ps) return 0.7 - 0.5 * (t - 380 * ps) / (10 * ps);
    return std::min(0.2 + 0.5 * (t - 390 * ps) / (20 * ps), 0.7);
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
    try {
        measure(wave([](double) { return 0.05; }), context(), net, quiet_rise(Phase::anti_phase));
        FAIL() << "a receiver that never switches must be an error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("never crosses"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("clk_test"), std::string::npos) << error.what();
    }
}

TEST(BenchMeasure, UnsettledReceiverIsError) {
    config::Net net = clock_net();
    auto sagging = [](double t) { return t < 500 * ps ? ramp(t, 330 * ps, 20 * ps) : 0.6; };
    EXPECT_THROW(measure(wave(sagging), context(), net, quiet_rise(Phase::anti_phase)), Error);
}

TEST(BenchMeasure, MissingProbeIsError) {
    config::Net net = clock_net();
    spice::Waveform broken = wave([](double t) { return ramp(t, 330 * ps, 20 * ps); });
    broken.names[6] = "v(elsewhere)";
    EXPECT_THROW(measure(broken, context(), net, quiet_rise(Phase::anti_phase)), Error);
}
