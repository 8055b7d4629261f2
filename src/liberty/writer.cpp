#include "liberty/writer.h"

#include <cmath>
#include <cstdio>
#include <regex>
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
    if (direction == "input") {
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
      max_load = std::max(max_load, tables.cell_rise.index_2.back());
      std::string template_name = table_template(tables.cell_rise.index_1.size(), tables.cell_rise.index_2.size());
      out << "            timing () {\n";
      for (const auto& attribute : timing->attributes) out << attribute_text(attribute, "                ");
      write_table(out, "cell_rise", template_name, tables.cell_rise, nullptr);
      write_table(out, "rise_transition", template_name, tables.rise_transition, &tables.rise);
      write_table(out, "cell_fall", template_name, tables.cell_fall, nullptr);
      write_table(out, "fall_transition", template_name, tables.fall_transition, &tables.fall);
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

std::string library_text(const std::string& header, const std::vector<std::string>& cells) {
  std::string text = header;
  for (const auto& cell : cells) text += cell;
  return text + "}\n";
}

}  // namespace fawave::liberty
