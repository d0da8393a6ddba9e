#pragma once

#include <filesystem>
#include <string>

namespace kaptra::kit {

namespace fs = std::filesystem;

// Value of an environment variable; Error naming the variable when unset or empty
std::string require_env(const std::string& name);

// Environment variable read as one finite number with nothing after it; Error naming the variable and text
double require_env_number(const std::string& name);

// Expands $PDK_ROOT, $FLOW_HOME and ${NAME} from the environment (each must be set),
// and {PROCESS} / {process} from the argument when it is not empty
std::string expand_path(const std::string& pattern, const std::string& process = "");

// Error "<what>: <path> does not exist" unless it is a regular file
void require_file(const fs::path& path, const std::string& what);

// Path with a leading $PDK_ROOT or $FLOW_HOME folder written as the variable (the deeper one when both
// match), for reports
std::string portable(const std::string& path);

}  // namespace kaptra::kit
