#include <cctype>
#include <cmath>
#include <sstream>

#include "error.h"
#include "spice/spice.h"
#include "text.h"

namespace kaptra::spice {

namespace {

double scale_of(std::string_view suffix) {
    const std::string word = text::lower(suffix);
    if (word.rfind("meg", 0) == 0) return 1e6;
    if (word.rfind("mil", 0) == 0) return 25.4e-6;
    if (word.empty()) return 1;
    switch (word[0]) {
        case 't': return 1e12;
        case 'g': return 1e9;
        case 'k': return 1e3;
        case 'm': return 1e-3;
        case 'u': return 1e-6;
        case 'n': return 1e-9;
        case 'p': return 1e-12;
        case 'f': return 1e-15;
        case 'a': return 1e-18;
        default: return 1;
    }
}

}  // namespace

bool parse_spice_number(std::string_view word, double& value) {
    size_t end = 0;
    while (end < word.size() && !std::isalpha(static_cast<unsigned char>(word[end]))) ++end;

    // An exponent's e belongs to the number, as in 1e-12 or 2.5E3
    if (end < word.size() && (word[end] == 'e' || word[end] == 'E') && end + 1 < word.size()) {
        size_t digits = end + 1;
        if (word[digits] == '+' || word[digits] == '-') ++digits;
        if (digits < word.size() && std::isdigit(static_cast<unsigned char>(word[digits]))) {
            end = digits;
            while (end < word.size() && !std::isalpha(static_cast<unsigned char>(word[end]))) ++end;
        }
    }
    const std::string_view suffix = word.substr(end);
    for (char c : suffix)
        if (!std::isalpha(static_cast<unsigned char>(c))) return false;
    double mantissa = 0;
    if (!text::parse_number(word.substr(0, end), mantissa)) return false;
    value = mantissa * scale_of(suffix);
    return std::isfinite(value);
}

Transient read_transient(const std::string& deck, const std::string& source_name) {
    const auto lines = text::split_lines(deck);
    std::vector<std::string> found;
    std::vector<size_t> numbers;
    for (size_t i = 0; i < lines.size(); ++i) {
        const auto words = text::split_words(lines[i]);
        if (words.empty() || text::lower(words[0]) != ".tran") continue;
        std::string statement(text::trim(lines[i]));
        for (size_t next = i + 1; next < lines.size(); ++next) {
            const std::string_view more = text::trim(lines[next]);
            if (more.empty() || more[0] != '+') break;
            statement += " " + std::string(more.substr(1));
        }
        found.push_back(statement);
        numbers.push_back(i + 1);
    }
    if (found.empty()) throw Error(source_name + ": the deck has no .tran line, so its stop time is unknown");
    if (found.size() > 1)
        throw Error(source_name + ":" + std::to_string(numbers[1]) + ": a second .tran line (the first is at line " +
                    std::to_string(numbers[0]) + ")");

    const std::string where = source_name + ":" + std::to_string(numbers[0]) + " (\"" + found[0] + "\")";
    const auto words = text::split_words(found[0]);
    Transient tran;
    if (words.size() < 3 || !parse_spice_number(words[1], tran.step) || !parse_spice_number(words[2], tran.stop))
        throw Error(where + ": cannot read the step and stop time of .tran");
    if (!(tran.step > 0) || !(tran.stop > tran.step))
        throw Error(where + ": .tran needs a positive step below its stop time");
    return tran;
}

std::string short_waveform(const std::string& raw, const Waveform& wave, const Transient& tran) {
    if (!raw.empty() && raw.back() != '\n') return "the waveform file ends inside a row (no newline after its last row)";

    // wrdata prints nine significant digits, so a time can be off by 5e-9 of itself
    const double last = wave.time.back();
    const double limit = tran.stop - tran.step;
    if (last >= limit - 1e-8 * tran.stop) return "";
    return "the waveform ends at " + text::number(last) + " s, before the stop time " + text::number(tran.stop) +
           " s less one step of " + text::number(tran.step) + " s";
}

// DC sweeps

const std::vector<double>& DcTable::at(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw Error("dc table has no column " + name + " (columns: " + text::join(names, " ") + ")");
}

DcTable parse_dc_table(const std::string& contents, const std::string& source_name) {
    const auto fail = [&](size_t line_number, const std::string& what) {
        return Error(source_name + (line_number > 0 ? ":" + std::to_string(line_number) : "") + ": " + what);
    };

    DcTable table;
    size_t line_number = 0;
    for (const auto line : text::split_lines(contents)) {
        ++line_number;
        const auto words = text::split_words(line);
        if (words.empty())
            continue;

        // header
        if (table.names.empty()) {
            if (words.size() < 2)
                throw fail(line_number, "header names no vector after the sweep column");
            for (size_t i = 0; i < words.size(); ++i) {
                double ignored;
                if (text::parse_number(words[i], ignored))
                    throw fail(line_number,
                               "header holds a number \"" + std::string(words[i]) + "\" (set wr_vecnames)");
                for (size_t j = 0; j < i; ++j)
                    if (words[j] == words[i])
                        throw fail(line_number, "header names " + std::string(words[i]) + " twice");
                table.names.emplace_back(words[i]);
            }
            table.columns.resize(table.names.size());
            continue;
        }

        // data row
        if (words.size() != table.names.size()) {
            std::ostringstream what;
            what << "row has " << words.size() << " values, the header has " << table.names.size();
            throw fail(line_number, what.str());
        }
        for (size_t i = 0; i < words.size(); ++i) {
            double value;
            if (!text::parse_number(words[i], value))
                throw fail(line_number, "\"" + std::string(words[i]) + "\" is not a finite number");
            table.columns[i].push_back(value);
        }
    }

    if (table.names.empty())
        throw fail(0, "empty dc table");
    if (table.rows() == 0)
        throw fail(0, "dc table has a header but no data rows");
    return table;
}

std::string short_dc_table(const std::string& raw, const DcTable& table, int expected_rows) {
    if (!raw.empty() && raw.back() != '\n')
        return "the dc table ends inside a row (no newline after its last row)";
    if (table.rows() == static_cast<size_t>(expected_rows))
        return "";
    return "the dc table has " + std::to_string(table.rows()) + " data rows, the job expects " +
           std::to_string(expected_rows);
}

void check_dc_deck(const std::string& deck, const std::string& source_name) {
    const auto lines = text::split_lines(deck);
    std::vector<size_t> analyses;
    bool in_control = false;
    for (size_t i = 0; i < lines.size(); ++i) {
        const auto words = text::split_words(lines[i]);
        if (words.empty())
            continue;
        const std::string first = text::lower(words[0]);
        const std::string where = source_name + ":" + std::to_string(i + 1);
        if (first == ".control")
            in_control = true;
        else if (first == ".endc")
            in_control = false;
        else if (first == ".tran")
            throw Error(where + " (\"" + std::string(text::trim(lines[i])) + "\"): a dc deck must have no .tran line");
        else if (first == ".dc" || (in_control && first == "dc"))
            analyses.push_back(i + 1);
    }

    if (analyses.empty())
        throw Error(source_name + ": the deck has no .dc line and no dc command in its control block");
    if (analyses.size() > 1)
        throw Error(source_name + ":" + std::to_string(analyses[1]) + ": a second dc analysis (the first is at line " +
                    std::to_string(analyses[0]) + ")");
}

// Whole outputs

OutputCheck output_check(const Job& job) {
    const std::string source_name = "deck of job " + job.name;
    OutputCheck check;
    check.analysis = job.analysis;
    if (job.analysis == Analysis::transient) {
        if (job.expected_rows != 0)
            throw Error("expected_rows is for dc jobs, this transient job gives " + std::to_string(job.expected_rows));
        check.tran = read_transient(job.deck, source_name);
        return check;
    }

    if (job.expected_rows <= 0)
        throw Error("a dc job needs expected_rows of 1 or more, got " + std::to_string(job.expected_rows));
    check_dc_deck(job.deck, source_name);
    check.expected_rows = job.expected_rows;
    return check;
}

std::string short_output(const std::string& raw, const OutputCheck& check, const std::string& source_name) {
    if (check.analysis == Analysis::dc)
        return short_dc_table(raw, parse_dc_table(raw, source_name), check.expected_rows);
    return short_waveform(raw, parse_wrdata(raw, source_name), check.tran);
}

}  // namespace kaptra::spice
