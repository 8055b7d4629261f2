#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>

#include <CLI/CLI.hpp>

#include "char/characterise.h"
#include "kit/kit.h"
#include "liberty/compare.h"
#include "liberty/merge.h"
#include "noise/cell.h"
#include "report/histogram.h"
#include "report/left_out.h"
#include "spice/init.h"
#include "spice/pool.h"
#include "spice/process.h"
#include "spice/session.h"

namespace fs = std::filesystem;
using namespace fawave;

namespace {

// EXIT STATUSES
const int done = 0;
const int incomplete = 1;                    // ran, but a cell was left out or a figure is over its bound
const int failed = 2;                        // could not run: bad command line, bad input, failed simulation

// an unset PDK_ROOT is reported only when no --kit is given
std::string default_kit() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root ? std::string(root) + "/sky130A" : std::string();
}

CLI::Validator whole_number(long least, long most) {
  return CLI::Validator(
      [least, most](std::string& text) -> std::string {
        std::string range = most > 0 ? " from " + std::to_string(least) + " to " + std::to_string(most)
                                     : " of " + std::to_string(least) + " or more";
        size_t used = 0;
        long value = 0;
        try {
          value = std::stol(text, &used);
        } catch (const std::exception&) {
          used = 0;
        }
        if (used != text.size() || text.empty() || value < least || (most > 0 && value > most))
          return "must be a whole number" + range + ", not " + text;
        return "";
      },
      most > 0 ? "INT in [" + std::to_string(least) + ", " + std::to_string(most) + "]" : "INT >= " + std::to_string(least));
}

// char and point read decks/ and build/extracted/ relative to the folder they run in
void require_project_folder(const characterise::Options& options) {
  fs::path deck = fs::path(options.deck_dir) / "char.sp";
  if (!fs::exists(deck))
    throw std::runtime_error(fs::absolute(deck).lexically_normal().string() +
                             " is missing: run fawave from the project's top folder, the one that holds decks/, "
                             "cells/ and build/extracted/");
}

}  // namespace

int main(int argc, char** argv) {
  spice::watch_signals();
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
  chars->add_option("--corner", options.corners, "corner name, e.g. tt_100C_1v80 (repeatable, a repeat runs once)")
      ->required();
  chars->add_option("--cells", only, "only these base names from the pairs file (a repeat runs once)")->delimiter(',');
  chars->add_option("--library", options.libraries, "hd, hdll or both (a repeat runs once)")->delimiter(',');
  chars->add_option("--netlist", options.netlist, "extracted or plain")->check(CLI::IsMember({"extracted", "plain"}));
  chars->add_option("--jobs", options.jobs, "parallel ngspice sessions, one thread each (default: the cores this process may run on)")
      ->check(whole_number(1, 0));
  chars->add_option("--rounds", options.max_rounds, "grid refinement rounds at most")->check(whole_number(1, 6));
  chars->add_option("--out", options.out_dir, "Liberty output folder");
  chars->add_option("--work", options.work_dir, "run folders");
  chars->add_option("--cache", options.cache_dir, "session cache folder (empty for none)");
  chars->add_flag("--fresh", options.fresh, "simulate every session again and replace its cache entry");

  // MERGE
  std::vector<std::string> inputs;
  std::string output;
  auto* merge = app.add_subcommand("merge", "merge per-cell Liberty files of one library and corner");
  std::string merge_report;
  merge->add_option("files", inputs, "per-cell Liberty files")->required();
  merge->add_option("-o,--output", output, "merged library")->required();
  std::string merge_kit = default_kit();
  merge->add_option("--kit", merge_kit, "kit root, whose spinit and models the files' run set-up must match");
  merge->add_option("--char-report", merge_report,
                    "build/char/report.CORNER.json: a cell it lists as left out is not merged, even where an earlier "
                    "file of it is on disk");

  // POINT
  // one cell at a few points in one session, no cache: the figures a table holds, to rerun by hand
  characterise::Options point_options;
  std::string point_cell, point_library, point_corner;
  std::vector<double> point_slews, point_loads;
  auto* point = app.add_subcommand("point", "simulate one cell's edge arcs at given points, one session");
  point->add_option("--kit", point_options.kit_root, "kit root");
  point->add_option("--cell", point_cell, "base name, e.g. xnor2_1")->required();
  point->add_option("--library", point_library, "hd or hdll")->required()->check(CLI::IsMember({"hd", "hdll"}));
  point->add_option("--corner", point_corner, "corner name, e.g. tt_025C_1v80")->required();
  point->add_option("--slew", point_slews, "input slew in the library's time unit (repeatable)")->required();
  point->add_option("--load", point_loads, "load in the library's capacitance unit, one per --slew")->required();
  point->add_option("--netlist", point_options.netlist, "extracted or plain")->check(CLI::IsMember({"extracted", "plain"}));
  point->add_option("--models", point_options.models_file,
                    "model file with a .lib section named after the corner's process (default: the kit's combined models)");
  point->add_option("--step-scale", point_options.max_step_scale, "divide every largest time step by this")
      ->check(CLI::PositiveNumber);
  point->add_option("--work", point_options.work_dir, "run folder")->default_val("build/point");
  point->callback([&] {
    point_options.cells = {point_cell};
    point_options.libraries = {point_library};
    point_options.corners = {point_corner};
  });

  // HISTOGRAM
  std::vector<std::string> references;
  auto* histogram = app.add_subcommand("histogram", "errors against the kit's tables, from signoff's reference CSV");
  histogram->add_option("files", references, "models/reference.CORNER.csv of a signoff run")->required();

  // COMPARE
  std::string old_library, new_library;
  liberty::Bound bound;
  auto* compare = app.add_subcommand("compare", "differences of two fawave Liberty files at their common grid points");
  compare->add_option("old", old_library, "Liberty file before the change")->required();
  compare->add_option("new", new_library, "Liberty file after the change")->required();
  compare->add_option("--ps", bound.ps, "bound in ps")->capture_default_str()->check(CLI::NonNegativeNumber);
  compare->add_option("--pct", bound.percent, "bound in percent of the new value")->capture_default_str()->check(CLI::NonNegativeNumber);

  // NOISE
  noise::NoiseOptions noise_options;
  noise_options.kit_root = default_kit();
  auto* noise = app.add_subcommand("noise", "output noise, device shares, input-referred noise and jitter of a cell at its switching bias");
  noise->add_option("--kit", noise_options.kit_root, "kit root");
  noise->add_option("--cell", noise_options.cell, "full name, e.g. sky130_fd_sc_hdll__xnor2_1")->required();
  noise->add_option("--corner", noise_options.corner, "corner name, e.g. tt_100C_1v80")->required();
  noise->add_option("--fmin", noise_options.fmin, "lower end of the band, Hz")->required()->check(CLI::PositiveNumber);
  noise->add_option("--fmax", noise_options.fmax, "upper end of the band, Hz")->required()->check(CLI::PositiveNumber);
  noise->add_option("--points", noise_options.points_per_decade, "frequencies a decade")->check(whole_number(1, 100));
  noise->add_option("--pin", noise_options.pin, "input of the arc (default: the first in pin order)");
  noise->add_option("--when", noise_options.when, "side inputs of the arc, e.g. B=0 (default: its first sensitising state)");
  noise->add_option("--slew", noise_options.slew, "input slew in the library's time unit (default: middle of the kit's grid)")
      ->check(CLI::PositiveNumber);
  noise->add_option("--load", noise_options.load, "load in the library's capacitance unit (default: middle of the kit's grid)")
      ->check(CLI::PositiveNumber);
  noise->add_flag("--check", noise_options.check, "run ngspice .noise, .ac and a direct transient and print the errors");
  noise->add_option("--netlist-file", noise_options.netlist_file, "netlist with the cell's .subckt (default: build/extracted)");
  noise->add_option("--header", noise_options.header_file, "SPICE lines that load the models and set the temperature");
  noise->add_option("--work", noise_options.work_dir, "run folder")->capture_default_str();
  noise->add_option("--out", noise_options.out_dir, "report folder")->capture_default_str();
  noise->add_option("--lib", noise_options.lib_dir, "folder of our per-cell Liberty, for the ECSM slope")->capture_default_str();

  // RUN SET-UP
  // the .spiceinit of a folder where ngspice runs by hand or from a report script, and the
  // fingerprint that char writes at a corner
  std::string init_kit = default_kit(), init_folder;
  auto* spiceinit = app.add_subcommand("spiceinit", "write FOLDER/.spiceinit: the kit's spinit, then one thread");
  spiceinit->add_option("folder", init_folder, "run folder")->required();
  spiceinit->add_option("--kit", init_kit, "kit root");
  std::string setup_kit = default_kit(), setup_corner;
  auto* run_setup = app.add_subcommand("run-setup", "the run set-up fingerprint that char writes at a corner, and its parts");
  run_setup->add_option("--corner", setup_corner, "corner name, e.g. tt_025C_1v80")->required();
  run_setup->add_option("--kit", setup_kit, "kit root");

  // COMMANDS NOT BUILT YET
  // they take any argument, --help included, so that every call says what is missing
  const std::vector<std::pair<std::string, std::string>> not_built = {{"play", "fawave:play"}};
  std::vector<CLI::App*> placeholders;
  for (const auto& [name, row] : not_built) {
    auto* command = app.add_subcommand(name, "not built yet (signoff/pending row " + row + ")");
    command->set_help_flag();
    command->allow_extras();
    placeholders.push_back(command);
  }

  // LEFT-OUT CELLS AGAINST THE PENDING LIST
  std::string pending_path = "signoff/pending";
  std::vector<std::string> char_reports;
  auto* left_out = app.add_subcommand("left-out", "check that every cell char left out stands in signoff/pending");
  left_out->add_option("reports", char_reports, "build/char/report.CORNER.json of a char run")->required();
  left_out->add_option("--pending", pending_path, "pending list")->capture_default_str();
  std::vector<std::string> left_out_cells;
  left_out->add_option("--cells", left_out_cells, "only these base names (the set a make run builds)")->delimiter(',');

  try {
    app.parse(argc, argv);
  } catch (const CLI::CallForHelp& help) {
    return app.exit(help);
  } catch (const CLI::CallForAllHelp& help) {
    return app.exit(help);
  } catch (const CLI::ParseError& error) {
    std::cerr << "fawave: " << error.what() << " (fawave --help lists the commands)\n";
    return failed;
  }

  try {
    for (size_t i = 0; i < placeholders.size(); ++i)
      if (*placeholders[i]) {
        std::cerr << "fawave: " << not_built[i].first << " is not built yet (signoff/pending row " << not_built[i].second
                  << ")\n";
        return failed;
      }

    if (*noise) {
      if (!fs::exists(fs::path(noise_options.deck_dir) / "noise.sp"))
        throw std::runtime_error(fs::absolute(fs::path(noise_options.deck_dir) / "noise.sp").lexically_normal().string() +
                                 " is missing: run fawave from the project's top folder, the one that holds decks/");
      if (noise_options.kit_root.empty()) noise_options.kit_root = kit::default_kit_root();
      auto report = noise::run_noise(noise_options);
      fs::create_directories(noise_options.out_dir);
      std::string stem = noise_options.out_dir + "/" + report.cell + "." + report.corner;
      spice::write_file(stem + ".csv", noise::report_csv(report));
      spice::write_file(stem + ".json", noise::report_json(report).dump(2) + "\n");
      std::cout << noise::format_report(report);
      return done;
    }

    if (*spiceinit) {
      if (init_kit.empty()) init_kit = kit::default_kit_root();
      spice::write_init(init_folder, spice::init_text(init_kit));
      return done;
    }

    if (*run_setup) {
      if (setup_kit.empty()) setup_kit = kit::default_kit_root();
      const auto setup = characterise::current_setup(setup_kit, setup_corner);
      std::cout << "fingerprint " << setup.fingerprint() << "\nversion " << setup.version << "\ninit\n"
                << setup.init << "models\n" << setup.models;
      return done;
    }

    if (*corners) {
      if (kit_root.empty()) kit_root = kit::default_kit_root();
      auto listing = kit::list_corners(kit::Kit::locate(kit_root));
      if (json) std::cout << kit::corners_json(listing).dump(2) << "\n";
      else std::cout << kit::format_corners(listing);
      return done;
    }

    if (*chars) {
      require_project_folder(options);
      if (options.kit_root.empty()) options.kit_root = kit::default_kit_root();
      auto names = kit::read_pairs(pairs);
      if (only.empty()) {
        options.cells = names;
      } else {
        for (const auto& name : characterise::without_repeats(only)) {
          const size_t library_end = name.rfind("__");
          if (library_end != std::string::npos && library_end + 2 < name.size())
            throw std::runtime_error("--cells takes base names such as " + name.substr(library_end + 2) +
                                     ", not the full cell name " + name);
          if (std::find(names.begin(), names.end(), name) == names.end())
            throw std::runtime_error(name + " is not in " + pairs);
          options.cells.push_back(name);
        }
      }
      auto twins = kit::check_twins(kit::Kit::locate(options.kit_root), options.cells);
      for (const auto& missing : twins.missing) std::cerr << "fawave: missing twin: " << missing << "\n";
      if (!twins.missing.empty()) return failed;
      auto reports = characterise::run(options);
      std::string left;
      size_t written = 0;
      for (const auto& report : reports) {
        if (report.written) ++written;
        else left += (left.empty() ? ": " : ", ") + report.cell + " at " + report.corner;
      }
      std::cout << written << " cells written, " << reports.size() - written << " left out" << left << "\n";
      return written == reports.size() ? done : incomplete;
    }

    if (*point) {
      require_project_folder(point_options);
      if (point_options.kit_root.empty()) point_options.kit_root = kit::default_kit_root();
      if (point_slews.size() != point_loads.size())
        throw std::runtime_error("give as many --load as --slew (" + std::to_string(point_slews.size()) + " and " +
                                 std::to_string(point_loads.size()) + ")");
      std::vector<std::pair<double, double>> points;
      for (size_t i = 0; i < point_slews.size(); ++i) points.emplace_back(point_slews[i], point_loads[i]);
      point_options.cache_dir.clear();
      auto run = characterise::simulate_points(point_options, points);
      std::cout << characterise::format_points(run, points);
      return done;
    }

    if (*histogram) {
      for (const auto& file : references) std::cout << report::histogram(report::read_reference(file));
      return done;
    }

    if (*compare) {
      auto comparison = liberty::compare_files(old_library, new_library, bound);
      std::cout << liberty::format_comparison(comparison);
      return comparison.passed() ? done : incomplete;
    }

    if (*left_out) {
      std::vector<report::LeftOut> cells;
      for (const auto& file : char_reports) {
        for (const auto& cell : report::read_left_out(file)) {
          bool in_set = left_out_cells.empty();
          for (const auto& base : left_out_cells) {
            const std::string suffix = "__" + base;
            in_set = in_set || (cell.cell.size() > suffix.size() &&
                                cell.cell.compare(cell.cell.size() - suffix.size(), suffix.size(), suffix) == 0);
          }
          if (in_set) cells.push_back(cell);
        }
      }
      auto missing = report::unlisted(cells, pending_path);
      for (const auto& cell : cells) {
        bool listed = std::none_of(missing.begin(), missing.end(),
                                   [&](const report::LeftOut& other) { return other.key() == cell.key(); });
        std::cout << (listed ? "listed     " : "NOT LISTED ") << cell.key() << "  " << cell.error() << "\n";
      }
      std::cout << cells.size() << " cells left out, " << missing.size() << " not listed in " << pending_path << "\n";
      return missing.empty() ? done : incomplete;
    }

    if (*merge) {
      std::set<std::string> left;
      if (!merge_report.empty())
        for (const auto& cell : report::read_left_out(merge_report)) left.insert(cell.cell);
      std::vector<std::string> kept;
      for (const auto& input : inputs) {
        std::string cell = fs::path(input).stem().string();
        if (left.count(cell)) {
          std::cout << cell << ": left out by char (" << merge_report << "), not merged"
                    << (fs::exists(input) ? "; the file on disk is from an earlier run" : "") << "\n";
          continue;
        }
        if (!fs::is_regular_file(input))
          throw std::runtime_error(input + ": no such file" +
                                   (merge_report.empty() ? std::string()
                                                         : ", and " + merge_report + " does not list " + cell +
                                                               " as left out; run char for it"));
        kept.push_back(input);
      }
      if (kept.empty()) throw std::runtime_error(output + ": no cell to merge, char left out every one");
      if (merge_kit.empty()) merge_kit = kit::default_kit_root();
      characterise::require_current_setup(kept, merge_kit);
      spice::write_file(output, liberty::merge_files(kept));
      std::cout << output << ": " << kept.size() << " cells\n";
      return done;
    }
  } catch (const std::exception& error) {
    std::cerr << "fawave: " << error.what() << "\n";
    return failed;
  }
  return done;
}
