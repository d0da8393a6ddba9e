#pragma once

#include <string>
#include <vector>

namespace kaptra::spice {

enum class Edge { rise, fall };

inline const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

struct Crossings {
    int count = 0;      // crossings of the level in the direction of the edge
    double first = 0;   // time of the first such crossing, linearly interpolated
    double last = 0;    // time of the last one
};

// Crossings of level by v(t) in the direction of edge at or after t_from. Opposite crossings are not
// counted. A crossing is a pair of samples that straddle the level (the first sample below and the
// second at or above it for a rise). Throws Error when time and v differ in length or hold under 2 samples.
Crossings crossings(const std::vector<double>& time, const std::vector<double>& v, double level, Edge edge,
                    double t_from = -1e300);

enum class Pick { first, last };

// Slew between the lower and upper levels, taken at the first or the last crossing of each, divided by
// derate (Liberty's slew_derate_from_library). Throws Error naming the signal when either level is
// never crossed.
double slew(const std::vector<double>& time, const std::vector<double>& v, double lower, double upper,
            Edge edge, Pick pick, double derate, double t_from, const std::string& signal);

// Signed largest excursion from held_level at or after t_from: the sample farthest from held_level,
// returned as (v - held_level). Of two equally far samples the earlier one is taken. Throws Error
// when no sample lies at or after t_from.
double peak_excursion(const std::vector<double>& time, const std::vector<double>& v, double held_level,
                      double t_from);

}  // namespace kaptra::spice
