#include "report/histogram.h"

#include <fcntl.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <set>

#include "error.h"
#include "files.h"
#include "text.h"

extern char** environ;

namespace kaptra::report {

namespace {

const std::string png_signature("\x89PNG\r\n\x1a\n", 8);

double rounded_edge(double edge) { return std::strtod(text::number(edge).c_str(), nullptr); }

void check_printable(const std::string& text, const std::string& what) {
    for (unsigned char c : text)
        if (c < 0x20 || c == 0x7f)
            throw Error(what + " \"" + text + "\" holds a control character, which gnuplot and CSV cannot carry");
}

void check_series(const std::vector<HistogramSeries>& series) {
    if (series.empty()) throw Error("histogram has no series");
    std::set<std::string> labels;
    for (const auto& one : series) {
        if (one.label.empty()) throw Error("histogram series without a label");
        check_printable(one.label, "histogram series label");
        if (!labels.insert(one.label).second) throw Error("histogram series \"" + one.label + "\" appears twice");
        if (one.values.empty()) throw Error("histogram series \"" + one.label + "\" has no values");
    }
}

std::string csv_field(const std::string& field) {
    if (field.find_first_of(",\"") == std::string::npos) return field;
    std::string quoted = "\"";
    for (char c : field) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
    return quoted + "\"";
}

// gnuplot substitutes backquotes inside double quotes but not inside single quotes, where only ''
// needs escaping
std::string gnuplot_string(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("''") : std::string(1, c);
    return quoted + "'";
}

// Smallest 1, 2 or 5 times a power of ten that gives at most `most` steps up to `span`
long nice_step(long span, long most) {
    for (long decade = 1;; decade *= 10)
        for (long factor : {1, 2, 5})
            if (factor * decade * most >= span) return factor * decade;
}

std::string gnuplot_script(const fs::path& output, const std::string& title, const std::string& x_label,
                           const std::vector<HistogramSeries>& series, const Histogram& histogram) {
    const auto& edges = histogram.edges;
    const int below_top = static_cast<int>(edges.size()) - 1;
    const double top = edges.back();
    const double bin = edges[1] - edges[0];

    std::string script;
    script += "set encoding utf8\n";
    script += "if (strstrt(GPVAL_TERMINALS, 'pngcairo') > 0) {\n";
    script += "    set terminal pngcairo noenhanced size 640,400 font 'Sans,10'\n";
    script += "} else {\n";
    script += "    set terminal png noenhanced size 640,400\n";
    script += "}\n";
    script += "set output " + gnuplot_string(output.string()) + "\n";
    script += "set title " + gnuplot_string(title) + "\n";
    script += "set xlabel " + gnuplot_string(x_label) + "\n";
    script += "set ylabel 'points'\n";
    script += "set key outside right top\n";
    script += "set grid ytics\n";

    // x tics
    // The open bin is drawn one tic step wide above top, with its upper edge marked inf as in the CSV.
    // One bin would be too narrow to see or to label when there are hundreds.
    const int tic_bins = static_cast<int>(nice_step(below_top, 8));
    const double open_width = tic_bins * bin;
    std::vector<std::string> tics;
    for (int index = 0; index < below_top; index += tic_bins)
        if (2 * (below_top - index) >= tic_bins)
            tics.push_back(gnuplot_string(text::number(edges[index])) + " " + text::number(edges[index]));
    tics.push_back(gnuplot_string(text::number(top)) + " " + text::number(top));
    tics.push_back("'inf' " + text::number(top + open_width));
    script += "set xrange [0:" + text::number(top + open_width) + "]\n";
    script += "set xtics (" + text::join(tics, ", ") + ")\n";

    // y tics
    long most = 1;
    for (const auto& counts : histogram.counts)
        most = std::max<long>(most, *std::max_element(counts.begin(), counts.end()));
    const long y_step = nice_step(most, 8);
    script += "set yrange [0:" + std::to_string(y_step * (most / y_step + 1)) + "]\n";
    script += "set ytics 0," + std::to_string(y_step) + "\n";

    // boxes
    // Each series takes its own slot in the middle 80% of a bin. Box borders are dropped when there are
    // so many bins that they would hide the fill.
    const double series_count = static_cast<double>(series.size());
    const bool borders = below_top * series.size() <= 100;
    script += std::string("set style fill solid 0.75 ") + (borders ? "border -1" : "noborder") + "\n";
    script += "$counts << EOD\n";
    for (size_t index = 0; index < edges.size(); ++index) {
        const double width = index + 1 < edges.size() ? bin : open_width;
        const double slot = 0.8 * width / series_count;
        std::vector<std::string> row;
        for (size_t column = 0; column < series.size(); ++column) {
            row.push_back(text::number(edges[index] + 0.1 * width + (static_cast<double>(column) + 0.5) * slot));
            row.push_back(std::to_string(histogram.counts[column][index]));
            row.push_back(text::number(slot));
        }
        script += text::join(row, " ") + "\n";
    }
    script += "EOD\n";
    std::vector<std::string> plots;
    for (size_t column = 0; column < series.size(); ++column)
        plots.push_back("$counts using " + std::to_string(3 * column + 1) + ":" + std::to_string(3 * column + 2) +
                        ":" + std::to_string(3 * column + 3) + " with boxes title " +
                        gnuplot_string(series[column].label));
    script += "plot " + text::join(plots, ", \\\n     ") + "\n";
    script += "unset output\n";
    return script;
}

fs::path find_on_path(const std::string& program, const fs::path& png) {
    const char* path = std::getenv("PATH");
    if (!path) throw Error(program + " is not on PATH (PATH is not set), it is needed to draw " + png.string());
    const std::string folders(path);
    size_t start = 0;
    while (true) {
        const size_t end = std::min(folders.find(':', start), folders.size());
        const std::string folder = folders.substr(start, end - start);
        const fs::path candidate = (folder.empty() ? fs::path(".") : fs::path(folder)) / program;
        std::error_code code;
        if (fs::is_regular_file(candidate, code) && access(candidate.c_str(), X_OK) == 0) return candidate;
        if (end == folders.size()) break;
        start = end + 1;
    }
    throw Error(program + " is not on PATH (" + folders + "), it is needed to draw " + png.string() +
                "; scripts/install-deps.sh installs it with gnuplot-nox");
}

// Removes a temporary file or folder whatever way the function ends
class Scratch {
public:
    explicit Scratch(fs::path path) : path_(std::move(path)) {}
    ~Scratch() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

fs::path make_scratch_folder() {
    std::string pattern = (fs::temp_directory_path() / "kaptra-histogram-XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw Error("cannot create a folder like " + pattern + ": " + std::strerror(errno));
    return pattern;
}

// Runs "program script" with stdin from /dev/null and stdout and stderr in log. Returns the exit status,
// or 128 + signal number when the process was killed.
int run_script(const fs::path& program, const fs::path& script, const fs::path& log) {
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);

    // A worker thread runs with SIGINT and SIGTERM blocked, and gnuplot must not inherit that.
    posix_spawnattr_t attributes;
    posix_spawnattr_init(&attributes);
    sigset_t none;
    sigemptyset(&none);
    posix_spawnattr_setsigmask(&attributes, &none);
    sigset_t stop_signals;
    sigemptyset(&stop_signals);
    sigaddset(&stop_signals, SIGINT);
    sigaddset(&stop_signals, SIGTERM);
    posix_spawnattr_setsigdefault(&attributes, &stop_signals);
    posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETSIGMASK | POSIX_SPAWN_SETSIGDEF);

    const std::string program_text = program.string();
    const std::string script_text = script.string();
    char* argv[] = {const_cast<char*>(program_text.c_str()), const_cast<char*>(script_text.c_str()), nullptr};
    pid_t pid = 0;
    const int started = posix_spawn(&pid, program_text.c_str(), &actions, &attributes, argv, environ);
    posix_spawn_file_actions_destroy(&actions);
    posix_spawnattr_destroy(&attributes);
    if (started != 0) throw Error("cannot start " + program_text + ": " + std::strerror(started));

    int status = 0;
    pid_t reaped;
    do
        reaped = waitpid(pid, &status, 0);
    while (reaped < 0 && errno == EINTR);
    if (reaped < 0) throw Error("lost the " + program_text + " process");
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    if (WIFSIGNALED(status)) return 128 + WTERMSIG(status);
    return 255;
}

// The last few lines of a log, enough to show a gnuplot error and the line it points at
std::string tail_of(const std::string& log) {
    constexpr size_t most = 1200;
    std::string_view text = text::trim(log);
    if (text.size() > most) {
        text.remove_prefix(text.size() - most);
        const size_t line = text.find('\n');
        if (line != std::string_view::npos) text.remove_prefix(line + 1);
    }
    return std::string(text);
}

}  // namespace

Histogram bin_values(const std::vector<HistogramSeries>& series, double bin, double top) {
    check_series(series);
    if (!std::isfinite(bin) || bin <= 0) throw Error("histogram bin width " + text::number(bin) + " is not above 0");
    if (!std::isfinite(top) || top <= 0) throw Error("histogram top " + text::number(top) + " is not above 0");

    // bin count
    // Whole is judged on the nine significant digits the CSV carries, so top 0.3 with bin 0.1 passes
    // although 3 * 0.1 is not 0.3 in binary.
    const double ratio = top / bin;
    if (ratio > max_histogram_bins + 0.5)
        throw Error("histogram top " + text::number(top) + " is " + text::number(ratio) + " bins of " +
                    text::number(bin) + ", more than " + std::to_string(max_histogram_bins));
    const long below_top = std::lround(ratio);
    if (below_top < 1 || text::number(static_cast<double>(below_top) * bin) != text::number(top))
        throw Error("histogram top " + text::number(top) + " is not a whole number of bins of " + text::number(bin) +
                    " above 0");

    Histogram histogram;
    for (long index = 0; index < below_top; ++index)
        histogram.edges.push_back(rounded_edge(static_cast<double>(index) * bin));
    histogram.edges.push_back(top);

    // counts
    for (const auto& one : series) {
        std::vector<int> counts(histogram.edges.size(), 0);
        for (size_t index = 0; index < one.values.size(); ++index) {
            const double value = one.values[index];
            if (!std::isfinite(value) || value < 0)
                throw Error("histogram series \"" + one.label + "\" value " + std::to_string(index) + " is " +
                            text::number(value) + ", errors must be finite and not negative");
            const auto above = std::upper_bound(histogram.edges.begin(), histogram.edges.end(), value);
            ++counts[static_cast<size_t>(above - histogram.edges.begin()) - 1];
        }
        histogram.counts.push_back(std::move(counts));
    }
    return histogram;
}

std::string histogram_csv(const std::vector<HistogramSeries>& series, const Histogram& histogram) {
    check_series(series);
    const auto& edges = histogram.edges;
    if (edges.empty()) throw Error("histogram has no bins");
    if (histogram.counts.size() != series.size())
        throw Error("histogram holds counts of " + std::to_string(histogram.counts.size()) + " series but " +
                    std::to_string(series.size()) + " are named");
    for (size_t column = 0; column < series.size(); ++column) {
        const auto& counts = histogram.counts[column];
        if (counts.size() != edges.size())
            throw Error("histogram series \"" + series[column].label + "\" has " + std::to_string(counts.size()) +
                        " counts for " + std::to_string(edges.size()) + " bins");
        long total = 0;
        for (int count : counts) total += count;
        if (total != static_cast<long>(series[column].values.size()))
            throw Error("histogram series \"" + series[column].label + "\" counts " + std::to_string(total) +
                        " points but holds " + std::to_string(series[column].values.size()) + " values");
    }

    std::string csv = "bin_from,bin_to";
    for (const auto& one : series) csv += "," + csv_field(one.label);
    csv += "\n";
    for (size_t index = 0; index < edges.size(); ++index) {
        csv += text::number(edges[index]) + "," + (index + 1 < edges.size() ? text::number(edges[index + 1]) : "inf");
        for (const auto& counts : histogram.counts) csv += "," + std::to_string(counts[index]);
        csv += "\n";
    }
    return csv;
}

void write_histogram(const fs::path& png, const fs::path& csv, const std::string& title,
                     const std::string& x_label, const std::vector<HistogramSeries>& series, double bin, double top) {
    check_printable(title, "histogram title");
    check_printable(x_label, "histogram x label");
    check_printable(png.string(), "histogram path");
    const Histogram histogram = bin_values(series, bin, top);
    const std::string csv_text = histogram_csv(series, histogram);
    const fs::path gnuplot = find_on_path("gnuplot", png);

    // gnuplot draws into a temporary name beside the PNG, which is renamed into place once checked
    static std::atomic<unsigned> serial{0};
    const fs::path target = fs::absolute(png);
    std::error_code code;
    fs::create_directories(target.parent_path(), code);
    if (code) throw Error("cannot create folder " + target.parent_path().string() + ": " + code.message());
    fs::path drawn = target;
    drawn += ".tmp." + std::to_string(getpid()) + "." + std::to_string(serial++);
    const Scratch drawn_file(drawn);
    const Scratch folder(make_scratch_folder());
    const fs::path script = folder.path() / "histogram.gp";
    const fs::path log = folder.path() / "gnuplot.log";
    files::write(script, gnuplot_script(drawn, title, x_label, series, histogram));

    // run and check
    const int status = run_script(gnuplot, script, log);
    if (status != 0) {
        std::error_code ignored;
        const std::string output = fs::exists(log, ignored) ? files::read(log, "gnuplot log") : "";
        throw Error("gnuplot (" + gnuplot.string() + ") failed drawing " + png.string() + " with status " +
                    std::to_string(status) + ": " + tail_of(output));
    }
    if (!fs::is_regular_file(drawn, code))
        throw Error("gnuplot (" + gnuplot.string() + ") exited 0 but wrote no PNG for " + png.string());
    const std::string image = files::read(drawn, "histogram PNG");
    if (image.compare(0, png_signature.size(), png_signature) != 0)
        throw Error("gnuplot (" + gnuplot.string() + ") wrote a file that is not a PNG for " + png.string());
    if (static_cast<long>(image.size()) > max_histogram_png_bytes)
        throw Error("histogram " + png.string() + " is " + std::to_string(image.size()) + " bytes, over the " +
                    std::to_string(max_histogram_png_bytes) + " a committed figure may take");

    fs::rename(drawn, target, code);
    if (code) throw Error("cannot move " + drawn.string() + " to " + target.string() + ": " + code.message());
    files::write(csv, csv_text);
}

}  // namespace kaptra::report
