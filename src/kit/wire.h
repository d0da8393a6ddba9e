#pragma once

#include <map>
#include <string>

#include "config/config.h"
#include "kit/layer_rc.h"

namespace kaptra::kit {

// Wire values of every layer and the sentence that says where they came from
struct WireSource {
    std::map<std::string, LayerRC> layers;
    std::string statement;
};

// Reads the technology LEF first. On this kit it has no values, so the set_layer_rc file named by the
// configuration is read instead, and the statement gives the LEF reader's message naming each layer.
WireSource read_wire(const config::Kit& kit);

}  // namespace kaptra::kit
