#pragma once

#include <string>

#include "bench/case.h"
#include "bench/deck.h"
#include "config/config.h"
#include "spice/measure.h"
#include "spice/spice.h"

namespace kaptra::bench {

// Figures of one run, in seconds and volts
struct Measured {
    Case item;
    double victim_input = 0;       // victim driver input crossing; glitch: aggressor a's crossing
    double aggressor_a = 0, aggressor_b = 0;
    double skew = 0;               // measured, same sense as Case::skew
    spice::Crossings far;          // receiver crossings of the input threshold
    bool double_edge = false;      // more than one crossing on a clock or reset pin
    double delay = 0;              // from victim_input to the picked receiver crossing; unset on a double edge
    double slew = 0;               // at the receiver
    double mid_start = 0;          // victim leaves its start level at the wire midpoint
    double far_settled = 0;        // victim reaches its final level at the receiver
    double aggressor_mid_start = 0, aggressor_mid_end = 0;  // aggressor line midpoint, from aggressor a's input
    double peak_near = 0, peak_far = 0;                     // glitch: signed excursion from the held level
};

// Figures of one run. A missing crossing, a driver input that does not cross exactly once, a receiver
// away from its start or held level, aggressor ramps inside the settling interval, or a receiver that has
// not settled is an Error naming the case and signal.
Measured measure(const spice::Waveform& wave, const DeckContext& context, const config::Net& net, const Case& item);

// Driver input to driver output of a lumped-load run, both at the Liberty thresholds, and the output slew
struct DriverTiming {
    double delay = 0, transition = 0;
};

// Error when the output is away from its start level at the edge, crosses its threshold other than
// exactly once after the settling interval, or has not settled by the end of the run
DriverTiming measure_driver(const spice::Waveform& wave, const DeckContext& context, const config::Net& net,
                            const Case& item);

// Larger of the two aggressors' differences between measured and requested skew
double skew_error(const Measured& run);

// Share of the supply by which a receiver may sit away from its start or held level
constexpr double level_tolerance = 0.1;

}  // namespace kaptra::bench
