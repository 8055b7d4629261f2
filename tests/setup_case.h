#pragma once

#include <filesystem>
#include <regex>
#include <string>

#include "char/characterise.h"
#include "kit/kit.h"
#include "liberty/writer.h"
#include "spice/session.h"

namespace fawave::setup_case {

// A merge case of tests/cases/merge as char writes it for hd or hdll at `corner`: the library
// named for the corner, the cell for the library, and `fingerprint` first in the library group
// (the current run set-up's where "current", none where empty).
inline void write_as_char(const std::string& case_file, const std::string& out, const std::string& library,
                          const std::string& corner, std::string fingerprint = "current") {
  std::string text = spice::read_file(case_file);
  const std::string name = "sky130_fd_sc_" + library;
  text = std::regex_replace(text, std::regex(R"(library \("small_[A-Za-z0-9_]+"\))"),
                            "library (\"" + name + "__" + corner + "\")");
  text = std::regex_replace(text, std::regex("small__"), name + "__");
  if (fingerprint == "current") fingerprint = characterise::current_setup(kit::default_kit_root(), corner).fingerprint();
  const std::string header = liberty::header_text(text, case_file);
  if (!fingerprint.empty()) text = liberty::with_run_setup(header, fingerprint) + text.substr(header.size());
  spice::write_file(out, text);
}

}  // namespace fawave::setup_case
