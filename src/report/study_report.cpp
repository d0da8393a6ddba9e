#include "report/study_report.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <tuple>

#include "error.h"
#include "files.h"
#include "report/histogram.h"

#include "text.h"

namespace kaptra::report {

namespace {

std::string state_name(int state) { return state < 0 ? std::string("double") : std::to_string(state); }

std::string or_none(bool found, const std::string& figure) { return found ? figure : std::string("none"); }

}  // namespace

std::string study_lines(const surrogate::NetStudy& study) {
    std::ostringstream out;
    for (const auto& score : study.delays) {
        out << score.basis << " " << score.arc << " at " << score.corner << ": runs " << score.runs << ", points "
            << score.points << ", misses " << score.misses << " (state " << score.state_mismatches << ", no reading "
            << score.no_reading << ", extra edges " << score.extra_edges << ")";
        if (score.worst_delay.found)
            out << ", delay worst " << text::fixed(score.worst_delay.value, 2) << " (" << text::fixed(score.worst_delay.error * 1e12, 1)
                << " ps at " << text::fixed(score.worst_delay.slew * 1e12, 0) << "/" << score.worst_delay.ratio << "/"
                << text::fixed(score.worst_delay.skew * 1e12, 1) << ") median " << text::fixed(surrogate::median(score.delay_ratios), 2)
                << ", slew worst " << text::fixed(score.worst_slew.value, 2) << " median "
                << text::fixed(surrogate::median(score.slew_ratios), 2);
        else
            out << ", delay none, slew none";
        out << " [" << score.notes << "]\n";
        for (const auto& edge : score.edges) {
            out << "    edge " << text::fixed(edge.slew * 1e12, 0) << "/" << edge.ratio << " " << state_name(edge.from)
                << " to " << state_name(edge.to) << ": direct "
                << (edge.has_direct ? text::fixed(edge.direct * 1e12, 1) + " +- " + text::fixed(edge.resolution * 1e12, 1) + " ps"
                                    : std::string("none"))
                << ", model ";
            if (edge.no_reading)
                out << "no reading";
            else
                out << or_none(edge.has_model, text::fixed(edge.model * 1e12, 1)) << (edge.has_direct ? "" : " (a miss)");
            out << "\n";
        }
        for (const auto& factor : score.factors) {
            out << "    factor " << text::fixed(factor.slew * 1e12, 0) << "/" << factor.ratio << ": direct ";
            if (factor.no_direct)
                out << "none (every run a double edge)";
            else
                out << "k " << text::fixed(factor.direct.k, 2) << " at " << text::fixed(factor.direct.skew * 1e12, 1) << " ps ("
                    << text::fixed(factor.direct.delay * 1e12, 1) << " ps)";
            out << ", model ";
            if (std::isfinite(factor.delay_ratio))
                out << "k " << text::fixed(factor.model.k, 2) << " at " << text::fixed(factor.model.skew * 1e12, 1) << " ps ("
                    << text::fixed(factor.model.delay * 1e12, 1) << " ps), ratio " << text::fixed(factor.delay_ratio, 2);
            else
                out << "none";
            out << "\n";
        }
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

namespace {

using surrogate::DelayScore;
using surrogate::GlitchScore;

std::string ratio_text(double value) { return std::isfinite(value) ? text::fixed(value, 2) : std::string("none"); }
std::string ps(double seconds) { return text::fixed(seconds * 1e12, 1); }
std::string at_text(const surrogate::Worst& worst) {
    return text::fixed(worst.slew * 1e12, 0) + " ps, " + text::number(worst.ratio) + ", " + ps(worst.skew) + " ps";
}

// Simple reStructuredText table, every cell on one line
std::string rst_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows) {
    std::vector<size_t> width(header.size());
    for (size_t c = 0; c < header.size(); ++c) width[c] = header[c].size();
    for (const auto& row : rows)
        for (size_t c = 0; c < row.size(); ++c) width[c] = std::max(width[c], row[c].size());
    auto rule = [&] {
        std::string line;
        for (size_t c = 0; c < width.size(); ++c) line += std::string(width[c], '=') + (c + 1 < width.size() ? "  " : "");
        return line + "\n";
    };
    auto line = [&](const std::vector<std::string>& cells) {
        std::string out;
        for (size_t c = 0; c < width.size(); ++c) {
            std::string cell = c < cells.size() ? cells[c] : "";
            out += cell + (c + 1 < width.size() ? std::string(width[c] - cell.size() + 2, ' ') : "");
        }
        while (!out.empty() && out.back() == ' ') out.pop_back();
        return out + "\n";
    };
    std::string out = rule() + line(header) + rule();
    for (const auto& row : rows) out += line(row);
    return out + rule();
}

std::string csv_cell(const std::string& cell) {
    if (cell.find_first_of(",\"") == std::string::npos) return cell;
    std::string quoted = "\"";
    for (char c : cell) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
    return quoted + "\"";
}

// Bases in the order of the tables' columns: the driver basis's core, then the two regressions
const std::vector<std::string>& bases() {
    static const std::vector<std::string> order{"core", "waveform", "scalar"};
    return order;
}

size_t basis_index(const std::string& basis) {
    auto found = std::find(bases().begin(), bases().end(), basis);
    if (found == bases().end()) throw Error("study report: unknown basis " + basis);
    return static_cast<size_t>(found - bases().begin());
}

std::string runs_text(int runs, double cpu_units) {
    return std::to_string(runs) + (cpu_units >= 0 ? " (" + text::fixed(cpu_units, 1) + " units)" : std::string());
}

std::string file_name(std::string label) {
    std::replace(label.begin(), label.end(), ' ', '_');
    return label;
}

}  // namespace

void write_study_report(const std::vector<surrogate::NetStudy>& studies, const StudySource& source, const fs::path& dir) {
    std::vector<const DelayScore*> delays;
    std::vector<const GlitchScore*> glitches;
    for (const auto& study : studies) {
        for (const auto& score : study.delays) delays.push_back(&score);
        for (const auto& score : study.glitches) glitches.push_back(&score);
    }
    if (delays.empty()) throw Error("study report: no delay arc was scored");
    std::stable_sort(delays.begin(), delays.end(), [](const DelayScore* a, const DelayScore* b) {
        return std::make_tuple(a->arc_class, a->corner, a->net, basis_index(a->basis)) <
               std::make_tuple(b->arc_class, b->corner, b->net, basis_index(b->basis));
    });

    // delay and slew scores
    std::vector<std::vector<std::string>> rows;
    std::ostringstream csv;
    csv << "basis,corner,net,arc_class,arc,runs,cpu_units,points,misses,state_mismatches,no_reading,extra_edges,delay_worst_ratio,"
           "delay_worst_ps,delay_median_ratio,slew_worst_ratio,slew_median_ratio\n";
    auto median_text = [](const std::vector<double>& values, int digits) {
        return values.empty() ? std::string("none") : text::fixed(surrogate::median(values), digits);
    };
    for (const DelayScore* score : delays) {
        bool any = score->worst_delay.found;
        rows.push_back({score->arc_class, score->net, score->corner, score->basis, runs_text(score->runs, score->cpu_units),
                        std::to_string(score->points), std::to_string(score->misses), std::to_string(score->state_mismatches),
                        std::to_string(score->extra_edges),
                        or_none(any, text::fixed(score->worst_delay.value, 2) + " (" + ps(score->worst_delay.error) +
                                         " ps at " + at_text(score->worst_delay) + ")"),
                        median_text(score->delay_ratios, 2), or_none(any, text::fixed(score->worst_slew.value, 2)),
                        median_text(score->slew_ratios, 2)});
        csv << score->basis << "," << score->corner << "," << csv_cell(score->net) << "," << csv_cell(score->arc_class) << ","
            << csv_cell(score->arc) << "," << score->runs << ","
            << (score->cpu_units >= 0 ? text::fixed(score->cpu_units, 2) : std::string("none")) << "," << score->points << "," << score->misses << ","
            << score->state_mismatches << "," << score->no_reading << "," << score->extra_edges << ","
            << or_none(any, text::fixed(score->worst_delay.value, 3)) << ","
            << or_none(any, text::fixed(score->worst_delay.error * 1e12, 2)) << ","
            << median_text(score->delay_ratios, 3) << "," << or_none(any, text::fixed(score->worst_slew.value, 3)) << ","
            << median_text(score->slew_ratios, 3) << "\n";
    }
    std::ostringstream rst;
    rst << "These tables were generated by ``" << source.command << "`` at commit " << source.commit << " ("
        << source.training_runs() << " training runs: " << source.simulated << " simulated, " << source.cached
        << " from cache entries of earlier runs, " << source.repeated << " repeats within this run, "
        << text::fixed(source.seconds, 0) << " s), against these sweeps::\n\n";
    for (const auto& line : source.sweeps) rst << "   " << line << "\n";
    rst << "\n";
    rst << "Delay and slew change\n~~~~~~~~~~~~~~~~~~~~~\n\n";
    rst << rst_table({"arc class", "net", "corner", "basis", "runs", "points", "misses", "state", "extra edges",
                      "delay worst (at slew, ratio, skew)", "delay median", "slew worst", "slew median"},
                     rows)
        << "\n";

    // each arc class over its nets, with the worst edge position error of the paired edges
    struct ClassTotals {
        int points = 0, misses = 0, state = 0, edges = 0, unpaired = 0;
        std::vector<double> delay, slew;
        double edge_error = -1;
    };
    std::map<std::tuple<std::string, std::string, size_t>, ClassTotals> classes;
    for (const DelayScore* score : delays) {
        ClassTotals& totals = classes[std::make_tuple(score->arc_class, score->corner, basis_index(score->basis))];
        totals.points += score->points;
        totals.misses += score->misses;
        totals.state += score->state_mismatches;
        totals.delay.insert(totals.delay.end(), score->delay_ratios.begin(), score->delay_ratios.end());
        totals.slew.insert(totals.slew.end(), score->slew_ratios.begin(), score->slew_ratios.end());
        for (const auto& edge : score->edges) {
            if (edge.has_direct && edge.has_model) {
                ++totals.edges;
                totals.edge_error = std::max(totals.edge_error, std::fabs(edge.model - edge.direct));
            } else {
                ++totals.unpaired;
            }
        }
    }
    auto worst_text = [](const std::vector<double>& values) {
        return values.empty() ? std::string("none") : text::fixed(*std::max_element(values.begin(), values.end()), 2);
    };
    rows.clear();
    for (const auto& [place, totals] : classes)
        rows.push_back({std::get<0>(place), std::get<1>(place), bases()[std::get<2>(place)], std::to_string(totals.points),
                        std::to_string(totals.misses), std::to_string(totals.state), worst_text(totals.delay),
                        median_text(totals.delay, 2), worst_text(totals.slew), median_text(totals.slew, 2),
                        std::to_string(totals.edges) + ", " + or_none(totals.edge_error >= 0, ps(totals.edge_error)),
                        std::to_string(totals.unpaired)});
    rst << "By arc class\n~~~~~~~~~~~~\n\n";
    rst << rst_table({"arc class", "corner", "basis", "points", "misses", "state", "delay worst", "delay median",
                      "slew worst", "slew median", "paired edges, worst error ps", "unpaired edges"},
                     rows)
        << "\n";

    // glitch
    rows.clear();
    for (const GlitchScore* score : glitches)
        rows.push_back({score->arc, score->corner, score->basis, runs_text(score->runs, score->cpu_units),
                        std::to_string(score->near_errors.size()),
                        text::fixed(score->worst_near.value, 1) + " (" + at_text(score->worst_near) + ")",
                        text::fixed(surrogate::median(score->near_errors) * 1e3, 1),
                        text::fixed(score->worst_far.value, 1) + " (" + at_text(score->worst_far) + ")",
                        text::fixed(surrogate::median(score->far_errors) * 1e3, 1)});
    rst << "Glitch peak\n~~~~~~~~~~~\n\n";
    rst << rst_table({"arc", "corner", "basis", "runs", "points", "near worst mV (at slew, ratio, skew)", "near median mV",
                      "far worst mV", "far median mV"},
                     rows)
        << "\n";

    // edges of every basis side by side, a model edge without a direct one on a row of its own
    using Place = std::tuple<std::string, std::string, std::string, double, double, double, int, int, int>;
    rows.clear();
    std::map<Place, std::vector<std::string>> edge_rows;
    for (const DelayScore* score : delays)
        for (const auto& edge : score->edges) {
            double at = edge.has_direct ? edge.direct : edge.model;
            int owner = edge.has_direct ? 0 : 1 + static_cast<int>(basis_index(score->basis));
            auto& row = edge_rows[Place{score->arc_class, score->net, score->corner, edge.slew, edge.ratio, at, edge.from,
                                        edge.to, owner}];
            if (row.empty())
                row = {score->arc_class, score->net, score->corner,
                       text::fixed(edge.slew * 1e12, 0) + " ps, " + text::number(edge.ratio),
                       state_name(edge.from) + " to " + state_name(edge.to),
                       or_none(edge.has_direct, ps(edge.direct) + " +- " + ps(edge.resolution)), "", "", ""};
            std::string cell = edge.no_reading    ? std::string("no reading")
                               : !edge.has_model  ? std::string("none")
                               : edge.has_direct  ? ps(edge.model) + " (" + ps(std::fabs(edge.model - edge.direct)) + ")"
                                                  : ps(edge.model) + " (miss)";
            row[6 + basis_index(score->basis)] = cell;
        }
    for (const auto& [place, row] : edge_rows) rows.push_back(row);
    rst << "Edges\n~~~~~\n\n";
    rst << rst_table({"arc class", "net", "corner", "slew, ratio", "states", "direct edge ps", "core ps (error)",
                      "waveform ps (error)", "scalar ps (error)"},
                     rows)
        << "\n";

    // switch factors
    using Pair = std::tuple<std::string, std::string, std::string, double, double>;
    rows.clear();
    std::map<Pair, std::vector<std::string>> factor_rows;
    for (const DelayScore* score : delays)
        for (const auto& factor : score->factors) {
            auto& row = factor_rows[Pair{score->arc_class, score->net, score->corner, factor.slew, factor.ratio}];
            if (row.empty())
                row = {score->arc_class, score->net, score->corner,
                       text::fixed(factor.slew * 1e12, 0) + " ps, " + text::number(factor.ratio),
                       factor.no_direct ? std::string("every run a double edge")
                                        : text::fixed(factor.direct.k, 2) + ", " + text::fixed(factor.direct.dcc, 2) + " at " +
                                              ps(factor.direct.skew),
                       "", "", ""};
            row[5 + basis_index(score->basis)] =
                or_none(std::isfinite(factor.delay_ratio), text::fixed(factor.model.k, 2) + ", " + text::fixed(factor.model.dcc, 2) +
                                                               " at " + ps(factor.model.skew) + " (" +
                                                               ratio_text(factor.delay_ratio) + ")");
        }
    for (const auto& [pair, row] : factor_rows) rows.push_back(row);
    rst << "Switch factors\n~~~~~~~~~~~~~~\n\n";
    rst << rst_table({"arc class", "net", "corner", "slew, ratio", "direct k, dCc/Cc at skew ps", "core (delay ratio)",
                      "waveform (delay ratio)", "scalar (delay ratio)"},
                     rows)
        << "\n";

    // arcs that no basis brings within the bound
    rows.clear();
    std::map<std::string, std::vector<const DelayScore*>> by_arc;
    for (const DelayScore* score : delays) by_arc[score->arc + "|" + score->corner].push_back(score);
    for (const auto& [key, scores] : by_arc) {
        bool any_within = false;
        std::vector<std::string> row{scores.front()->arc, scores.front()->corner, "none", "none", "none"};
        for (const DelayScore* score : scores) {
            bool within = score->misses == 0;
            any_within = any_within || within;
            row[2 + basis_index(score->basis)] =
                std::to_string(score->misses) + " of " + std::to_string(score->points) + ", delay " +
                or_none(score->worst_delay.found, text::fixed(score->worst_delay.value, 2)) + ", slew " +
                or_none(score->worst_slew.found, text::fixed(score->worst_slew.value, 2));
        }
        if (!any_within) rows.push_back(row);
    }
    rst << "Arcs that no basis brings within the bound\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n";
    rst << (rows.empty() ? std::string("None.\n")
                         : rst_table({"arc", "corner", "core: misses, worst delay and slew ratio", "waveform", "scalar"}, rows))
        << "\n";

    rows.clear();
    std::map<std::string, std::vector<const GlitchScore*>> by_glitch;
    for (const GlitchScore* score : glitches) by_glitch[score->arc + "|" + score->corner].push_back(score);
    for (const auto& [key, scores] : by_glitch) {
        bool any_within = false;
        std::vector<std::string> row{scores.front()->arc, scores.front()->corner, "none", "none", "none"};
        for (const GlitchScore* score : scores) {
            double worst = std::max(score->worst_near.value, score->worst_far.value);
            any_within = any_within || worst <= 10;
            row[2 + basis_index(score->basis)] = text::fixed(worst, 1) + " mV";
        }
        if (!any_within) rows.push_back(row);
    }
    rst << "Glitch arcs that no basis brings within 10 mV\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n";
    rst << (rows.empty() ? std::string("None.\n")
                         : rst_table({"arc", "corner", "core worst", "waveform worst", "scalar worst"}, rows))
        << "\n";

    files::write(dir / "scores.rst", rst.str());
    files::write(dir / "scores.csv", csv.str());

    // histograms of each arc class over both corners
    std::map<std::string, std::map<std::string, std::vector<double>>> delay_values, slew_values;
    for (const DelayScore* score : delays) {
        auto& delay = delay_values[score->arc_class][score->basis];
        delay.insert(delay.end(), score->delay_ratios.begin(), score->delay_ratios.end());
        auto& slew = slew_values[score->arc_class][score->basis];
        slew.insert(slew.end(), score->slew_ratios.begin(), score->slew_ratios.end());
    }
    // a basis with no scored point of the class is left out, as its rows say none
    auto series_of = [](const std::map<std::string, std::vector<double>>& by_basis, const std::string& title) {
        std::vector<HistogramSeries> series;
        for (const auto& [basis, values] : by_basis)
            if (!values.empty()) series.push_back(HistogramSeries{basis, values});
        if (series.empty()) throw Error("study report: " + title + " has no scored point in any basis");
        return series;
    };
    for (const auto& [arc_class, by_basis] : delay_values) {
        std::string title = arc_class + ": delay change error";
        write_histogram(dir / (file_name(arc_class) + "_delay.png"), dir / (file_name(arc_class) + "_delay.csv"), title,
                        "error / max(5%, 2 ps)", series_of(by_basis, title), 0.25, 5);
    }
    for (const auto& [arc_class, by_basis] : slew_values) {
        std::string title = arc_class + ": slew change error";
        write_histogram(dir / (file_name(arc_class) + "_slew.png"), dir / (file_name(arc_class) + "_slew.csv"), title,
                        "error / max(5%, 2 ps)", series_of(by_basis, title), 0.25, 5);
    }
    for (bool far_end : {false, true}) {
        std::map<std::string, std::vector<double>> by_basis;
        for (const GlitchScore* score : glitches)
            for (double error : far_end ? score->far_errors : score->near_errors) by_basis[score->basis].push_back(error * 1e3);
        std::string name = far_end ? "glitch_far" : "glitch_near";
        write_histogram(dir / (name + ".png"), dir / (name + ".csv"),
                        std::string("glitch peak error, ") + (far_end ? "far" : "near") + " end", "error (mV)",
                        series_of(by_basis, name), 1, 30);
    }
}

}  // namespace kaptra::report
