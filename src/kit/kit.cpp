#include "kit/kit.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

namespace fawave::kit {

std::string default_kit_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw KitError("PDK_ROOT is not set; set it to the folder that holds sky130A, or give --kit");
  return std::string(root) + "/sky130A";
}

namespace fs = std::filesystem;

// LOCATIONS
namespace {

std::string existing(const fs::path& path, const std::string& what, bool directory) {
  std::error_code error;
  const bool found = directory ? fs::is_directory(path, error) : fs::is_regular_file(path, error);
  if (!found) throw KitError(path.string() + ": not found (" + what + ")");
  return path.string();
}

std::string directory(const fs::path& path, const std::string& what) { return existing(path, what, true); }
std::string file(const fs::path& path, const std::string& what) { return existing(path, what, false); }

bool ends_with(const std::string& text, const std::string& suffix) {
  return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

}  // namespace

std::string LibraryFiles::liberty(const std::string& corner) const {
  const fs::path base = fs::path(liberty_dir) / (name + "__" + corner);
  std::error_code error;
  for (const char* extension : {".lib", ".lib.gz"}) {
    const fs::path path = base.string() + extension;
    if (fs::is_regular_file(path, error)) return path.string();
  }
  throw KitError(base.string() + ".lib: not found (no " + id + " Liberty for corner " + corner + ")");
}

std::vector<std::string> LibraryFiles::shipped_corners() const {
  // Variants such as _ccsnoise carry a suffix after a valid corner and are left out
  static const std::regex variant(R"((tt|ss|ff|sf|fs)_n?[0-9]{2,3}C_[0-9]v[0-9]{2}_\w+)");
  const std::string prefix = name + "__";
  std::set<std::string> corners;
  std::error_code error;
  for (fs::directory_iterator entry(liberty_dir, error), end; !error && entry != end; entry.increment(error)) {
    const std::string file_name = entry->path().filename().string();
    std::string stem;
    for (const char* extension : {".lib", ".lib.gz"})
      if (file_name.rfind(prefix, 0) == 0 && ends_with(file_name, extension))
        stem = file_name.substr(prefix.size(), file_name.size() - prefix.size() - std::char_traits<char>::length(extension));
    if (stem.empty() || std::regex_match(stem, variant)) continue;
    try {
      corners.insert(parse_corner(stem).name);
    } catch (const KitError& reason) {
      throw KitError(entry->path().string() + ": Liberty file name has no corner: " + reason.what());
    }
  }
  if (error) throw KitError(liberty_dir + ": cannot list (" + error.message() + ")");
  return {corners.begin(), corners.end()};
}

Kit Kit::locate(const std::string& root) {
  fs::path kit_root = fs::absolute(root).lexically_normal();
  if (!kit_root.has_filename()) kit_root = kit_root.parent_path();
  Kit kit;
  kit.root = directory(kit_root, "kit root");

  const fs::path hd = kit_root / "libs.ref" / "sky130_fd_sc_hd";
  kit.hd.id = "hd";
  kit.hd.name = "sky130_fd_sc_hd";
  kit.hd.liberty_dir = directory(hd / "lib", "hd Liberty directory");
  kit.hd.cdl = file(hd / "cdl" / "sky130_fd_sc_hd.cdl", "hd CDL netlist");
  kit.hd.gds = file(hd / "gds" / "sky130_fd_sc_hd.gds", "hd GDS layout");
  kit.hd.mag_dir = directory(hd / "mag", "hd Magic layouts");
  kit.hd.spice = file(hd / "spice" / "sky130_fd_sc_hd.spice", "hd SPICE netlist");

  const fs::path hdll = kit_root.parent_path() / "sky130_fd_sc_hdll";
  kit.hdll.id = "hdll";
  kit.hdll.name = "sky130_fd_sc_hdll";
  kit.hdll.liberty_dir = directory(hdll / "nldm", "hdll Liberty directory");
  kit.hdll.cdl = file(hdll / "cdl" / "sky130_fd_sc_hdll.cdl", "hdll CDL netlist");
  kit.hdll.gds = file(hdll / "gds" / "sky130_fd_sc_hdll.gds", "hdll GDS layout");

  kit.models = file(kit_root / "libs.tech" / "combined" / "sky130.lib.spice", "device models");
  kit.magicrc = file(kit_root / "libs.tech" / "magic" / "sky130A.magicrc", "Magic startup file");

  for (const LibraryFiles* files : {&kit.hd, &kit.hdll})
    if (files->shipped_corners().empty())
      throw KitError(files->liberty_dir + ": no " + files->name + "__CORNER.lib Liberty files");
  return kit;
}

const LibraryFiles& Kit::library(const std::string& id) const {
  if (id == hd.id) return hd;
  if (id == hdll.id) return hdll;
  throw KitError("unknown library '" + id + "' (expected hd or hdll)");
}

// HEADER
namespace {

class Reader {
 public:
  Reader(const liberty::Group& group, const std::string& file) : group_(group), file_(file) {}

  [[noreturn]] void fail(const std::string& reason) const { throw KitError(file_ + ": " + reason); }
  [[noreturn]] void fail(int line, const std::string& reason) const {
    fail("line " + std::to_string(line) + ": " + reason);
  }

  const liberty::Attribute& attribute(const std::string& name) const {
    const liberty::Attribute* found = group_.find(name);
    if (!found) fail(group_.type + " (" + group_.name() + ") has no attribute '" + name + "'");
    if (found->values.empty()) fail(found->line, "'" + name + "' has no value");
    return *found;
  }

  std::string text(const std::string& name) const { return attribute(name).values.front(); }

  double number(const liberty::Attribute& attribute, size_t index = 0) const {
    const std::string& text = attribute.values.at(index);
    std::vector<double> values;
    try {
      values = liberty::numbers(text);
    } catch (const liberty::ParseError&) {
    }
    if (values.size() != 1) fail(attribute.line, "'" + attribute.name + "' value '" + text + "' is not a number");
    return values.front();
  }

  double number(const std::string& name) const { return number(attribute(name)); }

  double percent(const std::string& name) const {
    const double value = number(name);
    if (value <= 0 || value >= 100)
      fail(attribute(name).line, "'" + name + "' is " + std::to_string(value) + ", expected between 0 and 100");
    return value;
  }

  std::vector<double> list(const liberty::Attribute& attribute) const {
    try {
      return liberty::numbers(attribute.values.empty() ? std::string() : attribute.values.front());
    } catch (const liberty::ParseError& error) {
      fail(attribute.line, "'" + attribute.name + "': " + error.what());
    }
  }

 private:
  const liberty::Group& group_;
  const std::string& file_;
};

// a number and a unit, as in "1ns" or "10 ps"
const std::regex& unit_pattern() {
  static const std::regex pattern(R"(\s*([0-9]+(?:\.[0-9]*)?)\s*([A-Za-z]+)\s*)");
  return pattern;
}

// "1ns" -> 1e-9, "10ps" -> 1e-11
bool unit_scale(const std::string& text, const std::map<std::string, double>& units, double& scale) {
  std::smatch match;
  if (!std::regex_match(text, match, unit_pattern())) return false;
  std::string unit = match[2].str();
  std::transform(unit.begin(), unit.end(), unit.begin(), [](unsigned char c) { return std::tolower(c); });
  const auto found = units.find(unit);
  if (found == units.end()) return false;
  scale = std::stod(match[1].str()) * found->second;
  return scale > 0;
}

const std::map<std::string, double> time_units = {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
const std::map<std::string, double> capacitance_units = {{"nf", 1e-9}, {"pf", 1e-12}, {"ff", 1e-15}};
const std::map<std::string, double> voltage_units = {{"v", 1}, {"mv", 1e-3}};

// "1" and "ns" to "ns", "10" and "PS" to "10ps"
std::string scaled_label(double scale, std::string unit) {
  std::transform(unit.begin(), unit.end(), unit.begin(), [](unsigned char c) { return std::tolower(c); });
  if (scale == 1) return unit;
  std::ostringstream text;
  text << scale << unit;
  return text.str();
}

}  // namespace

std::string time_label(const Header& header) {
  std::smatch match;
  if (!std::regex_match(header.time_unit, match, unit_pattern()))
    throw KitError(header.file + ": time_unit '" + header.time_unit + "' is not a time such as 1ns");
  return scaled_label(std::stod(match[1].str()), match[2].str());
}

std::string capacitance_label(const Header& header) {
  std::string label = scaled_label(header.capacitive_scale, header.capacitive_unit);
  if (!label.empty() && label.back() == 'f') label.back() = 'F';
  return label;
}

std::string header_disagreement(const Header& first, const Header& second) {
  const std::vector<std::tuple<const char*, double, double>> values = {
      {"time_unit", first.time_scale, second.time_scale},
      {"capacitive_load_unit", first.cap_scale, second.cap_scale},
      {"input_threshold_pct_rise", first.input_threshold_rise, second.input_threshold_rise},
      {"input_threshold_pct_fall", first.input_threshold_fall, second.input_threshold_fall},
      {"output_threshold_pct_rise", first.output_threshold_rise, second.output_threshold_rise},
      {"output_threshold_pct_fall", first.output_threshold_fall, second.output_threshold_fall},
      {"slew_lower_threshold_pct_rise", first.slew_lower_rise, second.slew_lower_rise},
      {"slew_lower_threshold_pct_fall", first.slew_lower_fall, second.slew_lower_fall},
      {"slew_upper_threshold_pct_rise", first.slew_upper_rise, second.slew_upper_rise},
      {"slew_upper_threshold_pct_fall", first.slew_upper_fall, second.slew_upper_fall},
      {"slew_derate_from_library", first.slew_derate, second.slew_derate}};
  for (const auto& [name, a, b] : values)
    if (std::fabs(a - b) > 1e-9 * std::max(std::fabs(a), std::fabs(b))) {
      std::ostringstream text;
      text << name << " is " << a << " in " << first.file << " but " << b << " in " << second.file;
      return text.str();
    }
  if (first.voltage_unit != second.voltage_unit)
    return "voltage_unit is " + first.voltage_unit + " in " + first.file + " but " + second.voltage_unit + " in " +
           second.file;
  return "";
}

Header read_header(const liberty::Group& library, const std::string& file) {
  const Reader read(library, file);
  if (library.type != "library") read.fail("expected a library group, found '" + library.type + "'");

  Header header;
  header.file = file;
  header.library_name = library.name();
  if (header.library_name.empty()) read.fail("library group has no name");

  // Units
  header.time_unit = read.text("time_unit");
  if (!unit_scale(header.time_unit, time_units, header.time_scale))
    read.fail(read.attribute("time_unit").line, "time_unit '" + header.time_unit + "' is not a time such as 1ns");
  header.voltage_unit = read.text("voltage_unit");
  double volts = 0;
  if (!unit_scale(header.voltage_unit, voltage_units, volts))
    read.fail(read.attribute("voltage_unit").line, "voltage_unit '" + header.voltage_unit + "' is not a voltage such as 1V");

  const liberty::Attribute& load = read.attribute("capacitive_load_unit");
  if (load.values.size() != 2) read.fail(load.line, "capacitive_load_unit needs a scale and a unit, as in (1, \"pf\")");
  header.capacitive_scale = read.number(load, 0);
  header.capacitive_unit = load.values[1];
  double unit = 0;
  if (header.capacitive_scale <= 0 || !unit_scale("1" + header.capacitive_unit, capacitance_units, unit))
    read.fail(load.line, "capacitive_load_unit (" + load.values[0] + ", " + load.values[1] + ") is not a capacitance unit");
  header.cap_scale = header.capacitive_scale * unit;

  // Thresholds and derate
  header.input_threshold_rise = read.percent("input_threshold_pct_rise");
  header.input_threshold_fall = read.percent("input_threshold_pct_fall");
  header.output_threshold_rise = read.percent("output_threshold_pct_rise");
  header.output_threshold_fall = read.percent("output_threshold_pct_fall");
  header.slew_lower_rise = read.percent("slew_lower_threshold_pct_rise");
  header.slew_lower_fall = read.percent("slew_lower_threshold_pct_fall");
  header.slew_upper_rise = read.percent("slew_upper_threshold_pct_rise");
  header.slew_upper_fall = read.percent("slew_upper_threshold_pct_fall");
  if (header.slew_lower_rise >= header.slew_upper_rise || header.slew_lower_fall >= header.slew_upper_fall)
    read.fail("slew lower thresholds must lie below the upper ones");
  header.slew_derate = read.number("slew_derate_from_library");
  if (header.slew_derate <= 0) read.fail(read.attribute("slew_derate_from_library").line, "slew_derate_from_library must be positive");

  // Nominal conditions
  header.nom_voltage = read.number("nom_voltage");
  header.nom_temperature = read.number("nom_temperature");
  header.nom_process = read.number("nom_process");
  if (header.nom_voltage <= 0) read.fail(read.attribute("nom_voltage").line, "nom_voltage must be positive");
  header.operating_conditions = read.text("default_operating_conditions");
  if (!library.child("operating_conditions", header.operating_conditions))
    read.fail(read.attribute("default_operating_conditions").line,
              "default_operating_conditions '" + header.operating_conditions + "' names no operating_conditions group");

  // Supplies
  for (const liberty::Attribute& attribute : library.attributes) {
    if (attribute.name != "voltage_map") continue;
    if (attribute.values.size() != 2) read.fail(attribute.line, "voltage_map needs a supply name and a voltage");
    header.voltage_map[attribute.values[0]] = read.number(attribute, 1);
  }
  return header;
}

// CELL SHAPE
CellShape read_cell_shape(const liberty::Group& library, const std::string& cell, const std::string& file) {
  const liberty::Group* group = library.child("cell", cell);
  if (!group) throw KitError(file + ": no cell '" + cell + "' in library (" + library.name() + ")");
  const Reader read(*group, file);

  CellShape shape;
  shape.name = cell;
  shape.area = read.number("area");
  shape.footprint = group->value_or("cell_footprint", "");

  for (const liberty::Group* pg : group->children("pg_pin")) {
    const Reader pg_read(*pg, file);
    shape.pg_pins.push_back(pg->name());
    shape.pg_voltage[pg->name()] = pg_read.text("voltage_name");
    shape.pg_type[pg->name()] = pg_read.text("pg_type");
  }

  for (const liberty::Group* pin_group : group->children("pin")) {
    const Reader pin_read(*pin_group, file);
    PinShape pin{pin_group->name(), pin_read.text("direction"), pin_group->value_or("function", ""),
                 pin_group->value_or("three_state", ""), {}};

    for (const liberty::Group* timing : pin_group->children("timing")) {
      const Reader timing_read(*timing, file);
      TimingGroupShape arc;
      arc.related_pin = timing_read.text("related_pin");
      arc.timing_sense = timing->value_or("timing_sense", "");
      arc.timing_type = timing->value_or("timing_type", "combinational");
      arc.when = timing->value_or("when", "");
      shape.uses_when = shape.uses_when || !arc.when.empty();

      // Grid of the first delay or transition table; an index left out comes from its template
      for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const auto tables = timing->children(type);
        if (tables.empty()) continue;
        const liberty::Group* table = tables.front();
        arc.template_name = table->name();
        const liberty::Group* lu_template = library.child("lu_table_template", arc.template_name);
        const Reader table_read(*table, file);
        for (auto [name, index] : {std::pair{"index_1", &arc.index_1}, std::pair{"index_2", &arc.index_2}}) {
          if (const liberty::Attribute* own = table->find(name))
            *index = table_read.list(*own);
          else if (const liberty::Attribute* inherited = lu_template ? lu_template->find(name) : nullptr)
            *index = table_read.list(*inherited);
        }
        break;
      }
      pin.timing.push_back(std::move(arc));
    }
    shape.pins.push_back(std::move(pin));
  }
  return shape;
}

// TWINS
TwinReport check_twins(const Kit& kit, const std::vector<std::string>& base_names) {
  std::map<std::string, std::set<std::string>> cells;
  for (const LibraryFiles* files : {&kit.hd, &kit.hdll}) {
    const std::string path = files->liberty("tt_025C_1v80");
    try {
      const std::vector<std::string> names = liberty::cell_names(path);
      cells[files->id].insert(names.begin(), names.end());
    } catch (const liberty::ParseError& error) {
      throw KitError(error.what());
    }
  }

  TwinReport report;
  for (const std::string& base : base_names) {
    bool both = true;
    for (const LibraryFiles* files : {&kit.hd, &kit.hdll}) {
      const std::string cell = files->name + "__" + base;
      if (cells[files->id].count(cell)) continue;
      report.missing.push_back(files->id + ": " + cell);
      both = false;
    }
    if (both) report.present.push_back(base);
  }
  return report;
}

// PAIRS FILE
std::vector<std::string> read_pairs(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw KitError(path + ": cannot open pairs file");

  static const std::regex base_name("[a-z0-9_]+");
  std::vector<std::string> names;
  std::string line;
  for (int number = 1; std::getline(in, line); ++number) {
    line = line.substr(0, line.find('#'));
    const size_t first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos) continue;
    const std::string name = line.substr(first, line.find_last_not_of(" \t\r") - first + 1);
    const size_t library_end = name.rfind("__");
    if (library_end != std::string::npos && library_end + 2 < name.size() && std::regex_match(name, base_name))
      throw KitError(path + ":" + std::to_string(number) + ": the pairs file takes base names such as " +
                     name.substr(library_end + 2) + ", not the full cell name " + name);
    if (!std::regex_match(name, base_name))
      throw KitError(path + ":" + std::to_string(number) + ": garbled base name '" + name +
                     "' (expected one name of a-z, 0-9 and _ a line)");
    if (std::find(names.begin(), names.end(), name) != names.end())
      throw KitError(path + ":" + std::to_string(number) + ": base name '" + name + "' is listed twice");
    names.push_back(name);
  }
  if (names.empty()) throw KitError(path + ": no base names");
  return names;
}

}  // namespace fawave::kit
