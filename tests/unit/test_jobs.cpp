// Deck templates, rendered decks, the measurement reader and kept results
#include "char/cell_config.h"
#include "char/function.h"
#include "char/jobs.h"
#include "kit/kit.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <atomic>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <unistd.h>

using namespace huceff::characterise;

namespace {

const std::string source_dir = HUCEFF_SOURCE_DIR;
const std::string results_cases = source_dir + "/tests/cases/char/results";
const std::string template_cases = source_dir + "/tests/cases/char/templates";
const std::string deck_cases = source_dir + "/tests/cases/char/decks";

CellConfig cell_named(const std::string& name) {
    for (const auto& cell : read_cell_config(source_dir + "/cells/cells.toml"))
        if (cell.name == name) return cell;
    throw std::runtime_error("no cell " + name);
}

// Thresholds in percent: slew lower and upper, input and output, for each edge
struct Thresholds {
    double lower_rise = 20, upper_rise = 80, lower_fall = 20, upper_fall = 80;
    double input_rise = 50, input_fall = 50, output_rise = 50, output_fall = 50;
    double derate = 1;
};

huceff::liberty::Header make_header(const Thresholds& thresholds) {
    huceff::liberty::Header header;
    header.time_unit = "1ns";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.leakage_power_unit = "1nW";
    header.capacitive_load_scale = 1;
    header.capacitive_load_unit = "pf";
    header.slew_lower_threshold_pct_rise = thresholds.lower_rise;
    header.slew_upper_threshold_pct_rise = thresholds.upper_rise;
    header.slew_lower_threshold_pct_fall = thresholds.lower_fall;
    header.slew_upper_threshold_pct_fall = thresholds.upper_fall;
    header.input_threshold_pct_rise = thresholds.input_rise;
    header.input_threshold_pct_fall = thresholds.input_fall;
    header.output_threshold_pct_rise = thresholds.output_rise;
    header.output_threshold_pct_fall = thresholds.output_fall;
    header.slew_derate_from_library = thresholds.derate;
    header.nom_voltage = 1.8;
    header.nom_temperature = 25;
    header.nom_process = 1;
    return header;
}

DeckSetup make_setup(const std::string& name, const Thresholds& thresholds) {
    DeckSetup setup;
    setup.cell = cell_named(name);
    setup.arcs = derive_arcs(setup.cell);
    setup.header = make_header(thresholds);
    setup.corner = "tt_025C_1v80";
    setup.section = "tt";
    setup.models = "/models/combined/sky130.lib.spice";
    setup.netlist = setup.cell.netlist;
    setup.vdd = 1.8;
    setup.temperature = 25;
    setup.time_unit = 1e-9;
    setup.capacitance_unit = 1e-12;
    setup.chunk_template = read_text(source_dir + "/templates/chunk.sp");
    setup.point_template = read_text(source_dir + "/templates/point.sp");
    setup.spiceinit = read_text(source_dir + "/templates/spiceinit");
    return setup;
}

struct Measure {
    std::string trigger_node;
    double trigger_value = 0;
    std::string trigger_edge;
    std::string target_node;
    double target_value = 0;
    std::string target_edge;
};

// One point's lines in the control section, up to its echo
struct Block {
    std::map<std::string, double> settings;  // pwl and load of the point
    Measure delay;
    Measure slew;
    std::vector<std::string> lines;
    double step = 0;
    double stop = 0;
    std::string final_node;  // output whose last value is echoed
};

Measure parse_measure(const std::string& line) {
    static const std::regex pattern(
        R"(meas tran p\d+_[ds] trig v\((\w+)\) val=(\S+) (rise|fall)=1 targ v\((\w+)\) val=(\S+) (rise|fall)=1)");
    std::smatch match;
    if (!std::regex_match(line, match, pattern)) throw std::runtime_error("unexpected meas line: " + line);
    return {match[1], std::stod(match[2]), match[3], match[4], std::stod(match[5]), match[6]};
}

// A source's pwl as lo_PIN, hi_PIN, t0 and tramp, or the load as cload
void parse_alter(const std::string& line, Block& block) {
    static const std::regex source(R"(alter @v(\w+)\[pwl\] = \[ 0 (\S+) (\S+) (\S+) (\S+) (\S+) \])");
    static const std::regex load(R"(alter @cload\[capacitance\] = (\S+))");
    std::smatch match;
    if (std::regex_match(line, match, source)) {
        if (match[2] != match[4]) throw std::runtime_error("pwl leaves its first level before t0: " + line);
        std::string pin = match[1];
        if (block.settings.count("lo_" + pin)) throw std::runtime_error("source set twice: " + line);
        block.settings["lo_" + pin] = std::stod(match[2]);
        block.settings["hi_" + pin] = std::stod(match[6]);
        block.settings["t0"] = std::stod(match[3]);
        block.settings["tramp"] = std::stod(match[5]) - std::stod(match[3]);
    } else if (std::regex_match(line, match, load)) {
        if (block.settings.count("cload")) throw std::runtime_error("load set twice: " + line);
        block.settings["cload"] = std::stod(match[1]);
    } else {
        throw std::runtime_error("unexpected alter line: " + line);
    }
}

// Blocks by point key; a key echoed twice throws
std::map<std::string, Block> parse_deck(const std::string& deck) {
    std::map<std::string, Block> blocks;
    std::istringstream in(deck);
    std::string line;
    Block block;
    while (std::getline(in, line)) {
        block.lines.push_back(line);
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (first == "alter") {
            parse_alter(line, block);
        } else if (first == "tran") {
            block.step = std::stod(second);
            words >> block.stop;
        } else if (first == "meas" && line.find("_d trig") != std::string::npos) {
            block.delay = parse_measure(line);
        } else if (first == "meas" && line.find("_s trig") != std::string::npos) {
            block.slew = parse_measure(line);
        } else if (first == "let") {
            static const std::regex pattern(R"(let p\d+_f = v\((\w+)\)\[length\(v\((\w+)\)\) - 1\])");
            std::smatch match;
            if (!std::regex_match(line, match, pattern) || match[1] != match[2])
                throw std::runtime_error("unexpected let line: " + line);
            block.final_node = match[1];
        } else if (first == "echo" && second == "point") {
            std::string key;
            words >> key;
            if (!blocks.emplace(key, block).second) throw std::runtime_error("key echoed twice: " + key);
            block = Block{};
        }
    }
    return blocks;
}

void expect_relative(double actual, double expected, const std::string& what) {
    EXPECT_NEAR(actual, expected, 1e-5 * std::fabs(expected)) << what;
}

void expect_measure(const Measure& measure, const std::string& trigger_node, double trigger_value,
                    const std::string& trigger_edge, const std::string& target_node, double target_value,
                    const std::string& target_edge) {
    EXPECT_EQ(measure.trigger_node, trigger_node);
    EXPECT_NEAR(measure.trigger_value, trigger_value, 1e-9);
    EXPECT_EQ(measure.trigger_edge, trigger_edge);
    EXPECT_EQ(measure.target_node, target_node);
    EXPECT_NEAR(measure.target_value, target_value, 1e-9);
    EXPECT_EQ(measure.target_edge, target_edge);
}

const Point inverter_rise{"A", "Y", "rise", 0, 0.3, 0.01};
const Point inverter_fall{"A", "Y", "fall", 0, 0.3, 0.01};

// Three arcs of nand3_x2 at one slew and load
const std::vector<Point> nand3_points = {
    {"A", "Y", "rise", 0, 0.2, 0.01},
    {"B", "Y", "rise", 0, 0.2, 0.01},
    {"C", "Y", "rise", 0, 0.2, 0.01},
};

std::string point_line(const Point& point, const std::string& fields) {
    return "point " + point.key() + " " + fields + "\n";
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no " + from);
    return text.replace(at, from.size(), to);
}

// Run folder of the test, removed at the end
class ScratchFolder {
public:
    explicit ScratchFolder(const std::string& name) {
        path_ = (std::filesystem::temp_directory_path() /
                 ("huceff_test_jobs_" + std::to_string(::getpid()) + "_" + name))
                    .string();
        std::filesystem::remove_all(path_);
    }
    ~ScratchFolder() { std::filesystem::remove_all(path_); }
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

}  // namespace

// Templates

TEST(Template, Fills) {
    EXPECT_EQ(fill_template("a {x} b {y} c {x}", {{"x", "1"}, {"y", "two"}}, "t"), "a 1 b two c 1");
    EXPECT_EQ(fill_template("no placeholder", {}, "t"), "no placeholder");

    // A value holding braces is not filled again
    EXPECT_EQ(fill_template("{x}", {{"x", "{y}"}}, "t"), "{y}");
}

TEST(Template, MissingValueFails) {
    try {
        fill_template("a {x} b {z}", {{"x", "1"}}, "point.sp");
        FAIL() << "no error";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("point.sp"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("{z}"), std::string::npos) << error.what();
    }
}

TEST(Template, UnusedValueFails) {
    try {
        fill_template("a {x}", {{"x", "1"}, {"unused", "2"}}, "chunk.sp");
        FAIL() << "no error";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("chunk.sp"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("{unused}"), std::string::npos) << error.what();
    }
}

std::string template_error(const std::string& text, const std::map<std::string, std::string>& values) {
    try {
        fill_template(text, values, "templates/point.sp");
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

TEST(Template, UnclosedBraceFails) {
    EXPECT_EQ(template_error("a {x} b {x", {{"x", "1"}}), "templates/point.sp:1:9: { without a closing brace");
    EXPECT_EQ(template_error("a {", {}), "templates/point.sp:1:3: { without a closing brace");

    // The brace closes on a later line or after another brace
    EXPECT_EQ(template_error("a {x\n} b", {{"x", "1"}}), "templates/point.sp:1:3: { without a closing brace");
    EXPECT_EQ(template_error("{x}\na {b{x}", {{"x", "1"}}), "templates/point.sp:2:3: { without a closing brace");
}

TEST(Template, BraceCasesFail) {
    std::map<std::string, std::string> values = {{"step", "1p"}, {"stop", "1n"}, {"n", "1"}};
    for (const auto& [name, message] : std::vector<std::pair<std::string, std::string>>{
             {"stray_brace.sp", ":2:49: stray }"}, {"unclosed_brace.sp", ":2:43: { without a closing brace"}}) {
        std::string path = template_cases + "/" + name;
        try {
            fill_template(read_text(path), values, path);
            ADD_FAILURE() << name << " filled without error";
        } catch (const std::runtime_error& error) {
            EXPECT_EQ(error.what(), path + message);
        }
    }
}

TEST(Template, StrayClosingBraceFails) {
    EXPECT_EQ(template_error("a } {x}", {{"x", "1"}}), "templates/point.sp:1:3: stray }");
    EXPECT_EQ(template_error("{x}\nmeas {x}}\n", {{"x", "1"}}), "templates/point.sp:2:9: stray }");
    EXPECT_EQ(template_error("}", {}), "templates/point.sp:1:1: stray }");
}

// Rendered decks

TEST(Deck, InverterEdgesAndThresholds) {
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    Point slow{"A", "Y", "rise", 0, 1.5, 0.2};
    std::string deck = render_deck(setup, {inverter_rise, inverter_fall, slow}, "j00", 1);
    EXPECT_EQ(deck.find_first_of("{}"), std::string::npos) << "placeholder left in the deck";
    EXPECT_EQ(deck.rfind("* huceff characterisation inv_x1 tt_025C_1v80 j00\n", 0), 0u);
    EXPECT_NE(deck.find("Xdut A vgnd vgnd vpwr vpwr Y inv_x1\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("Vvpwr vpwr 0 1.8\n"), std::string::npos) << deck;

    auto blocks = parse_deck(deck);
    ASSERT_EQ(blocks.size(), 3u);

    // Output rise: the input falls over a full ramp of 0.3 ns / 0.6
    const Block& rise = blocks.at(inverter_rise.key());
    EXPECT_EQ(rise.settings.at("lo_a"), 1.8);
    EXPECT_EQ(rise.settings.at("hi_a"), 0);
    expect_relative(rise.settings.at("tramp"), 0.3e-9 / 0.6, "tramp");
    expect_relative(rise.settings.at("cload"), 0.01e-12, "cload");
    expect_measure(rise.delay, "a", 0.9, "fall", "y", 0.9, "rise");
    expect_measure(rise.slew, "y", 0.36, "rise", "y", 1.44, "rise");
    EXPECT_EQ(rise.final_node, "y");

    // Output fall: the input rises
    const Block& fall = blocks.at(inverter_fall.key());
    EXPECT_EQ(fall.settings.at("lo_a"), 0);
    EXPECT_EQ(fall.settings.at("hi_a"), 1.8);
    expect_relative(fall.settings.at("tramp"), 0.3e-9 / 0.6, "tramp");
    expect_measure(fall.delay, "a", 0.9, "rise", "y", 0.9, "fall");
    expect_measure(fall.slew, "y", 1.44, "fall", "y", 0.36, "fall");

    // A slower ramp and a larger load run longer
    const Block& long_block = blocks.at(slow.key());
    expect_relative(long_block.settings.at("tramp"), 1.5e-9 / 0.6, "tramp");
    expect_relative(long_block.settings.at("cload"), 0.2e-12, "cload");
    EXPECT_GT(long_block.stop, rise.stop);
    EXPECT_GT(long_block.stop, long_block.settings.at("tramp"));
}

TEST(Deck, EveryKeyEchoedOnce) {
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    std::vector<Point> points;
    for (const char* edge : {"rise", "fall"})
        for (double slew : {0.01, 0.3, 1.5})
            for (double load : {0.0005, 0.01}) points.push_back({"A", "Y", edge, 0, slew, load});
    std::string deck = render_deck(setup, points, "j00", 1);

    for (const auto& point : points) {
        std::string echo = "echo point " + point.key() + " ";
        size_t first = deck.find(echo);
        ASSERT_NE(first, std::string::npos) << point.key();
        EXPECT_EQ(deck.find(echo, first + 1), std::string::npos) << point.key();
    }
    EXPECT_EQ(parse_deck(deck).size(), points.size());
}

TEST(Deck, TenAndNinetyThresholds) {
    Thresholds thresholds;
    thresholds.lower_rise = thresholds.lower_fall = 10;
    thresholds.upper_rise = thresholds.upper_fall = 90;
    auto blocks = parse_deck(render_deck(make_setup("inv_x1", thresholds), {inverter_rise, inverter_fall}, "j00", 1));
    expect_relative(blocks.at(inverter_rise.key()).settings.at("tramp"), 0.3e-9 / 0.8, "tramp");
    expect_relative(blocks.at(inverter_fall.key()).settings.at("tramp"), 0.3e-9 / 0.8, "tramp");
    expect_measure(blocks.at(inverter_rise.key()).slew, "y", 0.18, "rise", "y", 1.62, "rise");
    expect_measure(blocks.at(inverter_fall.key()).slew, "y", 1.62, "fall", "y", 0.18, "fall");
}

TEST(Deck, DerateStretchesTheRamp) {
    // Index slew times derate is the time between the thresholds
    Thresholds thresholds;
    thresholds.derate = 0.5;
    auto blocks = parse_deck(render_deck(make_setup("inv_x1", thresholds), {inverter_rise}, "j00", 1));
    expect_relative(blocks.at(inverter_rise.key()).settings.at("tramp"), 0.3e-9 * 0.5 / 0.6, "tramp");
}

TEST(Deck, RampEndKeepsTheRampDigits) {
    // 0.0531329 ns / 0.6 = 88.5548 ps, which six digits of 50 ps + 88.5548 ps would round to 88.555 ps
    Point point{"A", "Y", "rise", 0, 0.0531329, 0.01};
    const Block& block = parse_deck(render_deck(make_setup("inv_x1", Thresholds{}), {point}, "j00", 1)).at(point.key());
    EXPECT_NEAR(block.settings.at("tramp"), 0.0531329e-9 / 0.6, 1e-9 * 0.0531329e-9 / 0.6);
}

TEST(Deck, EachEdgeTakesItsOwnThresholds) {
    // Rise 20/80 with 50 % input and output, fall 10/90 with 40 % input and 60 % output
    Thresholds thresholds;
    thresholds.lower_fall = 10;
    thresholds.upper_fall = 90;
    thresholds.input_fall = 40;
    thresholds.output_fall = 60;
    auto blocks = parse_deck(render_deck(make_setup("inv_x1", thresholds), {inverter_rise, inverter_fall}, "j00", 1));

    // Output rise, input fall
    const Block& rise = blocks.at(inverter_rise.key());
    expect_relative(rise.settings.at("tramp"), 0.3e-9 / 0.8, "tramp");
    expect_measure(rise.delay, "a", 0.72, "fall", "y", 0.9, "rise");
    expect_measure(rise.slew, "y", 0.36, "rise", "y", 1.44, "rise");

    // Output fall, input rise
    const Block& fall = blocks.at(inverter_fall.key());
    expect_relative(fall.settings.at("tramp"), 0.3e-9 / 0.6, "tramp");
    expect_measure(fall.delay, "a", 0.9, "rise", "y", 1.08, "fall");
    expect_measure(fall.slew, "y", 1.62, "fall", "y", 0.18, "fall");
}

TEST(Deck, RetryDoublesStopTime) {
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    auto once = parse_deck(render_deck(setup, {inverter_rise}, "j00", 1));
    auto twice = parse_deck(render_deck(setup, {inverter_rise}, "j00.retry1", 2));
    expect_relative(twice.at(inverter_rise.key()).stop, 2 * once.at(inverter_rise.key()).stop, "stop");
}

// Step and stop at slew 0.3 ns and 0.2 pF. The output edge is 12 kOhm, over the drive above x2,
// times the load and 2 fF, plus 5 % of the 0.5 ns ramp and 5 ps. The step is an edge over 200,
// the stop 50 ps, the ramp, three output times and 0.2 ns.
TEST(Deck, StepAndStopFollowTheDrive) {
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    Point point{"A", "Y", "rise", 0, 0.3, 0.2};
    for (auto [drive, step, stop] : {std::tuple{1, 12.27e-12, 8.022e-9}, std::tuple{2, 12.27e-12, 8.022e-9},
                                     std::tuple{4, 3.18e-12, 2.568e-9}, std::tuple{8, 1.665e-12, 1.659e-9}}) {
        setup.drive = drive;
        const Block& block = parse_deck(render_deck(setup, {point}, "j00", 1)).at(point.key());
        expect_relative(block.step, step, "step at drive " + std::to_string(drive));
        expect_relative(block.stop, stop, "stop at drive " + std::to_string(drive));
    }
}

// A second stage at slew 0.3 ns. Its internal edge is 12 kOhm times 4 fF plus the same 25 ps of
// ramp and 5 ps, 78 ps, so the step follows it wherever the output edge is slower. The stop
// waits for three internal times more, 144 ps.
TEST(Deck, SecondStageShortensTheStepAndLengthensTheStop) {
    DeckSetup setup = make_setup("buf_x1", Thresholds{});
    for (auto [load, one_step, one_stop, two_step] : {std::tuple{0.0005, 0.3e-12, 0.84e-9, 0.3e-12},
                                                      std::tuple{0.2, 12.27e-12, 8.022e-9, 0.39e-12}}) {
        Point point{"A", "X", "rise", 0, 0.3, load};
        setup.stages = 1;
        const Block one = parse_deck(render_deck(setup, {point}, "j00", 1)).at(point.key());
        setup.stages = 2;
        const Block two = parse_deck(render_deck(setup, {point}, "j00", 1)).at(point.key());
        std::string where = " at load " + std::to_string(load);
        expect_relative(one.step, one_step, "step of one stage" + where);
        expect_relative(one.stop, one_stop, "stop of one stage" + where);
        expect_relative(two.step, two_step, "step of two stages" + where);
        expect_relative(two.stop, one_stop + 144e-12, "stop of two stages" + where);
    }
}

TEST(Deck, Nand3SideInputsHeldHigh) {
    DeckSetup setup = make_setup("nand3_x2", Thresholds{});
    std::string deck = render_deck(setup, nand3_points, "j00", 1);
    EXPECT_NE(deck.find("Xdut A B C vgnd vgnd vpwr vpwr Y nand3_x2\n"), std::string::npos) << deck;

    auto blocks = parse_deck(deck);
    const auto& a = blocks.at(nand3_points[0].key()).settings;
    EXPECT_EQ(a.at("lo_a"), 1.8);
    EXPECT_EQ(a.at("hi_a"), 0);
    for (const char* side : {"lo_b", "hi_b", "lo_c", "hi_c"}) EXPECT_EQ(a.at(side), 1.8) << side;

    const auto& b = blocks.at(nand3_points[1].key()).settings;
    EXPECT_EQ(b.at("lo_b"), 1.8);
    EXPECT_EQ(b.at("hi_b"), 0);
    for (const char* side : {"lo_a", "hi_a", "lo_c", "hi_c"}) EXPECT_EQ(b.at(side), 1.8) << side;
    EXPECT_EQ(blocks.at(nand3_points[1].key()).delay.trigger_node, "b");
}

TEST(Deck, EachPointSetsEverySourceAndTheLoadWithoutReset) {
    DeckSetup setup = make_setup("nand3_x2", Thresholds{});
    std::string deck = render_deck(setup, nand3_points, "j00", 1);

    // Numbers in the netlist, and no parameter or reset
    EXPECT_NE(deck.find("VA A 0 pwl(0 0 5e-11 0 1.05e-09 0)\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("Cload y 0 1f\n"), std::string::npos) << deck;
    std::istringstream in(deck);
    for (std::string line; std::getline(in, line);) {
        if (line.rfind('*', 0) == 0) continue;
        EXPECT_NE(line, "reset");
        EXPECT_NE(line.rfind("alterparam", 0), 0u) << line;
        EXPECT_NE(line.rfind(".param", 0), 0u) << line;
        EXPECT_EQ(line.find('\''), std::string::npos) << line;
    }

    // Three pwl and one load per point, all ahead of its tran
    auto blocks = parse_deck(deck);
    ASSERT_EQ(blocks.size(), 3u);
    for (const auto& [key, block] : blocks) {
        for (const char* setting : {"lo_a", "hi_a", "lo_b", "hi_b", "lo_c", "hi_c", "cload"})
            EXPECT_TRUE(block.settings.count(setting)) << key << " " << setting;
        auto tran = std::find_if(block.lines.begin(), block.lines.end(),
                                 [](const std::string& line) { return line.rfind("tran ", 0) == 0; });
        ASSERT_NE(tran, block.lines.end()) << key;
        EXPECT_EQ(std::count_if(block.lines.begin(), tran, [](const std::string& line) { return line.rfind("alter ", 0) == 0; }), 4)
            << key;
        EXPECT_EQ(std::count_if(tran, block.lines.end(), [](const std::string& line) { return line.rfind("alter", 0) == 0; }), 0)
            << key;
        EXPECT_EQ(block.settings.at("t0"), 50e-12) << key;
        expect_relative(block.settings.at("cload"), 0.01e-12, "cload");
    }
}

TEST(Deck, SideStatesOfXor) {
    // A cell made up for the test: B low makes A positive, B high negative
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    setup.cell.name = "xor_test";
    setup.cell.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"};
    setup.cell.inputs = {"A", "B"};
    setup.cell.outputs = {"X"};
    setup.cell.functions = {{"X", "A^B"}};
    setup.arcs = derive_arcs(setup.cell);

    Point low{"A", "X", "rise", 0, 0.3, 0.01};
    Point high{"A", "X", "rise", 1, 0.3, 0.01};
    auto blocks = parse_deck(render_deck(setup, {low, high}, "j00", 1));

    const Block& positive = blocks.at(low.key());
    EXPECT_EQ(positive.settings.at("lo_a"), 0);
    EXPECT_EQ(positive.settings.at("hi_a"), 1.8);
    EXPECT_EQ(positive.settings.at("lo_b"), 0);
    EXPECT_EQ(positive.settings.at("hi_b"), 0);
    EXPECT_EQ(positive.delay.trigger_edge, "rise");

    const Block& negative = blocks.at(high.key());
    EXPECT_EQ(negative.settings.at("lo_a"), 1.8);
    EXPECT_EQ(negative.settings.at("hi_a"), 0);
    EXPECT_EQ(negative.settings.at("lo_b"), 1.8);
    EXPECT_EQ(negative.settings.at("hi_b"), 1.8);
    EXPECT_EQ(negative.delay.trigger_edge, "fall");
    EXPECT_EQ(negative.delay.target_edge, "rise");
}

TEST(Deck, SeveralOutputsFail) {
    // A cell made up for the test: the deck would load X alone
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    setup.cell.name = "inv_buf_test";
    setup.cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X", "Y"};
    setup.cell.outputs = {"X", "Y"};
    setup.cell.functions = {{"X", "A"}, {"Y", "!A"}};
    setup.arcs = derive_arcs(setup.cell);
    try {
        render_deck(setup, {{"A", "Y", "rise", 0, 0.3, 0.01}}, "j00", 1);
        FAIL() << "no error";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()), "inv_buf_test: outputs X, Y: the deck loads exactly one output");
    }
}

TEST(Deck, MissingSideStateOrArcFails) {
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    EXPECT_THROW(render_deck(setup, {{"A", "Y", "rise", 1, 0.3, 0.01}}, "j00", 1), std::runtime_error);
    EXPECT_THROW(render_deck(setup, {{"A", "Y", "rise", -1, 0.3, 0.01}}, "j00", 1), std::runtime_error);
    EXPECT_THROW(render_deck(setup, {inverter_rise, {"B", "Y", "rise", 0, 0.3, 0.01}}, "j00", 1), std::runtime_error);
}

// Measurement reader

TEST(Results, ReadsLinesInLibraryUnits) {
    std::string log = "Circuit: huceff characterisation inv_x1\n" +
                      point_line(inverter_rise, "1.5E-10 2e-10 -2.5e-14 -3.6e-15 1.8") +
                      "Note: Simulation executed from .control section\n" +
                      point_line(inverter_fall, "1.25e-10 1e-10 -1.5e-14 3.6e-15 1.2e-05");
    std::vector<std::string> failed;
    Results results = parse_results(log, {inverter_rise, inverter_fall}, 1e-9, 0.5, 1.8, failed);
    EXPECT_TRUE(failed.empty());
    ASSERT_EQ(results.size(), 2u);

    // Seconds to ns, and the slew divided by the derate
    const Result& rise = results.at(inverter_rise.key());
    EXPECT_NEAR(rise.delay, 0.15, 1e-12);
    EXPECT_NEAR(rise.slew, 0.4, 1e-12);
    EXPECT_EQ(rise.supply_charge, -2.5e-14);
    EXPECT_EQ(rise.input_charge, -3.6e-15);

    const Result& fall = results.at(inverter_fall.key());
    EXPECT_NEAR(fall.delay, 0.125, 1e-12);
    EXPECT_NEAR(fall.slew, 0.2, 1e-12);
    EXPECT_EQ(fall.input_charge, 3.6e-15);

    // Picoseconds as the library unit
    results = parse_results(log, {inverter_rise, inverter_fall}, 1e-12, 1, 1.8, failed);
    EXPECT_NEAR(results.at(inverter_rise.key()).delay, 150, 1e-9);
    EXPECT_NEAR(results.at(inverter_rise.key()).slew, 200, 1e-9);
}

TEST(Results, UnreadablePointsFail) {
    std::vector<Point> points = {
        {"A", "Y", "rise", 0, 0.1, 0.01}, {"A", "Y", "rise", 0, 0.2, 0.01}, {"A", "Y", "rise", 0, 0.3, 0.01},
        {"A", "Y", "rise", 0, 0.4, 0.01}, {"A", "Y", "rise", 0, 0.5, 0.01}, {"A", "Y", "rise", 0, 0.6, 0.01},
    };

    // A failed meas leaves its field out of the echo line
    std::string log = point_line(points[0], "1e-10 2e-10 -2.5e-14 -3.6e-15 1.8") +
                      point_line(points[1], "2e-10 -2.5e-14 -3.6e-15 1.8") +
                      point_line(points[2], "1e-10 abc -2.5e-14 -3.6e-15 1.8") +
                      point_line(points[3], "1e-10 2e-10 -2.5e-14 -3.6e-15 1.8 7") +
                      point_line(points[4], "1e-10 0 -2.5e-14 -3.6e-15 1.8") +
                      point_line(points[5], "1e-10 2e-10 -2.5e-14 -3.6e-15 1.8x");
    std::vector<std::string> failed;
    Results results = parse_results(log, points, 1e-9, 1, 1.8, failed);
    ASSERT_EQ(results.size(), 1u);
    EXPECT_TRUE(results.count(points[0].key()));
    std::sort(failed.begin(), failed.end());
    std::vector<std::string> expected;
    for (size_t i = 1; i < points.size(); ++i) expected.push_back(points[i].key());
    std::sort(expected.begin(), expected.end());
    EXPECT_EQ(failed, expected);
}

TEST(Results, FinalLevelWithinOnePercentOfTheRail) {
    // 1 % of 1.8 V is 18 mV: a rising output settles on 1.8 V, a falling one on 0 V
    struct Case {
        std::string edge;
        std::string final_level;
        bool passes;
    };
    std::vector<Case> cases = {
        {"rise", "1.7821", true}, {"rise", "1.7819", false}, {"rise", "1.8179", true}, {"rise", "1.8181", false},
        {"fall", "0.0179", true}, {"fall", "0.0181", false}, {"fall", "-0.0179", true}, {"fall", "-0.0181", false},
    };
    for (const auto& test : cases) {
        Point point{"A", "Y", test.edge, 0, 0.3, 0.01};
        std::vector<std::string> failed;
        Results results =
            parse_results(point_line(point, "1e-10 2e-10 -2.5e-14 -3.6e-15 " + test.final_level), {point}, 1e-9, 1, 1.8, failed);
        EXPECT_EQ(results.count(point.key()), test.passes ? 1u : 0u) << test.edge << " " << test.final_level;
        EXPECT_EQ(failed.size(), test.passes ? 0u : 1u) << test.edge << " " << test.final_level;
    }
}

TEST(Results, RailFollowsTheSupply) {
    // At 1.6 V the rising rail is 1.6 V and 1 % is 16 mV
    std::vector<std::string> failed;
    EXPECT_EQ(parse_results(point_line(inverter_rise, "1e-10 2e-10 -2.5e-14 -3.6e-15 1.5841"), {inverter_rise}, 1e-9, 1,
                            1.6, failed).size(), 1u);
    EXPECT_TRUE(parse_results(point_line(inverter_rise, "1e-10 2e-10 -2.5e-14 -3.6e-15 1.5839"), {inverter_rise}, 1e-9, 1,
                              1.6, failed).empty());
    EXPECT_TRUE(parse_results(point_line(inverter_rise, "1e-10 2e-10 -2.5e-14 -3.6e-15 1.8"), {inverter_rise}, 1e-9, 1,
                              1.6, failed).empty());
}

TEST(Results, MissingOrGarbledFinalLevelFails) {
    // A failed find leaves its field out of the echo line
    for (const char* fields : {"1e-10 2e-10 -2.5e-14 -3.6e-15", "1e-10 2e-10 -2.5e-14 -3.6e-15 abc",
                               "1e-10 2e-10 -2.5e-14 -3.6e-15 nan", "1e-10 2e-10 -2.5e-14 -3.6e-15 1.8v"}) {
        std::vector<std::string> failed;
        EXPECT_TRUE(parse_results(point_line(inverter_rise, fields), {inverter_rise}, 1e-9, 1, 1.8, failed).empty())
            << fields;
        EXPECT_EQ(failed, std::vector<std::string>{inverter_rise.key()}) << fields;
    }
}

TEST(Results, EachFailureGivesItsReason) {
    // One point unsettled, one garbled, one without a line, one good
    Point unsettled{"A", "Y", "rise", 0, 0.3, 0.01};
    Point garbled{"A", "Y", "rise", 0, 0.3, 0.02};
    Point silent{"A", "Y", "fall", 0, 0.3, 0.01};
    Point good{"A", "Y", "fall", 0, 0.3, 0.02};
    std::string log = point_line(unsettled, "1e-10 2e-10 -2.5e-14 -3.6e-15 1.7") +
                      point_line(garbled, "1e-10 2e-10 -2.5e-14 -3.6e-15") +
                      point_line(good, "1e-10 2e-10 -2.5e-14 -3.6e-15 0.001");
    std::vector<std::string> failed;
    std::map<std::string, std::string> reasons;
    Results results = parse_results(log, {unsettled, garbled, silent, good}, 1e-9, 1, 1.8, failed, &reasons);
    EXPECT_EQ(results.size(), 1u);
    ASSERT_EQ(reasons.size(), 3u);
    EXPECT_EQ(reasons[unsettled.key()], "the output ends at 1.7 V, more than 1 % of vdd from its rail");
    EXPECT_EQ(reasons[garbled.key()], "its result line is unreadable or holds a failed measurement");
    EXPECT_EQ(reasons[silent.key()], "ngspice printed no result line for it");
    EXPECT_FALSE(reasons.count(good.key()));
}

TEST(Results, UnknownKeyThrows) {
    Point other{"A", "Y", "rise", 0, 0.7, 0.01};
    std::vector<std::string> failed;
    EXPECT_THROW(parse_results(point_line(other, "1e-10 2e-10 -2.5e-14 -3.6e-15 1.8"), {inverter_rise}, 1e-9, 1, 1.8,
                               failed),
                 std::runtime_error);
}

TEST(Results, RepeatedKeyThrows) {
    std::string line = point_line(inverter_rise, "1e-10 2e-10 -2.5e-14 -3.6e-15 1.8");
    std::vector<std::string> failed;
    EXPECT_THROW(parse_results(line + line, {inverter_rise}, 1e-9, 1, 1.8, failed), std::runtime_error);
}

TEST(Results, MatchedByKeyWhateverTheOrder) {
    // Three arcs at one slew and load: the first has no line, the other two come in reverse order
    std::string log = point_line(nand3_points[2], "3e-11 9e-11 -1e-14 -3e-15 1.8") +
                      point_line(nand3_points[1], "2e-11 8e-11 -2e-14 -2e-15 1.8");
    std::vector<std::string> failed;
    Results results = parse_results(log, nand3_points, 1e-9, 1, 1.8, failed);
    ASSERT_EQ(results.size(), 2u);
    EXPECT_NEAR(results.at(nand3_points[1].key()).delay, 0.02, 1e-12);
    EXPECT_NEAR(results.at(nand3_points[1].key()).slew, 0.08, 1e-12);
    EXPECT_NEAR(results.at(nand3_points[2].key()).delay, 0.03, 1e-12);
    EXPECT_NEAR(results.at(nand3_points[2].key()).slew, 0.09, 1e-12);
    EXPECT_EQ(failed, std::vector<std::string>{nand3_points[0].key()});
}

TEST(Results, NoLinesAllFail) {
    std::vector<std::string> failed;
    EXPECT_TRUE(parse_results("Error: no such vector\n", nand3_points, 1e-9, 1, 1.8, failed).empty());
    EXPECT_EQ(failed.size(), 3u);
}

// ngspice sessions

TEST(Sessions, NonZeroExitFailsItsPoints) {
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    setup.netlist = deck_cases + "/inverter_source.sp";
    std::string chunk = read_text(deck_cases + "/exit_status.sp");
    ScratchFolder folder("exit_status");

    // Exit status 0: both points measured
    setup.chunk_template = replace(chunk, "quit 1\n", "quit 0\n");
    JobReport good = run_job(setup, {"inv_x1", "j00", folder.path() + "/good", {inverter_rise, inverter_fall}}, 2);
    EXPECT_TRUE(good.failed.empty());
    EXPECT_EQ(good.results.size(), 2u);
    EXPECT_EQ(good.sessions, 1);

    // Exit status 1: the same lines, but no point passes any of the three sessions
    setup.chunk_template = chunk;
    JobReport bad = run_job(setup, {"inv_x1", "j00", folder.path() + "/bad", {inverter_rise, inverter_fall}}, 2);
    EXPECT_TRUE(bad.results.empty());
    EXPECT_EQ(bad.failed, (std::vector<std::string>{inverter_rise.key(), inverter_fall.key()}));
    EXPECT_EQ(bad.sessions, 3);
    std::string log = read_text(folder.path() + "/bad/ngspice.retry2.log");
    EXPECT_NE(log.find("point " + inverter_rise.key() + " "), std::string::npos) << log;
    EXPECT_NE(log.find("huceff: ngspice exited with status 1\n"), std::string::npos) << log;
    EXPECT_TRUE(read_results(folder.path() + "/bad/results.txt").empty());
    EXPECT_EQ(bad.failure_reasons, (std::map<std::string, std::string>{{inverter_rise.key(), "ngspice exited with status 1"},
                                                                       {inverter_fall.key(), "ngspice exited with status 1"}}));
    EXPECT_TRUE(good.failure_reasons.empty());
}

// The energy needs the window of each point's integrals and where its input crossed 50 %
TEST(Sessions, ResultsCarryTheWindowOfTheirDeck) {
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    setup.netlist = deck_cases + "/inverter_source.sp";
    setup.chunk_template = replace(read_text(deck_cases + "/exit_status.sp"), "quit 1\n", "quit 0\n");
    ScratchFolder folder("window");
    JobReport report = run_job(setup, {"inv_x1", "j00", folder.path() + "/good", {inverter_rise, inverter_fall}}, 0);
    ASSERT_EQ(report.results.size(), 2u);

    auto blocks = parse_deck(render_deck(setup, {inverter_rise, inverter_fall}, "j00", 1));
    for (const Point& point : {inverter_rise, inverter_fall}) {
        const Block& block = blocks.at(point.key());
        const Result& result = report.results.at(point.key());
        expect_relative(result.stop, block.stop, "stop of " + point.key());
        expect_relative(result.crossing, block.settings.at("t0") + block.settings.at("tramp") / 2, "crossing of " + point.key());
    }
    expect_relative(read_results(folder.path() + "/good/results.txt").at(inverter_rise.key()).stop,
                    blocks.at(inverter_rise.key()).stop, "kept stop");
}

TEST(Sessions, CutStopTimeFailsTheSettleCheck) {
    DeckSetup setup = make_setup("inv_x1", Thresholds{});
    setup.models = huceff::kit::kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
    ScratchFolder folder("cut_stop");
    std::filesystem::create_directories(folder.path());
    write_text(folder.path() + "/.spiceinit", setup.spiceinit);

    // Half the usual stop time: the small load settles, the large one is still rising
    Point settled{"A", "Y", "fall", 0, 0.01, 0.0005};
    Point cut{"A", "Y", "rise", 0, 0.01, 0.2};
    write_text(folder.path() + "/deck.sp", render_deck(setup, {settled, cut}, "cut", 0.5));
    std::string command = "cd '" + folder.path() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0);
    std::string log = read_text(folder.path() + "/ngspice.log");

    // The cut point has its delay and slew, and a final level past 1.44 V but short of 1.782 V
    std::string start = "point " + cut.key() + " ";
    size_t at = log.find(start);
    ASSERT_NE(at, std::string::npos) << log;
    std::istringstream fields(log.substr(at + start.size(), log.find('\n', at) - at - start.size()));
    std::vector<double> values;
    for (double value; fields >> value;) values.push_back(value);
    ASSERT_EQ(values.size(), 5u) << log.substr(at);
    EXPECT_GT(values[0], 0);
    EXPECT_GT(values[1], 0);
    EXPECT_GT(values[4], 1.44);
    EXPECT_LT(values[4], 1.782);

    std::vector<std::string> failed;
    Results results = parse_results(log, {settled, cut}, setup.time_unit, 1, setup.vdd, failed);
    EXPECT_EQ(results.size(), 1u);
    EXPECT_TRUE(results.count(settled.key()));
    EXPECT_EQ(failed, std::vector<std::string>{cut.key()});
}

// buf_x1 at the fastest slew and a large load, where the output edge is slow and the internal
// node a_n fast. The step must give the internal edge at least 20 steps from 20 to 80 %, as
// inv_x1's output fall at 10 ps and 0.5 fF gets 24, and the stop must let the output settle.
TEST(Sessions, StepCoversTheInternalEdgeOfTwoStages) {
    DeckSetup setup = make_setup("buf_x1", Thresholds{});
    setup.models = huceff::kit::kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
    setup.netlist = source_dir + "/cells/buf_x1.sp";
    setup.stages = 2;
    ScratchFolder folder("internal_edge");
    std::filesystem::create_directories(folder.path());
    write_text(folder.path() + "/.spiceinit", setup.spiceinit);

    // Internal node's 20 to 80 % edge, measured beside the point's own lines
    Point rise{"A", "X", "rise", 0, 0.01, 0.2};
    Point fall{"A", "X", "fall", 0, 0.01, 0.2};
    std::string deck = render_deck(setup, {rise, fall}, "internal", 1);
    std::string measured;
    std::istringstream in(deck);
    int n = 0;
    for (std::string line; std::getline(in, line);) {
        measured += line + "\n";
        if (line.rfind("tran ", 0) != 0) continue;
        ++n;
        std::string edge = n == 1 ? "fall" : "rise";
        std::string from = n == 1 ? "1.44" : "0.36", to = n == 1 ? "0.36" : "1.44";
        measured += "meas tran internal" + std::to_string(n) + " trig v(xdut.a_n) val=" + from + " " + edge +
                    "=1 targ v(xdut.a_n) val=" + to + " " + edge + "=1\n";
        measured += "echo internal " + std::to_string(n) + " $&internal" + std::to_string(n) + "\n";
    }
    write_text(folder.path() + "/deck.sp", measured);
    std::string command = "cd '" + folder.path() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0);
    std::string log = read_text(folder.path() + "/ngspice.log");

    std::vector<std::string> failed;
    Results results = parse_results(log, {rise, fall}, setup.time_unit, 1, setup.vdd, failed);
    EXPECT_TRUE(failed.empty()) << log;
    auto blocks = parse_deck(deck);
    for (int point = 1; point <= 2; ++point) {
        std::string start = "internal " + std::to_string(point) + " ";
        size_t at = log.find(start);
        ASSERT_NE(at, std::string::npos) << log;
        double internal_edge = std::stod(log.substr(at + start.size()));
        const Block& block = blocks.at((point == 1 ? rise : fall).key());
        EXPECT_GT(internal_edge, 0);
        EXPECT_LT(block.step, internal_edge / 20) << "point " << point << ", internal edge " << internal_edge;

        // One stage's step would not resolve it
        DeckSetup one_stage = setup;
        one_stage.stages = 1;
        const Point& which = point == 1 ? rise : fall;
        double coarse = parse_deck(render_deck(one_stage, {which}, "coarse", 1)).at(which.key()).step;
        EXPECT_GT(coarse, internal_edge / 20) << "point " << point;
    }
}

TEST(Sessions, PointRepeatedAfterAnotherStateGivesTheSameLine) {
    DeckSetup setup = make_setup("aoi22_x1", Thresholds{});
    setup.models = huceff::kit::kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
    setup.netlist = source_dir + "/cells/aoi22_x1.sp";
    ScratchFolder folder("repeated_point");
    std::filesystem::create_directories(folder.path());
    write_text(folder.path() + "/.spiceinit", setup.spiceinit);

    // B1 B2 at 00, then 01 with another ramp and load, then 00 again. Without reset, the
    // third run must see the first state's levels and nothing of the second point.
    Point first{"A1", "Y", "fall", 0, 0.3, 0.01};
    Point other{"A1", "Y", "rise", 1, 0.05, 0.05};
    write_text(folder.path() + "/deck.sp", render_deck(setup, {first, other, first}, "repeat", 1));
    std::string command = "cd '" + folder.path() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0);
    std::string log = read_text(folder.path() + "/ngspice.log");

    std::vector<std::string> lines;
    std::istringstream in(log);
    for (std::string line; std::getline(in, line);)
        if (line.rfind("point " + first.key() + " ", 0) == 0) lines.push_back(line);
    ASSERT_EQ(lines.size(), 2u) << log;
    EXPECT_EQ(lines[0], lines[1]);

    std::vector<std::string> failed;
    Results results = parse_results(lines[0] + "\n", {first}, setup.time_unit, 1, setup.vdd, failed);
    EXPECT_EQ(results.size(), 1u) << lines[0];
}

// Kept results

TEST(KeptResults, RoundTrip) {
    std::string path = (std::filesystem::temp_directory_path() /
                        ("huceff_test_jobs_" + std::to_string(::getpid()) + "_results.txt"))
                           .string();
    Results results = {
        {inverter_rise.key(), {0.1 + 1.0 / 3, 0.2 / 7, -2.5e-14 / 3, -3.6e-15, 1.8 - 1e-4 / 3, 1.1e-10 / 3, 9e-10 / 7}},
        {inverter_fall.key(), {-0.0123456789012345, 1.5, 1e-17, 3.6e-15 / 7, 2e-5 / 3, 3e-10 / 7, 2.4e-9 / 3}},
    };
    write_results(path, results);
    Results read = read_results(path);
    std::filesystem::remove(path);

    ASSERT_EQ(read.size(), results.size());
    for (const auto& [key, result] : results) {
        EXPECT_EQ(read.at(key).delay, result.delay) << key;
        EXPECT_EQ(read.at(key).slew, result.slew) << key;
        EXPECT_EQ(read.at(key).supply_charge, result.supply_charge) << key;
        EXPECT_EQ(read.at(key).input_charge, result.input_charge) << key;
        EXPECT_EQ(read.at(key).final_level, result.final_level) << key;
        EXPECT_EQ(read.at(key).crossing, result.crossing) << key;
        EXPECT_EQ(read.at(key).stop, result.stop) << key;
    }
}

TEST(KeptResults, ReadsCommittedCase) {
    Results read = read_results(results_cases + "/good.txt");
    ASSERT_EQ(read.size(), 2u);
    EXPECT_EQ(read.at(Point{"A", "Y", "rise", 0, 0.1, 0.01}.key()).delay, 0.0625);
    EXPECT_EQ(read.at(Point{"A", "Y", "fall", 0, 0.1, 0.01}.key()).input_charge, 3.6e-15);
    EXPECT_EQ(read.at(Point{"A", "Y", "rise", 0, 0.1, 0.01}.key()).final_level, 1.799);
    EXPECT_EQ(read.at(Point{"A", "Y", "rise", 0, 0.1, 0.01}.key()).stop, 1.2e-9);
}

TEST(KeptResults, GarbledFileFails) {
    for (const char* name : {"too_few_fields.txt", "not_number.txt", "repeated_key.txt", "extra_field.txt"}) {
        std::string path = results_cases + "/" + name;
        try {
            read_results(path);
            ADD_FAILURE() << name << " read without error";
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find(path + ":"), std::string::npos) << error.what();
        }
    }
    EXPECT_THROW(read_results(results_cases + "/no_such_file.txt"), std::runtime_error);
}

// Worker pool

TEST(RunPool, EveryTaskOnceAndAnErrorOnlyAfterAll) {
    for (int workers : {1, 3}) {
        std::vector<std::atomic<int>> runs(7);
        run_pool(runs.size(), workers, [&](size_t i) { ++runs[i]; });
        for (size_t i = 0; i < runs.size(); ++i) EXPECT_EQ(runs[i], 1) << i << " with " << workers;

        // Tasks 2 and 5 fail, and the others still run
        std::vector<std::atomic<int>> again(7);
        try {
            run_pool(again.size(), workers, [&](size_t i) {
                ++again[i];
                if (i == 2 || i == 5) throw std::runtime_error("task " + std::to_string(i));
            });
            ADD_FAILURE() << "no error with " << workers;
        } catch (const std::runtime_error& error) {
            std::string message = error.what();
            EXPECT_TRUE(message == "task 2" || message == "task 5") << message;
            if (workers == 1) EXPECT_EQ(message, "task 2");
        }
        for (size_t i = 0; i < again.size(); ++i) EXPECT_EQ(again[i], 1) << i << " with " << workers;
    }
}
