#include "support.h"

#include <gtest/gtest.h>
#include <stdlib.h>
#include <sys/stat.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <optional>
#include <string>
#include <vector>

#include "files.h"
#include "report/histogram.h"

using namespace kaptra;
using namespace kaptra::report;
using namespace kaptra::testing;
namespace fs = std::filesystem;

namespace {

// Values on and around the edges of bins of 0.1 up to 0.3, and a shorter second series
const HistogramSeries scalar{"scalar", {0, 0.05, 0.1, std::nextafter(0.2, 0.0), 0.2, std::nextafter(0.3, 0.0), 0.3, 7}};
const HistogramSeries waveform{"waveform", {0.3, 0.1}};

// A scratch folder of its own and PATH put back after each test
class ReportHistogramFiles : public ::testing::Test {
protected:
    void SetUp() override {
        char pattern[] = "/tmp/kaptra-histogram-test-XXXXXX";
        ASSERT_NE(mkdtemp(pattern), nullptr);
        folder_ = pattern;
        const char* path = std::getenv("PATH");
        if (path) saved_path_ = path;
    }

    void TearDown() override {
        if (saved_path_)
            setenv("PATH", saved_path_->c_str(), 1);
        else
            unsetenv("PATH");
        std::error_code ignored;
        fs::remove_all(folder_, ignored);
    }

    // A stand-in gnuplot in its own folder, placed ahead of the rest of PATH
    void put_fake_gnuplot(const std::string& body) {
        const fs::path bin = folder_ / "fake-bin";
        files::write(bin / "gnuplot", "#!/bin/sh\n" + body);
        fs::permissions(bin / "gnuplot", fs::perms::owner_all);
        setenv("PATH", (bin.string() + ":" + saved_path_.value_or("")).c_str(), 1);
    }

    std::string write_error() {
        return error_of([&] {
            write_histogram(png(), csv(), "errors", "absolute error (ps)", {scalar, waveform}, 0.1, 0.3);
        });
    }

    fs::path png() const { return folder_ / "figures" / "errors.png"; }
    fs::path csv() const { return folder_ / "figures" / "errors.csv"; }

    fs::path folder_;
    std::optional<std::string> saved_path_;
};

// The path a fake gnuplot is told to draw to
const std::string output_of_script = "out=$(sed -n \"s/^set output '\\(.*\\)'\\$/\\1/p\" \"$1\")\n";

std::string fake_png_of_size(long bytes) {
    return output_of_script + "printf '\\211PNG\\r\\n\\032\\n' > \"$out\"\nhead -c " + std::to_string(bytes - 8) +
           " /dev/zero >> \"$out\"\n";
}

}  // namespace

// Binning

TEST(ReportHistogram, EdgesStepFromZeroToTop) {
    const Histogram histogram = bin_values({scalar}, 0.1, 0.3);
    EXPECT_EQ(histogram.edges, (std::vector<double>{0, 0.1, 0.2, 0.3}));
}

TEST(ReportHistogram, ValuesOnEdgesGoInTheBinAbove) {
    const Histogram histogram = bin_values({scalar, waveform}, 0.1, 0.3);
    ASSERT_EQ(histogram.counts.size(), 2u);
    EXPECT_EQ(histogram.counts[0], (std::vector<int>{2, 2, 2, 2}));
    EXPECT_EQ(histogram.counts[1], (std::vector<int>{0, 1, 0, 1}));
}

TEST(ReportHistogram, TopAndJustBelowTop) {
    EXPECT_EQ(bin_values({{"top", {0.3}}}, 0.1, 0.3).counts[0], (std::vector<int>{0, 0, 0, 1}));
    EXPECT_EQ(bin_values({{"below", {std::nextafter(0.3, 0.0)}}}, 0.1, 0.3).counts[0],
              (std::vector<int>{0, 0, 1, 0}));
}

TEST(ReportHistogram, UnequalSeriesInBothOrders) {
    const Histogram first = bin_values({scalar, waveform}, 0.1, 0.3);
    const Histogram second = bin_values({waveform, scalar}, 0.1, 0.3);
    EXPECT_EQ(second.counts[0], first.counts[1]);
    EXPECT_EQ(second.counts[1], first.counts[0]);
    EXPECT_EQ(histogram_csv({waveform, scalar}, second),
              "bin_from,bin_to,waveform,scalar\n"
              "0,0.1,0,2\n"
              "0.1,0.2,1,2\n"
              "0.2,0.3,0,2\n"
              "0.3,inf,1,2\n");
}

TEST(ReportHistogram, OneBinBelowTop) {
    const Histogram histogram = bin_values({{"one", {0, 0.5, 1, 2}}}, 1, 1);
    EXPECT_EQ(histogram.edges, (std::vector<double>{0, 1}));
    EXPECT_EQ(histogram.counts[0], (std::vector<int>{2, 2}));
}

// CSV

TEST(ReportHistogram, CsvRowsAndTotals) {
    const std::vector<HistogramSeries> series{scalar, waveform};
    EXPECT_EQ(histogram_csv(series, bin_values(series, 0.1, 0.3)),
              "bin_from,bin_to,scalar,waveform\n"
              "0,0.1,2,0\n"
              "0.1,0.2,2,1\n"
              "0.2,0.3,2,0\n"
              "0.3,inf,2,1\n");
}

TEST(ReportHistogram, CsvQuotesLabelsWithCommas) {
    const std::vector<HistogramSeries> series{{"rise, far end", {1}}, {"say \"fall\"", {0}}};
    EXPECT_TRUE(contains(histogram_csv(series, bin_values(series, 1, 1)),
                         "bin_from,bin_to,\"rise, far end\",\"say \"\"fall\"\"\"\n"));
}

TEST(ReportHistogram, CsvRefusesCountsThatDoNotSum) {
    const std::vector<HistogramSeries> series{scalar, waveform};
    Histogram histogram = bin_values(series, 0.1, 0.3);
    histogram.counts[1][2] += 1;
    const std::string message = error_of([&] { histogram_csv(series, histogram); });
    EXPECT_TRUE(contains(message, "\"waveform\" counts 3 points but holds 2 values")) << message;
}

TEST(ReportHistogram, CsvRefusesCountsOfAnotherBinning) {
    const std::vector<HistogramSeries> series{scalar};
    Histogram histogram = bin_values(series, 0.1, 0.3);
    histogram.edges.pop_back();
    const std::string message = error_of([&] { histogram_csv(series, histogram); });
    EXPECT_TRUE(contains(message, "\"scalar\" has 4 counts for 3 bins")) << message;
}

// Bad values and binning

TEST(ReportHistogram, NegativeValueNamesSeriesAndIndex) {
    const std::string message = error_of([] { bin_values({scalar, {"waveform", {0.1, 0.2, -0.001}}}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "series \"waveform\" value 2 is -0.001")) << message;
}

TEST(ReportHistogram, NanValueNamesSeriesAndIndex) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const std::string message = error_of([&] { bin_values({{"scalar", {0.1, nan}}, waveform}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "series \"scalar\" value 1 is nan")) << message;
}

TEST(ReportHistogram, InfiniteValueNamesSeriesAndIndex) {
    const double inf = std::numeric_limits<double>::infinity();
    const std::string message = error_of([&] { bin_values({waveform, {"scalar", {inf}}}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "series \"scalar\" value 0 is inf")) << message;
}

TEST(ReportHistogram, BinMustBeAboveZero) {
    std::string message = error_of([] { bin_values({scalar}, 0, 0.3); });
    EXPECT_TRUE(contains(message, "bin width 0 is not above 0")) << message;
    message = error_of([] { bin_values({scalar}, -0.1, 0.3); });
    EXPECT_TRUE(contains(message, "bin width -0.1 is not above 0")) << message;
    message = error_of([] { bin_values({scalar}, std::numeric_limits<double>::quiet_NaN(), 0.3); });
    EXPECT_TRUE(contains(message, "bin width nan is not above 0")) << message;
}

TEST(ReportHistogram, TopMustBeAboveZero) {
    const std::string message = error_of([] { bin_values({scalar}, 0.1, 0); });
    EXPECT_TRUE(contains(message, "top 0 is not above 0")) << message;
}

TEST(ReportHistogram, TopMustBeWholeBins) {
    std::string message = error_of([] { bin_values({scalar}, 0.1, 0.35); });
    EXPECT_TRUE(contains(message, "top 0.35 is not a whole number of bins of 0.1")) << message;
    message = error_of([] { bin_values({scalar}, 0.1, 0.300001); });
    EXPECT_TRUE(contains(message, "top 0.300001 is not a whole number of bins of 0.1")) << message;
    message = error_of([] { bin_values({scalar}, 0.1, 0.04); });
    EXPECT_TRUE(contains(message, "top 0.04 is not a whole number of bins of 0.1")) << message;
}

TEST(ReportHistogram, BinCountLimit) {
    EXPECT_EQ(bin_values({scalar}, 0.5, 500).edges.size(), 1001u);
    const std::string message = error_of([] { bin_values({scalar}, 0.5, 500.5); });
    EXPECT_TRUE(contains(message, "top 500.5 is 1001 bins of 0.5, more than 1000")) << message;
}

TEST(ReportHistogram, EmptySeriesList) {
    const std::string message = error_of([] { bin_values({}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "histogram has no series")) << message;
}

TEST(ReportHistogram, SeriesWithNoValues) {
    const std::string message = error_of([] { bin_values({scalar, {"waveform", {}}}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "series \"waveform\" has no values")) << message;
}

TEST(ReportHistogram, SeriesLabels) {
    std::string message = error_of([] { bin_values({scalar, {"", {0.1}}}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "series without a label")) << message;
    message = error_of([] { bin_values({scalar, {"scalar", {0.1}}}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "series \"scalar\" appears twice")) << message;
    message = error_of([] { bin_values({scalar, {"wave\nform", {0.1}}}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "series label \"wave\nform\" holds a control character")) << message;
}

// Drawing with gnuplot

TEST_F(ReportHistogramFiles, WritesPngAndCsv) {
    const std::vector<HistogramSeries> series{scalar, waveform};
    write_histogram(png(), csv(), "Surrogate error, it's `touch " + (folder_ / "touched").string() + "`",
                    "absolute error (ps)", series, 0.1, 0.3);

    const std::string image = files::read(png(), "histogram");
    EXPECT_EQ(image.substr(0, 8), std::string("\x89PNG\r\n\x1a\n", 8));
    EXPECT_LT(image.size(), 50000u);
    EXPECT_GT(image.size(), 1000u);
    EXPECT_EQ(read_all(csv()), histogram_csv(series, bin_values(series, 0.1, 0.3)));
    EXPECT_FALSE(fs::exists(folder_ / "touched"));
    EXPECT_EQ(std::distance(fs::directory_iterator(png().parent_path()), fs::directory_iterator()), 2);
}

TEST_F(ReportHistogramFiles, SameInputSamePng) {
    write_histogram(png(), csv(), "errors", "absolute error (ps)", {scalar, waveform}, 0.1, 0.3);
    const std::string first = files::read(png(), "histogram");
    write_histogram(png(), csv(), "errors", "absolute error (ps)", {scalar, waveform}, 0.1, 0.3);
    EXPECT_TRUE(first == files::read(png(), "histogram"));
}

TEST_F(ReportHistogramFiles, ManyBinsAndPoints) {
    HistogramSeries spread{"waveform", {}};
    for (int index = 0; index < 5000; ++index) spread.values.push_back(0.0007 * index);
    write_histogram(png(), csv(), "errors", "error ratio", {scalar, spread}, 0.01, 3);
    EXPECT_LT(fs::file_size(png()), 50000u);
}

TEST_F(ReportHistogramFiles, EmptySeriesListWritesNothing) {
    const std::string message = error_of([&] { write_histogram(png(), csv(), "errors", "ratio", {}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "histogram has no series")) << message;
    EXPECT_FALSE(fs::exists(png().parent_path()));
}

TEST_F(ReportHistogramFiles, SeriesWithNoValuesWritesNothing) {
    const std::string message =
        error_of([&] { write_histogram(png(), csv(), "errors", "ratio", {{"scalar", {}}, waveform}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "series \"scalar\" has no values")) << message;
    EXPECT_FALSE(fs::exists(png().parent_path()));
}

TEST_F(ReportHistogramFiles, TitleWithNewline) {
    const std::string message =
        error_of([&] { write_histogram(png(), csv(), "errors\nset output", "ratio", {scalar}, 0.1, 0.3); });
    EXPECT_TRUE(contains(message, "histogram title \"errors\nset output\" holds a control character")) << message;
}

TEST_F(ReportHistogramFiles, GnuplotNotOnPath) {
    const fs::path empty = folder_ / "empty-bin";
    fs::create_directories(empty);
    setenv("PATH", empty.c_str(), 1);
    const std::string message = write_error();
    EXPECT_TRUE(contains(message, "gnuplot is not on PATH (" + empty.string() + ")")) << message;
    EXPECT_FALSE(fs::exists(png()));
    EXPECT_FALSE(fs::exists(csv()));
}

TEST_F(ReportHistogramFiles, GnuplotFails) {
    put_fake_gnuplot("echo 'line 4: unknown or ambiguous terminal type' >&2\nexit 1\n");
    const std::string message = write_error();
    EXPECT_TRUE(contains(message, "failed drawing " + png().string() + " with status 1")) << message;
    EXPECT_TRUE(contains(message, "line 4: unknown or ambiguous terminal type")) << message;
    EXPECT_FALSE(fs::exists(png()));
    EXPECT_FALSE(fs::exists(csv()));
}

TEST_F(ReportHistogramFiles, GnuplotKilled) {
    put_fake_gnuplot("kill -9 $$\n");
    const std::string message = write_error();
    EXPECT_TRUE(contains(message, "with status 137")) << message;
    EXPECT_FALSE(fs::exists(png()));
}

TEST_F(ReportHistogramFiles, GnuplotWritesNoFile) {
    put_fake_gnuplot("exit 0\n");
    const std::string message = write_error();
    EXPECT_TRUE(contains(message, "exited 0 but wrote no PNG for " + png().string())) << message;
    EXPECT_FALSE(fs::exists(csv()));
}

TEST_F(ReportHistogramFiles, GnuplotWritesSomethingElse) {
    put_fake_gnuplot(output_of_script + "echo 'GIF89a' > \"$out\"\n");
    const std::string message = write_error();
    EXPECT_TRUE(contains(message, "wrote a file that is not a PNG for " + png().string())) << message;
    EXPECT_FALSE(fs::exists(png()));
    EXPECT_EQ(std::distance(fs::directory_iterator(png().parent_path()), fs::directory_iterator()), 0);
}

TEST_F(ReportHistogramFiles, PngAtSizeLimit) {
    put_fake_gnuplot(fake_png_of_size(50000));
    write_histogram(png(), csv(), "errors", "ratio", {scalar, waveform}, 0.1, 0.3);
    EXPECT_EQ(fs::file_size(png()), 50000u);
    EXPECT_TRUE(fs::exists(csv()));
}

TEST_F(ReportHistogramFiles, PngJustOverSizeLimit) {
    put_fake_gnuplot(fake_png_of_size(50001));
    const std::string message = write_error();
    EXPECT_TRUE(contains(message, png().string() + " is 50001 bytes, over the 50000")) << message;
    EXPECT_FALSE(fs::exists(png()));
    EXPECT_FALSE(fs::exists(csv()));
}
