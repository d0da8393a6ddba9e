#include "spice/process.h"

#include <fcntl.h>
#include <pthread.h>
#include <sys/resource.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <csignal>
#include <cstdio>
#include <mutex>

#include "error.h"
#include "text.h"

namespace kaptra::spice::process {

namespace {

// A slot holds 0 when free, -1 while its owner forks, and the child's pid while it runs. The signal
// handler reads the slots, so they must be lock-free atomics.
static_assert(std::atomic<pid_t>::is_always_lock_free);
constexpr pid_t slot_free = 0;
constexpr pid_t slot_forking = -1;
std::atomic<pid_t> children[max_children] = {};
std::atomic<bool> stopping{false};

// The handler sets stopping before it reads the slots, and a claim checks stopping after it takes
// its slot. So either the handler sees the claim, or the claim sees stopping and forks nothing.
int claim_slot() {
    for (int slot = 0; slot < max_children; ++slot) {
        pid_t free = slot_free;
        if (!children[slot].compare_exchange_strong(free, slot_forking))
            continue;
        if (stopping.load()) {
            children[slot].store(slot_free);
            throw Error("kaptra is stopping on a signal, no ngspice process is started");
        }
        return slot;
    }
    throw Error("cannot start another ngspice process, " + std::to_string(max_children) + " run already");
}

extern "C" void stop_children(int signal_number) {
    const int saved_errno = errno;
    stopping.store(true);
    for (auto& slot : children) {
        // A slot stays at -1 only for a fork in another thread, because the owner blocks both
        // signals from the claim to the pid store. The wait cannot hang on a lock of ours, because
        // worker threads keep both signals blocked (BlockStopSignals).
        pid_t pid = slot.load();
        while (pid == slot_forking)
            pid = slot.load();
        if (pid > 0)
            kill(pid, SIGTERM);
    }
    struct sigaction action = {};
    action.sa_handler = SIG_DFL;
    sigemptyset(&action.sa_mask);
    sigaction(signal_number, &action, nullptr);
    raise(signal_number);
    errno = saved_errno;
}

// Handlers in place
std::mutex guard_mutex;
int guard_count = 0;
struct sigaction old_interrupt;
struct sigaction old_terminate;
bool replaced_interrupt = false;
bool replaced_terminate = false;

bool replace_handler(int signal_number, struct sigaction& old) {
    // A signal ignored on entry stays ignored (a background job of a script ignores SIGINT), because
    // our handler would otherwise turn it into a fatal one.
    if (sigaction(signal_number, nullptr, &old) != 0 || old.sa_handler == SIG_IGN)
        return false;
    struct sigaction action = {};
    action.sa_handler = stop_children;
    sigemptyset(&action.sa_mask);
    sigaddset(&action.sa_mask, SIGINT);
    sigaddset(&action.sa_mask, SIGTERM);
    return sigaction(signal_number, &action, nullptr) == 0;
}

std::string shell_quote(const std::string& word) {
    std::string quoted = "'";
    for (char c : word) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

}  // namespace

StopChildrenOnSignal::StopChildrenOnSignal() {
    std::lock_guard<std::mutex> lock(guard_mutex);
    if (guard_count++ > 0)
        return;
    replaced_interrupt = replace_handler(SIGINT, old_interrupt);
    replaced_terminate = replace_handler(SIGTERM, old_terminate);
}

StopChildrenOnSignal::~StopChildrenOnSignal() {
    std::lock_guard<std::mutex> lock(guard_mutex);
    if (--guard_count > 0)
        return;
    if (replaced_interrupt)
        sigaction(SIGINT, &old_interrupt, nullptr);
    if (replaced_terminate)
        sigaction(SIGTERM, &old_terminate, nullptr);
}

BlockStopSignals::BlockStopSignals() {
    sigset_t stop_signals;
    sigemptyset(&stop_signals);
    sigaddset(&stop_signals, SIGINT);
    sigaddset(&stop_signals, SIGTERM);
    pthread_sigmask(SIG_BLOCK, &stop_signals, &old_mask_);
}

BlockStopSignals::~BlockStopSignals() {
    pthread_sigmask(SIG_SETMASK, &old_mask_, nullptr);
}

Exit run_ngspice(const fs::path& folder, const std::string& program) {
    // Everything the child touches is prepared before fork, because only async-signal-safe calls
    // are allowed between fork and exec in a threaded process.
    const std::string folder_text = folder.string();
    const char* argv[] = {"sh", "-c", "exec \"$0\" -b deck.sp", program.c_str(), nullptr};
    struct sigaction default_action = {};
    default_action.sa_handler = SIG_DFL;
    sigemptyset(&default_action.sa_mask);
    sigset_t stop_signals;
    sigset_t old_mask;
    sigemptyset(&stop_signals);
    sigaddset(&stop_signals, SIGINT);
    sigaddset(&stop_signals, SIGTERM);

    // claim, fork and store with both signals blocked
    pthread_sigmask(SIG_BLOCK, &stop_signals, &old_mask);
    int slot;
    try {
        slot = claim_slot();
    } catch (...) {
        pthread_sigmask(SIG_SETMASK, &old_mask, nullptr);
        throw;
    }
    const pid_t pid = fork();
    if (pid == 0) {
        // The child must not run our handler, because its copy of the slots shows this fork under
        // way for ever. SIGTERM must also end ngspice when kaptra was started with it ignored.
        struct sigaction interrupt;
        if (sigaction(SIGINT, nullptr, &interrupt) == 0 && interrupt.sa_handler == stop_children)
            sigaction(SIGINT, &default_action, nullptr);
        sigaction(SIGTERM, &default_action, nullptr);
        pthread_sigmask(SIG_UNBLOCK, &stop_signals, nullptr);
        if (chdir(folder_text.c_str()) != 0)
            _exit(126);
        const int log = open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        const int input = open("/dev/null", O_RDONLY);
        if (log < 0 || input < 0)
            _exit(126);
        dup2(input, 0);
        dup2(log, 1);
        dup2(log, 2);
        execv("/bin/sh", const_cast<char* const*>(argv));
        _exit(127);
    }
    children[slot].store(pid < 0 ? slot_free : pid);
    pthread_sigmask(SIG_SETMASK, &old_mask, nullptr);
    if (pid < 0)
        throw Error("cannot fork to run " + program + " in " + folder_text);

    // We wait for the exit without reaping first and free the slot before the pid can be reused, so
    // the handler never signals a stranger.
    siginfo_t info = {};
    int waited;
    do
        waited = waitid(P_PID, pid, &info, WEXITED | WNOWAIT);
    while (waited < 0 && errno == EINTR);
    children[slot].store(slot_free);

    // The shell execs ngspice in its own process, so this usage is ngspice's. It also holds the CPU
    // of any child that ngspice waited for, such as a shell command of its control block.
    int status = 0;
    struct rusage usage = {};
    pid_t reaped;
    do
        reaped = wait4(pid, &status, 0, &usage);
    while (reaped < 0 && errno == EINTR);
    if (waited < 0 || reaped < 0)
        throw Error("lost the " + program + " process running in " + folder_text);

    // whole microseconds, so the value prints and reads back exactly
    const long long microseconds =
        (static_cast<long long>(usage.ru_utime.tv_sec) + usage.ru_stime.tv_sec) * 1000000LL +
        usage.ru_utime.tv_usec + usage.ru_stime.tv_usec;
    Exit result;
    result.cpu_seconds = static_cast<double>(microseconds) / 1e6;
    if (WIFEXITED(status))
        result.status = WEXITSTATUS(status);
    else if (WIFSIGNALED(status))
        result.status = 128 + WTERMSIG(status);
    else
        result.status = 255;
    return result;
}

std::string read_version(const std::string& program) {
    const std::string command = shell_quote(program) + " -v 2>&1 </dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw Error("cannot start ngspice with \"" + command + "\"");
    std::string output;
    char buffer[4096];
    size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
        output.append(buffer, count);
    const int status = pclose(pipe);

    const std::string printed(text::trim(output));
    if (status != 0)
        throw Error("cannot start ngspice with \"" + program + " -v\" (status " + std::to_string(status) +
                    "): " + printed);
    for (const auto line : text::split_lines(output))
        if (line.find("ngspice") != std::string_view::npos)
            return std::string(text::trim(line));
    throw Error("\"" + program + " -v\" printed no ngspice version line: " + printed);
}

}  // namespace kaptra::spice::process
