// Storage cells on every configured net after the settling interval, from ngspice runs of the quiet decks

#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <map>
#include <vector>

#include "bench/bench.h"
#include "bench/deck.h"
#include "kit/context.h"
#include "spice/spice.h"

namespace {

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

constexpr double ps = 1e-12;

// Output level of each receiver before the measured edge, by the victim's start level. A clock net's
// receivers hold their tied data. A data or reset net's receivers are clocked by their own pulse and
// hold the net's start level, so QN is its inverse. The ICGx2 on q_sdfh shows nothing at GCLK while its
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
        {"rst_asr", {{"receiver0_QN", 1, 0}}},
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

}  // namespace
