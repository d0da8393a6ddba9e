#pragma once

#include <string>
#include <vector>

namespace kaptra::surrogate {

// One probed node over time, times relative to a reference crossing
struct Trace {
    std::vector<double> time, value;
    double step = 0;   // set by resample: samples lie step apart from time.front(), so at() needs no search

    // Linear between samples, held at the first and last value outside them. Error on an empty trace or
    // a time that is not a number.
    double at(double t) const;

    // First time at or after t_from where the trace reaches level going in the given direction; Error
    // naming the signal when it never does
    double reach(double level, bool rising, double t_from, const std::string& signal) const;

    // Earliest sample time whose value is furthest from level; Error on an empty trace
    double peak_time(double level) const;
};

// Checks that time rises and both columns have the same length of at least 2; Error naming the signal
Trace make_trace(std::vector<double> time, std::vector<double> value, double origin, const std::string& signal);

// The trace at count points step apart from start
Trace resample(const Trace& trace, double start, double step, int count);

// Trace between two training traces at weight w in [0, 1]: each is shifted so that its anchor moves to the
// anchor interpolated at the same weight, and the two are mixed at w. This keeps a transition's shape
// while its timing moves with the slew.
struct Blend {
    const Trace* low = nullptr;
    const Trace* high = nullptr;
    double low_shift = 0, high_shift = 0, w = 0;
    double anchor = 0;
    double at(double t) const { return (1 - w) * low->at(t - low_shift) + w * high->at(t - high_shift); }
};
// Error for w outside [0, 1]
Blend blend(const Trace& low, double low_anchor, const Trace& high, double high_anchor, double w);

// Weight of x between the training values a < b; Error naming what when x lies outside [a, b]
double weight_between(double x, double a, double b, const std::string& what);

// Index of the interval of rising training slews that holds slew and its weight; Error outside them or
// when they do not rise
size_t slew_interval(const std::vector<double>& slews, double slew, double& w, const std::string& what);

// values (one per training slew) linear between the two training slews around slew; Error when the
// counts differ
double linear_in_slew(const std::vector<double>& slews, const std::vector<double>& values, double slew,
                      const std::string& what);

}  // namespace kaptra::surrogate
