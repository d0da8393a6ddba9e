#include "bench/search.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "error.h"
#include "text.h"

namespace kaptra::bench {

namespace {

// Skews closer than this are one point
constexpr double same_skew = 1e-15;

std::string ps(double seconds) { return text::number(seconds * 1e12); }

}  // namespace

ExtremeSearch::ExtremeSearch(const Window& window, int coarse, int steps, bool greatest_wanted, const Growth& growth)
    : steps_(steps), greatest_wanted_(greatest_wanted), growth_(growth), asked_(spread(window.start, window.end, coarse)) {
    spacing_ = (window.end - window.start) / (coarse - 1);
    if (window.start < growth.earliest - same_skew)
        throw Error("extreme search: the window starts at " + ps(window.start) + " ps, before the earliest skew " +
                    ps(growth.earliest) + " ps");
}

void ExtremeSearch::feed(const SkewValues& values) {
    if (done()) throw Error("extreme search: values fed after the last round");
    if (values.size() != asked_.size())
        throw Error("extreme search: the runs gave " + std::to_string(values.size()) + " values for " +
                    std::to_string(asked_.size()) + " skews");
    evaluations_ += static_cast<int>(values.size());
    if (step_ == 0)
        feed_coarse(values);
    else
        feed_step(values);
}

void ExtremeSearch::feed_coarse(const SkewValues& values) {
    for (size_t i = 0; i < asked_.size(); ++i) {
        auto at = std::lower_bound(skews_.begin(), skews_.end(), asked_[i]);
        values_.insert(values_.begin() + (at - skews_.begin()), values[i]);
        skews_.insert(at, asked_[i]);
    }

    int count = static_cast<int>(skews_.size());
    int best = -1;
    for (int i = 0; i < count; ++i)
        if (values_[i].first && (best < 0 || better(values_[i].second, values_[best].second))) best = i;
    if (best < 0) throw Error("extreme search: no skew in the window has a delay");
    current_ = Point{skews_[best], values_[best].second};

    // grow while the best is on an end, the start stopping at the earliest skew
    bool at_start = best == 0 && skews_.front() > growth_.earliest + same_skew;
    bool at_end = best == count - 1;
    if (at_start || at_end) {
        if (grown_ == growth_.rounds) {
            std::ostringstream message;
            message << "extreme search: the best point (" << ps(current_.value) << " ps at " << ps(current_.skew)
                    << " ps) is still the " << (at_start ? "first" : "last") << " after " << grown_
                    << " growth rounds, from " << ps(skews_.front()) << " to " << ps(skews_.back()) << " ps";
            throw Error(message.str());
        }
        ++grown_;
        asked_.clear();
        for (int i = 1; i <= 2; ++i) {
            double skew = at_start ? skews_.front() - i * spacing_ : skews_.back() + i * spacing_;
            skew = std::max(skew, growth_.earliest);
            if (asked_.empty() || std::fabs(asked_.back() - skew) > same_skew) asked_.push_back(skew);
        }
        if (at_start && std::fabs(asked_.front() - skews_.front()) <= same_skew) asked_.erase(asked_.begin());
        return;
    }

    low_ = skews_[std::max(best - 1, 0)];
    high_ = skews_[std::min(best + 1, count - 1)];
    step_ = 1;
    ask_steps();
}

void ExtremeSearch::feed_step(const SkewValues& values) {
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
    ++step_;
    ask_steps();
}

void ExtremeSearch::ask_steps() {
    if (done()) {
        asked_.clear();
        if (current_.skew <= growth_.earliest + same_skew)
            throw Error("extreme search: the best point (" + ps(current_.value) + " ps) lies at the earliest skew " +
                        ps(growth_.earliest) + " ps that the bench can place; timing.edge_start_ps must move later");
        return;
    }
    asked_ = {0.5 * (low_ + current_.skew), 0.5 * (current_.skew + high_)};
}

SearchResult ExtremeSearch::result() const {
    if (!done()) throw Error("extreme search: asked for its result before round " + std::to_string(steps_) + " ended");
    return SearchResult{current_, Window{skews_.front(), skews_.back()}, evaluations_};
}

SearchResult search_extreme(const Window& window, int coarse, int steps, bool greatest_wanted, const Growth& growth,
                            const SkewEvaluator& evaluate) {
    ExtremeSearch search(window, coarse, steps, greatest_wanted, growth);
    while (!search.done()) search.feed(evaluate(search.next()));
    return search.result();
}

}  // namespace kaptra::bench
