#include "bench/search.h"

#include <algorithm>

#include "error.h"

namespace kaptra::bench {

SearchResult search_extreme(const Window& window, int coarse, int steps, bool greatest_wanted,
                            const SkewEvaluator& evaluate) {
    auto better = [&](double a, double b) { return greatest_wanted ? a > b : a < b; };
    auto checked = [&](const std::vector<double>& skews) {
        auto values = evaluate(skews);
        if (values.size() != skews.size())
            throw Error("extreme search: the runs gave " + std::to_string(values.size()) + " values for " +
                        std::to_string(skews.size()) + " skews");
        return values;
    };
    std::vector<double> skews = spread(window.start, window.end, coarse);
    auto values = checked(skews);
    SearchResult result;
    result.evaluations = static_cast<int>(skews.size());
    int best = -1;
    for (int i = 0; i < coarse; ++i)
        if (values[i].first && (best < 0 || better(values[i].second, values[best].second))) best = i;
    if (best < 0) throw Error("extreme search: no skew in the window has a delay");

    double low = skews[std::max(best - 1, 0)], high = skews[std::min(best + 1, coarse - 1)];
    Point current{skews[best], values[best].second};
    for (int step = 0; step < steps; ++step) {
        double left = 0.5 * (low + current.skew), right = 0.5 * (current.skew + high);
        auto pair = checked({left, right});
        result.evaluations += 2;
        bool left_better = pair[0].first && better(pair[0].second, current.value);
        bool right_better = pair[1].first && better(pair[1].second, current.value);
        if (left_better && (!right_better || better(pair[0].second, pair[1].second))) {
            high = current.skew;
            current = Point{left, pair[0].second};
        } else if (right_better) {
            low = current.skew;
            current = Point{right, pair[1].second};
        } else {
            low = left;
            high = right;
        }
    }
    result.extreme = current;
    return result;
}

}  // namespace kaptra::bench
