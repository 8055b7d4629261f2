#pragma once

#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/table.h"

namespace fawave::liberty {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// name : value;  or  name(value, value, ...);
struct Attribute {
  std::string name;
  std::vector<std::string> values;  // unquoted
  bool complex = false;
  int line = 0;
  std::vector<int> lines;           // line of each value, where a table row starts
};

struct Group {
  std::string type;                 // library, cell, pin, timing, cell_rise ...
  std::vector<std::string> names;   // unquoted arguments of the group
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;
  std::shared_ptr<const std::string> source;  // file name, shared by every group of one parse

  std::string name() const { return names.empty() ? std::string() : names.front(); }
  const Attribute* find(const std::string& attribute) const;
  bool has(const std::string& attribute) const { return find(attribute) != nullptr; }
  // first value of a simple or complex attribute; throws ParseError naming the group when missing
  std::string value(const std::string& attribute) const;
  std::string value_or(const std::string& attribute, const std::string& fallback) const;
  double number(const std::string& attribute) const;
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& name) const;
};

// reads plain or gzipped (.gz) Liberty; errors name the file and line
Group parse_file(const std::string& path);
Group parse_text(const std::string& text, const std::string& source);

// reads only the library group's attributes and groups up to the first cell, and the named cells
Group parse_file_cells(const std::string& path, const std::vector<std::string>& cells);

// names of the library's cells in file order, without building them
std::vector<std::string> cell_names(const std::string& path);

std::string read_text(const std::string& path);  // gunzips .gz
std::vector<double> numbers(const std::string& list);  // "0.1, 0.2" -> {0.1, 0.2}; throws on garbage

// every number of a table attribute (values, index_1, index_2), rows in order; a value that is not
// a number throws ParseError naming the file and the line of its row
std::vector<double> table_numbers(const Group& group, const Attribute& attribute);

// ECSM waveforms of a rise_transition or fall_transition group, one per grid point
struct EcsmTable {
  std::vector<double> index_1;              // input slews, library time unit
  std::vector<double> index_2;              // loads, library capacitance unit
  std::vector<double> fractions;            // of the supply, increasing
  std::vector<std::vector<double>> times;   // per grid point row by row, library time unit from the input's threshold crossing
  std::string origin;                       // file, line and group, for messages

  // crossing times of one fraction over the grid; throws ParseError when no waveform holds it
  table::Table crossing(double fraction) const;
};

// every grid point needs its waveform, and every waveform the same fractions; throws ParseError naming the line
EcsmTable read_ecsm(const Group& table);

}  // namespace fawave::liberty
