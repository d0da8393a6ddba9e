#include "bench/case.h"

#include <sstream>

namespace kaptra::bench {

const char* phase_name(Phase phase) { return phase == Phase::in_phase ? "in_phase" : "anti_phase"; }

const char* kind_name(CaseKind kind) {
    switch (kind) {
        case CaseKind::quiet: return "quiet";
        case CaseKind::coupled: return "coupled";
        case CaseKind::grounded: return "grounded";
        case CaseKind::glitch: return "glitch";
    }
    return "unknown";
}

Case Case::quiet(Edge edge, Phase phase, double slew, double ratio, double tstop) {
    Case item;
    item.kind = CaseKind::quiet;
    item.edge = edge;
    item.phase = phase;
    item.slew = slew;
    item.ratio = ratio;
    item.tstop = tstop;
    return item;
}

Case Case::coupled(Edge edge, Phase phase, double slew, double ratio, double skew, double tstop) {
    Case item = quiet(edge, phase, slew, ratio, tstop);
    item.kind = CaseKind::coupled;
    item.skew = skew;
    return item;
}

Case Case::grounded(Edge edge, double slew, double ratio, double k, double tstop) {
    Case item = quiet(edge, Phase::anti_phase, slew, ratio, tstop);
    item.kind = CaseKind::grounded;
    item.k = k;
    return item;
}

Case Case::glitch(bool held_high, bool aggressors_rise, double slew, double ratio, double skew, double tstop) {
    Case item;
    item.kind = CaseKind::glitch;
    item.held_high = held_high;
    item.aggressors_rise = aggressors_rise;
    item.edge = held_high ? Edge::fall : Edge::rise;
    item.slew = slew;
    item.ratio = ratio;
    item.skew = skew;
    item.tstop = tstop;
    return item;
}

Case Case::aggressors_only(Edge edge, Phase phase, double slew, double ratio, double tstop) {
    Case item = glitch(edge == Edge::fall, bench::aggressors_rise(quiet(edge, phase, slew, ratio, tstop)), slew,
                       ratio, 0, tstop);
    item.phase = phase;
    return item;
}

std::string Case::label() const {
    std::ostringstream out;
    out << kind_name(kind);
    if (kind == CaseKind::glitch)
        out << " held_" << (held_high ? "high" : "low") << " aggressors_" << (aggressors_rise ? "rise" : "fall");
    else
        out << " " << spice::edge_name(edge);
    if (kind == CaseKind::quiet || kind == CaseKind::coupled) out << " " << phase_name(phase);
    if (kind == CaseKind::grounded) out << " k=" << k;
    out << " slew=" << slew * 1e12 << "ps ratio=" << ratio;
    if (kind == CaseKind::coupled || kind == CaseKind::glitch) out << " skew=" << skew * 1e12 << "ps";
    return out.str();
}

bool victim_starts_high(const Case& item) {
    return item.kind == CaseKind::glitch ? item.held_high : item.edge == Edge::fall;
}

bool aggressors_rise(const Case& item) {
    if (item.kind == CaseKind::glitch) return item.aggressors_rise;
    bool victim_rises = item.edge == Edge::rise;
    return item.phase == Phase::in_phase ? victim_rises : !victim_rises;
}

Edge driver_input_edge(const config::Net& net, Edge victim_edge) {
    if (net.driver.kind == "flop") return Edge::rise;
    if (net.driver.kind == "flop_fall") return Edge::fall;
    if (!net.driver.inverting) return victim_edge;
    return victim_edge == Edge::rise ? Edge::fall : Edge::rise;
}

}  // namespace kaptra::bench
