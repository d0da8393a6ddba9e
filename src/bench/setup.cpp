#include "bench/setup.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "error.h"

namespace kaptra::bench {

namespace {

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

DeckContext base_context(const config::Config& config, const config::Corner& corner, std::string* wire_statement) {
    DeckContext context;
    context.corner = corner;
    context.thresholds = kit::read_liberty_header(kit::expand_path(config.kit.liberty, corner.process));
    WireSource wire = read_wire(config.kit);
    context.wires = wire.layers;
    if (wire_statement) *wire_statement = wire.statement;
    context.timing = config.bench.timing;
    context.aggressor = config.aggressor;
    context.deck_template = read_text(config.root / "decks/coupled_net.sp");
    return context;
}

// Paths in reports name the kit variables, not this machine's folders
std::string portable(const std::string& path) {
    std::string text = path;
    for (const char* name : {"PDK_ROOT", "FLOW_HOME"}) {
        const char* value = std::getenv(name);
        if (!value || !*value) continue;
        std::string prefix = value;
        if (text.compare(0, prefix.size(), prefix) == 0) text = std::string("$") + name + text.substr(prefix.size());
    }
    return text;
}

}  // namespace

WireSource read_wire(const config::Kit& kit) {
    WireSource source;
    fs::path lef = kit::expand_path(kit.tech_lef);
    if (kit.wire_source == "tech_lef") {
        source.layers = kit::read_lef_rc(lef);
        source.statement = "wire values come from the technology LEF " + portable(lef.string());
        return source;
    }
    std::string reason;
    try {
        kit::read_lef_rc(lef);
        reason = "although the technology LEF has values";
    } catch (const Error& error) {
        reason = "because the technology LEF " + portable(lef.string()) + " has no RESISTANCE or CAPACITANCE on its routing layers";
    }
    fs::path tcl = kit::expand_path(kit.set_layer_rc);
    source.layers = kit::read_set_layer_rc(tcl);
    source.statement = "wire values come from set_layer_rc in " + portable(tcl.string()) +
                       ", which config/kit.toml names, " + reason;
    return source;
}

DeckContext own_context(const config::Config& config, const std::string& corner_name, const fs::path& kit_dir,
                        std::string* wire_statement) {
    const config::Corner& corner = config.kit.corner(corner_name);
    DeckContext context = base_context(config, corner, wire_statement);

    fs::path netlist = kit::expand_path(config.kit.netlist);
    kit::require_file(netlist, "cell netlist");
    kit::PreparedCells prepared = kit::prepare_cells(netlist, config.cells());
    fs::create_directories(kit_dir);
    fs::path cells = fs::absolute(kit_dir / "cells.sp");
    std::string header = "* cells prepared by kaptra from " + netlist.string() + "\n";
    std::string text = header + prepared.text;
    bool same = fs::exists(cells) && read_text(cells) == text;
    if (!same) {
        fs::path temporary = cells;
        temporary += ".tmp";
        std::ofstream(temporary) << text;
        fs::rename(temporary, cells);
    }
    context.cells = prepared.cells;

    fs::path models = kit::expand_path(config.kit.models, corner.process);
    kit::require_file(models, "device models");
    context.setup = own_setup(models.string(), corner.temp, cells.string());
    return context;
}

DeckContext signoff_context(const config::Config& config, std::string* wire_statement) {
    std::string corner_name = kit::require_env("SIGNOFF_CORNER");
    const config::Corner& corner = config.kit.corner(corner_name);
    double vdd = std::stod(kit::require_env("SIGNOFF_VDD"));
    double temp = std::stod(kit::require_env("SIGNOFF_TEMP"));
    if (std::fabs(vdd - corner.vdd) > 1e-9 || std::fabs(temp - corner.temp) > 1e-9)
        throw Error("signoff corner " + corner_name + " has VDD " + std::to_string(vdd) + " V and " +
                    std::to_string(temp) + " C, config/kit.toml has " + std::to_string(corner.vdd) + " V and " +
                    std::to_string(corner.temp) + " C");
    DeckContext context = base_context(config, corner, wire_statement);
    fs::path header = kit::require_env("SIGNOFF_HEADER");
    fs::path netlist = kit::require_env("SIGNOFF_NETLIST");
    kit::require_file(header, "signoff header");
    kit::require_file(netlist, "signoff netlist");
    context.cells = kit::read_subcircuits(netlist);
    for (const auto& cell : config.cells())
        if (!context.cells.count(cell)) throw Error("signoff netlist " + netlist.string() + " has no cell " + cell);
    context.setup = signoff_setup(header.string(), netlist.string());
    return context;
}

spice::RunnerOptions runner_options(const config::Config& config, const fs::path& run_root, const fs::path& cache_dir) {
    spice::RunnerOptions options;
    options.workers = config.bench.workers;
    options.run_root = run_root;
    options.cache_dir = cache_dir;
    options.osdi = kit::expand_path(config.kit.osdi);
    kit::require_file(options.osdi, "OSDI library");
    return options;
}

}  // namespace kaptra::bench
