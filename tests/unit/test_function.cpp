// Arcs and side states of a cell function
#include "char/function.h"

#include <gtest/gtest.h>

using namespace huceff::characterise;

namespace {

CellConfig make_cell(const std::vector<std::string>& inputs, const std::string& output, const std::string& function) {
    CellConfig cell;
    cell.name = "test_cell";
    cell.inputs = inputs;
    cell.outputs = {output};
    cell.ports = inputs;
    cell.ports.push_back(output);
    cell.functions[output] = function;
    return cell;
}

}  // namespace

TEST(Arcs, Inverter) {
    std::vector<Arc> arcs = derive_arcs(make_cell({"A"}, "Y", "!A"));
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related_pin, "A");
    EXPECT_EQ(arcs[0].output_pin, "Y");
    EXPECT_EQ(arcs[0].timing_sense, "negative_unate");
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_TRUE(arcs[0].states[0].levels.empty());
    EXPECT_EQ(arcs[0].states[0].when, "");
    EXPECT_EQ(arcs[0].states[0].sdf_cond, "");
    EXPECT_EQ(arcs[0].states[0].timing_sense, "negative_unate");
}

TEST(Arcs, Nand3) {
    std::vector<Arc> arcs = derive_arcs(make_cell({"A", "B", "C"}, "Y", "!(A&B&C)"));
    ASSERT_EQ(arcs.size(), 3u);
    const std::vector<std::string> whens = {"B&C", "A&C", "A&B"};
    for (size_t i = 0; i < arcs.size(); ++i) {
        EXPECT_EQ(arcs[i].related_pin, std::string(1, static_cast<char>('A' + i)));
        EXPECT_EQ(arcs[i].timing_sense, "negative_unate");
        ASSERT_EQ(arcs[i].states.size(), 1u);
        EXPECT_EQ(arcs[i].states[0].when, whens[i]);
        for (const auto& [pin, level] : arcs[i].states[0].levels)
            EXPECT_TRUE(level) << pin;
        EXPECT_EQ(arcs[i].states[0].levels.size(), 2u);
    }
}

// Every state of every arc, in the order of the other inputs counted up in binary
TEST(Arcs, Aoi22ThreeStatesPerArcInOrder) {
    struct Expected {
        const char* when;
        const char* sdf_cond;
    };
    const std::vector<std::pair<std::string, std::vector<Expected>>> expected = {
        {"A1",
         {{"A2&!B1&!B2", "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"},
          {"A2&!B1&B2", "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1"},
          {"A2&B1&!B2", "A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0"}}},
        {"A2",
         {{"A1&!B1&!B2", "A1 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"},
          {"A1&!B1&B2", "A1 == 1'b1 && B1 == 1'b0 && B2 == 1'b1"},
          {"A1&B1&!B2", "A1 == 1'b1 && B1 == 1'b1 && B2 == 1'b0"}}},
        {"B1",
         {{"!A1&!A2&B2", "A1 == 1'b0 && A2 == 1'b0 && B2 == 1'b1"},
          {"!A1&A2&B2", "A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1"},
          {"A1&!A2&B2", "A1 == 1'b1 && A2 == 1'b0 && B2 == 1'b1"}}},
        {"B2",
         {{"!A1&!A2&B1", "A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b1"},
          {"!A1&A2&B1", "A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1"},
          {"A1&!A2&B1", "A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1"}}},
    };

    std::vector<Arc> arcs = derive_arcs(make_cell({"A1", "A2", "B1", "B2"}, "Y", "!((A1&A2)|(B1&B2))"));
    ASSERT_EQ(arcs.size(), expected.size());
    for (size_t i = 0; i < arcs.size(); ++i) {
        const auto& [related, states] = expected[i];
        ASSERT_EQ(arcs[i].related_pin, related);
        EXPECT_EQ(arcs[i].output_pin, "Y");
        EXPECT_EQ(arcs[i].timing_sense, "negative_unate");
        ASSERT_EQ(arcs[i].states.size(), states.size()) << related;
        for (size_t s = 0; s < states.size(); ++s) {
            const SideState& state = arcs[i].states[s];
            EXPECT_EQ(state.when, states[s].when) << related << " state " << s;
            EXPECT_EQ(state.sdf_cond, states[s].sdf_cond) << related << " state " << s;
            EXPECT_EQ(state.timing_sense, "negative_unate") << related << " state " << s;
            EXPECT_EQ(state.levels.size(), 3u) << related << " state " << s;
            EXPECT_EQ(state.levels.count(related), 0u) << related << " state " << s;
        }
    }
}

TEST(Arcs, Xor2) {
    std::vector<Arc> arcs = derive_arcs(make_cell({"A", "B"}, "X", "A^B"));
    ASSERT_EQ(arcs.size(), 2u);
    for (const auto& arc : arcs) {
        EXPECT_EQ(arc.timing_sense, "non_unate");
        ASSERT_EQ(arc.states.size(), 2u);
        EXPECT_EQ(arc.states[0].timing_sense, "positive_unate");
        EXPECT_EQ(arc.states[1].timing_sense, "negative_unate");
    }
    EXPECT_EQ(arcs[0].states[0].when, "!B");
    EXPECT_EQ(arcs[0].states[0].sdf_cond, "B == 1'b0");
    EXPECT_EQ(arcs[0].states[1].when, "B");
    EXPECT_EQ(arcs[0].states[1].sdf_cond, "B == 1'b1");
    EXPECT_EQ(arcs[1].states[0].when, "!A");
    EXPECT_EQ(arcs[1].states[1].when, "A");
}

TEST(Arcs, Mux2) {
    std::vector<Arc> arcs = derive_arcs(make_cell({"A0", "A1", "S"}, "X", "(A0&!S)|(A1&S)"));
    ASSERT_EQ(arcs.size(), 3u);

    // A0 passes while S is low, whatever A1
    EXPECT_EQ(arcs[0].related_pin, "A0");
    EXPECT_EQ(arcs[0].timing_sense, "positive_unate");
    ASSERT_EQ(arcs[0].states.size(), 2u);
    EXPECT_EQ(arcs[0].states[0].when, "!A1&!S");
    EXPECT_EQ(arcs[0].states[1].when, "A1&!S");
    EXPECT_EQ(arcs[0].states[0].levels, (std::map<std::string, bool>{{"A1", false}, {"S", false}}));

    // A1 passes while S is high
    EXPECT_EQ(arcs[1].related_pin, "A1");
    EXPECT_EQ(arcs[1].timing_sense, "positive_unate");
    ASSERT_EQ(arcs[1].states.size(), 2u);
    EXPECT_EQ(arcs[1].states[0].when, "!A0&S");
    EXPECT_EQ(arcs[1].states[1].when, "A0&S");

    // S matters only when the data inputs differ
    EXPECT_EQ(arcs[2].related_pin, "S");
    EXPECT_EQ(arcs[2].timing_sense, "non_unate");
    ASSERT_EQ(arcs[2].states.size(), 2u);
    EXPECT_EQ(arcs[2].states[0].when, "!A0&A1");
    EXPECT_EQ(arcs[2].states[0].timing_sense, "positive_unate");
    EXPECT_EQ(arcs[2].states[1].when, "A0&!A1");
    EXPECT_EQ(arcs[2].states[1].timing_sense, "negative_unate");
}

TEST(Arcs, InputWithoutEffectHasNoArc) {
    std::vector<Arc> arcs = derive_arcs(make_cell({"A", "B"}, "Y", "!A|(B&!B)"));
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related_pin, "A");
}

TEST(Arcs, GarbledFunctionFails) {
    EXPECT_THROW(derive_arcs(make_cell({"A", "B"}, "Y", "!(A&B")), std::runtime_error);
    EXPECT_THROW(derive_arcs(make_cell({"A", "B"}, "Y", "A&%B")), std::runtime_error);
}

TEST(Arcs, FunctionNamingOtherPinFails) {
    EXPECT_THROW(derive_arcs(make_cell({"A"}, "Y", "!(A&B)")), std::runtime_error);
}
