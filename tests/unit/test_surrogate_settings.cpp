#include "support.h"
#include "config/config.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>
#include <unistd.h>
#include <vector>

#include "files.h"

namespace {

using namespace kaptra;
using namespace kaptra::config;
using namespace kaptra::testing;

constexpr double ps = 1e-12;

// The repository's allocations

TEST(SurrogateSettings, RepositoryFileReads) {
    Surrogate settings = load_surrogate(source_dir());
    EXPECT_EQ(settings.runs_per_arc, 12);
    EXPECT_GT(settings.time_step, 0);
    EXPECT_GT(settings.skew_step, 0);
}

TEST(SurrogateSettings, EveryAllocationUsesExactlyTheBudget) {
    Surrogate settings = load_surrogate(source_dir());
    ASSERT_EQ(settings.runs_per_arc, 12);

    const WaveformBasis& waveform = settings.waveform;
    // noise with the victim held at its start and at its final level at each noise slew
    size_t waveform_delay = waveform.quiet_slews.size() + 2 * waveform.noise_slews.size() +
                            2 * waveform.grounded_slews.size() + waveform.corrections.size();
    EXPECT_EQ(waveform_delay, 12u);

    const WaveformGlitch& waveform_glitch = settings.waveform_glitch;
    EXPECT_EQ(waveform_glitch.noise_slews.size() + waveform_glitch.corrections.size(), 12u);

    // quiet, grounded k = 0 and 2, one aggressors-only run, three centre skews, one run per corner
    const ScalarBasis& scalar = settings.scalar;
    size_t scalar_delay = scalar.quiet_slews.size() + 2 * scalar.grounded_slews.size() + 1 + 3 + scalar.corners.size();
    EXPECT_EQ(scalar_delay, 12u);

    EXPECT_EQ(settings.scalar_glitch.runs.size(), 12u);
}

// A repeated case would run once and count once, so the arc would get fewer runs than the file says
TEST(SurrogateSettings, AllocatedRunsAreDistinct) {
    Surrogate settings = load_surrogate(source_dir());

    std::set<std::pair<double, double>> corrections;
    for (const PlacedRun& run : settings.waveform.corrections) corrections.insert({run.slew, run.ratio});
    EXPECT_EQ(corrections.size(), settings.waveform.corrections.size());

    const WaveformGlitch& waveform_glitch = settings.waveform_glitch;
    std::set<std::tuple<double, double, double>> glitches;
    for (double slew : waveform_glitch.noise_slews) glitches.insert({slew, waveform_glitch.noise_ratio, 0.0});
    for (const SkewedRun& run : waveform_glitch.corrections) glitches.insert({run.slew, run.ratio, run.skew});
    EXPECT_EQ(glitches.size(), waveform_glitch.noise_slews.size() + waveform_glitch.corrections.size());

    glitches.clear();
    for (const SkewedRun& run : settings.scalar_glitch.runs) glitches.insert({run.slew, run.ratio, run.skew});
    EXPECT_EQ(glitches.size(), settings.scalar_glitch.runs.size());
}

// Every slew a basis is read at must lie between its training slews, or the fit stops on it
TEST(SurrogateSettings, TrainedSlewsCoverTheSlewsTheyAreReadAt) {
    Surrogate settings = load_surrogate(source_dir());
    auto inside = [](const std::vector<double>& trained, double slew) {
        return slew >= trained.front() && slew <= trained.back();
    };

    const WaveformBasis& waveform = settings.waveform;
    for (const PlacedRun& run : waveform.corrections) {
        double slew = run.slew;
        EXPECT_TRUE(inside(waveform.quiet_slews, slew)) << slew / ps;
        EXPECT_TRUE(inside(waveform.noise_slews, slew)) << slew / ps;
        // a single grounded slew is carried to others by the quiet delay's change
        if (waveform.grounded_slews.size() > 1) {
            EXPECT_TRUE(inside(waveform.grounded_slews, slew)) << slew / ps;
        }
    }
    for (const SkewedRun& run : settings.waveform_glitch.corrections)
        EXPECT_TRUE(inside(settings.waveform_glitch.noise_slews, run.slew)) << run.slew / ps;

    const ScalarBasis& scalar = settings.scalar;
    for (const SlewRatio& corner : scalar.corners) {
        EXPECT_TRUE(inside(scalar.quiet_slews, corner.slew)) << corner.slew / ps;
        EXPECT_TRUE(inside(scalar.grounded_slews, corner.slew)) << corner.slew / ps;
    }
    EXPECT_TRUE(inside(scalar.quiet_slews, scalar.centre_slew));
    EXPECT_TRUE(inside(scalar.grounded_slews, scalar.centre_slew));
}

// Copies of the repository file with one change

// config/surrogate.toml in a temporary root, edited line by line by table and key. The n-th table of a
// [[name]] list is addressed as name[n].
class Copy {
public:
    Copy() {
        static int serial = 0;
        std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
        root_ = fs::temp_directory_path() /
                ("kaptra_surrogate_" + test + "_" + std::to_string(getpid()) + "_" + std::to_string(serial++));
        std::istringstream text(read_all(source_dir() / "config/surrogate.toml"));
        for (std::string line; std::getline(text, line);) lines_.push_back(line);
        if (lines_.empty()) throw std::logic_error("config/surrogate.toml is empty");
    }
    ~Copy() {
        std::error_code ignored;
        fs::remove_all(root_, ignored);
    }

    Copy& set(const std::string& table, const std::string& key, const std::string& value) {
        std::string& line = lines_[line_of(table, key)];
        line = line.substr(0, line.find('=') + 2) + value;
        return *this;
    }
    Copy& drop(const std::string& table, const std::string& key) {
        lines_.erase(lines_.begin() + static_cast<long>(line_of(table, key)));
        return *this;
    }
    // a header and its keys
    Copy& drop_table(const std::string& table) {
        size_t first = header_of(table), last = first + 1;
        while (last < lines_.size() && is_key(lines_[last])) ++last;
        lines_.erase(lines_.begin() + static_cast<long>(first), lines_.begin() + static_cast<long>(last));
        return *this;
    }
    // the keys of two tables of the same shape, each block moved whole to the other's place
    Copy& swap_tables(const std::string& first, const std::string& second) {
        size_t a = header_of(first) + 1, b = header_of(second) + 1;
        for (; a < lines_.size() && b < lines_.size() && is_key(lines_[a]) && is_key(lines_[b]); ++a, ++b)
            std::swap(lines_[a], lines_[b]);
        return *this;
    }
    // a line just after the table's header, or at the top of the file
    Copy& add(const std::string& table, const std::string& line) {
        size_t at = table.empty() ? 0 : header_of(table) + 1;
        lines_.insert(lines_.begin() + static_cast<long>(at), line);
        return *this;
    }
    Copy& append(const std::string& line) {
        lines_.push_back(line);
        return *this;
    }

    // config/surrogate.toml:line:column of a key's value, offset characters into it
    std::string place(const std::string& table, const std::string& key, size_t offset = 0) const {
        size_t line = line_of(table, key);
        return at(line, lines_[line].find('=') + 2 + offset);
    }
    std::string header(const std::string& table) const { return at(header_of(table), 0); }
    // the value of the line that add put in
    std::string added(const std::string& table) const {
        size_t line = table.empty() ? 0 : header_of(table) + 1;
        return at(line, lines_[line].find('=') + 2);
    }

    Surrogate load() { return load_surrogate(write()); }
    std::string error() {
        const fs::path& root = write();
        return error_of([&] { load_surrogate(root); });
    }

private:
    const fs::path& write() {
        fs::remove_all(root_);
        fs::create_directories(root_ / "config");
        std::string text;
        for (const std::string& line : lines_) text += line + "\n";
        files::write(root_ / "config/surrogate.toml", text);
        return root_;
    }
    static std::string at(size_t line, size_t column) {
        return "config/surrogate.toml:" + std::to_string(line + 1) + ":" + std::to_string(column + 1);
    }
    static bool is_key(const std::string& line) { return !line.empty() && line[0] != '[' && line[0] != '#'; }
    // names of the table each line belongs to
    std::vector<std::string> tables() const {
        std::vector<std::string> names;
        std::map<std::string, int> listed;
        std::string current;
        for (const std::string& line : lines_) {
            if (line.rfind("[[", 0) == 0) {
                std::string name = line.substr(2, line.find("]]") - 2);
                current = name + "[" + std::to_string(listed[name]++) + "]";
            } else if (!line.empty() && line[0] == '[') {
                current = line.substr(1, line.find(']') - 1);
            }
            names.push_back(current);
        }
        return names;
    }
    size_t header_of(const std::string& table) const {
        std::vector<std::string> names = tables();
        for (size_t i = 0; i < lines_.size(); ++i)
            if (names[i] == table && !lines_[i].empty() && lines_[i][0] == '[') return i;
        throw std::logic_error("config/surrogate.toml has no table " + table);
    }
    size_t line_of(const std::string& table, const std::string& key) const {
        std::vector<std::string> names = tables();
        for (size_t i = 0; i < lines_.size(); ++i)
            if (names[i] == table && lines_[i].rfind(key + " = ", 0) == 0) return i;
        throw std::logic_error("config/surrogate.toml has no " + key + " in table " + table);
    }

    fs::path root_;
    std::vector<std::string> lines_;
};

void expect_named(const std::string& message, const std::string& place, const std::string& cause) {
    EXPECT_TRUE(contains(message, place + ": ")) << "wanted " << place << " in: " << message;
    EXPECT_TRUE(contains(message, cause)) << "wanted " << cause << " in: " << message;
}

TEST(SurrogateSettings, UnchangedCopyLoads) {
    Surrogate copied = Copy().load(), original = load_surrogate(source_dir());
    EXPECT_EQ(copied.runs_per_arc, original.runs_per_arc);
    ASSERT_EQ(copied.waveform.corrections.size(), original.waveform.corrections.size());
    for (size_t i = 0; i < copied.waveform.corrections.size(); ++i) {
        EXPECT_EQ(copied.waveform.corrections[i].slew, original.waveform.corrections[i].slew) << i;
        EXPECT_EQ(copied.waveform.corrections[i].skew, original.waveform.corrections[i].skew) << i;
    }
    ASSERT_EQ(copied.scalar_glitch.runs.size(), original.scalar_glitch.runs.size());
    for (size_t i = 0; i < copied.scalar_glitch.runs.size(); ++i)
        EXPECT_EQ(copied.scalar_glitch.runs[i].skew, original.scalar_glitch.runs[i].skew) << i;
}

TEST(SurrogateSettings, MissingKeyIsNamed) {
    Copy top;
    top.drop("", "skew_step_ps");
    std::string message = top.error();
    EXPECT_TRUE(contains(message, "config/surrogate.toml: missing key skew_step_ps")) << message;

    Copy scalar;
    scalar.drop("scalar", "edge_offset_ps");
    expect_named(scalar.error(), scalar.header("scalar"), "missing key scalar.edge_offset_ps");

    Copy waveform;
    waveform.drop("waveform", "grounded_slews_ps");
    expect_named(waveform.error(), waveform.header("waveform"), "missing key waveform.grounded_slews_ps");

    Copy entry;
    entry.drop("waveform.correction[2]", "ratio");
    expect_named(entry.error(), entry.header("waveform.correction[2]"), "missing key waveform.correction[2].ratio");

    Copy skew;
    skew.drop("scalar_glitch.run[11]", "skew_ps");
    expect_named(skew.error(), skew.header("scalar_glitch.run[11]"), "missing key scalar_glitch.run[11].skew_ps");

    Copy corners;
    corners.drop_table("scalar.corner[0]").drop_table("scalar.corner[0]");
    expect_named(corners.error(), corners.header("scalar"), "missing key scalar.corner");
}

TEST(SurrogateSettings, SlewsThatDoNotRiseAreNamed) {
    Copy falling;
    falling.set("waveform", "quiet_slews_ps", "[80, 10]");
    expect_named(falling.error(), falling.place("waveform", "quiet_slews_ps", 5),
                 "waveform.quiet_slews_ps[1] must be larger than the slew before it");

    Copy repeated;
    repeated.set("waveform_glitch", "noise_slews_ps", "[10, 40, 40, 80]");
    expect_named(repeated.error(), repeated.place("waveform_glitch", "noise_slews_ps", 9),
                 "waveform_glitch.noise_slews_ps[2] must be larger than the slew before it");

    Copy single;
    single.set("scalar", "grounded_slews_ps", "[10]");
    expect_named(single.error(), single.place("scalar", "grounded_slews_ps"),
                 "scalar.grounded_slews_ps must hold 2 or more slews");

    Copy none;
    none.set("waveform", "grounded_slews_ps", "[]");
    EXPECT_TRUE(contains(none.error(), "waveform.grounded_slews_ps")) << none.error();
}

// Each run is one table, so its slew, ratio and skew cannot be paired with another run's

TEST(SurrogateSettings, RunsLoadInTheFileOrderWithTheirOwnValues) {
    Surrogate settings = load_surrogate(source_dir());
    const std::vector<PlacedRun>& corrections = settings.waveform.corrections;
    ASSERT_EQ(corrections.size(), 4u);
    EXPECT_DOUBLE_EQ(corrections[0].slew, 20 * ps);
    EXPECT_DOUBLE_EQ(corrections[0].ratio, 0.85);
    EXPECT_EQ(corrections[0].skew, "extreme");
    EXPECT_DOUBLE_EQ(corrections[2].slew, 80 * ps);
    EXPECT_DOUBLE_EQ(corrections[2].ratio, 0.7);
    EXPECT_EQ(corrections[2].skew, "start");

    const std::vector<SkewedRun>& glitches = settings.waveform_glitch.corrections;
    ASSERT_EQ(glitches.size(), 8u);
    EXPECT_DOUBLE_EQ(glitches[1].slew, 20 * ps);
    EXPECT_DOUBLE_EQ(glitches[1].ratio, 0.3);
    EXPECT_DOUBLE_EQ(glitches[1].skew, -40 * ps);

    ASSERT_EQ(settings.scalar.corners.size(), 2u);
    EXPECT_DOUBLE_EQ(settings.scalar.corners[1].slew, 80 * ps);
    EXPECT_DOUBLE_EQ(settings.scalar.corners[1].ratio, 0.85);

    const SkewedRun& last = settings.scalar_glitch.runs.at(11);
    EXPECT_DOUBLE_EQ(last.slew, 80 * ps);
    EXPECT_DOUBLE_EQ(last.ratio, 0.7);
    EXPECT_DOUBLE_EQ(last.skew, 20 * ps);
}

TEST(SurrogateSettings, SwappedTablesSwapWholeRuns) {
    Surrogate original = load_surrogate(source_dir());
    Copy copy;
    copy.swap_tables("waveform.correction[1]", "waveform.correction[2]");
    copy.swap_tables("waveform_glitch.correction[0]", "waveform_glitch.correction[7]");
    Surrogate swapped = copy.load();

    for (auto [a, b] : {std::pair<size_t, size_t>{1, 2}, {2, 1}, {0, 0}, {3, 3}}) {
        EXPECT_EQ(swapped.waveform.corrections[a].slew, original.waveform.corrections[b].slew) << a;
        EXPECT_EQ(swapped.waveform.corrections[a].ratio, original.waveform.corrections[b].ratio) << a;
        EXPECT_EQ(swapped.waveform.corrections[a].skew, original.waveform.corrections[b].skew) << a;
    }
    for (auto [a, b] : {std::pair<size_t, size_t>{0, 7}, {7, 0}, {3, 3}}) {
        EXPECT_EQ(swapped.waveform_glitch.corrections[a].slew, original.waveform_glitch.corrections[b].slew) << a;
        EXPECT_EQ(swapped.waveform_glitch.corrections[a].ratio, original.waveform_glitch.corrections[b].ratio) << a;
        EXPECT_EQ(swapped.waveform_glitch.corrections[a].skew, original.waveform_glitch.corrections[b].skew) << a;
    }
}

// A file written for the parallel lists fails rather than loading without its runs
TEST(SurrogateSettings, ParallelListsAreUnknownKeys) {
    Copy waveform;
    waveform.add("waveform", "correction_slews_ps = [20, 40, 80, 10]");
    expect_named(waveform.error(), waveform.added("waveform"), "unknown key waveform.correction_slews_ps");

    Copy glitch;
    glitch.add("waveform_glitch", "correction_skews_ps = [20, -40, 0, 40, -20, 40, -20, 0]");
    expect_named(glitch.error(), glitch.added("waveform_glitch"), "unknown key waveform_glitch.correction_skews_ps");

    Copy scalar;
    scalar.add("scalar", "corner_ratios = [0.3, 0.85]");
    expect_named(scalar.error(), scalar.added("scalar"), "unknown key scalar.corner_ratios");

    Copy scalar_glitch;
    scalar_glitch.add("scalar_glitch", "slews_ps = [10, 20]");
    expect_named(scalar_glitch.error(), scalar_glitch.added("scalar_glitch"), "unknown key scalar_glitch.slews_ps");
}

TEST(SurrogateSettings, UnknownPlaceIsNamed) {
    Copy copy;
    copy.set("waveform.correction[1]", "skew", "\"edge\"");
    expect_named(copy.error(), copy.place("waveform.correction[1]", "skew"),
                 "waveform.correction[1].skew must be extreme, start, middle or end, not edge");

    Copy number;
    number.set("waveform.correction[3]", "skew", "10");
    expect_named(number.error(), number.place("waveform.correction[3]", "skew"),
                 "waveform.correction[3].skew must be a string");

    for (const char* place : {"extreme", "start", "middle", "end"}) {
        Copy known;
        known.set("waveform.correction[0]", "skew", std::string("\"") + place + "\"");
        EXPECT_EQ(known.load().waveform.corrections[0].skew, place);
    }
}

TEST(SurrogateSettings, SlewOfAListedRunMustBePositive) {
    Copy zero;
    zero.set("scalar.corner[0]", "slew_ps", "0");
    expect_named(zero.error(), zero.place("scalar.corner[0]", "slew_ps"), "scalar.corner[0].slew_ps must be positive");

    Copy negative;
    negative.set("waveform_glitch.correction[4]", "slew_ps", "-10");
    expect_named(negative.error(), negative.place("waveform_glitch.correction[4]", "slew_ps"),
                 "waveform_glitch.correction[4].slew_ps must be positive");

    Copy small;
    small.set("scalar.corner[0]", "slew_ps", "0.001");
    EXPECT_DOUBLE_EQ(small.load().scalar.corners[0].slew, 0.001 * ps);

    Copy text;
    text.set("scalar_glitch.run[3]", "skew_ps", "\"late\"");
    expect_named(text.error(), text.place("scalar_glitch.run[3]", "skew_ps"), "scalar_glitch.run[3].skew_ps must be a number");
}

TEST(SurrogateSettings, RatioOfOneIsNamed) {
    Copy centre;
    centre.set("scalar", "centre_ratio", "1");
    expect_named(centre.error(), centre.place("scalar", "centre_ratio"),
                 "scalar.centre_ratio must lie strictly between 0 and 1");

    Copy reference;
    reference.set("waveform", "reference_ratio", "1");
    expect_named(reference.error(), reference.place("waveform", "reference_ratio"),
                 "waveform.reference_ratio must lie strictly between 0 and 1");

    Copy listed;
    listed.set("scalar.corner[1]", "ratio", "1");
    expect_named(listed.error(), listed.place("scalar.corner[1]", "ratio"),
                 "scalar.corner[1].ratio must lie strictly between 0 and 1");

    Copy glitch;
    glitch.set("waveform_glitch.correction[2]", "ratio", "0");
    expect_named(glitch.error(), glitch.place("waveform_glitch.correction[2]", "ratio"),
                 "waveform_glitch.correction[2].ratio must lie strictly between 0 and 1");

    Copy listed_under;
    listed_under.set("scalar_glitch.run[0]", "ratio", "0.999");
    EXPECT_DOUBLE_EQ(listed_under.load().scalar_glitch.runs[0].ratio, 0.999);

    Copy zero;
    zero.set("waveform_glitch", "noise_ratio", "0");
    expect_named(zero.error(), zero.place("waveform_glitch", "noise_ratio"),
                 "waveform_glitch.noise_ratio must lie strictly between 0 and 1");

    Copy just_under;
    just_under.set("waveform_glitch", "noise_ratio", "0.999");
    EXPECT_DOUBLE_EQ(just_under.load().waveform_glitch.noise_ratio, 0.999);
}

TEST(SurrogateSettings, UnknownKeyIsNamed) {
    for (const char* table : {"", "waveform", "waveform_glitch", "scalar", "scalar_glitch", "waveform.correction[3]",
                              "waveform_glitch.correction[0]", "scalar.corner[1]", "scalar_glitch.run[5]"}) {
        Copy copy;
        copy.add(table, "stray = 12345");
        std::string key = std::string(table).empty() ? "stray" : std::string(table) + ".stray";
        expect_named(copy.error(), copy.added(table), "unknown key " + key);
    }

    Copy misspelt;
    misspelt.add("scalar", "edge_ofset_ps = 5");
    expect_named(misspelt.error(), misspelt.added("scalar"), "unknown key scalar.edge_ofset_ps");

    Copy table;
    table.append("[stray]").append("value = 1");
    std::string message = table.error();
    EXPECT_TRUE(contains(message, "unknown key stray")) << message;
}

TEST(SurrogateSettings, MissingFileIsNamed) {
    fs::path root = fs::temp_directory_path() / ("kaptra_surrogate_missing_" + std::to_string(getpid()));
    fs::remove_all(root);
    std::string message = error_of([&] { load_surrogate(root); });
    EXPECT_TRUE(contains(message, "config/surrogate.toml")) << message;
}

}  // namespace
