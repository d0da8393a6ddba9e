#pragma once

#include <functional>
#include <limits>
#include <utility>
#include <vector>

#include "bench/figures.h"

namespace kaptra::bench {

// Delay at each asked skew; false where the point has no delay (a double edge)
using SkewValues = std::vector<std::pair<bool, double>>;
using SkewEvaluator = std::function<SkewValues(const std::vector<double>&)>;

// How far the coarse points may grow past the window while the best of them is the first or the last
struct Growth {
    int rounds = 0;   // rounds of two points each, on either side
    double earliest = -std::numeric_limits<double>::infinity();   // first skew the bench can place
};

struct SearchResult {
    Point extreme;
    Window span;   // first and last coarse point, grown points included
    int evaluations = 0;
};

// Direct extreme over skew. Coarse points are spread across the window. While the best of them is the
// first or the last, two more are added beyond it at the coarse spacing, a round at a time, the start
// never before the earliest skew. Bisection steps of two runs each then close in on the best point
// between its two neighbours. A tie among coarse points goes to the earliest skew, and a tie between
// the two sides of a step to the later one. Error when no coarse point has a delay, the values are not
// one per asked skew, the best is still first or last after the growth rounds, or the result lies at
// the earliest skew.
//
// The search runs one round at a time, so that the rounds of many searches can share one batch of runs.
class ExtremeSearch {
public:
    ExtremeSearch(const Window& window, int coarse, int steps, bool greatest_wanted, const Growth& growth);
    bool done() const { return step_ > steps_; }
    const std::vector<double>& next() const { return asked_; }   // skews of the current round
    void feed(const SkewValues& values);
    SearchResult result() const;                                  // Error before the search is done

private:
    bool better(double a, double b) const { return greatest_wanted_ ? a > b : a < b; }
    void feed_coarse(const SkewValues& values);
    void feed_step(const SkewValues& values);
    void ask_steps();

    int steps_ = 0;
    bool greatest_wanted_ = true;
    Growth growth_;
    int grown_ = 0;      // growth rounds run
    double spacing_ = 0;
    int step_ = 0;       // 0 while the coarse points grow
    std::vector<double> asked_;
    std::vector<double> skews_;   // coarse points in skew order
    SkewValues values_;
    double low_ = 0, high_ = 0;
    Point current_;
    int evaluations_ = 0;
};

SearchResult search_extreme(const Window& window, int coarse, int steps, bool greatest_wanted, const Growth& growth,
                            const SkewEvaluator& evaluate);

}  // namespace kaptra::bench
