#include "support.h"
#include "config/config.h"

#include <gtest/gtest.h>

#include <algorithm>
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
                            2 * waveform.grounded_slews.size() + waveform.correction_slews.size();
    EXPECT_EQ(waveform_delay, 12u);

    const WaveformGlitch& waveform_glitch = settings.waveform_glitch;
    EXPECT_EQ(waveform_glitch.noise_slews.size() + waveform_glitch.correction_slews.size(), 12u);

    // quiet, grounded k = 0 and 2, one aggressors-only run, three centre skews, one run per corner
    const ScalarBasis& scalar = settings.scalar;
    size_t scalar_delay = scalar.quiet_slews.size() + 2 * scalar.grounded_slews.size() + 1 + 3 + scalar.corner_slews.size();
    EXPECT_EQ(scalar_delay, 12u);

    EXPECT_EQ(settings.scalar_glitch.slews.size(), 12u);
}

// A repeated case would run once and count once, so the arc would get fewer runs than the file says
TEST(SurrogateSettings, AllocatedRunsAreDistinct) {
    Surrogate settings = load_surrogate(source_dir());

    std::set<std::pair<double, double>> corrections;
    for (size_t i = 0; i < settings.waveform.correction_slews.size(); ++i)
        corrections.insert({settings.waveform.correction_slews[i], settings.waveform.correction_ratios[i]});
    EXPECT_EQ(corrections.size(), settings.waveform.correction_slews.size());

    const WaveformGlitch& waveform_glitch = settings.waveform_glitch;
    std::set<std::tuple<double, double, double>> glitches;
    for (double slew : waveform_glitch.noise_slews) glitches.insert({slew, waveform_glitch.noise_ratio, 0.0});
    for (size_t i = 0; i < waveform_glitch.correction_slews.size(); ++i)
        glitches.insert({waveform_glitch.correction_slews[i], waveform_glitch.correction_ratios[i],
                         waveform_glitch.correction_skews[i]});
    EXPECT_EQ(glitches.size(), waveform_glitch.noise_slews.size() + waveform_glitch.correction_slews.size());

    const ScalarGlitch& scalar_glitch = settings.scalar_glitch;
    glitches.clear();
    for (size_t i = 0; i < scalar_glitch.slews.size(); ++i)
        glitches.insert({scalar_glitch.slews[i], scalar_glitch.ratios[i], scalar_glitch.skews[i]});
    EXPECT_EQ(glitches.size(), scalar_glitch.slews.size());
}

// Every slew a basis is read at must lie between its training slews, or the fit stops on it
TEST(SurrogateSettings, TrainedSlewsCoverTheSlewsTheyAreReadAt) {
    Surrogate settings = load_surrogate(source_dir());
    auto inside = [](const std::vector<double>& trained, double slew) {
        return slew >= trained.front() && slew <= trained.back();
    };

    const WaveformBasis& waveform = settings.waveform;
    for (double slew : waveform.correction_slews) {
        EXPECT_TRUE(inside(waveform.quiet_slews, slew)) << slew / ps;
        EXPECT_TRUE(inside(waveform.noise_slews, slew)) << slew / ps;
        // a single grounded slew is carried to others by the quiet delay's change
        if (waveform.grounded_slews.size() > 1) {
            EXPECT_TRUE(inside(waveform.grounded_slews, slew)) << slew / ps;
        }
    }
    for (double slew : settings.waveform_glitch.correction_slews)
        EXPECT_TRUE(inside(settings.waveform_glitch.noise_slews, slew)) << slew / ps;

    const ScalarBasis& scalar = settings.scalar;
    for (double slew : scalar.corner_slews) {
        EXPECT_TRUE(inside(scalar.quiet_slews, slew)) << slew / ps;
        EXPECT_TRUE(inside(scalar.grounded_slews, slew)) << slew / ps;
    }
    EXPECT_TRUE(inside(scalar.quiet_slews, scalar.centre_slew));
    EXPECT_TRUE(inside(scalar.grounded_slews, scalar.centre_slew));
}

// Copies of the repository file with one change

// config/surrogate.toml in a temporary root, edited line by line by table and key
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
    size_t header_of(const std::string& table) const {
        for (size_t i = 0; i < lines_.size(); ++i)
            if (lines_[i] == "[" + table + "]") return i;
        throw std::logic_error("config/surrogate.toml has no table " + table);
    }
    size_t line_of(const std::string& table, const std::string& key) const {
        std::string current;
        for (size_t i = 0; i < lines_.size(); ++i) {
            const std::string& line = lines_[i];
            if (!line.empty() && line[0] == '[') current = line.substr(1, line.find(']') - 1);
            else if (current == table && line.rfind(key + " = ", 0) == 0) return i;
        }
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
    EXPECT_EQ(copied.waveform.correction_slews, original.waveform.correction_slews);
    EXPECT_EQ(copied.scalar_glitch.skews, original.scalar_glitch.skews);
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

TEST(SurrogateSettings, ListsOfDifferentLengthsAreNamed) {
    Copy waveform;
    waveform.set("waveform", "correction_ratios", "[0.85, 0.7, 0.5]");
    expect_named(waveform.error(), waveform.place("waveform", "correction_ratios"),
                 "waveform.correction_ratios must have one entry for each of the 4 entries of correction_slews_ps");

    Copy glitch;
    glitch.set("waveform_glitch", "correction_skews_ps", "[20, -40, 0, 40, -20, 40, -20, 0, 10]");
    expect_named(glitch.error(), glitch.place("waveform_glitch", "correction_skews_ps"),
                 "waveform_glitch.correction_skews_ps must have one entry for each of the 8 entries");

    Copy scalar;
    scalar.set("scalar", "corner_ratios", "[0.3]");
    expect_named(scalar.error(), scalar.place("scalar", "corner_ratios"),
                 "scalar.corner_ratios must have one entry for each of the 2 entries of corner_slews_ps");

    Copy scalar_glitch;
    scalar_glitch.set("scalar_glitch", "ratios", "[0.3, 0.5]");
    expect_named(scalar_glitch.error(), scalar_glitch.place("scalar_glitch", "ratios"),
                 "scalar_glitch.ratios must have one entry for each of the 12 entries of slews_ps");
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
    listed.set("scalar", "corner_ratios", "[0.3, 1]");
    expect_named(listed.error(), listed.place("scalar", "corner_ratios", 6),
                 "scalar.corner_ratios[1] must lie strictly between 0 and 1, not 1");

    Copy zero;
    zero.set("waveform_glitch", "noise_ratio", "0");
    expect_named(zero.error(), zero.place("waveform_glitch", "noise_ratio"),
                 "waveform_glitch.noise_ratio must lie strictly between 0 and 1");

    Copy just_under;
    just_under.set("waveform_glitch", "noise_ratio", "0.999");
    EXPECT_DOUBLE_EQ(just_under.load().waveform_glitch.noise_ratio, 0.999);
}

TEST(SurrogateSettings, UnknownKeyIsNamed) {
    for (const char* table : {"", "waveform", "waveform_glitch", "scalar", "scalar_glitch"}) {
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
