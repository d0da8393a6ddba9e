// How each deck starts: the transparent latch at the operating point, every other driver with uic

#include "support.h"

#include <gtest/gtest.h>

#include <sstream>
#include <string>
#include <vector>

#include "bench/deck.h"
#include "config/config.h"

namespace {

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

constexpr double ps = 1e-12;

const config::Config& repository_config() {
    static const config::Config config = config::load(source_dir());
    return config;
}

kit::Context hand_made_kit() {
    kit::Context kit;
    kit.corner = repository_config().kit.corner("tt");
    kit.setup = ".include models.pm\n.temp 25\n.include cells.sp";
    auto add = [&](const std::string& name, std::vector<std::string> ports) {
        kit.cells[name] = kit::Subcircuit{name, std::move(ports)};
    };
    add("ICGx2_ASAP7_75t_R", {"VSS", "VDD", "ENA", "SE", "CLK", "GCLK"});
    add("DFFHQNx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "QN"});
    add("BUFx4f_ASAP7_75t_R", {"VSS", "VDD", "A", "Y"});
    add("INVx2_ASAP7_75t_R", {"VSS", "VDD", "A", "Y"});
    add("DFFLQNx2_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "QN"});
    add("DHLx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "Q"});
    add("SDFHx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "SE", "D", "SI", "QN"});
    add("DFFASRHQNx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"});
    kit.thresholds = seq_rvt_thresholds();
    kit.wire.layers["M2"] = kit::LayerRC{"M2", 46.2311, 0.184542e-15};
    return kit;
}

std::vector<std::string> lines_starting(const std::string& text, const std::string& prefix) {
    std::vector<std::string> found;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        if (line.rfind(prefix, 0) == 0) found.push_back(line);
    return found;
}

bool ends_with(const std::string& text, const std::string& tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

// Every kind of deck of a net: lumped and coupled-net quiet decks of both edges, a coupled and a grounded
// case, and a glitch at each held level
std::vector<std::string> decks_of(const config::Net& net) {
    DeckContext coupled = coupled_net_context(repository_config(), hand_made_kit());
    DeckContext lumped = lumped_load_context(repository_config(), hand_made_kit());
    double stop = coupled.timing.edge_start + coupled.timing.quiet_after;
    std::vector<std::string> decks;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        decks.push_back(write_lumped_deck(lumped, net, Case::quiet(edge, Phase::anti_phase, 20 * ps, 0.5, stop), 8e-15));
        decks.push_back(write_deck(coupled, net, Case::quiet(edge, Phase::in_phase, 20 * ps, 0.7, stop)));
        decks.push_back(write_deck(coupled, net, Case::coupled(edge, Phase::anti_phase, 20 * ps, 0.7, 10 * ps, stop)));
        decks.push_back(write_deck(coupled, net, Case::grounded(edge, 20 * ps, 0.7, 2, stop)));
    }
    for (bool held_high : {false, true})
        decks.push_back(write_deck(coupled, net, Case::glitch(held_high, !held_high, 20 * ps, 0.7, 0, stop)));
    return decks;
}

TEST(BenchStart, OnlyTheLatchStartsAtTheOperatingPoint) {
    for (const auto& net : repository_config().nets)
        EXPECT_EQ(starts_at_operating_point(net), net.name == "q_dhl") << net.name;

    config::Net gate = repository_config().net("q_dhl");
    gate.driver.kind = "gate";
    EXPECT_FALSE(starts_at_operating_point(gate));
}

TEST(BenchStart, LatchDecksHaveNoUicAndMoreDcIterations) {
    for (const std::string& deck : decks_of(repository_config().net("q_dhl"))) {
        std::string title = deck.substr(0, deck.find('\n'));
        EXPECT_EQ(lines_starting(deck, ".options"), (std::vector<std::string>{".options abstol=1e-10 itl1=1000"}))
            << title;
        auto tran = lines_starting(deck, ".tran");
        ASSERT_EQ(tran.size(), 1u) << title;
        EXPECT_TRUE(ends_with(tran[0], " 0 1e-12")) << tran[0];
    }
}

TEST(BenchStart, LatchInputHoldsItsStartLevelUntilTheEdge) {
    DeckContext context = coupled_net_context(repository_config(), hand_made_kit());
    const config::Net& net = repository_config().net("q_dhl");
    double stop = context.timing.edge_start + context.timing.quiet_after;
    EXPECT_EQ(driver_stimulus(context, net, Case::quiet(Edge::rise, Phase::anti_phase, 20 * ps, 0.7, stop)).input,
              "0 0 4.5e-10 0 4.75e-10 0.7");
    EXPECT_EQ(driver_stimulus(context, net, Case::quiet(Edge::fall, Phase::anti_phase, 20 * ps, 0.7, stop)).input,
              "0 0.7 4.5e-10 0.7 4.75e-10 0");
    EXPECT_EQ(driver_stimulus(context, net, Case::glitch(true, false, 20 * ps, 0.7, 0, stop)).input, "0 0.7");
    EXPECT_EQ(driver_stimulus(context, net, Case::glitch(false, true, 20 * ps, 0.7, 0, stop)).input, "0 0");
}

TEST(BenchStart, EveryOtherDeckKeepsUicAndItsOptions) {
    for (const auto& net : repository_config().nets) {
        if (net.name == "q_dhl") continue;
        for (const std::string& deck : decks_of(net)) {
            std::string title = deck.substr(0, deck.find('\n'));
            EXPECT_EQ(lines_starting(deck, ".options"), (std::vector<std::string>{".options abstol=1e-10"})) << title;
            auto tran = lines_starting(deck, ".tran");
            ASSERT_EQ(tran.size(), 1u) << title;
            EXPECT_TRUE(ends_with(tran[0], " 0 1e-12 uic")) << tran[0];
        }
    }
}

}  // namespace
