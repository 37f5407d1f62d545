// huceff char's command line
#include "command.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <unistd.h>

namespace {

const std::string huceff = HUCEFF_COMMAND;

// An empty run folder, so a grid check stops at its first cell's missing results
class CharCommand : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = (std::filesystem::temp_directory_path() / ("huceff_test_char_command_" + std::to_string(::getpid()))).string();
        std::filesystem::create_directories(folder_);
    }
    void TearDown() override { std::filesystem::remove_all(folder_); }

    CommandResult check(const std::string& arguments) const {
        return run_command(quoted(huceff) + " char --out " + quoted(folder_) + " " + arguments);
    }

    std::string folder_;
};

}  // namespace

TEST_F(CharCommand, CheckGridOfEveryCell) {
    for (const char* arguments : {"--check-grid -j2", "--check-grid all -j2", "-j2 --check-grid"}) {
        CommandResult result = check(arguments);
        EXPECT_NE(result.status, 0) << arguments;
        EXPECT_NE(result.output.find("/inv_x1: no result for grid point"), std::string::npos) << arguments << "\n" << result.output;
    }
}

TEST_F(CharCommand, CheckGridOfNamedCells) {
    CommandResult result = check("--check-grid nand3_x2 -j2");
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("/nand3_x2: no result for grid point"), std::string::npos) << result.output;
}

TEST_F(CharCommand, CheckGridRefusals) {
    for (const char* arguments : {"--check-grid all inv_x1", "--check-grid --write-only", "--check-grid --refine",
                                  "--check-grid no_such_cell"}) {
        CommandResult result = check(arguments);
        EXPECT_NE(result.status, 0) << arguments;
        EXPECT_EQ(result.output.find("no result for grid point"), std::string::npos) << arguments << "\n" << result.output;
    }
}

TEST_F(CharCommand, CheckProbesWithoutSampleFails) {
    CommandResult result = check("--check-probes --probes " + quoted(folder_ + "/no_probes.toml") + " -j2");
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find(folder_ + "/no_probes.toml: no such file"), std::string::npos) << result.output;
}

TEST_F(CharCommand, CheckProbesRefusals) {
    for (const char* arguments : {"--check-probes --check-grid", "--check-probes --refine", "--check-probes --write-only"}) {
        CommandResult result = check(std::string(arguments) + " --probes " + quoted(folder_ + "/no_probes.toml"));
        EXPECT_NE(result.status, 0) << arguments;
        EXPECT_NE(result.output.find("exclude each other"), std::string::npos) << arguments << "\n" << result.output;
    }
}
