// Kit SPICE and LEF readers
#include "kit/kit.h"

#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace huceff::kit {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

struct LogicalLine {
    int number;
    std::string text;
};

// Join `+` continuation lines and drop comments
std::vector<LogicalLine> read_logical_lines(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    std::vector<LogicalLine> lines;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;

        // Inline comments
        size_t comment = line.find_first_of("$;");
        if (comment != std::string::npos)
            line.erase(comment);
        if (line.find_first_not_of(" \t+") == std::string::npos)
            continue;

        if (line[first] == '+') {
            if (lines.empty())
                throw std::runtime_error(path + ":" + std::to_string(number) + ": continuation without a line");
            lines.back().text += " " + line.substr(first + 1);
        } else {
            lines.push_back({number, line});
        }
    }
    return lines;
}

Device read_device(const std::string& path, const LogicalLine& line) {
    std::string where = path + ":" + std::to_string(line.number) + ": ";
    static const std::regex spaced_equals("\\s*=\\s*");
    std::vector<std::string> tokens = split(std::regex_replace(line.text, spaced_equals, "="));

    std::vector<std::string> positional;
    std::map<std::string, std::string> parameters;
    for (const auto& token : tokens) {
        size_t equals = token.find('=');
        if (equals == std::string::npos) {
            if (!parameters.empty())
                throw std::runtime_error(where + tokens[0] + ": terminal after a parameter");
            positional.push_back(token);
        } else {
            parameters[lower(token.substr(0, equals))] = token.substr(equals + 1);
        }
    }
    if (positional.size() != 6)
        throw std::runtime_error(where + tokens[0] + ": expected four terminals and a model");

    Device device{positional[0], positional[1], positional[2], positional[3], positional[4], positional[5], 0, 0};
    for (const auto& [key, value] : parameters) {
        try {
            if (key == "w")
                device.w_um = parse_spice_number(value);
            else if (key == "l")
                device.l_um = parse_spice_number(value);
            else
                throw std::runtime_error("unsupported parameter " + key);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(where + device.name + ": " + error.what());
        }
    }
    if (!parameters.count("w") || !parameters.count("l"))
        throw std::runtime_error(where + device.name + ": w and l are both required");
    return device;
}

}  // namespace

double parse_spice_number(const std::string& text) {
    const char* start = text.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (end == start || !std::isfinite(value))
        throw std::runtime_error("cannot read number \"" + text + "\"");

    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"", 1},      {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},   {"mil", 25.4e-6},
        {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    std::string suffix = lower(end);
    for (const auto& [name, scale] : suffixes)
        if (suffix == name)
            return value * scale;
    throw std::runtime_error("unknown suffix in number \"" + text + "\"");
}

Subckt read_subckt(const std::string& spice_path, const std::string& subckt) {
    std::vector<LogicalLine> lines = read_logical_lines(spice_path);
    std::string wanted = lower(subckt);

    for (size_t i = 0; i < lines.size(); ++i) {
        std::vector<std::string> header = split(lines[i].text);
        if (header.size() < 2 || lower(header[0]) != ".subckt" || lower(header[1]) != wanted)
            continue;

        // Ports end where subckt parameters begin
        Subckt result;
        result.name = header[1];
        for (size_t k = 2; k < header.size(); ++k) {
            if (header[k].find('=') != std::string::npos || lower(header[k]) == "params:")
                break;
            result.ports.push_back(header[k]);
        }

        // Devices up to .ends
        for (size_t j = i + 1; j < lines.size(); ++j) {
            std::vector<std::string> tokens = split(lines[j].text);
            std::string keyword = lower(tokens[0]);
            if (keyword == ".ends")
                return result;
            if (keyword[0] == 'x' || keyword[0] == 'm') {
                result.devices.push_back(read_device(spice_path, lines[j]));
                continue;
            }
            throw std::runtime_error(spice_path + ":" + std::to_string(lines[j].number) +
                                     ": unsupported line in subckt " + subckt + ": " + tokens[0]);
        }
        throw std::runtime_error(spice_path + ": subckt " + subckt + " has no .ends");
    }
    throw std::runtime_error(spice_path + ": subckt " + subckt + " not found");
}

std::string our_model_for(const std::string& twin_model) {
    if (twin_model == "sky130_fd_pr__nfet_01v8")
        return "sky130_fd_pr__nfet_01v8";
    if (twin_model == "sky130_fd_pr__pfet_01v8_hvt")
        return "sky130_fd_pr__pfet_01v8";
    return "";
}

namespace {

bool same_size(double first, double second) {
    return std::fabs(first - second) <= 1e-9 * std::max(std::fabs(first), std::fabs(second));
}

bool same_kind(const Device& ours, const Device& twin) {
    return ours.model == our_model_for(twin.model) && same_size(ours.w_um, twin.w_um) &&
           same_size(ours.l_um, twin.l_um);
}

std::string describe(const Device& device) {
    std::ostringstream text;
    text << device.name << " (" << device.drain << " " << device.gate << " " << device.source << " "
         << device.bulk << " " << device.model << " w=" << device.w_um << " l=" << device.l_um << ")";
    return text.str();
}

// Backtracking search for a one-to-one device match with a consistent net mapping
class DeviceMatcher {
public:
    DeviceMatcher(const Subckt& ours, const Subckt& twin)
        : ours_(ours), twin_(twin), used_(twin.devices.size(), false) {
        for (const auto& port : ours.ports)
            ports_.insert({port, port});
    }

    bool match() { return place(0); }
    size_t deepest() const { return deepest_; }

private:
    bool is_port(const std::string& net) const { return ports_.count(net) > 0; }

    // Bind one net pair, recording new entries so they can be undone
    bool bind(const std::string& our_net, const std::string& twin_net, std::vector<std::string>& added) {
        if (is_port(our_net) || is_port(twin_net))
            return our_net == twin_net;
        auto forward = forward_.find(our_net);
        if (forward != forward_.end())
            return forward->second == twin_net;
        if (reverse_.count(twin_net))
            return false;
        forward_[our_net] = twin_net;
        reverse_[twin_net] = our_net;
        added.push_back(our_net);
        return true;
    }

    void undo(const std::vector<std::string>& added) {
        for (const auto& net : added) {
            reverse_.erase(forward_[net]);
            forward_.erase(net);
        }
    }

    bool place(size_t index) {
        deepest_ = std::max(deepest_, index);
        if (index == ours_.devices.size())
            return true;

        const Device& our = ours_.devices[index];
        for (size_t j = 0; j < twin_.devices.size(); ++j) {
            const Device& twin = twin_.devices[j];
            if (used_[j] || !same_kind(our, twin))
                continue;
            for (bool swapped : {false, true}) {
                std::vector<std::string> added;
                const std::string& drain = swapped ? twin.source : twin.drain;
                const std::string& source = swapped ? twin.drain : twin.source;
                bool fits = bind(our.gate, twin.gate, added) && bind(our.bulk, twin.bulk, added) &&
                            bind(our.drain, drain, added) && bind(our.source, source, added);
                if (fits) {
                    used_[j] = true;
                    if (place(index + 1))
                        return true;
                    used_[j] = false;
                }
                undo(added);
            }
        }
        return false;
    }

    const Subckt& ours_;
    const Subckt& twin_;
    std::vector<bool> used_;
    std::map<std::string, std::string> ports_;
    std::map<std::string, std::string> forward_;
    std::map<std::string, std::string> reverse_;
    size_t deepest_ = 0;
};

}  // namespace

int stage_count(const Subckt& subckt, const std::vector<std::string>& inputs, const std::string& output) {
    auto supply = [](const std::string& net) { return net == "VPWR" || net == "VGND" || net == "VPB" || net == "VNB"; };
    auto where = [&](const std::string& text) { return subckt.name + ": " + text; };

    // Channel-connected groups by union of drain and source nets
    std::map<std::string, std::string> parent;
    std::function<std::string(const std::string&)> root = [&](const std::string& net) {
        auto found = parent.find(net);
        if (found == parent.end()) return parent[net] = net;
        if (found->second == net) return net;
        return found->second = root(found->second);
    };
    for (const auto& device : subckt.devices) {
        if (supply(device.drain) && supply(device.source))
            continue;
        if (supply(device.drain) || supply(device.source)) {
            root(supply(device.drain) ? device.source : device.drain);
            continue;
        }
        parent[root(device.drain)] = root(device.source);
    }

    // Gates of each group
    std::map<std::string, std::vector<std::string>> gates;
    for (const auto& device : subckt.devices) {
        const std::string& channel = supply(device.drain) ? device.source : device.drain;
        if (!supply(channel))
            gates[root(channel)].push_back(device.gate);
    }

    // Stage of each group, deepest gate first
    std::map<std::string, int> stage;
    std::map<std::string, bool> open;
    std::function<int(const std::string&)> net_stage = [&](const std::string& net) -> int {
        if (supply(net) || std::find(inputs.begin(), inputs.end(), net) != inputs.end())
            return 0;
        if (!parent.count(net))
            throw std::runtime_error(where("net " + net + " is driven by no input and no device"));
        std::string group = root(net);
        if (stage.count(group))
            return stage[group];
        if (open[group])
            throw std::runtime_error(where("net " + net + " lies on a feedback loop"));
        open[group] = true;
        int deepest = 0;
        for (const auto& gate : gates[group])
            deepest = std::max(deepest, net_stage(gate));
        open[group] = false;
        return stage[group] = deepest + 1;
    };
    return net_stage(output);
}

std::vector<std::string> compare_devices(const Subckt& ours, const Subckt& twin) {
    std::vector<std::string> differences;

    // Ports and count
    auto join = [](const std::vector<std::string>& items) {
        std::string text;
        for (const auto& item : items)
            text += (text.empty() ? "" : " ") + item;
        return text;
    };
    if (ours.ports != twin.ports)
        differences.push_back("ports differ: ours " + join(ours.ports) + ", twin " + join(twin.ports));
    if (ours.devices.size() != twin.devices.size())
        differences.push_back("device count differs: ours " + std::to_string(ours.devices.size()) +
                              ", twin " + std::to_string(twin.devices.size()));

    // Models without a mapping
    for (const auto& device : twin.devices)
        if (our_model_for(device.model).empty())
            differences.push_back("twin device " + describe(device) + " has a model without a mapping");

    // Kind and size, one to one
    std::vector<bool> used(twin.devices.size(), false);
    for (const auto& device : ours.devices) {
        bool found = false;
        for (size_t j = 0; j < twin.devices.size() && !found; ++j)
            if (!used[j] && same_kind(device, twin.devices[j]))
                used[j] = found = true;
        if (!found)
            differences.push_back("our device " + describe(device) + " has no twin device of that model and size");
    }
    for (size_t j = 0; j < twin.devices.size(); ++j)
        if (!used[j])
            differences.push_back("twin device " + describe(twin.devices[j]) + " is left without a device of ours of that model and size");
    if (!differences.empty())
        return differences;

    // Connections
    DeviceMatcher matcher(ours, twin);
    if (!matcher.match()) {
        size_t stuck = std::min(matcher.deepest(), ours.devices.size() - 1);
        differences.push_back("no connection-preserving match; the search could not place " +
                              describe(ours.devices[stuck]));
    }
    return differences;
}

double lef_area_um2(const std::string& lef_path, const std::string& macro) {
    std::ifstream file(lef_path);
    if (!file)
        throw std::runtime_error(lef_path + ": cannot open");

    std::string line;
    int number = 0;
    bool inside = false;
    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> tokens = split(line);
        if (tokens.empty())
            continue;
        std::string keyword = lower(tokens[0]);

        if (!inside) {
            inside = keyword == "macro" && tokens.size() >= 2 && tokens[1] == macro;
            continue;
        }
        if (keyword == "end" && tokens.size() >= 2 && tokens[1] == macro)
            break;
        if (keyword == "size") {
            if (tokens.size() < 4 || lower(tokens[2]) != "by")
                throw std::runtime_error(lef_path + ":" + std::to_string(number) + ": cannot read SIZE");
            try {
                size_t used_width = 0, used_height = 0;
                double width = std::stod(tokens[1], &used_width);
                double height = std::stod(tokens[3], &used_height);
                if (used_width != tokens[1].size() || used_height != tokens[3].size() || width <= 0 || height <= 0)
                    throw std::invalid_argument("size");
                return width * height;
            } catch (const std::logic_error&) {
                throw std::runtime_error(lef_path + ":" + std::to_string(number) + ": cannot read SIZE");
            }
        }
    }
    if (inside)
        throw std::runtime_error(lef_path + ": macro " + macro + " has no SIZE");
    throw std::runtime_error(lef_path + ": macro " + macro + " not found");
}

std::string kit_path(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set, so the kit file " + relative + " cannot be found");
    std::string tail = relative;
    while (!tail.empty() && tail.front() == '/')
        tail.erase(tail.begin());
    return std::string(root) + "/" + tail;
}

}  // namespace huceff::kit
