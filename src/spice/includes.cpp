#include <algorithm>

#include "error.h"
#include "files.h"
#include "spice/spice.h"
#include "text.h"

namespace kaptra::spice {

namespace {

struct IncludeLine {
    enum Kind { none, include, library } kind = none;
    std::string file;
    std::string section;
};

// Words after the dot command, a quoted path kept whole
std::vector<std::string> include_words(std::string_view rest, const std::string& where) {
    std::vector<std::string> words;
    size_t position = 0;
    while (position < rest.size()) {
        while (position < rest.size() && text::is_space(rest[position]))
            ++position;
        if (position >= rest.size())
            break;

        const char quote = rest[position];
        if (quote == '"' || quote == '\'') {
            const auto close = rest.find(quote, position + 1);
            if (close == std::string_view::npos)
                throw Error(where + ": unclosed quote");
            words.emplace_back(rest.substr(position + 1, close - position - 1));
            position = close + 1;
        } else {
            size_t end = position;
            while (end < rest.size() && !text::is_space(rest[end]))
                ++end;
            words.emplace_back(rest.substr(position, end - position));
            position = end;
        }
    }
    return words;
}

IncludeLine parse_include(std::string_view line, const std::string& where) {
    IncludeLine parsed;
    const std::string_view trimmed = text::trim(line);
    if (trimmed.empty() || trimmed[0] != '.')
        return parsed;
    size_t end = 0;
    while (end < trimmed.size() && !text::is_space(trimmed[end]))
        ++end;
    const std::string command = text::lower(trimmed.substr(0, end));
    const bool include = command == ".include" || command == ".inc";
    if (!include && command != ".lib")
        return parsed;

    const auto words = include_words(trimmed.substr(end), where);
    if (include) {
        if (words.empty())
            throw Error(where + ": " + command + " names no file");
        parsed.kind = IncludeLine::include;
        parsed.file = words[0];
    } else if (words.size() >= 2) {
        // ".lib NAME" alone opens a section inside a library file and stays as it is
        parsed.kind = IncludeLine::library;
        parsed.file = words[0];
        parsed.section = words[1];
    }
    return parsed;
}

std::string library_section(const std::string& contents, const std::string& section, const fs::path& path) {
    const std::string wanted = text::lower(section);
    std::string body;
    bool inside = false;
    for (const auto line : text::split_lines(contents)) {
        const auto words = text::split_words(line);
        const std::string command = words.empty() ? "" : text::lower(words[0]);
        if (!inside) {
            if (command == ".lib" && words.size() == 2 && text::lower(words[1]) == wanted)
                inside = true;
            continue;
        }
        if (command == ".endl")
            return body;
        body.append(line).append("\n");
    }
    if (inside)
        throw Error("library section " + section + " in " + path.string() + " has no .endl");
    throw Error("library " + path.string() + " has no section " + section);
}

class IncludeExpander {
public:
    std::string expand(const std::string& contents, const fs::path& folder, const std::string& source) {
        std::string result;
        int line_number = 0;
        for (const auto line : text::split_lines(contents)) {
            ++line_number;
            const std::string where = source + ":" + std::to_string(line_number) + " (\"" +
                                      std::string(text::trim(line)) + "\")";
            const IncludeLine include = parse_include(line, where);
            if (include.kind == IncludeLine::none) {
                result.append(line).append("\n");
                continue;
            }

            fs::path path = include.file;
            if (path.is_relative())
                path = folder / path;
            path = path.lexically_normal();
            if (!fs::is_regular_file(path))
                throw Error("included file " + path.string() + " not found, named at " + where);
            std::string included = files::read(path, "included file");

            std::string identity = fs::weakly_canonical(path).string();
            if (include.kind == IncludeLine::library)
                identity += " section " + text::lower(include.section);
            if (std::find(open_.begin(), open_.end(), identity) != open_.end())
                throw Error("include cycle: " + text::join(open_, " -> ") + " -> " + identity);

            if (include.kind == IncludeLine::library)
                included = library_section(included, include.section, path);
            open_.push_back(identity);
            result += expand(included, path.parent_path(), path.string());
            open_.pop_back();
        }
        return result;
    }

private:
    std::vector<std::string> open_;
};

}  // namespace

std::string expand_includes(const std::string& deck, const fs::path& base_dir) {
    IncludeExpander expander;
    return expander.expand(deck, base_dir, "deck");
}

}  // namespace kaptra::spice
