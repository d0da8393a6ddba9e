#include "support.h"
#include "config/config.h"
#include "kit/context.h"

#include <gtest/gtest.h>

#include <cstdlib>

namespace {

using namespace kaptra::testing;
using namespace kaptra;

config::Kit asap7() { return config::load(source_dir()).kit; }

}  // namespace

TEST(KitContext, KitOnThisMachineIsAccepted) {
    kit::require_kit(asap7());
}

TEST(KitContext, KitNotOnThisMachineIsNamed) {
    config::Kit kit = asap7();
    kit.name = "nokit";
    kit.root = "$PDK_ROOT/nokit";
    std::string message = error_of([&] { kit::require_kit(kit); });
    EXPECT_TRUE(contains(message, "kit nokit")) << message;
    EXPECT_TRUE(contains(message, "$PDK_ROOT/nokit")) << message;
}

TEST(KitContext, KitRootThatIsAFileIsNamed) {
    config::Kit kit = asap7();
    kit.name = "nokit";
    kit.root = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp";
    std::string message = error_of([&] { kit::require_kit(kit); });
    EXPECT_TRUE(contains(message, "kit nokit")) << message;
    EXPECT_TRUE(contains(message, "is not a folder")) << message;
}

TEST(KitContext, OwnContextStopsOnMissingKitBeforeAnyFile) {
    config::Config config = config::load(source_dir());
    config.kit.name = "nokit";
    config.kit.root = "$PDK_ROOT/nokit";
    std::string message = error_of([&] { kit::own_context(config, "tt", "/nonexistent/kit"); });
    EXPECT_TRUE(contains(message, "kit nokit")) << message;
}

TEST(KitContext, SignoffSupplyMustBeANumber) {
    config::Config config = config::load(source_dir());
    setenv("SIGNOFF_CORNER", "tt", 1);
    setenv("SIGNOFF_TEMP", "25", 1);
    for (const char* value : {"0.7abc", "abc", "0.7 V"}) {
        setenv("SIGNOFF_VDD", value, 1);
        std::string message = error_of([&] { kit::signoff_context(config); });
        EXPECT_TRUE(contains(message, "SIGNOFF_VDD")) << message;
        EXPECT_TRUE(contains(message, value)) << message;
    }
    setenv("SIGNOFF_VDD", "0.7", 1);
    setenv("SIGNOFF_TEMP", "25C", 1);
    std::string message = error_of([&] { kit::signoff_context(config); });
    EXPECT_TRUE(contains(message, "SIGNOFF_TEMP")) << message;

    // a number that disagrees with the corner is named with both values
    setenv("SIGNOFF_TEMP", "26", 1);
    message = error_of([&] { kit::signoff_context(config); });
    EXPECT_TRUE(contains(message, "signoff corner tt")) << message;
    EXPECT_TRUE(contains(message, "26 C")) << message;
    for (const char* name : {"SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"}) unsetenv(name);
}
