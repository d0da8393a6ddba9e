#include "bench/sweep_file.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "error.h"
#include "files.h"
#include "text.h"

namespace kaptra::bench {

const char* const sweep_sets[7] = {"quiet", "timing", "grounded", "grid", "step", "search", "glitch"};

namespace {

const char* header =
    "net,corner,set,kind,edge,phase,slew_ps,ratio,skew_ps,k,held,aggressors,delay_ps,slew_out_ps,crossings,"
    "double_edge,first_ps,last_ps,peak_near_mv,peak_far_mv,measured_skew_ps";
constexpr size_t columns = 21;
constexpr double ps = 1e-12, mv = 1e-3;

std::vector<std::string> split_commas(std::string_view line) {
    std::vector<std::string> fields;
    size_t start = 0;
    while (true) {
        size_t comma = line.find(',', start);
        fields.emplace_back(line.substr(start, comma == std::string_view::npos ? std::string_view::npos : comma - start));
        if (comma == std::string_view::npos) break;
        start = comma + 1;
    }
    return fields;
}

}  // namespace

SweepRow sweep_row(const std::string& set, const Measured& run) {
    SweepRow row;
    row.set = set;
    row.item = run.item;
    row.delay = run.delay;
    row.slew = run.slew;
    row.crossings = run.far.count;
    row.double_edge = run.double_edge;
    if (run.far.count > 0) {
        row.first = run.far.first - run.victim_input;
        row.last = run.far.last - run.victim_input;
    }
    row.peak_near = run.peak_near;
    row.peak_far = run.peak_far;
    row.skew = run.skew;
    return row;
}

std::string sweep_csv(const SweepFile& sweep) {
    std::ostringstream out;
    out << header << "\n";
    for (const auto& row : sweep.rows) {
        const Case& item = row.item;
        bool glitch = item.kind == CaseKind::glitch;
        out << sweep.net << "," << sweep.corner << "," << row.set << "," << kind_name(item.kind) << ","
            << spice::edge_name(item.edge) << "," << phase_name(item.phase) << "," << text::number(item.slew / ps)
            << "," << text::number(item.ratio) << "," << text::number(item.skew / ps) << "," << text::number(item.k)
            << "," << (glitch ? (item.held_high ? "high" : "low") : "-") << ","
            << (glitch ? (item.aggressors_rise ? "rise" : "fall") : "-") << "," << text::fixed(row.delay / ps, 4)
            << "," << text::fixed(row.slew / ps, 4) << "," << row.crossings << "," << (row.double_edge ? 1 : 0)
            << "," << text::fixed(row.first / ps, 4) << "," << text::fixed(row.last / ps, 4) << ","
            << text::fixed(row.peak_near / mv, 4) << "," << text::fixed(row.peak_far / mv, 4) << ","
            << text::fixed(row.skew / ps, 4) << "\n";
    }
    return out.str();
}

SweepFile read_sweep(const fs::path& path) {
    if (!fs::is_regular_file(path)) throw Error(path.string() + ": no sweep file (kaptra sweep writes it)");
    return parse_sweep(files::read(path, "sweep file"), path.string());
}

SweepFile parse_sweep(const std::string& text, const std::string& source) {
    std::vector<std::string_view> lines = text::split_lines(text);
    while (!lines.empty() && text::trim(lines.back()).empty()) lines.pop_back();
    if (lines.empty()) throw Error(source + ": empty sweep file");
    if (lines[0] != header) throw Error(source + ":1: not the sweep header (" + std::string(header) + ")");

    SweepFile sweep;
    for (size_t i = 1; i < lines.size(); ++i) {
        std::string place = source + ":" + std::to_string(i + 1) + ": ";
        std::vector<std::string> fields = split_commas(lines[i]);
        if (fields.size() != columns)
            throw Error(place + std::to_string(fields.size()) + " fields, expected " + std::to_string(columns));
        auto value = [&](size_t column, const char* name) {
            double number = 0;
            if (!text::parse_number(fields[column], number))
                throw Error(place + name + " \"" + fields[column] + "\" is not a number");
            return number;
        };
        auto choice = [&](size_t column, const char* name, std::vector<std::string> allowed) {
            if (std::find(allowed.begin(), allowed.end(), fields[column]) == allowed.end())
                throw Error(place + name + " \"" + fields[column] + "\" is not one of " + text::join(allowed, ", "));
            return fields[column];
        };

        if (i == 1) {
            sweep.net = fields[0];
            sweep.corner = fields[1];
            if (sweep.net.empty() || sweep.corner.empty()) throw Error(place + "no net or corner");
        } else if (fields[0] != sweep.net || fields[1] != sweep.corner) {
            throw Error(place + "row of " + fields[0] + " at " + fields[1] + " in a sweep of " + sweep.net + " at " +
                        sweep.corner);
        }

        SweepRow row;
        row.set = choice(2, "set", std::vector<std::string>(std::begin(sweep_sets), std::end(sweep_sets)));
        std::string kind = choice(3, "kind", {"quiet", "coupled", "grounded", "glitch"});
        row.item.kind = kind == "quiet"      ? CaseKind::quiet
                        : kind == "coupled"  ? CaseKind::coupled
                        : kind == "grounded" ? CaseKind::grounded
                                             : CaseKind::glitch;
        row.item.edge = choice(4, "edge", {"rise", "fall"}) == "rise" ? Edge::rise : Edge::fall;
        row.item.phase = choice(5, "phase", {"in_phase", "anti_phase"}) == "in_phase" ? Phase::in_phase : Phase::anti_phase;
        row.item.slew = value(6, "slew_ps") * ps;
        row.item.ratio = value(7, "ratio");
        row.item.skew = value(8, "skew_ps") * ps;
        row.item.k = value(9, "k");
        bool glitch = row.item.kind == CaseKind::glitch;
        std::string held = choice(10, "held", glitch ? std::vector<std::string>{"high", "low"} : std::vector<std::string>{"-"});
        std::string aggressors =
            choice(11, "aggressors", glitch ? std::vector<std::string>{"rise", "fall"} : std::vector<std::string>{"-"});
        row.item.held_high = held == "high";
        row.item.aggressors_rise = glitch ? aggressors == "rise" : true;
        row.delay = value(12, "delay_ps") * ps;
        row.slew = value(13, "slew_out_ps") * ps;
        double crossings = value(14, "crossings");
        if (!(crossings >= 0 && crossings <= std::numeric_limits<int>::max()) || crossings != std::floor(crossings))
            throw Error(place + "crossings \"" + fields[14] + "\" is not a count");
        row.crossings = static_cast<int>(crossings);
        row.double_edge = choice(15, "double_edge", {"0", "1"}) == "1";
        row.first = value(16, "first_ps") * ps;
        row.last = value(17, "last_ps") * ps;
        row.peak_near = value(18, "peak_near_mv") * mv;
        row.peak_far = value(19, "peak_far_mv") * mv;
        row.skew = value(20, "measured_skew_ps") * ps;

        // each set holds one kind of case, and a double edge has two or more crossings
        std::string expected = row.set == "quiet" || row.set == "grounded"   ? row.set
                               : row.set == "timing" || row.set == "glitch" ? "glitch"
                                                                             : "coupled";
        if (kind != expected) throw Error(place + "a " + row.set + " row of kind " + kind + ", expected " + expected);
        if (row.double_edge && row.crossings < 2)
            throw Error(place + "a double edge with " + std::to_string(row.crossings) + " crossings");
        sweep.rows.push_back(row);
    }
    if (sweep.rows.empty()) throw Error(source + ": sweep file has no rows");
    return sweep;
}

}  // namespace kaptra::bench
