#include "spice/measure.h"

#include <cmath>
#include <sstream>

#include "error.h"

namespace kaptra::spice {

namespace {

void check_samples(const std::vector<double>& time, const std::vector<double>& v, const char* what) {
    if (time.size() != v.size()) {
        std::ostringstream message;
        message << what << ": time has " << time.size() << " samples but the signal has " << v.size();
        throw Error(message.str());
    }
    if (time.size() < 2) {
        std::ostringstream message;
        message << what << ": need at least 2 samples, got " << time.size();
        throw Error(message.str());
    }
}

}  // namespace

Crossings crossings(const std::vector<double>& time, const std::vector<double>& v, double level, Edge edge,
                    double t_from) {
    check_samples(time, v, "crossings");

    Crossings result;
    for (size_t i = 1; i < v.size(); ++i) {
        const double v0 = v[i - 1];
        const double v1 = v[i];
        const bool straddles = edge == Edge::rise ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
        if (!straddles)
            continue;

        // A pair of equal times (ngspice prints them at sharp breakpoints) still interpolates cleanly
        // because the fraction comes from the voltages.
        const double fraction = (level - v0) / (v1 - v0);
        const double t = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (t < t_from)
            continue;

        if (result.count == 0)
            result.first = t;
        result.last = t;
        ++result.count;
    }
    return result;
}

double slew(const std::vector<double>& time, const std::vector<double>& v, double lower, double upper,
            Edge edge, Pick pick, double derate, double t_from, const std::string& signal) {
    check_samples(time, v, ("slew of " + signal).c_str());
    if (!(lower < upper)) {
        std::ostringstream message;
        message << "slew of " << signal << ": lower level " << lower << " is not below upper level " << upper;
        throw Error(message.str());
    }
    if (!(derate > 0)) {
        std::ostringstream message;
        message << "slew of " << signal << ": derate must be positive, got " << derate;
        throw Error(message.str());
    }

    auto level_time = [&](double level) {
        const Crossings found = crossings(time, v, level, edge, t_from);
        if (found.count == 0) {
            std::ostringstream message;
            message << "slew of " << signal << ": no " << edge_name(edge) << " crossing of " << level
                    << " V at or after " << t_from << " s";
            throw Error(message.str());
        }
        return pick == Pick::first ? found.first : found.last;
    };
    const double t_lower = level_time(lower);
    const double t_upper = level_time(upper);

    const double span = edge == Edge::rise ? t_upper - t_lower : t_lower - t_upper;
    if (!(span > 0)) {
        std::ostringstream message;
        message << "slew of " << signal << ": " << edge_name(edge) << " crossings out of order (" << lower
                << " V at " << t_lower << " s, " << upper << " V at " << t_upper << " s)";
        throw Error(message.str());
    }
    return span / derate;
}

double peak_excursion(const std::vector<double>& time, const std::vector<double>& v, double held_level,
                      double t_from) {
    if (time.size() != v.size()) {
        std::ostringstream message;
        message << "peak excursion: time has " << time.size() << " samples but the signal has " << v.size();
        throw Error(message.str());
    }

    bool found = false;
    double peak = 0;
    for (size_t i = 0; i < v.size(); ++i) {
        if (time[i] < t_from)
            continue;
        const double excursion = v[i] - held_level;
        if (!found || std::fabs(excursion) > std::fabs(peak))
            peak = excursion;
        found = true;
    }
    if (!found) {
        std::ostringstream message;
        message << "peak excursion: no sample at or after " << t_from << " s";
        throw Error(message.str());
    }
    return peak;
}

}  // namespace kaptra::spice
