#pragma once

#include <filesystem>
#include <string>

#include "spice/measure.h"

namespace kaptra::kit {

namespace fs = std::filesystem;

struct LibertyHeader {
    // fractions of the supply, 0.5 for 50%
    double input_threshold_rise = 0, input_threshold_fall = 0;
    double output_threshold_rise = 0, output_threshold_fall = 0;
    double slew_lower_rise = 0, slew_upper_rise = 0;
    double slew_lower_fall = 0, slew_upper_fall = 0;
    double slew_derate = 0;
    double time_unit_s = 0;        // "1ps" -> 1e-12
    double capacitance_unit_f = 0; // capacitive_load_unit (1,ff) -> 1e-15
    double voltage_unit_v = 0;     // "1V" -> 1
    double nom_voltage = 0;
    double nom_temperature = 0;

    double input_threshold(spice::Edge edge) const;
    double output_threshold(spice::Edge edge) const;
    double slew_lower(spice::Edge edge) const;
    double slew_upper(spice::Edge edge) const;
};

// Library-level attributes ahead of the first cell group of a plain (not gzipped) Liberty file.
// Error naming the file and each missing or garbled attribute; a threshold outside 0 to 100%, a lower slew
// threshold not below the upper one and an attribute given twice with other values count as garbled.
LibertyHeader read_liberty_header(const fs::path& liberty);
LibertyHeader parse_liberty_header(const std::string& text, const std::string& source_name);

}  // namespace kaptra::kit
