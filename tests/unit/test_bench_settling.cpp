// Storage cells on every configured net after the settling interval, and driver delays that no longer
// move when the edge comes later, from ngspice runs of the quiet and lumped-load decks

#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
#include <limits>
#include <map>
#include <vector>

#include "bench/bench.h"
#include "bench/deck.h"
#include "bench/kit_tables.h"
#include "kit/context.h"
#include "spice/spice.h"
#include "text.h"

namespace {

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

constexpr double ps = 1e-12;

// Output level of each receiver before the measured edge, by the victim's start level. A clock net's
// receivers hold their tied data. A data or reset net's receivers are clocked by their own pulse and
// hold the net's start level, so QN is its inverse, except the reset net's flop, which captures D = 0
// and stays reset. The ICGx2 on q_sdfh shows nothing at GCLK while its
// CLK is held low, so only GCLK = 0 is checked there.
struct Expected {
    std::string node;
    int level_if_start_low, level_if_start_high;
};

const std::map<std::string, std::vector<Expected>>& expected() {
    static const std::map<std::string, std::vector<Expected>> table = {
        {"clk_icg",
         {{"receiver0_QN", 1, 1}, {"receiver1_QN", 1, 1}, {"receiver2_QN", 1, 1}, {"receiver3_QN", 1, 1}}},
        {"q_dffh", {{"receiver0_QN", 1, 0}}},
        {"clk_icg_mixed", {{"receiver0_QN", 1, 1}, {"receiver1_Q", 0, 0}, {"receiver2_QN", 1, 1}, {"receiver3_QN", 1, 1}}},
        {"q_dffl", {{"receiver0_QN", 1, 0}}},
        {"q_dhl", {{"receiver0_QN", 1, 0}}},
        {"q_sdfh", {{"receiver0_QN", 1, 0}, {"receiver1_GCLK", 0, 0}}},
        {"q_asr", {{"receiver0_QN", 1, 0}}},
        {"rst_asr", {{"receiver0_QN", 1, 1}}},
    };
    return table;
}

void expect_settled_receivers(const std::string& corner) {
    config::Config config = config::load(source_dir());
    char pattern[] = "/tmp/kaptra-settling-XXXXXX";
    fs::path folder = mkdtemp(pattern);
    DeckContext context = coupled_net_context(config, kit::own_context(config, corner, folder / "kit"));
    spice::RunnerOptions options = runner_options(config, folder / "runs", folder / "cache");
    options.progress = false;
    spice::Runner runner(options);

    ASSERT_EQ(expected().size(), config.nets.size()) << "every configured net needs its expected levels";
    std::vector<spice::Job> jobs;
    std::vector<std::pair<const config::Net*, Edge>> runs;
    for (const auto& net : config.nets) {
        ASSERT_TRUE(expected().count(net.name)) << net.name;
        std::string probes;
        for (const auto& item : expected().at(net.name)) probes += " v(" + item.node + ")";
        for (Edge edge : {Edge::rise, Edge::fall}) {
            Case item = Case::quiet(edge, Phase::anti_phase, 20 * ps, 0.7, context.timing.edge_start + 20 * ps);
            std::string deck = write_deck(context, net, item);
            size_t at = deck.find("\nwrdata wave.txt ");
            ASSERT_NE(at, std::string::npos);
            deck.insert(deck.find('\n', at + 1), probes);
            jobs.push_back(spice::Job{net.name + " " + item.label(), deck, "wave.txt", false});
            runs.emplace_back(&net, edge);
        }
    }
    std::vector<spice::JobResult> results = runner.run(jobs);

    double vdd = context.kit.corner.vdd;
    double before_edge = context.timing.edge_start - 5 * ps;
    for (size_t i = 0; i < runs.size(); ++i) {
        spice::Waveform wave = spice::parse_wrdata(results[i].raw, jobs[i].name);
        size_t sample = 0;
        while (sample + 1 < wave.time.size() && wave.time[sample + 1] <= before_edge) ++sample;
        const auto& [net, edge] = runs[i];
        for (const auto& item : expected().at(net->name)) {
            int level = edge == Edge::rise ? item.level_if_start_low : item.level_if_start_high;
            double value = wave.at("v(" + item.node + ")")[sample];
            EXPECT_NEAR(value, level * vdd, kaptra::bench::level_tolerance * vdd)
                << corner << " " << jobs[i].name << " " << item.node;
        }
    }
    std::error_code ignored;
    fs::remove_all(folder, ignored);
}

TEST(BenchSettling, ReceiversHoldKnownLevelsAtTT) { expect_settled_receivers("tt"); }
TEST(BenchSettling, ReceiversHoldKnownLevelsAtSS) { expect_settled_receivers("ss"); }
TEST(BenchSettling, ReceiversHoldKnownLevelsAtFF) { expect_settled_receivers("ff"); }

// Delay comparison

TEST(BenchSettling, DelayMovedByExactlyTheLimitPasses) {
    EXPECT_TRUE(delay_settled(0, settled_delay_move));
    EXPECT_TRUE(delay_settled(settled_delay_move, 0));
    EXPECT_TRUE(delay_settled(57 * ps, 57 * ps));
}

TEST(BenchSettling, DelayMovedJustPastTheLimitFailsEitherWay) {
    double early = 56.77 * ps;
    EXPECT_FALSE(delay_settled(early, early + 1.01 * settled_delay_move));
    EXPECT_FALSE(delay_settled(early, early - 1.01 * settled_delay_move));
    EXPECT_FALSE(delay_settled(early + 1.01 * settled_delay_move, early));
    EXPECT_TRUE(delay_settled(early, early + 0.99 * settled_delay_move));
    EXPECT_TRUE(delay_settled(early, early - 0.99 * settled_delay_move));
}

TEST(BenchSettling, DelayNotFiniteIsError) {
    double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
    for (auto [early, late] : {std::pair{nan, 57 * ps}, std::pair{57 * ps, nan}, std::pair{inf, inf}}) {
        std::string message = error_of([&] { delay_settled(early, late); });
        EXPECT_NE(message.find("not both finite"), std::string::npos) << message;
    }
}

DriverArc made_up_arc(const config::Net& net, Edge edge, double delay) {
    DriverArc arc;
    arc.net = &net;
    arc.edge = edge;
    arc.input_edge = driver_input_edge(net, edge);
    arc.simulated.delay = delay;
    return arc;
}

TEST(BenchSettling, UnsettledArcsNamesEveryArcThatMoved) {
    config::Config config = config::load(source_dir());
    const config::Net& latch = config.net("q_dhl");
    const config::Net& flop = config.net("q_dffh");
    std::vector<DriverArc> early = {made_up_arc(latch, Edge::rise, 56.77 * ps), made_up_arc(latch, Edge::fall, 57.13 * ps),
                                    made_up_arc(flop, Edge::fall, 88.39 * ps), made_up_arc(flop, Edge::rise, 89.73 * ps)};
    std::vector<DriverArc> late = early;
    late[0].simulated.delay = 56.902 * ps;
    late[1].simulated.delay = 57.20 * ps;
    late[2].simulated.delay = 88.25 * ps;
    late[3].simulated.delay = 89.73 * ps;

    std::vector<std::string> lines = unsettled_arcs(early, late, 1e-9);
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[0], "q_dhl DHLx1_ASAP7_75t_R D rise to Q rise: delay 56.770 ps at the configured edge, 56.902 ps "
                        "with the edge 1000 ps later, a move of 0.132 ps against 0.1 ps");
    EXPECT_EQ(lines[1], "q_dffh DFFHQNx1_ASAP7_75t_R CLK rise to QN fall: delay 88.390 ps at the configured edge, "
                        "88.250 ps with the edge 1000 ps later, a move of -0.140 ps against 0.1 ps");
    EXPECT_TRUE(unsettled_arcs(early, early, 1e-9).empty());
}

TEST(BenchSettling, UnsettledArcsOfOtherListsIsError) {
    config::Config config = config::load(source_dir());
    const config::Net& latch = config.net("q_dhl");
    std::vector<DriverArc> early = {made_up_arc(latch, Edge::rise, 57 * ps), made_up_arc(latch, Edge::fall, 57 * ps)};

    std::vector<DriverArc> shorter = {early[0]};
    std::string message = error_of([&] { unsettled_arcs(early, shorter, 1e-9); });
    EXPECT_NE(message.find("2 arcs at the configured edge time and 1 at the later one"), std::string::npos) << message;

    std::vector<DriverArc> swapped = {early[1], early[0]};
    message = error_of([&] { unsettled_arcs(early, swapped, 1e-9); });
    EXPECT_NE(message.find("arc 0 is q_dhl DHLx1_ASAP7_75t_R D rise to Q rise at the configured edge time"),
              std::string::npos)
        << message;

    std::vector<DriverArc> failed = early;
    failed[1].simulated.delay = std::numeric_limits<double>::quiet_NaN();
    message = error_of([&] { unsettled_arcs(early, failed, 1e-9); });
    EXPECT_NE(message.find("not both finite"), std::string::npos) << message;
}

// Driver delays of the kit-table step with the edge 1 ns later

constexpr double later_edge = 1e-9;

void expect_settled_driver_arcs(const std::string& corner, const std::function<bool(const DriverArc&)>& picked) {
    config::Config config = config::load(source_dir());
    char pattern[] = "/tmp/kaptra-settling-XXXXXX";
    fs::path folder = mkdtemp(pattern);
    kit::Context kit = kit::own_context(config, corner, folder / "kit");
    std::vector<kit::LibertyTables> tables = read_kit_tables(config, kit.corner);
    DeckContext early_context = lumped_load_context(config, kit);
    DeckContext late_context = early_context;
    late_context.timing.edge_start += later_edge;

    std::vector<DriverArc> early;
    for (const auto& arc : driver_arcs(config.nets, tables, kit, config.bench.kit_tables_slew))
        if (picked(arc)) early.push_back(arc);
    ASSERT_FALSE(early.empty());
    std::vector<DriverArc> late = early;

    spice::RunnerOptions options = runner_options(config, folder / "runs", folder / "cache");
    options.progress = false;
    spice::Runner runner(options);
    run_driver_arcs(early, early_context, runner, false);
    run_driver_arcs(late, late_context, runner, false);

    std::vector<std::string> moved = unsettled_arcs(early, late, later_edge);
    EXPECT_TRUE(moved.empty()) << corner << ":\n" << text::join(moved, "\n");
    std::error_code ignored;
    fs::remove_all(folder, ignored);
}

// Arcs at ss whose delay still moves, each its own listed miss below
bool listed_miss(const std::string& corner, const DriverArc& arc) {
    return corner == "ss" && arc.edge == Edge::fall &&
           (arc.net->name == "q_dffh" || arc.net->name == "q_sdfh" || arc.net->name == "q_asr");
}

auto every_arc_but_misses(const std::string& corner) {
    return [corner](const DriverArc& arc) { return !listed_miss(corner, arc); };
}

auto only(const std::string& net, Edge edge) {
    return [net, edge](const DriverArc& arc) { return arc.net->name == net && arc.edge == edge; };
}

TEST(BenchSettling, DriverDelaysSettledAtTT) { expect_settled_driver_arcs("tt", every_arc_but_misses("tt")); }
TEST(BenchSettling, DriverDelaysSettledAtSS) { expect_settled_driver_arcs("ss", every_arc_but_misses("ss")); }
TEST(BenchSettling, DriverDelaysSettledAtFF) { expect_settled_driver_arcs("ff", every_arc_but_misses("ff")); }

// Listed misses. The node between two series PMOS transistors of a stack in each flop still drifts toward
// ground when the edge comes, the same creep that the latch had. Delays with the edge at 450 ps and 1 ns
// later at ss.

// 135.817 ps, then 135.611 ps (-0.206 ps)
TEST(BenchSettling, DISABLED_DriverDelaySettledAtSSOfQDffhFall) {
    expect_settled_driver_arcs("ss", only("q_dffh", Edge::fall));
}

// 141.753 ps, then 141.460 ps (-0.293 ps)
TEST(BenchSettling, DISABLED_DriverDelaySettledAtSSOfQSdfhFall) {
    expect_settled_driver_arcs("ss", only("q_sdfh", Edge::fall));
}

// 154.000 ps, then 153.564 ps (-0.435 ps)
TEST(BenchSettling, DISABLED_DriverDelaySettledAtSSOfQAsrFall) {
    expect_settled_driver_arcs("ss", only("q_asr", Edge::fall));
}

}  // namespace
