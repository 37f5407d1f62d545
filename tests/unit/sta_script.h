// Our OpenSTA scripts under sta/ run from a test, with their inputs in the environment
#pragma once

#include "command.h"
#include "kit/kit.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>

struct StaInputs {
    std::string liberty;
    std::string netlist;
    std::string top;
    std::string spef;
    std::string sdc;  // NET_SDC, unset when empty
    std::string side;  // NET_MIN_MAX, unset when empty
};

inline const std::string kit_liberty = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

inline StaInputs routed_fixture() {
    const std::string fixture = std::string(HUCEFF_SOURCE_DIR) + "/tests/fixtures/accumulator/";
    return {huceff::kit::kit_path(kit_liberty), fixture + "6_final.v", "accumulator", fixture + "6_final.spef",
            fixture + "6_final.sdc", ""};
}

inline std::string sta_script(const std::string& name) {
    return std::string(HUCEFF_SOURCE_DIR) + "/sta/" + name;
}

// A hung sta ends after two minutes with status 124, which fails like any other non-zero status
inline CommandResult run_sta_script(const std::string& script_path, const StaInputs& inputs) {
    std::string command = "timeout 120 env NET_LIBERTY=" + quoted(inputs.liberty) + " NET_NETLIST=" +
                          quoted(inputs.netlist) + " NET_TOP=" + quoted(inputs.top) + " NET_SPEF=" + quoted(inputs.spef);
    if (!inputs.sdc.empty())
        command += " NET_SDC=" + quoted(inputs.sdc);
    if (!inputs.side.empty())
        command += " NET_MIN_MAX=" + quoted(inputs.side);
    return run_command(command + " sta -no_init -no_splash -exit " + quoted(script_path));
}

inline std::string text_of(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t found = text.find(from);
    EXPECT_NE(found, std::string::npos) << from;
    if (found != std::string::npos)
        text.replace(found, from.size(), to);
    return text;
}

// A new empty folder of this process, as ctest runs tests side by side
inline std::string scratch_folder(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("huceff_" + name + "_" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}
