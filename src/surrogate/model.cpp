#include "surrogate/model.h"

#include <algorithm>
#include <cmath>

#include "error.h"
#include "bench/arc.h"
#include "text.h"

namespace kaptra::surrogate {

std::string ArcKey::name() const {
    if (glitch) return net.name + " glitch/held_" + (held_high ? "high" : "low");
    return net.name + " " + spice::edge_name(edge) + "/" + bench::phase_name(phase);
}

ArcFigures arc_figures(const bench::DeckContext& context, const config::Net& net) {
    ArcFigures figures;
    figures.thresholds = context.kit.thresholds;
    figures.corner = context.kit.corner.name;
    figures.vdd = context.kit.corner.vdd;
    figures.timing = context.timing;
    figures.cint = context.kit.line_capacitance(net);
    return figures;
}

double ArcFigures::input_crossing(const config::Net& net, const Case& item) const {
    return bench::victim_input_crossing(thresholds, timing, net, item);
}

Prediction read_receiver(const std::vector<double>& time, const std::vector<double>& value,
                         const ArcFigures& figures, const config::Net& net, Edge edge, bool first, double t_from,
                         const std::string& label) {
    const kit::LibertyHeader& header = figures.thresholds;
    double vdd = figures.vdd;
    spice::Crossings found = spice::crossings(time, value, header.input_threshold(edge) * vdd, edge, t_from);
    if (found.count == 0) throw Error(label + ": the modelled receiver never crosses its threshold");

    Prediction result;
    result.crossings = found.count;
    if (found.count > 1 && net.edge_sensitive()) {
        result.double_edge = true;
        return result;
    }
    result.delay = first ? found.first : found.last;
    result.slew = spice::slew(time, value, header.slew_lower(edge) * vdd, header.slew_upper(edge) * vdd, edge,
                              first ? spice::Pick::first : spice::Pick::last, header.slew_derate, t_from,
                              label + " modelled receiver");
    return result;
}

Trace run_trace(const TrainingRun& run, const std::string& name, double origin, double from, double step,
                double offset, double scale) {
    std::vector<double> value = run.wave.at(name);
    for (double& v : value) v = (v - offset) * scale;
    Trace raw = make_trace(run.wave.time, value, origin, run.item.label() + " " + name);
    double start = std::max(from - origin, raw.time.front());
    int count = static_cast<int>((raw.time.back() - start) / step);
    return resample(raw, start, step, count);
}

Window clamped_window(const ArcFigures& figures, const ArcKey& key, double slew, double ratio, Window window) {
    Case item = Case::coupled(key.edge, key.phase, slew, ratio, 0, 0);
    double earliest =
        bench::earliest_skew(figures.thresholds, figures.timing, item, figures.input_crossing(key.net, item));
    window.start = std::max(window.start, earliest);
    if (!(window.end > window.start)) throw Error(key.name() + " window is empty after the settling interval");
    return window;
}

GroundedLine::GroundedLine(const std::vector<const TrainingRun*>& runs, double cint, const std::string& label,
                           QuietTable quiet)
    : cint_(cint), label_(label), quiet_(std::move(quiet)) {
    std::vector<std::pair<double, std::pair<double, double>>> rows;
    for (const TrainingRun* run : runs) {
        if (run->item.kind != bench::CaseKind::grounded) continue;
        if (run->measured.double_edge)
            throw Error(label + ": grounded run " + run->item.label() + " has a double edge");
        if (ratio_ == 0) ratio_ = run->item.ratio;
        if (run->item.ratio != ratio_) throw Error(label + ": grounded runs at two ratios");
        double slew = run->item.slew;
        auto found = std::find_if(rows.begin(), rows.end(), [&](const auto& row) { return row.first == slew; });
        if (found == rows.end()) {
            rows.push_back({slew, {NAN, NAN}});
            found = rows.end() - 1;
        }
        if (run->item.k == 0) found->second.first = run->measured.delay;
        else if (run->item.k == 2) found->second.second = run->measured.delay;
    }
    std::sort(rows.begin(), rows.end());
    if (rows.empty()) throw Error(label + ": no grounded runs");
    if (rows.size() < 2 && quiet_.slews.empty())
        throw Error(label + ": grounded runs at one slew, and no quiet delays to carry them to other slews");
    for (const auto& [slew, delays] : rows) {
        if (std::isnan(delays.first) || std::isnan(delays.second))
            throw Error(label + ": no grounded k = " + (std::isnan(delays.first) ? "0" : "2") + " run at slew " +
                        text::number(slew * 1e12) + " ps");
        slews_.push_back(slew);
        k0_.push_back(delays.first);
        k2_.push_back(delays.second);
    }
    // the quiet table must rise and reach the grounded slew
    if (slews_.size() == 1) linear_in_slew(quiet_.slews, quiet_.delays, slews_[0], label + " quiet table");
}

GroundedLine GroundedLine::from_delays(std::vector<double> slews, std::vector<double> k0, std::vector<double> k2,
                                       double ratio, double cint, const std::string& label) {
    if (slews.size() < 2 || k0.size() != slews.size() || k2.size() != slews.size())
        throw Error(label + ": a grounded line needs k = 0 and k = 2 delays at two or more slews");
    for (size_t i = 1; i < slews.size(); ++i)
        if (!(slews[i] > slews[i - 1])) throw Error(label + ": grounded slews do not rise");
    for (size_t i = 0; i < slews.size(); ++i)
        if (!std::isfinite(k0[i]) || !std::isfinite(k2[i]))
            throw Error(label + ": grounded delay at slew " + text::number(slews[i] * 1e12) + " ps is not finite");
    GroundedLine line;
    line.slews_ = std::move(slews);
    line.k0_ = std::move(k0);
    line.k2_ = std::move(k2);
    line.ratio_ = ratio;
    line.cint_ = cint;
    line.label_ = label;
    return line;
}

// A listed slew gives its own delay, which interpolation would only reach to within rounding
double GroundedLine::quiet_delay(double slew) const {
    for (size_t i = 0; i < quiet_.slews.size(); ++i)
        if (quiet_.slews[i] == slew) return quiet_.delays[i];
    return linear_in_slew(quiet_.slews, quiet_.delays, slew, label_ + " quiet table");
}

double GroundedLine::linear(const std::vector<double>& values, double slew) const {
    if (slews_.size() == 1) return values[0] + (quiet_delay(slew) - quiet_delay(slews_[0]));
    double w = 0;
    size_t i = slew_interval(slews_, slew, w, label_ + " grounded");
    return values[i] + w * (values[i + 1] - values[i]);
}

double GroundedLine::sensitivity(double slew) const {
    if (slews_.size() == 1) return bench::sensitivity(k0_[0], k2_[0], ratio_ * cint_);
    return bench::sensitivity(linear(k0_, slew), linear(k2_, slew), ratio_ * cint_);
}

double GroundedLine::delay_k1(double slew) const { return 0.5 * (linear(k0_, slew) + linear(k2_, slew)); }

double GroundedLine::delay_k0(double slew, double ratio) const {
    return delay_k1(slew) - sensitivity(slew) * ratio * cint_;
}

Factor DelayModel::extreme(double slew, double ratio, double cint, bool worst, double step) const {
    Window range = window(slew, ratio);
    bool found = false;
    Factor best;
    for (double skew = range.start; skew <= range.end + 1e-3 * step; skew += step) {
        Prediction point = coupled(slew, ratio, skew);
        if (point.double_edge) continue;
        if (!found || (worst ? point.delay > best.delay : point.delay < best.delay)) {
            found = true;
            best.skew = skew;
            best.delay = point.delay;
        }
    }
    if (!found)
        throw Error("no modelled skew in the window at slew " + text::number(slew * 1e12) + " ps, ratio " +
                    text::number(ratio) + " has a delay");
    double cc = ratio * cint;
    double s = grounded().sensitivity(slew);
    best.k = bench::switch_factor(best.delay, grounded().delay_k0(slew, ratio), s, cc);
    best.dcc = bench::dcc_over_cc(best.delay - quiet(slew, ratio).delay, s, cc);
    return best;
}

}  // namespace kaptra::surrogate
