#include "support.h"
#include "kit/kit.h"

#include "error.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <unistd.h>

namespace {

using namespace kaptra::testing;

using namespace kaptra;
using namespace kaptra::kit;

fs::path case_file(const std::string& name) { return source_dir() / "tests/cases/kit" / name; }


// Paths

TEST(KitPaths, MissingFileIsNamed) {
    fs::path missing = expand_path("$PDK_ROOT/nokit/netlist/asap7sc7p5t_28_R.sp");
    std::string message = error_of([&] { prepare_cells(missing, {"INVx1_ASAP7_75t_R"}); });
    EXPECT_NE(message.find(missing.string()), std::string::npos) << message;
    EXPECT_NE(message.find("does not exist"), std::string::npos) << message;

    message = error_of([] { read_set_layer_rc(expand_path("$FLOW_HOME/platforms/nokit/setRC.tcl")); });
    EXPECT_NE(message.find("nokit/setRC.tcl"), std::string::npos) << message;

    message = error_of([] { read_liberty_header(case_file("nokit.lib")); });
    EXPECT_NE(message.find("nokit.lib"), std::string::npos) << message;
}


// Wire resistance and capacitance

}  // namespace
