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

bool ends_with(const std::string& text, const std::string& tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

// Every kind of deck of a net: lumped and coupled-net quiet decks of both edges, a coupled and a grounded
// case, and a glitch at each held level
std::vector<std::string> decks_of(const config::Net& net) {
    DeckContext coupled = coupled_net_context(repository_config(), hand_made_kit(repository_config()));
    DeckContext lumped = lumped_load_context(repository_config(), hand_made_kit(repository_config()));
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
    DeckContext context = coupled_net_context(repository_config(), hand_made_kit(repository_config()));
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
