#pragma once

#include <map>
#include <string>
#include <vector>

namespace kaptra::kit {

// One transistor of a prepared cell, its terminals given as the cell's electrical nets
struct Transistor {
    std::string name;          // NM3
    bool pmos = false;
    std::string drain, gate, source, bulk;   // net names
    std::vector<std::string> nodes;          // drain, gate, source and bulk node names as written
    std::string line;          // the instance line as prepared, terminals on their own node names
};

// A prepared cell as electrical nets. Every node that the parasitic subcircuit of one net (PM_CELL%NET)
// joins belongs to that net, and a port is the net of its own name. VDD and VSS are the rails.
struct CellGraph {
    std::string cell;
    std::vector<std::string> ports;
    std::vector<Transistor> transistors;
    std::map<std::string, std::string> net_of_node;           // every node of the cell to its net
    std::map<std::string, std::vector<std::string>> nodes_of_net;
    std::string node_for(const std::string& net) const;       // one node of the net to probe or bring out
    bool rail(const std::string& net) const;
};

// Error naming the cell when the prepared text does not hold it, a transistor line cannot be read, or a
// body line is neither a transistor, a PM_ net of this cell nor a cc_ coupling capacitor
CellGraph read_cell_graph(const std::string& prepared_text, const std::string& cell);

// A channel-connected group that a pin drives: the transistors reached from those whose gate is on the
// pin, through drains and sources other than the rails, never through a transistor that the settled
// levels hold off (an NMOS gate at VSS or a PMOS gate at VDD, within a tenth of the supply)
struct StageGroup {
    std::vector<std::string> transistors;   // names, in netlist order
    std::string output;                     // the group's one channel net that is a gate elsewhere
    std::vector<std::string> side_inputs;   // gate nets of the group other than the pin
    std::vector<std::string> internal;      // channel nets other than the output (stack nodes)
};

// Groups that pin drives, with levels the settled voltage of every net of the cell. Error naming the
// cell and pin when the pin drives no gate, a group has no output or more than one, or a side input has
// no settled level.
std::vector<StageGroup> pin_groups(const CellGraph& cell, const std::string& pin,
                                   const std::map<std::string, double>& levels, double vdd);

// Gate nets of the transistors whose drain or source is on the output pin's net; Error naming the cell
// and pin when there is none
std::vector<std::string> output_stage_gates(const CellGraph& cell, const std::string& output);

// Copy of the cell's .subckt named new_name, with the given nets brought out as extra ports after the
// cell's own (each through its node_for node). The body is copied as it is and still calls the shared PM_
// subcircuits. Error naming the cell for an unknown net, a net that is already a port or a net listed twice.
std::string port_copy(const std::string& prepared_text, const CellGraph& cell, const std::string& new_name,
                      const std::vector<std::string>& nets);

}  // namespace kaptra::kit
