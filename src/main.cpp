#include <cstdlib>
#include <filesystem>
#include <iostream>

#include <CLI/CLI.hpp>

#include "char/characterise.h"
#include "kit/kit.h"
#include "liberty/merge.h"
#include "report/histogram.h"
#include "spice/pool.h"
#include "spice/session.h"

namespace fs = std::filesystem;
using namespace fawave;

namespace {

// an unset PDK_ROOT is reported only when no --kit is given
std::string default_kit() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root ? std::string(root) + "/sky130A" : std::string();
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"fawave: sky130 hd and hdll re-characterisation"};
  app.require_subcommand(1);

  // CORNERS
  std::string kit_root = default_kit();
  bool json = false;
  auto* corners = app.add_subcommand("corners", "list shipped and missing PVT corners of hd and hdll");
  corners->add_option("--kit", kit_root, "kit root, $PDK_ROOT/sky130A");
  corners->add_flag("--json", json, "machine-readable output");

  // CHAR
  characterise::Options options;
  options.kit_root = default_kit();
  options.jobs = spice::default_workers();
  std::string pairs = "cells/pairs.txt";
  std::vector<std::string> only;
  auto* chars = app.add_subcommand("char", "characterise cell pairs at corners");
  chars->add_option("--kit", options.kit_root, "kit root");
  chars->add_option("--pairs", pairs, "pairs file")->check(CLI::ExistingFile);
  chars->add_option("--corner", options.corners, "corner name, e.g. tt_100C_1v80 (repeatable)")->required();
  chars->add_option("--cells", only, "only these base names from the pairs file")->delimiter(',');
  chars->add_option("--library", options.libraries, "hd, hdll or both")->delimiter(',');
  chars->add_option("--netlist", options.netlist, "extracted or plain")->check(CLI::IsMember({"extracted", "plain"}));
  chars->add_option("--jobs", options.jobs, "parallel ngspice sessions")->check(CLI::PositiveNumber);
  chars->add_option("--rounds", options.max_rounds, "grid refinement rounds at most")->check(CLI::Range(1, 3));
  chars->add_option("--out", options.out_dir, "Liberty output folder");
  chars->add_option("--work", options.work_dir, "run folders");
  chars->add_option("--cache", options.cache_dir, "session cache folder (empty for none)");
  chars->add_flag("--fresh", options.fresh, "simulate every session again and replace its cache entry");

  // MERGE
  std::vector<std::string> inputs;
  std::string output;
  auto* merge = app.add_subcommand("merge", "merge per-cell Liberty files of one library and corner");
  merge->add_option("files", inputs, "per-cell Liberty files")->required()->check(CLI::ExistingFile);
  merge->add_option("-o,--output", output, "merged library")->required();

  // HISTOGRAM
  std::vector<std::string> references;
  auto* histogram = app.add_subcommand("histogram", "errors against the kit's tables, from signoff's reference CSV");
  histogram->add_option("files", references, "models/reference.CORNER.csv of a signoff run")->required();

  CLI11_PARSE(app, argc, argv);

  try {
    if (*corners) {
      if (kit_root.empty()) kit_root = kit::default_kit_root();
      auto listing = kit::list_corners(kit::Kit::locate(kit_root));
      if (json) std::cout << kit::corners_json(listing).dump(2) << "\n";
      else std::cout << kit::format_corners(listing);
      return 0;
    }

    if (*chars) {
      if (options.kit_root.empty()) options.kit_root = kit::default_kit_root();
      auto names = kit::read_pairs(pairs);
      if (only.empty()) {
        options.cells = names;
      } else {
        for (const auto& name : only) {
          if (std::find(names.begin(), names.end(), name) == names.end())
            throw std::runtime_error(name + " is not in " + pairs);
          options.cells.push_back(name);
        }
      }
      auto twins = kit::check_twins(kit::Kit::locate(options.kit_root), options.cells);
      for (const auto& missing : twins.missing) std::cerr << "missing twin: " << missing << "\n";
      if (!twins.missing.empty()) return 1;
      auto reports = characterise::run(options);
      int left_out = 0;
      for (const auto& report : reports) left_out += !report.written;
      std::cout << reports.size() - left_out << " cells written, " << left_out << " left out\n";
      return 0;
    }

    if (*histogram) {
      for (const auto& file : references) std::cout << report::histogram(report::read_reference(file));
      return 0;
    }

    if (*merge) {
      spice::write_file(output, liberty::merge_files(inputs));
      std::cout << output << ": " << inputs.size() << " cells\n";
      return 0;
    }
  } catch (const std::exception& error) {
    std::cerr << "fawave: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
