#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "config/config.h"
#include "kit/liberty_header.h"
#include "kit/netlist.h"
#include "kit/wire.h"

namespace kaptra::kit {

namespace fs = std::filesystem;

// What every bench takes from the kit at one corner, whatever its deck template
struct Context {
    config::Corner corner;
    std::string setup;   // include lines for models, temperature and cells
    std::map<std::string, Subcircuit> cells;
    LibertyHeader thresholds;
    WireSource wire;
    const LayerRC& layer(const config::Net& net) const;
    double line_capacitance(const config::Net& net) const;   // Cint L of the net's whole line
};

// Error naming the kit when its folder (kit.root) is not on this machine
void require_kit(const config::Kit& kit);

// Our own runs: the kit's models and a prepared copy of the cells under kit_dir
Context own_context(const config::Config& config, const std::string& corner, const fs::path& kit_dir);

// Runs under signoff: $SIGNOFF_HEADER and $SIGNOFF_NETLIST at $SIGNOFF_CORNER, whose $SIGNOFF_VDD and
// $SIGNOFF_TEMP must agree with the configuration
Context signoff_context(const config::Config& config);

// Lines that kaptra kit prints: thresholds, prepared cells, wire source and each net's layer values
std::string describe(const Context& context, const config::Config& config);

// Error naming the net, the cell and the pin for every driver, receiver or aggressor pin that the cell lacks,
// and naming the net, the cell and the netlist for a cell that is not in cells
void check_pins(const config::Config& config, const std::map<std::string, Subcircuit>& cells,
                const std::string& netlist = "the cell netlist");

std::string own_setup(const std::string& models, double temp, const std::string& cells);
std::string signoff_setup(const std::string& header, const std::string& netlist);

}  // namespace kaptra::kit
