#pragma once

#include <filesystem>
#include <string>

#include "bench/deck.h"
#include "config/config.h"
#include "spice/spice.h"

namespace kaptra::bench {

namespace fs = std::filesystem;

// Wire values of every layer and the sentence that says where they came from
struct WireSource {
    std::map<std::string, kit::LayerRC> layers;
    std::string statement;
};

// Reads the technology LEF first. On this kit it has no values, so the set_layer_rc file named by the
// configuration is read instead, and the statement says so with the LEF reader's message.
WireSource read_wire(const config::Kit& kit);

// Context for our own runs: the kit's models and a prepared copy of the cells under kit_dir
DeckContext own_context(const config::Config& config, const std::string& corner, const fs::path& kit_dir,
                        std::string* wire_statement = nullptr);

// Context for runs under signoff: $SIGNOFF_HEADER and $SIGNOFF_NETLIST, checked against the corner
DeckContext signoff_context(const config::Config& config, std::string* wire_statement = nullptr);

spice::RunnerOptions runner_options(const config::Config& config, const fs::path& run_root, const fs::path& cache_dir);

}  // namespace kaptra::bench
