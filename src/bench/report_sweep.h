#pragma once

#include <string>
#include <vector>

#include "bench/arc.h"
#include "bench/kit_tables.h"

namespace kaptra::bench {

// Every edge and glitch arc of the configured nets at the report's slew and ratio, at one corner
struct CornerRecords {
    std::string corner;
    double slew = 0, ratio = 0;
    std::vector<EdgeRecord> edges;
    std::vector<GlitchRecord> glitches;
    std::vector<Failure> failures;
    std::vector<std::string> out_of_reach;  // grounded points whose node capacitance is not positive
    std::vector<DriverArc> driver_arcs;     // each driver with a lumped load beside the kit's table
    int runs = 0;
};

// References with grounded runs at k = 0, 1 and 2 and the glitch sweeps, then the searched extremes
// of each arc, then grounded runs at the searched factors where the node capacitance stays positive
CornerRecords run_report(Bench& bench);

// Direct extreme of one arc over its window; every evaluated run is kept in the arc's sweep
void search_arc(Bench& bench, const EdgeRecord& edge, ArcRecord& arc);

// Runs a step of the report expects, before any grounded run at a factor is dropped as out of reach
int report_run_count(const config::Config& config);

}  // namespace kaptra::bench
