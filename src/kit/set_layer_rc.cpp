#include "kit/set_layer_rc.h"

#include <algorithm>

#include "error.h"
#include "files.h"
#include "text.h"

namespace kaptra::kit {

using text::parse_number;
using text::split_lines;
using text::split_words;
using text::trim;

std::map<std::string, LayerRC> parse_set_layer_rc(const std::string& text, const std::string& source_name) {
    std::map<std::string, LayerRC> result;
    auto lines = split_lines(text);

    for (size_t n = 0; n < lines.size(); ++n) {
        size_t line_number = n + 1;
        std::string command(trim(lines[n]));
        while (!command.empty() && command.back() == '\\' && n + 1 < lines.size()) {
            command.pop_back();
            command += ' ';
            command += trim(lines[++n]);
        }
        command = std::string(trim(std::string_view(command).substr(0, command.find(';'))));

        auto words = split_words(command);
        if (words.empty() || words[0] != "set_layer_rc") continue;
        if (std::find(words.begin(), words.end(), "-via") != words.end()) continue;

        auto fail = [&](const std::string& why) {
            return Error(source_name + ":" + std::to_string(line_number) + ": " + why + ": " + command);
        };

        std::string layer;
        double resistance = 0, capacitance = 0;
        bool has_resistance = false, has_capacitance = false;
        for (size_t i = 1; i < words.size(); i += 2) {
            if (i + 1 >= words.size()) throw fail("option " + std::string(words[i]) + " has no value");
            std::string_view option = words[i], value = words[i + 1];
            if (option == "-layer") {
                layer = std::string(value);
            } else if (option == "-resistance") {
                if (!parse_number(value, resistance)) throw fail("resistance is not a number");
                has_resistance = true;
            } else if (option == "-capacitance") {
                if (!parse_number(value, capacitance)) throw fail("capacitance is not a number");
                has_capacitance = true;
            } else {
                throw fail("unknown option " + std::string(option));
            }
        }
        if (layer.empty()) throw fail("set_layer_rc without -layer or -via");
        if (!has_resistance || !has_capacitance) throw fail("set_layer_rc needs both -resistance and -capacitance");
        if (resistance < 0) throw fail("resistance is negative");
        if (capacitance < 0) throw fail("capacitance is negative");

        // kOhm/um and fF/um in the file
        result[layer] = LayerRC{layer, resistance * 1e3, capacitance * 1e-15};
    }

    if (result.empty()) throw Error(source_name + ": no set_layer_rc -layer lines");
    return result;
}

std::map<std::string, LayerRC> read_set_layer_rc(const fs::path& tcl) {
    return parse_set_layer_rc(files::read(tcl, "set_layer_rc file"), tcl.string());
}

}  // namespace kaptra::kit
