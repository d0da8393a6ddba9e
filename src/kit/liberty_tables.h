#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "spice/measure.h"

namespace kaptra::kit {

namespace fs = std::filesystem;

// A value read off a table, with whether the point lay outside its index in either axis
struct Lookup {
    double value = 0;
    bool extrapolated = false;
};

// One NLDM table over input slew and output load, in the library's units
struct Table {
    std::vector<double> slews, loads;         // ascending
    std::vector<std::vector<double>> values;  // values[slew index][load index]
    std::string label;                        // cell, pin, table and file, for messages

    // Bilinear inside the grid. Outside it the nearest interval of each axis is extended linearly and
    // extrapolated is set. Error on a slew or load that is negative or not a finite number.
    Lookup at(double slew, double load) const;
};

// Delay and output transition tables of one arc, in seconds and farads. The slews are those of the
// library, measured between its own slew thresholds and scaled by its slew derate.
struct LibertyArc {
    std::string cell, related_pin, pin, timing_type, timing_sense, when;
    spice::Edge input_edge = spice::Edge::rise, output_edge = spice::Edge::rise;
    // cell_rise and rise_transition for an output rise, cell_fall and fall_transition for a fall
    Table delay, transition;
    double time_unit_s = 0, capacitance_unit_f = 0;
    std::string source;  // file and line of the timing group

    Lookup delay_at(double input_slew_s, double load_f) const;       // seconds
    Lookup transition_at(double input_slew_s, double load_f) const;  // seconds
};

struct LibertyLibrary;

// The cells of one Liberty file, kept as read. Tables are converted to numbers only when an arc asks for
// them, so a garbled table is reported by the arc that uses it.
class LibertyTables {
public:
    // Plain text or gzip, told apart by the content
    static LibertyTables read(const fs::path& liberty);
    static LibertyTables parse(const std::string& text, const std::string& source_name);

    const std::string& source() const;
    double time_unit_s() const;
    double capacitance_unit_f() const;

    bool has_cell(const std::string& cell) const;

    // Pin capacitance in farads for an input edge: rise_capacitance or fall_capacitance where given, else
    // capacitance
    double pin_capacitance(const std::string& cell, const std::string& pin, spice::Edge edge) const;

    // The delay arc from related_pin's input_edge to pin's output_edge with the other inputs held at states
    // (1 or 0). Of the arcs whose edges and sense fit, those with a false when condition are dropped, one with
    // a true condition is taken over one without, and two left of the same kind are an Error.
    LibertyArc arc(const std::string& cell, const std::string& related_pin, const std::string& pin,
                   spice::Edge input_edge, spice::Edge output_edge, const std::map<std::string, int>& states) const;

private:
    std::shared_ptr<const LibertyLibrary> library_;
};

// Value of a Liberty boolean expression (a when condition) with the pins at states. Error naming the
// condition and the pin when a pin is not in states, and naming the condition when it does not parse.
bool liberty_condition(const std::string& condition, const std::map<std::string, int>& states);

}  // namespace kaptra::kit
