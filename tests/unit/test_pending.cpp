// The pending list: rows, absent cells and accuracy rows
#include "checks/pending.h"
#include "command.h"

#include <gtest/gtest.h>

using namespace huceff::checks;

namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/pending";

std::string read_error(const std::string& path) {
    try {
        read_pending(path);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

PendingRow row(const std::string& key, const std::string& reason = "a reason") {
    return {key, reason, 1};
}

std::vector<std::string> keys_of(const std::vector<PendingRow>& rows) {
    std::vector<std::string> keys;
    for (const auto& found : rows) keys.push_back(found.key);
    return keys;
}

CommandResult huceff_pending(const std::string& file) {
    return run_command(quoted(HUCEFF_COMMAND) + " pending " + quoted(cases + "/" + file));
}

bool has(const CommandResult& result, const std::string& text) {
    return result.output.find(text) != std::string::npos;
}

}  // namespace

// Reading

TEST(Pending, ReadsRowsWithReasons) {
    auto rows = read_pending(cases + "/good");
    ASSERT_EQ(rows.size(), 4u);

    EXPECT_EQ(rows[0].key, "huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present");
    EXPECT_EQ(rows[0].reason, "not written yet; its twin median is open");
    EXPECT_EQ(rows[0].line, 3);

    // Indented, with a tab before the reason
    EXPECT_EQ(rows[1].key, "plan:paths:gate");
    EXPECT_EQ(rows[1].reason, "not built yet; indented and separated by a tab");
    EXPECT_EQ(rows[1].line, 4);

    EXPECT_EQ(rows[2].key, "huceff_sky130:arcs");
    EXPECT_EQ(rows[2].reason, "tool: signoff takes the wrong slew threshold");
    EXPECT_EQ(rows[2].line, 7);

    // Carriage return dropped
    EXPECT_EQ(rows[3].key, "huceff_sky130:arcs:nand3_x2");
    EXPECT_EQ(rows[3].reason, "carriage return at the end");
    EXPECT_EQ(rows[3].line, 8);
}

TEST(Pending, RowWithoutReasonFails) {
    std::string error = read_error(cases + "/no_reason");
    EXPECT_NE(error.find(cases + "/no_reason:3:"), std::string::npos) << error;
}

TEST(Pending, RowWithoutCheckFails) {
    std::string error = read_error(cases + "/no_check");
    EXPECT_NE(error.find(cases + "/no_check:3:"), std::string::npos) << error;
}

// A key whose CHECK part is empty names no check either
TEST(Pending, RowWithEmptyCheckFails) {
    std::string error = read_error(cases + "/empty_check");
    EXPECT_NE(error.find(cases + "/empty_check:2:"), std::string::npos) << error;
}

TEST(Pending, ReadsStarsInNameAndItem) {
    EXPECT_EQ(keys_of(read_pending(cases + "/stars")),
              (std::vector<std::string>{"huceff_*:liberty:nand3_x2/tt_025C_1v80/present",
                                        "huceff_sky130:liberty:*/tt_025C_1v80/present", "huceff_*:arcs:*"}));
}

// signoff allows * in NAME and ITEM only
TEST(Pending, StarInCheckFails) {
    for (const char* place : {"/star_check:3:", "/star_inside_check:2:"}) {
        std::string file = std::string(place).substr(0, std::string(place).find(':'));
        std::string error = read_error(cases + file);
        EXPECT_NE(error.find(cases + place), std::string::npos) << error;
    }
}

TEST(Pending, MissingFileFails) {
    std::string error = read_error(cases + "/no_such_file");
    EXPECT_NE(error.find(cases + "/no_such_file"), std::string::npos) << error;
}

// Absent cells

const std::string library = "huceff_sky130";

TEST(Pending, CellAbsentOnlyForThatCellAndCorner) {
    std::vector<PendingRow> rows = {row("huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present")};
    EXPECT_TRUE(lists_cell_absent(rows, library, "nand3_x2", "tt_025C_1v80"));
    EXPECT_FALSE(lists_cell_absent(rows, library, "inv_x1", "tt_025C_1v80"));
    EXPECT_FALSE(lists_cell_absent(rows, library, "nand3_x2", "ss_100C_1v60"));
    EXPECT_FALSE(lists_cell_absent(rows, library, "nand3", "tt_025C_1v80"));
    EXPECT_FALSE(lists_cell_absent({}, library, "nand3_x2", "tt_025C_1v80"));

    // Other checks, items and shapes of key
    for (const char* key : {"huceff_sky130:arcs:nand3_x2/tt_025C_1v80/present",
                            "huceff_sky130:liberty:nand3_x2/tt_025C_1v80",
                            "huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present/extra",
                            "huceff_sky130:liberty:xnand3_x2/tt_025C_1v80/present",
                            "huceff_sky130:liberty:tt_025C_1v80/present", "huceff_sky130:liberty",
                            "huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present:extra"})
        EXPECT_FALSE(lists_cell_absent({row(key)}, library, "nand3_x2", "tt_025C_1v80")) << key;

    // Among other rows, in either place
    std::vector<PendingRow> several = {row("plan:paths:gate"), row("huceff_sky130:liberty:inv_x1/tt_025C_1v80/present"),
                                       row("huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present")};
    EXPECT_TRUE(lists_cell_absent(several, library, "nand3_x2", "tt_025C_1v80"));
    EXPECT_TRUE(lists_cell_absent(several, library, "inv_x1", "tt_025C_1v80"));
}

TEST(Pending, AbsenceKeyFromPlanOrLibertyRow) {
    std::vector<PendingRow> rows = {row("miss:time-step:buf_x1"), row("plan:cells:buf_x1"),
                                    row("huceff_sky130:liberty:nand2_x1/tt_025C_1v80/present")};
    EXPECT_EQ(absence_key(rows, library, "buf_x1", "tt_025C_1v80"), "plan:cells:buf_x1");
    EXPECT_EQ(absence_key(rows, library, "nand2_x1", "tt_025C_1v80"), "huceff_sky130:liberty:nand2_x1/tt_025C_1v80/present");
    EXPECT_EQ(absence_key(rows, library, "nand2_x1", "ss_100C_1v60"), "");

    // A row of another check, a longer name or a plan row of another part leaves nothing out
    for (const char* key : {"miss:time-step:buf_x1", "miss:mapping:buf_x1", "plan:cells:buf_x10", "plan:cells:buf_x1/x",
                            "plan:power:buf_x1", "huceff_sky130:arcs:buf_x1/tt_025C_1v80/present"})
        EXPECT_EQ(absence_key({row(key)}, library, "buf_x1", "tt_025C_1v80"), "") << key;
}

TEST(Pending, CellAbsentThroughStars) {
    for (const char* key : {"huceff_*:liberty:nand3_x2/tt_025C_1v80/present",
                            "*:liberty:nand3_x2/tt_025C_1v80/present",
                            "huceff_sky130:liberty:*/tt_025C_1v80/present",
                            "huceff_sky130:liberty:nand3_*/tt_025C_1v80/present",
                            "huceff_sky130:liberty:nand3_x2*/tt_025C_1v80/present",
                            "huceff_sky130:liberty:nand3_x2/*/present", "huceff_sky130:liberty:*present",
                            "huceff_sky130:liberty:*"})
        EXPECT_TRUE(lists_cell_absent({row(key)}, library, "nand3_x2", "tt_025C_1v80")) << key;

    // Just past each star
    for (const char* key : {"huceff_sky130:liberty:*/ss_100C_1v60/present",
                            "huceff_sky130:liberty:inv_*/tt_025C_1v80/present",
                            "huceff_sky130:liberty:*/tt_025C_1v80/presen",
                            "huceff_sky130:liberty:*/tt_025C_1v80/present/extra",
                            "huceff_sky130:liberty:nand3_x2/*/present/extra", "huceff_*:arcs:*",
                            "huceff_*:liberty"})
        EXPECT_FALSE(lists_cell_absent({row(key)}, library, "nand3_x2", "tt_025C_1v80")) << key;

    std::vector<PendingRow> ending = {row("huceff_sky130:liberty:*x2/tt_025C_1v80/present")};
    EXPECT_TRUE(lists_cell_absent(ending, library, "nand3_x2", "tt_025C_1v80"));
    EXPECT_FALSE(lists_cell_absent(ending, library, "inv_x1", "tt_025C_1v80"));
}

// Only a row of this library's name, which signoff reads, leaves a cell out
TEST(Pending, CellAbsentOnlyForThisLibrary) {
    for (const char* key : {"plan:liberty:nand3_x2/tt_025C_1v80/present", "miss:liberty:nand3_x2/tt_025C_1v80/present",
                            "huceff_sky13:liberty:nand3_x2/tt_025C_1v80/present",
                            "huceff_sky130x:liberty:nand3_x2/tt_025C_1v80/present",
                            "other_*:liberty:nand3_x2/tt_025C_1v80/present"})
        EXPECT_FALSE(lists_cell_absent({row(key)}, library, "nand3_x2", "tt_025C_1v80")) << key;
    EXPECT_TRUE(lists_cell_absent({row("huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present")}, library, "nand3_x2",
                                  "tt_025C_1v80"));
    EXPECT_FALSE(lists_cell_absent({row("huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present")}, "other_library",
                                   "nand3_x2", "tt_025C_1v80"));
}

// Accuracy rows

TEST(Pending, AccuracyRowsFlagged) {
    std::vector<PendingRow> rows = {
        row("huceff_sky130:arcs:nand3_x2/tt_025C_1v80/A"),
        row("miss:twin-median"),
        row("huceff_sky130:reference"),
        row("huceff_sky130:arcs"),
        row("plan:paths:gate", "not built yet"),
        row("huceff_sky130:arcs:inv_x1", "tool: signoff takes the wrong slew threshold"),
        row("huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present"),
        row("huceff_sky130:liberty:marcs_x1/tt_025C_1v80/present"),
    };
    EXPECT_EQ(keys_of(accuracy_rows(rows)),
              (std::vector<std::string>{"huceff_sky130:arcs:nand3_x2/tt_025C_1v80/A", "miss:twin-median",
                                        "huceff_sky130:reference", "huceff_sky130:arcs",
                                        "huceff_sky130:arcs:inv_x1"}));
}

// A tool: reason exempts no accuracy check
TEST(Pending, ToolReasonOnAccuracyRowFlagged) {
    const std::string tool = "tool: signoff takes the wrong slew threshold";
    std::vector<PendingRow> rows = {row("huceff_sky130:arcs:nand3_x2/tt_025C_1v80/A", tool),
                                    row("huceff_sky130:reference", tool), row("miss:twin-median", tool),
                                    row("miss:paths:stage3", tool)};
    EXPECT_EQ(keys_of(accuracy_rows(rows)), keys_of(rows));
}

// A cell left out of the library stands with its measured figure
TEST(Pending, LibraryPresentRowMayStand) {
    std::vector<PendingRow> rows = {
        row("huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present", "twin median 17.83 % against the limit of 10 %"),
        row("huceff_sky130:liberty:inv_x1/tt_025C_1v80/present", "tool: signoff reads the wrong corner"),
        row("plan:paths:gate", "tool: not built yet"),
    };
    EXPECT_TRUE(accuracy_rows(rows).empty());
}

TEST(Pending, AccuracyRowsBehindStars) {
    std::vector<PendingRow> hidden = {row("huceff_*:arcs:*"),    row("*:arcs"),     row("*:reference:nand3_x2"),
                                      row("miss:*median"),        row("miss:twin*"), row("*:paths:gate"),
                                      row("pla*:paths:gate")};
    EXPECT_EQ(keys_of(accuracy_rows(hidden)), keys_of(hidden));

    // Just past: no accuracy word, or a plan row
    std::vector<PendingRow> allowed = {row("miss:*medians"), row("huceff_*:liberty:*"), row("plan:paths:*"),
                                       row("miss:mapping:*"), row("huceff_sky130:liberty:*/tt_025C_1v80/present")};
    EXPECT_TRUE(accuracy_rows(allowed).empty());
}

TEST(Pending, CommittedListHoldsNoAccuracyRow) {
    EXPECT_TRUE(accuracy_rows(read_pending(std::string(HUCEFF_SOURCE_DIR) + "/signoff/pending")).empty());
}

// huceff pending

TEST(PendingCommand, PrintsEveryRowAndNamesTheAccuracyRow) {
    const CommandResult result = huceff_pending("tool_arcs");
    EXPECT_EQ(result.status, 1) << result.output;
    for (const char* key : {"plan:paths:gate", "huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present",
                            "huceff_sky130:arcs:nand3_x2/tt_025C_1v80/A", "miss:mapping:abc-liberty"})
        EXPECT_TRUE(has(result, std::string("  ") + key + "  ")) << key << "\n" << result.output;
    EXPECT_TRUE(has(result, cases + "/tool_arcs:4: accuracy check 'huceff_sky130:arcs:nand3_x2/tt_025C_1v80/A'"))
        << result.output;
    EXPECT_FALSE(has(result, "tool_arcs:3:")) << result.output;
}

TEST(PendingCommand, AllowedRowsPass) {
    const CommandResult result = huceff_pending("allowed");
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_TRUE(has(result, "(4 rows,")) << result.output;
    EXPECT_TRUE(has(result, "  huceff_*:liberty:*/ss_100C_1v60/present  ")) << result.output;
}

TEST(PendingCommand, StarForCheckFailsWithItsLine) {
    const CommandResult result = huceff_pending("star_check");
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_TRUE(has(result, cases + "/star_check:3:")) << result.output;
}

TEST(PendingCommand, MissingFileFails) {
    const CommandResult result = huceff_pending("no_such_file");
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_TRUE(has(result, cases + "/no_such_file")) << result.output;
}

TEST(PendingCommand, AbsentNamesTheRowThatLeavesTheCellOut) {
    auto absent = [](const std::string& cell, const std::string& corner) {
        return run_command(quoted(HUCEFF_COMMAND) + " pending " + quoted(cases + "/allowed") + " --absent " + cell +
                           " --corner " + corner);
    };
    const CommandResult listed = absent("nand3_x2", "tt_025C_1v80");
    EXPECT_EQ(listed.status, 0) << listed.output;
    EXPECT_EQ(listed.output, "listed huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present\n");

    const CommandResult starred = absent("inv_x1", "ss_100C_1v60");
    EXPECT_EQ(starred.output, "listed huceff_*:liberty:*/ss_100C_1v60/present\n");

    const CommandResult other = absent("inv_x1", "tt_025C_1v80");
    EXPECT_EQ(other.status, 0) << other.output;
    EXPECT_EQ(other.output, "not listed\n");

    const CommandResult no_corner =
        run_command(quoted(HUCEFF_COMMAND) + " pending " + quoted(cases + "/allowed") + " --absent inv_x1");
    EXPECT_NE(no_corner.status, 0) << no_corner.output;
    const CommandResult garbled = run_command(quoted(HUCEFF_COMMAND) + " pending " + quoted(cases + "/star_check") +
                                              " --absent inv_x1 --corner tt_025C_1v80");
    EXPECT_NE(garbled.status, 0) << garbled.output;
}
