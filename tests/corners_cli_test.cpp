#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "cli.h"

using fawave::cli_test::run_fawave;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("fawave_corners_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// LISTING
TEST(CornersCli, ListingCounts) {
  auto run = run_fawave({"corners"});
  EXPECT_EQ(run.status, 0) << run.output;
  for (const char* words : {"hd: 16 shipped, 74 missing, 6 inside and 68 outside the span of their model corner",
                            "hdll: 3 shipped, 87 missing, 19 inside and 68 outside the span of their model corner",
                            "model corners with no shipped library: sf and fs"})
    EXPECT_TRUE(contains(run.output, words)) << words << "\n" << run.output;

  run = run_fawave({"corners", "--json"});
  ASSERT_EQ(run.status, 0) << run.output;
  const nlohmann::json json = nlohmann::json::parse(run.output);
  for (const auto& [library, missing, inside] : {std::tuple{"hd", 74u, 6u}, std::tuple{"hdll", 87u, 19u}}) {
    EXPECT_EQ(json[library]["missing"].size(), missing) << library;
    size_t count = 0;
    for (const auto& entry : json[library]["missing"]) count += entry["inside"].get<bool>();
    EXPECT_EQ(count, inside) << library;
  }
  EXPECT_EQ(json["models"]["unshipped"], (nlohmann::json{"sf", "fs"}));
}

// REFUSED CORNERS
// Each is refused before any session: no run folder or library folder is made
TEST(CornersCli, RefusedBeforeAnySession) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"tt_025C_9v99", "corner 'tt_025C_9v99': supply 9.99 V is more than 10 % above 1.95 V"},
      {"tt_025C_2v15", "corner 'tt_025C_2v15': supply 2.15 V is more than 10 % above 1.95 V, the largest supply of the "
                       "hd and hdll headers (limit 2.145 V)"},
      {"tt_25C_1v80", "corner 'tt_25C_1v80' does not round-trip: write it as tt_025C_1v80"},
      {"sf_025C_1v80", "corner 'sf_025C_1v80': sf is a model corner of the kit with no shipped library, so no header "
                       "gives its thresholds and grids; char takes tt, ss and ff"},
      {"nokit_025C_1v80", "corner 'nokit_025C_1v80': unknown process 'nokit'; char takes tt, ss and ff, the model "
                          "corners that hd and hdll ship Liberty at; sf and fs are model corners of the kit with no "
                          "shipped library"},
  };
  const fs::path folder = scratch("refused");
  for (const auto& [corner, words] : cases) {
    const fs::path work = folder / corner;
    auto run = run_fawave({"char", "--corner", corner, "--cells", "inv_1", "--library", "hdll", "--rounds", "1", "--jobs",
                           "1", "--out", (work / "lib").string(), "--work", (work / "char").string(), "--cache", ""});
    EXPECT_EQ(run.status, 2) << corner << "\n" << run.output;
    EXPECT_TRUE(contains(run.output, "fawave: " + words)) << words << "\n" << run.output;
    EXPECT_FALSE(fs::exists(work)) << corner << ": a folder was made";
  }
  fs::remove_all(folder);
}

// A refused corner stops the run even where another corner of it is good
TEST(CornersCli, OneRefusedCornerStopsTheRun) {
  const fs::path work = scratch("one_refused");
  auto run = run_fawave({"char", "--corner", "tt_025C_1v80", "--corner", "tt_025C_2v15", "--cells", "inv_1", "--library",
                         "hdll", "--jobs", "1", "--out", (work / "lib").string(), "--work", (work / "char").string(),
                         "--cache", ""});
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_TRUE(contains(run.output, "supply 2.15 V is more than 10 %")) << run.output;
  EXPECT_FALSE(fs::exists(work / "char")) << "a session ran";
  fs::remove_all(work);
}

// EXTRAPOLATED CORNER
// One round of hdll inv_1 at 150 C: the flag is printed before the first session and every report entry
// carries it. One round may leave the cell out (exit 1); the written header is tested in kit_test.cpp.
TEST(CornersCli, ExtrapolatedCornerFlaggedOnScreenAndInReport) {
  const fs::path work = scratch("hot");
  auto run = run_fawave({"char", "--corner", "tt_150C_1v80", "--cells", "inv_1", "--library", "hdll", "--rounds", "1",
                         "--jobs", "1", "--out", (work / "lib").string(), "--work", (work / "char").string(),
                         "--cache", ""});
  EXPECT_TRUE(run.status == 0 || run.status == 1) << run.output;
  const std::string flag = "tt_150C_1v80 is an extrapolation: temperature 150 C outside -40 to 125 C";
  const size_t printed = run.output.find(flag);
  ASSERT_NE(printed, std::string::npos) << run.output;
  EXPECT_LT(printed, run.output.find("sky130_fd_sc_hdll__inv_1 tt_150C_1v80:")) << run.output;

  std::ifstream in(work / "char/report.tt_150C_1v80.json");
  ASSERT_TRUE(in) << "no report";
  const nlohmann::json report = nlohmann::json::parse(in);
  ASSERT_EQ(report.size(), 1u);
  EXPECT_EQ(report[0]["extrapolated"], "temperature 150 C outside -40 to 125 C");

  const fs::path library = work / "lib/sky130_fd_sc_hdll/tt_150C_1v80/sky130_fd_sc_hdll__inv_1.lib";
  if (run.status == 0) {
    std::ifstream text(library);
    const std::string written((std::istreambuf_iterator<char>(text)), std::istreambuf_iterator<char>());
    EXPECT_TRUE(contains(written, "/* tt_150C_1v80 is an extrapolation of the kit's models: temperature 150 C outside -40 to "
                                  "125 C */"))
        << written;
  } else {
    EXPECT_TRUE(contains(run.output, "LEFT OUT")) << run.output;
    EXPECT_FALSE(fs::exists(library));
  }
  fs::remove_all(work);
}

}  // namespace
