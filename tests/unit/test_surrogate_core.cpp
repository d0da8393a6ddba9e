#include <gtest/gtest.h>

#include <cmath>
#include <memory>

#include "bench/arc.h"
#include "bench/measure.h"
#include "surrogate/core.h"
#include "surrogate/study.h"
#include "support.h"
#include "surrogate_fitting.h"

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;
using bench::Case;
using bench::Edge;
using bench::Phase;

constexpr double ps = 1e-12;

// clk_icg at tt characterised once for every test of this file, at two of the training slews to keep
// the test's ngspice time down
config::Surrogate two_slews() {
    config::Surrogate settings = config::load_surrogate(source_dir());
    settings.core.driver.slews = {20 * ps, 40 * ps};
    return settings;
}

struct CharacterisedClock {
    SurrogateBench owner;
    config::Surrogate settings = two_slews();
    config::Net net = owner.config->net("clk_icg");
    std::shared_ptr<const CoreTables> tables =
        std::make_shared<const CoreTables>(characterise(*owner.bench, net, settings.core));
};

CharacterisedClock& clock_net() {
    static CharacterisedClock* made = new CharacterisedClock;
    return *made;
}

ArcKey delay_key(const config::Net& net, Edge edge, Phase phase) { return ArcKey{net, false, edge, phase, false}; }

// Direct run of one case on the shared bench
bench::Measured direct(const Case& item) {
    CharacterisedClock& made = clock_net();
    return made.owner.bench->run(made.net, {item}).front();
}

TEST(SurrogateCore, CharacterisationCountsItsRunsAndCpu) {
    const CoreTables& tables = *clock_net().tables;
    EXPECT_EQ(tables.runs, 4);
    EXPECT_EQ(tables.drivers.size(), 2u);
    EXPECT_GT(tables.unit_cpu_seconds, 0);
    EXPECT_GE(tables.receivers.groups.size(), 1u);
    // four DFFHQNx1 CLK pins lumped on the far node
    EXPECT_EQ(tables.receivers.groups.front().count(), 4);
}

// A factor of 2 in a line or pin capacitance moves the quiet delay by far more than 2 ps, and a swapped
// edge gives the other edge's delay, which differs by more than that at this point
TEST(SurrogateCore, QuietDelayMatchesTheBenchQuietRun) {
    CharacterisedClock& made = clock_net();
    for (Edge edge : {Edge::rise, Edge::fall}) {
        CoreDelayArc arc(delay_key(made.net, edge, Phase::anti_phase), made.owner.bench->context(), made.tables,
                         made.settings.core);
        bench::Measured run = direct(Case::quiet(edge, Phase::anti_phase, 20 * ps, 0.7, made.owner.bench->quiet_stop()));
        Prediction model = arc.quiet(20 * ps, 0.7);
        ASSERT_FALSE(model.double_edge);
        EXPECT_NEAR(model.delay, run.delay, 2 * ps) << spice::edge_name(edge);
        EXPECT_NEAR(model.slew, run.slew, 2 * ps) << spice::edge_name(edge);
    }
}

// One coupled run of clk_icg at tt against ngspice, within the study's bound on the delay change
TEST(SurrogateCore, CoupledRunAgainstNgspice) {
    CharacterisedClock& made = clock_net();
    CoreDelayArc arc(delay_key(made.net, Edge::rise, Phase::in_phase), made.owner.bench->context(), made.tables,
                     made.settings.core);
    bench::Measured quiet = direct(Case::quiet(Edge::rise, Phase::in_phase, 20 * ps, 0.7, made.owner.bench->quiet_stop()));
    Case item = Case::coupled(Edge::rise, Phase::in_phase, 20 * ps, 0.7, 0, 0);
    item.tstop = made.owner.bench->coupled_stop(quiet, item);
    bench::Measured run = direct(item);
    Prediction model = arc.coupled(20 * ps, 0.7, 0);
    Prediction model_quiet = arc.quiet(20 * ps, 0.7);
    double direct_change = run.delay - quiet.delay;
    double model_change = model.delay - model_quiet.delay;
    EXPECT_LE(std::fabs(model_change - direct_change), change_bound(direct_change))
        << "model " << model_change / ps << " ps, direct " << direct_change / ps << " ps";
    EXPECT_LT(direct_change, -2 * ps);   // in phase at zero skew speeds the edge up
}

TEST(SurrogateCore, CopyOutlivesItsOrigin) {
    CharacterisedClock& made = clock_net();
    ArcKey key = delay_key(made.net, Edge::rise, Phase::anti_phase);
    auto original = std::make_unique<CoreDelayArc>(key, made.owner.bench->context(), made.tables, made.settings.core);
    Prediction before = original->coupled(40 * ps, 0.5, 10 * ps);
    Window window_before = original->window(40 * ps, 0.5);

    // the copy keeps the tables alive on its own
    auto tables = std::make_shared<CoreTables>(*made.tables);
    auto own = std::make_unique<CoreDelayArc>(key, made.owner.bench->context(), tables, made.settings.core);
    tables.reset();
    CoreDelayArc copy = *own;
    own.reset();
    original.reset();
    Prediction after = copy.coupled(40 * ps, 0.5, 10 * ps);
    EXPECT_EQ(after.delay, before.delay);
    EXPECT_EQ(after.slew, before.slew);
    EXPECT_EQ(copy.window(40 * ps, 0.5).start, window_before.start);
}

TEST(SurrogateCore, NewtonLimitJustPastIsAnErrorNamingTheArcAndPoint) {
    CharacterisedClock& made = clock_net();
    config::Core settings = made.settings.core;
    ArcKey key = delay_key(made.net, Edge::rise, Phase::anti_phase);
    CoreDelayArc arc(key, made.owner.bench->context(), made.tables, settings);
    EXPECT_NO_THROW(arc.coupled(20 * ps, 0.85, 20 * ps));

    settings.newton_limit = 1;
    std::string message = error_of([&] {
        CoreModel model(key, made.owner.bench->context(), made.tables, settings);
        Case item = Case::coupled(Edge::rise, Phase::anti_phase, 20 * ps, 0.85, 20 * ps, 1000 * ps);
        model.evaluate(item);
    });
    EXPECT_TRUE(contains(message, "clk_icg rise/anti_phase")) << message;
    EXPECT_TRUE(contains(message, "slew=20ps")) << message;
}

// Noise that pushes the victim past the tabulated levels is an error at that point, never a clamp. A
// falling victim whose in-phase aggressors fall after it has settled is pushed below ground, so with the
// levels below -0.1 V taken out of its tables the solve must stop there.
TEST(SurrogateCore, NoiseBeyondTheLevelsIsAnError) {
    CharacterisedClock& made = clock_net();
    ArcKey key = delay_key(made.net, Edge::fall, Phase::in_phase);
    CoreModel full(key, made.owner.bench->context(), made.tables, made.settings.core);
    Case item = Case::coupled(Edge::fall, Phase::in_phase, 20 * ps, 0.85, 60 * ps, 0);
    item.tstop = full.coupled_stop(item);
    spice::Waveform wave = full.waveform(item);
    double lowest = 0;
    for (size_t i = 0; i < wave.names.size(); ++i)
        if (wave.names[i] == "v(v0)" || wave.names[i] == "v(v1)" || wave.names[i] == "v(v2)")
            for (double v : wave.columns[i]) lowest = std::min(lowest, v);
    ASSERT_LT(lowest, -0.1) << "the point does not reach below -0.1 V, so it cannot test the levels";

    auto narrow = std::make_shared<CoreTables>(*made.tables);
    for (auto& set : narrow->drivers)
        for (DriverTable* table : {&set.victim_rise, &set.victim_fall}) {
            size_t first = 0;
            while (table->levels[first] < -0.1 - 1e-9) ++first;
            table->levels.erase(table->levels.begin(), table->levels.begin() + first);
            for (auto& row : table->current) row.erase(row.begin(), row.begin() + first);
        }
    std::string message = error_of([&] {
        CoreModel model(key, made.owner.bench->context(), narrow, made.settings.core);
        model.evaluate(item);
    });
    EXPECT_TRUE(contains(message, "clk_icg fall/in_phase coupled")) << message;
    EXPECT_TRUE(contains(message, "skew=60ps")) << message;
    EXPECT_TRUE(contains(message, "lies outside the levels")) << message;
}

TEST(SurrogateCore, SlewOutsideTheTrainingSlewsIsAnError) {
    CharacterisedClock& made = clock_net();
    CoreModel model(delay_key(made.net, Edge::rise, Phase::anti_phase), made.owner.bench->context(), made.tables,
                    made.settings.core);
    for (double slew : {19 * ps, 41 * ps}) {
        std::string message =
            error_of([&] { model.evaluate(Case::quiet(Edge::rise, Phase::anti_phase, slew, 0.7, 950 * ps)); });
        EXPECT_TRUE(contains(message, "clk_icg rise/anti_phase")) << message;
        EXPECT_TRUE(contains(message, "driver slew")) << message;
    }
}

TEST(SurrogateCore, GlitchPeakAgainstTheBench) {
    CharacterisedClock& made = clock_net();
    ArcKey key{made.net, true, Edge::rise, Phase::anti_phase, false};
    double stop = made.owner.bench->quiet_stop() + 40 * ps;
    CoreGlitchArc arc(key, made.owner.bench->context(), made.tables, made.settings.core, stop);
    bench::Measured run = direct(Case::glitch(false, true, 20 * ps, 0.7, 0, stop));
    ASSERT_GT(run.peak_far, 0);
    EXPECT_NEAR(arc.peak(true, 20 * ps, 0.7, 0), run.peak_far, 10e-3);
    EXPECT_NEAR(arc.peak(false, 20 * ps, 0.7, 0), run.peak_near, 10e-3);
    EXPECT_GT(arc.peak(true, 20 * ps, 0.7, 0), 0);   // rising aggressors lift a victim held low
}

}  // namespace

namespace {

TEST(SurrogateCoreGroundedLine, FromDelaysBetweenTheSlews) {
    // k = 0 and 2 delays at 10, 20 and 40 ps, all different, ratio 0.5 of a 10 fF line (Cc = 5 fF)
    GroundedLine line = GroundedLine::from_delays({10 * ps, 20 * ps, 40 * ps}, {30 * ps, 34 * ps, 41 * ps},
                                                  {50 * ps, 56 * ps, 69 * ps}, 0.5, 10e-15, "test");
    // S = (d2 - d0) / (2 Cc), linear between slews: at 30 ps, d0 = 37.5 ps and d2 = 62.5 ps
    EXPECT_NEAR(line.sensitivity(30 * ps), (62.5 - 37.5) * ps / (2 * 5e-15), 1e-6);
    EXPECT_NEAR(line.delay_k1(30 * ps), 50 * ps, 1e-18);
    // last interval
    EXPECT_NEAR(line.delay_k1(35 * ps), 0.5 * (39.25 + 65.75) * ps, 1e-18);
    EXPECT_NEAR(line.delay_k0(10 * ps, 0.3), 40 * ps - line.sensitivity(10 * ps) * 3e-15, 1e-18);
}

TEST(SurrogateCoreGroundedLine, FromDelaysRefusesBadInput) {
    EXPECT_TRUE(contains(error_of([] { GroundedLine::from_delays({10 * ps}, {1 * ps}, {2 * ps}, 0.5, 1e-15, "one"); }),
                         "one: a grounded line needs"));
    EXPECT_TRUE(contains(error_of([] {
                             GroundedLine::from_delays({20 * ps, 10 * ps}, {1 * ps, 2 * ps}, {3 * ps, 4 * ps}, 0.5, 1e-15, "order");
                         }),
                         "order: grounded slews do not rise"));
    EXPECT_TRUE(contains(error_of([] {
                             GroundedLine::from_delays({10 * ps, 20 * ps}, {1 * ps, NAN}, {3 * ps, 4 * ps}, 0.5, 1e-15, "nan");
                         }),
                         "nan: grounded delay at slew 20 ps is not finite"));
    EXPECT_TRUE(contains(error_of([] {
                             GroundedLine::from_delays({10 * ps, 20 * ps}, {1 * ps}, {3 * ps, 4 * ps}, 0.5, 1e-15, "count");
                         }),
                         "count: a grounded line needs"));
}

}  // namespace
