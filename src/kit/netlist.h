#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace kaptra::kit {

namespace fs = std::filesystem;

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
};

struct PreparedCells {
    std::string text;                           // .subckt blocks, PM_ ones first, ready to .include
    std::map<std::string, Subcircuit> cells;    // the requested cells with their port order
};

// Copies only the named cells and their PM_ parasitic subcircuits from the kit's HSPICE .sp netlist.
// Continuation lines are joined, and device instances (M lines) are renamed to start with N and lose
// their W= parameter. Error naming each cell that is not in the file.
PreparedCells prepare_cells(const fs::path& netlist, const std::vector<std::string>& cells);
PreparedCells prepare_cells_text(const std::string& netlist_text, const std::vector<std::string>& cells,
                                 const std::string& source_name);

// Port lists of every top-level .subckt in an already prepared netlist (signoff's cells.spice)
std::map<std::string, Subcircuit> read_subcircuits(const fs::path& netlist);

}  // namespace kaptra::kit
