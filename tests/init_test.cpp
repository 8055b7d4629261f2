#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include "char/characterise.h"
#include "cli.h"
#include "kit/kit.h"
#include "liberty/writer.h"
#include "noise/cell.h"
#include "setup_case.h"
#include "spice/cache.h"
#include "spice/init.h"
#include "spice/session.h"

using namespace fawave;
using fawave::cli_test::run_fawave;
using fawave::cli_test::scratch_folder;
namespace fs = std::filesystem;

namespace {

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  return lines;
}

std::string source(const std::string& path) { return cli_test::source_dir() + "/" + path; }

// the kit's spinit line by line, read here on its own, then the one-thread line
std::vector<std::string> expected_init() {
  auto lines = lines_of(spice::read_file(kit::default_kit_root() + "/libs.tech/combined/spinit"));
  lines.push_back("set num_threads=1");
  return lines;
}

void expect_kit_lines(const fs::path& init_file) {
  ASSERT_TRUE(fs::is_regular_file(init_file)) << init_file;
  const auto lines = lines_of(spice::read_file(init_file.string()));
  const auto expected = expected_init();
  ASSERT_EQ(lines.size(), expected.size()) << init_file;
  for (size_t i = 0; i < lines.size(); ++i) EXPECT_EQ(lines[i], expected[i]) << init_file << " line " << i + 1;
  EXPECT_TRUE(std::find(lines.begin(), lines.end(), "set ngbehavior=hsa") != lines.end()) << init_file;
}

// ngspice stood in by a script that answers -v and fails every deck, so a run stops right after
// writing its run folder
struct FailingSimulator {
  FailingSimulator() { setenv("FAWAVE_NGSPICE", fs::absolute(source("tests/cases/cache/fake_ngspice.sh")).c_str(), 1); }
  ~FailingSimulator() { unsetenv("FAWAVE_NGSPICE"); }
};

// A copy of the kit made of links, whose libs.tech/combined lacks the spinit; hdll beside it
fs::path kit_without_spinit(const fs::path& folder) {
  const fs::path real = fs::canonical(kit::default_kit_root());
  const fs::path copy = folder / "pdk" / "sky130A";
  fs::create_directories(copy / "libs.tech" / "combined");
  for (const auto& entry : fs::directory_iterator(real))
    if (entry.path().filename() != "libs.tech") fs::create_symlink(entry.path(), copy / entry.path().filename());
  for (const auto& entry : fs::directory_iterator(real / "libs.tech"))
    if (entry.path().filename() != "combined")
      fs::create_symlink(entry.path(), copy / "libs.tech" / entry.path().filename());
  for (const auto& entry : fs::directory_iterator(real / "libs.tech" / "combined"))
    if (entry.path().filename() != "spinit")
      fs::create_symlink(entry.path(), copy / "libs.tech" / "combined" / entry.path().filename());
  fs::create_symlink(real.parent_path() / "sky130_fd_sc_hdll", folder / "pdk" / "sky130_fd_sc_hdll");
  return copy;
}

}  // namespace

// SPICEINIT OF EVERY RUN FOLDER (design review MODE)
TEST(SpiceInit, TextIsTheKitsSpinitThenOneThread) {
  const auto lines = lines_of(spice::init_text(kit::default_kit_root()));
  EXPECT_EQ(lines, expected_init());
  EXPECT_EQ(spice::kit_spinit("/some/sky130A"), "/some/sky130A/libs.tech/combined/spinit");
}

TEST(SpiceInit, CharRunFolderHoldsTheKitsSpinit) {
  const fs::path folder = scratch_folder("init", "char");
  characterise::Options options;
  options.kit_root = kit::default_kit_root();
  options.cells = {"inv_1"};
  options.libraries = {"hdll"};
  options.corners = {"tt_025C_1v80"};
  options.extracted_dir = source("build/extracted");
  options.deck_dir = source("decks");
  options.work_dir = (folder / "work").string();
  options.cache_dir.clear();
  {
    FailingSimulator failing;
    EXPECT_THROW(characterise::simulate_points(options, {{0.1, 0.01}}), std::exception);
  }
  expect_kit_lines(folder / "work" / "worker0" / ".spiceinit");
  fs::remove_all(folder);
}

TEST(SpiceInit, NoiseRunFolderHoldsTheKitsSpinit) {
  const fs::path folder = scratch_folder("init", "noise");
  // the jitter's Liberty is looked for before any session, so a stand-in file lets the run reach one
  spice::write_file((folder / "lib/sky130_fd_sc_hdll/tt_025C_1v80/sky130_fd_sc_hdll__xnor2_1.lib").string(), "\n");
  noise::NoiseOptions options;
  options.kit_root = kit::default_kit_root();
  options.cell = "sky130_fd_sc_hdll__xnor2_1";
  options.corner = "tt_025C_1v80";
  options.fmin = 1e3;
  options.fmax = 1e9;
  options.deck_dir = source("decks");
  options.extracted_dir = source("build/extracted");
  options.work_dir = (folder / "work").string();
  options.out_dir = (folder / "out").string();
  options.lib_dir = (folder / "lib").string();
  {
    FailingSimulator failing;
    EXPECT_THROW(noise::run_noise(options), std::exception);
  }
  expect_kit_lines(folder / "work" / ".spiceinit");
  fs::remove_all(folder);
}

TEST(SpiceInit, CommandWritesTheSameText) {
  const fs::path folder = scratch_folder("init", "command");
  auto run = run_fawave({"spiceinit", (folder / "run").string()});
  EXPECT_EQ(run.status, 0) << run.output;
  expect_kit_lines(folder / "run" / ".spiceinit");
  fs::remove_all(folder);
}

TEST(SpiceInit, KitWithoutSpinitStopsWithItsPath) {
  const fs::path folder = scratch_folder("init", "nospinit");
  const fs::path kit = kit_without_spinit(folder);
  const std::string path = (kit / "libs.tech" / "combined" / "spinit").string();
  try {
    spice::init_text(kit.string());
    ADD_FAILURE() << "a kit without spinit gave an init text";
  } catch (const spice::SessionError& error) {
    EXPECT_TRUE(contains(error.what(), path + " is missing")) << error.what();
  }

  auto chars = run_fawave({"char", "--kit", kit.string(), "--pairs", "cells/pairs.txt", "--cells", "inv_1", "--library",
                           "hdll", "--corner", "tt_025C_1v80", "--work", (folder / "work").string(), "--out",
                           (folder / "lib").string(), "--cache", ""});
  EXPECT_EQ(chars.status, 2) << chars.output;
  EXPECT_TRUE(contains(chars.output, path)) << chars.output;
  EXPECT_FALSE(fs::exists(folder / "work" / "worker0" / ".spiceinit"));

  auto noise = run_fawave({"noise", "--kit", kit.string(), "--cell", "sky130_fd_sc_hdll__xnor2_1", "--corner",
                           "tt_025C_1v80", "--fmin", "1e3", "--fmax", "1e9", "--work", (folder / "noise").string()});
  EXPECT_EQ(noise.status, 2) << noise.output;
  EXPECT_TRUE(contains(noise.output, path)) << noise.output;

  auto command = run_fawave({"spiceinit", (folder / "run").string(), "--kit", kit.string()});
  EXPECT_EQ(command.status, 2) << command.output;
  EXPECT_TRUE(contains(command.output, path)) << command.output;
  EXPECT_FALSE(fs::exists(folder / "run" / ".spiceinit"));
  fs::remove_all(folder);
}

// RUN SET-UP FINGERPRINT (design review STALE-MODE)
namespace {

const std::string some_hash(64, 'a');

std::string with_header_line(const std::string& line) {
  return "library (\"sky130_fd_sc_hdll__tt_025C_1v80\") {\n" + line + "    delay_model : \"table_lookup\";\n" +
         "    cell (\"sky130_fd_sc_hdll__inv_1\") {\n    }\n}\n";
}

fs::path per_cell_file(const fs::path& folder, const std::string& name, const std::string& fingerprint) {
  const fs::path path = folder / name;
  setup_case::write_as_char(source("tests/cases/merge/inv_1.lib"), path.string(), "hdll", "tt_025C_1v80", fingerprint);
  return path;
}

std::string setup_error(const fs::path& file) {
  try {
    characterise::require_current_setup({file.string()}, kit::default_kit_root());
  } catch (const std::exception& error) {
    return error.what();
  }
  ADD_FAILURE() << file << " was taken";
  return "";
}

}  // namespace

TEST(RunSetup, FingerprintStandsFirstInTheLibraryAndReadsBack) {
  const std::string header = "library (\"sky130_fd_sc_hdll__tt_025C_1v80\") {\n    delay_model : \"table_lookup\";\n";
  const std::string written = liberty::with_run_setup(header, some_hash);
  EXPECT_EQ(lines_of(written).at(1), "    comment : \"fawave run set-up " + some_hash + "\";");
  EXPECT_EQ(liberty::run_setup_of(written + "    cell (\"x\") {\n    }\n}\n", "written.lib"), some_hash);
  EXPECT_EQ(liberty::run_setup_of(with_header_line(""), "plain.lib"), "");
  EXPECT_THROW(liberty::with_run_setup(header, some_hash.substr(1)), std::invalid_argument);
  EXPECT_THROW(liberty::with_run_setup("no library here\n", some_hash), std::runtime_error);
}

TEST(RunSetup, GarbledOrRepeatedFingerprintFails) {
  const std::string line = "    comment : \"fawave run set-up " + some_hash + "\";\n";
  for (const auto& [text, says] :
       {std::pair<std::string, std::string>{with_header_line(line + line), "two run set-up comments"},
        {with_header_line("    comment : \"fawave run set-up " + some_hash.substr(1) + "\";\n"), "a run set-up comment without its SHA-256"},
        {with_header_line("    comment : \"fawave run set-up " + some_hash + "0\";\n"), "a run set-up comment without its SHA-256"},
        {with_header_line("    comment : \"fawave run set-up \";\n"), "a run set-up comment without its SHA-256"}}) {
    try {
      liberty::run_setup_of(text, "garbled.lib");
      ADD_FAILURE() << text;
    } catch (const std::runtime_error& error) {
      EXPECT_TRUE(contains(error.what(), "garbled.lib: " + says)) << error.what();
    }
  }
}

TEST(RunSetup, EachPartChangesTheFingerprint) {
  spice::RunSetup setup{"set ngbehavior=hsa\nset num_threads=1\n", "models 1 0\n", "** ngspice-45"};
  const std::string fingerprint = setup.fingerprint();
  EXPECT_EQ(setup.fingerprint(), fingerprint);
  auto changed = setup;
  changed.init = "set num_threads=1\n";
  EXPECT_NE(changed.fingerprint(), fingerprint);
  changed = setup;
  changed.models = "models 1 1\n";
  EXPECT_NE(changed.fingerprint(), fingerprint);
  changed = setup;
  changed.version = "** ngspice-44";
  EXPECT_NE(changed.fingerprint(), fingerprint);
}

TEST(RunSetup, MergeTakesTheCurrentFingerprintOnly) {
  const fs::path folder = scratch_folder("setup", "merge");
  const auto current = characterise::current_setup(kit::default_kit_root(), "tt_025C_1v80");
  auto without_mode = current;
  without_mode.init = "set num_threads=1\n";

  const fs::path good = per_cell_file(folder, "good.lib", current.fingerprint());
  EXPECT_NO_THROW(characterise::require_current_setup({good.string()}, kit::default_kit_root()));

  const std::string command = "build/fawave char --pairs cells/pairs.txt --cells inv_1 --library hdll --corner tt_025C_1v80 rewrites it";
  std::string message = setup_error(per_cell_file(folder, "old.lib", without_mode.fingerprint()));
  EXPECT_TRUE(contains(message, (folder / "old.lib").string() + ": written under another ngspice set-up")) << message;
  EXPECT_TRUE(contains(message, command)) << message;
  message = setup_error(per_cell_file(folder, "none.lib", ""));
  EXPECT_TRUE(contains(message, (folder / "none.lib").string() + ": written with no run set-up fingerprint")) << message;
  EXPECT_TRUE(contains(message, command)) << message;

  // the same through the command: nothing is written
  const std::string out = (folder / "merged.lib").string();
  auto run = run_fawave({"merge", good.string(), (folder / "old.lib").string(), "-o", out});
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_TRUE(contains(run.output, (folder / "old.lib").string() + ": written under another ngspice set-up")) << run.output;
  EXPECT_FALSE(fs::exists(out));
  run = run_fawave({"merge", good.string(), "-o", out});
  EXPECT_EQ(run.status, 0) << run.output;
  EXPECT_EQ(liberty::run_setup_of(spice::read_file(out), out), current.fingerprint());

  // a corner on another model section has another fingerprint
  EXPECT_NE(characterise::current_setup(kit::default_kit_root(), "ss_n40C_1v44").fingerprint(), current.fingerprint());
  EXPECT_EQ(characterise::current_setup(kit::default_kit_root(), "tt_100C_1v80").fingerprint(), current.fingerprint());
  fs::remove_all(folder);
}

TEST(RunSetup, FileWithoutLibraryNameFails) {
  const fs::path folder = scratch_folder("setup", "names");
  const fs::path file = folder / "small.lib";
  fs::copy_file(source("tests/cases/merge/inv_1.lib"), file);
  const std::string message = setup_error(file);
  EXPECT_TRUE(contains(message, "no library group named sky130_fd_sc_hd__CORNER")) << message;
  EXPECT_TRUE(contains(setup_error(folder / "missing.lib"), "missing.lib")) << "a missing file";
  fs::remove_all(folder);
}

TEST(RunSetup, CharReportCarriesTheParts) {
  characterise::Setting setting;
  setting.corner = kit::parse_corner("tt_025C_1v80");
  setting.run_setup = {"set num_threads=1\n", "models 1 0\n", "** ngspice-45"};
  characterise::CellReport report;
  const auto entry = characterise::report_entry(report, setting);
  EXPECT_EQ(entry["run_setup"]["fingerprint"], setting.run_setup.fingerprint());
  EXPECT_EQ(entry["run_setup"]["init"], "set num_threads=1\n");
  EXPECT_EQ(entry["run_setup"]["models"], "models 1 0\n");
  EXPECT_EQ(entry["run_setup"]["version"], "** ngspice-45");
}
