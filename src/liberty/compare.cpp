#include "liberty/compare.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <utility>

#include "kit/kit.h"

namespace fawave::liberty {

namespace {

const char* const table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::string file_of(const Group& group) { return group.source ? *group.source : std::string("<text>"); }
std::string location(const Group& group, int line) { return file_of(group) + ":" + std::to_string(line); }
std::string at(const Group& group, int line) { return location(group, line) + ": "; }

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// TABLES
struct Units {
  double time = 0;         // s per time unit
  double capacitance = 0;  // F per capacitance unit
};

Units units(const Group& library) {
  const kit::Header header = kit::read_header(library, file_of(library));
  return {header.time_scale, header.cap_scale};
}

struct Waveform {
  std::vector<double> fractions;
  std::vector<double> times;  // s
  int line = 0;
};

struct Table {
  std::vector<double> slews;  // s
  std::vector<double> loads;  // F
  std::vector<double> values; // s, row by row
  std::map<size_t, Waveform> waveforms;  // by grid point, row by row
};

std::vector<double> list(const Group& group, const std::string& name, double scale) {
  const Attribute* attribute = group.find(name);
  if (!attribute) throw CompareError(at(group, group.line) + group.type + " (" + group.name() + ") has no " + name);
  std::vector<double> result;
  try {
    for (const std::string& text : attribute->values)
      for (double value : numbers(text)) result.push_back(value * scale);
  } catch (const ParseError& error) {
    throw CompareError(at(group, attribute->line) + name + " of " + group.type + ": " + error.what());
  }
  return result;
}

Table read_table(const Group& group, const Units& units) {
  Table table;
  // a scalar table (a disable arc's zero transition) is one point at index zero on both axes
  const bool scalar = group.name() == "scalar" && !group.find("index_1") && !group.find("index_2");
  table.slews = scalar ? std::vector<double>{0.0} : list(group, "index_1", units.time);
  table.loads = scalar ? std::vector<double>{0.0} : list(group, "index_2", units.capacitance);
  table.values = list(group, "values", units.time);
  const size_t points = table.slews.size() * table.loads.size();
  if (points == 0) throw CompareError(at(group, group.line) + group.type + " has an empty index_1 or index_2");
  if (table.values.size() != points)
    throw CompareError(at(group, group.line) + group.type + " has " + std::to_string(table.values.size()) +
                       " values for " + std::to_string(table.slews.size()) + " x " +
                       std::to_string(table.loads.size()) + " indexes");

  for (const Group* child : group.children("ecsm_waveform")) {
    const std::string name = child->name();
    size_t point = 0;
    const auto [end, error] = std::from_chars(name.data(), name.data() + name.size(), point);
    if (name.empty() || error != std::errc() || end != name.data() + name.size() || point >= points)
      throw CompareError(at(*child, child->line) + "ecsm_waveform (" + name + ") of " + group.type +
                         " is not a grid point from 0 to " + std::to_string(points - 1));
    Waveform waveform{list(*child, "index_1", 1.0), list(*child, "values", units.time), child->line};
    if (waveform.times.size() != waveform.fractions.size())
      throw CompareError(at(*child, child->line) + "ecsm_waveform (" + name + ") has " +
                         std::to_string(waveform.times.size()) + " values for " +
                         std::to_string(waveform.fractions.size()) + " fractions");
    const int line = waveform.line;
    if (!table.waveforms.emplace(point, std::move(waveform)).second)
      throw CompareError(at(*child, line) + "ecsm_waveform (" + name + ") of " + group.type + " is repeated");
  }
  return table;
}

// MATCHING
bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

// positions of equal index values, as (old, new)
std::vector<std::pair<size_t, size_t>> common(const std::vector<double>& old_index, const std::vector<double>& new_index) {
  std::vector<std::pair<size_t, size_t>> pairs;
  for (size_t i = 0; i < old_index.size(); ++i)
    for (size_t j = 0; j < new_index.size(); ++j)
      if (same(old_index[i], new_index[j])) {
        pairs.emplace_back(i, j);
        break;
      }
  return pairs;
}

std::string when_text(const std::string& when) { return when.empty() ? std::string("-") : when; }

std::string timing_label(const Group& timing) {
  return "timing (related_pin " + timing.value_or("related_pin", "") + ", when " +
         when_text(timing.value_or("when", "")) + ", " + timing.value_or("timing_type", "combinational") + ", " +
         timing.value_or("timing_sense", "") + ")";
}

using Labeller = std::function<std::string(const Group&)>;
using Pairs = std::vector<std::pair<const Group*, const Group*>>;

// Groups of one file whose labels repeat cannot be paired, so they are refused
std::map<std::string, const Group*> by_label(const std::vector<const Group*>& groups, const Labeller& label) {
  std::map<std::string, const Group*> found;
  for (const Group* group : groups) {
    const auto [place, added] = found.emplace(label(*group), group);
    if (!added)
      throw CompareError(at(*group, group->line) + place->first + " repeats the one at line " +
                         std::to_string(place->second->line));
  }
  return found;
}

// cell, pin, group, table and point, with both values in ps
std::string point_text(const ComparedPoint& point) {
  std::string text = "cell " + point.cell + ", pin " + point.pin + ", related_pin " + point.related_pin + ", when " +
                     when_text(point.when) + ", " + point.timing_type + " " + point.timing_sense + ", " + point.table +
                     ", slew " + format("%g", point.slew * 1e12) + " ps, load " + format("%g", point.load * 1e15) + " fF";
  if (point.fraction) text += ", fraction " + format("%g", *point.fraction);
  return text + ": old " + format("%.3f", point.old_value * 1e12) + " ps, new " + format("%.3f", point.new_value * 1e12) +
         " ps";
}

class Walk {
 public:
  Walk(const Bound& bound, const Units& old_units, const Units& new_units)
      : old_units_(old_units), new_units_(new_units) {
    result_.bound = bound;
    for (const char* kind : table_kinds) result_.kinds.push_back({kind, 0, 0, ""});
    for (const char* kind : table_kinds) result_.kinds.push_back({std::string(kind) + " ecsm_waveform", 0, 0, ""});
  }

  Pairs pair_up(const std::vector<const Group*>& old_groups, const std::vector<const Group*>& new_groups,
                const Labeller& label, const std::string& owner) {
    const auto old_labels = by_label(old_groups, label);
    const auto new_labels = by_label(new_groups, label);
    Pairs pairs;
    for (const Group* group : old_groups) {
      const auto other = new_labels.find(label(*group));
      if (other == new_labels.end()) only_in(*group, owner + label(*group));
      else pairs.emplace_back(group, other->second);
    }
    for (const Group* group : new_groups)
      if (!old_labels.count(label(*group))) only_in(*group, owner + label(*group));
    return pairs;
  }

  void libraries(const Group& old_library, const Group& new_library) {
    const Labeller cell = [](const Group& group) { return "cell " + group.name(); };
    for (const auto& [old_cell, new_cell] : pair_up(old_library.children("cell"), new_library.children("cell"), cell, ""))
      cells(*old_cell, *new_cell);
  }

  Comparison finish() {
    // Waveform rows are kept only where either file has waveforms
    result_.kinds.erase(std::remove_if(result_.kinds.begin() + 4, result_.kinds.end(),
                                       [&](const KindSummary& kind) { return !waveform_kinds_.count(kind.kind); }),
                        result_.kinds.end());
    return std::move(result_);
  }

 private:
  void only_in(const Group& group, const std::string& what) {
    result_.unmatched.push_back("only in " + at(group, group.line) + what);
  }

  void cells(const Group& old_cell, const Group& new_cell) {
    const Labeller pin = [](const Group& group) { return "pin " + group.name(); };
    const std::string owner = "cell " + old_cell.name() + ", ";
    for (const auto& [old_pin, new_pin] : pair_up(old_cell.children("pin"), new_cell.children("pin"), pin, owner)) {
      const std::string pin_owner = owner + "pin " + old_pin->name() + ", ";
      const Labeller timing = timing_label;
      for (const auto& [old_timing, new_timing] :
           pair_up(old_pin->children("timing"), new_pin->children("timing"), timing, pin_owner)) {
        ComparedPoint place;
        place.cell = old_cell.name();
        place.pin = old_pin->name();
        place.related_pin = old_timing->value_or("related_pin", "");
        place.when = old_timing->value_or("when", "");
        place.timing_type = old_timing->value_or("timing_type", "combinational");
        place.timing_sense = old_timing->value_or("timing_sense", "");
        timing_groups(*old_timing, *new_timing, pin_owner + timing_label(*old_timing) + ", ", place);
      }
    }
  }

  void timing_groups(const Group& old_timing, const Group& new_timing, const std::string& owner, ComparedPoint place) {
    for (size_t kind = 0; kind < 4; ++kind) {
      const Labeller table = [](const Group& group) { return group.type; };
      for (const auto& [old_table, new_table] :
           pair_up(old_timing.children(table_kinds[kind]), new_timing.children(table_kinds[kind]), table, owner)) {
        place.table = table_kinds[kind];
        tables(*old_table, *new_table, kind, owner + table_kinds[kind], place);
      }
    }
  }

  void tables(const Group& old_group, const Group& new_group, size_t kind, const std::string& owner, ComparedPoint place) {
    const Table old_table = read_table(old_group, old_units_);
    const Table new_table = read_table(new_group, new_units_);
    const std::string waveform_kind = result_.kinds[kind].kind + " ecsm_waveform";
    if (!old_table.waveforms.empty() || !new_table.waveforms.empty()) waveform_kinds_.insert(waveform_kind);

    const auto rows = common(old_table.slews, new_table.slews);
    const auto columns = common(old_table.loads, new_table.loads);
    if (rows.empty() || columns.empty())
      result_.disjoint.push_back(owner + " (" + location(old_group, old_group.line) + ", " +
                                 location(new_group, new_group.line) + ")");

    for (const auto& [old_row, new_row] : rows) {
      for (const auto& [old_column, new_column] : columns) {
        const size_t old_point = old_row * old_table.loads.size() + old_column;
        const size_t new_point = new_row * new_table.loads.size() + new_column;
        place.table = table_kinds[kind];
        place.slew = new_table.slews[new_row];
        place.load = new_table.loads[new_column];
        place.fraction.reset();
        check(place, old_table.values[old_point], new_table.values[new_point], result_.kinds[kind]);

        const auto old_waveform = old_table.waveforms.find(old_point);
        const auto new_waveform = new_table.waveforms.find(new_point);
        const bool in_old = old_waveform != old_table.waveforms.end();
        const bool in_new = new_waveform != new_table.waveforms.end();
        if (!in_old && !in_new) continue;
        const std::string where = owner + " ecsm_waveform at slew " + format("%g", place.slew * 1e12) + " ps, load " +
                                  format("%g", place.load * 1e15) + " fF";
        if (!in_old || !in_new) {
          const Group& group = in_old ? old_group : new_group;
          const int line = in_old ? old_waveform->second.line : new_waveform->second.line;
          result_.unmatched.push_back("only in " + at(group, line) + where);
          continue;
        }
        place.table = waveform_kind;
        waveforms(old_waveform->second, new_waveform->second, place);
      }
    }
  }

  void waveforms(const Waveform& old_waveform, const Waveform& new_waveform, ComparedPoint place) {
    KindSummary& summary = *std::find_if(result_.kinds.begin(), result_.kinds.end(),
                                         [&](const KindSummary& kind) { return kind.kind == place.table; });
    for (const auto& [old_index, new_index] : common(old_waveform.fractions, new_waveform.fractions)) {
      place.fraction = new_waveform.fractions[new_index];
      check(place, old_waveform.times[old_index], new_waveform.times[new_index], summary);
    }
  }

  void check(ComparedPoint& place, double old_value, double new_value, KindSummary& summary) {
    const Bound& bound = result_.bound;
    const double limit = std::max(bound.ps * 1e-12, bound.percent / 100 * std::fabs(new_value));
    const double difference = std::fabs(old_value - new_value);
    double ratio = 0;
    if (limit > 0) ratio = difference / limit;
    else if (difference > 0) ratio = std::numeric_limits<double>::infinity();

    ++summary.comparisons;
    ++result_.comparisons;
    if (ratio > 1) ++result_.over;
    place.old_value = old_value;
    place.new_value = new_value;
    place.ratio = ratio;
    if (summary.where.empty() || ratio > summary.worst) {
      summary.worst = ratio;
      summary.where = point_text(place);
    }
    if (!result_.worst || ratio > result_.worst->ratio) result_.worst = place;
  }

  Comparison result_;
  Units old_units_, new_units_;
  std::set<std::string> waveform_kinds_;
};

// CELLS OF A LIBRARY
bool shares_a_cell(const Group& old_library, const Group& new_library) {
  std::set<std::string> names;
  for (const Group* cell : old_library.children("cell")) names.insert(cell->name());
  for (const Group* cell : new_library.children("cell"))
    if (names.count(cell->name())) return true;
  return false;
}

// the first few names, so that a whole library makes one short line
std::string cell_list(const Group& library) {
  const size_t shown = 4;
  const auto cells = library.children("cell");
  if (cells.empty()) return "no cell";
  std::string text;
  for (size_t i = 0; i < std::min(shown, cells.size()); ++i) text += (i ? ", " : "") + cells[i]->name();
  if (cells.size() > shown) text += " and " + std::to_string(cells.size() - shown) + " more";
  return text;
}

}  // namespace

// COMPARISON
Comparison compare_libraries(const Group& old_library, const Group& new_library, const Bound& bound) {
  Walk walk(bound, units(old_library), units(new_library));
  walk.libraries(old_library, new_library);
  Comparison comparison = walk.finish();
  if (comparison.comparisons == 0 && !shares_a_cell(old_library, new_library))
    throw CompareError(file_of(old_library) + " and " + file_of(new_library) + " have no cell in common (" +
                       file_of(old_library) + " holds " + cell_list(old_library) + ", " + file_of(new_library) +
                       " holds " + cell_list(new_library) + ")");
  if (comparison.comparisons == 0)
    throw CompareError(file_of(old_library) + " and " + file_of(new_library) + " have no grid point in common");
  return comparison;
}

Comparison compare_files(const std::string& old_path, const std::string& new_path, const Bound& bound) {
  const Group old_library = parse_file(old_path);
  const Group new_library = parse_file(new_path);
  return compare_libraries(old_library, new_library, bound);
}

// REPORT
std::string format_comparison(const Comparison& comparison) {
  std::string text = "bound: " + format("%g", comparison.bound.ps) + " ps or " + format("%g", comparison.bound.percent) +
                     " % of the new value\n";
  for (const KindSummary& kind : comparison.kinds) {
    char line[160];
    std::snprintf(line, sizeof line, "%-30s comparisons %7zu  worst %.4f of the bound\n", kind.kind.c_str(),
                  kind.comparisons, kind.worst);
    text += line;
  }

  for (const KindSummary& kind : comparison.kinds)
    if (!kind.where.empty()) text += "  worst " + kind.kind + ": " + kind.where + "\n";
  if (comparison.worst)
    text += "worst = " + format("%.4f", comparison.worst->ratio) + " of the bound at " + point_text(*comparison.worst) + "\n";
  text += "comparisons = " + std::to_string(comparison.comparisons) + "\n";

  for (const std::string& line : comparison.unmatched) text += line + "\n";
  for (const std::string& line : comparison.disjoint) text += "no common grid point: " + line + "\n";
  text += comparison.passed() ? "result: pass\n"
                              : "result: fail (" + std::to_string(comparison.over) + " over the bound, " +
                                    std::to_string(comparison.unmatched.size()) + " unmatched)\n";
  return text;
}

}  // namespace fawave::liberty
