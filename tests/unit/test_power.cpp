// Leakage decks and values, and the internal energy of a point
#include "char/leakage.h"
#include "char/staging.h"
#include "char_runs.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace huceff::characterise;
using char_runs::setup_of;

namespace {

const std::string leakage_cases = char_runs::source_dir + "/tests/cases/char/leakage";

DeckSetup leakage_setup(const std::string& cell) {
    DeckSetup setup = setup_of(cell, 1e-9);
    setup.leakage_template = read_text(char_runs::source_dir + "/templates/leakage.sp");
    return setup;
}

std::vector<std::string> whens(const std::vector<InputState>& states) {
    std::vector<std::string> list;
    for (const auto& state : states) list.push_back(state.when);
    return list;
}

}  // namespace

// Input states

TEST(LeakageStates, CountUpWithTheFirstInputMostSignificant) {
    EXPECT_EQ(whens(input_states(setup_of("inv_x1", 1e-9).cell)), (std::vector<std::string>{"!A", "A"}));
    auto states = input_states(setup_of("aoi22_x1", 1e-9).cell);
    ASSERT_EQ(states.size(), 16u);
    EXPECT_EQ(states[0].when, "!A1&!A2&!B1&!B2");
    EXPECT_EQ(states[1].when, "!A1&!A2&!B1&B2");
    EXPECT_EQ(states[8].when, "A1&!A2&!B1&!B2");
    EXPECT_EQ(states[15].when, "A1&A2&B1&B2");
    EXPECT_EQ(states[8].bits, "1000");
    EXPECT_TRUE(states[8].levels.at("A1"));
    EXPECT_FALSE(states[8].levels.at("B2"));
}

// Deck

TEST(LeakageDeck, SetsEveryInputOfEveryStateBeforeItsOperatingPoint) {
    DeckSetup setup = leakage_setup("nand2_x1");
    std::string deck = render_leakage_deck(setup, input_states(setup.cell));
    EXPECT_EQ(deck.find_first_of("{}"), std::string::npos) << deck;
    EXPECT_EQ(deck.rfind("* huceff leakage nand2_x1 tt_025C_1v80\n", 0), 0u) << deck;
    EXPECT_NE(deck.find(".options gmin=1e-18\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("VA A 0 dc 0\nVB B 0 dc 0\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("Xdut A B vgnd vgnd vpwr vpwr Y nand2_x1\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("alter va dc=1.8\nalter vb dc=0\nop\nlet s3 = -1.8 * i(vvpwr)\necho state 10 $&s3\n"),
              std::string::npos)
        << deck;
    EXPECT_NE(deck.find("echo state 11 $&s4\ndestroy all\n"), std::string::npos) << deck;
}

// Parsed values

TEST(LeakageValues, ReadEveryStateAndFailTheUnreadable) {
    auto states = input_states(setup_of("nand2_x1", 1e-9).cell);
    std::vector<std::string> failed;
    Leakage values = parse_leakage("state 00 1.5e-12\nstate 01 $&s2\nstate 10 2e-10 3\nstate 11 4e-11\n", states, failed);
    EXPECT_EQ(values, (Leakage{{"!A&!B", 1.5e-12}, {"A&B", 4e-11}}));
    EXPECT_EQ(failed, (std::vector<std::string>{"!A&B", "A&!B"}));

    failed.clear();
    values = parse_leakage("state 00 1e-12\n", states, failed);
    EXPECT_EQ(failed.size(), 3u);
    EXPECT_THROW(parse_leakage("state 100 1e-12\n", states, failed), std::runtime_error);
    EXPECT_THROW(parse_leakage("state 11 1e-12\nstate 11 1e-12\n", states, failed), std::runtime_error);
}

TEST(LeakageValues, KeptFileRoundTripsAndGarbledFails) {
    Leakage read = read_leakage(leakage_cases + "/good.txt");
    EXPECT_EQ(read, (Leakage{{"!A", 2.2178e-13}, {"A", 5.0443e-10}}));

    char_runs::ScratchFolder folder("power", "round_trip");
    Leakage values{{"!A&B", 1.0 / 3 * 1e-12}, {"A&B", 2.0 / 7 * 1e-10}};
    write_leakage(folder.path() + "/leakage.txt", values);
    EXPECT_EQ(read_leakage(folder.path() + "/leakage.txt"), values);

    for (const char* name : {"not_number.txt", "repeated_state.txt", "too_few_fields.txt"}) {
        std::string path = leakage_cases + "/" + name;
        try {
            read_leakage(path);
            ADD_FAILURE() << name << " read without error";
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find(path + ":"), std::string::npos) << error.what();
        }
    }
    EXPECT_THROW(read_leakage(leakage_cases + "/no_such_file.txt"), std::runtime_error);
}

// inv_x1 on the kit's models. With A high the off pfet leaks, with A low the off nfet, whose
// current is three orders smaller and would be swamped by the default junction gmin.
TEST(LeakageSession, InverterOnTheKit) {
    DeckSetup setup = leakage_setup("inv_x1");
    char_runs::ScratchFolder folder("power", "inverter");
    LeakageReport report = run_leakage(setup, folder.path() + "/leakage");
    ASSERT_TRUE(report.failed.empty()) << report.error;
    ASSERT_EQ(report.values.size(), 2u);
    EXPECT_GT(report.values.at("A"), 1e-10);
    EXPECT_LT(report.values.at("A"), 2e-9);
    EXPECT_GT(report.values.at("!A"), 1e-14);
    EXPECT_LT(report.values.at("!A"), 1e-12);
    EXPECT_EQ(read_leakage(folder.path() + "/leakage/leakage.txt"), report.values);
}

// Internal energy

// inv_x1 at 0.01 pF. Output rise: the input falls, so A is high before the crossing at 0.1 ns and
// low after it, up to the stop at 1 ns. 20 fC from the supply at 1.8 V is 36 fJ, the load took
// 0.01 pF times 1.79 V times 1.8 V, 32.22 fJ, and the leakage 10 uW for 0.1 ns and 1 uW for
// 0.9 ns, 1.9 fJ, leaving 1.88 fJ. Output fall: the load is not charged from the supply, and the
// leakage is 1 uW for 0.1 ns and 10 uW for 0.9 ns, 9.1 fJ, leaving 26.9 fJ.
TEST(InternalEnergy, SupplyLessLoadAndLeakageOfEachSide) {
    DeckSetup setup = setup_of("inv_x1", 1e-9);
    const Arc& arc = setup.arcs.at(0);
    Leakage leakage{{"A", 1e-5}, {"!A", 1e-6}};
    Result rise{0, 0, -2e-14, 0, 1.79, 1e-10, 1e-9};
    Result fall{0, 0, -2e-14, 0, 0.01, 1e-10, 1e-9};
    EXPECT_NEAR(internal_energy(setup, arc, {"A", "Y", "rise", 0, 0.1, 0.01}, rise, leakage), 1.88e-15, 1e-21);
    EXPECT_NEAR(internal_energy(setup, arc, {"A", "Y", "fall", 0, 0.1, 0.01}, fall, leakage), 26.9e-15, 1e-21);

    // A state with no leakage value
    EXPECT_THROW(internal_energy(setup, arc, {"A", "Y", "rise", 0, 0.1, 0.01}, rise, {{"A", 1e-5}}), std::runtime_error);
}
