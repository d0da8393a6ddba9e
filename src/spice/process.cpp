#include "spice/process.h"

#include <fcntl.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdio>

#include "error.h"
#include "text.h"

namespace kaptra::spice::process {

namespace {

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

int run_ngspice(const fs::path& folder, const std::string& program) {
    // Everything the child touches is prepared before fork, because only async-signal-safe calls
    // are allowed between fork and exec in a threaded process.
    const std::string folder_text = folder.string();
    const char* argv[] = {"sh", "-c", "exec \"$0\" -b deck.sp", program.c_str(), nullptr};

    const pid_t pid = fork();
    if (pid < 0)
        throw Error("cannot fork to run " + program + " in " + folder_text);
    if (pid == 0) {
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

    int status = 0;
    while (waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR)
            throw Error("lost the " + program + " process running in " + folder_text);
    }
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    if (WIFSIGNALED(status))
        return 128 + WTERMSIG(status);
    return 255;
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
