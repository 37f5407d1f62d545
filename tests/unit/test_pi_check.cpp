// OpenSTA's pi models: the printout reader and the comparison
#include "checks/pi_check.h"
#include "sta_script.h"

#include <gtest/gtest.h>

#include <array>
#include <map>
#include <string>
#include <vector>

using namespace huceff::checks;

namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/pi";

}  // namespace

TEST(PiCheckPrintout, ReadsEveryLineAfterTheUnitLine) {
    StaPiModels read = read_sta_pi_models(cases + "/good.txt");
    ASSERT_EQ(read.models.size(), 4u);
    const StaPiModel& fall = read.models.at({"a", "fall"});
    EXPECT_EQ(fall.driver, "x1/Y");
    EXPECT_EQ(fall.near, 2.1e-16);
    EXPECT_EQ(fall.resistance, 21);
    EXPECT_EQ(fall.far, 1.9e-15);
    EXPECT_EQ(fall.ceff, 2e-15);
    EXPECT_EQ(fall.line, 4);
    EXPECT_EQ(read.models.at({"sample_q[6]", "rise"}).near, -1e-22);
    EXPECT_EQ(read.unannotated, (std::map<std::string, int>{{"c", 7}}));
}

TEST(PiCheckPrintout, GarbledOrCutPrintoutFails) {
    const std::map<std::string, std::string> expected{
        {"cut.txt", ": no 'end of pi' line"},
        {"count.txt", ":4: the end line counts 3 pi models, but 2 were read"},
        {"short_line.txt", ":3: unparsed line"},
        {"edge.txt", ":3: unparsed line"},
        {"twice.txt", ":3: net a rise is given twice"},
        {"unannotated_twice.txt", ":4: net b is given twice"},
        {"pi_and_unannotated.txt", ":3: net a has a pi model and no parasitics"},
        {"unannotated_then_pi.txt", ":3: net a has a pi model and no parasitics"},
        {"no_unit.txt", ":1: pi line before the unit line"},
        {"second_unit.txt", ":3: second unit line"},
        {"not_number.txt", ":3: '1.9e-15x' is not a capacitance"},
        {"negative.txt", ":3: '-21' is not a resistance"},
        {"not_finite.txt", ":3: 'nan' is not a capacitance"},
        {"after_end.txt", ":4: line after the end of pi"},
        {"no_such_file.txt", ": cannot read OpenSTA's printout"}};
    for (const auto& [name, message] : expected) {
        std::string path = cases + "/" + name;
        try {
            read_sta_pi_models(path);
            ADD_FAILURE() << name << " read without error";
        } catch (const std::runtime_error& error) {
            EXPECT_EQ(std::string(error.what()).rfind(path + message, 0), 0u) << error.what();
        }
    }
}

// The comparison, on two nets whose near capacitors are 9.1 and 11.8 % of their totals

namespace {

StaPiModels two_nets() {
    StaPiModels theirs;
    theirs.models[{"a", "rise"}] = {"x1/Y", 2e-16, 20, 2e-15, 2.1e-15, 3};
    theirs.models[{"b", "fall"}] = {"x2/Y", 4e-16, 30, 3e-15, 3.3e-15, 4};
    theirs.unannotated = {{"c", 5}};
    return theirs;
}

std::vector<OurPiModel> matching() {
    return {{"a", "x1/Y", "rise", 2e-16, 20, 2e-15}, {"b", "x2/Y", "fall", 4e-16, 30, 3e-15}};
}

constexpr std::array<double OurPiModel::*, 3> values{&OurPiModel::near, &OurPiModel::resistance, &OurPiModel::far};

}  // namespace

TEST(PiCheckComparison, MatchingModelsPass) {
    PiComparison comparison = compare_pi_models(matching(), two_nets());
    EXPECT_TRUE(comparison.pass());
    EXPECT_EQ(comparison.compared, 2);
    for (const auto& largest : comparison.largest) EXPECT_EQ(largest.relative, 0);
}

// 1 % is the limit of each value, in both directions
TEST(PiCheckComparison, JustInsideAndJustPastTheLimit) {
    for (int value = 0; value < 3; ++value) {
        for (double sign : {1.0, -1.0}) {
            std::vector<OurPiModel> inside = matching(), past = matching();
            inside[0].*values[value] *= 1 + sign * 0.00999;
            past[0].*values[value] *= 1 + sign * 0.01001;
            EXPECT_TRUE(compare_pi_models(inside, two_nets()).pass()) << pi_value_names[value] << " " << sign;

            PiComparison comparison = compare_pi_models(past, two_nets());
            EXPECT_FALSE(comparison.pass()) << pi_value_names[value] << " " << sign;
            ASSERT_EQ(comparison.over.size(), 1u) << pi_value_names[value] << " " << sign;
            EXPECT_EQ(comparison.over[0].net, "a");
            EXPECT_EQ(comparison.over[0].value, value);
            EXPECT_NEAR(comparison.over[0].relative, sign * 0.01001, 1e-12);
        }
    }
}

TEST(PiCheckComparison, LargestOfEachValueInBothOrders) {
    for (int value = 0; value < 3; ++value) {
        for (bool a_larger : {true, false}) {
            std::vector<OurPiModel> ours = matching();
            ours[0].*values[value] *= a_larger ? 0.995 : 1.002;
            ours[1].*values[value] *= a_larger ? 1.002 : 0.995;
            PiComparison comparison = compare_pi_models(ours, two_nets());
            EXPECT_TRUE(comparison.pass());
            EXPECT_EQ(comparison.largest[value].net, a_larger ? "a" : "b") << pi_value_names[value];
            EXPECT_EQ(comparison.largest[value].value, value);
            EXPECT_NEAR(comparison.largest[value].relative, -0.005, 1e-12) << pi_value_names[value];
        }
    }
}

// A near capacitor of 1e-18 F on a total of 1.001e-15 F is compared relative to 1 % of the total,
// 1.001e-17 F, so 1.0e-19 F off (10 % of itself) passes and 1.002e-19 F off fails
TEST(PiCheckComparison, SmallNearCapacitorAgainstItsFloor) {
    StaPiModels theirs = two_nets();
    theirs.models[{"a", "rise"}] = {"x1/Y", 1e-18, 20, 1e-15, 1e-15, 3};
    double floor = 0.01 * 1.001e-15;
    for (double sign : {1.0, -1.0}) {
        std::vector<OurPiModel> ours = matching();
        ours[0].far = 1e-15;
        ours[0].near = 1e-18 + sign * 0.00999 * floor;
        EXPECT_TRUE(compare_pi_models(ours, theirs).pass()) << sign;

        ours[0].near = 1e-18 + sign * 0.01001 * floor;
        PiComparison comparison = compare_pi_models(ours, theirs);
        ASSERT_EQ(comparison.over.size(), 1u) << sign;
        EXPECT_EQ(comparison.over[0].value, near_capacitance);
        EXPECT_NEAR(comparison.over[0].relative, sign * 0.01001, 1e-9);
    }

    // A near capacitor at 1.5 % of the total is its own reference
    theirs.models[{"a", "rise"}] = {"x1/Y", 3e-17, 20, 1.97e-15, 2e-15, 3};
    std::vector<OurPiModel> ours = matching();
    ours[0].far = 1.97e-15;
    ours[0].near = 3e-17 * 1.00999;
    EXPECT_TRUE(compare_pi_models(ours, theirs).pass());
    ours[0].near = 3e-17 * 1.01001;
    EXPECT_FALSE(compare_pi_models(ours, theirs).pass());

    // OpenSTA's rounding can leave C_near just below zero
    theirs.models[{"a", "rise"}] = {"x1/Y", -1e-22, 20, 2e-15, 2e-15, 3};
    ours[0] = {"a", "x1/Y", "rise", 0, 20, 2e-15};
    EXPECT_TRUE(compare_pi_models(ours, theirs).pass());
}

TEST(PiCheckComparison, ZeroResistancePassesOnlyAgainstZero) {
    StaPiModels theirs = two_nets();
    theirs.models[{"a", "rise"}].resistance = 0;
    std::vector<OurPiModel> ours = matching();
    ours[0].resistance = 0;
    EXPECT_TRUE(compare_pi_models(ours, theirs).pass());
    ours[0].resistance = 1e-6;
    PiComparison comparison = compare_pi_models(ours, theirs);
    ASSERT_EQ(comparison.over.size(), 1u);
    EXPECT_EQ(comparison.over[0].value, pi_resistance);
}

TEST(PiCheckComparison, MissingUnmatchedAndOtherDriverFail) {
    std::vector<OurPiModel> ours = matching();
    ours.push_back({"a", "x1/Y", "fall", 2e-16, 20, 2e-15});
    PiComparison missing = compare_pi_models(ours, two_nets());
    EXPECT_FALSE(missing.pass());
    EXPECT_EQ(missing.missing, (std::vector<NetEdge>{{"a", "fall"}}));

    // OpenSTA's unannotated net is missing when we list it
    ours = matching();
    ours.push_back({"c", "x3/SUM", "rise", 1e-16, 10, 1e-15});
    EXPECT_EQ(compare_pi_models(ours, two_nets()).missing, (std::vector<NetEdge>{{"c", "rise"}}));

    PiComparison unmatched = compare_pi_models({matching()[0]}, two_nets());
    EXPECT_FALSE(unmatched.pass());
    EXPECT_EQ(unmatched.unmatched, (std::vector<NetEdge>{{"b", "fall"}}));

    ours = matching();
    ours[1].driver = "x9/Y";
    PiComparison other = compare_pi_models(ours, two_nets());
    EXPECT_FALSE(other.pass());
    ASSERT_EQ(other.other_driver.size(), 1u);
    EXPECT_EQ(other.other_driver[0].first, (NetEdge{"b", "fall"}));
    EXPECT_EQ(other.other_driver[0].second, "x2/Y");

    EXPECT_FALSE(compare_pi_models({}, StaPiModels{}).pass());
}

// huceff net --against-pi on the routed fixture, with printouts of other nets and of none

namespace {

CommandResult against_pi(const std::string& printout) {
    const StaInputs fixture = routed_fixture();
    return run_command(quoted(HUCEFF_COMMAND) + " net " + quoted(fixture.spef) + " --lib " + quoted(fixture.liberty) +
                       " --against-pi " + quoted(cases + "/" + printout));
}

void expect_lines(const CommandResult& result, const std::vector<std::string>& lines) {
    EXPECT_EQ(result.status, 1) << result.output;
    for (const auto& line : lines) EXPECT_NE(result.output.find(line), std::string::npos) << line << "\n" << result.output;
}

}  // namespace

TEST(PiCheckCommand, PrintoutOfOtherNetsFails) {
    expect_lines(against_pi("good.txt"),
                 {"net sample_q[6] rise: C_far ours 1.266208e-14 F, OpenSTA 3e-15 F, +322.0693 %, over 1 %\n",
                  "net _065_ fall: not in OpenSTA's printout\n", "net a rise: OpenSTA gives it a pi model, but ",
                  "net sample_q[6] fall: driven by x2/Q in OpenSTA\n", "compared 2 pi models, one an output edge, of 164 nets of ",
                  "huceff net: pi models differ from OpenSTA's\n"});
    expect_lines(against_pi("empty.txt"), {"compared 0 pi models, one an output edge, of 164 nets of ",
                                           "largest differences none; 0 nets without parasitics",
                                           "huceff net: pi models differ from OpenSTA's\n"});
}
