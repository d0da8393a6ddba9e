#include "bench/figures.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "error.h"

namespace kaptra::bench {

double grounded_node_capacitance(double cint, double ratio, double k) {
    return cint * (1.0 - ratio * (1.0 - k));
}

double sensitivity(double delay_k0, double delay_k2, double coupling_cap) {
    if (!(coupling_cap > 0)) throw Error("sensitivity: coupling capacitance must be positive");
    return (delay_k2 - delay_k0) / (2.0 * coupling_cap);
}

double switch_factor(double delay, double delay_k0, double sensitivity, double coupling_cap) {
    if (!(sensitivity > 0) || !(coupling_cap > 0))
        throw Error("switch factor: sensitivity and coupling capacitance must be positive");
    return (delay - delay_k0) / (sensitivity * coupling_cap);
}

double dcc_over_cc(double delay_change, double sensitivity, double coupling_cap) {
    if (!(sensitivity > 0) || !(coupling_cap > 0))
        throw Error("dCc/Cc: sensitivity and coupling capacitance must be positive");
    return delay_change / (sensitivity * coupling_cap);
}

double grounded_line_offset(double delay_k0, double delay_k1, double delay_k2) {
    return delay_k1 - 0.5 * (delay_k0 + delay_k2);
}

int converged_segments(const std::vector<int>& counts, const std::vector<double>& delays, double limit) {
    if (counts.size() != delays.size() || counts.size() < 2)
        throw Error("segment convergence: needs at least two counts, each with its delay");
    for (size_t i = 1; i < counts.size(); ++i)
        if (counts[i] != 2 * counts[i - 1])
            throw Error("segment convergence: counts must double, got " + std::to_string(counts[i - 1]) +
                        " then " + std::to_string(counts[i]));
    for (size_t i = 0; i + 1 < counts.size(); ++i) {
        if (!(delays[i] > 0)) throw Error("segment convergence: delay at N = " + std::to_string(counts[i]) +
                                          " is not positive");
        if (std::fabs(delays[i + 1] - delays[i]) / delays[i] < limit) return counts[i];
    }
    std::ostringstream message;
    message << "segment convergence: no count up to N = " << counts.back() << " moves the quiet delay by less than "
            << limit * 100 << "% when doubled";
    throw Error(message.str());
}

Window skew_window(double victim_mid_start, double victim_far_settled, double aggressor_mid_start,
                   double aggressor_mid_end) {
    Window window{victim_mid_start - aggressor_mid_end, victim_far_settled - aggressor_mid_start};
    if (!(window.end > window.start)) {
        std::ostringstream message;
        message << "skew window is empty: start " << window.start * 1e12 << " ps, end " << window.end * 1e12 << " ps";
        throw Error(message.str());
    }
    return window;
}

std::vector<double> spread(double start, double end, int count) {
    if (count < 2) throw Error("a skew sweep needs at least two points");
    std::vector<double> values(count);
    for (int i = 0; i < count; ++i) values[i] = start + (end - start) * i / (count - 1);
    return values;
}

Point greatest(const std::vector<Point>& points) {
    if (points.empty()) throw Error("no point to take a maximum over");
    Point best = points.front();
    for (const auto& point : points)
        if (point.value > best.value || (point.value == best.value && point.skew < best.skew)) best = point;
    return best;
}

Point least(const std::vector<Point>& points) {
    if (points.empty()) throw Error("no point to take a minimum over");
    Point best = points.front();
    for (const auto& point : points)
        if (point.value < best.value || (point.value == best.value && point.skew < best.skew)) best = point;
    return best;
}

int delay_sense_violations(const std::vector<Point>& in_phase, const std::vector<Point>& anti_phase) {
    if (in_phase.empty()) throw Error("sense check: the in-phase sweep has no valid point");
    if (anti_phase.empty()) throw Error("sense check: the anti-phase sweep has no valid point");
    bool maximum_holds = greatest(anti_phase).value > greatest(in_phase).value;
    bool minimum_holds = least(in_phase).value < least(anti_phase).value;
    return maximum_holds && minimum_holds ? 0 : 1;
}

int glitch_sense_violation(double peak, bool aggressors_rise) {
    return (aggressors_rise ? peak > 0 : peak < 0) ? 0 : 1;
}

}  // namespace kaptra::bench
