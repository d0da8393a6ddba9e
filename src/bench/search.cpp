#include "bench/search.h"

#include <algorithm>

#include "error.h"

namespace kaptra::bench {

ExtremeSearch::ExtremeSearch(const Window& window, int coarse, int steps, bool greatest_wanted)
    : steps_(steps), greatest_wanted_(greatest_wanted), asked_(spread(window.start, window.end, coarse)) {}

void ExtremeSearch::feed(const SkewValues& values) {
    if (done()) throw Error("extreme search: values fed after the last round");
    if (values.size() != asked_.size())
        throw Error("extreme search: the runs gave " + std::to_string(values.size()) + " values for " +
                    std::to_string(asked_.size()) + " skews");
    evaluations_ += static_cast<int>(values.size());

    // coarse round
    if (step_ == 0) {
        int coarse = static_cast<int>(asked_.size());
        int best = -1;
        for (int i = 0; i < coarse; ++i)
            if (values[i].first && (best < 0 || better(values[i].second, values[best].second))) best = i;
        if (best < 0) throw Error("extreme search: no skew in the window has a delay");
        low_ = asked_[std::max(best - 1, 0)];
        high_ = asked_[std::min(best + 1, coarse - 1)];
        current_ = Point{asked_[best], values[best].second};
    } else {
        double left = asked_[0], right = asked_[1];
        bool left_better = values[0].first && better(values[0].second, current_.value);
        bool right_better = values[1].first && better(values[1].second, current_.value);
        if (left_better && (!right_better || better(values[0].second, values[1].second))) {
            high_ = current_.skew;
            current_ = Point{left, values[0].second};
        } else if (right_better) {
            low_ = current_.skew;
            current_ = Point{right, values[1].second};
        } else {
            low_ = left;
            high_ = right;
        }
    }

    ++step_;
    if (done())
        asked_.clear();
    else
        asked_ = {0.5 * (low_ + current_.skew), 0.5 * (current_.skew + high_)};
}

SearchResult ExtremeSearch::result() const {
    if (!done()) throw Error("extreme search: asked for its result before round " + std::to_string(steps_) + " ended");
    return SearchResult{current_, evaluations_};
}

SearchResult search_extreme(const Window& window, int coarse, int steps, bool greatest_wanted,
                            const SkewEvaluator& evaluate) {
    ExtremeSearch search(window, coarse, steps, greatest_wanted);
    while (!search.done()) search.feed(evaluate(search.next()));
    return search.result();
}

}  // namespace kaptra::bench
