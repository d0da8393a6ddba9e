#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace kaptra::kit {

struct LibertyToken {
    enum Kind { Word, String, Punct } kind;
    std::string text;
    int line = 0;                // line the token starts on, from 1
    bool after_newline = false;  // a line break without a \ ahead of it lies between this token and the last
};

// Words, quoted strings and the punctuation ( ) { } : ; , with comments and \ line joins removed.
// With stop_at_first_cell it stops after the first "cell (", so the cell groups are never tokenized.
std::vector<LibertyToken> tokenize_liberty(std::string_view text, bool stop_at_first_cell = false);

// Splits "1ps", "1 ps" or "10mV" into the leading number and the unit, lower case
bool split_quantity(const std::string& text, double& number, std::string& unit);

}  // namespace kaptra::kit
