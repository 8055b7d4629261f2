#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "liberty/liberty.h"

namespace fawave::kit {

struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// SKY130 LIBRARIES
// hd lives under $KIT/libs.ref/sky130_fd_sc_hd; hdll sits beside the kit in
// $KIT/../sky130_fd_sc_hdll with gzipped Liberty under nldm/
struct LibraryFiles {
  std::string id;            // hd, hdll
  std::string name;          // sky130_fd_sc_hd
  std::string liberty_dir;
  std::string cdl;
  std::string gds;
  std::string mag_dir;       // empty for hdll
  std::string spice;         // empty for hdll
  std::string liberty(const std::string& corner) const;  // path, .lib or .lib.gz, throws when absent
  std::vector<std::string> shipped_corners() const;      // from the file names, sorted
};

// $PDK_ROOT/sky130A; throws KitError when PDK_ROOT is not set
std::string default_kit_root();

struct Kit {
  std::string root;          // .../sky130A
  LibraryFiles hd;
  LibraryFiles hdll;
  std::string models;        // libs.tech/combined/sky130.lib.spice
  std::string magicrc;       // libs.tech/magic/sky130A.magicrc

  static Kit locate(const std::string& root);  // throws KitError naming what is missing
  const LibraryFiles& library(const std::string& id) const;  // hd or hdll
};

// CORNERS
struct Corner {
  std::string name;          // tt_025C_1v80
  std::string process;       // tt, ss, ff, sf, fs
  double temperature = 0;    // C
  double voltage = 0;        // V
  std::string extrapolated;  // why the corner lies outside what the kit ships; empty inside

  Corner() = default;
  Corner(std::string name, std::string process, double temperature, double voltage, std::string extrapolated = "")
      : name(std::move(name)), process(std::move(process)), temperature(temperature), voltage(voltage),
        extrapolated(std::move(extrapolated)) {}
};

// tt_025C_1v80, ss_n40C_1v44; throws KitError on an unknown process, a garbled name or a name that
// corner_name would write otherwise (tt_25C_1v80)
Corner parse_corner(const std::string& name);
std::string corner_name(const std::string& process, double temperature, double voltage);

// PROCESSES
// hd and hdll ship Liberty at tt, ss and ff; sf and fs are model sections with no library
bool shipped_process(const std::string& process);
// which processes char takes and why, for messages; with the model corners it refuses unless told not to
std::string char_processes(bool with_unshipped = true);

// transistor sections of a combined model file (.lib names of two letters of t, s and f), in file
// order; throws KitError naming the file when it has no .lib section or a garbled one
std::vector<std::string> model_sections(const std::string& path);

// EXTRAPOLATION
bool temperature_extrapolated(double temperature);  // outside -40 to 125 C

struct SupplySpan {
  double low = 0, high = 0;          // V, over every hd and hdll header
  double limit() const;              // char refuses a supply above this
};

// why a corner is an extrapolation (temperature outside -40 to 125 C, or supply outside the span);
// empty when it is not
std::string extrapolation_reason(const Corner& corner, const SupplySpan& span);

// HEADER
struct Header {
  std::string file;
  std::string library_name;
  std::string time_unit;               // "1ns"
  std::string voltage_unit;
  std::string capacitive_unit;         // "pf"
  double capacitive_scale = 1.0;
  double time_scale = 1e-9;            // seconds per time unit
  double cap_scale = 1e-12;            // farads per capacitance unit
  double input_threshold_rise = 50, input_threshold_fall = 50;
  double output_threshold_rise = 50, output_threshold_fall = 50;
  double slew_lower_rise = 20, slew_lower_fall = 20;
  double slew_upper_rise = 80, slew_upper_fall = 80;
  double slew_derate = 1.0;
  double nom_voltage = 0, nom_temperature = 0, nom_process = 0;
  std::string operating_conditions;
  std::map<std::string, double> voltage_map;
};

// reads the library group header of a shipped Liberty file; throws KitError naming the file and the reason
Header read_header(const liberty::Group& library, const std::string& file);

// the unit that a figure in library units is printed with: "ns" for a time_unit of 1ns, "10ps" for
// 10ps; "pF" for a capacitive_load_unit of (1, pf)
std::string time_label(const Header& header);
std::string capacitance_label(const Header& header);

// The first of the units, thresholds and slew derate in which two headers of one library differ,
// with both values and files; empty where they agree. A missing corner takes these from the
// nearest shipped header, so every header of the library must agree on them.
std::string header_disagreement(const Header& first, const Header& second);

// CELL TEMPLATE FROM THE SHIPPED LIBRARY
struct TimingGroupShape {
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type;
  std::string when;                    // empty where the library writes none
  std::vector<double> index_1;         // input_net_transition
  std::vector<double> index_2;         // total_output_net_capacitance
  std::string template_name;           // del_1_7_7
};

struct PinShape {
  std::string name;
  std::string direction;
  std::string function;                // outputs
  std::string three_state;
  std::vector<TimingGroupShape> timing;
};

struct CellShape {
  std::string name;                    // full name, sky130_fd_sc_hd__xnor2_1
  double area = 0;
  std::string footprint;
  std::vector<std::string> pg_pins;    // in file order, with voltage_name and pg_type below
  std::map<std::string, std::string> pg_voltage;
  std::map<std::string, std::string> pg_type;
  std::vector<PinShape> pins;          // in file order
  bool uses_when = false;              // true where any timing group has a when
};

CellShape read_cell_shape(const liberty::Group& library, const std::string& cell, const std::string& file);

// TWINS
struct TwinReport {
  std::vector<std::string> present;    // base names found in both
  std::vector<std::string> missing;    // "hdll: sky130_fd_sc_hdll__foo_1"
};
TwinReport check_twins(const Kit& kit, const std::vector<std::string>& base_names);

// pairs file: one base name a line (inv_1, not sky130_fd_sc_hd__inv_1), # comments
std::vector<std::string> read_pairs(const std::string& path);

// CORNER LISTING
struct ListedCorner {
  Corner corner;                       // with its extrapolation reason
  std::string file;                    // shipped Liberty; empty for a missing corner
  Header header;                       // read from the shipped file; empty for a missing corner
  bool inside = false;                 // supply and temperature both shipped for its model corner
};

struct LibraryCorners {
  std::string id;                      // hd, hdll
  std::vector<ListedCorner> shipped;   // read from each shipped header
  std::vector<ListedCorner> missing;   // model corner x supply x temperature over both libraries' headers, less its own
};

struct CornerListing {
  std::vector<LibraryCorners> libraries;  // hd, hdll
  SupplySpan supply;
  std::string models;                  // combined model file
  std::vector<std::string> model_sections;  // its transistor sections
  std::vector<std::string> unshipped;  // of those, the ones no header names
  const LibraryCorners& library(const std::string& id) const;
};

// reads every shipped header and the model file; a header that disagrees with its file name, or names
// a process that char does not take or the models lack, throws KitError
CornerListing list_corners(const Kit& kit);
std::string format_corners(const CornerListing& listing);
nlohmann::json corners_json(const CornerListing& listing);

// a corner for char: parse_corner, a process with a shipped library and a supply no higher than the
// limit, else KitError; its extrapolation reason is set
Corner char_corner(const std::string& name, const CornerListing& listing);

}  // namespace fawave::kit
