// Liberty functions and the equivalence of when conditions
#include "liberty/function.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace huceff::liberty {
namespace {

bool eval(const std::string& text, const std::map<std::string, bool>& levels) {
    return Function(text).evaluate(levels);
}

TEST(Function, Operators) {
    std::map<std::string, bool> levels = {{"A", true}, {"B", false}, {"C", true}};
    EXPECT_FALSE(eval("!A", levels));
    EXPECT_FALSE(eval("A'", levels));
    EXPECT_TRUE(eval("A''", levels));
    EXPECT_FALSE(eval("A&B", levels));
    EXPECT_FALSE(eval("A*B", levels));
    EXPECT_FALSE(eval("A B", levels));
    EXPECT_TRUE(eval("A C", levels));
    EXPECT_TRUE(eval("A|B", levels));
    EXPECT_TRUE(eval("B+C", levels));
    EXPECT_TRUE(eval("A^B", levels));
    EXPECT_FALSE(eval("A^C", levels));
    EXPECT_TRUE(eval("1", levels));
    EXPECT_FALSE(eval("0", levels));
    EXPECT_TRUE(eval("!(B)&(A|0)", levels));
    EXPECT_TRUE(eval("(A&B)'", levels));
    EXPECT_TRUE(eval("A[0]&C", {{"A[0]", true}, {"C", true}}));
}

TEST(Function, Precedence) {
    // OR below AND: A | (B & C)
    std::map<std::string, bool> levels = {{"A", true}, {"B", false}, {"C", false}};
    EXPECT_TRUE(eval("A|B&C", levels));
    EXPECT_TRUE(eval("B&C|A", levels));

    // XOR above AND: A & (B ^ C)
    levels = {{"A", false}, {"B", true}, {"C", false}};
    EXPECT_FALSE(eval("A&B^C", levels));
    EXPECT_TRUE(eval("(A&B)^C", {{"A", true}, {"B", true}, {"C", false}}));
    EXPECT_TRUE(eval("B^C&A", {{"A", true}, {"B", true}, {"C", false}}));
    EXPECT_FALSE(eval("B^C&A", {{"A", false}, {"B", true}, {"C", false}}));

    // Inversion first
    EXPECT_TRUE(eval("!A&B", {{"A", false}, {"B", true}}));
    EXPECT_FALSE(eval("!(A&B)", {{"A", true}, {"B", true}}));
}

TEST(Function, PinsInOrderOfUse) {
    Function function("(A0&!S)|(A1&S)");
    EXPECT_EQ(function.pins(), (std::vector<std::string>{"A0", "S", "A1"}));
}

TEST(Function, MissingLevelThrows) {
    EXPECT_THROW(eval("A&B", {{"A", true}}), std::runtime_error);
}

TEST(Function, GarbledTextThrowsWithPosition) {
    try {
        Function("A&#B");
        FAIL() << "no exception";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("'#'"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("position 3"), std::string::npos) << error.what();
    }
    try {
        Function("!(A&B");
        FAIL() << "no exception";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("position 2"), std::string::npos) << error.what();
    }
    EXPECT_THROW(Function("A&B)"), std::runtime_error);
    EXPECT_THROW(Function("(A&B"), std::runtime_error);
    EXPECT_THROW(Function("A&"), std::runtime_error);
    EXPECT_THROW(Function(""), std::runtime_error);
    EXPECT_THROW(Function("  "), std::runtime_error);
    EXPECT_THROW(Function("A&()"), std::runtime_error);
    EXPECT_THROW(Function("2A"), std::runtime_error);
}

// Names of buses and a ' after a blank, as the reader's name check passes them
TEST(Function, BusRangesAndSpacedInversion) {
    EXPECT_EQ(Function("D[1:0] & A").pins(), (std::vector<std::string>{"D[1:0]", "A"}));
    EXPECT_FALSE(eval("A '", {{"A", true}}));
    EXPECT_TRUE(eval("(A B) ' ", {{"A", true}, {"B", false}}));
    EXPECT_THROW(Function("D[1:"), std::runtime_error);
    EXPECT_THROW(Function("D[]"), std::runtime_error);
}

// Bit k of an assignment is the level of pin k, so A&!B with A at bit 0 holds at assignment 1
TEST(Function, TruthTableOfEveryAssignment) {
    const Function function("A&!B");
    EXPECT_EQ(function.truth_table({0, 1}, 2), (std::vector<std::uint64_t>{0x2}));
    EXPECT_EQ(function.truth_table({1, 0}, 2), (std::vector<std::uint64_t>{0x4}));
    EXPECT_EQ(function.truth_table({0, -1}, 1), (std::vector<std::uint64_t>{0x2}));
    EXPECT_EQ(Function("!A").truth_table({0}, 1), (std::vector<std::uint64_t>{0x1}));
    EXPECT_EQ(Function("1").truth_table({}, 0), (std::vector<std::uint64_t>{0x1}));
    EXPECT_EQ(Function("!G").truth_table({6}, 7), (std::vector<std::uint64_t>{~0ull, 0}));
    EXPECT_EQ(Function("A").truth_table({5}, 6), (std::vector<std::uint64_t>{0xFFFFFFFF00000000ull}));
    EXPECT_THROW(function.truth_table({0}, 2), std::runtime_error);
    EXPECT_THROW(function.truth_table({0, 2}, 2), std::runtime_error);
    EXPECT_EQ(Function("A").truth_table({15}, 16).size(), 1024u);
    EXPECT_THROW(Function("A").truth_table({0}, 17), std::runtime_error);
}

TEST(Condition, SameStatesHoweverWritten) {
    const char* const same[][2] = {
        {"A&B", "B&A"},   {"A&B", "A*B"},   {"A&B", "A B"},   {"A&B", "!(!A|!B)"},    {"A&!B", "!B&A"},
        {"A&!B", "B'*A"}, {"!B", "B'"},     {"!(A&B)", "!A|!B"}, {"A", "A&(B|!B)"}, {"A|!A", "1"},
    };
    for (const auto& pair : same) {
        EXPECT_TRUE(same_condition(pair[0], pair[1])) << pair[0] << " and " << pair[1];
        EXPECT_TRUE(same_condition(pair[1], pair[0])) << pair[1] << " and " << pair[0];
    }

    const char* const other[][2] = {
        {"A&B", "A&!B"}, {"A&!B", "!A&B"}, {"A", "A&B"}, {"A", "a"}, {"A^B", "A|B"}, {"0", "1"},
    };
    for (const auto& pair : other) {
        EXPECT_FALSE(same_condition(pair[0], pair[1])) << pair[0] << " and " << pair[1];
        EXPECT_FALSE(same_condition(pair[1], pair[0])) << pair[1] << " and " << pair[0];
    }
}

TEST(Condition, EmptyTextIsNoCondition) {
    EXPECT_TRUE(same_condition("", ""));
    for (const char* condition : {"A", "1", "A|!A"}) {
        EXPECT_FALSE(same_condition("", condition)) << condition;
        EXPECT_FALSE(same_condition(condition, "")) << condition;
    }
}

TEST(Condition, GarbledConditionFails) {
    for (const char* garbled : {"A&", "(A", "A $ B", "2"}) {
        EXPECT_THROW(same_condition(garbled, "A"), std::runtime_error) << garbled;
        EXPECT_THROW(same_condition("A", garbled), std::runtime_error) << garbled;
        EXPECT_THROW(same_condition(garbled, ""), std::runtime_error) << garbled;
        EXPECT_THROW(same_condition("", garbled), std::runtime_error) << garbled;
    }
}

// Agreement at every assignment of the pins of both, by evaluate, which takes no part in Condition
bool agree_everywhere(const std::string& first, const std::string& second) {
    const Function one(first), other(second);
    std::vector<std::string> pins = one.pins();
    for (const auto& pin : other.pins())
        if (std::find(pins.begin(), pins.end(), pin) == pins.end())
            pins.push_back(pin);
    for (unsigned long code = 0; code < (1ul << pins.size()); ++code) {
        std::map<std::string, bool> levels;
        for (std::size_t i = 0; i < pins.size(); ++i)
            levels[pins[i]] = (code >> i) & 1;
        if (one.evaluate(levels) != other.evaluate(levels))
            return false;
    }
    return true;
}

// Conditions past six pins span several words of a truth table
TEST(Condition, AgreesWithEvaluationOfEveryPair) {
    const std::vector<std::string> conditions = {
        "A",
        "A&(H|!H)",
        "G",
        "G&(A|!A)",
        "!G",
        "A&B&C&D&E&F&G",
        "G&F&E&D&C&B&A",
        "A&B&C&D&E&F&!G",
        "A&B&C&D&E&F&G&(H|!H)",
        "(A^G)&(B|H)",
        "(G^A)&(H|B)",
        "!(!(A^G)|!(B|H))",
        "A|B|C|D|E|F|G|H",
        "!(!A&!B&!C&!D&!E&!F&!G&!H)",
        "0",
        "A&!A",
        "1",
    };
    for (const auto& first : conditions)
        for (const auto& second : conditions)
            EXPECT_EQ(same_condition(first, second), agree_everywhere(first, second)) << first << " and " << second;
}

// A condition of pins P0 to P(count - 1), in the given order
std::string all_pins(std::size_t count, bool reversed) {
    std::string text;
    for (std::size_t i = 0; i < count; ++i)
        text += (text.empty() ? "P" : "&P") + std::to_string(reversed ? count - 1 - i : i);
    return text;
}

TEST(Condition, SixteenPinsAtMost) {
    EXPECT_TRUE(same_condition(all_pins(16, false), all_pins(16, true)));
    EXPECT_FALSE(same_condition(all_pins(16, false), all_pins(15, true)));
    try {
        Condition condition(all_pins(17, false));
        FAIL() << "no exception";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()),
                  "condition \"" + all_pins(17, false) + "\": names 17 pins, more than the 16 we compare");
    }
}

}  // namespace
}  // namespace huceff::liberty
