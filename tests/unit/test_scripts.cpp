// Set-up, mapping and fault build scripts, the ccache launcher, and make test after a failed build
#include "command.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

namespace fs = std::filesystem;

const std::string source_dir = HUCEFF_SOURCE_DIR;

class TemporaryFolder {
public:
    TemporaryFolder() {
        std::string pattern = (fs::temp_directory_path() / "huceff-scripts.XXXXXX").string();
        if (mkdtemp(pattern.data()) != nullptr) {
            path_ = pattern;
        }
    }
    ~TemporaryFolder() {
        std::error_code error;
        if (!path_.empty()) {
            fs::remove_all(path_, error);
        }
    }
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
}

std::string read_file(const fs::path& path) {
    std::ifstream input(path);
    return std::string((std::istreambuf_iterator<char>(input)), std::istreambuf_iterator<char>());
}

std::string script(const std::string& name) { return source_dir + "/scripts/" + name; }

// read-benchmark with the huceff of this build
std::string read_benchmark() { return "HUCEFF=" + quoted(HUCEFF_COMMAND) + " " + script("read-benchmark"); }

}  // namespace

// scripts/step

TEST(ScriptStep, PrintsNameAndTimeAndPassesStatus) {
    const CommandResult result = run_command(script("step") + " demo sh -c 'echo inside; exit 3'");
    EXPECT_EQ(result.status, 3);
    EXPECT_NE(result.output.find("== demo\ninside\n"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("== demo: "), std::string::npos) << result.output;
    EXPECT_NE(result.output.find(" s (exit 3)"), std::string::npos) << result.output;
}

TEST(ScriptStep, PassingCommandGivesZero) {
    const CommandResult result = run_command(script("step") + " quiet true");
    EXPECT_EQ(result.status, 0);
    EXPECT_NE(result.output.find("(exit 0)"), std::string::npos) << result.output;
}

TEST(ScriptStep, MissingCommandFails) {
    const CommandResult without_command = run_command(script("step") + " lonely");
    EXPECT_EQ(without_command.status, 2);
    const CommandResult unknown_command = run_command(script("step") + " unknown /nonexistent/command");
    EXPECT_EQ(unknown_command.status, 127);
    EXPECT_NE(unknown_command.output.find("(exit 127)"), std::string::npos);
}

// scripts/require-tools

// Each unset or missing root, with the words that name it
TEST(ScriptRequireTools, MissingKitOrFlowIsNamed) {
    const std::pair<const char*, const char*> cases[] = {
        {"PDK_ROOT=/nonexistent/nokit", "/nonexistent/nokit/sky130A"},
        {"env -u PDK_ROOT", "PDK_ROOT is not set"},
        {"FLOW_HOME=/nonexistent/nokit", "/nonexistent/nokit/platforms not found"},
        {"env -u FLOW_HOME", "FLOW_HOME is not set"},
    };
    for (const auto& [environment, expected] : cases) {
        const CommandResult result = run_command(std::string(environment) + " " + script("require-tools"));
        EXPECT_NE(result.status, 0) << environment;
        EXPECT_NE(result.output.find(expected), std::string::npos) << environment << "\n" << result.output;
    }
}

TEST(ScriptRequireTools, MissingToolsAreNamed) {
    TemporaryFolder empty_path;
    ASSERT_FALSE(empty_path.path().empty());
    const CommandResult result = run_command("PATH=" + empty_path.path().string() + " /bin/bash " + script("require-tools"));
    EXPECT_NE(result.status, 0);
    for (const char* tool : {"ngspice", "sta", "yosys", "signoff"}) {
        EXPECT_NE(result.output.find(std::string(tool) + " not found"), std::string::npos)
            << tool << "\n" << result.output;
    }
}

// scripts/read-benchmark

TEST(ScriptReadBenchmark, RunCountBelowOneOrNotANumberIsUsage) {
    for (const char* runs : {"0", "-1", "abc", "2x"}) {
        const CommandResult result = run_command(read_benchmark() + " " + runs);
        EXPECT_EQ(result.status, 2) << runs << "\n" << result.output;
        EXPECT_NE(result.output.find("usage: scripts/read-benchmark"), std::string::npos) << result.output;
    }
}

TEST(ScriptReadBenchmark, MissingKitFails) {
    const CommandResult result = run_command("PDK_ROOT=/nonexistent/nokit " + read_benchmark() + " 1");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("/nonexistent/nokit/sky130A"), std::string::npos) << result.output;
}

// sta lies in /usr/local/bin here, and the script needs the system's own tools
TEST(ScriptReadBenchmark, MissingStaFails) {
    ASSERT_FALSE(fs::exists("/usr/bin/sta") || fs::exists("/bin/sta")) << "sta is in the system's own folders";
    const CommandResult result = run_command("PATH=/usr/bin:/bin " + read_benchmark() + " 1");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("sta not found"), std::string::npos) << result.output;
}

TEST(ScriptReadBenchmark, GarbledLibraryFails) {
    TemporaryFolder kit;
    ASSERT_FALSE(kit.path().empty());
    const fs::path folder = kit.path() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib";
    fs::create_directories(folder);
    write_file(folder / "sky130_fd_sc_hd__tt_025C_1v80.lib", "library (garbled) { cell ( }\n");
    const CommandResult result = run_command("PDK_ROOT=" + kit.path().string() + " " + read_benchmark() + " 1");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("read-benchmark: huceff failed"), std::string::npos) << result.output;
}

TEST(ScriptReadBenchmark, OnePairGivesItsRatio) {
    const CommandResult result = run_command(read_benchmark() + " 1");
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("read-benchmark: median ratio sta / huceff "), std::string::npos) << result.output;
    EXPECT_NE(result.output.find(" over 1 pairs"), std::string::npos) << result.output;
}

// scripts/liberty-refused

// A kit and a flow of our own cases, with the list written into the same temporary folder
class ScriptLibertyRefused : public ::testing::Test {
protected:
    void SetUp() override {
        ASSERT_FALSE(folder_.path().empty());
        fs::create_directories(folder_.path() / "pdk" / "kit");
        fs::create_directories(folder_.path() / "flow" / "platforms" / "p");
        fs::create_directories(folder_.path() / "bin");
    }
    void add_case(const std::string& case_name, const fs::path& target) {
        fs::copy_file(source_dir + "/tests/cases/liberty/" + case_name, folder_.path() / target);
    }
    CommandResult run(const std::string& arguments = "", const std::string& environment = "") {
        return run_command("PDK_ROOT=" + quoted((folder_.path() / "pdk").string()) +
                           " FLOW_HOME=" + quoted((folder_.path() / "flow").string()) + " " + environment + " " +
                           script("liberty-refused") + " " + arguments + " " + quoted(list().string()));
    }
    fs::path list() const { return folder_.path() / "refused.txt"; }
    std::string list_text() const { return read_file(list()); }

    TemporaryFolder folder_;
};

TEST_F(ScriptLibertyRefused, ListsTheFilesOpenStaRefuses) {
    add_case("line_ended.lib", "pdk/kit/line_ended.lib");
    add_case("syntax.lib", "flow/platforms/p/syntax.lib");
    write_file(folder_.path() / "pdk" / "kit" / "models.lib", "* SPICE models\n.lib tt\n.endl tt\n");
    write_file(folder_.path() / "pdk" / "kit" / "notes.txt", "not Liberty\n");
    ASSERT_EQ(run_command("gzip -c " + quoted(source_dir + "/tests/cases/liberty/line_ended.lib") + " > " +
                          quoted((folder_.path() / "flow" / "platforms" / "p" / "packed.lib.gz").string()))
                  .status,
              0);

    const CommandResult result = run("-j 2");
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("liberty-refused: 2 of 4 files refused"), std::string::npos) << result.output;
    const std::string text = list_text();
    EXPECT_EQ(text.rfind("# Generated by scripts/liberty-refused: ", 0), 0u) << text;
    EXPECT_NE(text.find(" read 4 files (*.lib and *.lib.gz under $PDK_ROOT and $FLOW_HOME/platforms), 2 refused\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("\n$FLOW_HOME/platforms/p/syntax.lib\tError"), std::string::npos) << text;
    EXPECT_NE(text.find("\n$PDK_ROOT/kit/models.lib\tError"), std::string::npos) << text;
    EXPECT_EQ(text.find("line_ended"), std::string::npos) << text;
    EXPECT_EQ(text.find("packed"), std::string::npos) << text;
}

// A stand-in sta that crashes on one file and writes an Error line but exits 0 on another
TEST_F(ScriptLibertyRefused, CrashOrErrorLineIsARefusal) {
    add_case("line_ended.lib", "pdk/kit/crash.lib");
    add_case("line_ended.lib", "pdk/kit/error_line.lib");
    add_case("line_ended.lib", "pdk/kit/good.lib");
    write_file(folder_.path() / "bin" / "sta",
               "#!/bin/sh\n"
               "[ \"$1\" = -version ] && { echo 0.0; exit 0; }\n"
               "for argument; do script=$argument; done\n"
               "grep -q crash \"$script\" && kill -KILL $$\n"
               "grep -q error_line \"$script\" && echo 'Error: made up'\n"
               "exit 0\n");
    fs::permissions(folder_.path() / "bin" / "sta", fs::perms::owner_all);

    const CommandResult result = run("", "PATH=" + quoted((folder_.path() / "bin").string()) + ":/usr/bin:/bin");
    ASSERT_EQ(result.status, 0) << result.output;
    const std::string text = list_text();
    EXPECT_NE(text.find("# OpenSTA 0.0 read 3 files"), std::string::npos) << text;
    EXPECT_NE(text.find("\n$PDK_ROOT/kit/crash.lib\texit 137\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\n$PDK_ROOT/kit/error_line.lib\tError: made up\n"), std::string::npos) << text;
    EXPECT_EQ(text.find("good.lib"), std::string::npos) << text;
}

TEST_F(ScriptLibertyRefused, MissingRootsOrFilesFailAndKeepTheList) {
    write_file(list(), "kept\n");

    CommandResult result = run_command("env -u FLOW_HOME PDK_ROOT=" + quoted((folder_.path() / "pdk").string()) + " " +
                         script("liberty-refused") + " " + quoted(list().string()));
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.output.find("FLOW_HOME is not set"), std::string::npos) << result.output;

    fs::remove_all(folder_.path() / "flow" / "platforms");
    result = run();
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.output.find("/flow/platforms not found"), std::string::npos) << result.output;

    fs::create_directories(folder_.path() / "flow" / "platforms");
    result = run();
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.output.find("no *.lib or *.lib.gz under"), std::string::npos) << result.output;

    add_case("line_ended.lib", "pdk/kit/line_ended.lib");
    result = run("", "PATH=/usr/bin:/bin");
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.output.find("sta not found on PATH"), std::string::npos) << result.output;

    for (const char* jobs : {"-j 0", "-j x", "-j 1 extra"}) {
        result = run(jobs);
        EXPECT_EQ(result.status, 2) << jobs;
        EXPECT_NE(result.output.find("usage: scripts/liberty-refused"), std::string::npos) << result.output;
    }
    EXPECT_EQ(list_text(), "kept\n");
}

// make test after a failed build

namespace {

// A copy of the Makefile and its set-up scripts without CMakeLists.txt, so the build fails
CommandResult make_test_without_sources(const TemporaryFolder& copy, const std::string* pending) {
    fs::create_directories(copy.path() / "scripts");
    fs::create_directories(copy.path() / "signoff");
    fs::copy_file(source_dir + "/Makefile", copy.path() / "Makefile");
    for (const char* name : {"step", "install-deps", "require-tools"})
        fs::copy_file(script(name), copy.path() / "scripts" / name);
    if (pending != nullptr)
        write_file(copy.path() / "signoff" / "pending", *pending);

    // The flags of a make that runs these tests would reach the copy's make
    return run_command("cd " + quoted(copy.path().string()) + " && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make test JOBS=1");
}

}  // namespace

TEST(MakeTest, FailedBuildPrintsThePendingListAndFails) {
    TemporaryFolder copy;
    ASSERT_FALSE(copy.path().empty());
    const std::string pending = "plan:copy:row  A row of the copy.\n";
    const CommandResult result = make_test_without_sources(copy, &pending);
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("plan:copy:row  A row of the copy."), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("make test: failed steps: build accuracy-row-check\n"), std::string::npos)
        << result.output;
    EXPECT_EQ(result.output.find("== unit-tests"), std::string::npos) << result.output;
}

TEST(MakeTest, FailedBuildWithoutPendingListFailsThatStepToo) {
    TemporaryFolder copy;
    ASSERT_FALSE(copy.path().empty());
    const CommandResult result = make_test_without_sources(copy, nullptr);
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("make test: failed steps: build pending accuracy-row-check\n"), std::string::npos)
        << result.output;
}

// scripts/mapping-test

namespace {

const std::vector<std::string> four_cells = {"aoi22_x1", "inv_x1", "inv_x8", "nand3_x2"};
const std::vector<std::string> six_cells = {"aoi22_x1", "buf_x1", "inv_x1", "inv_x8", "nand2_x1", "nand3_x2"};
const std::vector<std::string> eight_cells = {"aoi22_x1", "buf_x1",   "inv_x1",  "inv_x8",
                                              "mux2_x1",  "nand2_x1", "nand3_x2", "xor2_x1"};

}  // namespace

class ScriptMapping : public ::testing::Test {
protected:
    void SetUp() override {
        ASSERT_FALSE(libraries_.path().empty());
        ASSERT_FALSE(output_.path().empty());
        ASSERT_FALSE(lists_.path().empty());
    }
    CommandResult map(const fs::path& folder, const std::string& mapping_test = script("mapping-test")) {
        return run_command("HUCEFF=" + quoted(HUCEFF_COMMAND) + " MAPPING_OUTPUT=" + output_.path().string() +
                           " MAPPING_PENDING=" + pending().string() + " " + mapping_test + " " + folder.string());
    }

    // The committed libraries of tt
    void copy_libraries(const std::vector<std::string>& cells) {
        for (const std::string& cell : cells) {
            std::string text = read_file(source_dir + "/lib/tt_025C_1v80/" + cell + ".lib");
            ASSERT_FALSE(text.empty()) << cell;
            write_file(libraries_.path() / (cell + ".lib"), text);
        }
    }

    // One text replaced in the copy of one library
    void edit_library(const std::string& cell, const std::string& from, const std::string& to) {
        const fs::path path = libraries_.path() / (cell + ".lib");
        std::string text = read_file(path);
        const std::size_t found = text.find(from);
        ASSERT_NE(found, std::string::npos) << from;
        text.replace(found, from.size(), to);
        write_file(path, text);
    }

    // The six committed libraries less one, with a pending list
    CommandResult map_without(const std::string& cell, const std::string& pending_text) {
        copy_libraries(six_cells);
        fs::remove(libraries_.path() / (cell + ".lib"));
        write_file(pending(), pending_text);
        return map(libraries_.path());
    }

    // A passing fallback run that names the listed cell and maps adder4 onto these cells
    static void expect_gate_mapping(const CommandResult& result, const std::string& listed,
                                    const std::string& adder4_cells) {
        ASSERT_EQ(result.status, 0) << result.output;
        EXPECT_NE(result.output.find("mapping-test: " + listed + ", so ABC maps with abc -g\n"), std::string::npos)
            << result.output;
        EXPECT_NE(result.output.find("mapping-test: adder4: mapped to " + adder4_cells + "\n"), std::string::npos)
            << result.output;
        EXPECT_NE(result.output.find("mapping-test: PASS (3 designs)"), std::string::npos) << result.output;
    }

    // The four committed libraries, with nand2_x1 and buf_x1 listed as not built
    void copy_four_listed() {
        copy_libraries(four_cells);
        write_file(pending(), "plan:cells:nand2_x1  Not built yet.\nplan:cells:buf_x1  Not built yet.\n");
    }

    fs::path pending() const { return lists_.path() / "pending"; }

    fs::path merged() const {
        return libraries_.path() / "merged" / ("huceff_" + libraries_.path().filename().string() + ".lib");
    }

    TemporaryFolder libraries_;
    TemporaryFolder output_;
    TemporaryFolder lists_;
};

TEST_F(ScriptMapping, MissingFolderFails) {
    const CommandResult result = map(libraries_.path() / "absent");
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("not found"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, EmptyFolderFails) {
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("no Liberty files"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, EmptyLibraryFails) {
    write_file(libraries_.path() / "inv_x1.lib", "");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("inv_x1.lib is empty"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, MissingMappedCellFails) {
    write_file(libraries_.path() / "inv_x1.lib", "library (partial) { }\n");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("nand3_x2.lib is missing"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, MissingAoiLibraryFails) {
    copy_libraries(four_cells);
    fs::remove(libraries_.path() / "aoi22_x1.lib");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("aoi22_x1.lib is missing"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("PASS"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, GarbledLibraryFails) {
    for (const char* cell : {"aoi22_x1", "inv_x1", "nand3_x2"}) {
        write_file(libraries_.path() / (std::string(cell) + ".lib"),
                   "library (garbled) {\n  cell (" + std::string(cell) + ") {\n");
    }
    write_file(pending(), "plan:cells:nand2_x1  Not built yet.\nplan:cells:buf_x1  Not built yet.\n");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("FAIL: huceff merge of 3 libraries"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("PASS"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, MissingHuceffFails) {
    copy_libraries(four_cells);
    const CommandResult result = run_command("HUCEFF=/nonexistent/huceff MAPPING_OUTPUT=" + output_.path().string() +
                                             " " + script("mapping-test") + " " + libraries_.path().string());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("/nonexistent/huceff not found"), std::string::npos) << result.output;
}

// Six of the committed libraries, without xor2_x1 and mux2_x1, where ABC places inv_x8 on an
// output of adder4. The pending list is absent, which does not matter while no mapping cell is missing.
TEST_F(ScriptMapping, CommittedLibrariesMergeMapAndPass) {
    copy_libraries(six_cells);
    const CommandResult result = map(libraries_.path());
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("mapping-test: merged 6 libraries"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("mapping-test: ABC maps with abc -liberty, inputs driven by inv_x1, outputs loaded "
                                 "with 0.05 pF, delay target 1 ps\n"),
              std::string::npos)
        << result.output;
    EXPECT_EQ(result.output.find("abc -g"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("mapping-test: adder4: mapped to 1 buf_x1, 17 inv_x1, 1 inv_x8, 26 nand2_x1, 2 nand3_x2\n"),
              std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("mapping-test: parity8: mapped to 1 buf_x1, 8 inv_x1, 15 nand2_x1, 6 nand3_x2\n"),
              std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("mapping-test: select4: mapped to 4 buf_x1, 1 inv_x1, 12 nand2_x1\n"), std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("mapping-test: adder4: worst path arrives at "), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("mapping-test: parity8: worst path arrives at "), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("mapping-test: PASS (3 designs)"), std::string::npos) << result.output;

    std::string text = read_file(merged());
    EXPECT_EQ(text.rfind("library (\"" + merged().stem().string() + "\") {\n", 0), 0u) << text.substr(0, 200);
    EXPECT_NE(text.find("/* Generated by huceff merge from aoi22_x1.lib, buf_x1.lib, inv_x1.lib, inv_x8.lib, "
                        "nand2_x1.lib, nand3_x2.lib for mapping only; do not edit. */"),
              std::string::npos);
}

// inv_x1 drives the inputs and several gates, so a max_capacitance of 1 fF is exceeded
TEST_F(ScriptMapping, DesignRuleViolationFails) {
    copy_libraries(six_cells);
    edit_library("inv_x1", "max_capacitance : 0.181284;", "max_capacitance : 0.001;");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("mapping-test: adder4: OpenSTA reports design rule violations"), std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("(VIOLATED)"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("PASS"), std::string::npos) << result.output;
}

// A copy of the scripts whose timing script prints no design rule section
TEST_F(ScriptMapping, MissingDesignRuleSectionFails) {
    TemporaryFolder root;
    fs::create_directories(root.path() / "scripts");
    fs::create_directories(root.path() / "sta");
    fs::create_directories(root.path() / "tests" / "cases");
    fs::copy_file(script("mapping-test"), root.path() / "scripts" / "mapping-test");
    fs::copy(source_dir + "/tests/cases/mapping", root.path() / "tests" / "cases" / "mapping");
    std::string text = read_file(source_dir + "/sta/map_check.tcl");
    const std::size_t found = text.find("puts \"design rule violations end\"");
    ASSERT_NE(found, std::string::npos);
    write_file(root.path() / "sta" / "map_check.tcl", text.substr(0, found));

    copy_libraries(six_cells);
    const CommandResult result = map(libraries_.path(), (root.path() / "scripts" / "mapping-test").string());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("mapping-test: adder4: OpenSTA printed no design rule section"), std::string::npos)
        << result.output;
    EXPECT_EQ(result.output.find("PASS"), std::string::npos) << result.output;
}

// With xor2_x1 and mux2_x1, ABC maps the parity tree onto the one and the select onto the other
TEST_F(ScriptMapping, EightCellsMapParityOntoXorAndSelectOntoMux) {
    copy_libraries(eight_cells);
    const CommandResult result = map(libraries_.path());
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("mapping-test: merged 8 libraries"), std::string::npos) << result.output;
    for (const char* line : {"mapping-test: adder4: mapped to 5 buf_x1, 12 nand2_x1, 8 xor2_x1\n",
                             "mapping-test: parity8: mapped to 1 buf_x1, 7 xor2_x1\n",
                             "mapping-test: select4: mapped to 4 buf_x1, 4 mux2_x1\n", "mapping-test: PASS (3 designs)"})
        EXPECT_NE(result.output.find(line), std::string::npos) << line << "\n" << result.output;
}

// ABC does not fail when it cannot find the driving cell, it only says so
TEST_F(ScriptMapping, DrivingCellMissingFromTheLibraryFails) {
    copy_libraries(six_cells);
    edit_library("inv_x1", "cell (\"inv_x1\")", "cell (\"inv_x1_renamed\")");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("Cannot find the default PI driving cell (inv_x1)"), std::string::npos)
        << result.output;
    EXPECT_EQ(result.output.find("PASS"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, LoadUnitOtherThanPicofaradFails) {
    copy_libraries(six_cells);
    for (const std::string& cell : six_cells)
        edit_library(cell, "capacitive_load_unit (1, \"pf\");", "capacitive_load_unit (1, \"ff\");");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("does not give its loads in pF"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("PASS"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, ListedMissingBufferMapsWithGatesOntoNand2) {
    const CommandResult result = map_without("buf_x1", "plan:cells:buf_x1  Not built yet.\n");
    expect_gate_mapping(result, "buf_x1 is missing and listed as plan:cells:buf_x1", "20 inv_x1, 28 nand2_x1");
    EXPECT_EQ(result.output.find("nand2_x1 is missing"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, ListedMissingNand2MapsWithGatesOntoNand3) {
    const CommandResult result =
        map_without("nand2_x1", "huceff_sky130:liberty:nand2_x1/*/present  Left out of this corner.\n");
    expect_gate_mapping(result, "nand2_x1 is missing and listed as huceff_sky130:liberty:nand2_x1/*/present",
                        "20 inv_x1, 28 nand3_x2");
}

TEST_F(ScriptMapping, BothListedMissingMapWithGatesOntoTheFourCells) {
    copy_four_listed();
    const CommandResult result = map(libraries_.path());
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("mapping-test: nand2_x1 is missing and listed as plan:cells:nand2_x1"),
              std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("mapping-test: buf_x1 is missing and listed as plan:cells:buf_x1"), std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("mapping-test: merged 4 libraries"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("mapping-test: parity8: mapped to 2 aoi22_x1, "), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("mapping-test: PASS (3 designs)"), std::string::npos) << result.output;
}

// A longer cell name, a comment, a reason and a row of another check that name buf_x1 do not list it
TEST_F(ScriptMapping, UnlistedMissingBufferFails) {
    copy_libraries(four_cells);
    write_file(pending(), "plan:cells:nand2_x1  Not built yet.\n"
                          "# plan:cells:buf_x1  Not built yet.\n"
                          "miss:mapping:buf_x10  Another cell.\n"
                          "miss:time-step:buf_x1  A figure of the cell, which leaves it in.\n"
                          "plan:cells:mux2_x1  Not built yet, unlike buf_x1.\n");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("buf_x1.lib is missing and no row of " + pending().string() + " leaves buf_x1 out at "),
              std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("FAIL: missing cells are not in the pending list"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("merged"), std::string::npos) << result.output;
}

TEST_F(ScriptMapping, MissingOrGarbledPendingListFails) {
    copy_libraries(four_cells);
    const CommandResult missing = map(libraries_.path());
    EXPECT_NE(missing.status, 0);
    EXPECT_NE(missing.output.find("FAIL: huceff pending fails on " + pending().string()), std::string::npos)
        << missing.output;

    write_file(pending(), "plan:cells:nand2_x1  Not built yet.\nplan:cells:buf_x1\n");
    const CommandResult garbled = map(libraries_.path());
    EXPECT_NE(garbled.status, 0);
    EXPECT_NE(garbled.output.find("row 'plan:cells:buf_x1' gives no reason"), std::string::npos) << garbled.output;
    EXPECT_NE(garbled.output.find("FAIL: huceff pending fails on"), std::string::npos) << garbled.output;
    EXPECT_EQ(garbled.output.find("PASS"), std::string::npos) << garbled.output;
}

TEST_F(ScriptMapping, UnequalHeadersFail) {
    copy_four_listed();
    edit_library("nand3_x2", "time_unit : \"1ns\"", "time_unit : \"1ps\"");
    fs::create_directories(merged().parent_path());
    write_file(merged(), "library (stale) { }\n");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("the headers of aoi22_x1.lib and nand3_x2.lib differ"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("time_unit: '1ns' against '1ps'"), std::string::npos) << result.output;
    EXPECT_FALSE(fs::exists(merged()));
}

// Our reader takes an output pin turned into an input, which OpenSTA warns of
TEST_F(ScriptMapping, OpenStaWarningOnTheMergedLibraryFails) {
    copy_four_listed();
    edit_library("inv_x1", "direction : \"output\"", "direction : \"input\"");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("combinational timing to an input port"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("FAIL: OpenSTA does not read"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("PASS"), std::string::npos) << result.output;
}

// The SAT proof reads the cells' functions from the merged library, so a wrong
// aoi22_x1 function must fail on parity8, the design that places it
TEST_F(ScriptMapping, WrongAoiFunctionFailsTheProof) {
    copy_four_listed();
    edit_library("aoi22_x1", "function : \"!((A1&A2)|(B1&B2))\"", "function : \"!((A1&B1)|(A2&B2))\"");
    const CommandResult result = map(libraries_.path());
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.output.find("parity8: yosys equivalence exited with 1"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("adder4: yosys equivalence"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("PASS"), std::string::npos) << result.output;
}

// scripts/fault-builds

TEST(ScriptFaultBuilds, PrintsEachBuildWithItsFault) {
    TemporaryFolder faults;
    ASSERT_FALSE(faults.path().empty());
    fs::create_directories(faults.path() / "nand3");
    write_file(faults.path() / "nand3" / "build.log",
               "[100%] Built target huceff\nbuild-fault: huceff, 28 of 29 compilations hit ccache\n");
    write_file(faults.path() / "clean-1.log", "build-fault: lookup_tests, 10 of 11 compilations hit ccache\n");
    write_file(faults.path() / "nand3" / "patch.log", "patching file src/char/staging.cpp\n");

    const CommandResult result = run_command(script("fault-builds") + " " + faults.path().string());
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_EQ(result.output,
              "clean-1.log: lookup_tests, 10 of 11 compilations hit ccache\n"
              "nand3/build.log: huceff, 28 of 29 compilations hit ccache\n");
}

TEST(ScriptFaultBuilds, MissingFolderOrNoBuildFails) {
    TemporaryFolder faults;
    ASSERT_FALSE(faults.path().empty());
    const CommandResult missing = run_command(script("fault-builds") + " " + (faults.path() / "absent").string());
    EXPECT_EQ(missing.status, 1);
    EXPECT_NE(missing.output.find("signoff built no fault"), std::string::npos) << missing.output;

    write_file(faults.path() / "clean-1.log", "[100%] Built target lookup_tests\n");
    const CommandResult unbuilt = run_command(script("fault-builds") + " " + faults.path().string());
    EXPECT_EQ(unbuilt.status, 1);
    EXPECT_NE(unbuilt.output.find("no line of build-fault"), std::string::npos) << unbuilt.output;
}

// ccache launcher of cmake/ccache.cmake

namespace {

// Configure and build a project of one source file with the project's launcher
CommandResult build_with_launcher(const fs::path& root, const std::string& folder, const std::string& environment) {
    write_file(root / "CMakeLists.txt", "cmake_minimum_required(VERSION 3.20)\n"
                                        "project(launcher LANGUAGES CXX)\n"
                                        "include(" + source_dir + "/cmake/ccache.cmake)\n"
                                        "add_library(one STATIC one.cpp)\n");
    write_file(root / "one.cpp", "#include <string>\nstd::string one() { return \"one\"; }\n");
    const std::string in_root = "cd " + quoted(root.string()) + " && env " + environment + " ";
    return run_command(in_root + "cmake -S . -B " + folder + " -DCMAKE_BUILD_TYPE=Release > /dev/null && " +
                       in_root + "cmake --build " + folder);
}

// One counter of a ccache stats log, -1 when it is not printed
long ccache_counter(const fs::path& statistics, const std::string& name) {
    const CommandResult result = run_command("CCACHE_STATSLOG=" + quoted(statistics.string()) + " ccache --print-log-stats");
    std::istringstream lines(result.output);
    std::string counter;
    long value = 0;
    while (lines >> counter >> value) {
        if (counter == name)
            return value;
    }
    return -1;
}

}  // namespace

// The copy lies deeper, as signoff's does, and has the locale that signoff
// gives its fault builds when it starts without one
TEST(CcacheLauncher, DeeperCopyWithAnotherLocaleHitsTheMainBuild) {
    TemporaryFolder folder;
    ASSERT_FALSE(folder.path().empty());
    const fs::path main = folder.path() / "main";
    const fs::path copy = folder.path() / "signoff" / "copy";
    fs::create_directories(main);
    fs::create_directories(copy);
    const std::string cache = "CCACHE_DIR=" + quoted((folder.path() / "cache").string());
    const fs::path statistics = folder.path() / "copy-statistics.txt";

    const CommandResult main_build =
        build_with_launcher(main, "build", "-u LANG -u LC_ALL -u LC_CTYPE -u LC_MESSAGES " + cache);
    ASSERT_EQ(main_build.status, 0) << main_build.output;
    const CommandResult copy_build = build_with_launcher(
        copy, "build-fault", "LC_CTYPE=C.UTF-8 CCACHE_STATSLOG=" + quoted(statistics.string()) + " " + cache);
    ASSERT_EQ(copy_build.status, 0) << copy_build.output;

    ASSERT_TRUE(fs::exists(statistics)) << "ccache did not run\n" << copy_build.output;
    EXPECT_EQ(ccache_counter(statistics, "direct_cache_hit") + ccache_counter(statistics, "preprocessed_cache_hit"), 1);
    EXPECT_EQ(ccache_counter(statistics, "cache_miss"), 0);
}
