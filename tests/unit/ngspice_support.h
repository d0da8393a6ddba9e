#pragma once

// Second checks that run a deck through ngspice directly and read its .meas results

#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>
#include <string>

#include "error.h"
#include "files.h"

namespace kaptra::testing {

// Runs deck in folder with the given .spiceinit and returns ngspice's log
inline std::string run_ngspice_in(const std::filesystem::path& folder, const std::string& spiceinit,
                                  const std::string& deck) {
    std::filesystem::create_directories(folder);
    files::write(folder / ".spiceinit", spiceinit);
    files::write(folder / "deck.sp", deck);
    std::string command = "cd '" + folder.string() + "' && ngspice -b deck.sp > run.log 2>&1";
    if (std::system(command.c_str()) != 0) throw Error("ngspice failed in " + folder.string());
    return files::read(folder / "run.log", "ngspice log");
}

inline double meas_value(const std::string& log, const std::string& name) {
    std::regex pattern("^" + name + "\\s*=\\s*([-+0-9.eE]+)", std::regex::multiline | std::regex::icase);
    std::smatch match;
    if (!std::regex_search(log, match, pattern)) throw Error("no .meas result " + name + " in the log");
    return std::stod(match[1]);
}

// Times and levels for a .meas line, with more digits than the deck writer's nine
inline std::string spice_number(double value) {
    std::ostringstream out;
    out.precision(12);
    out << value;
    return out.str();
}

}  // namespace kaptra::testing
