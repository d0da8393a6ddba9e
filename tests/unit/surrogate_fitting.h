#pragma once

// A bench over the repository's configuration at tt, for tests that fit surrogate arcs from ngspice runs

#include <cstdlib>
#include <filesystem>
#include <memory>

#include "bench/bench.h"
#include "config/config.h"
#include "kit/context.h"
#include "support.h"

namespace kaptra::testing {

// Everything an arc is fitted from, in one owner so that a test can destroy all of it. Runs go to a
// folder of this process, and results to a cache in the build folder that every test process shares,
// so a case that one test has run is read back by the next. One ngspice worker each, because ctest
// runs several test processes side by side.
struct SurrogateBench {
    std::filesystem::path folder;
    std::unique_ptr<config::Config> config;
    std::unique_ptr<spice::Runner> runner;
    std::unique_ptr<bench::Bench> bench;

    SurrogateBench() {
        config = std::make_unique<config::Config>(config::load(source_dir()));
        char pattern[] = "/tmp/kaptra-surrogate-XXXXXX";
        folder = mkdtemp(pattern);
        spice::RunnerOptions options =
            bench::runner_options(*config, folder / "runs", kaptra_binary().parent_path() / "surrogate-test-cache");
        options.progress = false;
        options.workers = 1;
        runner = std::make_unique<spice::Runner>(options);
        bench = std::make_unique<bench::Bench>(
            *config, bench::coupled_net_context(*config, kit::own_context(*config, "tt", folder / "kit")), *runner,
            true);
    }
    ~SurrogateBench() {
        bench.reset();
        runner.reset();
        config.reset();
        std::error_code ignored;
        std::filesystem::remove_all(folder, ignored);
    }
    SurrogateBench(const SurrogateBench&) = delete;
    SurrogateBench& operator=(const SurrogateBench&) = delete;
};

}  // namespace kaptra::testing
