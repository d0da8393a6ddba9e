#include "support.h"
#include "kit/liberty_header.h"
#include "kit/paths.h"

#include <gtest/gtest.h>

namespace {

using namespace kaptra::testing;
using namespace kaptra::kit;
using kaptra::spice::Edge;

fs::path header_fixture() { return fixture_path("kit/seq_rvt_tt_header.lib"); }

using Changes = std::vector<std::pair<std::string, std::string>>;

// The fixture's text with exact pieces replaced
std::string header_with(const Changes& changes) {
    std::string text = read_all(header_fixture());
    for (const auto& [from, to] : changes) {
        size_t at = text.find(from);
        if (at == std::string::npos) {
            ADD_FAILURE() << "fixture has no \"" << from << "\"";
            continue;
        }
        text.replace(at, from.size(), to);
    }
    return text;
}

// The fixture's text with the values of simple attributes replaced
std::string header_set(const Changes& values) {
    std::string text = read_all(header_fixture());
    for (const auto& [name, value] : values) {
        size_t at = text.find("  " + name + " : ");
        if (at == std::string::npos) {
            ADD_FAILURE() << "fixture has no attribute " << name;
            continue;
        }
        at += name.size() + 5;
        text.replace(at, text.find(';', at) - at, value);
    }
    return text;
}

void expect_tt_thresholds(const LibertyHeader& header) {
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.1);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.1);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.9);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.9);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(header.time_unit_s, 1e-12);
    EXPECT_DOUBLE_EQ(header.capacitance_unit_f, 1e-15);
    EXPECT_DOUBLE_EQ(header.voltage_unit_v, 1.0);
}

// Kit headers

TEST(KitLiberty, ReadsKitCorners) {
    const std::string pattern = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_{PROCESS}_nldm_220123.lib";

    LibertyHeader tt = read_liberty_header(expand_path(pattern, "TT"));
    expect_tt_thresholds(tt);
    EXPECT_DOUBLE_EQ(tt.nom_voltage, 0.7);
    EXPECT_DOUBLE_EQ(tt.nom_temperature, 25);

    LibertyHeader ss = read_liberty_header(expand_path(pattern, "SS"));
    EXPECT_DOUBLE_EQ(ss.nom_voltage, 0.63);
    EXPECT_DOUBLE_EQ(ss.nom_temperature, 100);
    EXPECT_DOUBLE_EQ(ss.time_unit_s, 1e-12);

    LibertyHeader ff = read_liberty_header(expand_path(pattern, "FF"));
    EXPECT_DOUBLE_EQ(ff.nom_voltage, 0.77);
    EXPECT_DOUBLE_EQ(ff.nom_temperature, 0);
    EXPECT_DOUBLE_EQ(ff.slew_upper_fall, 0.9);
}

TEST(KitLiberty, CopiedHeaderMatchesKit) {
    LibertyHeader header = read_liberty_header(header_fixture());
    expect_tt_thresholds(header);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 0.7);
}

// Thresholds by edge, with rise and fall apart in both orders
TEST(KitLiberty, ThresholdsByEdge) {
    LibertyHeader low_rise = parse_liberty_header(header_set({{"input_threshold_pct_rise", "40"},
                                                              {"input_threshold_pct_fall", "60"},
                                                              {"slew_lower_threshold_pct_rise", "20"},
                                                              {"slew_upper_threshold_pct_rise", "70"}}),
                                                  "low_rise.lib");
    EXPECT_DOUBLE_EQ(low_rise.input_threshold(Edge::rise), 0.4);
    EXPECT_DOUBLE_EQ(low_rise.input_threshold(Edge::fall), 0.6);
    EXPECT_DOUBLE_EQ(low_rise.slew_lower(Edge::rise), 0.2);
    EXPECT_DOUBLE_EQ(low_rise.slew_lower(Edge::fall), 0.1);
    EXPECT_DOUBLE_EQ(low_rise.slew_upper(Edge::rise), 0.7);
    EXPECT_DOUBLE_EQ(low_rise.slew_upper(Edge::fall), 0.9);

    LibertyHeader low_fall = parse_liberty_header(header_set({{"input_threshold_pct_rise", "60"},
                                                              {"input_threshold_pct_fall", "40"},
                                                              {"slew_lower_threshold_pct_fall", "20"},
                                                              {"slew_upper_threshold_pct_fall", "70"}}),
                                                  "low_fall.lib");
    EXPECT_DOUBLE_EQ(low_fall.input_threshold(Edge::rise), 0.6);
    EXPECT_DOUBLE_EQ(low_fall.input_threshold(Edge::fall), 0.4);
    EXPECT_DOUBLE_EQ(low_fall.slew_lower(Edge::rise), 0.1);
    EXPECT_DOUBLE_EQ(low_fall.slew_lower(Edge::fall), 0.2);
    EXPECT_DOUBLE_EQ(low_fall.slew_upper(Edge::rise), 0.9);
    EXPECT_DOUBLE_EQ(low_fall.slew_upper(Edge::fall), 0.7);
}

TEST(KitLiberty, OtherUnits) {
    std::string text = header_with({{"capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)"}});
    LibertyHeader header = parse_liberty_header(text, "units.lib");
    EXPECT_DOUBLE_EQ(header.capacitance_unit_f, 1e-12);

    header = parse_liberty_header(header_set({{"time_unit", "\"1ns\""}, {"voltage_unit", "\"1mV\""}}), "units.lib");
    EXPECT_DOUBLE_EQ(header.time_unit_s, 1e-9);
    EXPECT_DOUBLE_EQ(header.voltage_unit_v, 1e-3);
}

// Missing and garbled attributes

TEST(KitLiberty, DroppedAttributeIsNamed) {
    std::string text = header_with({{"  slew_upper_threshold_pct_fall : 90;\n", ""}});
    std::string message = error_of([&] { parse_liberty_header(text, "seq_rvt_tt_header.lib"); });
    EXPECT_TRUE(contains(message, "seq_rvt_tt_header.lib: Liberty library attribute missing ahead of the first "
                                  "cell: slew_upper_threshold_pct_fall"))
        << message;
    EXPECT_FALSE(contains(message, "slew_upper_threshold_pct_rise")) << message;
}

TEST(KitLiberty, SeveralDroppedAttributesAreEachNamed) {
    std::string text = header_with({{"  nom_voltage : 0.7;\n", ""},
                                    {"  time_unit : \"1ps\";\n", ""},
                                    {"  slew_lower_threshold_pct_rise : 10;\n", ""}});
    std::string message = error_of([&] { parse_liberty_header(text, "seq_rvt_tt_header.lib"); });
    EXPECT_TRUE(contains(message, "seq_rvt_tt_header.lib: Liberty library attributes missing")) << message;
    for (const char* name : {"nom_voltage", "time_unit", "slew_lower_threshold_pct_rise"})
        EXPECT_TRUE(contains(message, name)) << name << ": " << message;
    EXPECT_FALSE(contains(message, "slew_lower_threshold_pct_fall")) << message;
}

TEST(KitLiberty, GarbledNumberIsNamed) {
    std::string text = header_set({{"input_threshold_pct_rise", "5O.0"}});
    std::string message = error_of([&] { parse_liberty_header(text, "garbled_number.lib"); });
    EXPECT_TRUE(contains(message, "garbled_number.lib: Liberty library attribute not understood")) << message;
    EXPECT_TRUE(contains(message, "input_threshold_pct_rise \"5O.0\"")) << message;
    EXPECT_FALSE(contains(message, "input_threshold_pct_fall")) << message;
}

TEST(KitLiberty, GarbledUnitIsNamed) {
    std::string text = header_set({{"time_unit", "\"1parsec\""}});
    std::string message = error_of([&] { parse_liberty_header(text, "garbled_unit.lib"); });
    EXPECT_TRUE(contains(message, "garbled_unit.lib: Liberty library attribute not understood")) << message;
    EXPECT_TRUE(contains(message, "time_unit \"1parsec\"")) << message;

    text = header_with({{"capacitive_load_unit (1,ff)", "capacitive_load_unit (1x,ff)"}});
    message = error_of([&] { parse_liberty_header(text, "garbled_unit.lib"); });
    EXPECT_TRUE(contains(message, "capacitive_load_unit (1x,ff)")) << message;

    text = header_set({{"voltage_unit", "\"V\""}});
    message = error_of([&] { parse_liberty_header(text, "garbled_unit.lib"); });
    EXPECT_TRUE(contains(message, "voltage_unit \"V\"")) << message;
}

// A header with one attribute dropped and another garbled names both
TEST(KitLiberty, DroppedAndGarbledAreNamedTogether) {
    std::string text = header_with({{"  nom_voltage : 0.7;\n", ""}, {"\"1ps\"", "\"1parsec\""}});
    std::string message = error_of([&] { parse_liberty_header(text, "both.lib"); });
    EXPECT_TRUE(contains(message, "both.lib")) << message;
    EXPECT_TRUE(contains(message, "nom_voltage")) << message;
    EXPECT_TRUE(contains(message, "time_unit \"1parsec\"")) << message;
}

TEST(KitLiberty, ExtraValueIsNamed) {
    std::string text = header_set({{"nom_voltage", "0.7 0.63"}});
    std::string message = error_of([&] { parse_liberty_header(text, "extra.lib"); });
    EXPECT_TRUE(contains(message, "extra.lib: Liberty library attribute not understood: nom_voltage \"0.7 0.63\""))
        << message;
}

// The same attribute twice with other values, in both orders; twice with one value is read
TEST(KitLiberty, RepeatedAttributeWithOtherValueIsNamed) {
    std::string text = header_with({{"nom_voltage : 0.7;", "nom_voltage : 0.7;\n  nom_voltage : 0.63;"}});
    std::string message = error_of([&] { parse_liberty_header(text, "repeated.lib"); });
    EXPECT_TRUE(contains(message, "repeated.lib: Liberty library attribute not understood: nom_voltage given as "
                                  "\"0.7\" and \"0.63\""))
        << message;

    text = header_with({{"nom_voltage : 0.7;", "nom_voltage : 0.63;\n  nom_voltage : 0.7;"}});
    message = error_of([&] { parse_liberty_header(text, "repeated.lib"); });
    EXPECT_TRUE(contains(message, "nom_voltage given as \"0.63\" and \"0.7\"")) << message;

    text = header_with({{"nom_voltage : 0.7;", "nom_voltage : 0.7;\n  nom_voltage : 0.7;"}});
    LibertyHeader header = parse_liberty_header(text, "repeated.lib");
    EXPECT_DOUBLE_EQ(header.nom_voltage, 0.7);
}

// Thresholds run from 0 to 100 percent, both ends included
TEST(KitLiberty, ThresholdOutsidePercentIsNamed) {
    std::string text = header_set({{"input_threshold_pct_rise", "100"}, {"input_threshold_pct_fall", "0"}});
    LibertyHeader header = parse_liberty_header(text, "ends.lib");
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 1.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.0);

    text = header_set({{"input_threshold_pct_rise", "100.5"}, {"output_threshold_pct_fall", "-0.5"}});
    std::string message = error_of([&] { parse_liberty_header(text, "outside.lib"); });
    EXPECT_TRUE(contains(message, "outside.lib: Liberty library attributes not understood")) << message;
    EXPECT_TRUE(contains(message, "input_threshold_pct_rise \"100.5\" outside 0 to 100")) << message;
    EXPECT_TRUE(contains(message, "output_threshold_pct_fall \"-0.5\" outside 0 to 100")) << message;
}

// Lower slew threshold at or above the upper one, for each edge
TEST(KitLiberty, SlewThresholdsOutOfOrderAreNamed) {
    std::string text = header_set({{"slew_lower_threshold_pct_rise", "90"}, {"slew_upper_threshold_pct_rise", "10"}});
    std::string message = error_of([&] { parse_liberty_header(text, "swapped.lib"); });
    EXPECT_TRUE(contains(message, "swapped.lib: Liberty library attribute not understood: "
                                  "slew_lower_threshold_pct_rise not below slew_upper_threshold_pct_rise"))
        << message;
    EXPECT_FALSE(contains(message, "_fall")) << message;

    text = header_set({{"slew_lower_threshold_pct_fall", "50"}, {"slew_upper_threshold_pct_fall", "50"}});
    message = error_of([&] { parse_liberty_header(text, "equal.lib"); });
    EXPECT_TRUE(contains(message, "slew_lower_threshold_pct_fall not below slew_upper_threshold_pct_fall")) << message;
    EXPECT_FALSE(contains(message, "_rise")) << message;
}

TEST(KitLiberty, MissingOrUnreadableFileIsNamed) {
    fs::path missing = case_path("kit/nokit.lib");
    std::string message = error_of([&] { read_liberty_header(missing); });
    EXPECT_TRUE(contains(message, "Liberty file: " + missing.string() + " does not exist")) << message;

    fs::path folder = case_path("kit");
    message = error_of([&] { read_liberty_header(folder); });
    EXPECT_TRUE(contains(message, "Liberty file: " + folder.string() + " is not a regular file")) << message;
}

// Where the header ends

TEST(KitLiberty, AttributeJustAheadOfFirstCellCounts) {
    LibertyHeader header = read_liberty_header(case_path("kit/attribute_before_cell.lib"));
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
}

TEST(KitLiberty, AttributeAfterFirstCellIsMissing) {
    fs::path liberty = case_path("kit/attribute_after_cell.lib");
    std::string message = error_of([&] { read_liberty_header(liberty); });
    EXPECT_TRUE(contains(message, liberty.string() + ": Liberty library attribute missing ahead of the first cell: "
                                                     "nom_temperature"))
        << message;

    message = error_of([&] { parse_liberty_header(read_all(liberty), "attribute_after_cell.lib"); });
    EXPECT_TRUE(contains(message, "attribute_after_cell.lib: Liberty library attribute missing ahead of the first "
                                  "cell: nom_temperature"))
        << message;
}

TEST(KitLiberty, AttributesInsideCellsDoNotCount) {
    std::string text = R"(library (inside) {
  time_unit : "1ps";
  cell (ONEx1) {
    nom_voltage : 0.7;
  }
})";
    std::string message = error_of([&] { parse_liberty_header(text, "inside.lib"); });
    EXPECT_TRUE(contains(message, "inside.lib")) << message;
    EXPECT_TRUE(contains(message, "nom_voltage")) << message;
    EXPECT_TRUE(contains(message, "input_threshold_pct_rise")) << message;
    EXPECT_FALSE(contains(message, "time_unit")) << message;
}

// Attributes of a group ahead of the first cell, one level down, are not the library's
TEST(KitLiberty, AttributesInsideOtherGroupsDoNotCount) {
    std::string text = header_with({{"  nom_voltage : 0.7;\n", ""},
                                    {"    voltage : 0.7;\n", "    voltage : 0.7;\n    nom_voltage : 0.7;\n"}});
    std::string message = error_of([&] { parse_liberty_header(text, "grouped.lib"); });
    EXPECT_TRUE(contains(message, "grouped.lib: Liberty library attribute missing ahead of the first cell: "
                                  "nom_voltage"))
        << message;
}

}  // namespace
