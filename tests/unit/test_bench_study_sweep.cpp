#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <utility>
#include <vector>

#include "bench/search.h"
#include "bench/study_sweep.h"
#include "error.h"

namespace {

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

constexpr double ps = 1e-12;
using Intervals = std::vector<std::pair<size_t, size_t>>;

// A grid point as the sweep measures it; delay is left at 0 on a double edge, as measure leaves it
Measured point(double skew_ps, int crossings, bool double_edge, double delay_ps) {
    Measured run;
    run.item = Case::coupled(Edge::rise, Phase::anti_phase, 20 * ps, 0.7, skew_ps * ps, 0);
    run.far.count = crossings;
    run.double_edge = double_edge;
    run.delay = double_edge ? 0 : delay_ps * ps;
    return run;
}

// Single-edge grid at skews -40, -30, ... ps with the given delays
std::vector<Measured> grid_of(const std::vector<double>& delays_ps) {
    std::vector<Measured> grid;
    for (size_t i = 0; i < delays_ps.size(); ++i) grid.push_back(point(-40 + 10.0 * i, 1, false, delays_ps[i]));
    return grid;
}

void expect_steps(const std::vector<double>& found, const std::vector<double>& expected_ps) {
    ASSERT_EQ(found.size(), expected_ps.size());
    for (size_t i = 0; i < found.size(); ++i) EXPECT_NEAR(found[i], expected_ps[i] * ps, 1e-24) << i;
}

config::Bench axes() {
    config::Bench settings;
    settings.slews = {10 * ps, 20 * ps, 40 * ps, 80 * ps};
    settings.ratios = {0.3, 0.5, 0.7, 0.85};
    settings.sweep.pair_slews = {10 * ps, 20 * ps, 40 * ps, 80 * ps};
    settings.sweep.pair_ratios = {0.3, 0.7, 0.5, 0.85};
    return settings;
}

}  // namespace

// Edge intervals

TEST(BenchStudySweep, CrossingCountChangeGivesItsPair) {
    std::vector<Measured> grid;
    std::vector<double> delays = {30, 31, 45, 33, 34, 34.5, 35, 35.5};
    for (size_t i = 0; i < delays.size(); ++i) grid.push_back(point(-40 + 10.0 * i, i < 4 ? 1 : 2, false, delays[i]));
    EXPECT_EQ(edge_intervals(grid), (Intervals{{3, 4}}));
}

TEST(BenchStudySweep, DoubleEdgeRegionGivesBothBoundaries) {
    std::vector<Measured> grid;
    for (int i = 0; i < 9; ++i) {
        bool inside = i >= 3 && i <= 5;
        grid.push_back(point(-40 + 10.0 * i, inside ? 2 : 1, inside, 30 + i));
    }
    EXPECT_EQ(edge_intervals(grid), (Intervals{{2, 3}, {5, 6}}));

    // the double-edge flag alone is a change of state
    for (auto& run : grid) run.far.count = 2;
    EXPECT_EQ(edge_intervals(grid), (Intervals{{2, 3}, {5, 6}}));
}

TEST(BenchStudySweep, WithoutStateChangeLargestDelayJumpIsTaken) {
    EXPECT_EQ(edge_intervals(grid_of({10, 12, 20, 21, 22})), (Intervals{{1, 2}}));
    EXPECT_EQ(edge_intervals(grid_of({22, 21, 20, 12, 10})), (Intervals{{2, 3}}));

    // a rise of 8 against a fall of 7, then the other way round
    EXPECT_EQ(edge_intervals(grid_of({10, 18, 11, 11.5})), (Intervals{{0, 1}}));
    EXPECT_EQ(edge_intervals(grid_of({10, 17, 9, 9.5})), (Intervals{{1, 2}}));
    EXPECT_EQ(edge_intervals(grid_of({11.5, 11, 18, 10})), (Intervals{{2, 3}}));
    EXPECT_EQ(edge_intervals(grid_of({9.5, 9, 17, 10})), (Intervals{{1, 2}}));

    EXPECT_EQ(edge_intervals(grid_of({30, 30})), (Intervals{{0, 1}}));
}

TEST(BenchStudySweep, DoubleEdgeIsNeverTakenAsAJump) {
    // the boundary of the double edge is taken, not the larger jump from 30 to 45 ps
    std::vector<Measured> grid = grid_of({30, 45, 32, 33});
    grid.push_back(point(0, 2, true, 0));
    EXPECT_EQ(edge_intervals(grid), (Intervals{{3, 4}}));

    // a grid that is double-edged throughout has no edge to step across, whatever its unset delays hold

    std::vector<Measured> all_double;
    for (int i = 0; i < 5; ++i) all_double.push_back(point(-40 + 10.0 * i, 2, true, 0));
    all_double[2].delay = 80 * ps;
    EXPECT_TRUE(edge_intervals(all_double).empty());
}

TEST(BenchStudySweep, GridOfOnePointHasNoInterval) {
    EXPECT_TRUE(edge_intervals(grid_of({30})).empty());
    EXPECT_TRUE(edge_intervals({}).empty());
}

// Inner steps

TEST(BenchStudySweep, InnerStepsStayInsideTheInterval) {
    expect_steps(inner_steps(0, 10 * ps, 2 * ps), {2, 4, 6, 8});
    expect_steps(inner_steps(-3 * ps, 5 * ps, 2 * ps), {-1, 1, 3});
    expect_steps(inner_steps(0, 2 * ps, 2 * ps), {});
    expect_steps(inner_steps(5 * ps, 0, 2 * ps), {});
}

TEST(BenchStudySweep, InnerStepsKeepAQuarterStepFromTheEnd) {
    expect_steps(inner_steps(0, 8.4 * ps, 2 * ps), {2, 4, 6});
    expect_steps(inner_steps(0, 8.6 * ps, 2 * ps), {2, 4, 6, 8});
}

TEST(BenchStudySweep, InnerStepMustBePositive) {
    std::string message = error_of([] { inner_steps(0, 10 * ps, 0); });
    EXPECT_TRUE(contains(message, "edge step 0 ps must be positive")) << message;

    message = error_of([] { inner_steps(0, 10 * ps, -2 * ps); });
    EXPECT_TRUE(contains(message, "edge step -2 ps must be positive")) << message;

    message = error_of([] { inner_steps(0, 10 * ps, std::nan("")); });
    EXPECT_TRUE(contains(message, "edge step nan ps must be positive")) << message;
}

TEST(BenchStudySweep, InnerStepsNeedFiniteEnds) {
    std::string message = error_of([] { inner_steps(0, std::nan(""), 2 * ps); });
    EXPECT_TRUE(contains(message, "edge interval from 0 ps to nan ps is not finite")) << message;

    message = error_of([] { inner_steps(-std::numeric_limits<double>::infinity(), 0, 2 * ps); });
    EXPECT_TRUE(contains(message, "is not finite")) << message;
}

// Extreme search by rounds

namespace {

const Window window{-50 * ps, 50 * ps};

SkewValues values_at(const std::vector<double>& skews, double (*delay)(double)) {
    SkewValues values;
    for (double skew : skews) values.emplace_back(true, delay(skew));
    return values;
}

double peak_at_7(double skew) { return 30 * ps - 0.5 * std::fabs(skew - 7 * ps); }
double dip_at_minus_13(double skew) { return 20 * ps + 0.5 * std::fabs(skew + 13 * ps); }
double peak_at_minus_62(double skew) { return 30 * ps - 0.5 * std::fabs(skew + 62 * ps); }

// Fed one round at a time, counting the rounds and the skews asked in each
SearchResult by_rounds(bool greatest_wanted, double (*delay)(double), std::vector<size_t>& asked) {
    ExtremeSearch search(window, 6, 5, greatest_wanted, Growth{4});
    while (!search.done()) {
        asked.push_back(search.next().size());
        search.feed(values_at(search.next(), delay));
    }
    return search.result();
}

}  // namespace

TEST(BenchStudySweepSearch, RoundsMatchTheWholeSearch) {
    for (bool greatest_wanted : {true, false}) {
        double (*delay)(double) = greatest_wanted ? peak_at_7 : dip_at_minus_13;
        std::vector<size_t> asked;
        SearchResult rounds = by_rounds(greatest_wanted, delay, asked);
        SearchResult whole = search_extreme(window, 6, 5, greatest_wanted, Growth{4},
                                            [&](const std::vector<double>& skews) { return values_at(skews, delay); });
        EXPECT_EQ(rounds.extreme.skew, whole.extreme.skew) << greatest_wanted;
        EXPECT_EQ(rounds.extreme.value, whole.extreme.value) << greatest_wanted;
        EXPECT_EQ(rounds.evaluations, whole.evaluations) << greatest_wanted;
        EXPECT_EQ(rounds.evaluations, 6 + 2 * 5);
        EXPECT_EQ(asked, (std::vector<size_t>{6, 2, 2, 2, 2, 2}));
        EXPECT_NEAR(rounds.extreme.skew, greatest_wanted ? 7 * ps : -13 * ps, 1.25 * ps);
    }
}

TEST(BenchStudySweepSearch, GrowthRoundComesBeforeTheSteps) {
    std::vector<size_t> asked;
    SearchResult rounds = by_rounds(true, peak_at_minus_62, asked);
    EXPECT_EQ(asked, (std::vector<size_t>{6, 2, 2, 2, 2, 2, 2}));
    EXPECT_EQ(rounds.evaluations, 6 + 2 + 2 * 5);
    EXPECT_NEAR(rounds.extreme.skew, -62 * ps, 1.25 * ps);
}

TEST(BenchStudySweepSearch, CoarseRoundIsTheSpread) {
    ExtremeSearch search(window, 9, 5, true, Growth{4});
    EXPECT_FALSE(search.done());
    EXPECT_EQ(search.next(), spread(window.start, window.end, 9));
}

TEST(BenchStudySweepSearch, WrongValueCountNamesBothCounts) {
    ExtremeSearch search(window, 6, 5, true, Growth{4});
    SkewValues five(5, {true, 30 * ps});
    std::string message = error_of([&] { search.feed(five); });
    EXPECT_TRUE(contains(message, "the runs gave 5 values for 6 skews")) << message;

    search.feed(values_at(search.next(), peak_at_7));
    SkewValues three(3, {true, 30 * ps});
    message = error_of([&] { search.feed(three); });
    EXPECT_TRUE(contains(message, "the runs gave 3 values for 2 skews")) << message;
}

TEST(BenchStudySweepSearch, ResultOnlyAfterTheLastRound) {
    ExtremeSearch search(window, 6, 5, true, Growth{4});
    std::string message = error_of([&] { search.result(); });
    EXPECT_TRUE(contains(message, "asked for its result before round 5 ended")) << message;

    for (int round = 0; round < 5; ++round) search.feed(values_at(search.next(), peak_at_7));
    EXPECT_FALSE(search.done());
    message = error_of([&] { search.result(); });
    EXPECT_TRUE(contains(message, "asked for its result before round 5 ended")) << message;

    search.feed(values_at(search.next(), peak_at_7));
    EXPECT_TRUE(search.done());
    EXPECT_TRUE(search.next().empty());
    EXPECT_EQ(search.result().evaluations, 16);
}

TEST(BenchStudySweepSearch, FeedAfterTheLastRoundFails) {
    ExtremeSearch search(window, 6, 0, false, Growth{4});
    search.feed(values_at(search.next(), dip_at_minus_13));
    ASSERT_TRUE(search.done());
    std::string message = error_of([&] { search.feed({}); });
    EXPECT_TRUE(contains(message, "values fed after the last round")) << message;
    EXPECT_EQ(search.result().evaluations, 6);
}

// Sweep pairs on the axes

TEST(BenchStudySweep, PairsOnTheAxesPass) {
    EXPECT_NO_THROW(check_sweep_pairs(axes()));

    config::Bench none = axes();
    none.sweep.pair_slews.clear();
    none.sweep.pair_ratios.clear();
    EXPECT_NO_THROW(check_sweep_pairs(none));

    // within the allowance for rounding of the ps conversion
    config::Bench rounded = axes();
    rounded.sweep.pair_slews[1] = 20 * ps + 0.5e-15;
    EXPECT_NO_THROW(check_sweep_pairs(rounded));
}

// A repeated pair would be searched once but counted twice in the run estimate
TEST(BenchStudySweep, RepeatedPairIsNamed) {
    config::Bench settings = axes();
    settings.sweep.pair_slews.push_back(settings.sweep.pair_slews[0]);
    settings.sweep.pair_ratios.push_back(settings.sweep.pair_ratios[0]);
    size_t last = settings.sweep.pair_slews.size() - 1;
    std::string message = error_of([&] { check_sweep_pairs(settings); });
    EXPECT_TRUE(contains(message, "sweep pair " + std::to_string(last) + " repeats pair 0")) << message;

    settings.sweep.pair_ratios[last] = settings.ratios.back() == settings.sweep.pair_ratios[0] ? settings.ratios.front()
                                                                                               : settings.ratios.back();
    EXPECT_NO_THROW(check_sweep_pairs(settings));
}

TEST(BenchStudySweep, SlewOffTheAxesIsNamed) {
    config::Bench settings = axes();
    settings.sweep.pair_slews[1] = 30 * ps;
    std::string message = error_of([&] { check_sweep_pairs(settings); });
    EXPECT_TRUE(contains(message, "sweep pair 1 (slew 30 ps, ratio 0.7) is not on axes.slews_ps and axes.ratios"))
        << message;

    settings.sweep.pair_slews[1] = 20 * ps + 2e-15;
    message = error_of([&] { check_sweep_pairs(settings); });
    EXPECT_TRUE(contains(message, "sweep pair 1 (slew 20.002 ps, ratio 0.7)")) << message;
}

TEST(BenchStudySweep, RatioOffTheAxesIsNamed) {
    config::Bench settings = axes();
    settings.sweep.pair_ratios[2] = 0.6;
    std::string message = error_of([&] { check_sweep_pairs(settings); });
    EXPECT_TRUE(contains(message, "sweep pair 2 (slew 40 ps, ratio 0.6) is not on axes.slews_ps and axes.ratios"))
        << message;

    settings.sweep.pair_ratios[2] = 0.5 + 1e-9;
    message = error_of([&] { check_sweep_pairs(settings); });
    EXPECT_TRUE(contains(message, "sweep pair 2 (slew 40 ps, ratio 0.500000001)")) << message;
}

TEST(BenchStudySweep, FirstPairOffTheAxesIsTheOneNamed) {
    config::Bench settings = axes();
    settings.sweep.pair_slews[3] = 60 * ps;
    settings.sweep.pair_ratios[0] = 0.4;
    std::string message = error_of([&] { check_sweep_pairs(settings); });
    EXPECT_TRUE(contains(message, "sweep pair 0 (slew 10 ps, ratio 0.4)")) << message;
}

// Repository configuration

TEST(BenchStudySweep, RepositoryPairsAreOnTheAxes) {
    config::Config config = config::load(source_dir());
    EXPECT_FALSE(config.bench.sweep.pair_slews.empty());
    EXPECT_NO_THROW(check_sweep_pairs(config.bench));
}

TEST(BenchStudySweep, RunCountBeforeTheEdges) {
    config::Config config;
    config.bench.slews = {10 * ps, 40 * ps};
    config.bench.ratios = {0.3, 0.7};
    config.bench.skews = 9;
    config.bench.glitch_skews = {-40 * ps, -20 * ps, 0, 20 * ps, 40 * ps};
    config.bench.search_bisection = 5;
    config.bench.sweep.pair_slews = {40 * ps};
    config.bench.sweep.pair_ratios = {0.3};

    // per slew and ratio: 12 references, 10 glitch runs and 36 grid runs; 4 arcs of 10 searched runs at the pair
    EXPECT_EQ(study_sweep_run_count(config, "clk_test"), 4 * (12 + 10 + 36) + 40);
}

TEST(BenchStudySweep, RunCountOfAReducedNet) {
    config::Config config;
    config.bench.slews = {10 * ps, 20 * ps, 80 * ps};
    config.bench.ratios = {0.3, 0.7, 0.85};
    config.bench.skews = 9;
    config.bench.glitch_skews = {-40 * ps, -20 * ps, 0, 20 * ps, 40 * ps};
    config.bench.search_bisection = 5;
    config.bench.sweep.pair_slews = {10 * ps};
    config.bench.sweep.pair_ratios = {0.3};
    config.bench.sweep.reduced_nets = {"q_test"};
    config.bench.sweep.reduced_slews = {20 * ps, 80 * ps};
    config.bench.sweep.reduced_ratios = {0.7, 0.85};

    // two pairs, each searched; the other net keeps the whole 3 by 3 grid and its one searched pair
    EXPECT_EQ(study_sweep_run_count(config, "q_test"), 2 * (12 + 10 + 36) + 2 * 40);
    EXPECT_EQ(study_sweep_run_count(config, "clk_test"), 9 * (12 + 10 + 36) + 40);
}

TEST(BenchStudySweep, ReducedPairOffTheAxesIsAnError) {
    config::Config config = config::load(source_dir());
    config.bench.sweep.reduced_slews = {20 * ps, 30 * ps};
    config.bench.sweep.reduced_ratios = {0.7, 0.85};
    std::string message = error_of([&] { check_sweep_pairs(config.bench); });
    EXPECT_TRUE(contains(message, "reduced sweep pair 1 (slew 30 ps, ratio 0.85) is not on axes")) << message;
}
