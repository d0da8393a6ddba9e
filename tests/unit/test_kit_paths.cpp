#include "support.h"
#include "kit/paths.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <map>
#include <optional>

namespace {

using namespace kaptra::testing;
using namespace kaptra::kit;

// Changes variables for one test and puts the old values back
class Environment {
public:
    Environment() = default;
    Environment(const Environment&) = delete;
    Environment& operator=(const Environment&) = delete;

    ~Environment() {
        for (const auto& [name, value] : saved_) {
            if (value)
                setenv(name.c_str(), value->c_str(), 1);
            else
                unsetenv(name.c_str());
        }
    }

    void set(const std::string& name, const std::string& value) {
        save(name);
        setenv(name.c_str(), value.c_str(), 1);
    }

    void unset(const std::string& name) {
        save(name);
        unsetenv(name.c_str());
    }

private:
    void save(const std::string& name) {
        if (saved_.count(name)) return;
        const char* value = std::getenv(name.c_str());
        saved_[name] = value ? std::optional<std::string>(value) : std::nullopt;
    }

    std::map<std::string, std::optional<std::string>> saved_;
};

// Expansion

TEST(KitPaths, ExpandsEnvironmentAndProcess) {
    std::string pdk = require_env("PDK_ROOT");
    std::string flow = require_env("FLOW_HOME");

    EXPECT_EQ(expand_path("$PDK_ROOT/asap7/models/ngspice/7nm_{PROCESS}.pm", "tt"),
              pdk + "/asap7/models/ngspice/7nm_TT.pm");
    EXPECT_EQ(expand_path("${FLOW_HOME}/platforms/asap7/{process}.lib", "TT"), flow + "/platforms/asap7/tt.lib");
    EXPECT_EQ(expand_path("plain/{PROCESS}"), "plain/{PROCESS}");
}

TEST(KitPaths, VariableNameEndsAtTheFirstOtherCharacter) {
    Environment environment;
    environment.unset("PDK_ROOTx");
    std::string pdk = require_env("PDK_ROOT");

    EXPECT_EQ(expand_path("$PDK_ROOT.old/x"), pdk + ".old/x");
    EXPECT_EQ(expand_path("${PDK_ROOT}"), pdk);

    std::string message = error_of([] { expand_path("$PDK_ROOTx/asap7"); });
    EXPECT_TRUE(contains(message, "environment variable PDK_ROOTx is not set")) << message;
}

TEST(KitPaths, UnsetVariableIsNamed) {
    Environment environment;
    environment.unset("KAPTRA_KIT_UNSET_VARIABLE");

    std::string message = error_of([] { expand_path("$KAPTRA_KIT_UNSET_VARIABLE/asap7/netlist"); });
    EXPECT_TRUE(contains(message, "environment variable KAPTRA_KIT_UNSET_VARIABLE is not set")) << message;
    EXPECT_TRUE(contains(message, "$KAPTRA_KIT_UNSET_VARIABLE/asap7/netlist")) << message;

    message = error_of([] { expand_path("${KAPTRA_KIT_UNSET_VARIABLE}/x"); });
    EXPECT_TRUE(contains(message, "environment variable KAPTRA_KIT_UNSET_VARIABLE is not set")) << message;
    EXPECT_TRUE(contains(message, "${KAPTRA_KIT_UNSET_VARIABLE}/x")) << message;

    // Set but empty counts as unset
    environment.set("KAPTRA_KIT_UNSET_VARIABLE", "");
    message = error_of([] { expand_path("${KAPTRA_KIT_UNSET_VARIABLE}/x"); });
    EXPECT_TRUE(contains(message, "environment variable KAPTRA_KIT_UNSET_VARIABLE is not set")) << message;
}

TEST(KitPaths, UnclosedBraceIsNamed) {
    std::string message = error_of([] { expand_path("${PDK_ROOT/asap7/netlist"); });
    EXPECT_TRUE(contains(message, "unclosed ${")) << message;
    EXPECT_TRUE(contains(message, "${PDK_ROOT/asap7/netlist")) << message;

    message = error_of([] { expand_path("$PDK_ROOT/asap7/${"); });
    EXPECT_TRUE(contains(message, "unclosed ${ in path $PDK_ROOT/asap7/${")) << message;
}

TEST(KitPaths, EmptyBracedNameIsNamed) {
    std::string message = error_of([] { expand_path("${}/asap7"); });
    EXPECT_TRUE(contains(message, "empty variable name ${} in path ${}/asap7")) << message;
}

// Numbers from the environment

TEST(KitPaths, EnvironmentNumberAccepted) {
    Environment environment;
    environment.set("KAPTRA_KIT_NUMBER", "0.7");
    EXPECT_DOUBLE_EQ(require_env_number("KAPTRA_KIT_NUMBER"), 0.7);

    environment.set("KAPTRA_KIT_NUMBER", "-5");
    EXPECT_DOUBLE_EQ(require_env_number("KAPTRA_KIT_NUMBER"), -5);
}

TEST(KitPaths, EnvironmentNumberGarbledIsNamed) {
    Environment environment;
    for (const char* value : {"0.7abc", "abc", "0.7 V", "1e999", "nan"}) {
        environment.set("KAPTRA_KIT_NUMBER", value);
        std::string message = error_of([] { require_env_number("KAPTRA_KIT_NUMBER"); });
        EXPECT_TRUE(contains(message, "KAPTRA_KIT_NUMBER")) << value << ": " << message;
        EXPECT_TRUE(contains(message, std::string("\"") + value + "\", not a number")) << message;
    }
}

TEST(KitPaths, EnvironmentNumberEmptyOrUnsetIsNamed) {
    Environment environment;
    environment.set("KAPTRA_KIT_NUMBER", "");
    std::string message = error_of([] { require_env_number("KAPTRA_KIT_NUMBER"); });
    EXPECT_TRUE(contains(message, "environment variable KAPTRA_KIT_NUMBER is not set")) << message;

    environment.unset("KAPTRA_KIT_NUMBER");
    message = error_of([] { require_env_number("KAPTRA_KIT_NUMBER"); });
    EXPECT_TRUE(contains(message, "environment variable KAPTRA_KIT_NUMBER is not set")) << message;
}

// Files

TEST(KitPaths, RequireFileNamesPathAndRole) {
    fs::path missing = expand_path("$PDK_ROOT/nokit/netlist/asap7sc7p5t_28_R.sp");
    std::string message = error_of([&] { require_file(missing, "cell netlist"); });
    EXPECT_TRUE(contains(message, "cell netlist: " + missing.string() + " does not exist")) << message;

    fs::path folder = case_path("kit");
    message = error_of([&] { require_file(folder, "cell netlist"); });
    EXPECT_TRUE(contains(message, "cell netlist: " + folder.string() + " is not a regular file")) << message;
}

// Report paths

TEST(KitPaths, PortableNamesTheRoot) {
    std::string pdk = require_env("PDK_ROOT");
    std::string flow = require_env("FLOW_HOME");

    EXPECT_EQ(portable(pdk + "/asap7/netlist/asap7sc7p5t_28_R.sp"), "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp");
    EXPECT_EQ(portable(flow + "/platforms/asap7/setRC.tcl"), "$FLOW_HOME/platforms/asap7/setRC.tcl");
    EXPECT_EQ(portable("relative/setRC.tcl"), "relative/setRC.tcl");
}

TEST(KitPaths, PortableLeavesASiblingFolder) {
    Environment environment;
    environment.set("PDK_ROOT", "/opt/kaptra_roots/pdk");
    environment.set("FLOW_HOME", "/opt/kaptra_roots/flow");

    EXPECT_EQ(portable("/opt/kaptra_roots/pdk2/asap7"), "/opt/kaptra_roots/pdk2/asap7");
    EXPECT_EQ(portable("/opt/kaptra_roots/pdk/asap7"), "$PDK_ROOT/asap7");
    EXPECT_EQ(portable("/opt/kaptra_roots/pdk"), "$PDK_ROOT");

    // A trailing slash on the variable still matches at the folder
    environment.set("PDK_ROOT", "/opt/kaptra_roots/pdk/");
    EXPECT_EQ(portable("/opt/kaptra_roots/pdk/asap7"), "$PDK_ROOT/asap7");
}

TEST(KitPaths, PortablePicksTheDeeperRoot) {
    Environment environment;
    environment.set("PDK_ROOT", "/opt/kaptra_roots");
    environment.set("FLOW_HOME", "/opt/kaptra_roots/flow");
    EXPECT_EQ(portable("/opt/kaptra_roots/flow/platforms"), "$FLOW_HOME/platforms");
    EXPECT_EQ(portable("/opt/kaptra_roots/asap7"), "$PDK_ROOT/asap7");

    environment.set("PDK_ROOT", "/opt/kaptra_roots/pdk");
    environment.set("FLOW_HOME", "/opt/kaptra_roots");
    EXPECT_EQ(portable("/opt/kaptra_roots/pdk/asap7"), "$PDK_ROOT/asap7");
    EXPECT_EQ(portable("/opt/kaptra_roots/platforms"), "$FLOW_HOME/platforms");
}

}  // namespace
