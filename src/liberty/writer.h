#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/table.h"
#include "kit/kit.h"
#include "liberty/liberty.h"

namespace fawave::liberty {

// ECSM voltage waveforms of one table, one per grid point in index order
struct Ecsm {
  std::vector<double> fractions;             // of the supply
  std::vector<std::vector<double>> times;    // library time unit, from the input's threshold crossing
};

struct TimingTables {
  table::Table cell_rise, cell_fall, rise_transition, fall_transition;
  Ecsm rise, fall;
  bool rise_edge = true, fall_edge = true;   // the output edges the group times
  bool transitions = true;                   // false for a three-state disable, whose output has no edge
};

struct PinCapacitance {
  double rise = 0, fall = 0;  // library capacitance unit
};

struct CellData {
  const Group* kit_cell = nullptr;          // names, pins and layout of the shipped cell
  std::vector<TimingTables> timing;        // one per timing group, in shipped order over output pins
  std::map<std::string, PinCapacitance> capacitance;  // inputs and three-state outputs
  std::vector<std::string> notes;          // written as comments above the cell
};

// the text of a library's header (everything before its first cell)
std::string header_text(const std::string& library_text, const std::string& source);

// the header at another corner: library name, operating conditions, nom_ values and voltage_map, with a
// comment above the operating conditions where the corner is an extrapolation
std::string corner_header(const std::string& header, const kit::Corner& corner, const std::string& library_name,
                          double shipped_voltage);

std::string cell_text(const CellData& cell);

// lu_table_template names follow the kit's pattern (del_1_7_7); a refined grid
// gets its own template, because ABC needs index sizes equal to the template's
std::string table_template(size_t slews, size_t loads);
std::string template_text(size_t slews, size_t loads);
std::string with_template(const std::string& header, size_t slews, size_t loads);

// The header loses the kit's wire-load models, and default_max_transition becomes the largest
// input slew of the cells' delay and transition tables (left out when they hold none).
std::string library_text(const std::string& header, const std::vector<std::string>& cells);

// RUN SET-UP
// The fingerprint of how ngspice ran (spice::RunSetup) stands in the library group as its comment
// attribute, the first statement after the library's opening line.
std::string with_run_setup(const std::string& header, const std::string& fingerprint);
// the fingerprint in a library's header; empty where it has none. A second one, or a comment that
// starts as one and holds no SHA-256, throws naming `source`.
std::string run_setup_of(const std::string& library_text, const std::string& source);

// HEADER STATEMENTS
// one attribute, group or comment at library level of a header
struct HeaderStatement {
  std::string name;            // empty for a comment
  std::string argument;        // first argument of a group or complex attribute, unquoted
  size_t begin = 0, end = 0;   // whole lines where the statement stands on its own
};

std::vector<HeaderStatement> header_statements(const std::string& header);

// what a written header leaves out of the kit's: wire_load groups, default_wire_load and the
// like, and the predriver (driver_model, snps_predriver_ratio)
bool dropped_statement(const std::string& name);
std::string without_dropped(const std::string& header);

// number formatting as the writer uses it
std::string format_number(double value);
std::string format_list(const std::vector<double>& values);

}  // namespace fawave::liberty
