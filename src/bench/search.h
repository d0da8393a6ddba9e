#pragma once

#include <functional>
#include <utility>
#include <vector>

#include "bench/figures.h"

namespace kaptra::bench {

// Delay at each asked skew; false where the point has no delay (a double edge)
using SkewValues = std::vector<std::pair<bool, double>>;
using SkewEvaluator = std::function<SkewValues(const std::vector<double>&)>;

struct SearchResult {
    Point extreme;
    int evaluations = 0;
};

// Direct extreme over skew: coarse points across the window, then bisection steps of two runs each
// around the best point so far. A tie among coarse points goes to the earliest skew, and a tie between
// the two sides of a step to the later one. Error when no coarse point has a delay or the values are
// not one per asked skew.
//
// The search runs one round at a time, so that the rounds of many searches can share one batch of runs.
class ExtremeSearch {
public:
    ExtremeSearch(const Window& window, int coarse, int steps, bool greatest_wanted);
    bool done() const { return step_ > steps_; }
    const std::vector<double>& next() const { return asked_; }   // skews of the current round
    void feed(const SkewValues& values);
    SearchResult result() const;                                  // Error before the search is done

private:
    bool better(double a, double b) const { return greatest_wanted_ ? a > b : a < b; }

    int steps_ = 0;
    bool greatest_wanted_ = true;
    int step_ = 0;   // 0 for the coarse round
    std::vector<double> asked_;
    double low_ = 0, high_ = 0;
    Point current_;
    int evaluations_ = 0;
};

SearchResult search_extreme(const Window& window, int coarse, int steps, bool greatest_wanted,
                            const SkewEvaluator& evaluate);

}  // namespace kaptra::bench
