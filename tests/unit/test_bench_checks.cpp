// Second checks of the bench figures against hand calculations and ngspice's own measurements

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <memory>
#include <regex>
#include <sstream>

#include "ngspice_support.h"
#include "bench/bench.h"
#include "bench/figures.h"
#include "kit/context.h"
#include "config/config.h"
#include "error.h"
#include "spice/measure.h"
#include "spice/spice.h"

using namespace kaptra;
using namespace kaptra::bench;
using kaptra::testing::meas_value;
using kaptra::testing::spice_number;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

struct Shared {
    fs::path folder;
    config::Config config;
    std::unique_ptr<spice::Runner> runner;
    std::unique_ptr<Bench> bench;
};

Shared& shared() {
    static Shared* state = [] {
        auto* created = new Shared;
        char pattern[] = "/tmp/kaptra-checks-XXXXXX";
        created->folder = mkdtemp(pattern);
        created->config = config::load(KAPTRA_SOURCE_DIR);
        DeckContext context = coupled_net_context(created->config, kit::own_context(created->config, "tt", created->folder / "kit"));
        created->runner = std::make_unique<spice::Runner>(
            runner_options(created->config, created->folder / "runs", created->folder / "cache"));
        created->bench = std::make_unique<Bench>(created->config, context, *created->runner, false);
        std::atexit([] {
            std::error_code ignored;
            fs::remove_all(shared().folder, ignored);
        });
        return created;
    }();
    return *state;
}

// Runs a deck in its own folder and returns ngspice's log
std::string run_ngspice(const std::string& name, const std::string& deck) {
    return kaptra::testing::run_ngspice_in(shared().folder / name, shared().runner->spiceinit_text(), deck);
}

// A small deck of kit cells under the bench's models and supply, with one .meas
std::string run_cell_deck(const std::string& name, const std::string& body, const std::string& stop,
                          const std::string& meas) {
    const DeckContext& context = shared().bench->context();
    std::ostringstream deck;
    deck << "* " << name << "\n" << context.kit.setup << "\nvsupply vdd 0 " << context.kit.corner.vdd << "\n" << body
         << ".options abstol=1e-10\n.tran 1p " << stop << " 0 1p uic\n.meas tran " << meas << "\n.end\n";
    return run_ngspice(name, deck.str());
}



std::string insert_before(const std::string& deck, const std::string& marker, const std::string& lines) {
    size_t at = deck.find(marker);
    if (at == std::string::npos) throw Error("deck has no " + marker);
    return deck.substr(0, at) + lines + deck.substr(at);
}

std::string without_lines(const std::string& deck, const std::string& prefix) {
    std::istringstream in(deck);
    std::string line, out;
    while (std::getline(in, line))
        if (line.compare(0, prefix.size(), prefix) != 0) out += line + "\n";
    return out;
}

Case coupled(Edge edge, Phase phase, double skew) {
    Case item;
    item.kind = CaseKind::coupled;
    item.edge = edge;
    item.phase = phase;
    item.slew = 20 * ps;
    item.ratio = 0.7;
    item.skew = skew;
    item.tstop = shared().bench->quiet_stop() + 100 * ps;
    return item;
}

Case glitch(bool held_high, double slew, double skew, double tstop) {
    Case item;
    item.kind = CaseKind::glitch;
    item.held_high = held_high;
    item.aggressors_rise = !held_high;
    item.edge = held_high ? Edge::fall : Edge::rise;
    item.slew = slew;
    item.ratio = 0.7;
    item.skew = skew;
    item.tstop = tstop;
    return item;
}

Measured measure_deck(const config::Net& net, const Case& item, const std::string& deck) {
    spice::Job job{net.name + " " + item.label(), deck, "wave.txt", false};
    auto results = shared().runner->run({job});
    return measure(spice::parse_wrdata(results.front().raw, job.name), shared().bench->context(), net, item);
}

}  // namespace

TEST(BenchChecks, MeasuredSkewFollowsRequestedSkew) {
    const config::Net& net = shared().config.net("clk_icg");
    double stop = shared().bench->quiet_stop() + 100 * ps;
    auto runs = shared().bench->run(net, {coupled(Edge::rise, Phase::anti_phase, 30 * ps),
                                          coupled(Edge::fall, Phase::in_phase, -30 * ps),
                                          glitch(false, 20 * ps, 20 * ps, stop)});
    EXPECT_NEAR(runs[0].aggressor_a - runs[0].victim_input, 30 * ps, 0.05 * ps);
    EXPECT_NEAR(runs[0].aggressor_b - runs[0].victim_input, 30 * ps, 0.05 * ps);
    EXPECT_NEAR(runs[1].aggressor_a - runs[1].victim_input, -30 * ps, 0.05 * ps);
    EXPECT_NEAR(runs[2].aggressor_b - runs[2].aggressor_a, 20 * ps, 0.05 * ps);
}

TEST(BenchChecks, CrossingsAndDelayMatchNgspiceMeas) {
    // anti-phase clk_icg near its edge crosses the receiver threshold twice
    const config::Net& net = shared().config.net("clk_icg");
    const DeckContext& context = shared().bench->context();
    const kit::LibertyHeader& header = context.kit.thresholds;
    double vdd = context.kit.corner.vdd;
    Case item = coupled(Edge::rise, Phase::anti_phase, 22 * ps);

    // levels and search starts as measure() takes them
    std::string input_from = spice_number(context.timing.edge_start - context.timing.settle_ramp);
    std::string far_from = spice_number(context.timing.settled());
    auto trig = [&](const config::Net& driven, Edge edge) {
        Edge input_edge = driver_input_edge(driven, edge);
        return std::string("trig v(vin) val=") + spice_number(header.input_threshold(input_edge) * vdd) + " " +
               spice::edge_name(input_edge) + "=1 td=" + input_from;
    };
    auto at_far = [&](const std::string& far, double level, Edge edge, const std::string& pick) {
        return far + " val=" + spice_number(level) + " " + spice::edge_name(edge) + "=" + pick + " td=" + far_from;
    };

    std::string deck = write_deck(context, net, item);
    std::string far = probes(net).far;
    double far_level = header.input_threshold(item.edge) * vdd;
    std::string when = far + "=" + spice_number(far_level) + " " + spice::edge_name(item.edge);
    std::string meas = ".meas tran cross_first when " + when + "=1 td=" + far_from + "\n" +
                       ".meas tran cross_last when " + when + "=last td=" + far_from + "\n" +
                       ".meas tran delay_first " + trig(net, item.edge) + " targ " +
                       at_far(far, far_level, item.edge, "1") + "\n" +
                       ".meas tran delay_last " + trig(net, item.edge) + " targ " +
                       at_far(far, far_level, item.edge, "last") + "\n";
    std::string log = run_ngspice("meas_crossings", insert_before(deck, ".control", meas));

    Measured measured = measure_deck(net, item, deck);
    ASSERT_GE(measured.far.count, 2) << "the case must cross twice for cross=1 and cross=LAST to differ";
    EXPECT_TRUE(measured.double_edge);
    EXPECT_NEAR(measured.far.first, meas_value(log, "cross_first"), 0.05 * ps);
    EXPECT_NEAR(measured.far.last, meas_value(log, "cross_last"), 0.05 * ps);
    EXPECT_NEAR(measured.far.last - measured.far.first,
                meas_value(log, "delay_last") - meas_value(log, "delay_first"), 0.05 * ps);

    // a data net takes a delay: last crossing for anti-phase, first for in-phase
    const config::Net& data = shared().config.net("q_dffh");
    for (Phase phase : {Phase::anti_phase, Phase::in_phase}) {
        Case data_item = coupled(Edge::rise, phase, 40 * ps);
        data_item.tstop = shared().bench->quiet_stop() + 200 * ps;
        Edge edge = data_item.edge;
        std::string data_deck = write_deck(context, data, data_item);
        std::string pick = phase == Phase::anti_phase ? "last" : "1";
        std::string data_far = probes(data).far;
        double leave = (edge == Edge::rise ? header.slew_lower(edge) : header.slew_upper(edge)) * vdd;
        double arrive = (edge == Edge::rise ? header.slew_upper(edge) : header.slew_lower(edge)) * vdd;
        std::string data_meas =
            ".meas tran delay " + trig(data, edge) + " targ " +
            at_far(data_far, header.input_threshold(edge) * vdd, edge, pick) + "\n" +
            ".meas tran slew trig " + at_far(data_far, leave, edge, pick) + " targ " +
            at_far(data_far, arrive, edge, pick) + "\n";
        std::string data_log = run_ngspice(std::string("meas_delay_") + phase_name(phase),
                                           insert_before(data_deck, ".control", data_meas));
        Measured data_measured = measure_deck(data, data_item, data_deck);
        EXPECT_NEAR(data_measured.delay, meas_value(data_log, "delay"), 0.05 * ps) << phase_name(phase);
        EXPECT_NEAR(data_measured.slew * header.slew_derate, meas_value(data_log, "slew"), 0.05 * ps)
            << phase_name(phase);
    }
}

TEST(BenchChecks, GlitchWithoutDriverMatchesChargeDivider) {
    const config::Net& net = shared().config.net("q_dffh");
    const DeckContext& context = shared().bench->context();
    double vdd = context.kit.corner.vdd;

    // receiver pin capacitance from its charge over a 0 to 0.45 V ramp
    std::string pin_log = run_cell_deck("pin_charge",
                                        "vpin pin 0 pwl(0 0 100p 0 200p 0.45)\n"
                                        "xreceiver 0 vdd 0 pin qn DFFHQNx1_ASAP7_75t_R\n",
                                        "400p", "charge integ i(vpin) from=90p to=400p");
    double pin_cap = std::fabs(meas_value(pin_log, "charge")) / 0.45;
    ASSERT_GT(pin_cap, 0.05 * ff);
    ASSERT_LT(pin_cap, 5 * ff);

    double cint = context.kit.layer(net).capacitance_f_per_um * net.length_um;
    double cc = 0.7 * cint, cground = cint - cc;
    double stop = shared().bench->quiet_stop();
    for (bool held_high : {false, true}) {
        // With no driver the line floats wherever the settling left it, so the excursion is taken from
        // its level when the aggressors start.
        Case item = glitch(held_high, 20 * ps, 0, stop);
        std::string deck = without_lines(write_deck(context, net, item), "xdriver");
        spice::Job job{"no driver", deck, "wave.txt", false};
        spice::Waveform wave = spice::parse_wrdata(shared().runner->run({job}).front().raw, job.name);
        double start = context.timing.edge_start;
        size_t at = std::lower_bound(wave.time.begin(), wave.time.end(), start) - wave.time.begin();
        double expected = (held_high ? -1 : 1) * vdd * cc / (cc + cground + pin_cap);
        for (const std::string& end : {probes(net).near, probes(net).far}) {
            double level = wave.at(end)[at];
            double peak = spice::peak_excursion(wave.time, wave.at(end), level, start);
            std::cout << "charge divider " << end << " held " << (held_high ? "high" : "low") << ": " << peak * 1e3
                      << " mV against " << expected * 1e3 << " mV (pin " << pin_cap / ff << " fF)\n";
            EXPECT_NEAR(peak, expected, 0.03 * std::fabs(expected)) << end << " held " << (held_high ? "high" : "low");
        }
    }
}

TEST(BenchChecks, GlitchWithDriverMatchesOnResistance) {
    const config::Net& net = shared().config.net("clk_icg");
    const DeckContext& context = shared().bench->context();
    double vdd = context.kit.corner.vdd;

    // on-resistance of the held-low driver from a settled run with 5 mV forced at its output
    std::string on_log = run_cell_deck("on_resistance",
                                       "vprobe out 0 5m\nxdriver 0 vdd vdd 0 0 out ICGx2_ASAP7_75t_R\n", "300p",
                                       "current find i(vprobe) at=290p");
    double on_resistance = 5e-3 / std::fabs(meas_value(on_log, "current"));
    ASSERT_GT(on_resistance, 100.0);

    // aggressor lines follow a slow input ramp exactly, so the coupling current is Cc Vdd / t_ramp
    double slew = 2000 * ps;
    Case item = glitch(false, slew, 0, shared().bench->context().timing.edge_start + 3000 * ps);
    std::string deck = write_deck(context, net, item);
    deck = without_lines(without_lines(deck, "xaggressor_a"), "xaggressor_b");
    deck = insert_before(deck, "* coupled lines", "eaggressor_a a0 0 ina 0 1\neaggressor_b b0 0 inb 0 1\n");
    Measured measured = measure_deck(net, item, deck);

    double cc = 0.7 * context.kit.layer(net).capacitance_f_per_um * net.length_um;
    double ramp = ramp_time(context.kit.thresholds, Edge::rise, slew);
    double expected = on_resistance * cc * vdd / ramp;
    std::cout << "slow ramp: near " << measured.peak_near * 1e3 << " mV, far " << measured.peak_far * 1e3
              << " mV, R_on Cc Vdd / t_ramp " << expected * 1e3 << " mV (R_on " << on_resistance << " ohm)\n";
    EXPECT_GT(measured.peak_near, 0);
    EXPECT_NEAR(measured.peak_near, expected, 0.2 * expected);
    EXPECT_GT(measured.peak_far, measured.peak_near);
}

TEST(BenchChecks, GroundedRunAtMeasuredFactorGivesCoupledDelay) {
    const config::Net& net = shared().config.net("clk_icg");
    Bench& bench = *shared().bench;
    double cc = 0.7 * bench.context().kit.layer(net).capacitance_f_per_um * net.length_um;

    std::vector<Case> references;
    for (double k : {0.0, 2.0}) {
        Case grounded;
        grounded.kind = CaseKind::grounded;
        grounded.edge = Edge::rise;
        grounded.slew = 20 * ps;
        grounded.ratio = 0.7;
        grounded.k = k;
        grounded.tstop = bench.quiet_stop();
        references.push_back(grounded);
    }
    references.push_back(Case::quiet(Edge::rise, Phase::anti_phase, 20 * ps, 0.7, bench.quiet_stop()));
    auto runs = bench.run(net, references);
    double s = sensitivity(runs[0].delay, runs[1].delay, cc);

    Case item = coupled(Edge::rise, Phase::anti_phase, 0);
    item.tstop = bench.coupled_stop(runs[2], item);
    Measured coupled_run = bench.run(net, {item}).front();
    ASSERT_FALSE(coupled_run.double_edge);
    double k = switch_factor(coupled_run.delay, runs[0].delay, s, cc);
    ASSERT_GT(k, 1.0) << "anti-phase coupling must slow the victim";

    Case at_factor = references[0];
    at_factor.k = k;
    Measured grounded = bench.run(net, {at_factor}).front();
    std::cout << "k = " << k << ": coupled " << coupled_run.delay / ps << " ps, grounded " << grounded.delay / ps
              << " ps\n";
    EXPECT_NEAR(grounded.delay, coupled_run.delay, std::max(0.05 * coupled_run.delay, 2 * ps));
}

TEST(BenchChecks, BatchStoresEachResultInItsField) {
    const config::Net& clock = shared().config.net("clk_icg");
    const config::Net& data = shared().config.net("q_dffh");
    Bench& bench = *shared().bench;
    double stop = bench.quiet_stop();

    // each case has its own slew, so each field's measured input crossing tells whose waveform it holds
    Measured first, second, third;
    Batch batch;
    batch.add(data, Case::quiet(Edge::fall, Phase::in_phase, 40 * ps, 0.7, stop), third);
    batch.add(clock, Case::quiet(Edge::rise, Phase::anti_phase, 10 * ps, 0.7, stop), first);
    batch.add(clock, Case::grounded(Edge::fall, 20 * ps, 0.7, 1, stop), second);
    EXPECT_EQ(batch.size(), 3u);
    int before = bench.runs();
    batch.run(bench);
    EXPECT_EQ(bench.runs(), before + 3);
    EXPECT_EQ(batch.size(), 0u);

    const DeckContext& context = bench.context();
    struct Expected {
        const Measured& field;
        const config::Net& net;
        std::string label;
    };
    for (const Expected& expected : {Expected{first, clock, "quiet rise anti_phase slew=10ps ratio=0.7"},
                                     Expected{second, clock, "grounded fall k=1 slew=20ps ratio=0.7"},
                                     Expected{third, data, "quiet fall in_phase slew=40ps ratio=0.7"}}) {
        EXPECT_EQ(expected.field.item.label(), expected.label);
        EXPECT_NEAR(expected.field.victim_input, victim_input_crossing(context, expected.net, expected.field.item),
                    0.05 * ps)
            << expected.label;
        EXPECT_GT(expected.field.delay, 0) << expected.label;
    }

    // an empty batch runs nothing
    batch.run(bench);
    EXPECT_EQ(bench.runs(), before + 3);
}
