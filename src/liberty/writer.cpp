#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fawave::liberty {

std::string format_number(double value) {
  if (!std::isfinite(value)) throw std::invalid_argument("non-finite value in a Liberty table");
  char text[32];
  std::snprintf(text, sizeof text, "%.10f", value);
  if (std::fabs(value) < 1e-6 && value != 0) std::snprintf(text, sizeof text, "%.6e", value);
  return text;
}

std::string format_list(const std::vector<double>& values) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) {
    if (i) text += ", ";
    text += format_number(values[i]);
  }
  return text;
}

namespace {

// first "cell (" group at library depth, skipping strings and comments
size_t first_cell(const std::string& text) {
  int depth = 0;
  bool in_string = false;
  for (size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (in_string) {
      if (c == '\\') ++i;
      else if (c == '"') in_string = false;
      continue;
    }
    if (c == '"') in_string = true;
    else if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
      size_t end = text.find("*/", i + 2);
      i = end == std::string::npos ? text.size() : end + 1;
    } else if (c == '{') ++depth;
    else if (c == '}') --depth;
    else if (depth == 1 && text.compare(i, 4, "cell") == 0 && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1])))) {
      size_t j = i + 4;
      while (j < text.size() && std::isspace(static_cast<unsigned char>(text[j]))) ++j;
      if (j < text.size() && text[j] == '(') {
        size_t line = text.rfind('\n', i);
        return line == std::string::npos ? 0 : line + 1;
      }
    }
  }
  return std::string::npos;
}

std::string quote_text(const std::string& text) { return "\"" + text + "\""; }

void replace_all(std::string& text, const std::regex& pattern, const std::string& with, const std::string& what) {
  if (!std::regex_search(text, pattern)) throw std::runtime_error("library header has no " + what);
  text = std::regex_replace(text, pattern, with);
}

void write_table(std::ostringstream& out, const std::string& type, const std::string& template_name,
                 const table::Table& table, const Ecsm* ecsm) {
  const std::string pad(16, ' ');
  out << pad << type << " (" << quote_text(template_name) << ") {\n";
  out << pad << "    index_1 (" << quote_text(format_list(table.index_1)) << ");\n";
  out << pad << "    index_2 (" << quote_text(format_list(table.index_2)) << ");\n";
  out << pad << "    values (";
  for (size_t row = 0; row < table.index_1.size(); ++row) {
    std::vector<double> line(table.values.begin() + row * table.index_2.size(),
                             table.values.begin() + (row + 1) * table.index_2.size());
    out << (row ? ", \\\n" + pad + "        " : "") << quote_text(format_list(line));
  }
  out << ");\n";
  if (ecsm) {
    size_t points = table.index_1.size() * table.index_2.size();
    if (ecsm->times.size() != points)
      throw std::runtime_error(type + ": " + std::to_string(ecsm->times.size()) + " ECSM waveforms for " +
                               std::to_string(points) + " table points");
    for (size_t point = 0; point < points; ++point) {
      out << pad << "    ecsm_waveform (" << quote_text(std::to_string(point)) << ") {\n";
      out << pad << "        index_1 (" << quote_text(format_list(ecsm->fractions)) << ");\n";
      out << pad << "        values (" << quote_text(format_list(ecsm->times[point])) << ");\n";
      out << pad << "    }\n";
    }
  }
  out << pad << "}\n";
}

std::string attribute_text(const Attribute& attribute, const std::string& pad) {
  std::string text = pad + attribute.name;
  if (attribute.complex) {
    text += " (";
    for (size_t i = 0; i < attribute.values.size(); ++i) text += (i ? ", " : "") + quote_text(attribute.values[i]);
    return text + ");\n";
  }
  std::string value = attribute.values.empty() ? std::string() : attribute.values.front();
  char* end = nullptr;
  std::strtod(value.c_str(), &end);
  bool number = !value.empty() && end && *end == '\0';
  return text + " : " + (number ? value : quote_text(value)) + ";\n";
}

// attributes the writer measures or leaves out
bool dropped(const std::string& name) {
  return name == "capacitance" || name == "rise_capacitance" || name == "fall_capacitance" ||
         name == "max_transition" || name == "max_capacitance" || name == "cell_leakage_power" ||
         name == "rise_capacitance_range" || name == "fall_capacitance_range";
}

}  // namespace

std::string header_text(const std::string& library_text, const std::string& source) {
  size_t end = first_cell(library_text);
  if (end == std::string::npos) throw std::runtime_error(source + ": no cell group after the library header");
  return library_text.substr(0, end);
}

std::string corner_header(const std::string& header, const kit::Corner& corner, const std::string& library_name,
                          double shipped_voltage) {
  std::string text = header;
  std::string voltage = format_number(corner.voltage), temperature = format_number(corner.temperature);
  replace_all(text, std::regex(R"(library\s*\(\s*"?[A-Za-z0-9_]+"?\s*\))"), "library (\"" + library_name + "\")",
              "library name");
  replace_all(text, std::regex(R"(default_operating_conditions\s*:\s*"?[A-Za-z0-9_]+"?\s*;)"),
              "default_operating_conditions : \"" + corner.name + "\";", "default_operating_conditions");
  replace_all(text, std::regex(R"(operating_conditions\s*\(\s*"?[A-Za-z0-9_]+"?\s*\))"),
              "operating_conditions (\"" + corner.name + "\")", "operating_conditions group");
  replace_all(text, std::regex(R"(voltage\s*:\s*[-0-9.eE+]+\s*;)"), "voltage : " + voltage + ";", "voltage");
  replace_all(text, std::regex(R"(temperature\s*:\s*[-0-9.eE+]+\s*;)"), "temperature : " + temperature + ";",
              "temperature");
  replace_all(text, std::regex(R"(nom_voltage\s*:\s*[-0-9.eE+]+\s*;)"), "nom_voltage : " + voltage + ";",
              "nom_voltage");
  replace_all(text, std::regex(R"(nom_temperature\s*:\s*[-0-9.eE+]+\s*;)"),
              "nom_temperature : " + temperature + ";", "nom_temperature");

  // supplies at the shipped voltage move to the corner's
  std::regex map(R"re(voltage_map\s*\(\s*"?([A-Za-z0-9_]+)"?\s*,\s*([-0-9.eE+]+)\s*\)\s*;)re");
  std::string out;
  auto begin = std::sregex_iterator(text.begin(), text.end(), map);
  size_t position = 0;
  for (auto it = begin; it != std::sregex_iterator(); ++it) {
    const auto& match = *it;
    out += text.substr(position, match.position() - position);
    double value = std::stod(match[2]);
    double scaled = std::fabs(value - shipped_voltage) < 1e-9 ? corner.voltage : value;
    out += "voltage_map (\"" + match[1].str() + "\", " + format_number(scaled) + ");";
    position = match.position() + match.length();
  }
  out += text.substr(position);

  // extrapolation note above the operating conditions
  if (!corner.extrapolated.empty()) {
    std::smatch match;
    std::regex_search(out, match, std::regex(R"(([ \t]*)default_operating_conditions\s*:)"));
    out.insert(match.position(), match[1].str() + "/* " + corner.name + " is an extrapolation of the kit's models: " +
                                     corner.extrapolated + " */\n");
  }
  return out;
}

const char* const run_setup_label = "fawave run set-up ";

std::string with_run_setup(const std::string& header, const std::string& fingerprint) {
  if (!std::regex_match(fingerprint, std::regex("[0-9a-f]{64}")))
    throw std::invalid_argument("run set-up fingerprint is not a SHA-256: " + fingerprint);
  std::smatch match;
  if (!std::regex_search(header, match, std::regex(R"(library\s*\([^)]*\)\s*\{[ \t]*\n)")))
    throw std::runtime_error("library header: no library group to hold the run set-up");
  std::string out = header;
  out.insert(match.position() + match.length(),
             "    comment : \"" + std::string(run_setup_label) + fingerprint + "\";\n");
  return out;
}

std::string run_setup_of(const std::string& library_text, const std::string& source) {
  const std::string header = header_text(library_text, source);
  std::regex statement(R"re(comment\s*:\s*"fawave run set-up ([^"]*)"\s*;)re");
  std::string found;
  size_t count = 0;
  for (auto it = std::sregex_iterator(header.begin(), header.end(), statement); it != std::sregex_iterator(); ++it) {
    if (++count > 1) throw std::runtime_error(source + ": two run set-up comments in the library header");
    found = (*it)[1].str();
    if (!std::regex_match(found, std::regex("[0-9a-f]{64}")))
      throw std::runtime_error(source + ": a run set-up comment without its SHA-256: " + found);
  }
  return found;
}

std::string cell_text(const CellData& cell) {
  if (!cell.kit_cell) throw std::runtime_error("cell_text: no shipped cell");
  const Group& kit = *cell.kit_cell;
  std::ostringstream out;
  out << "    cell (" << quote_text(kit.name()) << ") {\n";
  for (const auto& note : cell.notes) out << "        /* " << note << " */\n";
  for (const auto& attribute : kit.attributes)
    if (!dropped(attribute.name)) out << attribute_text(attribute, "        ");

  for (const auto* pg : kit.children("pg_pin")) {
    out << "        pg_pin (" << quote_text(pg->name()) << ") {\n";
    for (const auto& attribute : pg->attributes) out << attribute_text(attribute, "            ");
    out << "        }\n";
  }

  size_t timing_index = 0;
  for (const auto& group : kit.groups) {
    if (group.type != "pin") continue;
    out << "        pin (" << quote_text(group.name()) << ") {\n";
    std::string direction = group.value_or("direction", "");
    auto capacitance = cell.capacitance.find(group.name());
    // an input, and a three-state output with its driver off, as another driver on the net sees it
    if (direction == "input" || group.has("three_state")) {
      if (capacitance == cell.capacitance.end())
        throw std::runtime_error(kit.name() + " pin " + group.name() + ": no measured capacitance");
      const auto& c = capacitance->second;
      out << "            capacitance : " << format_number(0.5 * (c.rise + c.fall)) << ";\n";
      out << "            fall_capacitance : " << format_number(c.fall) << ";\n";
      out << "            rise_capacitance : " << format_number(c.rise) << ";\n";
    }
    for (const auto& attribute : group.attributes)
      if (!dropped(attribute.name)) out << attribute_text(attribute, "            ");

    double max_load = 0;
    for (const auto* timing : group.children("timing")) {
      if (timing_index >= cell.timing.size())
        throw std::runtime_error(kit.name() + ": more shipped timing groups than characterised ones");
      const auto& tables = cell.timing[timing_index++];
      if (!tables.rise_edge && !tables.fall_edge)
        throw std::runtime_error(kit.name() + " pin " + group.name() + ": a timing group with neither edge");
      const table::Table& first = tables.rise_edge ? tables.cell_rise : tables.cell_fall;
      if (first.index_2.empty()) throw std::runtime_error(kit.name() + " pin " + group.name() + ": a table with no loads");
      max_load = std::max(max_load, first.index_2.back());
      std::string template_name = table_template(first.index_1.size(), first.index_2.size());
      out << "            timing () {\n";
      for (const auto& attribute : timing->attributes) out << attribute_text(attribute, "                ");
      // a disable lets the output go, so it drives no edge: its transition is the scalar zero that
      // Liberty readers expect beside a delay table
      auto scalar_zero = [&](const std::string& type) {
        const std::string pad(16, ' ');
        out << pad << type << " (\"scalar\") {\n" << pad << "    values (\"" << format_number(0) << "\");\n" << pad << "}\n";
      };
      if (tables.rise_edge) {
        write_table(out, "cell_rise", template_name, tables.cell_rise, nullptr);
        if (tables.transitions) write_table(out, "rise_transition", template_name, tables.rise_transition, &tables.rise);
        else scalar_zero("rise_transition");
      }
      if (tables.fall_edge) {
        write_table(out, "cell_fall", template_name, tables.cell_fall, nullptr);
        if (tables.transitions) write_table(out, "fall_transition", template_name, tables.fall_transition, &tables.fall);
        else scalar_zero("fall_transition");
      }
      out << "            }\n";
    }
    if (direction == "output" && max_load > 0)
      out << "            max_capacitance : " << format_number(max_load) << ";\n";
    out << "        }\n";
  }
  if (timing_index != cell.timing.size())
    throw std::runtime_error(kit.name() + ": " + std::to_string(cell.timing.size()) + " characterised timing groups for " +
                             std::to_string(timing_index) + " shipped ones");
  out << "    }\n";
  return out.str();
}

std::string table_template(size_t slews, size_t loads) {
  return "del_1_" + std::to_string(slews) + "_" + std::to_string(loads);
}

std::string template_text(size_t slews, size_t loads) {
  auto count = [](size_t n) {
    std::string text;
    for (size_t i = 1; i <= n; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
    return text;
  };
  return "    lu_table_template (\"" + table_template(slews, loads) + "\") {\n"
         "        variable_1 : \"input_net_transition\";\n"
         "        variable_2 : \"total_output_net_capacitance\";\n"
         "        index_1 (\"" + count(slews) + "\");\n"
         "        index_2 (\"" + count(loads) + "\");\n"
         "    }\n";
}

std::string with_template(const std::string& header, size_t slews, size_t loads) {
  std::regex named("lu_table_template\\s*\\(\\s*\"?" + table_template(slews, loads) + "\"?\\s*\\)");
  if (std::regex_search(header, named)) return header;
  return header + template_text(slews, loads);
}

// HEADER STATEMENTS
namespace {

bool word_character(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.'; }

int line_at(const std::string& text, size_t position) {
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + std::min(position, text.size()), '\n'));
}

// just past the string or comment that starts at position, or position itself
size_t skip_string_or_comment(const std::string& text, size_t position) {
  if (text[position] == '"') {
    for (size_t i = position + 1; i < text.size(); ++i) {
      if (text[i] == '\\') ++i;
      else if (text[i] == '"') return i + 1;
    }
    throw std::runtime_error("library header: string at line " + std::to_string(line_at(text, position)) +
                             " is not closed");
  }
  if (text.compare(position, 2, "/*") == 0) {
    size_t end = text.find("*/", position + 2);
    if (end == std::string::npos)
      throw std::runtime_error("library header: comment at line " + std::to_string(line_at(text, position)) +
                               " is not closed");
    return end + 2;
  }
  if (text.compare(position, 2, "//") == 0) return std::min(text.find('\n', position), text.size());
  return position;
}

// just past the '}' that closes the '{' at position
size_t group_end(const std::string& text, size_t position) {
  int depth = 0;
  for (size_t i = position; i < text.size();) {
    size_t skipped = skip_string_or_comment(text, i);
    if (skipped != i) {
      i = skipped;
      continue;
    }
    if (text[i] == '{') ++depth;
    else if (text[i] == '}' && --depth == 0) return i + 1;
    ++i;
  }
  throw std::runtime_error("library header: group at line " + std::to_string(line_at(text, position)) + " is not closed");
}

std::string first_argument(const std::string& text, size_t open) {
  size_t i = open + 1;
  while (i < text.size() && std::isspace(static_cast<unsigned char>(text[i]))) ++i;
  if (i < text.size() && text[i] == '"') {
    size_t end = skip_string_or_comment(text, i);
    return text.substr(i + 1, end - i - 2);
  }
  size_t end = text.find_first_of(",)", i);
  if (end == std::string::npos) end = text.size();
  while (end > i && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
  return text.substr(i, end - i);
}

// Ends at ';', at the '}' of a group, or at the end of a line outside parentheses,
// because a statement may leave out its semicolon there.
size_t statement_end(const std::string& text, size_t position, std::string& argument) {
  int parens = 0;
  bool argued = false;
  for (size_t i = position; i < text.size();) {
    size_t skipped = skip_string_or_comment(text, i);
    if (skipped != i) {
      i = skipped;
      continue;
    }
    char c = text[i];
    if (c == '(') {
      if (parens++ == 0 && !argued) argument = first_argument(text, i), argued = true;
    } else if (c == ')') {
      --parens;
    } else if (c == '\\') {
      size_t next = text.find('\n', i);
      i = next == std::string::npos ? text.size() : next + 1;
      continue;
    } else if (parens == 0 && c == ';') {
      return i + 1;
    } else if (parens == 0 && c == '{') {
      size_t end = group_end(text, i);
      size_t after = end;
      while (after < text.size() && (text[after] == ' ' || text[after] == '\t')) ++after;
      return after < text.size() && text[after] == ';' ? after + 1 : end;
    } else if (parens == 0 && c == '\n') {
      size_t next = text.find_first_not_of(" \t\r\n", i);
      if (next == std::string::npos || text[next] != '{') return i;
    }
    ++i;
  }
  return text.size();
}

// widen a statement to its whole lines where nothing else stands on them
void whole_lines(const std::string& text, HeaderStatement& statement) {
  size_t begin = statement.begin;
  while (begin > 0 && (text[begin - 1] == ' ' || text[begin - 1] == '\t')) --begin;
  if (begin == 0 || text[begin - 1] == '\n') statement.begin = begin;
  size_t end = statement.end;
  while (end < text.size() && (text[end] == ' ' || text[end] == '\t' || text[end] == '\r')) ++end;
  if (end < text.size() && text[end] == '\n') statement.end = end + 1;
  else if (end == text.size()) statement.end = end;
}

// largest input slew of the delay and transition tables below a group
void largest_slew(const Group& group, double& largest, bool& found) {
  static const std::set<std::string> tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  if (tables.count(group.type))
    if (const Attribute* index = group.find("index_1"))
      for (double slew : table_numbers(group, *index)) {
        largest = found ? std::max(largest, slew) : slew;
        found = true;
      }
  for (const Group& child : group.groups) largest_slew(child, largest, found);
}

std::string with_max_transition(const std::string& header, const std::string& cells) {
  double largest = 0;
  bool found = false;
  largest_slew(parse_text("library (cells) {\n" + cells + "}\n", "written cells"), largest, found);

  std::string text = header;
  auto statements = header_statements(text);
  for (auto it = statements.rbegin(); it != statements.rend(); ++it) {
    if (it->name != "default_max_transition") continue;
    std::string old = text.substr(it->begin, it->end - it->begin);
    std::string indent = old.substr(0, old.find_first_not_of(" \t"));
    std::string line = found ? indent + "default_max_transition : " + format_number(largest) + ";\n" : "";
    text.replace(it->begin, it->end - it->begin, line);
    return text;
  }
  if (found) text += "    default_max_transition : " + format_number(largest) + ";\n";
  return text;
}

}  // namespace

std::vector<HeaderStatement> header_statements(const std::string& header) {
  size_t i = 0;
  for (;;) {
    if (i >= header.size()) throw std::runtime_error("library header has no library group");
    size_t skipped = skip_string_or_comment(header, i);
    if (skipped != i) {
      i = skipped;
      continue;
    }
    if (header[i++] == '{') break;
  }

  std::vector<HeaderStatement> statements;
  for (;;) {
    while (i < header.size() && (std::isspace(static_cast<unsigned char>(header[i])) || header[i] == '\\')) ++i;
    if (i >= header.size() || header[i] == '}') break;
    HeaderStatement statement;
    statement.begin = i;
    if (header.compare(i, 2, "/*") == 0 || header.compare(i, 2, "//") == 0) {
      i = skip_string_or_comment(header, i);
    } else {
      if (!word_character(header[i]))
        throw std::runtime_error("library header: unexpected '" + std::string(1, header[i]) + "' at line " +
                                 std::to_string(line_at(header, i)));
      size_t start = i;
      while (i < header.size() && word_character(header[i])) ++i;
      statement.name = header.substr(start, i - start);
      i = statement_end(header, i, statement.argument);
    }
    statement.end = i;
    whole_lines(header, statement);
    i = statement.end;
    statements.push_back(statement);
  }
  return statements;
}

// The kit's predriver describes how its own tables were driven, and ours are driven by a straight
// ramp, so it goes with the wire-load models, which are the kit's tables.
bool dropped_statement(const std::string& name) {
  return name.rfind("wire_load", 0) == 0 || name.rfind("default_wire_load", 0) == 0 || name == "driver_model" ||
         name == "snps_predriver_ratio";
}

// A comment goes with the statement after it, so the kit's "Wire load tables" note leaves
// with the groups; the blank lines up to the next statement leave too.
std::string without_dropped(const std::string& header) {
  auto statements = header_statements(header);
  std::string text;
  size_t position = 0;
  for (size_t k = 0; k < statements.size(); ++k) {
    size_t next = k;
    while (next < statements.size() && statements[next].name.empty()) ++next;
    if (next == statements.size() || !dropped_statement(statements[next].name)) continue;
    size_t end = k + 1 < statements.size() ? statements[k + 1].begin : statements[k].end;
    text += header.substr(position, statements[k].begin - position);
    position = std::max(position, end);
  }
  return text + header.substr(position);
}

std::string library_text(const std::string& header, const std::vector<std::string>& cells) {
  std::string joined;
  for (const auto& cell : cells) joined += cell;
  return with_max_transition(without_dropped(header), joined) + joined + "}\n";
}

}  // namespace fawave::liberty
