// Readers for the kit's SPICE and LEF, and the device comparison with a twin
#pragma once

#include <string>
#include <vector>

namespace huceff::kit {

// Sizes are in the kit's scaled units. The kit's models set `.option scale=1.0u`,
// so a W or L number counts in micrometres once its SPICE suffix is applied.
// The kit's w=650000u is 650000 x 1e-6 = 0.65 um, and our w=0.65 is 0.65 um.
struct Device {
    std::string name, drain, gate, source, bulk, model;
    double w_um, l_um;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

// Throws std::runtime_error on a missing file or subckt, or a line it cannot read
Subckt read_subckt(const std::string& spice_path, const std::string& subckt);

// A SPICE number with its scale suffix (650000u, 1e+06u, 0.65, 2meg)
double parse_spice_number(const std::string& text);

// Our model for a twin's model: pfet_01v8_hvt becomes pfet_01v8, nfet_01v8 stays
std::string our_model_for(const std::string& twin_model);

// Differences between our devices and the twin's, empty when they match one to one.
// Ports match by name, inner nets by a mapping that the search finds, and drain and
// source may be exchanged because the devices are symmetric.
std::vector<std::string> compare_devices(const Subckt& ours, const Subckt& twin);

// Stages from the inputs to the output, counted over channel-connected groups of devices.
// A group is the devices joined by drain or source through nets other than the supplies
// VPWR, VGND, VPB and VNB, and its stage is one more than the deepest stage among its gates,
// an input or a supply counting as stage 0.
// Throws on a gate that no input or group drives, an output that no group drives, and feedback.
int stage_count(const Subckt& subckt, const std::vector<std::string>& inputs, const std::string& output);

// Cell area from `SIZE w BY h ;` of the macro; throws on a missing file, macro or SIZE
double lef_area_um2(const std::string& lef_path, const std::string& macro);

// $PDK_ROOT/<relative>; throws when PDK_ROOT is unset or empty
std::string kit_path(const std::string& relative);

}  // namespace huceff::kit
