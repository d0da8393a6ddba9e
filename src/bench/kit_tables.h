#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "bench/deck.h"
#include "bench/measure.h"
#include "config/config.h"
#include "kit/context.h"
#include "kit/liberty_tables.h"
#include "spice/spice.h"

namespace kaptra::bench {

namespace fs = std::filesystem;

// One driver arc with a lumped load, beside the kit's NLDM table of the same arc
struct DriverArc {
    const config::Net* net = nullptr;
    Edge edge = Edge::rise;          // driver output edge
    Edge input_edge = Edge::rise;
    double slew = 0;                 // input slew
    double line_cap = 0;             // whole-line Cint L
    double pin_cap = 0;              // the receivers' Liberty pin capacitance, every copy counted
    DriverTiming simulated;
    kit::Lookup table_delay, table_transition;
    std::string table_source;        // file and line of the timing group

    double load() const { return line_cap + pin_cap; }
    double delay_error() const;      // (simulated - table) / table
    double transition_error() const;
    std::string name() const;        // q_dffl DFFLQNx2_ASAP7_75t_R CLK fall to QN rise
};

// Median of the absolute delay and transition errors, each arc giving two; Error when there is no arc
double median_error(const std::vector<DriverArc>& arcs);

// Largest median error of a corner's driver arcs that passes
constexpr double kit_median_limit = 0.25;

// The corner's Liberty files of config/kit.toml (liberty_tables)
std::vector<kit::LibertyTables> read_kit_tables(const config::Config& config, const config::Corner& corner);

// Both edges of every net's driver with the load and the kit's tables looked up, not yet simulated.
// Error naming the cell when no file has it, and the arc when its file has no such arc.
std::vector<DriverArc> driver_arcs(const std::vector<config::Net>& nets, const std::vector<kit::LibertyTables>& tables,
                                   const kit::Context& kit, double slew);

// Simulates every arc's lumped-load deck and stores its delay and transition
void run_driver_arcs(std::vector<DriverArc>& arcs, const DeckContext& context, spice::Runner& runner, bool use_cache);

// Arcs of every net at the configured slew, simulated in one step of the runner with the cache
std::vector<DriverArc> kit_table_step(const config::Config& config, const std::vector<kit::LibertyTables>& tables,
                                      const DeckContext& lumped, spice::Runner& runner);

struct KitTableResult {
    std::string corner;
    std::vector<DriverArc> arcs;
    double median = 0;
    spice::RunnerStats counts;
    double seconds = 0;
    bool passed() const { return median <= kit_median_limit; }
};

// Lumped-load runs of every net's driver at one corner, with our own cells and models
KitTableResult compare_kit_tables(const config::Config& config, const std::string& corner, const fs::path& build_dir,
                                  int workers);

// One line per arc, then the median against its limit
std::string kit_table_lines(const KitTableResult& result);

// The run counts and time, and the file the lines went to
std::string kit_table_end_line(const KitTableResult& result, const fs::path& written);

// kaptra kit-tables at one corner: the lines and the end line to out and into
// build_dir/results/CORNER/kit-tables.txt
KitTableResult report_kit_tables(const config::Config& config, const std::string& corner, const fs::path& build_dir,
                                 int workers, std::ostream& out);

// Largest move of a driver arc's delay, when its edge comes later, that still counts as settled
constexpr double settled_delay_move = 0.1e-12;

// Whether the delay at the later edge lies within settled_delay_move of the delay at the earlier one.
// Error when either delay is not finite.
bool delay_settled(double early, double late);

// One line for each arc whose delay moved by more than settled_delay_move between runs of the same arcs
// with the edge at its configured time (early) and later by later seconds. Error when the two lists do
// not hold the same arcs in the same order.
std::vector<std::string> unsettled_arcs(const std::vector<DriverArc>& early, const std::vector<DriverArc>& late,
                                        double later);

}  // namespace kaptra::bench
