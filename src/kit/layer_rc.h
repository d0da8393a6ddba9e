#pragma once

#include <string>

namespace kaptra::kit {

struct LayerRC {
    std::string layer;
    double resistance_ohm_per_um = 0;
    double capacitance_f_per_um = 0;
};

}  // namespace kaptra::kit
