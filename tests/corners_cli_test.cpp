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

}  // namespace
