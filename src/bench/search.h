#pragma once

#include <functional>
#include <utility>
#include <vector>

#include "bench/figures.h"

namespace kaptra::bench {

// Delay at each asked skew; false where the point has no delay (a double edge)
using SkewEvaluator = std::function<std::vector<std::pair<bool, double>>(const std::vector<double>&)>;

struct SearchResult {
    Point extreme;
    int evaluations = 0;
};

// Direct extreme over skew: coarse points across the window, then bisection steps of two runs each
// around the best point so far. A tie among coarse points goes to the earliest skew, and a tie between
// the two sides of a step to the later one. Error when no coarse point has a delay or the evaluator does
// not give one value per skew.
SearchResult search_extreme(const Window& window, int coarse, int steps, bool greatest_wanted,
                            const SkewEvaluator& evaluate);

}  // namespace kaptra::bench
