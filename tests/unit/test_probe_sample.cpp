// The probe sample: its choice, its file, the deck digest and the probe check
#include "char/probe_sample.h"
#include "char_runs.h"
#include "liberty/library.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>

#include <fmt/format.h>

using namespace char_runs;
namespace fs = std::filesystem;

namespace {

const std::string cases = source_dir + "/tests/cases/char/probes";

// 5 % or 2 ps in ns
const Tolerance arc_limit{5, 0.002};

// Two by two, whose one centre is the centre of the last interval
const Grid square{{0.1, 0.5}, {0.001, 0.01}};

// A probe at 1 ns whose interpolation misses by `share` of the 5 % arm
ProbeError probe_with(ProbeKind kind, double slew, double load, double share) {
    return {kind, slew, load, 1.0, 1.0 + share * 0.05, "A/Y cell_rise"};
}

std::vector<double> shares_of(const std::vector<SampleProbe>& probes) {
    std::vector<double> shares;
    for (const auto& probe : probes) shares.push_back(std::round(probe.share * 1000) / 1000);
    return shares;
}

// The message of what the call throws, empty when it does not
std::string error_of(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

std::string read_error(const std::string& path) {
    return error_of([&] { read_samples(path, corner); });
}

}  // namespace

// Choice of probes

TEST(ProbeChoice, FourLargestInBothOrders) {
    std::vector<ProbeError> probes = {
        probe_with(ProbeKind::slew_sweep, 0.2, 0.001, 0.1), probe_with(ProbeKind::slew_sweep, 0.3, 0.001, 0.9),
        probe_with(ProbeKind::slew_sweep, 0.4, 0.001, 0.3), probe_with(ProbeKind::load_sweep, 0.1, 0.00325, 0.7),
        probe_with(ProbeKind::load_sweep, 0.1, 0.0055, 0.5), probe_with(ProbeKind::load_sweep, 0.1, 0.00775, 0.2),
        probe_with(ProbeKind::centre, 0.3, 0.0055, 0.05)};
    for (bool reversed : {false, true}) {
        if (reversed) std::reverse(probes.begin(), probes.end());
        auto chosen = select_probes(square, probes, arc_limit);
        EXPECT_EQ(shares_of(chosen), (std::vector<double>{0.9, 0.7, 0.5, 0.3, 0.05})) << reversed;
        EXPECT_DOUBLE_EQ(chosen[0].slew, 0.3) << reversed;
        EXPECT_DOUBLE_EQ(chosen[1].load, 0.00325) << reversed;
        EXPECT_DOUBLE_EQ(chosen[4].slew, 0.3) << reversed;
        EXPECT_DOUBLE_EQ(chosen[4].load, 0.0055) << reversed;
        EXPECT_EQ(chosen[4].table, "A/Y cell_rise") << reversed;
    }
}

// The centre among the four largest is taken once
TEST(ProbeChoice, CentreAmongTheLargestOnce) {
    std::vector<ProbeError> probes = {
        probe_with(ProbeKind::slew_sweep, 0.2, 0.001, 0.1), probe_with(ProbeKind::centre, 0.3, 0.0055, 0.8),
        probe_with(ProbeKind::slew_sweep, 0.4, 0.001, 0.3), probe_with(ProbeKind::load_sweep, 0.1, 0.00325, 0.7),
        probe_with(ProbeKind::load_sweep, 0.1, 0.0055, 0.5)};
    EXPECT_EQ(shares_of(select_probes(square, probes, arc_limit)), (std::vector<double>{0.8, 0.7, 0.5, 0.3}));
}

TEST(ProbeChoice, EqualSharesInTheOrderOfTheList) {
    std::vector<ProbeError> probes;
    for (double slew : {0.2, 0.3, 0.4}) probes.push_back(probe_with(ProbeKind::slew_sweep, slew, 0.001, 0.25));
    for (double load : {0.00325, 0.0055, 0.00775}) probes.push_back(probe_with(ProbeKind::load_sweep, 0.1, load, 0.25));
    probes.push_back(probe_with(ProbeKind::centre, 0.3, 0.0055, 0));

    auto chosen = select_probes(square, probes, arc_limit);
    ASSERT_EQ(chosen.size(), 5u);
    EXPECT_DOUBLE_EQ(chosen[0].slew, 0.2);
    EXPECT_DOUBLE_EQ(chosen[2].slew, 0.4);
    EXPECT_DOUBLE_EQ(chosen[3].load, 0.00325);
    EXPECT_DOUBLE_EQ(chosen[4].load, 0.0055);
}

TEST(ProbeChoice, NoLastCentreFails) {
    std::vector<ProbeError> probes = {probe_with(ProbeKind::slew_sweep, 0.2, 0.001, 0.1)};
    EXPECT_THROW(select_probes(square, probes, arc_limit), std::runtime_error);
    EXPECT_THROW(select_probes(square, {}, arc_limit), std::runtime_error);

    // The centre of another interval is not the last one
    const Grid three{{0.1, 0.5, 1.5}, {0.001, 0.01}};
    probes.push_back(probe_with(ProbeKind::centre, 0.3, 0.0055, 0.2));
    EXPECT_THROW(select_probes(three, probes, arc_limit), std::runtime_error);
    probes.push_back(probe_with(ProbeKind::centre, 1, 0.0055, 0));
    EXPECT_EQ(select_probes(three, probes, arc_limit).size(), 3u);
}

TEST(ProbeChoice, NoFiniteShareFails) {
    std::vector<ProbeError> probes = {probe_with(ProbeKind::centre, 0.3, 0.0055, 0.1)};
    probes.front().simulated = NAN;
    EXPECT_THROW(select_probes(square, probes, arc_limit), std::runtime_error);
}

// Sample file

TEST(ProbeSampleFile, ReadsGoodFile) {
    auto samples = read_samples(cases + "/good.toml", corner);
    ASSERT_EQ(samples.size(), 2u);
    const CellSample& inverter = samples.at("inv_x1");
    EXPECT_EQ(inverter.index.slews, (std::vector<double>{0.01, 1.5}));
    EXPECT_EQ(inverter.digest, std::string(64, '0'));
    ASSERT_EQ(inverter.probes.size(), 2u);
    EXPECT_EQ(inverter.probes[1].table, "A/Y fall_transition");
    EXPECT_EQ(inverter.probes[1].slew, 0.3825);
    EXPECT_EQ(inverter.probes[1].load, 0.1);
    EXPECT_EQ(inverter.probes[0].share, 0.5);
    EXPECT_EQ(samples.at("nand3_x2").probes.front().load, 3);
    EXPECT_EQ(read_samples(cases + "/good.toml", "ss_100C_1v60").at("inv_x1").index.slews, (std::vector<double>{0.03, 0.3}));
    EXPECT_TRUE(read_samples(cases + "/good.toml", "ff_n40C_1v95").empty());
}

TEST(ProbeSampleFile, MissingFileFails) {
    std::string error = read_error(cases + "/no_such_file.toml");
    EXPECT_NE(error.find(cases + "/no_such_file.toml: no such file"), std::string::npos) << error;
}

// Each error gives the file, the line and the entry
TEST(ProbeSampleFile, GarbledFileFailsWithItsPlace) {
    const std::vector<std::pair<std::string, std::string>> expected = {
        {"garbled.toml", ":6:"},
        {"missing_key.toml", ":7: tt_025C_1v80.inv_x1.probes[1]: no slew"},
        {"not_number.toml", ":6: tt_025C_1v80.inv_x1.probes[0]: share is not a number"},
        {"short_digest.toml", ":1: tt_025C_1v80.inv_x1: digest is missing or not 64 hex digits"},
        {"no_probes.toml", ":1: tt_025C_1v80.inv_x1: probes is missing or empty"},
    };
    for (const auto& [name, place] : expected) {
        std::string error = read_error(cases + "/" + name);
        EXPECT_NE(error.find(cases + "/" + name + place), std::string::npos) << name << ": " << error;
    }
}

TEST(ProbeSampleFile, WriteKeepsOtherCellsAndCorners) {
    ScratchFolder folder("probe_sample", "write");
    std::string path = folder.path() + "/probes.toml";
    fs::copy_file(cases + "/good.toml", path);

    CellSample sample{{{0.02, 0.2, 0.5}, {0.001, 0.01}}, std::string(64, 'f'),
                      {{"A/Y cell_rise when B&C", 0.35, 0.0055, 0.0123457}}};
    write_samples(path, corner, {{"nand3_x2", sample}}, "huceff char --check-grid");

    std::ifstream in(path);
    std::string first;
    std::getline(in, first);
    EXPECT_EQ(first.rfind("# Probe sample", 0), 0u) << first;
    EXPECT_NE(first.find("`huceff char --check-grid`"), std::string::npos) << first;

    auto written = read_samples(path, corner);
    ASSERT_EQ(written.size(), 2u);
    EXPECT_EQ(written.at("inv_x1").probes.size(), 2u);
    const CellSample& read = written.at("nand3_x2");
    EXPECT_EQ(read.index.slews, sample.index.slews);
    EXPECT_EQ(read.digest, sample.digest);
    ASSERT_EQ(read.probes.size(), 1u);
    EXPECT_EQ(read.probes[0].table, "A/Y cell_rise when B&C");
    EXPECT_EQ(read.probes[0].slew, 0.35);
    EXPECT_EQ(read.probes[0].share, 0.0123457);
    EXPECT_EQ(read_samples(path, "ss_100C_1v60").size(), 1u);
    EXPECT_FALSE(fs::exists(path + ".tmp"));
}

TEST(ProbeSampleFile, WriteOverGarbledFileFails) {
    ScratchFolder folder("probe_sample", "write_garbled");
    std::string path = folder.path() + "/probes.toml";
    fs::copy_file(cases + "/not_number.toml", path);
    CellSample sample{square, std::string(64, 'f'), {{"A/Y cell_rise", 0.3, 0.0055, 0}}};
    EXPECT_THROW(write_samples(path, corner, {{"nand3_x2", sample}}, "huceff char --check-grid"), std::runtime_error);
    EXPECT_EQ(read_text(path), read_text(cases + "/not_number.toml"));
}

// Deck digest

TEST(DeckDigest, SameBytesInAnotherPlace) {
    ScratchFolder folder("probe_sample", "digest_place");
    DeckSetup setup = setup_of("inv_x1", 1e-9);
    std::string digest = deck_digest(setup, square);
    EXPECT_EQ(digest.size(), 64u);
    EXPECT_EQ(deck_digest(setup, square), digest);

    fs::copy_file(setup.netlist, folder.path() + "/inv_x1.sp");
    setup.netlist = folder.path() + "/inv_x1.sp";
    EXPECT_EQ(deck_digest(setup, square), digest);
}

TEST(DeckDigest, EachInputChangesIt) {
    ScratchFolder folder("probe_sample", "digest_inputs");
    const DeckSetup base = setup_of("inv_x1", 1e-9);
    const std::string digest = deck_digest(base, square);
    std::string netlist = folder.path() + "/inv_x1.sp";
    write_text(netlist, read_text(base.netlist) + "* one more line\n");

    std::vector<std::pair<std::string, std::function<void(DeckSetup&)>>> changes = {
        {"netlist", [&](DeckSetup& setup) { setup.netlist = netlist; }},
        {"chunk template", [](DeckSetup& setup) { setup.chunk_template += "* one more line\n"; }},
        {"point template", [](DeckSetup& setup) { setup.point_template = "* first\n" + setup.point_template; }},
        {"spiceinit", [](DeckSetup& setup) { setup.spiceinit += "set one_more\n"; }},
        {"section", [](DeckSetup& setup) { setup.section = "ss"; }},
        {"step", [](DeckSetup& setup) { setup.step_scale = 0.5; }},
        {"drive", [](DeckSetup& setup) { setup.drive = 8; }},
        {"threshold", [](DeckSetup& setup) { setup.header.output_threshold_pct_fall = 40; }},
    };
    for (const auto& [what, change] : changes) {
        DeckSetup setup = base;
        change(setup);
        EXPECT_NE(deck_digest(setup, square), digest) << what;
    }
    EXPECT_NE(deck_digest(base, Grid{{0.1, 0.5}, {0.001, 0.02}}), digest);
}

TEST(DeckDigest, MissingNetlistFails) {
    DeckSetup setup = setup_of("inv_x1", 1e-9);
    setup.netlist = source_dir + "/cells/no_such_cell.sp";
    EXPECT_THROW(deck_digest(setup, square), std::runtime_error);
}

// Model files that the sections include

namespace {

// tt reaches tt/corner.spice, its tt/nested.spice and the fast section of other.spice, ss reaches ss.spice
struct ModelTree {
    ScratchFolder folder;
    DeckSetup setup = setup_of("inv_x1", 1e-9);

    explicit ModelTree(const std::string& name) : folder("probe_sample", name) {
        fs::create_directories(folder.path() + "/tt");
        write("top.spice", "* small model tree\n.lib tt\n.INCLUDE \"tt/corner.spice\"\n.LIB other.spice FAST\n.endl tt\n"
                           ".lib ss\n.include ss.spice\n.endl ss\n");
        write("tt/corner.spice", "* corner\n.inc nested.spice\n");
        write("tt/nested.spice", ".model n nmos level=1\n");
        write("ss.spice", ".model n nmos level=1 vto=0.5\n");
        write("other.spice", ".lib fast\n.include fast.spice\n.endl fast\n.lib slow\n.include slow.spice\n.endl slow\n");
        write("fast.spice", ".model p pmos level=1\n");
        write("slow.spice", ".model p pmos level=1 vto=-0.5\n");
        setup.models = folder.path() + "/top.spice";
        setup.section = "tt";
    }

    void write(const std::string& file, const std::string& text) { write_text(folder.path() + "/" + file, text); }

    std::string error() {
        return error_of([&] { deck_digest(setup, square); });
    }
};

}  // namespace

TEST(DeckDigest, NestedIncludeChangesIt) {
    ModelTree tree("digest_nested");
    std::string digest = deck_digest(tree.setup, square);
    tree.write("tt/nested.spice", ".model n nmos level=1 vto=0.4\n");
    EXPECT_NE(deck_digest(tree.setup, square), digest);
}

TEST(DeckDigest, OtherSectionIncludeLeavesIt) {
    ModelTree tree("digest_other_section");
    std::string digest = deck_digest(tree.setup, square);
    tree.write("ss.spice", ".model n nmos level=1 vto=0.6\n");
    EXPECT_EQ(deck_digest(tree.setup, square), digest);
}

TEST(DeckDigest, LibOfAnotherFileIsFollowed) {
    ModelTree tree("digest_lib");
    std::string digest = deck_digest(tree.setup, square);
    tree.write("slow.spice", ".model p pmos level=1 vto=-0.6\n");
    EXPECT_EQ(deck_digest(tree.setup, square), digest);
    tree.write("fast.spice", ".model p pmos level=1 vto=-0.4\n");
    EXPECT_NE(deck_digest(tree.setup, square), digest);
}

// Same bytes below another folder outside the kit, so the model path alone differs
TEST(DeckDigest, ModelPathChangesIt) {
    ModelTree first("digest_path_first");
    ModelTree second("digest_path_second");
    EXPECT_NE(deck_digest(first.setup, square), deck_digest(second.setup, square));
}

TEST(DeckDigest, MissingIncludeFails) {
    ModelTree tree("digest_missing");
    fs::remove(tree.folder.path() + "/tt/nested.spice");
    EXPECT_EQ(tree.error(), tree.folder.path() + "/tt/corner.spice:2: the included file nested.spice is missing");
}

TEST(DeckDigest, GarbledModelReferenceFails) {
    ModelTree tree("digest_garbled");
    tree.write("tt/corner.spice", "* corner\n.inc\n");
    EXPECT_NE(tree.error().find("corner.spice:2: an include names no single file"), std::string::npos) << tree.error();
    tree.write("tt/corner.spice", "* corner\n.lib ../other.spice fast slow\n");
    EXPECT_NE(tree.error().find("corner.spice:2: a .lib names no file and section"), std::string::npos) << tree.error();
    tree.write("tt/corner.spice", "* corner\n.lib ../other.spice typical\n");
    EXPECT_NE(tree.error().find("other.spice: no section typical"), std::string::npos) << tree.error();
}

TEST(DeckDigest, MissingSectionFails) {
    ModelTree tree("digest_section");
    tree.setup.section = "ff";
    EXPECT_NE(tree.error().find("top.spice: no section ff"), std::string::npos) << tree.error();
}

// The probe check on a job runner that computes its results

namespace {

// The full check of inv_x1 and nand3_x2 on planes, which draws their samples
struct CheckedRun {
    ScratchFolder folder;
    std::shared_ptr<FakeRunner> runner = std::make_shared<FakeRunner>();
    CharRun run;

    explicit CheckedRun(const std::string& name, const std::vector<std::string>& cells = {"inv_x1", "nand3_x2"})
        : folder("probe_sample", name) {
        for (const auto& cell : cells) runner->formulas[cell] = plane;
        run = run_of(cells, check_grid, folder.path(), runner);
        place_grid_results(run, *runner);
        Checked checked = full_check(run, limits);
        EXPECT_EQ(checked.status, 0) << checked.output << checked.errors;
    }
};

// The centre of the last interval of check_grid, where the plane is 0.02 + 0.42 + 0.225 = 0.665 ns
const double last_slew = 1.05;
const double last_load = 0.075;

Formula bumped_at_last_centre(double share, double sign) {
    // |bump| / (5 % of the simulated 0.665 ns + bump) is the share
    double bump = sign * share * 0.05 * 0.665 / (1 - sign * 0.05 * share);
    return [bump](double slew, double load) {
        return plane(slew, load) + (slew == last_slew && load == last_load ? bump : 0.0);
    };
}

}  // namespace

TEST(ProbeCheck, FullCheckDrawsEveryCell) {
    CheckedRun checked("draw");
    auto samples = read_samples(sample_path(checked.run), corner);
    ASSERT_EQ(samples.size(), 2u);
    for (const auto& [name, tables] : {std::pair{"inv_x1", 4u}, std::pair{"nand3_x2", 12u}}) {
        const CellSample& sample = samples.at(name);
        EXPECT_EQ(sample.index.slews, check_grid.slews) << name;
        EXPECT_EQ(sample.index.loads, check_grid.loads) << name;
        EXPECT_EQ(sample.digest, deck_digest(checked.run.setups.at(name), check_grid)) << name;

        // Four probes of the plane's equal shares and the last centre per table
        EXPECT_EQ(sample.probes.size(), 5 * tables) << name;
        EXPECT_EQ(sample.probes[4].slew, last_slew) << name;
        EXPECT_EQ(sample.probes[4].load, last_load) << name;
    }

    // A full check of one cell keeps the other's entry
    checked.run.cells = {checked.run.cells.front()};
    EXPECT_EQ(full_check(checked.run, limits).status, 0);
    EXPECT_EQ(read_samples(sample_path(checked.run), corner).size(), 2u);
}

TEST(ProbeCheck, CleanSamplePasses) {
    CheckedRun checked("clean");
    size_t calls = checked.runner->calls.size();
    Checked probed = probe_check(checked.run, limits);
    EXPECT_EQ(probed.status, 0) << probed.output << probed.errors;
    EXPECT_NE(probed.output.find("largest miss of inv_x1 over its 20 sample probes"), std::string::npos) << probed.output;
    EXPECT_NE(probed.output.find("largest miss of nand3_x2 over its 60 sample probes"), std::string::npos) << probed.output;

    // One job list for both cells, in a folder of its own
    ASSERT_EQ(checked.runner->calls.size(), calls + 1);
    for (const auto& job : checked.runner->calls.back())
        EXPECT_EQ(job.folder.rfind(checked.run.corner_folder + "/probes/" + job.cell + "/p", 0), 0u) << job.folder;
}

// The sweeps of the full check hold the plane, so only a fresh simulation sees the bump
TEST(ProbeCheck, JustPastTheLimitFails) {
    for (double sign : {1.0, -1.0}) {
        CheckedRun checked("past");
        checked.runner->formulas["nand3_x2"] = bumped_at_last_centre(1.001, sign);
        Checked probed = probe_check(checked.run, limits);
        EXPECT_EQ(probed.status, 1) << sign;
        EXPECT_NE(probed.output.find("largest miss of nand3_x2 over its 60 sample probes (30 points) is 1.001"),
                  std::string::npos)
            << probed.output;
        EXPECT_NE(probed.output.find("largest miss of inv_x1 over its 20 sample probes (10 points) is 0.000"),
                  std::string::npos)
            << probed.output;
        EXPECT_NE(probed.output.find("beyond the specification's 5 % or 2 ps: C/Y fall_transition centre at slew 1.05 load 0.075"),
                  std::string::npos)
            << probed.output;
    }
}

TEST(ProbeCheck, JustInsideTheLimitPasses) {
    for (double sign : {1.0, -1.0}) {
        CheckedRun checked("inside");
        checked.runner->formulas["nand3_x2"] = bumped_at_last_centre(0.999, sign);
        Checked probed = probe_check(checked.run, limits);
        EXPECT_EQ(probed.status, 0) << sign << probed.output;
        EXPECT_NE(probed.output.find("largest miss of nand3_x2 over its 60 sample probes (30 points) is 0.999"),
                  std::string::npos)
            << probed.output;
    }
}

TEST(ProbeCheck, ChangedIndexFailsNamingTheCell) {
    CheckedRun checked("index");
    checked.run.grids["nand3_x2"].loads.back() = 0.2;
    Checked probed = probe_check(checked.run, limits);
    EXPECT_EQ(probed.status, 1);
    EXPECT_NE(probed.errors.find("huceff char: nand3_x2: the probe sample in " + sample_path(checked.run) +
                                 " was drawn on another index than the committed grid"),
              std::string::npos)
        << probed.errors;
    EXPECT_EQ(probed.errors.find("inv_x1"), std::string::npos) << probed.errors;
    EXPECT_NE(probed.output.find("largest miss of inv_x1"), std::string::npos) << probed.output;
}

TEST(ProbeCheck, ChangedNetlistFailsNamingTheCell) {
    ScratchFolder netlists("probe_sample", "netlists");
    std::string netlist = netlists.path() + "/inv_x1.sp";
    fs::copy_file(source_dir + "/cells/inv_x1.sp", netlist);
    CheckedRun checked("netlist");
    checked.run.setups["inv_x1"].netlist = netlist;
    EXPECT_EQ(probe_check(checked.run, limits).status, 0);

    write_text(netlist, read_text(netlist) + "* one more line\n");
    Checked probed = probe_check(checked.run, limits);
    EXPECT_EQ(probed.status, 1);
    EXPECT_NE(probed.errors.find("huceff char: inv_x1: the netlist, deck templates, models or step settings changed"),
              std::string::npos)
        << probed.errors;
    EXPECT_EQ(probed.errors.find("nand3_x2"), std::string::npos) << probed.errors;
}

TEST(ProbeCheck, ChangedTemplateFailsNamingEachCell) {
    CheckedRun checked("template");
    for (auto& [name, setup] : checked.run.setups) setup.point_template = "* first\n" + setup.point_template;
    Checked probed = probe_check(checked.run, limits);
    EXPECT_EQ(probed.status, 1);
    for (const char* cell : {"inv_x1", "nand3_x2"})
        EXPECT_NE(probed.errors.find(std::string("huceff char: ") + cell + ": the netlist, deck templates"), std::string::npos)
            << probed.errors;
}

TEST(ProbeCheck, ChangedStepFailsNamingTheCell) {
    CheckedRun checked("step");
    checked.run.setups["nand3_x2"].step_scale = 0.5;
    Checked probed = probe_check(checked.run, limits);
    EXPECT_EQ(probed.status, 1);
    EXPECT_NE(probed.errors.find("huceff char: nand3_x2: the netlist, deck templates, models or step settings changed"),
              std::string::npos)
        << probed.errors;
}

TEST(ProbeCheck, MissingEntryFailsNamingTheCell) {
    CheckedRun checked("entry", {"inv_x1"});
    CharRun both = run_of({"inv_x1", "nand3_x2"}, check_grid, checked.folder.path(), checked.runner);
    checked.runner->formulas["nand3_x2"] = plane;
    place_grid_results(both, *checked.runner);

    Checked probed = probe_check(both, limits);
    EXPECT_EQ(probed.status, 1);
    EXPECT_NE(probed.errors.find("huceff char: nand3_x2: no probe sample at tt_025C_1v80 in " + sample_path(both)),
              std::string::npos)
        << probed.errors;
    EXPECT_NE(probed.output.find("largest miss of inv_x1"), std::string::npos) << probed.output;
}

TEST(ProbeCheck, MissingSampleFileFails) {
    ScratchFolder folder("probe_sample", "no_file");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}};
    CharRun run = run_of({"inv_x1"}, check_grid, folder.path(), runner);
    place_grid_results(run, *runner);
    EXPECT_THROW(probe_check(run, limits), std::runtime_error);
    EXPECT_TRUE(runner->calls.empty());
}

// A table left out of the sample or one the cell does not write
TEST(ProbeCheck, EditedSampleFails) {
    CheckedRun checked("edited");
    std::string path = sample_path(checked.run);
    Samples samples = read_samples(path, corner);
    auto& probes = samples.at("inv_x1").probes;
    probes.erase(std::remove_if(probes.begin(), probes.end(),
                                [](const SampleProbe& probe) { return probe.table == "A/Y rise_transition"; }),
                 probes.end());
    write_samples(path, corner, samples, "test");
    Checked probed = probe_check(checked.run, limits);
    EXPECT_EQ(probed.status, 1);
    EXPECT_NE(probed.errors.find("inv_x1: the probe sample in " + path +
                                 " has no probe of A/Y rise_transition at the centre of the last interval"),
              std::string::npos)
        << probed.errors;

    probes.front().table = "A/Y cell_rise when B";
    write_samples(path, corner, samples, "test");
    probed = probe_check(checked.run, limits);
    EXPECT_NE(probed.errors.find("inv_x1: the probe sample in " + path + " names the table A/Y cell_rise when B"),
              std::string::npos)
        << probed.errors;
}

TEST(ProbeCheck, FailedProbePointFails) {
    CheckedRun checked("failed");
    Point point{"A", "Y", "rise", 0, last_slew, last_load};
    checked.runner->failing[{"inv_x1", point.key()}] = 100;
    Checked probed = probe_check(checked.run, limits);
    EXPECT_EQ(probed.status, 1);
    EXPECT_NE(probed.errors.find("huceff char: inv_x1: 1 probe points failed"), std::string::npos) << probed.errors;
}

TEST(ProbeCheck, MissingGridResultFails) {
    CheckedRun checked("grid_result");
    fs::remove_all(checked.run.corner_folder + "/inv_x1/j00");
    EXPECT_THROW(probe_check(checked.run, limits), std::runtime_error);
}

// ngspice on inv_x1 over a small grid of short cells: the full check draws the sample, and a
// fresh simulation of it gives the full check's largest share again. One session simulates the
// grid and the sweeps, so that the full check needs no session of its own.
TEST(ProbeCheck, InverterThroughNgspice) {
    ScratchFolder folder("probe_sample", "ngspice");
    auto kit = huceff::liberty::read_library(
        huceff::kit::kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
    DeckSetup setup = setup_of("inv_x1", 1e-9);
    setup.header = kit.header;

    CharRun run;
    run.cells = {setup.cell};
    run.setups["inv_x1"] = setup;
    run.grids["inv_x1"] = Grid{{0.05, 0.1}, {0.005, 0.01}};
    run.point_seconds["inv_x1"] = 0.06;
    run.corner_folder = folder.path() + "/" + corner;
    Costs costs;
    run.run_jobs = ngspice_runner(run.setups, 1, 3, costs);

    std::map<std::string, Results> results;
    auto probes = grid_probes(run.grids["inv_x1"]);
    auto sweeps = refinement_probes(run.grids["inv_x1"], 4);
    probes.insert(probes.end(), sweeps.begin(), sweeps.end());
    std::map<std::string, std::vector<Point>> points{{"inv_x1", missing_points(setup, probes, {})}};
    Checked characterised = captured([&] {
        simulate(run, plan_jobs(run, points, "j"), results);
        return 0;
    });
    ASSERT_EQ(results["inv_x1"].size(), 2u * (4 + 13)) << characterised.output;

    Checked full = full_check(run, limits);
    ASSERT_TRUE(fs::exists(sample_path(run))) << full.output << full.errors;
    EXPECT_NE(full.output.find("refinement sweep of inv_x1: 0 points simulated"), std::string::npos) << full.output;
    CellSample sample = read_samples(sample_path(run), corner).at("inv_x1");
    double drawn = 0;
    for (const auto& probe : sample.probes) drawn = std::max(drawn, probe.share);

    Checked probed = probe_check(run, limits);
    EXPECT_EQ(probed.status, 0) << probed.output << probed.errors;
    std::smatch match;
    ASSERT_TRUE(std::regex_search(probed.output, match,
                                  std::regex(R"(largest miss of inv_x1 over its (\d+) sample probes \((\d+) points\) is (\S+) )")))
        << probed.output;
    EXPECT_EQ(std::stoul(match[1]), sample.probes.size());
    EXPECT_EQ(match[3], fmt::format("{:.3f}", drawn)) << probed.output;
    EXPECT_GT(drawn, 0);
    EXPECT_LT(drawn, 1);
}

// Pinned probes

namespace {

const std::string pinned_cases = source_dir + "/tests/cases/char/pinned";
const std::vector<std::string> our_cells{"inv_x1", "nand3_x2"};

std::string pinned_error(const std::string& path) {
    return error_of([&] { read_pinned(path, our_cells); });
}

PinnedProbe pinned_at(const std::string& cell, const std::string& table, double slew, double load) {
    return {corner, cell, table, slew, load, "pinned.toml:1"};
}

// The plane with a bump at one point, `share` of the 5 % arm of the bumped value
Formula bumped_at(double slew, double load, double share, double sign) {
    double bump = sign * share * 0.05 * plane(slew, load) / (1 - sign * 0.05 * share);
    return [=](double s, double l) { return plane(s, l) + (s == slew && l == load ? bump : 0.0); };
}

}  // namespace

TEST(PinnedFile, ReadsGoodFile) {
    auto pinned = read_pinned(pinned_cases + "/good.toml", our_cells);
    ASSERT_EQ(pinned.size(), 2u);
    EXPECT_EQ(pinned[0].corner, corner);
    EXPECT_EQ(pinned[0].cell, "inv_x1");
    EXPECT_EQ(pinned[0].table, "A/Y cell_rise");
    EXPECT_EQ(pinned[0].slew, 0.17);
    EXPECT_EQ(pinned[0].load, 0.00567);
    EXPECT_EQ(pinned[0].place, pinned_cases + "/good.toml:2");
    EXPECT_EQ(pinned[1].corner, "ss_100C_1v60");
    EXPECT_EQ(pinned[1].table, "B/Y fall_transition");
}

TEST(PinnedFile, BadFilesFailWithTheirPlace) {
    const std::vector<std::pair<std::string, std::string>> expected = {
        {"missing_key.toml", ".toml:1: probe[0]: no slew"},
        {"unknown_key.toml", ".toml:1: probe[0]: unknown key share"},
        {"no_why.toml", ".toml:1: probe[0]: why is missing or empty"},
        {"negative.toml", ".toml:1: probe[0]"},
        {"nokit_cell.toml", ".toml:9: probe[1]: no cell nokit_inv"},
        {"garbled.toml", "garbled.toml:"},
        {"empty.toml", "empty.toml: no [[probe]] tables"},
        {"no_such_file.toml", "no_such_file.toml: no such file"},
    };
    for (const auto& [name, place] : expected) {
        std::string error = pinned_error(pinned_cases + "/" + name);
        EXPECT_NE(error.find(place), std::string::npos) << name << ": " << error;
    }
    EXPECT_NE(pinned_error(pinned_cases + "/negative.toml").find("load"), std::string::npos);
}

TEST(PinnedCheck, JustPastTheLimitFails) {
    for (double sign : {1.0, -1.0}) {
        CheckedRun checked("pinned_past");
        checked.runner->formulas["nand3_x2"] = bumped_at(0.2, 0.003, 1.001, sign);
        Checked probed = probe_check(checked.run, limits, {pinned_at("nand3_x2", "B/Y cell_fall", 0.2, 0.003)});
        EXPECT_EQ(probed.status, 1) << sign;
        EXPECT_NE(probed.output.find("pinned probe of nand3_x2 B/Y cell_fall at slew 0.2 load 0.003: simulated"),
                  std::string::npos)
            << probed.output;
        EXPECT_NE(probed.output.find("1.001 of the specification's arc limit"), std::string::npos) << probed.output;

        // The sample of the cell holds the plane
        EXPECT_NE(probed.output.find("largest miss of nand3_x2 over its 60 sample probes (31 points) is 0.000"),
                  std::string::npos)
            << probed.output;
    }
}

TEST(PinnedCheck, JustInsideTheLimitPasses) {
    for (double sign : {1.0, -1.0}) {
        CheckedRun checked("pinned_inside");
        checked.runner->formulas["nand3_x2"] = bumped_at(0.2, 0.003, 0.999, sign);
        Checked probed = probe_check(checked.run, limits, {pinned_at("nand3_x2", "B/Y cell_fall", 0.2, 0.003)});
        EXPECT_EQ(probed.status, 0) << sign << probed.output;
        EXPECT_NE(probed.output.find("0.999 of the specification's arc limit"), std::string::npos) << probed.output;
    }
}

// Another corner's probe is left to that corner's run, and a cell outside the run to its own
TEST(PinnedCheck, OtherCornerAndCellLeftOut) {
    CheckedRun checked("pinned_other", {"inv_x1"});
    PinnedProbe other_corner = pinned_at("inv_x1", "A/Y cell_rise", 0.2, 0.003);
    other_corner.corner = "ss_100C_1v60";
    Checked probed = probe_check(checked.run, limits, {other_corner, pinned_at("nand3_x2", "B/Y cell_fall", 0.2, 0.003)});
    EXPECT_EQ(probed.status, 0) << probed.output << probed.errors;
    EXPECT_EQ(probed.output.find("pinned probe"), std::string::npos) << probed.output;
}

TEST(PinnedCheck, UnwrittenTableOrOutsideTheGridFails) {
    CheckedRun checked("pinned_bad");
    std::string error = error_of([&] { probe_check(checked.run, limits, {pinned_at("inv_x1", "B/Y cell_rise", 0.2, 0.003)}); });
    EXPECT_NE(error.find("pinned.toml:1: inv_x1 writes no table B/Y cell_rise"), std::string::npos) << error;
    for (auto [slew, load] : {std::pair{2.0, 0.003}, std::pair{0.2, 0.0005}, std::pair{0.005, 0.003}, std::pair{0.2, 0.2}}) {
        error = error_of([&] { probe_check(checked.run, limits, {pinned_at("inv_x1", "A/Y cell_rise", slew, load)}); });
        EXPECT_NE(error.find("lie outside the grid of inv_x1"), std::string::npos) << slew << " " << load << ": " << error;
    }
}

// Crossings in the full check

namespace {

// xor2_x1 whose two states of B raising X differ by 0.6 (slew - 0.175)(1 + 10 load) ns on a
// constant 1 ns, so that they cross at 0.175 ns, 3/8 into the slew interval from 0.1 to 0.3.
// Every conditional group is bilinear and exact. The default group's gap peaks at the crossing
// at 3/8 of the second state's lead at 0.3 ns, 0.6 * 0.125 ns times the load factor. The sweeps
// and centres, a quarter and a half into the interval, see no more than 0.8 of that share.
std::function<double(const Point&)> crossing_states(double scale) {
    return [scale](const Point& point) {
        bool raised_by_b = point.related_pin == "B" && point.output_edge == "rise" && point.state == 1;
        return 1.0 + (raised_by_b ? scale * 0.6 * (point.slew - 0.175) * (1 + 10 * point.load) : 0.0);
    };
}

struct CrossingRun {
    ScratchFolder folder;
    std::shared_ptr<FakeRunner> runner = std::make_shared<FakeRunner>();
    CharRun run;

    CrossingRun(const std::string& name, double scale) : folder("probe_sample", name) {
        runner->point_formulas["xor2_x1"] = crossing_states(scale);
        run = run_of({"xor2_x1"}, check_grid, folder.path(), runner);
        place_grid_results(run, *runner);
    }

    // Both states 0.06 ns low at one point off the grid
    void dip_at(double slew, double load) {
        auto states = runner->point_formulas["xor2_x1"];
        runner->point_formulas["xor2_x1"] = [=](const Point& point) {
            return states(point) - (point.slew == slew && point.load == load ? 0.06 : 0.0);
        };
    }
};

const PinnedProbe dipped_pin{corner, "xor2_x1", "B/X rise_transition", 0.2, 0.09, "pinned.toml:1"};

// A refinement of one cell with its budget spent, the grid it wrote and its printout
struct SpentRefinement {
    Grid grid;
    std::string output;
};

SpentRefinement refine_spent(CharRun& run, const std::string& folder, const std::vector<PinnedProbe>& pinned) {
    const std::string& cell = run.cells.front().name;
    std::string grids = folder + "/grids.toml";
    Checked refined = captured([&] {
        refine_cells(run, {{cell, spent}}, grids, corner, limits, pinned);
        return 0;
    });
    return {read_grids(grids, corner).at(cell), refined.output};
}

// At the crossing in the last load interval, 0.096875 pF, the gap is 0.028125 * 1.96875 ns times
// the scale, against 5 % of the simulated 1 ns
double crossing_share(double scale) {
    return 0.028125 * 1.96875 * scale / 0.05;
}

}  // namespace

TEST(CrossingCheck, JustPastTheLimitFailsAtTheCrossing) {
    double scale = 1.001 / crossing_share(1);
    CrossingRun crossing("crossing_past", scale);
    Checked full = full_check(crossing.run, limits);
    EXPECT_EQ(full.status, 1) << full.output;
    EXPECT_NE(full.output.find("beyond the specification's 5 % or 2 ps: B/X cell_rise crossing at slew 0.175 load 0.096875"),
              std::string::npos)
        << full.output;
    EXPECT_NE(full.output.find("beyond the specification's 5 % or 2 ps: B/X rise_transition crossing at slew 0.175 load 0.096875"),
              std::string::npos)
        << full.output;
    EXPECT_NE(full.output.find("8 crossings of default groups in xor2_x1, the largest miss 1.00 of"), std::string::npos)
        << full.output;
    std::istringstream lines(full.output);
    size_t beyond = 0;
    for (std::string line; std::getline(lines, line);)
        if (line.find("beyond the specification's") != std::string::npos) {
            ++beyond;
            EXPECT_NE(line.find("crossing at slew 0.175 load 0.096875"), std::string::npos) << line;
        }
    EXPECT_EQ(beyond, 2u) << full.output;

    // The sample keeps the crossing, and a fresh simulation of it fails there too
    CellSample sample = read_samples(sample_path(crossing.run), corner).at("xor2_x1");
    EXPECT_TRUE(std::any_of(sample.probes.begin(), sample.probes.end(), [](const SampleProbe& probe) {
        return probe.table == "B/X cell_rise" && probe.slew == 0.175 && probe.load == 0.096875 && probe.share > 1;
    }));
    Checked probed = probe_check(crossing.run, limits);
    EXPECT_EQ(probed.status, 1);
    EXPECT_NE(probed.output.find("B/X cell_rise inside at slew 0.175 load 0.096875"), std::string::npos) << probed.output;
}

TEST(CrossingCheck, JustInsideTheLimitPasses) {
    CrossingRun crossing("crossing_inside", 0.999 / crossing_share(1));
    Checked full = full_check(crossing.run, limits);
    EXPECT_EQ(full.status, 0) << full.output;
    EXPECT_NE(full.output.find("8 crossings of default groups in xor2_x1, the largest miss 1.00 of"), std::string::npos)
        << full.output;
}

// Past the budget the refinement adds the crossing's slew and no load, which leaves no crossing
TEST(CrossingCheck, RefinementAddsTheCrossingSlew) {
    CrossingRun crossing("crossing_refine", 1.2 / crossing_share(1));
    auto [written, output] = refine_spent(crossing.run, crossing.folder.path(), {});
    EXPECT_EQ(written.slews, (std::vector<double>{0.01, 0.1, 0.175, 0.3, 0.6, 1.5})) << output;
    EXPECT_EQ(written.loads, check_grid.loads);
    EXPECT_NE(output.find("round 1 past the budget of xor2_x1"), std::string::npos) << output;
    EXPECT_EQ(output.find("round 2 past the budget"), std::string::npos) << output;
}

// A pinned probe inside a crossing's grid cell, where both states read 0.06 ns low, is past the
// limit though the crossing itself holds it
TEST(CrossingCheck, PinnedProbeFailsTheFullCheck) {
    CrossingRun crossing("crossing_pinned", 0.9 / crossing_share(1));
    crossing.dip_at(0.2, 0.09);
    Checked full = full_check(crossing.run, limits, {dipped_pin});
    EXPECT_EQ(full.status, 1) << full.output;
    EXPECT_NE(full.output.find("beyond the specification's 5 % or 2 ps: B/X rise_transition pinned crossing at slew 0.2 load 0.09"),
              std::string::npos)
        << full.output;
    EXPECT_NE(full.output.find("8 crossings of default groups in xor2_x1, the largest miss 0.90 of"), std::string::npos)
        << full.output;
}

// Past the budget the refinement adds the pinned probe's slew alone first, along which its grid
// cell's states change order. The pinned dip stays on the new slew line, so its load follows.
TEST(CrossingCheck, RefinementAddsThePinnedSlewFirst) {
    CrossingRun crossing("crossing_pinned_refine", 0.9 / crossing_share(1));
    crossing.dip_at(0.2, 0.09);
    auto [written, output] = refine_spent(crossing.run, crossing.folder.path(), {dipped_pin});
    EXPECT_EQ(written.slews, (std::vector<double>{0.01, 0.1, 0.2, 0.3, 0.6, 1.5})) << output;
    EXPECT_EQ(written.loads, (std::vector<double>{0.001, 0.005, 0.01, 0.05, 0.09, 0.1})) << output;
    EXPECT_NE(output.find("round 1 past the budget of xor2_x1: 1 misses beyond the specification's limit, worst"),
              std::string::npos)
        << output;
    EXPECT_NE(output.find("index 5x5 -> 6x5"), std::string::npos) << output;
}

// A pinned probe away from its grid cell's centre bisects the cell along the crossing, and in the
// second round past the budget the half that holds it
TEST(CrossingCheck, RefinementBisectsThePinnedGridCell) {
    CrossingRun crossing("crossing_pinned_bisect", 0.9 / crossing_share(1));
    crossing.dip_at(0.15, 0.09);
    PinnedProbe pin{corner, "xor2_x1", "B/X rise_transition", 0.15, 0.09, "pinned.toml:1"};
    auto [written, output] = refine_spent(crossing.run, crossing.folder.path(), {pin});
    EXPECT_EQ(written.slews, (std::vector<double>{0.01, 0.1, 0.15, 0.2, 0.3, 0.6, 1.5})) << output;
    EXPECT_EQ(written.loads, check_grid.loads) << output;
    EXPECT_NE(output.find("round 1 past the budget of xor2_x1: 1 misses beyond the specification's limit, worst"),
              std::string::npos)
        << output;
    EXPECT_NE(output.find("index 5x5 -> 6x5"), std::string::npos) << output;
    EXPECT_NE(output.find("index 6x5 -> 7x5"), std::string::npos) << output;
}

// Off a crossing a pinned probe is a candidate on both axes, the slew first. The spike stays on
// the new slew line, so its load follows.
TEST(PinnedCheck, RefinementAddsPointsAtAPinnedMiss) {
    ScratchFolder folder("probe_sample", "pinned_refine");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas["inv_x1"] = bumped_at(0.2, 0.003, 1.5, 1);
    CharRun run = run_of({"inv_x1"}, check_grid, folder.path(), runner);
    auto [written, output] = refine_spent(run, folder.path(), {pinned_at("inv_x1", "A/Y cell_rise", 0.2, 0.003)});
    EXPECT_EQ(written.slews, (std::vector<double>{0.01, 0.1, 0.2, 0.3, 0.6, 1.5})) << output;
    EXPECT_EQ(written.loads, (std::vector<double>{0.001, 0.003, 0.005, 0.01, 0.05, 0.1})) << output;
    EXPECT_NE(output.find("index 5x5 -> 6x5"), std::string::npos) << output;
}
