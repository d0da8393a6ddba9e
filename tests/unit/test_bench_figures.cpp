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
    EXPECT_FALSE(error_of([] { sensitivity(20 * ps, 30 * ps, 0); }).empty());
    EXPECT_FALSE(error_of([] { sensitivity(20 * ps, 30 * ps, -1 * fF); }).empty());
}

TEST(BenchFiguresHand, SwitchFactorOfCoupledDelay) {
    // S = 1000 s/F, Cc = 5 fF, so one unit of k is 5 ps
    EXPECT_NEAR(switch_factor(27 * ps, 20 * ps, 1000.0, 5 * fF), 1.4, 1e-12);
    EXPECT_NEAR(switch_factor(20 * ps, 20 * ps, 1000.0, 5 * fF), 0.0, 1e-12);
    EXPECT_NEAR(switch_factor(30 * ps, 20 * ps, 1000.0, 5 * fF), 2.0, 1e-12);
    EXPECT_NEAR(switch_factor(18 * ps, 20 * ps, 1000.0, 5 * fF), -0.4, 1e-12);
    EXPECT_FALSE(error_of([] { switch_factor(27 * ps, 20 * ps, 0.0, 5 * fF); }).empty());
    EXPECT_FALSE(error_of([] { switch_factor(27 * ps, 20 * ps, -1000.0, 5 * fF); }).empty());
    EXPECT_FALSE(error_of([] { switch_factor(27 * ps, 20 * ps, 1000.0, 0.0); }).empty());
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
    EXPECT_FALSE(error_of([] { dcc_over_cc(1 * ps, 0.0, 5 * fF); }).empty());
    EXPECT_FALSE(error_of([] { dcc_over_cc(1 * ps, 1000.0, -5 * fF); }).empty());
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
    EXPECT_FALSE(message.empty());
}

TEST(BenchFiguresSegments, CountsMustDouble) {
    std::string message =
        error_of([] { converged_segments({2, 4, 6}, {100 * ps, 100.1 * ps, 100.1 * ps}, 0.005); });
    EXPECT_TRUE(contains(message, "double")) << message;
    EXPECT_FALSE(error_of([] { converged_segments({4, 2}, {100 * ps, 100 * ps}, 0.005); }).empty());
    EXPECT_FALSE(error_of([] { converged_segments({2, 2}, {100 * ps, 100 * ps}, 0.005); }).empty());
}

TEST(BenchFiguresSegments, ShortOrMismatchedInputIsError) {
    EXPECT_FALSE(error_of([] { converged_segments({2}, {100 * ps}, 0.005); }).empty());
    EXPECT_FALSE(error_of([] { converged_segments({2, 4, 8}, {100 * ps, 100 * ps}, 0.005); }).empty());
    EXPECT_FALSE(error_of([] { converged_segments({2, 4}, {0.0, 100 * ps}, 0.005); }).empty());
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
    EXPECT_FALSE(error_of([] { skew_window(0.0, -30 * ps, 0.0, 20 * ps); }).empty());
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
    EXPECT_FALSE(error_of([] { spread(0, 1, 1); }).empty());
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
    EXPECT_FALSE(error_of([] { greatest({}); }).empty());
    EXPECT_FALSE(error_of([] { least({}); }).empty());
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

TEST(BenchFiguresSense, EmptyPhaseIsError) {
    std::vector<Point> some{{0, 20 * ps}};
    EXPECT_FALSE(error_of([&] { delay_sense_violations({}, some); }).empty());
    EXPECT_FALSE(error_of([&] { delay_sense_violations(some, {}); }).empty());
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

TEST(BenchSearch, GreatestAtLeftEdge) {
    SearchResult found = search_extreme(window, 6, 5, true, from([](double s) { return 30 * ps - 0.1 * s; }));
    EXPECT_EQ(found.extreme.skew, window.start);
    EXPECT_NEAR(found.extreme.value, 35 * ps, 1e-18);
    EXPECT_EQ(found.evaluations, 6 + 2 * 5);
}

TEST(BenchSearch, GreatestAtRightEdge) {
    SearchResult found = search_extreme(window, 6, 5, true, from([](double s) { return 30 * ps + 0.1 * s; }));
    EXPECT_EQ(found.extreme.skew, window.end);
    EXPECT_NEAR(found.extreme.value, 35 * ps, 1e-18);
}

TEST(BenchSearch, GreatestInMiddle) {
    double peak = 7 * ps;
    SearchResult found =
        search_extreme(window, 6, 5, true, from([&](double s) { return 30 * ps - 0.5 * std::fabs(s - peak); }));
    // coarse spacing 20 ps, five bisection steps shrink the bracket to 40/32 ps
    EXPECT_NEAR(found.extreme.skew, peak, 1.25 * ps);
    EXPECT_GT(found.extreme.value, 30 * ps - 0.7 * ps);
    EXPECT_LE(found.extreme.value, 30 * ps);
}

TEST(BenchSearch, LeastAtLeftEdge) {
    SearchResult found = search_extreme(window, 6, 5, false, from([](double s) { return 30 * ps + 0.1 * s; }));
    EXPECT_EQ(found.extreme.skew, window.start);
    EXPECT_NEAR(found.extreme.value, 25 * ps, 1e-18);
}

TEST(BenchSearch, LeastAtRightEdge) {
    SearchResult found = search_extreme(window, 6, 5, false, from([](double s) { return 30 * ps - 0.1 * s; }));
    EXPECT_EQ(found.extreme.skew, window.end);
    EXPECT_NEAR(found.extreme.value, 25 * ps, 1e-18);
}

TEST(BenchSearch, LeastInMiddle) {
    double dip = -13 * ps;
    SearchResult found =
        search_extreme(window, 6, 5, false, from([&](double s) { return 20 * ps + 0.5 * std::fabs(s - dip); }));
    EXPECT_NEAR(found.extreme.skew, dip, 1.25 * ps);
    EXPECT_LT(found.extreme.value, 20 * ps + 0.7 * ps);
    EXPECT_GE(found.extreme.value, 20 * ps);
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
    SearchResult found = search_extreme(window, 6, 5, true, evaluate);
    EXPECT_GT(found.extreme.skew, -45 * ps);
    EXPECT_LT(found.extreme.value, 1e-9);
    EXPECT_NEAR(found.extreme.value, delay(found.extreme.skew), 1e-18);

    Evaluate low_garbage = [&](const std::vector<double>& skews) {
        std::vector<std::pair<bool, double>> values;
        for (double skew : skews) values.emplace_back(valid(skew), valid(skew) ? 30 * ps + 0.1 * skew : -1.0);
        return values;
    };
    found = search_extreme(window, 6, 5, false, low_garbage);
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
    SearchResult found = search_extreme(window, 6, 5, true, evaluate);
    EXPECT_NEAR(found.extreme.skew, 10 * ps, 1e-18);
    EXPECT_NEAR(found.extreme.value, 30 * ps, 1e-18);
}

TEST(BenchSearch, NoValidCoarsePointIsError) {
    std::string message = error_of([] {
        search_extreme(window, 6, 5, true, from([](double) { return 30 * ps; }, [](double) { return false; }));
    });
    EXPECT_TRUE(contains(message, "no skew")) << message;
    EXPECT_FALSE(error_of([] {
                     search_extreme(window, 6, 5, false,
                                    from([](double) { return 30 * ps; }, [](double) { return false; }));
                 }).empty());
}

}  // namespace
