#pragma once

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "config/config.h"
#include "error.h"
#include "kit/context.h"
#include "kit/liberty_header.h"

namespace kaptra::testing {

inline std::filesystem::path source_dir() { return std::filesystem::path(KAPTRA_SOURCE_DIR); }
inline std::filesystem::path kaptra_binary() { return std::filesystem::path(KAPTRA_BINARY); }

// Inputs we wrote under tests/cases and copies taken from elsewhere under tests/fixtures
inline std::filesystem::path case_path(const std::string& relative) { return source_dir() / "tests/cases" / relative; }
inline std::filesystem::path fixture_path(const std::string& relative) {
    return source_dir() / "tests/fixtures" / relative;
}

inline std::string read_all(const std::filesystem::path& path) {
    std::ifstream stream(path);
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

// Runs the body and returns the Error message; fails the test when nothing is thrown
template <typename Body>
std::string error_of(Body body) {
    try {
        body();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no kaptra::Error thrown";
    return "";
}

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// clk_icg's shape under a made-up name: ICGx2 driving 40 um of M2, with no receivers
inline config::Net made_up_clock_net(int segments) {
    config::Net net;
    net.name = "clk_test";
    net.net_class = "clock";
    net.layer = "M2";
    net.length_um = 40;
    net.segments = segments;
    net.driver.cell = "ICGx2_ASAP7_75t_R";
    net.driver.kind = "gate";
    net.driver.input = "CLK";
    net.driver.output = "GCLK";
    return net;
}

// The thresholds of the kit's SEQ RVT headers: 50% delay points, 10% and 90% slew points, derate 1
inline kit::LibertyHeader seq_rvt_thresholds() {
    kit::LibertyHeader header;
    header.input_threshold_rise = header.input_threshold_fall = 0.5;
    header.output_threshold_rise = header.output_threshold_fall = 0.5;
    header.slew_lower_rise = header.slew_lower_fall = 0.1;
    header.slew_upper_rise = header.slew_upper_fall = 0.9;
    header.slew_derate = 1;
    return header;
}

// Kit at tt with every cell of the configured nets declared by its ports and M2 at the platform's
// values, for decks that are written but never simulated
inline kit::Context hand_made_kit(const config::Config& config) {
    kit::Context kit;
    kit.corner = config.kit.corner("tt");
    kit.setup = ".include models.pm\n.temp 25\n.include cells.sp";
    auto add = [&](const std::string& name, std::vector<std::string> ports) {
        kit.cells[name] = kit::Subcircuit{name, std::move(ports)};
    };
    add("ICGx2_ASAP7_75t_R", {"VSS", "VDD", "ENA", "SE", "CLK", "GCLK"});
    add("DFFHQNx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "QN"});
    add("BUFx4f_ASAP7_75t_R", {"VSS", "VDD", "A", "Y"});
    add("INVx2_ASAP7_75t_R", {"VSS", "VDD", "A", "Y"});
    add("DFFLQNx2_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "QN"});
    add("DHLx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "Q"});
    add("SDFHx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "SE", "D", "SI", "QN"});
    add("DFFASRHQNx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"});
    kit.thresholds = seq_rvt_thresholds();
    kit.wire.layers["M2"] = kit::LayerRC{"M2", 46.2311, 0.184542e-15};
    return kit;
}

// Lines of a text that start with prefix
inline std::vector<std::string> lines_starting(const std::string& text, const std::string& prefix) {
    std::vector<std::string> found;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        if (line.rfind(prefix, 0) == 0) found.push_back(line);
    return found;
}

}  // namespace kaptra::testing
