// Error histograms on the report and cells of tests/cases/histograms
#include "command.h"
#include "error_text.h"
#include "char/cell_config.h"
#include "checks/histograms.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>

using namespace huceff::checks;
using huceff::characterise::CellConfig;
using huceff::characterise::read_cell_config;
using huceff::characterise::TableMedian;
using huceff::characterise::TwinResult;

namespace {

const std::string source_dir = HUCEFF_SOURCE_DIR;
const std::string cases = source_dir + "/tests/cases/histograms";
const std::string twin_cases = source_dir + "/tests/cases/twin";

const std::vector<ClassifiedArc>& case_arcs() {
    static const std::vector<ClassifiedArc> arcs = classify_cells(read_cell_config(cases + "/cells.toml"));
    return arcs;
}

const Histogram& histogram_of(const std::vector<Histogram>& histograms, ArcClass arc_class, const std::string& kind,
                              const std::string& edge) {
    auto found = std::find_if(histograms.begin(), histograms.end(), [&](const Histogram& histogram) {
        return histogram.arc_class == arc_class && histogram.kind == kind && histogram.edge == edge;
    });
    if (found == histograms.end())
        throw std::runtime_error("no histogram " + class_name(arc_class) + " " + kind + " " + edge);
    return *found;
}

// Counts of the signoff bins with the given bins set
std::vector<int> signoff_counts(const std::map<size_t, int>& filled) {
    std::vector<int> counts(signoff_edges.size() + 1, 0);
    for (const auto& [bin, count] : filled)
        counts[bin] = count;
    return counts;
}

ErrorSample sample(const std::string& label, double error_pct) {
    return {"hand", "A", "Y", "delay", "rise", error_pct, label};
}

std::string read_file(const std::string& path) {
    std::ifstream file(path);
    return std::string((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
}

// huceff histograms on the case cells, the fixture report and the twin cases
std::string histograms_command(const std::string& report_json, const std::string& folder) {
    return ::quoted(HUCEFF_COMMAND) + " histograms --cells " + ::quoted(cases + "/cells.toml") + " --report-json " +
           ::quoted(report_json) + " --lib-dir " + ::quoted(twin_cases + "/ours") + " --kit-lib " +
           ::quoted(twin_cases + "/kit.lib") + " --report " + ::quoted(folder + "/histograms_tt.md") + " --plot-dir " +
           ::quoted(folder + "/plots");
}

std::string scratch_folder(const std::string& name) {
    std::string folder = ::testing::TempDir() + "/histograms_" + name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// A stand-in gnuplot in its own folder, for PATH
std::string fake_gnuplot(const std::string& name, const std::string& body) {
    std::string folder = scratch_folder(name + "_bin");
    std::ofstream(folder + "/gnuplot") << "#!/bin/sh\n" << body << "\n";
    std::filesystem::permissions(folder + "/gnuplot", std::filesystem::perms::owner_all);
    return folder;
}

}  // namespace

// Arc classes

TEST(HistogramClasses, OurCells) {
    std::map<std::string, ArcClass> expected = {
        {"inv_x1 A", ArcClass::inverting_one_stage},   {"inv_x8 A", ArcClass::inverting_one_stage},
        {"nand2_x1 A", ArcClass::inverting_one_stage}, {"nand2_x1 B", ArcClass::inverting_one_stage},
        {"nand3_x2 A", ArcClass::inverting_one_stage}, {"nand3_x2 B", ArcClass::inverting_one_stage},
        {"nand3_x2 C", ArcClass::inverting_one_stage}, {"aoi22_x1 A1", ArcClass::inverting_one_stage},
        {"aoi22_x1 A2", ArcClass::inverting_one_stage}, {"aoi22_x1 B1", ArcClass::inverting_one_stage},
        {"aoi22_x1 B2", ArcClass::inverting_one_stage}, {"buf_x1 A", ArcClass::positive},
        {"mux2_x1 A0", ArcClass::positive},            {"mux2_x1 A1", ArcClass::positive},
        {"mux2_x1 S", ArcClass::non_unate},            {"xor2_x1 A", ArcClass::non_unate},
        {"xor2_x1 B", ArcClass::non_unate}};
    std::vector<ClassifiedArc> arcs = classify_cells(read_cell_config(source_dir + "/cells/cells.toml"));
    ASSERT_EQ(arcs.size(), expected.size());
    for (const auto& arc : arcs) {
        std::string key = arc.cell + " " + arc.related_pin;
        ASSERT_TRUE(expected.count(key)) << key;
        EXPECT_EQ(arc.arc_class, expected[key]) << key;
    }
}

TEST(HistogramClasses, CaseCells) {
    ASSERT_EQ(case_arcs().size(), 3u);
    EXPECT_EQ(case_arcs()[0].stages, 1);
    EXPECT_EQ(case_arcs()[0].arc_class, ArcClass::inverting_one_stage);
    EXPECT_EQ(case_arcs()[1].stages, 2);
    EXPECT_EQ(case_arcs()[1].arc_class, ArcClass::non_unate);
    EXPECT_EQ(case_arcs()[2].arc_class, ArcClass::non_unate);
}

TEST(HistogramClasses, ArcOutsideClassesFails) {
    EXPECT_THROW(classify_arc("negative_unate", 2, "x A->Y"), std::runtime_error);
    EXPECT_THROW(classify_arc("positive_unate", 1, "x A->Y"), std::runtime_error);
    EXPECT_THROW(classify_arc("", 1, "x A->Y"), std::runtime_error);
    EXPECT_EQ(classify_arc("positive_unate", 2, "x A->Y"), ArcClass::positive);

    // Three inverters in a row make a negative arc of three stages
    std::string error = error_of([] { classify_cells(read_cell_config(cases + "/outside.toml")); });
    EXPECT_NE(error.find("chain3 A->Y: a negative_unate arc of 3 stages"), std::string::npos) << error;
}

// Bins and the worst error

TEST(HistogramBins, EdgeGoesToTheBinAbove) {
    std::vector<double> edges = {-1, 0, 1};
    EXPECT_EQ(bin_of(-1.5, edges), 0u);
    EXPECT_EQ(bin_of(-1, edges), 1u);
    EXPECT_EQ(bin_of(-0.0001, edges), 1u);
    EXPECT_EQ(bin_of(0, edges), 2u);
    EXPECT_EQ(bin_of(0.9999, edges), 2u);
    EXPECT_EQ(bin_of(1, edges), 3u);
    EXPECT_EQ(bin_of(1e9, edges), 3u);
}

TEST(HistogramBins, EdgesMustRise) {
    EXPECT_THROW(build_histograms({}, case_arcs(), {}), std::runtime_error);
    EXPECT_THROW(build_histograms({}, case_arcs(), {0, 0, 1}), std::runtime_error);
    EXPECT_THROW(build_histograms({}, case_arcs(), {1, 0}), std::runtime_error);
}

TEST(HistogramBins, WorstInBothOrders) {
    // Larger size wins, and of two of one size the negative one
    EXPECT_TRUE(worse_error(-3, 2));
    EXPECT_FALSE(worse_error(2, -3));
    EXPECT_TRUE(worse_error(3, -2));
    EXPECT_FALSE(worse_error(-2, 3));
    EXPECT_TRUE(worse_error(-2, 2));
    EXPECT_FALSE(worse_error(2, -2));
    EXPECT_FALSE(worse_error(2, 2));

    std::vector<std::vector<ErrorSample>> orders = {{sample("plus", 2), sample("minus", -2), sample("small", 1)},
                                                     {sample("small", 1), sample("minus", -2), sample("plus", 2)}};
    for (const auto& samples : orders) {
        const Histogram& histogram =
            histogram_of(build_histograms(samples, case_arcs(), {0}), ArcClass::inverting_one_stage, "delay", "rise");
        EXPECT_EQ(histogram.worst_pct, -2);
        EXPECT_EQ(histogram.worst_label, "minus");
        EXPECT_EQ(histogram.median_pct, 1);
    }
}

// Signoff's report.json

TEST(HistogramSignoff, FixtureBinsByArithmetic) {
    SignoffErrors errors = read_signoff_errors(cases + "/report.json", "tt");
    EXPECT_EQ(errors.samples.size(), 12u);
    EXPECT_EQ(errors.skipped_kinds, (std::map<std::string, int>{{"capacitance", 1}}));
    EXPECT_EQ(errors.skipped_corners, (std::map<std::string, int>{{"ss", 1}}));

    // Bins 0 (< -2), 1 (-2 to -1), 2 (-1 to -0.5), 3 (-0.5 to -0.2), 6 (0 to 0.1), 7 (0.1 to 0.2),
    // 9 (0.5 to 1), 10 (1 to 2) and 11 (>= 2)
    std::vector<Histogram> histograms = build_histograms(errors.samples, case_arcs(), signoff_edges);
    ASSERT_EQ(histograms.size(), 12u);
    struct Expected {
        ArcClass arc_class;
        std::string kind, edge;
        std::map<size_t, int> bins;
        double median, worst;
        std::string worst_label;
    };
    const ArcClass inverting = ArcClass::inverting_one_stage, non_unate = ArcClass::non_unate;
    std::vector<Expected> expected = {
        // (101 - 100) / 100 = +1 %, on the edge 1
        {inverting, "delay", "rise", {{10, 1}}, 1, 1, "hand/tt/delay/A-Y/rise"},
        // +0.1001 % just past the edge 0.1 and +0.0999 % just under it
        {inverting, "delay", "fall", {{6, 1}, {7, 1}}, 0.1, 0.1001, "hand/tt/delay/A-Y/fall"},
        // (98 - 100) / 100 = -2 % against the larger of 100 and 95, on the edge -2
        {inverting, "slew", "rise", {{1, 1}}, -2, -2, "hand/tt/slew/A-Y/rise"},
        {inverting, "slew", "fall", {{6, 1}}, 0, 0, "hand/tt/slew/A-Y/fall"},
        // -0.5 %, +3 % and 0 %, the worst after the first
        {non_unate, "delay", "rise", {{3, 1}, {6, 1}, {11, 1}}, 0, 3, "xor_counted/tt/delay/A-X/rise/between"},
        // -3 % and +2 %, the worst before the other
        {non_unate, "delay", "fall", {{0, 1}, {11, 1}}, -0.5, -3, "xor_counted/tt/delay/B-X/fall"},
        {non_unate, "slew", "rise", {{9, 1}}, 0.5, 0.5, "xor_counted/tt/slew/A-X/rise"},
        // (127 - 128) / 128 = -0.78125 %
        {non_unate, "slew", "fall", {{2, 1}}, -0.78125, -0.78125, "xor_counted/tt/slew/B-X/fall"}};
    int entries = 0;
    for (const auto& want : expected) {
        const Histogram& histogram = histogram_of(histograms, want.arc_class, want.kind, want.edge);
        std::string name = class_name(want.arc_class) + " " + want.kind + " " + want.edge;
        EXPECT_EQ(histogram.counts, signoff_counts(want.bins)) << name;
        EXPECT_NEAR(histogram.median_pct, want.median, 1e-9) << name;
        EXPECT_NEAR(histogram.worst_pct, want.worst, 1e-9) << name;
        EXPECT_EQ(histogram.worst_label, want.worst_label) << name;
        entries += histogram.entries;
    }
    EXPECT_EQ(entries, 12);

    // Empty ones are kept
    for (const auto& kind : {"delay", "slew"})
        for (const auto& edge : {"rise", "fall"})
            EXPECT_EQ(histogram_of(histograms, ArcClass::positive, kind, edge).counts, signoff_counts({}));

    // The same worsts with the items reversed
    std::reverse(errors.samples.begin(), errors.samples.end());
    std::vector<Histogram> reversed = build_histograms(errors.samples, case_arcs(), signoff_edges);
    for (size_t i = 0; i < histograms.size(); ++i) {
        EXPECT_EQ(reversed[i].worst_pct, histograms[i].worst_pct) << i;
        EXPECT_EQ(reversed[i].worst_label, histograms[i].worst_label) << i;
        EXPECT_EQ(reversed[i].counts, histograms[i].counts) << i;
    }
}

TEST(HistogramSignoff, BrokenReportsFail) {
    // File, then the item and what is wrong with it
    std::map<std::string, std::string> broken = {
        {"missing", "missing.json: cannot read"},
        {"garbled", "garbled.json: not JSON"},
        {"no_items", "no_items.json: no list checks.arcs.items"},
        {"no_name", "no_name.json: arcs item 2 has no name"},
        {"no_table_ps", "arcs item 2 (hand/tt/delay/A-Y/rise) has no table_ps"},
        {"no_ngspice_ps", "arcs item 2 (hand/tt/delay/A-Y/rise) has no list of ngspice_ps"},
        {"empty_ngspice_ps", "arcs item 2 (hand/tt/delay/A-Y/rise) has no list of ngspice_ps"},
        {"text_ngspice_ps", "arcs item 2 (hand/tt/delay/A-Y/rise) ngspice_ps value 2 is not a number"},
        {"text_table_ps", "arcs item 2 (hand/tt/delay/A-Y/rise) table_ps is not a number"},
        {"zero_ngspice_ps", "arcs item 2 (hand/tt/delay/A-Y/rise) has a slowest ngspice_ps of 0"},
        {"bad_name", "arcs item 2 (hand/tt/delay/AY/rise) does not split"},
        {"bad_edge", "arcs item 2 (hand/tt/delay/A-Y/up) has edge up"},
        {"short_name", "arcs item 2 (hand/tt) does not split"}};
    for (const auto& [name, part] : broken) {
        std::string path = cases + "/broken/" + name + ".json";
        std::string error = error_of([&] { read_signoff_errors(path, "tt"); });
        EXPECT_NE(error.find(path), std::string::npos) << name << ": " << error;
        EXPECT_NE(error.find(part), std::string::npos) << name << ": " << error;
    }
}

TEST(HistogramSignoff, UnknownArcFails) {
    SignoffErrors errors = read_signoff_errors(cases + "/broken/unknown_arc.json", "tt");
    std::string error = error_of([&] { build_histograms(errors.samples, case_arcs(), signoff_edges); });
    EXPECT_NE(error.find("hand/tt/delay/B-Y/rise: arc B->Y is not an arc of the cell list"), std::string::npos)
        << error;
}

// Twin entries

TEST(HistogramTwin, EntriesByKindAndEdge) {
    TwinResult result;
    result.cell = "hand";
    result.tables = {{"A->Y", "negative_unate", "default", "cell_rise", 10, 2, {10, -10}},
                     {"A->Y", "negative_unate", "default", "fall_transition", 5, 1, {-5}}};
    std::vector<ErrorSample> samples = twin_errors({result});
    ASSERT_EQ(samples.size(), 3u);
    EXPECT_EQ(samples[1].kind, "delay");
    EXPECT_EQ(samples[1].edge, "rise");
    EXPECT_EQ(samples[1].error_pct, -10);
    EXPECT_EQ(samples[2].kind, "slew");
    EXPECT_EQ(samples[2].edge, "fall");
    EXPECT_EQ(samples[2].label, "hand A->Y fall_transition (twin negative_unate)");

    const Histogram& histogram =
        histogram_of(build_histograms(samples, case_arcs(), twin_edges), ArcClass::inverting_one_stage, "delay", "rise");
    EXPECT_EQ(histogram.entries, 2);
    EXPECT_EQ(histogram.worst_pct, -10);
}

TEST(HistogramTwin, UncomparedCellOrShortListFails) {
    TwinResult result;
    result.cell = "hand";
    result.error = "twin cell twin_hand not found";
    EXPECT_NE(error_of([&] { twin_errors({result}); }).find("hand: twin comparison could not run"), std::string::npos);

    result.error.clear();
    result.tables = {{"A->Y", "negative_unate", "default", "cell_rise", 10, 2, {10}}};
    EXPECT_NE(error_of([&] { twin_errors({result}); }).find("2 entries but 1 errors"), std::string::npos);

    result.tables = {{"A->Y", "negative_unate", "default", "rise_power", 10, 1, {10}}};
    EXPECT_NE(error_of([&] { twin_errors({result}); }).find("not a delay or slew"), std::string::npos);
}

// Report and command

TEST(HistogramReport, NamesCommandEdgesAndFigures) {
    SignoffErrors errors = read_signoff_errors(cases + "/report.json", "tt");
    HistogramSource source;
    source.name = "Signoff arcs";
    source.plot_stem = "signoff";
    source.count_heading = "signoff items";
    source.description = "These are the fixture's items.";
    source.edges = signoff_edges;
    source.decimals = 3;
    source.samples = errors.samples;
    source.histograms = build_histograms(errors.samples, case_arcs(), signoff_edges);
    std::string report = format_histogram_report({source}, case_arcs(), errors, "tt_025C_1v80", "huceff histograms");

    EXPECT_EQ(report.rfind("# Error histograms at tt_025C_1v80\n\nThis file is generated by `huceff histograms`.", 0),
              0u) << report;
    EXPECT_NE(report.find("1 capacitance item and 1 delay and slew item of corner ss, which are not binned"),
              std::string::npos) << report;
    EXPECT_NE(report.find("The bin edges are -2, -1, -0.5, -0.2, -0.1, 0, 0.1, 0.2, 0.5, 1, 2 %."), std::string::npos)
        << report;
    EXPECT_NE(report.find("| < -2 | -2 to -1 |"), std::string::npos) << report;
    EXPECT_NE(report.find("| 1 to 2 | >= 2 | entries | median | worst | worst item |"), std::string::npos) << report;
    EXPECT_NE(report.find("| non-unate | delay | fall | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | -0.500 % | "
                          "-3.000 % | xor_counted/tt/delay/B-X/fall |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| positive unate | slew | fall | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | | | |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| xor_counted | A->X | non_unate | 2 | non-unate | 4 |"), std::string::npos) << report;

    std::string script = gnuplot_script(source, "out/signoff_tt.png");
    EXPECT_NE(script.find("set output 'out/signoff_tt.png'"), std::string::npos) << script;
    size_t plots = 0;
    for (size_t at = script.find("\nplot "); at != std::string::npos; at = script.find("\nplot ", at + 1))
        ++plots;
    EXPECT_EQ(plots, 12u) << script;
}

TEST(HistogramCommand, WritesReportAndPlots) {
    std::string folder = scratch_folder("command");
    CommandResult result = run_command(histograms_command(cases + "/report.json", folder));
    ASSERT_EQ(result.status, 0) << result.output;

    std::string report = read_file(folder + "/histograms_tt.md");
    EXPECT_NE(report.find("This file is generated by `huceff histograms --cells " + cases + "/cells.toml --report-json " +
                          cases + "/report.json"),
              std::string::npos) << report;
    // Five signoff items of hand, and four twin entries in each of its four tables
    EXPECT_NE(report.find("| hand | A->Y | negative_unate | 1 | inverting, one stage | 5 | 16 |"), std::string::npos)
        << report;
    for (const auto& plot : {"signoff_tt.png", "twin_tt.png"})
        EXPECT_GT(std::filesystem::file_size(folder + "/plots/" + plot), 0u) << plot;
}

TEST(HistogramCommand, MissingOrGarbledReportFails) {
    for (const auto& name : {"missing", "garbled"}) {
        std::string folder = scratch_folder(std::string("broken_") + name);
        std::string path = cases + "/broken/" + name + ".json";
        CommandResult result = run_command(histograms_command(path, folder));
        EXPECT_NE(result.status, 0) << result.output;
        EXPECT_NE(result.output.find("huceff histograms: " + path), std::string::npos) << result.output;
        EXPECT_FALSE(std::filesystem::exists(folder + "/histograms_tt.md")) << name;
    }
}

TEST(HistogramCommand, MissingGnuplotFails) {
    std::string folder = scratch_folder("no_gnuplot");
    std::string empty = scratch_folder("no_gnuplot_bin");
    CommandResult result = run_command("PATH=" + ::quoted(empty) + " " + histograms_command(cases + "/report.json", folder));
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("cannot run gnuplot"), std::string::npos) << result.output;
    EXPECT_FALSE(std::filesystem::exists(folder + "/histograms_tt.md"));
}

TEST(HistogramCommand, FailingGnuplotFails) {
    std::map<std::string, std::pair<std::string, std::string>> stand_ins = {
        {"exits", {"exit 3", "gnuplot exited with status 3"}},
        {"silent", {"exit 0", "gnuplot wrote no plot"}}};
    for (const auto& [name, stand_in] : stand_ins) {
        std::string folder = scratch_folder("gnuplot_" + name);
        std::string bin = fake_gnuplot(name, stand_in.first);
        CommandResult result =
            run_command("PATH=" + ::quoted(bin) + " " + histograms_command(cases + "/report.json", folder));
        EXPECT_NE(result.status, 0) << name << ": " << result.output;
        EXPECT_NE(result.output.find(stand_in.second), std::string::npos) << name << ": " << result.output;
        EXPECT_FALSE(std::filesystem::exists(folder + "/histograms_tt.md")) << name;
    }
}
