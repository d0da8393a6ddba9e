#include "support.h"
#include "bench/search.h"
#include "bench/figures.h"

#include "error.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <utility>
#include <vector>

namespace {

using namespace kaptra::testing;

using namespace kaptra;
using namespace kaptra::bench;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;



// Grounded node capacitance

TEST(BenchFiguresGrounded, HandValues) {
    double cint = 40 * 0.184542 * fF;
    EXPECT_DOUBLE_EQ(grounded_node_capacitance(cint, 0.7, 1.0), cint);
    EXPECT_DOUBLE_EQ(grounded_node_capacitance(cint, 0.7, 0.0), 0.3 * cint);
    EXPECT_DOUBLE_EQ(grounded_node_capacitance(cint, 0.7, 2.0), 1.7 * cint);
    EXPECT_DOUBLE_EQ(grounded_node_capacitance(cint, 0.5, 0.5), 0.75 * cint);
}

TEST(BenchFiguresGrounded, ZeroAtRatioPointEightAndKMinusQuarter) {
    double cint = 40 * 0.184542 * fF;
    EXPECT_EQ(grounded_node_capacitance(cint, 0.8, -0.25), 0.0);
    EXPECT_GT(grounded_node_capacitance(cint, 0.8, -0.24), 0.0);
    EXPECT_LT(grounded_node_capacitance(cint, 0.8, -0.26), 0.0);
}

// Sensitivity, switch factor, dCc/Cc, line offset

TEST(BenchFiguresHand, Sensitivity) {
    // (30 ps - 20 ps) / (2 * 5 fF) = 1000 s/F
    EXPECT_NEAR(sensitivity(20 * ps, 30 * ps, 5 * fF), 1000.0, 1e-9);
    EXPECT_NEAR(sensitivity(20 * ps, 44 * ps, 3 * fF), 4000.0, 1e-9);
    for (double cap : {0.0, -1 * fF}) {
        std::string message = error_of([&] { sensitivity(20 * ps, 30 * ps, cap); });
        EXPECT_TRUE(contains(message, "sensitivity: coupling capacitance")) << message;
    }
}

TEST(BenchFiguresHand, SwitchFactorOfCoupledDelay) {
    // S = 1000 s/F, Cc = 5 fF, so one unit of k is 5 ps
    EXPECT_NEAR(switch_factor(27 * ps, 20 * ps, 1000.0, 5 * fF), 1.4, 1e-12);
    EXPECT_NEAR(switch_factor(20 * ps, 20 * ps, 1000.0, 5 * fF), 0.0, 1e-12);
    EXPECT_NEAR(switch_factor(30 * ps, 20 * ps, 1000.0, 5 * fF), 2.0, 1e-12);
    EXPECT_NEAR(switch_factor(18 * ps, 20 * ps, 1000.0, 5 * fF), -0.4, 1e-12);
    for (auto [s, cap] : {std::pair{0.0, 5 * fF}, std::pair{-1000.0, 5 * fF}, std::pair{1000.0, 0.0}}) {
        std::string message = error_of([&] { switch_factor(27 * ps, 20 * ps, s, cap); });
        EXPECT_TRUE(contains(message, "switch factor: sensitivity and coupling capacitance")) << message;
    }
}

TEST(BenchFiguresHand, DccSignFollowsPhase) {
    double quiet = 25 * ps;
    double in_phase = 22 * ps;
    double anti_phase = 29 * ps;
    double in_figure = dcc_over_cc(in_phase - quiet, 1000.0, 5 * fF);
    double anti_figure = dcc_over_cc(anti_phase - quiet, 1000.0, 5 * fF);
    EXPECT_LT(in_figure, 0);
    EXPECT_GT(anti_figure, 0);
    EXPECT_NEAR(in_figure, -0.6, 1e-12);
    EXPECT_NEAR(anti_figure, 0.8, 1e-12);
    for (auto [s, cap] : {std::pair{0.0, 5 * fF}, std::pair{1000.0, -5 * fF}}) {
        std::string message = error_of([&] { dcc_over_cc(1 * ps, s, cap); });
        EXPECT_TRUE(contains(message, "dCc/Cc: sensitivity and coupling capacitance")) << message;
    }
}

TEST(BenchFiguresHand, GroundedLineOffset) {
    EXPECT_NEAR(grounded_line_offset(20 * ps, 26 * ps, 30 * ps), 1 * ps, 1e-18);
    EXPECT_NEAR(grounded_line_offset(20 * ps, 24 * ps, 30 * ps), -1 * ps, 1e-18);
    EXPECT_NEAR(grounded_line_offset(20 * ps, 25 * ps, 30 * ps), 0.0, 1e-18);
}

// Segment convergence

TEST(BenchFiguresSegments, JustUnderLimitAccepted) {
    EXPECT_EQ(converged_segments({2, 4, 8}, {100 * ps, 100.499 * ps, 100.5 * ps}, 0.005), 2);
    EXPECT_EQ(converged_segments({2, 4, 8}, {100 * ps, 99.501 * ps, 99.5 * ps}, 0.005), 2);
}

TEST(BenchFiguresSegments, JustOverLimitRejected) {
    EXPECT_EQ(converged_segments({2, 4, 8}, {100 * ps, 100.501 * ps, 100.6 * ps}, 0.005), 4);
    EXPECT_EQ(converged_segments({2, 4, 8}, {100 * ps, 99.499 * ps, 99.4 * ps}, 0.005), 4);
}

TEST(BenchFiguresSegments, LaterCountPicked) {
    std::vector<int> counts{2, 4, 8, 16, 32, 64};
    std::vector<double> delays{100 * ps, 110 * ps, 114 * ps, 115 * ps, 115.2 * ps, 115.25 * ps};
    EXPECT_EQ(converged_segments(counts, delays, 0.005), 16);
}

TEST(BenchFiguresSegments, NeverConvergesIsError) {
    std::string message = error_of(
        [] { converged_segments({2, 4, 8, 16}, {100 * ps, 102 * ps, 104 * ps, 106 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "16")) << message;

    // the last pair is just over the limit
    message = error_of([] { converged_segments({2, 4}, {100 * ps, 100.501 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "no count up to N = 4")) << message;
    EXPECT_TRUE(contains(message, "0.5%")) << message;
}

TEST(BenchFiguresSegments, CountsMustDouble) {
    std::string message =
        error_of([] { converged_segments({2, 4, 6}, {100 * ps, 100.1 * ps, 100.1 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "double")) << message;
    message = error_of([] { converged_segments({4, 2}, {100 * ps, 100 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "got 4 then 2")) << message;
    message = error_of([] { converged_segments({2, 2}, {100 * ps, 100 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "got 2 then 2")) << message;
}

TEST(BenchFiguresSegments, ShortOrMismatchedInputIsError) {
    std::string message = error_of([] { converged_segments({2}, {100 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "at least two counts")) << message;
    message = error_of([] { converged_segments({2, 4, 8}, {100 * ps, 100 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "each with its delay")) << message;
    message = error_of([] { converged_segments({2, 4}, {0.0, 100 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "delay at N = 2 is not positive")) << message;
}

// Skew window

TEST(BenchFiguresWindow, HandValues) {
    Window window = skew_window(10 * ps, 50 * ps, 5 * ps, 25 * ps);
    EXPECT_NEAR(window.start, -15 * ps, 1e-18);
    EXPECT_NEAR(window.end, 45 * ps, 1e-18);
}

TEST(BenchFiguresWindow, EndJustAboveStartAccepted) {
    Window window = skew_window(0.0, -20 * ps + 1e-15, 0.0, 20 * ps);
    EXPECT_GT(window.end, window.start);
    EXPECT_NEAR(window.end - window.start, 1e-15, 1e-20);
}

TEST(BenchFiguresWindow, EndEqualToStartIsError) {
    std::string message = error_of([] { skew_window(0.0, -20 * ps, 0.0, 20 * ps); });
    EXPECT_TRUE(contains(message, "skew window")) << message;
    message = error_of([] { skew_window(0.0, -30 * ps, 0.0, 20 * ps); });
    EXPECT_TRUE(contains(message, "start -20 ps, end -30 ps")) << message;
}

// Spread

TEST(BenchFiguresSpread, EvenPointsWithBothEnds) {
    std::vector<double> points = spread(-20 * ps, 20 * ps, 5);
    ASSERT_EQ(points.size(), 5u);
    EXPECT_EQ(points.front(), -20 * ps);
    EXPECT_EQ(points.back(), 20 * ps);
    for (int i = 0; i < 5; ++i) EXPECT_NEAR(points[i], (-20 + 10 * i) * ps, 1e-20);

    std::vector<double> two = spread(1.0, 3.0, 2);
    EXPECT_EQ(two, (std::vector<double>{1.0, 3.0}));
    std::string message = error_of([] { spread(0, 1, 1); });
    EXPECT_TRUE(contains(message, "at least two points")) << message;
}

// Greatest and least

TEST(BenchFiguresPick, GreatestInBothOrders) {
    Point first = greatest({{-10 * ps, 2.0}, {10 * ps, 1.0}});
    EXPECT_EQ(first.skew, -10 * ps);
    EXPECT_EQ(first.value, 2.0);
    Point last = greatest({{-10 * ps, 1.0}, {10 * ps, 2.0}});
    EXPECT_EQ(last.skew, 10 * ps);
    EXPECT_EQ(last.value, 2.0);
    Point middle = greatest({{-10 * ps, 1.0}, {0, 3.0}, {10 * ps, 2.0}});
    EXPECT_EQ(middle.skew, 0.0);
}

TEST(BenchFiguresPick, LeastInBothOrders) {
    Point first = least({{-10 * ps, 1.0}, {10 * ps, 2.0}});
    EXPECT_EQ(first.skew, -10 * ps);
    EXPECT_EQ(first.value, 1.0);
    Point last = least({{-10 * ps, 2.0}, {10 * ps, 1.0}});
    EXPECT_EQ(last.skew, 10 * ps);
    EXPECT_EQ(last.value, 1.0);
    Point negative = least({{-10 * ps, -1.0}, {0, -3.0}, {10 * ps, -2.0}});
    EXPECT_EQ(negative.skew, 0.0);
}

TEST(BenchFiguresPick, TieGoesToEarliestSkew) {
    EXPECT_EQ(greatest({{-10 * ps, 2.0}, {0, 1.0}, {10 * ps, 2.0}}).skew, -10 * ps);
    EXPECT_EQ(least({{-10 * ps, 1.0}, {0, 2.0}, {10 * ps, 1.0}}).skew, -10 * ps);
}

TEST(BenchFiguresPick, TieGoesToEarliestSkewInAnyListOrder) {
    Point high = greatest({{10 * ps, 2.0}, {-10 * ps, 2.0}});
    Point low = least({{10 * ps, 1.0}, {-10 * ps, 1.0}});
    if (high.skew != -10 * ps || low.skew != -10 * ps)
        FAIL() << "greatest/least take the first point in list order on a tie, not the "
                        "earliest skew that figures.h promises (got "
                     << high.skew / ps << " ps and " << low.skew / ps << " ps)";
}

TEST(BenchFiguresPick, EmptyIsError) {
    std::string message = error_of([] { greatest({}); });
    EXPECT_TRUE(contains(message, "maximum")) << message;
    message = error_of([] { least({}); });
    EXPECT_TRUE(contains(message, "minimum")) << message;
}

// Delay sense check

TEST(BenchFiguresSense, HoldsWithAntiMaximumFirstOrLast) {
    std::vector<Point> in_phase{{-10 * ps, 20 * ps}, {0, 18 * ps}, {10 * ps, 19 * ps}};
    std::vector<Point> anti_first{{-10 * ps, 30 * ps}, {0, 26 * ps}, {10 * ps, 22 * ps}};
    std::vector<Point> anti_last{{-10 * ps, 22 * ps}, {0, 26 * ps}, {10 * ps, 30 * ps}};
    EXPECT_EQ(delay_sense_violations(in_phase, anti_first), 0);
    EXPECT_EQ(delay_sense_violations(in_phase, anti_last), 0);
}

TEST(BenchFiguresSense, AntiMaximumNotAboveInMaximum) {
    std::vector<Point> in_phase{{-10 * ps, 20 * ps}, {0, 18 * ps}, {10 * ps, 31 * ps}};
    std::vector<Point> anti_first{{-10 * ps, 30 * ps}, {0, 26 * ps}, {10 * ps, 22 * ps}};
    std::vector<Point> anti_last{{-10 * ps, 22 * ps}, {0, 26 * ps}, {10 * ps, 30 * ps}};
    EXPECT_EQ(delay_sense_violations(in_phase, anti_first), 1);
    EXPECT_EQ(delay_sense_violations(in_phase, anti_last), 1);

    // equal maxima break the rule too
    std::vector<Point> in_equal{{-10 * ps, 30 * ps}, {0, 18 * ps}};
    EXPECT_EQ(delay_sense_violations(in_equal, anti_first), 1);
}

TEST(BenchFiguresSense, InMinimumNotBelowAntiMinimum) {
    std::vector<Point> in_phase{{-10 * ps, 20 * ps}, {0, 23 * ps}, {10 * ps, 24 * ps}};
    std::vector<Point> anti_first{{-10 * ps, 30 * ps}, {0, 26 * ps}, {10 * ps, 21 * ps}};
    std::vector<Point> anti_last{{-10 * ps, 21 * ps}, {0, 26 * ps}, {10 * ps, 30 * ps}};
    // in-phase minimum 20 ps lies below 21 ps, then move it above
    EXPECT_EQ(delay_sense_violations(in_phase, anti_first), 0);
    in_phase[0].value = 21.5 * ps;
    EXPECT_EQ(delay_sense_violations(in_phase, anti_first), 1);
    EXPECT_EQ(delay_sense_violations(in_phase, anti_last), 1);
    std::reverse(in_phase.begin(), in_phase.end());
    EXPECT_EQ(delay_sense_violations(in_phase, anti_first), 1);
}

TEST(BenchFiguresSense, EqualMinimaBreakTheRule) {
    std::vector<Point> anti_phase{{-10 * ps, 30 * ps}, {0, 21 * ps}, {10 * ps, 26 * ps}};
    std::vector<Point> in_phase{{-10 * ps, 23 * ps}, {0, 24 * ps}, {10 * ps, 21 * ps}};
    EXPECT_EQ(delay_sense_violations(in_phase, anti_phase), 1);
    in_phase[2].value = 20.999 * ps;
    EXPECT_EQ(delay_sense_violations(in_phase, anti_phase), 0);
}

TEST(BenchFiguresSense, EqualMaximaBreakTheRule) {
    std::vector<Point> in_phase{{-10 * ps, 20 * ps}, {0, 18 * ps}, {10 * ps, 27 * ps}};
    std::vector<Point> anti_phase{{-10 * ps, 22 * ps}, {0, 27 * ps}, {10 * ps, 25 * ps}};
    EXPECT_EQ(delay_sense_violations(in_phase, anti_phase), 1);
    anti_phase[1].value = 27.001 * ps;
    EXPECT_EQ(delay_sense_violations(in_phase, anti_phase), 0);
}

TEST(BenchFiguresSense, EmptyPhaseIsError) {
    std::vector<Point> some{{0, 20 * ps}};
    std::string message = error_of([&] { delay_sense_violations({}, some); });
    EXPECT_TRUE(contains(message, "in-phase")) << message;
    message = error_of([&] { delay_sense_violations(some, {}); });
    EXPECT_TRUE(contains(message, "anti-phase")) << message;
}

// Glitch sense

TEST(BenchFiguresSense, GlitchPeakPointsTowardAggressors) {
    EXPECT_EQ(glitch_sense_violation(0.12, true), 0);
    EXPECT_EQ(glitch_sense_violation(-0.12, true), 1);
    EXPECT_EQ(glitch_sense_violation(-0.12, false), 0);
    EXPECT_EQ(glitch_sense_violation(0.12, false), 1);
    EXPECT_EQ(glitch_sense_violation(0.0, true), 1);
    EXPECT_EQ(glitch_sense_violation(0.0, false), 1);
}

// Extreme search

using Evaluate = std::function<std::vector<std::pair<bool, double>>(const std::vector<double>&)>;

Evaluate from(const std::function<double(double)>& delay, const std::function<bool(double)>& valid = {}) {
    return [delay, valid](const std::vector<double>& skews) {
        std::vector<std::pair<bool, double>> values;
        for (double skew : skews) {
            bool ok = !valid || valid(skew);
            values.emplace_back(ok, ok ? delay(skew) : 1.0);
        }
        return values;
    };
}

const Window window{-50 * ps, 50 * ps};

const Growth growth{4};

TEST(BenchSearch, GreatestBeforeTheWindowGrowsItLeft) {
    // coarse points 20 ps apart; the first wins, so -70 and -90 ps are added and -70 ps wins inside
    double peak = -62 * ps;
    SearchResult found =
        search_extreme(window, 6, 5, true, growth, from([&](double s) { return 30 * ps - 0.5 * std::fabs(s - peak); }));
    EXPECT_NEAR(found.extreme.skew, peak, 1.25 * ps);
    EXPECT_GT(found.extreme.value, 30 * ps - 0.7 * ps);
    EXPECT_NEAR(found.span.start, -90 * ps, 1e-18);
    EXPECT_NEAR(found.span.end, window.end, 1e-18);
    EXPECT_EQ(found.evaluations, 6 + 2 + 2 * 5);
}

TEST(BenchSearch, GreatestAfterTheWindowGrowsItRight) {
    double peak = 75 * ps;
    SearchResult found =
        search_extreme(window, 6, 5, true, growth, from([&](double s) { return 30 * ps - 0.5 * std::fabs(s - peak); }));
    EXPECT_NEAR(found.extreme.skew, peak, 1.25 * ps);
    EXPECT_NEAR(found.span.start, window.start, 1e-18);
    EXPECT_NEAR(found.span.end, 90 * ps, 1e-18);
}

TEST(BenchSearch, GreatestInMiddle) {
    double peak = 7 * ps;
    SearchResult found =
        search_extreme(window, 6, 5, true, growth, from([&](double s) { return 30 * ps - 0.5 * std::fabs(s - peak); }));
    // coarse spacing 20 ps, five bisection steps shrink the bracket to 40/32 ps
    EXPECT_NEAR(found.extreme.skew, peak, 1.25 * ps);
    EXPECT_GT(found.extreme.value, 30 * ps - 0.7 * ps);
    EXPECT_LE(found.extreme.value, 30 * ps);
    EXPECT_EQ(found.span.start, window.start);
    EXPECT_EQ(found.span.end, window.end);
    EXPECT_EQ(found.evaluations, 6 + 2 * 5);
}

TEST(BenchSearch, LeastBeforeTheWindowGrowsItLeft) {
    double dip = -85 * ps;
    SearchResult found =
        search_extreme(window, 6, 5, false, growth, from([&](double s) { return 20 * ps + 0.5 * std::fabs(s - dip); }));
    EXPECT_NEAR(found.extreme.skew, dip, 1.25 * ps);
    EXPECT_LT(found.extreme.value, 20 * ps + 0.7 * ps);
    // -70 and -90 ps in the first round, -90 ps wins, so -110 and -130 ps in the second
    EXPECT_NEAR(found.span.start, -130 * ps, 1e-18);
    EXPECT_EQ(found.evaluations, 6 + 2 * 2 + 2 * 5);
}

TEST(BenchSearch, LeastAfterTheWindowGrowsItRight) {
    double dip = 64 * ps;
    SearchResult found =
        search_extreme(window, 6, 5, false, growth, from([&](double s) { return 20 * ps + 0.5 * std::fabs(s - dip); }));
    EXPECT_NEAR(found.extreme.skew, dip, 1.25 * ps);
    EXPECT_NEAR(found.span.end, 90 * ps, 1e-18);
}

TEST(BenchSearch, LeastInMiddle) {
    double dip = -13 * ps;
    SearchResult found =
        search_extreme(window, 6, 5, false, growth, from([&](double s) { return 20 * ps + 0.5 * std::fabs(s - dip); }));
    EXPECT_NEAR(found.extreme.skew, dip, 1.25 * ps);
    EXPECT_LT(found.extreme.value, 20 * ps + 0.7 * ps);
    EXPECT_GE(found.extreme.value, 20 * ps);
}

TEST(BenchSearch, BestStillOnAnEndAfterTheLastRoundIsError) {
    // four rounds reach -210 and 210 ps; a slope that never turns keeps the best on the end
    std::string message =
        error_of([] { search_extreme(window, 6, 5, true, growth, from([](double s) { return 30 * ps - 0.1 * s; })); });
    EXPECT_TRUE(contains(message, "still the first after 4 growth rounds, from -210 to 50 ps")) << message;
    message =
        error_of([] { search_extreme(window, 6, 5, false, growth, from([](double s) { return 30 * ps - 0.1 * s; })); });
    EXPECT_TRUE(contains(message, "still the last after 4 growth rounds, from -50 to 210 ps")) << message;
}

TEST(BenchSearch, PeakReachedInTheLastRoundOnly) {
    // the best lands inside in round 4 (190 ps, beside 170 and 210 ps); three rounds are one too few
    auto delay = from([](double s) { return 30 * ps - 0.5 * std::fabs(s - 188 * ps); });
    SearchResult found = search_extreme(window, 6, 5, true, growth, delay);
    EXPECT_NEAR(found.extreme.skew, 188 * ps, 1.25 * ps);
    EXPECT_NEAR(found.span.end, 210 * ps, 1e-18);
    std::string message = error_of([&] { search_extreme(window, 6, 5, true, Growth{3}, delay); });
    EXPECT_TRUE(contains(message, "still the last after 3 growth rounds")) << message;
}

TEST(BenchSearch, GrowthStopsAtTheEarliestSkew) {
    // the least lies 3 ps after the earliest skew; -70 ps is moved to -60 ps and -90 ps is dropped
    std::vector<std::vector<double>> asked;
    auto delay = from([](double s) { return 20 * ps + 0.5 * std::fabs(s + 57 * ps); });
    Evaluate recorded = [&](const std::vector<double>& skews) {
        asked.push_back(skews);
        return delay(skews);
    };
    SearchResult found = search_extreme(window, 6, 5, false, Growth{4, -60 * ps}, recorded);
    ASSERT_GE(asked.size(), 2u);
    ASSERT_EQ(asked[1].size(), 1u);
    EXPECT_NEAR(asked[1][0], -60 * ps, 1e-18);
    EXPECT_NEAR(found.extreme.skew, -57 * ps, 1.25 * ps);
    EXPECT_NEAR(found.span.start, -60 * ps, 1e-18);
}

TEST(BenchSearch, BestAtTheEarliestSkewIsError) {
    std::string message = error_of([] {
        search_extreme(window, 6, 5, false, Growth{4, -60 * ps}, from([](double s) { return 30 * ps + 0.1 * s; }));
    });
    EXPECT_TRUE(contains(message, "lies at the earliest skew -60 ps")) << message;
    EXPECT_TRUE(contains(message, "timing.edge_start_ps must move later")) << message;

    // the same slope the other way has its best on the last point, which the earliest skew does not stop
    message = error_of([] {
        search_extreme(window, 6, 5, true, Growth{4, -60 * ps}, from([](double s) { return 30 * ps + 0.1 * s; }));
    });
    EXPECT_TRUE(contains(message, "still the last after 4 growth rounds")) << message;
}

TEST(BenchSearch, WindowBeforeTheEarliestSkewIsError) {
    std::string message = error_of([] {
        search_extreme(window, 6, 5, true, Growth{4, -40 * ps}, from([](double) { return 30 * ps; }));
    });
    EXPECT_TRUE(contains(message, "before the earliest skew -40 ps")) << message;
}

TEST(BenchSearch, GrownPointWithoutDelayBoundsTheBest) {
    // delays rise toward a double-edge region from -80 to -65 ps and are small beyond it
    auto valid = [](double s) { return s > -65 * ps || s < -80 * ps; };
    auto delay = [](double s) { return s > -65 * ps ? 30 * ps - 0.1 * s : 20 * ps; };
    SearchResult found = search_extreme(window, 6, 5, true, growth, from(delay, valid));
    EXPECT_GT(found.extreme.skew, -65 * ps);
    EXPECT_LT(found.extreme.skew, -63 * ps);
    EXPECT_NEAR(found.span.start, -90 * ps, 1e-18);
}

TEST(BenchSearch, DoubleEdgeCoarsePointsSkipped) {
    // the invalid points carry a value that would win if it were read
    auto valid = [](double s) { return s > -45 * ps; };
    auto delay = [](double s) { return 30 * ps - 0.1 * s; };
    Evaluate evaluate = [&](const std::vector<double>& skews) {
        std::vector<std::pair<bool, double>> values;
        for (double skew : skews) values.emplace_back(valid(skew), valid(skew) ? delay(skew) : 1.0);
        return values;
    };
    SearchResult found = search_extreme(window, 6, 5, true, growth, evaluate);
    EXPECT_GT(found.extreme.skew, -45 * ps);
    EXPECT_LT(found.extreme.value, 1e-9);
    EXPECT_NEAR(found.extreme.value, delay(found.extreme.skew), 1e-18);

    Evaluate low_garbage = [&](const std::vector<double>& skews) {
        std::vector<std::pair<bool, double>> values;
        for (double skew : skews) values.emplace_back(valid(skew), valid(skew) ? 30 * ps + 0.1 * skew : -1.0);
        return values;
    };
    found = search_extreme(window, 6, 5, false, growth, low_garbage);
    EXPECT_GT(found.extreme.skew, -45 * ps);
    EXPECT_GT(found.extreme.value, 0);
}

TEST(BenchSearch, DoubleEdgeBisectionPointsSkipped) {
    // only the coarse grid has delays, so bisection must keep the best coarse point
    std::vector<double> grid = spread(window.start, window.end, 6);
    auto on_grid = [&](double s) {
        for (double point : grid)
            if (std::fabs(s - point) < 1e-18) return true;
        return false;
    };
    Evaluate evaluate = [&](const std::vector<double>& skews) {
        std::vector<std::pair<bool, double>> values;
        for (double skew : skews)
            values.emplace_back(on_grid(skew), on_grid(skew) ? 30 * ps - 0.5 * std::fabs(skew - 10 * ps) : 1.0);
        return values;
    };
    SearchResult found = search_extreme(window, 6, 5, true, growth, evaluate);
    EXPECT_NEAR(found.extreme.skew, 10 * ps, 1e-18);
    EXPECT_NEAR(found.extreme.value, 30 * ps, 1e-18);
}

TEST(BenchSearch, CoarseCountAtLimit) {
    // two coarse points 100 ps apart always put the best on an end, so the first round grows
    SearchResult found = search_extreme(window, 2, 3, true, growth,
                                        from([](double s) { return 30 * ps - 0.1 * std::fabs(s - 120 * ps); }));
    EXPECT_NEAR(found.span.end, 250 * ps, 1e-18);
    EXPECT_EQ(found.evaluations, 2 + 2 + 2 * 3);
    EXPECT_NEAR(found.extreme.skew, 120 * ps, 100 * ps / 8 + 1e-18);

    for (int coarse : {1, 0}) {
        std::string message =
            error_of([&] { search_extreme(window, coarse, 3, true, growth, from([](double) { return 30 * ps; })); });
        EXPECT_TRUE(contains(message, "at least two points")) << "coarse " << coarse << ": " << message;
    }
}

// Coarse values first, then one pair per bisection step, in the order the search asks; every
// asked list of skews is kept
Evaluate scripted(const std::vector<double>& coarse, const std::vector<std::pair<double, double>>& pairs,
                  std::vector<std::vector<double>>& asked) {
    return [coarse, pairs, &asked](const std::vector<double>& skews) {
        std::vector<std::pair<bool, double>> values;
        if (asked.empty())
            for (double value : coarse) values.emplace_back(true, value);
        else
            values = {{true, pairs.at(asked.size() - 1).first}, {true, pairs.at(asked.size() - 1).second}};
        asked.push_back(skews);
        return values;
    };
}

// Coarse points at -50, -30, -10, 10, 30 and 50 ps with the best at 10 ps, so the first step asks for
// 0 and 20 ps. Both are better than 10 ps; the second step finds nothing better.
struct BothBetter {
    bool greatest_wanted;
    double left, right;
};

SearchResult search_both_better(const BothBetter& setup, std::vector<std::vector<double>>& asked) {
    double sign = setup.greatest_wanted ? 1 : -1;
    std::vector<double> coarse;
    for (double value : {1.0, 2.0, 3.0, 4.0, 3.0, 2.0}) coarse.push_back(sign * value * ps);
    std::vector<std::pair<double, double>> pairs{{sign * setup.left * ps, sign * setup.right * ps},
                                                 {sign * 1.0 * ps, sign * 1.0 * ps}};
    return search_extreme(window, 6, 2, setup.greatest_wanted, growth, scripted(coarse, pairs, asked));
}

TEST(BenchSearch, BothSidesBetterLeftBetterWins) {
    for (bool greatest_wanted : {true, false}) {
        std::vector<std::vector<double>> asked;
        SearchResult found = search_both_better({greatest_wanted, 6.0, 5.0}, asked);
        ASSERT_EQ(asked.size(), 3u);
        EXPECT_NEAR(asked[1][0], 0, 1e-18);
        EXPECT_NEAR(asked[1][1], 20 * ps, 1e-18);
        EXPECT_EQ(found.extreme.skew, asked[1][0]) << "greatest " << greatest_wanted;
        EXPECT_EQ(found.extreme.value, (greatest_wanted ? 6.0 : -6.0) * ps);

        // the bracket closes on the left half
        EXPECT_NEAR(asked[2][0], -5 * ps, 1e-18);
        EXPECT_NEAR(asked[2][1], 5 * ps, 1e-18);
    }
}

TEST(BenchSearch, BothSidesBetterRightBetterWins) {
    for (bool greatest_wanted : {true, false}) {
        std::vector<std::vector<double>> asked;
        SearchResult found = search_both_better({greatest_wanted, 5.0, 6.0}, asked);
        ASSERT_EQ(asked.size(), 3u);
        EXPECT_EQ(found.extreme.skew, asked[1][1]) << "greatest " << greatest_wanted;
        EXPECT_EQ(found.extreme.value, (greatest_wanted ? 6.0 : -6.0) * ps);
        EXPECT_NEAR(asked[2][0], 15 * ps, 1e-18);
        EXPECT_NEAR(asked[2][1], 25 * ps, 1e-18);
    }
}

TEST(BenchSearch, WrongValueCountIsError) {
    Evaluate short_coarse = [](const std::vector<double>&) {
        return std::vector<std::pair<bool, double>>{{true, 30 * ps}};
    };
    std::string message = error_of([&] { search_extreme(window, 6, 5, true, growth, short_coarse); });
    EXPECT_TRUE(contains(message, "extreme search")) << message;
    EXPECT_TRUE(contains(message, "1 values for 6 skews")) << message;

    Evaluate short_pair = [](const std::vector<double>& skews) {
        std::vector<std::pair<bool, double>> values(skews.size() == 2 ? 1 : skews.size(), {true, 30 * ps});
        return values;
    };
    message = error_of([&] { search_extreme(window, 6, 5, true, growth, short_pair); });
    EXPECT_TRUE(contains(message, "1 values for 2 skews")) << message;
}

TEST(BenchSearch, NoValidCoarsePointIsError) {
    std::string message = error_of([] {
        search_extreme(window, 6, 5, true, growth, from([](double) { return 30 * ps; }, [](double) { return false; }));
    });
    EXPECT_TRUE(contains(message, "no skew")) << message;
    message = error_of([] {
        search_extreme(window, 6, 5, false, growth, from([](double) { return 30 * ps; }, [](double) { return false; }));
    });
    EXPECT_TRUE(contains(message, "no skew")) << message;
}

}  // namespace

TEST(BenchSearch, BothSidesEqualLaterWins) {
    for (bool greatest_wanted : {true, false}) {
        std::vector<std::vector<double>> asked;
        SearchResult found = search_both_better({greatest_wanted, 6.0, 6.0}, asked);
        ASSERT_EQ(asked.size(), 3u);
        EXPECT_EQ(found.extreme.skew, asked[1][1]) << "greatest " << greatest_wanted;
    }
}
