#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "kit/layer_rc.h"

namespace kaptra::kit {

namespace fs = std::filesystem;

// Routing layers of a technology LEF with RESISTANCE RPERSQ and CAPACITANCE CPERSQDIST (per um from
// WIDTH, plus twice EDGECAPACITANCE). Error naming every routing layer without both values or with a negative
// one, and a LAYER without its END line.
std::map<std::string, LayerRC> read_lef_rc(const fs::path& lef);
std::map<std::string, LayerRC> parse_lef_rc(const std::string& text, const std::string& source_name);

}  // namespace kaptra::kit
