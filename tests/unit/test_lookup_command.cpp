// huceff lookup on our own case files
#include "command.h"

#include <gtest/gtest.h>

#include <string>

namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/nldm/";
const std::string liberty_cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/liberty/";

CommandResult huceff_lookup(const std::string& file, const std::string& arguments) {
    return run_command(quoted(HUCEFF_COMMAND) + " lookup " + quoted(cases + file) + " " + arguments);
}

CommandResult lookup_liberty_case(const std::string& file, const std::string& arguments) {
    return run_command(quoted(HUCEFF_COMMAND) + " lookup " + quoted(liberty_cases + file) + " " + arguments);
}

bool has(const CommandResult& result, const std::string& text) {
    return result.output.find(text) != std::string::npos;
}

TEST(LookupCommand, PrintsValueEntriesWeightsAndFlags) {
    // slew 0.15 and load 0.003 lie a quarter into the first intervals (hand value in test_lookup.cpp)
    const CommandResult result =
        huceff_lookup("four_corners.lib", "usual --from A --to Y --table cell_rise --slew 0.15 --load 0.003");
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_TRUE(has(result, "value 0.1203125\n")) << result.output;
    EXPECT_TRUE(has(result, "entry index_1[0] = 0.1, index_2[0] = 0.002: value 0.1, weight 0.562500\n")) << result.output;
    EXPECT_TRUE(has(result, "entry index_1[1] = 0.3, index_2[1] = 0.006: value 0.185, weight 0.062500\n")) << result.output;
    EXPECT_TRUE(has(result, "extrapolation: slew none, load none\n")) << result.output;
}

TEST(LookupCommand, TransposedTableNamesItsOwnIndexes) {
    const CommandResult result =
        huceff_lookup("four_corners.lib", "transposed --from A --to Y --table cell_rise --slew 0.15 --load 0.003");
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_TRUE(has(result, "value 0.1203125\n")) << result.output;
    EXPECT_TRUE(has(result, "entry index_1[0] = 0.002, index_2[0] = 0.1: value 0.1, weight 0.562500\n")) << result.output;
}

TEST(LookupCommand, ExtrapolationIsPrinted) {
    const CommandResult result =
        huceff_lookup("four_corners.lib", "usual --from A --to Y --table cell_rise --slew 0.05 --load 0.03");
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_TRUE(has(result, "value 0.425\n")) << result.output;
    EXPECT_TRUE(has(result, "extrapolation: slew below, load above\n")) << result.output;
}

TEST(LookupCommand, ConditionalGroupByWhen) {
    const CommandResult result =
        huceff_lookup("conditional.lib", "c --from A --to Y --table cell_rise --slew 0.1 --load 0.01 --when '!B'");
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_TRUE(has(result, "value 0.3\n")) << result.output;

    // The same condition written another way
    const CommandResult inverted =
        huceff_lookup("conditional.lib", "c --from A --to Y --table cell_rise --slew 0.1 --load 0.01 --when \"B'\"");
    ASSERT_EQ(inverted.status, 0) << inverted.output;
    EXPECT_TRUE(has(inverted, "value 0.3\n")) << inverted.output;
}

TEST(LookupCommand, GarbledConditionFails) {
    const CommandResult result =
        huceff_lookup("conditional.lib", "c --from A --to Y --table cell_rise --slew 0.1 --load 0.01 --when '!B|'");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_TRUE(has(result, "arc A to Y of c: when \"!B|\" cannot be compared: function \"!B|\": operand expected"))
        << result.output;
    EXPECT_FALSE(has(result, "value 0.")) << result.output;
}

TEST(LookupCommand, MissingPartsAreNamed) {
    const std::string point = " --slew 0.1 --load 0.01";
    const struct {
        std::string arguments;
        std::string message;
    } missing[] = {
        {"nokit_cell --from A --to Y --table cell_rise", "library four_corners has no cell nokit_cell"},
        {"usual --from B --to Y --table cell_rise", "cell usual has no pin B"},
        {"usual --from A --to Z --table cell_rise", "cell usual has no pin Z"},
        {"usual --from Y --to Y --table cell_rise", "cell usual has no arc from Y to Y"},
        {"usual --from A --to Y --table fall_transition", "arc A to Y of usual has no fall_transition table"},
    };
    for (const auto& item : missing) {
        const CommandResult result = huceff_lookup("four_corners.lib", item.arguments + point);
        EXPECT_EQ(result.status, 1) << item.arguments << "\n" << result.output;
        EXPECT_TRUE(has(result, "huceff lookup: " + item.message)) << item.arguments << "\n" << result.output;
    }
}

TEST(LookupCommand, BadArgumentOrFileFails) {
    const CommandResult negative =
        huceff_lookup("four_corners.lib", "usual --from A --to Y --table cell_rise --slew 0.1 --load -0.01");
    EXPECT_EQ(negative.status, 1) << negative.output;
    EXPECT_TRUE(has(negative, "four_corners.lib:25:9: cell_rise: lookup at a negative load (-0.01)")) << negative.output;

    const CommandResult nan =
        huceff_lookup("four_corners.lib", "usual --from A --to Y --table cell_rise --slew nan --load 0.01");
    EXPECT_NE(nan.status, 0) << nan.output;
    EXPECT_TRUE(has(nan, "not a number")) << nan.output;

    const CommandResult garbled =
        huceff_lookup("value_count.lib", "c --from A --to Y --table cell_rise --slew 0.1 --load 0.01");
    EXPECT_EQ(garbled.status, 1) << garbled.output;
    EXPECT_TRUE(has(garbled, "value_count.lib:20:")) << garbled.output;

    const CommandResult absent =
        huceff_lookup("nokit.lib", "c --from A --to Y --table cell_rise --slew 0.1 --load 0.01");
    EXPECT_EQ(absent.status, 1) << absent.output;
    EXPECT_TRUE(has(absent, "nokit.lib")) << absent.output;

    const CommandResult no_load = huceff_lookup("four_corners.lib", "usual --from A --to Y --table cell_rise --slew 0.1");
    EXPECT_NE(no_load.status, 0) << no_load.output;
    EXPECT_TRUE(has(no_load, "--load")) << no_load.output;
}

TEST(LookupCommand, LibraryWithoutItsUnitsFails) {
    const std::string arc = "inv --from A --to Y --table cell_rise --slew 0.1 --load 0.01";
    const CommandResult no_units = lookup_liberty_case("no_units.lib", arc);
    EXPECT_EQ(no_units.status, 1) << no_units.output;
    EXPECT_TRUE(has(no_units, "huceff lookup: library no_units has no time_unit")) << no_units.output;

    const CommandResult no_load_unit = lookup_liberty_case("no_load_unit.lib", arc);
    EXPECT_EQ(no_load_unit.status, 1) << no_load_unit.output;
    EXPECT_TRUE(has(no_load_unit, "huceff lookup: library no_load_unit has no capacitive_load_unit"))
        << no_load_unit.output;
}

// At the last index point the value is 1e308; one interval further it overflows
TEST(LookupCommand, ValueThatIsNotFiniteNamesTheTable) {
    const CommandResult inside =
        lookup_liberty_case("huge_values.lib", "inv --from A --to Y --table cell_rise --slew 0.2 --load 0.002");
    EXPECT_EQ(inside.status, 0) << inside.output;
    EXPECT_TRUE(has(inside, "value 1e+308\n")) << inside.output;

    const CommandResult past =
        lookup_liberty_case("huge_values.lib", "inv --from A --to Y --table cell_rise --slew 0.3 --load 0.002");
    EXPECT_EQ(past.status, 1) << past.output;
    EXPECT_TRUE(has(past, liberty_cases + "huge_values.lib:17:9: cell_rise: value at slew 0.3 and load 0.002 is not "
                          "finite"))
        << past.output;
    EXPECT_FALSE(has(past, "value inf") || has(past, "value -inf") || has(past, "nan")) << past.output;
}

TEST(LookupCommand, TwoDefaultGroupsAreNamedWithTheirPlaces) {
    const CommandResult result =
        lookup_liberty_case("tristate_defaults.lib", "ebuf --from EN --to Z --table cell_rise --slew 0.1 --load 0.01");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_TRUE(has(result, "arc EN to Z of ebuf has 2 timing groups without when (three_state_enable at " +
                                liberty_cases + "tristate_defaults.lib:15, three_state_disable at " + liberty_cases +
                                "tristate_defaults.lib:22)"))
        << result.output;
}

TEST(LookupCommand, TwoGroupsWithOneConditionFailAtTheRead) {
    const CommandResult result = lookup_liberty_case(
        "timing_same_when.lib", "and2 --from A --to Y --table cell_rise --slew 0.1 --load 0.01 --when B");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_TRUE(has(result, liberty_cases + "timing_same_when.lib:21:7: pin Y of cell and2: timing group from A when "
                                            "\"B\" (combinational) is defined twice"))
        << result.output;
    EXPECT_FALSE(has(result, "value 0.")) << result.output;
}

TEST(LookupCommand, TwoGroupsWithEquivalentConditionsFailAtTheRead) {
    const CommandResult result = lookup_liberty_case(
        "timing_equivalent_when.lib", "and3 --from C --to Y --table cell_rise --slew 0.1 --load 0.01 --when 'A&B'");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_TRUE(has(result, liberty_cases + "timing_equivalent_when.lib:24:7: pin Y of cell and3: timing group from C "
                                            "when \"B&A\" (combinational) is defined twice, here and at " +
                                liberty_cases + "timing_equivalent_when.lib:17 when \"A&B\""))
        << result.output;
    EXPECT_FALSE(has(result, "value 0.")) << result.output;
}

}  // namespace
