#pragma once

#include <optional>
#include <string>
#include <vector>

namespace kaptra::bench {

// Grounded capacitance of the victim, cint (1 - ratio (1 - k)), in the unit of cint. The callers pass
// the whole line's Cint L. A grounded deck or SPEF entry is written only where it is positive.
double grounded_node_capacitance(double cint, double ratio, double k);

// Sensitivity S = (d_g(2) - d_g(0)) / (2 Cc), in s/F
double sensitivity(double delay_k0, double delay_k2, double coupling_cap);

// Grounded factor that gives the same delay, (d - d_g(0)) / (S Cc)
double switch_factor(double delay, double delay_k0, double sensitivity, double coupling_cap);

// dCc/Cc = dd / (S Cc)
double dcc_over_cc(double delay_change, double sensitivity, double coupling_cap);

// Offset of the k = 1 delay from the line through k = 0 and k = 2
double grounded_line_offset(double delay_k0, double delay_k1, double delay_k2);

// Segment count by the convergence rule: the first count N of the doubling sequence whose quiet delay
// moves by less than the limit (0.005) when N is doubled. delays[i] belongs to counts[i]. Throws Error
// when the sequence ends before the rule is met or the counts do not double.
int converged_segments(const std::vector<int>& counts, const std::vector<double>& delays, double limit);

// Skew window from quiet timing, all times relative to the input crossing of each driver:
// starts where the aggressor transition at the wire midpoint ends before the victim's starts,
// ends where the aggressor transition starts after the victim has settled at the receiver.
struct Window {
    double start = 0;
    double end = 0;
};
Window skew_window(double victim_mid_start, double victim_far_settled, double aggressor_mid_start,
                   double aggressor_mid_end);

// count points from start to end, both ends included; count >= 2
std::vector<double> spread(double start, double end, int count);

struct Point {
    double skew = 0;
    double value = 0;
};

// Largest and smallest value, the earliest skew winning a tie; Error on an empty list
Point greatest(const std::vector<Point>& points);
Point least(const std::vector<Point>& points);

// Sense check of one delay edge: the anti-phase maximum must exceed the in-phase maximum and the
// in-phase minimum must lie below the anti-phase minimum. Returns 1 when the edge breaks either rule.
// Error on an empty sweep.
int delay_sense_violations(const std::vector<Point>& in_phase, const std::vector<Point>& anti_phase);

// A glitch peak must point from the held level toward the aggressors' final level: positive for
// rising aggressors. Returns 1 when it does not (a zero peak is a violation).
int glitch_sense_violation(double peak, bool aggressors_rise);

}  // namespace kaptra::bench
