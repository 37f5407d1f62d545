// sta/dcalc_pi.tcl on the routed fixture and on inputs that must fail
#include "checks/pi_check.h"
#include "sta_script.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

const std::string pi_cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/pi/";

// The script fails with every message given and prints no figure
void expect_failure(const CommandResult& result, const std::vector<std::string>& messages) {
    EXPECT_NE(result.status, 0) << result.output;
    for (const auto& message : messages)
        EXPECT_NE(result.output.find(message), std::string::npos) << message << "\n" << result.output;
    EXPECT_EQ(result.output.find("\npi "), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("end of pi"), std::string::npos) << result.output;
}

// The fixture with one input file replaced by a copy in a scratch folder, in which one text is replaced
CommandResult run_with_changed_input(const std::string& name, std::string StaInputs::*input, const std::string& from,
                                     const std::string& to) {
    const std::string folder = scratch_folder(name);
    StaInputs inputs = routed_fixture();
    std::string copy = folder + "/" + std::filesystem::path(inputs.*input).filename().string();
    std::ofstream(copy) << replaced(text_of(inputs.*input), from, to);
    inputs.*input = copy;
    CommandResult result = run_sta_script(sta_script("dcalc_pi.tcl"), inputs);
    std::filesystem::remove_all(folder);
    return result;
}

}  // namespace

// report_dcalc -from _194_/A -to _194_/Y -digits 10 printed, for Y v, "Pi model C2=0.0000654824
// Rpi=0.0206986014 C1=0.0019282207, Ceff=0.0019922729" in pF and kOhm, and for Y ^ C1=0.0019212207
// and Ceff=0.0019857993
TEST(DcalcPi, FixtureGivesBothEdgesOfEveryNetThatACellDrives) {
    const std::string folder = scratch_folder("dcalc_pi_fixture");
    CommandResult result = run_sta_script(sta_script("dcalc_pi.tcl"), routed_fixture());
    std::ofstream(folder + "/pi.txt") << result.output;
    ASSERT_EQ(result.status, 0) << result.output;
    huceff::checks::StaPiModels read = huceff::checks::read_sta_pi_models(folder + "/pi.txt");
    std::filesystem::remove_all(folder);

    // 180 nets less 11 input ports is 169 driven by a cell, 5 of them without a *D_NET
    std::set<std::string> nets;
    for (const auto& [key, model] : read.models) nets.insert(key.first);
    EXPECT_EQ(read.models.size(), 328u);
    EXPECT_EQ(nets.size(), 164u);
    EXPECT_EQ(read.unannotated.size(), 5u);
    for (const char* name : {"_108_", "_110_", "_111_", "_113_", "_114_"})
        EXPECT_EQ(read.unannotated.count(name), 1u) << name;
    for (const char* port : {"clk", "enable", "reset", "sample[0]", "sample[7]"})
        EXPECT_EQ(nets.count(port), 0u) << port;

    EXPECT_NE(result.output.find("\npi _065_ _194_/Y rise 6.54824e-17 20.6986014 1.9212207e-15 1.9857993e-15\n"),
              std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("\npi _065_ _194_/Y fall 6.54824e-17 20.6986014 1.9282207e-15 1.9922729e-15\n"),
              std::string::npos)
        << result.output;
}

TEST(DcalcPi, SpefNetMissingFromTheDesignFails) {
    expect_failure(run_with_changed_input("dcalc_pi_unknown_net", &StaInputs::spef, "*D_NET *2 ", "*D_NET nonet "),
                   {"nonet", "dcalc_pi: OpenSTA warned 1 times while reading the inputs"});
}

TEST(DcalcPi, MissingVariableFails) {
    StaInputs inputs = routed_fixture();
    inputs.sdc = "";
    expect_failure(run_sta_script(sta_script("dcalc_pi.tcl"), inputs), {"NET_SDC is not set"});
}

TEST(DcalcPi, MissingFileFails) {
    StaInputs inputs = routed_fixture();
    inputs.sdc = "/nonexistent/nokit/6_final.sdc";
    expect_failure(run_sta_script(sta_script("dcalc_pi.tcl"), inputs), {"/nonexistent/nokit/6_final.sdc"});
}

// The figures would be in unknown units, so a Liberty without its resistance unit fails
TEST(DcalcPi, LibertyWithoutResistanceUnitFails) {
    expect_failure(run_with_changed_input("dcalc_pi_no_unit", &StaInputs::liberty, "pulling_resistance_unit : \"1kohm\";", ""),
                   {"sky130_fd_sc_hd__tt_025C_1v80.lib gives no pulling_resistance_unit before its first cell"});
}

// A tie cell has no timing arc, so no arc gives the edges of the net it drives
TEST(DcalcPi, DriverWithoutArcFails) {
    StaInputs inputs{huceff::kit::kit_path(kit_liberty), pi_cases + "tie.v", "tie", pi_cases + "tie.spef",
                     pi_cases + "tie.sdc", ""};
    expect_failure(run_sta_script(sta_script("dcalc_pi.tcl"), inputs),
                   {"dcalc_pi: no arc of sky130_fd_sc_hd__conb_1 gives a rise at tie_cell/HI"});
}

// tests/faults/dcalc_pi_lumped_cap.patch on a copy of the scripts
TEST(DcalcPi, NoPiModelLineFails) {
    namespace fs = std::filesystem;
    const std::string folder = scratch_folder("dcalc_pi_lumped_cap");
    fs::create_directories(folder + "/sta");
    for (const char* name : {"dcalc_pi.tcl", "reading.tcl"}) fs::copy_file(sta_script(name), folder + "/sta/" + name);
    CommandResult patched = run_command("patch -s -p1 -d " + quoted(folder) + " < " +
                                        quoted(std::string(HUCEFF_SOURCE_DIR) + "/tests/faults/dcalc_pi_lumped_cap.patch"));
    ASSERT_EQ(patched.status, 0) << patched.output;

    CommandResult result = run_sta_script(folder + "/sta/dcalc_pi.tcl", routed_fixture());
    fs::remove_all(folder);
    expect_failure(result, {"dcalc_pi: report_dcalc gives no Pi model line for the rise at _130_/Y on net _000_"});
}
