#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "cli.h"
#include "setup_case.h"

using fawave::cli_test::run_fawave;
using fawave::cli_test::source_dir;
namespace fs = std::filesystem;

namespace {

struct BadInput {
  std::vector<std::string> arguments;
  int status;
  std::string words;
};

fs::path scratch(const std::string& name) { return fawave::cli_test::scratch_folder("cli", name); }

}  // namespace

// COMMAND LINE
TEST(Cli, BadArgumentsExitTwoWithAPlainMessage) {
  const std::vector<BadInput> cases = {
      {{"char", "--corner", "tt_025C_1v80", "--jobs", "0"}, 2, "--jobs: must be a whole number of 1 or more, not 0"},
      {{"char", "--corner", "tt_025C_1v80", "--jobs", "two"}, 2, "--jobs: must be a whole number of 1 or more, not two"},
      {{"char", "--corner", "tt_025C_1v80", "--rounds", "0"}, 2, "--rounds: must be a whole number from 1 to 6, not 0"},
      {{"char", "--corner", "tt_025C_1v80", "--rounds", "7"}, 2, "--rounds: must be a whole number from 1 to 6, not 7"},
      {{"compare"}, 2, "old is required"},
      {{}, 2, "A subcommand is required"},
      {{"noise", "--cell", "sky130_fd_sc_hdll__xnor2_1", "--corner", "tt_025C_1v80", "--fmin", "1e3"}, 2, "--fmax is required"},
      {{"noise", "--cell", "sky130_fd_sc_hdll__xnor2_1", "--corner", "nokit_025C_1v80", "--fmin", "1e3", "--fmax", "1e9"}, 2,
       "nokit_025C_1v80"},
      {{"noise", "--cell", "nokit__xnor2_1", "--corner", "tt_025C_1v80", "--fmin", "1e3", "--fmax", "1e9"}, 2,
       "nokit__xnor2_1: not a sky130_fd_sc_hd or sky130_fd_sc_hdll cell name"},
      {{"noise", "--cell", "sky130_fd_sc_hdll__xnor2_1", "--corner", "tt_025C_1v80", "--fmin", "1e9", "--fmax", "1e3"}, 2,
       "the band needs 0 < fmin < fmax"},
      {{"noise", "--cell", "sky130_fd_sc_hdll__xnor2_1", "--corner", "tt_025C_1v80", "--fmin", "1e3", "--fmax", "1e9",
        "--when", "B=2"}, 2, "--when takes side inputs as PIN=0 or PIN=1"},
      {{"noise", "--cell", "sky130_fd_sc_hdll__xnor2_1", "--corner", "tt_025C_1v80", "--fmin", "1e3", "--fmax", "1e9",
        "--pin", "C"}, 2, "sky130_fd_sc_hdll__xnor2_1 has no input C"},
      {{"noise", "--cell", "sky130_fd_sc_hd__xnor2_1", "--corner", "tt_025C_1v80", "--fmin", "1e3", "--fmax", "1e9", "--lib",
        "tests/cases/noise/no_lib"}, 2, "no Liberty of sky130_fd_sc_hd__xnor2_1 at tt_025C_1v80, which the jitter needs"},
      {{"noise", "--cell", "sky130_fd_sc_hd__a21oi_1", "--corner", "tt_025C_1v80", "--fmin", "1e3", "--fmax", "1e9", "--pin",
        "B1", "--netlist-file", "tests/cases/noise/a21oi_1_ports.spice"}, 2, "has no `when` and holds 3 side states"},
      {{"point", "--cell", "inv_1", "--library", "hdll", "--corner", "ss_n40C_1v44", "--slew", "0.01", "--load", "0.0005",
        "--models", "tests/cases/cli/models_tt_only.spice"}, 2,
       "tests/cases/cli/models_tt_only.spice: no .lib section ss for ss_n40C_1v44"},
      {{"point", "--cell", "inv_1", "--library", "hdll", "--corner", "tt_025C_1v80", "--slew", "0.01", "--load", "0.0005",
        "--models", "tests/cases/cli/no_such_models.spice"}, 2, "tests/cases/cli/no_such_models.spice: no such model file"},
      {{"point", "--cell", "inv_1", "--library", "hdll", "--corner", "tt_025C_1v80", "--slew", "0.01", "--load", "0.0005",
        "--models", "tests/cases/cli/models_no_section.spice"}, 2,
       "tests/cases/cli/models_no_section.spice: no .lib section (expected model sections such as .lib tt)"},
      {{"char", "--pairs", "tests/cases/messages/pairs_full_name.txt", "--corner", "tt_025C_1v80"}, 2,
       "fawave: tests/cases/messages/pairs_full_name.txt:3: the pairs file takes base names such as inv_1, not the full "
       "cell name sky130_fd_sc_nokit__inv_1\n"},
      {{"char", "--cells", "sky130_fd_sc_nokit__inv_1", "--corner", "tt_025C_1v80"}, 2,
       "fawave: --cells takes base names such as inv_1, not the full cell name sky130_fd_sc_nokit__inv_1\n"},
      {{"char", "--pairs", "tests/cases/messages/pairs_nokit.txt", "--corner", "tt_025C_1v80"}, 2,
       "fawave: missing twin: hd: sky130_fd_sc_hd__nokit_1\nfawave: missing twin: hdll: sky130_fd_sc_hdll__nokit_1\n"},
      {{"compare", "tests/cases/compare/base.lib", "tests/cases/compare/other_cell.lib"}, 2,
       "fawave: tests/cases/compare/base.lib and tests/cases/compare/other_cell.lib have no cell in common "
       "(tests/cases/compare/base.lib holds compare__inv_1, tests/cases/compare/other_cell.lib holds compare__buf_1)\n"},
      {{"play", "--cell", "sky130_fd_sc_hdll__xnor2_1"}, 2, "play is not built yet"},
      {{"play", "--help"}, 2, "play is not built yet"},
  };
  for (const auto& bad : cases) {
    auto run = run_fawave(bad.arguments);
    std::string shown;
    for (const auto& argument : bad.arguments) shown += argument + " ";
    EXPECT_EQ(run.status, bad.status) << shown << run.output;
    EXPECT_NE(run.output.find(bad.words), std::string::npos) << shown << run.output;
  }
}

// The cases are written as char writes them (library and cell names, the current run set-up), so
// that each reaches the merge's own checks; the plain cases stop at the run set-up.
TEST(Cli, BadMergeInputsExitTwoNamingTheCause) {
  const std::string cases = "tests/cases/merge/";
  const std::string out = (fs::temp_directory_path() / ("fawave_cli_merge_" + std::to_string(::getpid()) + ".lib")).string();
  const fs::path folder = fs::path(out).replace_extension("");
  auto written = [&](const std::string& name) {
    const std::string path = (folder / name).string();
    if (!fs::exists(path)) fawave::setup_case::write_as_char(cases + name, path, "hd", "tt_100C_1v80");
    return path;
  };
  const std::string inv_1 = written("inv_1.lib");
  const std::vector<BadInput> bad = {
      {{"merge", inv_1, inv_1, "-o", out}, 2,
       "cell sky130_fd_sc_hd__inv_1 is in " + inv_1 + " (line 48) and again in " + inv_1 + " (line 48)"},
      {{"merge", inv_1, written("bad_values.lib"), "-o", out}, 2, "not a number: '0.01235x9100'"},
      {{"merge", inv_1, written("other_temperature.lib"), "-o", out}, 2,
       "nom_temperature is 100.0000000000 at " + inv_1 + ":39 and 25.0000000000 at " + written("other_temperature.lib") +
           ":39"},
      {{"merge", inv_1, cases + "absent.lib", "-o", out}, 2, "absent.lib"},
      {{"merge", cases + "inv_1.lib", cases + "buf_1.lib", "-o", out}, 2,
       "tests/cases/merge/inv_1.lib: no library group named sky130_fd_sc_hd__CORNER"},
  };
  for (const auto& input : bad) {
    auto run = run_fawave(input.arguments);
    EXPECT_EQ(run.status, input.status) << input.words << "\n" << run.output;
    EXPECT_NE(run.output.find(input.words), std::string::npos) << run.output;
    EXPECT_FALSE(fs::exists(out)) << input.words;
  }
  auto run = run_fawave({"merge", inv_1, written("buf_1.lib"), "-o", out});
  EXPECT_EQ(run.status, 0) << run.output;
  fs::remove(out);
  fs::remove_all(folder);
}

// one past the least of --jobs and --rounds is taken: the run goes on to the corner, which is refused
TEST(Cli, LeastJobsAndRoundsAreTaken) {
  auto run = run_fawave({"char", "--corner", "nokit_025C_1v80", "--jobs", "1", "--rounds", "1"});
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_EQ(run.output.find("--jobs"), std::string::npos) << run.output;
  EXPECT_EQ(run.output.find("--rounds"), std::string::npos) << run.output;
  EXPECT_NE(run.output.find("nokit"), std::string::npos) << run.output;
}

// A value given twice to --cells, --library or --corner runs once. Both runs stop before their first
// session: the first at the missing twins, the second at its output folder.
TEST(Cli, RepeatedCharValuesRunOnce) {
  auto run = run_fawave({"char", "--pairs", "tests/cases/messages/pairs_nokit.txt", "--cells", "nokit_1,inv_1,nokit_1",
                         "--corner", "tt_025C_1v80"});
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_EQ(run.output,
            "fawave: missing twin: hd: sky130_fd_sc_hd__nokit_1\nfawave: missing twin: hdll: sky130_fd_sc_hdll__nokit_1\n");

  fs::path work = scratch("repeated");
  run = run_fawave({"char", "--corner", "tt_150C_1v80", "--cells", "inv_1,inv_1", "--library", "hdll,hdll", "--corner",
                    "tt_150C_1v80", "--out", "tests/cases/cli/not_a_folder", "--work", work.string(), "--cache", ""});
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_EQ(run.output,
            "tt_150C_1v80 is an extrapolation: temperature 150 C outside -40 to 125 C\n"
            "fawave: tests/cases/cli/not_a_folder/sky130_fd_sc_hdll/tt_150C_1v80: cannot be written (Not a directory); "
            "char writes its libraries there\n");
  fs::remove_all(work);
}

TEST(Cli, HelpExitsZero) {
  auto run = run_fawave({"--help"});
  EXPECT_EQ(run.status, 0) << run.output;
  EXPECT_NE(run.output.find("left-out"), std::string::npos) << run.output;
}

// FOLDERS
TEST(Cli, RunOutsideTheProjectNamesTheFolderExpected) {
  fs::path folder = scratch("elsewhere");
  auto run = run_fawave({"char", "--pairs", source_dir() + "/cells/pairs.txt", "--corner", "tt_025C_1v80", "--cells",
                         "inv_1", "--library", "hdll"},
                        folder.string());
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_NE(run.output.find((folder / "decks/char.sp").string() + " is missing: run fawave from the project's top folder"),
            std::string::npos)
      << run.output;
  fs::remove_all(folder);
}

TEST(Cli, UnwritableOutputStopsBeforeTheFirstSession) {
  fs::path work = scratch("unwritable");
  auto run = run_fawave({"char", "--corner", "tt_025C_1v80", "--cells", "inv_1", "--library", "hdll", "--out",
                         "tests/cases/cli/not_a_folder", "--work", work.string(), "--cache", ""});
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_NE(run.output.find("tests/cases/cli/not_a_folder/sky130_fd_sc_hdll/tt_025C_1v80: cannot be written"),
            std::string::npos)
      << run.output;
  EXPECT_FALSE(fs::exists(work / "worker0")) << "a session ran";
  fs::remove_all(work);
}

// SIMULATIONS
// About 8 s on one core: fawave point with a model file of our own that calls the kit's combined tt
// section loads that file in its deck, and runs.
TEST(Cli, PointLoadsTheModelFileGiven) {
  fs::path work = scratch("models");
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  const fs::path models = work / "wrapper.spice";
  std::ofstream(models) << "* calls the kit's combined tt section\n.lib tt\n.lib \"" << root
                        << "/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.endl tt\n";
  auto run = run_fawave({"point", "--cell", "inv_1", "--library", "hdll", "--corner", "tt_025C_1v80", "--slew", "0.01",
                         "--load", "0.0005", "--models", models.string(), "--work", (work / "point").string()});
  EXPECT_EQ(run.status, 0) << run.output;
  EXPECT_EQ(run.output.rfind("# arc slew_ns load_pF delay_ns transition_ns edge_ns again longer ecsm_ns( 0.02 ", 0), 0u)
      << run.output;
  size_t decks = 0;
  for (const auto& entry : fs::recursive_directory_iterator(work / "point")) {
    if (entry.path().extension() != ".sp") continue;
    std::ifstream in(entry.path());
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    EXPECT_NE(text.find(".lib \"" + models.string() + "\" tt"), std::string::npos) << entry.path();
    ++decks;
  }
  EXPECT_GT(decks, 0u) << "no deck in " << (work / "point");
  fs::remove_all(work);
}

// about 13 s on one core: the first session fails at its first point, after its three longer runs
TEST(Cli, OutputThatNeverCrossesNamesCellArcPointAndCorner) {
  fs::path work = scratch("never_crossed");
  auto run = run_fawave({"char", "--corner", "tt_025C_0v10", "--cells", "inv_1", "--library", "hdll", "--rounds", "1",
                         "--jobs", "1", "--out", (work / "lib").string(), "--work", (work / "char").string(),
                         "--cache", ""});
  EXPECT_EQ(run.status, 2) << run.output;
  for (const char* words : {"sky130_fd_sc_hdll__inv_1 at tt_025C_0v10", "arc A_fall_Y_rise, point 1 (slew 10 ps, load 0.5 fF)",
                            "the output Y ended short of 0.98 of the supply (0.098 V) in 4 runs to"})
    EXPECT_NE(run.output.find(words), std::string::npos) << words << "\n" << run.output;
  EXPECT_FALSE(fs::exists(work / "lib/sky130_fd_sc_hdll/tt_025C_0v10/sky130_fd_sc_hdll__inv_1.lib"));
  fs::remove_all(work);
}

// About 13 s on one core. One round of hdll inv_1 at 150 C: the extrapolation flag is printed before
// the first session and stands in the report; the cell is left out over the bound, so the run exits 1,
// and fawave left-out accepts it only where the pending list names the cell with its measured error.
// The run's cache then has an entry cut short, and a second run refuses it. The flag in a written
// header is held by KitInstalled.ExtrapolatedCornerInHeaderAndReport.
TEST(Cli, ExtrapolatedLeftOutCellExitsOneAndMustBeListed) {
  fs::path work = scratch("left_out");
  const std::vector<std::string> arguments = {"char", "--corner", "tt_150C_1v80", "--cells", "inv_1", "--library", "hdll",
                                              "--rounds", "1", "--jobs", "1", "--out", (work / "lib").string(),
                                              "--work", (work / "char").string(), "--cache", (work / "cache").string()};
  auto run = run_fawave(arguments);
  EXPECT_EQ(run.status, 1) << run.output;
  const std::string flag = "tt_150C_1v80 is an extrapolation: temperature 150 C outside -40 to 125 C";
  const size_t flag_at = run.output.find(flag);
  ASSERT_NE(flag_at, std::string::npos) << run.output;
  EXPECT_LT(flag_at, run.output.find("sky130_fd_sc_hdll__inv_1 tt_150C_1v80:")) << run.output;
  EXPECT_NE(run.output.find("0 cells written, 1 left out: sky130_fd_sc_hdll__inv_1 at tt_150C_1v80"), std::string::npos)
      << run.output;
  EXPECT_FALSE(fs::exists(work / "lib/sky130_fd_sc_hdll/tt_150C_1v80/sky130_fd_sc_hdll__inv_1.lib"));

  const std::string report = (work / "char/report.tt_150C_1v80.json").string();
  std::ifstream in(report);
  ASSERT_TRUE(in) << "no report";
  const nlohmann::json cells = nlohmann::json::parse(in);
  ASSERT_EQ(cells.size(), 1u);
  EXPECT_EQ(cells[0]["extrapolated"], "temperature 150 C outside -40 to 125 C");
  EXPECT_EQ(cells[0]["written"], false);

  auto check = run_fawave({"left-out", "--pending", "tests/cases/left_out/pending_both", report});
  EXPECT_EQ(check.status, 1) << check.output;
  EXPECT_NE(check.output.find("NOT LISTED fawave:left_out:sky130_fd_sc_hdll__inv_1:tt_150C_1v80"), std::string::npos)
      << check.output;

  // a row with the cell's key and the error that the check printed
  const std::string printed = check.output.substr(check.output.find("tt_150C_1v80  ") + 14, 17);
  const fs::path pending = work / "pending";
  std::ofstream(pending) << "fawave:left_out:sky130_fd_sc_hdll__inv_1:tt_150C_1v80  one round, unseen points at "
                         << printed << "\n";
  check = run_fawave({"left-out", "--pending", pending.string(), report});
  EXPECT_EQ(check.status, 0) << printed << "\n" << check.output;

  // TRUNCATED CACHE ENTRY
  std::vector<fs::path> entries;
  for (const auto& entry : fs::directory_iterator(work / "cache")) entries.push_back(entry.path());
  ASSERT_FALSE(entries.empty());
  std::sort(entries.begin(), entries.end());
  fs::resize_file(entries.front(), fs::file_size(entries.front()) / 2);
  run = run_fawave(arguments);
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_NE(run.output.find(entries.front().string() + ": cache entry does not match its hash"), std::string::npos)
      << run.output;
  EXPECT_NE(run.output.find("run again with --fresh"), std::string::npos) << run.output;
  fs::remove_all(work);
}
