#include "kit/kit.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iomanip>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

namespace fawave::kit {

namespace {

const std::vector<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};

bool known_process(const std::string& process) {
  return std::find(processes.begin(), processes.end(), process) != processes.end();
}

std::string fixed(double value, int digits) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(digits) << value;
  return out.str();
}

}  // namespace

// NAMES
Corner parse_corner(const std::string& name) {
  static const std::regex pattern(R"(([A-Za-z0-9]+)_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2}))");
  std::smatch match;
  if (!std::regex_match(name, match, pattern))
    throw KitError("corner '" + name + "' is garbled: expected PROCESS_TEMPC_VvMM such as tt_025C_1v80 or ss_n40C_1v44");

  Corner corner;
  corner.name = name;
  corner.process = match[1];
  if (!known_process(corner.process))
    throw KitError("corner '" + name + "': unknown process '" + corner.process + "' (expected tt, ss, ff, sf or fs)");
  corner.temperature = std::stoi(match[3].str()) * (match[2].length() ? -1 : 1);
  corner.voltage = std::stoi(match[4].str()) + std::stoi(match[5].str()) / 100.0;
  if (corner.voltage <= 0) throw KitError("corner '" + name + "': supply voltage must be positive");
  return corner;
}

std::string corner_name(const std::string& process, double temperature, double voltage) {
  if (!known_process(process))
    throw KitError("unknown process '" + process + "' (expected tt, ss, ff, sf or fs)");
  const long degrees = std::lround(temperature);
  const long centivolts = std::lround(voltage * 100);
  if (!std::isfinite(temperature) || std::abs(degrees) > 999)
    throw KitError("temperature " + fixed(temperature, 1) + " C cannot be written in a corner name");
  if (!std::isfinite(voltage) || centivolts <= 0 || centivolts > 999)
    throw KitError("supply " + fixed(voltage, 3) + " V cannot be written in a corner name");

  char text[32];
  if (degrees < 0)
    std::snprintf(text, sizeof text, "%s_n%02ldC_%ldv%02ld", process.c_str(), -degrees, centivolts / 100, centivolts % 100);
  else
    std::snprintf(text, sizeof text, "%s_%03ldC_%ldv%02ld", process.c_str(), degrees, centivolts / 100, centivolts % 100);
  return text;
}

bool temperature_extrapolated(double temperature) { return temperature < -40 || temperature > 125; }

std::string extrapolation_reason(const Corner& corner, double shipped_voltage_min, double shipped_voltage_max) {
  std::vector<std::string> reasons;
  if (temperature_extrapolated(corner.temperature))
    reasons.push_back("temperature " + fixed(corner.temperature, 0) + " C outside -40 to 125 C");
  // Half a millivolt of slack absorbs the two-decimal rounding of corner names
  if (corner.voltage < shipped_voltage_min - 5e-4 || corner.voltage > shipped_voltage_max + 5e-4)
    reasons.push_back("supply " + fixed(corner.voltage, 2) + " V outside the shipped " + corner.process + " range " +
                      fixed(shipped_voltage_min, 2) + " to " + fixed(shipped_voltage_max, 2) + " V");
  std::string joined;
  for (const std::string& reason : reasons) joined += (joined.empty() ? "" : " and ") + reason;
  return joined;
}

// LISTING
namespace {

using Key = std::tuple<size_t, long, long>;  // process order, degrees, centivolts

Key key(const Corner& corner) {
  const size_t order = std::find(processes.begin(), processes.end(), corner.process) - processes.begin();
  return {order, std::lround(corner.temperature), std::lround(corner.voltage * 100)};
}

std::string describe(const Corner& corner) {
  return corner.process + ", " + fixed(corner.temperature, 1) + " C, " + fixed(corner.voltage, 3) + " V";
}

bool same(const Corner& a, const Corner& b) {
  return a.process == b.process && std::abs(a.temperature - b.temperature) < 0.5 &&
         std::abs(a.voltage - b.voltage) < 0.005;
}

// Corner of one shipped file, from its header, checked against the file name
Corner shipped_corner(const LibraryFiles& files, const std::string& corner, const std::string& path) {
  liberty::Group library;
  Header header;
  double conditions_voltage = 0, conditions_temperature = 0;
  try {
    library = liberty::parse_file_cells(path, {});
    header = read_header(library, path);
    const liberty::Group* conditions = library.child("operating_conditions", header.operating_conditions);
    conditions_voltage = conditions->number("voltage");
    conditions_temperature = conditions->number("temperature");
  } catch (const liberty::ParseError& error) {
    throw KitError(error.what());
  }

  Corner named;
  try {
    named = parse_corner(header.operating_conditions);
  } catch (const KitError& error) {
    throw KitError(path + ": default_operating_conditions: " + error.what());
  }
  Corner read{"", named.process, header.nom_temperature, header.nom_voltage};
  read.name = corner_name(read.process, read.temperature, read.voltage);

  const Corner from_file = parse_corner(corner);
  const Corner from_conditions{"", named.process, conditions_temperature, conditions_voltage};
  const auto disagree = [&](const std::string& what, const Corner& other) {
    throw KitError(path + ": header gives " + describe(read) + " but " + what + " gives " + describe(other));
  };
  if (!same(read, from_file)) disagree("the file name", from_file);
  if (!same(read, named)) disagree("the name " + header.operating_conditions, named);
  if (!same(read, from_conditions)) disagree("operating_conditions (" + header.operating_conditions + ")", from_conditions);
  if (header.library_name != files.name + "__" + corner)
    throw KitError(path + ": library is named '" + header.library_name + "', expected '" + files.name + "__" + corner + "'");
  return read;
}

}  // namespace

const LibraryCorners& CornerListing::library(const std::string& id) const {
  for (const LibraryCorners& corners : libraries)
    if (corners.id == id) return corners;
  throw KitError("corner listing has no library '" + id + "'");
}

CornerListing list_corners(const Kit& kit) {
  CornerListing listing;
  for (const LibraryFiles* files : {&kit.hd, &kit.hdll}) {
    LibraryCorners corners;
    corners.id = files->id;
    for (const std::string& name : files->shipped_corners()) {
      const std::string path = files->liberty(name);
      ListedCorner listed;
      listed.corner = shipped_corner(*files, name, path);
      listed.file = path;
      corners.shipped.push_back(listed);
    }
    listing.libraries.push_back(std::move(corners));
  }

  // Voltages and temperatures shipped per process, over both libraries
  std::map<std::string, std::set<long>> degrees, centivolts;
  for (const LibraryCorners& corners : listing.libraries)
    for (const ListedCorner& listed : corners.shipped) {
      degrees[listed.corner.process].insert(std::lround(listed.corner.temperature));
      centivolts[listed.corner.process].insert(std::lround(listed.corner.voltage * 100));
    }

  // Missing corners
  for (LibraryCorners& corners : listing.libraries) {
    std::set<Key> own;
    for (const ListedCorner& listed : corners.shipped) own.insert(key(listed.corner));
    for (const auto& [process, temperatures] : degrees)
      for (long temperature : temperatures)
        for (long voltage : centivolts[process]) {
          ListedCorner listed;
          listed.corner = {corner_name(process, temperature, voltage / 100.0), process, double(temperature), voltage / 100.0};
          if (!own.count(key(listed.corner))) corners.missing.push_back(listed);
        }
  }

  // Extrapolation flags and order
  for (LibraryCorners& corners : listing.libraries)
    for (auto* list : {&corners.shipped, &corners.missing}) {
      for (ListedCorner& listed : *list) {
        const std::set<long>& range = centivolts[listed.corner.process];
        listed.reason = extrapolation_reason(listed.corner, *range.begin() / 100.0, *range.rbegin() / 100.0);
        listed.extrapolated = !listed.reason.empty();
      }
      std::sort(list->begin(), list->end(),
                [](const ListedCorner& a, const ListedCorner& b) { return key(a.corner) < key(b.corner); });
    }
  return listing;
}

// REPORTS
std::string format_corners(const CornerListing& listing) {
  std::ostringstream out;
  out << std::left << std::setw(9) << "library" << std::setw(9) << "status" << std::setw(15) << "corner"
      << std::setw(9) << "process" << std::right << std::setw(8) << "temp C" << std::setw(11) << "supply V"
      << "  note\n";
  const auto rows = [&](const LibraryCorners& corners, const std::vector<ListedCorner>& list, const char* status) {
    for (const ListedCorner& listed : list) {
      out << std::left << std::setw(9) << corners.id << std::setw(9) << status << std::setw(15) << listed.corner.name
          << std::setw(9) << listed.corner.process << std::right << std::setw(8) << fixed(listed.corner.temperature, 0)
          << std::setw(11) << fixed(listed.corner.voltage, 2);
      if (listed.extrapolated) out << "  extrapolated: " << listed.reason;
      out << "\n";
    }
  };
  for (const LibraryCorners& corners : listing.libraries) rows(corners, corners.shipped, "shipped");
  for (const LibraryCorners& corners : listing.libraries) rows(corners, corners.missing, "missing");

  out << "\n";
  for (const LibraryCorners& corners : listing.libraries) {
    const auto extrapolated = std::count_if(corners.missing.begin(), corners.missing.end(),
                                            [](const ListedCorner& listed) { return listed.extrapolated; });
    out << corners.id << ": " << corners.shipped.size() << " shipped, " << corners.missing.size() << " missing ("
        << extrapolated << " extrapolated)\n";
  }
  return out.str();
}

nlohmann::json corners_json(const CornerListing& listing) {
  const auto entry = [](const ListedCorner& listed) {
    nlohmann::json item = {{"name", listed.corner.name},
                           {"process", listed.corner.process},
                           {"temperature", listed.corner.temperature},
                           {"voltage", listed.corner.voltage},
                           {"extrapolated", listed.extrapolated}};
    if (!listed.file.empty()) item["file"] = listed.file;
    if (listed.extrapolated) item["reason"] = listed.reason;
    return item;
  };
  nlohmann::json result = nlohmann::json::object();
  for (const LibraryCorners& corners : listing.libraries) {
    nlohmann::json shipped = nlohmann::json::array(), missing = nlohmann::json::array();
    for (const ListedCorner& listed : corners.shipped) shipped.push_back(entry(listed));
    for (const ListedCorner& listed : corners.missing) missing.push_back(entry(listed));
    result[corners.id] = {{"shipped", shipped}, {"missing", missing}};
  }
  return result;
}

}  // namespace fawave::kit
