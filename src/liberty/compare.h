#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/liberty.h"

namespace fawave::liberty {

struct CompareError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// a point passes when |old - new| is at most the larger of ps and percent of |new|
struct Bound {
  double ps = 0.5;
  double percent = 0.5;
};

struct ComparedPoint {
  std::string cell, pin, related_pin, when, timing_type, timing_sense;
  std::string table;                   // cell_rise, or rise_transition ecsm_waveform
  double slew = 0;                     // s
  double load = 0;                     // F
  std::optional<double> fraction;      // supply fraction of an ECSM point
  double old_value = 0, new_value = 0; // s
  double ratio = 0;                    // difference over the bound
};

struct KindSummary {
  std::string kind;                    // cell_rise ... or rise_transition ecsm_waveform
  size_t comparisons = 0;
  double worst = 0;
  std::string where;                   // the worst point, as the report prints it
};

struct Comparison {
  Bound bound;
  std::vector<KindSummary> kinds;      // the four tables, then waveforms where either file has them
  std::optional<ComparedPoint> worst;
  size_t comparisons = 0;
  size_t over = 0;                     // points with a ratio above 1
  std::vector<std::string> unmatched;  // cells, pins, timing groups, tables or waveforms in one file only
  std::vector<std::string> disjoint;   // matched tables without a common grid point, so not compared

  bool passed() const { return over == 0 && unmatched.empty() && disjoint.empty(); }
};

// throws on an unreadable file, a garbled table and when the files share no grid point
Comparison compare_libraries(const Group& old_library, const Group& new_library, const Bound& bound = {});
Comparison compare_files(const std::string& old_path, const std::string& new_path, const Bound& bound = {});

std::string format_comparison(const Comparison& comparison);

}  // namespace fawave::liberty
