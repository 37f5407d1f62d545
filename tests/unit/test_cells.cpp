// Cell list, kit readers and the device check of our cells against their twins
#include "char/cell_config.h"
#include "kit/kit.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <unistd.h>

using namespace huceff::characterise;
using namespace huceff::kit;

namespace {

const std::string source_dir = HUCEFF_SOURCE_DIR;
const std::string kit_spice = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
const std::string kit_lef = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";

// Scratch file for inputs that live only in the test
class ScratchFile {
public:
    ScratchFile(const std::string& name, const std::string& text) {
        path_ = (std::filesystem::temp_directory_path() /
                 ("huceff_test_cells_" + std::to_string(::getpid()) + "_" + name))
                    .string();
        std::ofstream(path_) << text;
    }
    ~ScratchFile() { std::filesystem::remove(path_); }
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

std::string config_error(const std::string& text) {
    ScratchFile file("cells.toml", text);
    try {
        read_cell_config(file.path());
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

const std::string good_cell = R"(
[cell.inv_x1]
netlist = "inv_x1.sp"
twin = "twin_inv"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }
)";

std::string replace(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    return text.replace(at, from.size(), to);
}

}  // namespace

// Cell list

TEST(CellConfig, ReadsOurCellsInFileOrder) {
    std::vector<CellConfig> cells = read_cell_config(source_dir + "/cells/cells.toml");
    ASSERT_EQ(cells.size(), 8u);
    EXPECT_EQ(cells[0].name, "inv_x1");
    EXPECT_EQ(cells[0].twin, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(cells[0].functions.at("Y"), "!A");
    EXPECT_EQ(cells[1].name, "nand3_x2");
    EXPECT_EQ(cells[1].inputs, (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_EQ(cells[1].ports, (std::vector<std::string>{"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(cells[2].name, "inv_x8");
    EXPECT_EQ(cells[3].name, "aoi22_x1");
    EXPECT_EQ(cells[3].functions.at("Y"), "!((A1&A2)|(B1&B2))");
    EXPECT_EQ(cells[4].name, "nand2_x1");
    EXPECT_EQ(cells[4].functions.at("Y"), "!(A&B)");
    EXPECT_EQ(cells[5].name, "buf_x1");
    EXPECT_EQ(cells[5].outputs, std::vector<std::string>{"X"});
    EXPECT_EQ(cells[5].functions.at("X"), "A");
    EXPECT_EQ(cells[6].name, "mux2_x1");
    EXPECT_EQ(cells[6].inputs, (std::vector<std::string>{"A0", "A1", "S"}));
    EXPECT_EQ(cells[7].name, "xor2_x1");
    EXPECT_EQ(cells[7].functions.at("X"), "A^B");
    for (const auto& cell : cells)
        EXPECT_TRUE(std::filesystem::is_regular_file(cell.netlist)) << cell.netlist;
}

TEST(CellConfig, GoodTextReads) {
    EXPECT_EQ(config_error(good_cell), "");
}

TEST(CellConfig, ErrorsNameFileAndKey) {
    std::string error = config_error(replace(good_cell, "twin = \"twin_inv\"\n", ""));
    EXPECT_NE(error.find("cells.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("cell.inv_x1.twin"), std::string::npos) << error;
    EXPECT_NE(error.find("missing"), std::string::npos) << error;
}

TEST(CellConfig, WrongTypeFails) {
    std::string error = config_error(replace(good_cell, "inputs = [\"A\"]", "inputs = \"A\""));
    EXPECT_NE(error.find("cell.inv_x1.inputs"), std::string::npos) << error;
    error = config_error(replace(good_cell, "twin = \"twin_inv\"", "twin = 3"));
    EXPECT_NE(error.find("cell.inv_x1.twin"), std::string::npos) << error;
    error = config_error(replace(good_cell, "outputs = [\"Y\"]", "outputs = [1]"));
    EXPECT_NE(error.find("cell.inv_x1.outputs"), std::string::npos) << error;
}

TEST(CellConfig, UnknownKeyFails) {
    std::string error = config_error(good_cell + "drive = 1\n");
    EXPECT_NE(error.find("cell.inv_x1.drive"), std::string::npos) << error;
    error = config_error("title = \"x\"\n" + good_cell);
    EXPECT_NE(error.find("title"), std::string::npos) << error;
}

TEST(CellConfig, FunctionOfNonInputFails) {
    std::string error = config_error(replace(good_cell, "Y = \"!A\"", "Y = \"!(A&B)\""));
    EXPECT_NE(error.find("cell.inv_x1.function.Y"), std::string::npos) << error;
    EXPECT_NE(error.find("B"), std::string::npos) << error;
}

TEST(CellConfig, GarbledFunctionFails) {
    std::string error = config_error(replace(good_cell, "Y = \"!A\"", "Y = \"!(A\""));
    EXPECT_NE(error.find("cell.inv_x1.function.Y"), std::string::npos) << error;
}

TEST(CellConfig, EmptyListFails) {
    std::string error = config_error(replace(good_cell, "inputs = [\"A\"]", "inputs = []"));
    EXPECT_NE(error.find("cell.inv_x1.inputs"), std::string::npos) << error;
    EXPECT_NE(error.find("empty"), std::string::npos) << error;
}

TEST(CellConfig, PinsMustBePorts) {
    EXPECT_NE(config_error(replace(good_cell, "outputs = [\"Y\"]", "outputs = [\"Z\"]")), "");
    EXPECT_NE(config_error(replace(good_cell, "Y = \"!A\"", "Y = \"!A\", Z = \"A\"")), "");
}

TEST(CellConfig, SeveralOutputsFail) {
    std::string path = source_dir + "/tests/cases/char/cells/two_outputs.toml";
    try {
        read_cell_config(path);
        FAIL() << "no error";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()), path + ": cell.inv_buf_x1.outputs: cell inv_buf_x1 has outputs X, Y, "
                                                    "and we characterise cells of one output only");
    }
}

TEST(CellConfig, MissingOrGarbledFileFails) {
    EXPECT_THROW(read_cell_config(source_dir + "/cells/no_such_file.toml"), std::runtime_error);
    std::string error = config_error("[cell.inv_x1\nnetlist = 1\n");
    EXPECT_NE(error.find("cells.toml:1:"), std::string::npos) << error;
    EXPECT_NE(config_error(""), "");
}

// SPICE numbers and the size rule

TEST(Kit, SpiceNumbers) {
    EXPECT_DOUBLE_EQ(parse_spice_number("650000u"), 0.65);
    EXPECT_DOUBLE_EQ(parse_spice_number("1e+06u"), 1.0);
    EXPECT_DOUBLE_EQ(parse_spice_number("150000U"), 0.15);
    EXPECT_DOUBLE_EQ(parse_spice_number("0.65"), 0.65);
    EXPECT_DOUBLE_EQ(parse_spice_number("2meg"), 2e6);
    EXPECT_DOUBLE_EQ(parse_spice_number("3k"), 3e3);
    EXPECT_DOUBLE_EQ(parse_spice_number("5m"), 5e-3);
    EXPECT_THROW(parse_spice_number("abc"), std::runtime_error);
    EXPECT_THROW(parse_spice_number("1x"), std::runtime_error);
    EXPECT_THROW(parse_spice_number(""), std::runtime_error);
}

TEST(Kit, OurNetlistSizesInMicrometres) {
    std::vector<Device> devices = read_subckt(source_dir + "/cells/inv_x1.sp", "inv_x1").devices;
    ASSERT_EQ(devices.size(), 2u);
    EXPECT_DOUBLE_EQ(devices[0].w_um, 0.65);
    EXPECT_DOUBLE_EQ(devices[0].l_um, 0.15);
    EXPECT_DOUBLE_EQ(devices[1].w_um, 1.0);
    EXPECT_EQ(devices[1].model, "sky130_fd_pr__pfet_01v8");
}

TEST(Kit, ContinuationLinesAndKeywordCase) {
    ScratchFile file("continued.sp",
                     "* scratch\n"
                     ".SUBCKT other A Y\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n.ENDS\n"
                     ".SUBCKT Cont A B\n"
                     "+ Y\n"
                     "* comment inside\n"
                     "XM1 Y A\n"
                     "+ VGND VNB sky130_fd_pr__nfet_01v8 W = 420000u\n"
                     "+ L=150000u $ trailing comment\n"
                     ".Ends\n");
    Subckt subckt = read_subckt(file.path(), "cont");
    EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A", "B", "Y"}));
    ASSERT_EQ(subckt.devices.size(), 1u);
    const Device& device = subckt.devices[0];
    EXPECT_EQ(device.name, "XM1");
    EXPECT_EQ(device.drain, "Y");
    EXPECT_EQ(device.gate, "A");
    EXPECT_EQ(device.source, "VGND");
    EXPECT_EQ(device.bulk, "VNB");
    EXPECT_DOUBLE_EQ(device.w_um, 0.42);
    EXPECT_DOUBLE_EQ(device.l_um, 0.15);
}

TEST(Kit, UnreadableSubcktFails) {
    ScratchFile file("bad.sp",
                     ".subckt three_terminals A Y\nX1 Y A VGND sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                     ".subckt extra A Y\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2\n.ends\n"
                     ".subckt resistor A Y\nR1 A Y 1k\n.ends\n"
                     ".subckt unended A Y\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n");
    EXPECT_THROW(read_subckt(file.path(), "three_terminals"), std::runtime_error);
    EXPECT_THROW(read_subckt(file.path(), "extra"), std::runtime_error);
    EXPECT_THROW(read_subckt(file.path(), "resistor"), std::runtime_error);
    EXPECT_THROW(read_subckt(file.path(), "unended"), std::runtime_error);
    EXPECT_THROW(read_subckt(file.path(), "nosuch"), std::runtime_error);
    EXPECT_THROW(read_subckt(file.path() + ".missing", "unended"), std::runtime_error);
}

TEST(Kit, KitPathNeedsPdkRoot) {
    const char* saved = std::getenv("PDK_ROOT");
    std::optional<std::string> root;
    if (saved)
        root = saved;

    ::setenv("PDK_ROOT", "/root_of_kit", 1);
    EXPECT_EQ(kit_path("sky130A/x.lib"), "/root_of_kit/sky130A/x.lib");
    ::unsetenv("PDK_ROOT");
    EXPECT_THROW(kit_path("sky130A/x.lib"), std::runtime_error);
    ::setenv("PDK_ROOT", "", 1);
    EXPECT_THROW(kit_path("sky130A/x.lib"), std::runtime_error);

    if (root)
        ::setenv("PDK_ROOT", root->c_str(), 1);
    else
        ::unsetenv("PDK_ROOT");
}

TEST(Kit, LefArea) {
    std::string lef = kit_path(kit_lef);
    EXPECT_NEAR(lef_area_um2(lef, "sky130_fd_sc_hd__inv_1"), 1.38 * 2.72, 1e-9);
    EXPECT_THROW(lef_area_um2(lef, "sky130_fd_sc_hd__nokit_1"), std::runtime_error);
    EXPECT_THROW(lef_area_um2(lef + ".missing", "sky130_fd_sc_hd__inv_1"), std::runtime_error);

    ScratchFile file("nosize.lef", "MACRO bare\n  CLASS CORE ;\nEND bare\nMACRO odd\n  SIZE 1.0 x 2.0 ;\nEND odd\n");
    EXPECT_THROW(lef_area_um2(file.path(), "bare"), std::runtime_error);
    EXPECT_THROW(lef_area_um2(file.path(), "odd"), std::runtime_error);
}

// Devices against the twins

TEST(CellDevices, EveryCellMatchesItsTwin) {
    std::string spice = kit_path(kit_spice);
    ASSERT_TRUE(std::filesystem::is_regular_file(spice)) << spice;

    for (const auto& cell : read_cell_config(source_dir + "/cells/cells.toml")) {
        Subckt ours = read_subckt(cell.netlist, cell.name);
        Subckt twin = read_subckt(spice, cell.twin);
        EXPECT_EQ(ours.ports, cell.ports) << cell.name;
        EXPECT_EQ(twin.ports, cell.ports) << cell.name;
        EXPECT_EQ(ours.devices.size(), twin.devices.size()) << cell.name;
        std::vector<std::string> differences = compare_devices(ours, twin);
        EXPECT_TRUE(differences.empty()) << cell.name << ": " << (differences.empty() ? "" : differences[0]);
    }
}

TEST(CellDevices, WidthChangeIsCaught) {
    std::string spice = kit_path(kit_spice);
    Subckt twin = read_subckt(spice, "sky130_fd_sc_hd__nand3_2");
    Subckt ours = read_subckt(source_dir + "/cells/nand3_x2.sp", "nand3_x2");
    ASSERT_TRUE(compare_devices(ours, twin).empty());

    ours.devices[2].w_um = 0.7;
    std::vector<std::string> differences = compare_devices(ours, twin);
    ASSERT_FALSE(differences.empty());
    EXPECT_NE(differences[0].find(ours.devices[2].name), std::string::npos) << differences[0];
}

TEST(CellDevices, LengthAndKindChangesAreCaught) {
    std::string spice = kit_path(kit_spice);
    Subckt twin = read_subckt(spice, "sky130_fd_sc_hd__inv_1");
    Subckt ours = read_subckt(source_dir + "/cells/inv_x1.sp", "inv_x1");
    ASSERT_TRUE(compare_devices(ours, twin).empty());

    Subckt longer = ours;
    longer.devices[0].l_um = 0.18;
    EXPECT_FALSE(compare_devices(longer, twin).empty());

    Subckt high_vt = ours;
    high_vt.devices[1].model = "sky130_fd_pr__pfet_01v8_hvt";
    EXPECT_FALSE(compare_devices(high_vt, twin).empty());

    Subckt fewer = ours;
    fewer.devices.pop_back();
    EXPECT_FALSE(compare_devices(fewer, twin).empty());
}

TEST(CellDevices, ConnectionChangeIsCaught) {
    std::string spice = kit_path(kit_spice);
    Subckt twin = read_subckt(spice, "sky130_fd_sc_hd__nand3_2");
    Subckt ours = read_subckt(source_dir + "/cells/nand3_x2.sp", "nand3_x2");

    // Same sizes, but one B finger of the stack driven by C
    Subckt rewired = ours;
    for (auto& device : rewired.devices)
        if (device.gate == "B" && device.model == "sky130_fd_pr__nfet_01v8") {
            device.gate = "C";
            break;
        }
    EXPECT_FALSE(compare_devices(rewired, twin).empty());

    // Two stack nodes exchanged on one finger
    Subckt crossed = ours;
    for (auto& device : crossed.devices)
        if (device.gate == "A" && device.model == "sky130_fd_pr__nfet_01v8") {
            device.drain = device.drain == "Y" ? "n_bc" : device.drain;
            device.source = device.source == "Y" ? "n_bc" : device.source;
            break;
        }
    EXPECT_FALSE(compare_devices(crossed, twin).empty());

    // Drain and source exchanged everywhere is the same circuit
    Subckt mirrored = ours;
    for (auto& device : mirrored.devices)
        std::swap(device.drain, device.source);
    EXPECT_TRUE(compare_devices(mirrored, twin).empty());
}

// Stages from the netlist

TEST(Stages, OurCells) {
    std::map<std::string, int> expected = {{"inv_x1", 1}, {"nand3_x2", 1}, {"inv_x8", 1},
                                           {"aoi22_x1", 1}, {"nand2_x1", 1}, {"buf_x1", 2},
                                           {"mux2_x1", 3}, {"xor2_x1", 2}};
    for (const auto& cell : read_cell_config(source_dir + "/cells/cells.toml")) {
        ASSERT_TRUE(expected.count(cell.name)) << cell.name;
        Subckt subckt = read_subckt(cell.netlist, cell.name);
        EXPECT_EQ(stage_count(subckt, cell.inputs, cell.outputs.front()), expected[cell.name]) << cell.name;
    }
}

TEST(Stages, DeepestGateCounts) {
    // A drives n1 and, through the inverter chain n1 to n2, also the NAND of A and n2 onto Y
    ScratchFile file("stages.sp",
                     ".subckt chain A VGND VNB VPB VPWR Y\n"
                     "X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                     "X2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                     "X3 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                     "X4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                     "X5 Y A mid VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                     "X6 mid n2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                     "X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                     "X8 VPWR n2 Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                     ".ends\n");
    Subckt chain = read_subckt(file.path(), "chain");
    EXPECT_EQ(stage_count(chain, {"A"}, "Y"), 3);
    EXPECT_EQ(stage_count(chain, {"A"}, "n2"), 2);
    EXPECT_EQ(stage_count(chain, {"A"}, "mid"), 3);

    // The same devices in the other order
    std::reverse(chain.devices.begin(), chain.devices.end());
    EXPECT_EQ(stage_count(chain, {"A"}, "Y"), 3);

    // A gate tied to a supply is no stage
    Subckt tied = read_subckt(file.path(), "chain");
    tied.devices[2].gate = "VPWR";
    tied.devices[3].gate = "VGND";
    EXPECT_EQ(stage_count(tied, {"A"}, "Y"), 2);
}

TEST(Stages, UndrivenOrLoopedNetsFail) {
    ScratchFile file("loops.sp",
                     ".subckt latch A VGND VNB VPB VPWR Y\n"
                     "X1 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                     "X2 n1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                     "X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                     ".ends\n"
                     ".subckt floating A VGND VNB VPB VPWR Y\n"
                     "X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                     ".ends\n");
    auto error_of = [&](const std::string& subckt, const std::string& output) {
        try {
            stage_count(read_subckt(file.path(), subckt), {"A"}, output);
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    EXPECT_NE(error_of("latch", "Y").find("feedback"), std::string::npos) << error_of("latch", "Y");
    EXPECT_NE(error_of("floating", "Y").find("net B"), std::string::npos) << error_of("floating", "Y");
    EXPECT_NE(error_of("floating", "Z").find("net Z"), std::string::npos) << error_of("floating", "Z");
}
