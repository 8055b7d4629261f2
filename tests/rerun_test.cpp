#include <gtest/gtest.h>

#include <signal.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <nlohmann/json.hpp>

#include "cli.h"
#include "spice/process.h"

// These tests run char again beside the CI sample's run, so tests/check.sh runs them after
// characterisation: each compares with lib/ or reads build/cache as that run left them.

namespace fs = std::filesystem;
using fawave::cli_test::run_fawave;
using fawave::cli_test::source_dir;

namespace {

std::string text_of(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path.string() + ": cannot be read");
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path scratch(const std::string& name) { return fawave::cli_test::scratch_folder("rerun", name); }

size_t entries_in(const fs::path& folder) {
  size_t count = 0;
  if (!fs::is_directory(folder)) return 0;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.path().extension() != ".part") ++count;
  return count;
}

const std::string corner = "tt_025C_1v80";

}  // namespace

// A char run of hd buf_1, the shortest of the CI sample, with a cache of its own gets SIGTERM once
// its first session is cached while the other runs. The same command run again reads that session
// and writes the file that the CI sample's uninterrupted run wrote.
TEST(Rerun, InterruptedCharResumesFromTheCache) {
  fs::path folder = scratch("interrupted");
  const std::string cell = "sky130_fd_sc_hd__buf_1";
  const std::vector<std::string> arguments = {
      "char", "--cells", "buf_1", "--library", "hd", "--corner", corner, "--jobs", "2", "--out", (folder / "lib").string(),
      "--work", (folder / "work").string(), "--cache", (folder / "cache").string()};
  pid_t pid = fawave::cli_test::start_fawave(arguments, (folder / "interrupted.out").string());

  // first entry cached, looked for at most 30000 times 10 ms apart
  bool cached = false;
  for (int look = 0; look < 30000 && !cached; ++look) {
    cached = entries_in(folder / "cache") > 0;
    if (!cached) ::usleep(10000);
  }
  ASSERT_TRUE(cached) << text_of(folder / "interrupted.out");
  ASSERT_EQ(::kill(pid, SIGTERM), 0);
  ASSERT_EQ(fawave::cli_test::finish_fawave(pid, 6000), 128 + SIGTERM) << text_of(folder / "interrupted.out");
  std::string output = text_of(folder / "interrupted.out");
  const size_t kept = entries_in(folder / "cache");
  EXPECT_NE(output.find(fawave::spice::interrupt_line(SIGTERM, (folder / "cache").string(), kept)), std::string::npos)
      << output;
  EXPECT_FALSE(fs::exists(folder / "lib" / "sky130_fd_sc_hd" / corner / (cell + ".lib"))) << output;

  auto rerun = run_fawave(arguments);
  ASSERT_EQ(rerun.status, 0) << rerun.output;
  auto report = nlohmann::json::parse(text_of(folder / "work" / ("report." + corner + ".json")));
  ASSERT_EQ(report.size(), 1u);
  EXPECT_EQ(report[0]["cached_sweeps"].get<size_t>(), kept) << rerun.output;
  EXPECT_EQ(text_of(folder / "lib" / "sky130_fd_sc_hd" / corner / (cell + ".lib")),
            text_of(fs::path(source_dir()) / "lib" / "sky130_fd_sc_hd" / corner / (cell + ".lib")))
      << "the resumed run wrote another file than the CI sample's run";
  fs::remove_all(folder);
}

// With one round the unseen points of hd inv_1 miss the bound, so char leaves it out and removes
// the file of an earlier run at that corner, and only there. Its sessions are those of the CI
// sample's first round, read from build/cache.
TEST(Rerun, LeftOutCellLosesItsEarlierFileAtThatCornerOnly) {
  fs::path folder = scratch("left_out");
  const std::string cell = "sky130_fd_sc_hd__inv_1";
  const fs::path earlier = folder / "lib" / "sky130_fd_sc_hd" / corner / (cell + ".lib");
  const fs::path other_corner = folder / "lib" / "sky130_fd_sc_hd" / "tt_100C_1v80" / (cell + ".lib");
  const fs::path other_cell = folder / "lib" / "sky130_fd_sc_hd" / corner / "sky130_fd_sc_hd__buf_1.lib";
  for (const auto& path : {earlier, other_corner, other_cell}) {
    fs::create_directories(path.parent_path());
    fs::copy_file(fs::path(source_dir()) / "lib" / "sky130_fd_sc_hd" / corner / (cell + ".lib"), path);
  }
  auto run = run_fawave({"char", "--cells", "inv_1", "--library", "hd", "--corner", corner, "--jobs", "2", "--rounds", "1",
                         "--out", (folder / "lib").string(), "--work", (folder / "work").string(), "--cache",
                         (fs::path(source_dir()) / "build" / "cache").string()});
  EXPECT_EQ(run.status, 1) << run.output;
  EXPECT_NE(run.output.find("LEFT OUT"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(earlier)) << "the left-out cell's earlier file is still there";
  EXPECT_TRUE(fs::exists(other_corner));
  EXPECT_TRUE(fs::exists(other_cell));
  fs::remove_all(folder);
}
