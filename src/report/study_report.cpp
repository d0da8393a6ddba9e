#include "report/study_report.h"

#include <cmath>
#include <sstream>

#include "text.h"

namespace kaptra::report {

std::string study_lines(const surrogate::NetStudy& study) {
    std::ostringstream out;
    for (const auto& score : study.delays) {
        out << score.basis << " " << score.arc << " at " << score.corner << ": runs " << score.runs << ", points "
            << score.points << ", misses " << score.misses << " (state " << score.state_mismatches << ", no reading "
            << score.no_reading << ")";
        if (!score.delay_ratios.empty())
            out << ", delay worst " << text::fixed(score.worst_delay.value, 2) << " (" << text::fixed(score.worst_delay.error * 1e12, 1)
                << " ps at " << text::fixed(score.worst_delay.slew * 1e12, 0) << "/" << score.worst_delay.ratio << "/"
                << text::fixed(score.worst_delay.skew * 1e12, 1) << ") median " << text::fixed(surrogate::median(score.delay_ratios), 2)
                << ", slew worst " << text::fixed(score.worst_slew.value, 2) << " median "
                << text::fixed(surrogate::median(score.slew_ratios), 2);
        out << " [" << score.notes << "]\n";
        for (const auto& edge : score.edges)
            out << "    edge " << text::fixed(edge.slew * 1e12, 0) << "/" << edge.ratio << ": direct "
                << text::fixed(edge.direct * 1e12, 1) << " +- " << text::fixed(edge.resolution * 1e12, 1) << " ps"
                << (edge.double_edge ? " (double edge)" : "") << ", model "
                << (edge.found ? text::fixed(edge.model * 1e12, 1) : std::string("none")) << "\n";
        for (const auto& factor : score.factors)
            out << "    factor " << text::fixed(factor.slew * 1e12, 0) << "/" << factor.ratio << ": direct k "
                << text::fixed(factor.direct.k, 2) << " at " << text::fixed(factor.direct.skew * 1e12, 1) << " ps ("
                << text::fixed(factor.direct.delay * 1e12, 1) << " ps), model k " << text::fixed(factor.model.k, 2) << " at "
                << text::fixed(factor.model.skew * 1e12, 1) << " ps (" << text::fixed(factor.model.delay * 1e12, 1)
                << " ps), ratio " << text::fixed(factor.delay_ratio, 2) << "\n";
    }
    for (const auto& score : study.glitches)
        out << score.basis << " " << score.arc << " at " << score.corner << ": runs " << score.runs << ", near worst "
            << text::fixed(score.worst_near.value, 1) << " mV median " << text::fixed(surrogate::median(score.near_errors) * 1e3, 1)
            << ", far worst " << text::fixed(score.worst_far.value, 1) << " mV median "
            << text::fixed(surrogate::median(score.far_errors) * 1e3, 1) << " [" << score.notes << "]\n";
    return out.str();
}

std::string study_points_csv(const surrogate::NetStudy& study) {
    std::ostringstream out;
    out << "basis,corner,arc,set,slew_ps,ratio,skew_ps,direct_double,model_double,no_reading,direct_crossings,"
           "model_crossings,direct_delay_change_ps,model_delay_change_ps,direct_slew_change_ps,model_slew_change_ps\n";
    for (const auto& score : study.delays)
        for (const auto& point : score.records)
            out << score.basis << "," << score.corner << "," << score.arc << "," << point.set << ","
                << text::number(point.slew * 1e12) << "," << point.ratio << "," << text::fixed(point.skew * 1e12, 3) << ","
                << point.direct_double << "," << point.model_double << "," << point.no_reading << ","
                << point.direct_crossings << "," << point.model_crossings << "," << text::fixed(point.direct_delay * 1e12, 3)
                << "," << text::fixed(point.model_delay * 1e12, 3) << "," << text::fixed(point.direct_slew * 1e12, 3) << ","
                << text::fixed(point.model_slew * 1e12, 3) << "\n";
    return out.str();
}

}  // namespace kaptra::report
