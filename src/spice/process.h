#pragma once

#include <signal.h>

#include <filesystem>
#include <string>

namespace kaptra::spice::process {

namespace fs = std::filesystem;

struct Exit {
    int status = 0;           // exit status, or 128 + signal number when the process was killed
    double cpu_seconds = 0;   // user plus system CPU of the process, whole microseconds
};

// Runs "program -b deck.sp" inside folder with stdout and stderr in run.log
Exit run_ngspice(const fs::path& folder, const std::string& program);

// The version line of "program -v"
std::string read_version(const std::string& program);

// While one of these lives, SIGINT and SIGTERM first send SIGTERM to every ngspice process started by
// run_ngspice, then end kaptra with the default action. The last one to go restores the old handlers.
class StopChildrenOnSignal {
public:
    StopChildrenOnSignal();
    ~StopChildrenOnSignal();
    StopChildrenOnSignal(const StopChildrenOnSignal&) = delete;
    StopChildrenOnSignal& operator=(const StopChildrenOnSignal&) = delete;
};

// Threads started while one of these lives inherit SIGINT and SIGTERM blocked. The handler then runs
// only in a thread that unblocks them, and so never in one that holds a lock which fork needs.
class BlockStopSignals {
public:
    BlockStopSignals();
    ~BlockStopSignals();
    BlockStopSignals(const BlockStopSignals&) = delete;
    BlockStopSignals& operator=(const BlockStopSignals&) = delete;

private:
    sigset_t old_mask_;
};

// How many ngspice processes can run at once in one kaptra process
constexpr int max_children = 64;

}  // namespace kaptra::spice::process
