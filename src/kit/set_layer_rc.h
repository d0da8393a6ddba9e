#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "kit/layer_rc.h"

namespace kaptra::kit {

namespace fs = std::filesystem;

// set_layer_rc -layer NAME -resistance R -capacitance C lines of OpenROAD's setRC.tcl
// (R in kOhm/um, C in fF/um; -via lines are skipped). Error on an unparsed set_layer_rc line or a negative value.
std::map<std::string, LayerRC> read_set_layer_rc(const fs::path& tcl);
std::map<std::string, LayerRC> parse_set_layer_rc(const std::string& text, const std::string& source_name);

}  // namespace kaptra::kit
