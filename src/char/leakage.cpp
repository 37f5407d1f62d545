// Leakage decks, sessions and values
#include "char/leakage.h"

#include "char/function.h"
#include "common/text.h"

#include <fmt/format.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace huceff::characterise {

std::vector<InputState> input_states(const CellConfig& cell) {
    std::vector<InputState> states;
    size_t count = size_t(1) << cell.inputs.size();
    for (size_t code = 0; code < count; ++code) {
        InputState state;
        for (size_t i = 0; i < cell.inputs.size(); ++i) {
            bool high = (code >> (cell.inputs.size() - 1 - i)) & 1;
            state.levels[cell.inputs[i]] = high;
            state.bits += high ? '1' : '0';
        }
        state.when = when_text(cell.inputs, state.levels);
        states.push_back(state);
    }
    return states;
}

std::string render_leakage_deck(const DeckSetup& setup, const std::vector<InputState>& states) {
    const auto& cell = setup.cell;

    // Sources at 0 V until the first state sets them
    std::string sources;
    for (const auto& pin : cell.inputs) sources += fmt::format("V{} {} 0 dc 0\n", pin, pin);

    // States
    std::string control;
    int n = 0;
    for (const auto& state : states) {
        ++n;
        for (const auto& pin : cell.inputs)
            control += fmt::format("alter v{} dc={}\n", lower(pin), spice_number(state.levels.at(pin) ? setup.vdd : 0));
        control += "op\n";
        control += fmt::format("let s{} = -{} * i(vvpwr)\n", n, spice_number(setup.vdd));
        control += fmt::format("echo state {} $&s{}\n", state.bits, n);
        control += "destroy all\n";
    }

    auto values = deck_values(setup);
    values.insert({{"sources", sources}, {"states", control}});
    return fill_template(setup.leakage_template, values, "templates/leakage.sp");
}

Leakage parse_leakage(const std::string& log, const std::vector<InputState>& states, std::vector<std::string>& failed) {
    std::map<std::string, std::string> expected;  // when by bits
    for (const auto& state : states) expected[state.bits] = state.when;

    Leakage leakage;
    std::set<std::string> seen;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("state ", 0) != 0) continue;
        std::istringstream fields(line.substr(6));
        std::string bits, value, rest;
        fields >> bits;
        auto found = expected.find(bits);
        if (found == expected.end()) throw std::runtime_error(fmt::format("leakage for unknown state '{}'", bits));
        const std::string& when = found->second;
        if (!seen.insert(when).second) throw std::runtime_error(fmt::format("two leakage values for state {}", when));

        // A failed op leaves the vector undefined, and echo prints its name instead
        fields >> value;
        char* end = nullptr;
        double power = value.empty() ? NAN : std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(power) || (fields >> rest)) continue;
        leakage[when] = power;
    }

    for (const auto& state : states)
        if (!leakage.count(state.when)) failed.push_back(state.when);
    return leakage;
}

LeakageReport run_leakage(const DeckSetup& setup, const std::string& folder) {
    using Clock = std::chrono::steady_clock;
    auto start = Clock::now();
    LeakageReport report;
    std::filesystem::create_directories(folder);
    write_text(folder + "/.spiceinit", setup.spiceinit);
    auto states = input_states(setup.cell);
    write_text(folder + "/deck.sp", render_leakage_deck(setup, states));

    // One thread per ngspice run
    std::string command = fmt::format("cd '{}' && OMP_NUM_THREADS=1 exec ngspice -b deck.sp 2>&1", folder);
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error(fmt::format("{}: cannot start ngspice", folder));
    std::string log;
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe)) log += buffer;
    int status = pclose(pipe);
    if (status == -1) {
        write_text(folder + "/ngspice.log", log);
        throw std::runtime_error(fmt::format("{}: ngspice did not finish", folder));
    }

    // A session that ended badly fails all its states
    report.error = session_ending(status);
    if (report.error.empty()) {
        write_text(folder + "/ngspice.log", log);
        report.values = parse_leakage(log, states, report.failed);
    } else {
        log += "huceff: " + report.error + "\n";
        for (const auto& state : states) report.failed.push_back(state.when);
        write_text(folder + "/ngspice.log", log);
    }
    write_leakage(folder + "/leakage.txt", report.values);
    report.seconds = std::chrono::duration<double>(Clock::now() - start).count();
    return report;
}

void write_leakage(const std::string& path, const Leakage& leakage) {
    std::string text = "# when power_watt\n";
    for (const auto& [when, power] : leakage) text += fmt::format("{} {:.17g}\n", when, power);
    write_text(path, text);
}

Leakage read_leakage(const std::string& path) {
    Leakage leakage;
    read_keyed_lines(path, "leakage", [&](const std::string& when, std::istringstream& fields) {
        double power;
        if (!(fields >> power) || !std::isfinite(power)) return false;
        leakage.emplace(when, power);
        return true;
    });
    return leakage;
}

}  // namespace huceff::characterise
