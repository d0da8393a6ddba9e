#include <sstream>

#include "error.h"
#include "spice/spice.h"
#include "text.h"

namespace kaptra::spice {

const std::vector<double>& Waveform::at(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];

    throw Error("waveform has no column " + name + " (columns: " + text::join(names, " ") + ")");
}

Waveform parse_wrdata(const std::string& contents, const std::string& source_name) {
    auto fail = [&](size_t line_number, const std::string& what) -> Error {
        std::ostringstream message;
        message << source_name;
        if (line_number > 0)
            message << ":" << line_number;
        message << ": " << what;
        return Error(message.str());
    };

    Waveform wave;
    bool have_header = false;
    size_t rows = 0;
    size_t line_number = 0;
    for (const auto line : text::split_lines(contents)) {
        ++line_number;
        const auto words = text::split_words(line);
        if (words.empty())
            continue;

        // header
        if (!have_header) {
            if (text::lower(words[0]) != "time")
                throw fail(line_number, "expected a header starting with \"time\" (set wr_vecnames), got \"" +
                                            std::string(words[0]) + "\"");
            if (words.size() < 2)
                throw fail(line_number, "header names no signal after time");
            for (size_t i = 1; i < words.size(); ++i) {
                double ignored;
                if (text::lower(words[i]) == "time")
                    throw fail(line_number, "header repeats the time column (set wr_singlescale)");
                if (text::parse_number(words[i], ignored))
                    throw fail(line_number, "header holds a number \"" + std::string(words[i]) + "\"");
                for (size_t j = 1; j < i; ++j)
                    if (words[j] == words[i])
                        throw fail(line_number, "header names " + std::string(words[i]) + " twice");
                wave.names.emplace_back(words[i]);
            }
            wave.columns.resize(wave.names.size());
            have_header = true;
            continue;
        }

        // data row
        if (words.size() != wave.names.size() + 1) {
            std::ostringstream what;
            what << "row has " << words.size() << " values, the header has " << wave.names.size() + 1;
            throw fail(line_number, what.str());
        }
        for (size_t i = 0; i < words.size(); ++i) {
            double value;
            if (!text::parse_number(words[i], value))
                throw fail(line_number, "\"" + std::string(words[i]) + "\" is not a number");
            if (i == 0)
                wave.time.push_back(value);
            else
                wave.columns[i - 1].push_back(value);
        }

        // ngspice prints equal consecutive times around a sharp breakpoint (9 digits), so only a
        // decrease fails.
        if (rows > 0 && wave.time[rows] < wave.time[rows - 1]) {
            std::ostringstream what;
            what.precision(9);
            what << "time goes back from " << wave.time[rows - 1] << " to " << wave.time[rows];
            throw fail(line_number, what.str());
        }
        ++rows;
    }

    if (line_number == 0 || !have_header)
        throw fail(0, "empty waveform file");
    if (rows == 0)
        throw fail(0, "waveform file has a header but no data rows");
    return wave;
}

}  // namespace kaptra::spice
