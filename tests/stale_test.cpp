#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include <nlohmann/json.hpp>

#include "char/characterise.h"
#include "cli.h"
#include "setup_case.h"

namespace fs = std::filesystem;
using fawave::cli_test::run_fawave;
using fawave::cli_test::source_dir;
using nlohmann::json;

namespace {

json entry(const std::string& library, const std::string& cell, double ratio) {
  return {{"library", library}, {"corner", "tt_025C_1v80"}, {"cell", cell}, {"unseen_ratio", ratio}};
}

fs::path scratch(const std::string& name) { return fawave::cli_test::scratch_folder("stale", name); }

}  // namespace

// REPORT OF A CORNER
TEST(MergedReport, RunReplacesOnlyItsOwnCells) {
  json earlier = json::array({entry("hd", "sky130_fd_sc_hd__inv_1", 0.1), entry("hd", "sky130_fd_sc_hd__buf_1", 0.2),
                              entry("hdll", "sky130_fd_sc_hdll__inv_1", 0.3)});
  json run = json::array({entry("hd", "sky130_fd_sc_hd__inv_1", 0.9), entry("hd", "sky130_fd_sc_hd__xnor2_1", 0.4)});
  json merged = fawave::characterise::merged_report(earlier.dump(), "earlier.json", run);
  ASSERT_EQ(merged.size(), 4u) << merged.dump();
  std::map<std::string, double> ratios;
  for (const auto& item : merged) ratios[item["cell"].get<std::string>()] = item["unseen_ratio"].get<double>();
  EXPECT_EQ(ratios["sky130_fd_sc_hd__inv_1"], 0.9);
  EXPECT_EQ(ratios["sky130_fd_sc_hd__buf_1"], 0.2);
  EXPECT_EQ(ratios["sky130_fd_sc_hdll__inv_1"], 0.3);
  EXPECT_EQ(ratios["sky130_fd_sc_hd__xnor2_1"], 0.4);

  // the same in the other order of entries
  json reversed = json::array({run[1], run[0]});
  EXPECT_EQ(fawave::characterise::merged_report(earlier.dump(), "earlier.json", reversed), merged);
}

TEST(MergedReport, GarbledEarlierReportFails) {
  for (const std::string& text : {std::string("[{\"library\": \"hd\""), std::string("{\"library\": \"hd\"}"),
                                  std::string("[{\"library\": \"hd\", \"corner\": \"tt_025C_1v80\"}]")}) {
    try {
      fawave::characterise::merged_report(text, "build/char/report.tt_025C_1v80.json", json::array());
      ADD_FAILURE() << text;
    } catch (const std::runtime_error& error) {
      EXPECT_NE(std::string(error.what()).find("build/char/report.tt_025C_1v80.json"), std::string::npos) << error.what();
    }
  }
}

// LEFT-OUT CELLS OF THE SET
TEST(LeftOutCli, OnlyTheSetsCellsAreChecked) {
  const std::string cases = "tests/cases/left_out/";
  auto all = run_fawave({"left-out", "--pending", cases + "pending_one", cases + "two_left_out.json"});
  EXPECT_EQ(all.status, 1) << all.output;
  auto set = run_fawave({"left-out", "--pending", cases + "pending_one", "--cells", "nand2_8,inv_1",
                         cases + "two_left_out.json"});
  EXPECT_EQ(set.status, 0) << set.output;
  EXPECT_NE(set.output.find("1 cells left out, 0 not listed"), std::string::npos) << set.output;
  auto other = run_fawave({"left-out", "--pending", cases + "pending_one", "--cells", "xnor2_1",
                           cases + "two_left_out.json"});
  EXPECT_EQ(other.status, 1) << other.output;
}

// RESULT FOLDERS
TEST(ResultFolders, UnwritableMergeOutputIsOneLine) {
  const fs::path file = scratch("unwritable") / "inv_1.lib";
  fawave::setup_case::write_as_char("tests/cases/merge/inv_1.lib", file.string(), "hd", "tt_100C_1v80");
  auto run = run_fawave({"merge", file.string(), "-o", "tests/cases/cli/not_a_folder/inv_1.lib"});
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_EQ(run.output,
            "fawave: tests/cases/cli/not_a_folder/inv_1.lib: cannot be written (tests/cases/cli/not_a_folder: Not a "
            "directory)\n");
}

TEST(ResultFolders, FailedCharLeavesNoResultFolder) {
  fs::path folder = scratch("failed");
  const std::string stand_in = source_dir() + "/tests/cases/signal/failing_ngspice.sh";
  auto run = run_fawave({"char", "--cells", "inv_1", "--library", "hd", "--corner", "tt_025C_1v80", "--jobs", "1",
                         "--out", (folder / "lib").string(), "--work", (folder / "work").string(), "--cache", ""},
                        "", "FAWAVE_NGSPICE=" + stand_in);
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_NE(run.output.find("stand-in for a failing run"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(folder / "lib")) << run.output;

  // a folder that was there before the run stays, empty or not
  fs::create_directories(folder / "kept");
  run = run_fawave({"char", "--cells", "inv_1", "--library", "hd", "--corner", "tt_025C_1v80", "--jobs", "1", "--out",
                    (folder / "kept").string(), "--work", (folder / "work").string(), "--cache", ""},
                   "", "FAWAVE_NGSPICE=" + stand_in);
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_TRUE(fs::is_directory(folder / "kept"));
  EXPECT_FALSE(fs::exists(folder / "kept" / "sky130_fd_sc_hd")) << run.output;
  fs::remove_all(folder);
}
