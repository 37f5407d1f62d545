// The pending list: rows, absent cells and accuracy rows
#include "checks/pending.h"

#include <gtest/gtest.h>

using namespace huceff::checks;

namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/char/pending";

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

TEST(Pending, MissingFileFails) {
    std::string error = read_error(cases + "/no_such_file");
    EXPECT_NE(error.find(cases + "/no_such_file"), std::string::npos) << error;
}

// Absent cells

TEST(Pending, CellAbsentOnlyForThatCellAndCorner) {
    std::vector<PendingRow> rows = {row("huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present")};
    EXPECT_TRUE(lists_cell_absent(rows, "nand3_x2", "tt_025C_1v80"));
    EXPECT_FALSE(lists_cell_absent(rows, "inv_x1", "tt_025C_1v80"));
    EXPECT_FALSE(lists_cell_absent(rows, "nand3_x2", "ss_100C_1v60"));
    EXPECT_FALSE(lists_cell_absent(rows, "nand3", "tt_025C_1v80"));
    EXPECT_FALSE(lists_cell_absent({}, "nand3_x2", "tt_025C_1v80"));

    // Other checks, items and shapes of key
    for (const char* key : {"huceff_sky130:arcs:nand3_x2/tt_025C_1v80/present",
                            "huceff_sky130:liberty:nand3_x2/tt_025C_1v80",
                            "huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present/extra",
                            "huceff_sky130:liberty:xnand3_x2/tt_025C_1v80/present",
                            "huceff_sky130:liberty:tt_025C_1v80/present", "huceff_sky130:liberty",
                            "huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present:extra"})
        EXPECT_FALSE(lists_cell_absent({row(key)}, "nand3_x2", "tt_025C_1v80")) << key;

    // Among other rows, in either place
    std::vector<PendingRow> several = {row("plan:paths:gate"), row("huceff_sky130:liberty:inv_x1/tt_025C_1v80/present"),
                                       row("huceff_sky130:liberty:nand3_x2/tt_025C_1v80/present")};
    EXPECT_TRUE(lists_cell_absent(several, "nand3_x2", "tt_025C_1v80"));
    EXPECT_TRUE(lists_cell_absent(several, "inv_x1", "tt_025C_1v80"));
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
                                        "huceff_sky130:reference", "huceff_sky130:arcs"}));

    // The real list holds none
    EXPECT_TRUE(accuracy_rows(read_pending(std::string(HUCEFF_SOURCE_DIR) + "/signoff/pending")).empty());
}
