#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace kaptra::text {

std::string lower(std::string_view text);
std::string upper(std::string_view text);

bool is_space(char c);
std::string_view trim(std::string_view text);
bool starts_with_nocase(std::string_view text, std::string_view prefix);

// Words split at white space; lines split at \n with a trailing \r dropped
std::vector<std::string_view> split_words(std::string_view text);
std::vector<std::string_view> split_lines(std::string_view text);

std::string join(const std::vector<std::string>& items, const std::string& separator);

// The whole token, white space around it allowed, as a finite number
bool parse_number(std::string_view text, double& value);

// Number with a fixed count of decimals, as the reports print it
std::string fixed(double value, int digits);

// Nine significant digits, as decks and messages carry values
std::string number(double value);

}  // namespace kaptra::text
