#include "kit/liberty_tokens.h"

#include <stdexcept>

#include "text.h"

namespace kaptra::kit {

using text::is_space;
using text::lower;
using text::trim;

namespace {

bool is_punct(char c) { return std::string_view("(){}:;,").find(c) != std::string_view::npos; }

}  // namespace

std::vector<LibertyToken> tokenize_liberty(std::string_view text, bool stop_at_first_cell) {
    std::vector<LibertyToken> tokens;
    int line = 1;
    bool newline = false;
    bool joined = false;
    auto add = [&](LibertyToken::Kind kind, std::string_view token_text, int token_line) {
        tokens.push_back({kind, std::string(token_text), token_line, newline});
        newline = false;
        joined = false;
    };

    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (c == '\n') {
            if (joined)
                joined = false;
            else
                newline = true;
            ++line;
            ++i;
        } else if (is_space(c)) {
            ++i;
        } else if (c == '\\') {
            joined = true;
            ++i;
        } else if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
            size_t end = text.find("*/", i + 2);
            if (end == std::string_view::npos) end = text.size() - 2;
            for (size_t at = i; at < end + 2; ++at)
                if (text[at] == '\n') {
                    ++line;
                    newline = true;
                }
            i = end + 2;
        } else if (c == '/' && i + 1 < text.size() && text[i + 1] == '/') {
            size_t end = text.find('\n', i);
            i = end == std::string_view::npos ? text.size() : end;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string_view::npos) end = text.size();
            std::string_view content = text.substr(i + 1, end - i - 1);
            add(LibertyToken::String, content, line);
            for (char inside : content)
                if (inside == '\n') ++line;
            i = end + 1;
        } else if (is_punct(c)) {
            add(LibertyToken::Punct, std::string_view(&text[i], 1), line);
            ++i;
            if (stop_at_first_cell && c == '(' && tokens.size() >= 2 &&
                tokens[tokens.size() - 2].kind == LibertyToken::Word && tokens[tokens.size() - 2].text == "cell")
                break;
        } else {
            size_t start = i;
            while (i < text.size() && !is_space(text[i]) && text[i] != '"' && text[i] != '\\' && !is_punct(text[i]))
                ++i;
            add(LibertyToken::Word, text.substr(start, i - start), line);
        }
    }
    return tokens;
}

bool split_quantity(const std::string& text, double& number, std::string& unit) {
    std::string value(trim(text));
    size_t end = 0;
    try {
        number = std::stod(value, &end);
    } catch (const std::exception&) {
        return false;
    }
    unit = lower(trim(std::string_view(value).substr(end)));
    return true;
}

}  // namespace kaptra::kit
