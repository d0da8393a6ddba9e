#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace kaptra::kit {

namespace fs = std::filesystem;

// Environment and paths

// Value of an environment variable; throws Error naming the variable when unset or empty
std::string require_env(const std::string& name);

// Expands $PDK_ROOT, $FLOW_HOME and ${NAME} from the environment (each must be set),
// and {PROCESS} / {process} from the argument when it is not empty
std::string expand_path(const std::string& pattern, const std::string& process = "");

// Throws Error naming the file ("<what>: <path> does not exist") unless it is a regular file
void require_file(const fs::path& path, const std::string& what);

// Netlist preparation

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
};

struct PreparedCells {
    std::string text;                           // .subckt blocks, PM_ ones first, ready to .include
    std::map<std::string, Subcircuit> cells;    // the requested cells with their port order
};

// Copies only the named cells and their PM_ parasitic subcircuits from the kit's HSPICE .sp netlist.
// Continuation lines are joined, device instances (lines starting with M) are renamed to start
// with N and lose their W= parameter. Throws Error naming each cell that is not in the file.
PreparedCells prepare_cells(const fs::path& netlist, const std::vector<std::string>& cells);
PreparedCells prepare_cells_text(const std::string& netlist_text, const std::vector<std::string>& cells,
                                 const std::string& source_name);

// Port lists of every top-level .subckt in an already prepared netlist (signoff's cells.spice)
std::map<std::string, Subcircuit> read_subcircuits(const fs::path& netlist);

// Liberty header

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
};

// Reads the library-level attributes ahead of the first cell group of a Liberty file (plain or .gz
// is not supported: the SEQ libraries are plain). Throws Error naming the file and each missing attribute.
LibertyHeader read_liberty_header(const fs::path& liberty);
LibertyHeader parse_liberty_header(const std::string& text, const std::string& source_name);

// Wire resistance and capacitance

struct LayerRC {
    std::string layer;
    double resistance_ohm_per_um = 0;
    double capacitance_f_per_um = 0;
};

// Routing layers of a technology LEF with RESISTANCE RPERSQ and CAPACITANCE CPERSQDIST (per um from
// WIDTH, plus twice EDGECAPACITANCE). Throws Error naming every routing layer without both values.
std::map<std::string, LayerRC> read_lef_rc(const fs::path& lef);
std::map<std::string, LayerRC> parse_lef_rc(const std::string& text, const std::string& source_name);

// set_layer_rc -layer NAME -resistance R -capacitance C lines of OpenROAD's setRC.tcl
// (R in kOhm/um, C in fF/um; -via lines are skipped). Throws Error on an unparsed set_layer_rc line.
std::map<std::string, LayerRC> read_set_layer_rc(const fs::path& tcl);
std::map<std::string, LayerRC> parse_set_layer_rc(const std::string& text, const std::string& source_name);

}  // namespace kaptra::kit
