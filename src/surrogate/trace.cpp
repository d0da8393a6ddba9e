#include "surrogate/trace.h"

#include <algorithm>
#include <cmath>

#include "error.h"
#include "text.h"

namespace kaptra::surrogate {

double Trace::at(double t) const {
    if (time.empty()) throw Error("empty trace");
    if (std::isnan(t)) throw Error("trace read at a time that is not a number");
    if (t <= time.front()) return value.front();
    if (t >= time.back()) return value.back();
    if (step > 0) {
        double position = (t - time.front()) / step;
        size_t lower = std::min(static_cast<size_t>(position), time.size() - 2);
        double w = position - static_cast<double>(lower);
        return value[lower] + w * (value[lower + 1] - value[lower]);
    }
    size_t upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    size_t lower = upper - 1;
    double span = time[upper] - time[lower];
    if (!(span > 0)) return value[upper];
    double w = (t - time[lower]) / span;
    return value[lower] + w * (value[upper] - value[lower]);
}

double Trace::reach(double level, bool rising, double t_from, const std::string& signal) const {
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] < t_from) continue;
        double a = value[i - 1], b = value[i];
        bool crossed = rising ? (a < level && b >= level) : (a > level && b <= level);
        if (!crossed) continue;
        double t = time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]);
        if (t < t_from) continue;
        return t;
    }
    throw Error(signal + " never " + (rising ? "rises" : "falls") + " through " + text::number(level) + " V");
}

double Trace::peak_time(double level) const {
    if (time.empty()) throw Error("empty trace");
    size_t best = 0;
    for (size_t i = 1; i < value.size(); ++i)
        if (std::fabs(value[i] - level) > std::fabs(value[best] - level)) best = i;
    return time[best];
}

Trace make_trace(std::vector<double> time, std::vector<double> value, double origin, const std::string& signal) {
    if (time.size() != value.size() || time.size() < 2)
        throw Error(signal + ": " + std::to_string(time.size()) + " times and " + std::to_string(value.size()) +
                    " values, need two or more of each, one per time");
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1]) throw Error(signal + ": time goes back at sample " + std::to_string(i));
    for (double& t : time) t -= origin;
    return Trace{std::move(time), std::move(value)};
}

Trace resample(const Trace& trace, double start, double step, int count) {
    if (!(step > 0) || count < 2) throw Error("resample needs a positive step and two or more points");
    Trace result;
    result.step = step;
    for (int i = 0; i < count; ++i) {
        double t = start + i * step;
        result.time.push_back(t);
        result.value.push_back(trace.at(t));
    }
    return result;
}

Blend blend(const Trace& low, double low_anchor, const Trace& high, double high_anchor, double w) {
    if (!(w >= 0 && w <= 1)) throw Error("blend weight " + text::number(w) + " outside 0 to 1");
    Blend result;
    result.low = &low;
    result.high = &high;
    result.w = w;
    result.anchor = low_anchor + w * (high_anchor - low_anchor);
    result.low_shift = result.anchor - low_anchor;
    result.high_shift = result.anchor - high_anchor;
    return result;
}

double weight_between(double x, double a, double b, const std::string& what) {
    if (!(b > a)) throw Error(what + ": training values " + text::number(a) + " and " + text::number(b) + " do not rise");
    if (!(x >= a - 1e-9 * (b - a) && x <= b + 1e-9 * (b - a)))
        throw Error(what + " " + text::number(x) + " outside the trained range " + text::number(a) + " to " +
                    text::number(b));
    return std::clamp((x - a) / (b - a), 0.0, 1.0);
}

double linear_in_slew(const std::vector<double>& slews, const std::vector<double>& values, double slew,
                      const std::string& what) {
    if (values.size() != slews.size())
        throw Error(what + ": " + std::to_string(slews.size()) + " training slews and " +
                    std::to_string(values.size()) + " values");
    double w = 0;
    size_t low = slew_interval(slews, slew, w, what);
    return values[low] + w * (values[low + 1] - values[low]);
}

size_t slew_interval(const std::vector<double>& slews, double slew, double& w, const std::string& what) {
    if (slews.size() < 2) throw Error(what + ": " + std::to_string(slews.size()) + " training slews, need two");
    for (size_t i = 1; i < slews.size(); ++i)
        if (!(slews[i] > slews[i - 1]))
            throw Error(what + ": training slews " + text::number(slews[i - 1] * 1e12) + " and " +
                        text::number(slews[i] * 1e12) + " ps do not rise");

    // whole range first, so the message names it rather than the nearest interval
    weight_between(slew * 1e12, slews.front() * 1e12, slews.back() * 1e12, what + " slew (ps)");
    size_t low = 0;
    while (low + 2 < slews.size() && slew > slews[low + 1]) ++low;
    w = weight_between(slew * 1e12, slews[low] * 1e12, slews[low + 1] * 1e12, what + " slew (ps)");
    return low;
}

}  // namespace kaptra::surrogate
