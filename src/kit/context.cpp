#include "kit/context.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "error.h"
#include "files.h"
#include "text.h"
#include "kit/paths.h"

namespace kaptra::kit {

namespace {

using text::number;

Context base_context(const config::Config& config, const config::Corner& corner) {
    require_kit(config.kit);
    Context context;
    context.corner = corner;
    context.thresholds = read_liberty_header(expand_path(config.kit.liberty, corner.process));
    context.wire = read_wire(config.kit);
    return context;
}

}  // namespace

void require_kit(const config::Kit& kit) {
    fs::path root = expand_path(kit.root);
    std::error_code code;
    if (!fs::is_directory(root, code))
        throw Error("kit " + kit.name + " (kit.name in config/kit.toml) is not on this machine: " +
                    portable(root.string()) + " is not a folder");
}

double Context::line_capacitance(const config::Net& net) const {
    return layer(net).capacitance_f_per_um * net.length_um;
}

const LayerRC& Context::layer(const config::Net& net) const {
    auto found = wire.layers.find(net.layer);
    if (found == wire.layers.end())
        throw Error("net " + net.name + ": the wire source has no values for layer " + net.layer);
    return found->second;
}

void check_pins(const config::Config& config, const std::map<std::string, Subcircuit>& cells,
                const std::string& netlist) {
    auto require = [&](const std::string& where, const std::string& cell, const std::vector<std::string>& pins) {
        auto found = cells.find(cell);
        if (found == cells.end()) throw Error(where + ": cell " + cell + " is not in " + netlist);
        const std::vector<std::string>& ports = found->second.ports;
        for (const auto& pin : pins)
            if (std::find(ports.begin(), ports.end(), pin) == ports.end())
                throw Error(where + ": cell " + cell + " has no pin " + pin + " (its pins: " + text::join(ports, " ") +
                            ")");
    };
    auto pins_of = [](std::vector<std::string> pins, const std::map<std::string, int>& levels) {
        for (const auto& [pin, level] : levels) pins.push_back(pin);
        return pins;
    };

    for (const auto& net : config.nets) {
        const config::Driver& driver = net.driver;
        std::vector<std::string> pins = {driver.input, driver.output};
        if (!driver.data.empty()) pins.push_back(driver.data);
        require("net " + net.name + " driver", driver.cell, pins_of(pins, driver.ties));
        for (const auto& receiver : net.receivers)
            require("net " + net.name + " receiver", receiver.cell,
                    pins_of(pins_of({receiver.pin}, receiver.ties), receiver.pulses));
    }
    require("aggressor", config.aggressor.cell, {config.aggressor.input, config.aggressor.output});
}

std::string own_setup(const std::string& models, double temp, const std::string& cells) {
    return ".include " + models + "\n.temp " + number(temp) + "\n.include " + cells;
}

std::string signoff_setup(const std::string& header, const std::string& netlist) {
    return ".include " + header + "\n.include " + netlist;
}

Context own_context(const config::Config& config, const std::string& corner_name, const fs::path& kit_dir) {
    const config::Corner& corner = config.kit.corner(corner_name);
    Context context = base_context(config, corner);

    fs::path netlist = expand_path(config.kit.netlist);
    require_file(netlist, "cell netlist");
    PreparedCells prepared = prepare_cells(netlist, config.cells());
    fs::path cells = fs::absolute(kit_dir / "cells.sp");
    files::write_if_changed(cells, "* cells prepared by kaptra from " + netlist.string() + "\n" + prepared.text);
    context.cells = prepared.cells;
    check_pins(config, context.cells);

    fs::path models = expand_path(config.kit.models, corner.process);
    require_file(models, "device models");
    context.setup = own_setup(models.string(), corner.temp, cells.string());
    return context;
}

Context signoff_context(const config::Config& config) {
    std::string corner_name = require_env("SIGNOFF_CORNER");
    const config::Corner& corner = config.kit.corner(corner_name);
    double vdd = require_env_number("SIGNOFF_VDD");
    double temp = require_env_number("SIGNOFF_TEMP");
    if (std::fabs(vdd - corner.vdd) > 1e-9 || std::fabs(temp - corner.temp) > 1e-9)
        throw Error("signoff corner " + corner_name + " has VDD " + number(vdd) + " V and " + number(temp) +
                    " C, config/kit.toml has " + number(corner.vdd) + " V and " + number(corner.temp) + " C");
    Context context = base_context(config, corner);

    fs::path header = require_env("SIGNOFF_HEADER");
    fs::path netlist = require_env("SIGNOFF_NETLIST");
    require_file(header, "signoff header");
    require_file(netlist, "signoff netlist");
    context.cells = read_subcircuits(netlist);
    check_pins(config, context.cells, "signoff netlist " + netlist.string());
    context.setup = signoff_setup(header.string(), netlist.string());
    return context;
}

std::string describe(const Context& context, const config::Config& config) {
    const LibertyHeader& header = context.thresholds;
    const std::string& name = context.corner.name;
    std::ostringstream out;
    out << name << ": thresholds in " << header.input_threshold_rise * 100 << "% out "
        << header.output_threshold_rise * 100 << "% slew " << header.slew_lower_rise * 100 << "-"
        << header.slew_upper_rise * 100 << "% derate " << header.slew_derate << ", " << context.cells.size()
        << " cells prepared\n";
    out << name << ": " << context.wire.statement << "\n";
    for (const auto& net : config.nets) {
        const LayerRC& layer = context.layer(net);
        out << name << ": " << net.name << " on " << net.layer << ", " << layer.resistance_ohm_per_um << " ohm/um, "
            << layer.capacitance_f_per_um * 1e15 << " fF/um\n";
    }
    return out.str();
}

}  // namespace kaptra::kit
