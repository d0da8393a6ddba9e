#include "support.h"
#include "surrogate/fit.h"
#include "surrogate/scalar_basis.h"

#include <gtest/gtest.h>

#include <cmath>
#include <vector>

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;

constexpr double ps = 1e-12;

// Least squares

// Rows [1, x] for the points x = 0, 1, 2
Eigen::MatrixXd line_terms() {
    Eigen::MatrixXd a(3, 2);
    a << 1, 0, 1, 1, 1, 2;
    return a;
}

Eigen::VectorXd vector_of(std::initializer_list<double> values) {
    Eigen::VectorXd result(static_cast<Eigen::Index>(values.size()));
    Eigen::Index i = 0;
    for (double value : values) result(i++) = value;
    return result;
}

TEST(SurrogateLeastSquares, ThreePointsGiveTheStraightLine) {
    // normal equations 3 c + 3 m = 8 and 3 c + 5 m = 11
    Eigen::VectorXd x = least_squares(line_terms(), vector_of({1, 3, 4}), Eigen::VectorXd::Ones(3), "line");
    ASSERT_EQ(x.size(), 2);
    EXPECT_NEAR(x(0), 7.0 / 6.0, 1e-12);
    EXPECT_NEAR(x(1), 3.0 / 2.0, 1e-12);
}

TEST(SurrogateLeastSquares, UnequalWeights) {
    // weights 1, 1, 4: normal equations 6 c + 9 m = 20 and 9 c + 17 m = 35
    Eigen::VectorXd x = least_squares(line_terms(), vector_of({1, 3, 4}), vector_of({1, 1, 4}), "line");
    EXPECT_NEAR(x(0), 25.0 / 21.0, 1e-12);
    EXPECT_NEAR(x(1), 10.0 / 7.0, 1e-12);

    // the heavy point moved to the front: 6 c + 3 m = 11 and 3 c + 5 m = 11
    x = least_squares(line_terms(), vector_of({1, 3, 4}), vector_of({4, 1, 1}), "line");
    EXPECT_NEAR(x(0), 22.0 / 21.0, 1e-12);
    EXPECT_NEAR(x(1), 11.0 / 7.0, 1e-12);
}

TEST(SurrogateLeastSquares, ZeroWeightDropsAPoint) {
    Eigen::VectorXd x = least_squares(line_terms(), vector_of({1, 3, 4}), vector_of({1, 1, 0}), "line");
    EXPECT_NEAR(x(0), 1, 1e-12);
    EXPECT_NEAR(x(1), 2, 1e-12);
}

// The glitch basis's terms: a constant next to Cc, Cc s, Cc A and Cc s A in farads
TEST(SurrogateLeastSquares, TermsOfUnequalScaleAreNotTakenForDependent) {
    const double slews[] = {10, 20, 40, 80, 10, 20, 40, 80, 10, 20, 40, 80};
    const double ratios[] = {0.3, 0.5, 0.7, 0.85, 0.85, 0.7, 0.5, 0.3, 0.5, 0.85, 0.3, 0.7};
    const double alignments[] = {1, 0.4, 0.1, 0.3, 0.6, 1, 0.7, 0.8, 0.2, 0.05, 1, 0.75};
    const double cint = 6e-15;
    Eigen::VectorXd truth = vector_of({0.01, 2e13, -5e12, 3e13, 1e13});

    Eigen::MatrixXd a(12, 5);
    for (int i = 0; i < 12; ++i) {
        double cc = ratios[i] * cint, s = slews[i] / 80, alignment = alignments[i];
        a.row(i) << 1, cc, cc * s, cc * alignment, cc * s * alignment;
    }
    Eigen::VectorXd x = least_squares(a, a * truth, Eigen::VectorXd::Ones(12), "clk_a glitch/held_low near peak");
    for (int j = 0; j < 5; ++j) EXPECT_NEAR(x(j), truth(j), 1e-9 * std::fabs(truth(j))) << j;
}

TEST(SurrogateLeastSquares, FewerRowsThanColumnsFails) {
    Eigen::MatrixXd a(1, 2);
    a << 1, 0;
    std::string message = error_of([&] { least_squares(a, vector_of({1}), vector_of({1}), "clk_a near peak"); });
    EXPECT_TRUE(contains(message, "clk_a near peak: 1 points for 2 coefficients")) << message;
}

TEST(SurrogateLeastSquares, NegativeWeightFails) {
    std::string message =
        error_of([] { least_squares(line_terms(), vector_of({1, 3, 4}), vector_of({1, -0.5, 1}), "clk_a far peak"); });
    EXPECT_TRUE(contains(message, "clk_a far peak: negative weight")) << message;
}

TEST(SurrogateLeastSquares, MismatchedSizesFail) {
    std::string message =
        error_of([] { least_squares(line_terms(), vector_of({1, 3}), Eigen::VectorXd::Ones(3), "clk_a after the edge"); });
    EXPECT_TRUE(contains(message, "clk_a after the edge: 3 rows, 2 values and 3 weights")) << message;

    message =
        error_of([] { least_squares(line_terms(), vector_of({1, 3, 4}), Eigen::VectorXd::Ones(4), "clk_a after the edge"); });
    EXPECT_TRUE(contains(message, "clk_a after the edge: 3 rows, 3 values and 4 weights")) << message;
}

TEST(SurrogateLeastSquares, IdenticalColumnsFail) {
    Eigen::MatrixXd a(3, 2);
    a << 0, 0, 1, 1, 2, 2;
    std::string message =
        error_of([&] { least_squares(a, vector_of({1, 3, 4}), Eigen::VectorXd::Ones(3), "clk_a before the edge"); });
    EXPECT_TRUE(contains(message, "clk_a before the edge: the 2 terms are dependent on these points (rank 1)"))
        << message;
}

TEST(SurrogateLeastSquares, EntryThatIsNotFiniteFails) {
    Eigen::MatrixXd a = line_terms();
    a(1, 1) = NAN;
    std::string message = error_of([&] { least_squares(a, vector_of({1, 3, 4}), Eigen::VectorXd::Ones(3), "line"); });
    EXPECT_TRUE(contains(message, "line: a term, value or weight that is not a finite number")) << message;

    message = error_of([] { least_squares(line_terms(), vector_of({1, NAN, 4}), Eigen::VectorXd::Ones(3), "line"); });
    EXPECT_TRUE(contains(message, "line: a term, value or weight that is not a finite number")) << message;

    message = error_of([] { least_squares(line_terms(), vector_of({1, 3, 4}), vector_of({1, NAN, 1}), "line"); });
    EXPECT_TRUE(contains(message, "line: a term, value or weight that is not a finite number")) << message;
}

// Overlap of two transitions

// A 0.7 V ramp over 10 ps (40 to 50 ps) and one over 40 ps (25 to 65 ps), both centred on 45 ps
Trace steep() { return make_trace({0, 40 * ps, 50 * ps, 200 * ps}, {0, 0, 0.7, 0.7}, 0, "steep"); }
Trace shallow() { return make_trace({-20 * ps, 25 * ps, 65 * ps, 200 * ps}, {0, 0, 0.7, 0.7}, 0, "shallow"); }

// On a 1 ps step a ramp of T ps has the density 1/T inside and 1/(2T) at its two corner samples
constexpr double step = 1 * ps;

TEST(SurrogateOverlap, SameTransitionAtZeroShiftIsOne) {
    // Both sides read the same samples, so each term is its own share of the normaliser and only
    // rounding is left.
    EXPECT_NEAR(overlap(steep(), steep(), 0, step), 1, 1e-12);
    EXPECT_NEAR(overlap(shallow(), shallow(), 0, step), 1, 1e-12);

    std::vector<double> time, value;
    for (double t = 0; t < 100; t += 0.7 + 0.2 * std::sin(t)) {
        time.push_back(t * ps);
        value.push_back(0.35 * (1 + std::tanh((t - 50) / 6)));
    }
    Trace smooth = make_trace(time, value, 0, "smooth");
    EXPECT_NEAR(overlap(smooth, smooth, 0, step), 1, 1e-12);
    EXPECT_NEAR(overlap(smooth, smooth, 0, 0.25 * ps), 1, 1e-12);
}

TEST(SurrogateOverlap, ShiftFarBeyondBothTransitionsIsZero) {
    EXPECT_EQ(overlap(steep(), shallow(), 100 * ps, step), 0);
    EXPECT_EQ(overlap(steep(), shallow(), -100 * ps, step), 0);
    EXPECT_EQ(overlap(shallow(), steep(), 100 * ps, step), 0);
    EXPECT_EQ(overlap(shallow(), steep(), -100 * ps, step), 0);
    EXPECT_EQ(overlap(steep(), steep(), 500 * ps, step), 0);
}

TEST(SurrogateOverlap, FallsAsTheShiftGrowsEitherWay) {
    // identical 10 ps ramps overlap by 1 - |shift| / 10 ps on this grid
    Trace ramp = steep();
    double near_late = overlap(ramp, ramp, 3 * ps, step), far_late = overlap(ramp, ramp, 7 * ps, step);
    double near_early = overlap(ramp, ramp, -3 * ps, step), far_early = overlap(ramp, ramp, -7 * ps, step);
    EXPECT_NEAR(near_late, 0.7, 1e-9);
    EXPECT_NEAR(far_late, 0.3, 1e-9);
    EXPECT_NEAR(near_early, 0.7, 1e-9);
    EXPECT_NEAR(far_early, 0.3, 1e-9);
    EXPECT_GT(near_late, far_late);
    EXPECT_GT(near_early, far_early);
    EXPECT_GT(overlap(ramp, ramp, 0, step), near_late);
    EXPECT_GT(overlap(ramp, ramp, 0, step), near_early);
    EXPECT_GT(far_late, overlap(ramp, ramp, 10 * ps, step));
    EXPECT_GT(far_early, overlap(ramp, ramp, -10 * ps, step));
}

TEST(SurrogateOverlap, SmallerSlopeIsTakenInEitherOrder) {
    // centred together, the steep ramp lies inside the shallow one: 11 samples at 1/40 per ps
    EXPECT_NEAR(overlap(steep(), shallow(), 0, step), 11.0 / 40.0, 1e-9);
    EXPECT_NEAR(overlap(shallow(), steep(), 0, step), 11.0 / 40.0, 1e-9);

    // shallow 20 ps later: its corner sample at 45 ps (1/80), five inside (1/40), the steep corner at 50 ps
    // below the shallow slope, so 1/80 + 5/40
    double expected = 1.0 / 80.0 + 5.0 / 40.0;
    EXPECT_NEAR(overlap(steep(), shallow(), 20 * ps, step), expected, 1e-9);
    EXPECT_NEAR(overlap(shallow(), steep(), -20 * ps, step), expected, 1e-9);
}

TEST(SurrogateOverlap, FlatTraceFails) {
    Trace flat = make_trace({0, 200 * ps}, {0.3, 0.3}, 0, "flat");
    std::string message = error_of([&] { overlap(flat, steep(), 0, step); });
    EXPECT_TRUE(contains(message, "overlap: a transition with no movement")) << message;
    message = error_of([&] { overlap(steep(), flat, 0, step); });
    EXPECT_TRUE(contains(message, "overlap: a transition with no movement")) << message;
}

TEST(SurrogateOverlap, TraceShorterThanTheStepFails) {
    Trace short_trace = make_trace({0, 0.5 * ps}, {0, 0.7}, 0, "short");
    std::string message = error_of([&] { overlap(short_trace, steep(), 0, step); });
    EXPECT_TRUE(contains(message, "two or more points")) << message;
}

}  // namespace
