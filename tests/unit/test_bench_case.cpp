#include "support.h"

#include <gtest/gtest.h>

#include "bench/case.h"

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

namespace {

constexpr double ps = 1e-12;

config::Net gate_net(bool inverting) {
    config::Net net;
    net.name = "gate_test";
    net.driver.kind = "gate";
    net.driver.inverting = inverting;
    return net;
}

config::Net flop_net(bool inverting) {
    config::Net net;
    net.name = "flop_test";
    net.driver.kind = "flop";
    net.driver.inverting = inverting;
    return net;
}

}  // namespace

TEST(BenchCase, Quiet) {
    Case item = Case::quiet(Edge::fall, Phase::in_phase, 20 * ps, 0.7, 800 * ps);
    EXPECT_EQ(item.kind, CaseKind::quiet);
    EXPECT_EQ(item.edge, Edge::fall);
    EXPECT_EQ(item.phase, Phase::in_phase);
    EXPECT_EQ(item.slew, 20 * ps);
    EXPECT_EQ(item.ratio, 0.7);
    EXPECT_EQ(item.skew, 0.0);
    EXPECT_EQ(item.tstop, 800 * ps);
    EXPECT_EQ(item.label(), "quiet fall in_phase slew=20ps ratio=0.7");
}

TEST(BenchCase, Coupled) {
    Case item = Case::coupled(Edge::rise, Phase::anti_phase, 40 * ps, 0.5, -15 * ps, 900 * ps);
    EXPECT_EQ(item.kind, CaseKind::coupled);
    EXPECT_EQ(item.edge, Edge::rise);
    EXPECT_EQ(item.phase, Phase::anti_phase);
    EXPECT_EQ(item.slew, 40 * ps);
    EXPECT_EQ(item.ratio, 0.5);
    EXPECT_EQ(item.skew, -15 * ps);
    EXPECT_EQ(item.tstop, 900 * ps);
    EXPECT_EQ(item.label(), "coupled rise anti_phase slew=40ps ratio=0.5 skew=-15ps");
}

TEST(BenchCase, Grounded) {
    Case item = Case::grounded(Edge::fall, 20 * ps, 0.85, -0.24, 800 * ps);
    EXPECT_EQ(item.kind, CaseKind::grounded);
    EXPECT_EQ(item.edge, Edge::fall);
    EXPECT_EQ(item.slew, 20 * ps);
    EXPECT_EQ(item.ratio, 0.85);
    EXPECT_EQ(item.k, -0.24);
    EXPECT_EQ(item.tstop, 800 * ps);
    EXPECT_EQ(item.label(), "grounded fall k=-0.24 slew=20ps ratio=0.85");
}

TEST(BenchCase, Glitch) {
    Case high = Case::glitch(true, false, 20 * ps, 0.7, -20 * ps, 840 * ps);
    EXPECT_EQ(high.kind, CaseKind::glitch);
    EXPECT_TRUE(high.held_high);
    EXPECT_FALSE(high.aggressors_rise);
    EXPECT_FALSE(aggressors_rise(high));
    EXPECT_EQ(high.edge, Edge::fall);
    EXPECT_EQ(high.slew, 20 * ps);
    EXPECT_EQ(high.ratio, 0.7);
    EXPECT_EQ(high.skew, -20 * ps);
    EXPECT_EQ(high.tstop, 840 * ps);
    EXPECT_EQ(high.label(), "glitch held_high aggressors_fall slew=20ps ratio=0.7 skew=-20ps");

    Case low = Case::glitch(false, true, 20 * ps, 0.7, 40 * ps, 840 * ps);
    EXPECT_FALSE(low.held_high);
    EXPECT_TRUE(aggressors_rise(low));
    EXPECT_EQ(low.edge, Edge::rise);
}

TEST(BenchCase, AggressorsFollowPhase) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
        bool victim_rises = edge == Edge::rise;
        Case in_phase = Case::coupled(edge, Phase::in_phase, 20 * ps, 0.7, 0, 900 * ps);
        Case anti_phase = Case::coupled(edge, Phase::anti_phase, 20 * ps, 0.7, 0, 900 * ps);
        EXPECT_EQ(aggressors_rise(in_phase), victim_rises) << spice::edge_name(edge);
        EXPECT_EQ(aggressors_rise(anti_phase), !victim_rises) << spice::edge_name(edge);

        // a quiet case holds the aggressors where the coupled case of its phase starts them
        EXPECT_EQ(aggressors_rise(Case::quiet(edge, Phase::in_phase, 20 * ps, 0.7, 800 * ps)), victim_rises);
        EXPECT_EQ(aggressors_rise(Case::quiet(edge, Phase::anti_phase, 20 * ps, 0.7, 800 * ps)), !victim_rises);
    }
}

TEST(BenchCase, AggressorsOnlyHoldsVictimAtStartLevel) {
    for (Edge edge : {Edge::rise, Edge::fall})
        for (Phase phase : {Phase::in_phase, Phase::anti_phase}) {
            Case item = Case::aggressors_only(edge, phase, 20 * ps, 0.7, 800 * ps);
            Case coupled = Case::coupled(edge, phase, 20 * ps, 0.7, 0, 900 * ps);
            std::string where = std::string(spice::edge_name(edge)) + " " + phase_name(phase);
            EXPECT_EQ(item.kind, CaseKind::glitch) << where;
            EXPECT_EQ(item.held_high, edge == Edge::fall) << where;
            EXPECT_EQ(item.edge, edge) << where;
            EXPECT_EQ(item.phase, phase) << where;
            EXPECT_EQ(aggressors_rise(item), aggressors_rise(coupled)) << where;
            EXPECT_EQ(item.skew, 0.0) << where;
            EXPECT_EQ(item.slew, 20 * ps) << where;
            EXPECT_EQ(item.ratio, 0.7) << where;
            EXPECT_EQ(item.tstop, 800 * ps) << where;
        }
}

TEST(BenchCase, DriverInputEdge) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
        Edge other = edge == Edge::rise ? Edge::fall : Edge::rise;
        EXPECT_EQ(driver_input_edge(gate_net(false), edge), edge);
        EXPECT_EQ(driver_input_edge(gate_net(true), edge), other);

        // a flop launches both edges on a rising clock
        EXPECT_EQ(driver_input_edge(flop_net(false), edge), Edge::rise);
        EXPECT_EQ(driver_input_edge(flop_net(true), edge), Edge::rise);
    }
}
