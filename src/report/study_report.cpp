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

}  // namespace kaptra::report
