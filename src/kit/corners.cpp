#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

namespace fawave::kit {

namespace {

// Model sections a corner name can select, and whether hd and hdll ship Liberty there
const std::vector<std::pair<std::string, bool>> processes = {
    {"tt", true}, {"ss", true}, {"ff", true}, {"sf", false}, {"fs", false}};

// Temperatures outside these are an extrapolation
constexpr double coldest = -40, hottest = 125;

// The kit's thin-oxide 1.8 V devices are rated to 1.95 V and their models are not fitted beyond
constexpr double supply_margin = 0.10;

bool known_process(const std::string& process) {
  return std::any_of(processes.begin(), processes.end(), [&](const auto& entry) { return entry.first == process; });
}

std::string fixed(double value, int digits) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(digits) << value;
  return out.str();
}

// "tt, ss and ff"
std::string spoken(const std::vector<std::string>& words) {
  std::string text;
  for (size_t i = 0; i < words.size(); ++i)
    text += (i == 0 ? "" : i + 1 == words.size() ? " and " : ", ") + words[i];
  return text;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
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
    throw KitError("corner '" + name + "': unknown process '" + corner.process + "'; " + char_processes());
  corner.temperature = std::stoi(match[3].str()) * (match[2].length() ? -1 : 1);
  corner.voltage = std::stoi(match[4].str()) + std::stoi(match[5].str()) / 100.0;
  if (corner.voltage <= 0) throw KitError("corner '" + name + "': supply voltage must be positive");

  // A second spelling would file one point under two names
  const std::string written = corner_name(corner.process, corner.temperature, corner.voltage);
  if (written != name) throw KitError("corner '" + name + "' does not round-trip: write it as " + written);
  return corner;
}

std::string corner_name(const std::string& process, double temperature, double voltage) {
  if (!known_process(process)) throw KitError("unknown process '" + process + "'; " + char_processes());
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

// PROCESSES
bool shipped_process(const std::string& process) {
  return std::any_of(processes.begin(), processes.end(),
                     [&](const auto& entry) { return entry.first == process && entry.second; });
}

std::string char_processes(bool with_unshipped) {
  std::vector<std::string> shipped, models;
  for (const auto& [process, has_library] : processes) (has_library ? shipped : models).push_back(process);
  return "char takes " + spoken(shipped) + ", the model corners that hd and hdll ship Liberty at" +
         (with_unshipped ? "; " + spoken(models) + " are model corners of the kit with no shipped library" : "");
}

std::vector<std::string> model_sections(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw KitError(path + ": cannot open model file");

  static const std::regex transistor("[tsf]{2}");
  std::vector<std::string> sections;
  bool any = false;
  std::string line;
  for (int number = 1; std::getline(in, line); ++number) {
    std::istringstream words(line);
    std::string keyword, word;
    words >> keyword;
    if (lower(keyword) != ".lib") continue;
    std::vector<std::string> rest;
    while (words >> word) rest.push_back(word);

    // ".lib FILE SECTION" calls a section of another file
    if (rest.size() == 2) continue;
    if (rest.size() != 1)
      throw KitError(path + ":" + std::to_string(number) + ": garbled .lib line (expected .lib SECTION)");
    any = true;
    const std::string section = lower(rest.front());
    if (std::regex_match(section, transistor) && std::find(sections.begin(), sections.end(), section) == sections.end())
      sections.push_back(section);
  }
  if (!any) throw KitError(path + ": no .lib section (expected model sections such as .lib tt)");
  if (sections.empty())
    throw KitError(path + ": no .lib section of transistor models (a name of two letters of t, s and f, such as tt)");
  return sections;
}

// EXTRAPOLATION
bool temperature_extrapolated(double temperature) { return temperature < coldest || temperature > hottest; }

double SupplySpan::limit() const { return high * (1 + supply_margin); }

std::string extrapolation_reason(const Corner& corner, const SupplySpan& span) {
  std::vector<std::string> reasons;
  if (temperature_extrapolated(corner.temperature))
    reasons.push_back("temperature " + fixed(corner.temperature, 0) + " C outside " + fixed(coldest, 0) + " to " +
                      fixed(hottest, 0) + " C");
  // Half a millivolt of slack absorbs the two-decimal rounding of corner names
  if (corner.voltage < span.low - 5e-4 || corner.voltage > span.high + 5e-4)
    reasons.push_back("supply " + fixed(corner.voltage, 2) + " V outside " + fixed(span.low, 2) + " to " +
                      fixed(span.high, 2) + " V, the supplies of the hd and hdll headers");
  std::string joined;
  for (const std::string& reason : reasons) joined += (joined.empty() ? "" : " and ") + reason;
  return joined;
}

Corner char_corner(const std::string& name, const CornerListing& listing) {
  Corner corner = parse_corner(name);
  if (!shipped_process(corner.process))
    throw KitError("corner '" + name + "': " + corner.process +
                   " is a model corner of the kit with no shipped library, so no header gives its thresholds and grids; " +
                   char_processes(false));
  if (corner.voltage > listing.supply.limit() + 1e-9)
    throw KitError("corner '" + name + "': supply " + fixed(corner.voltage, 2) + " V is more than " +
                   fixed(supply_margin * 100, 0) + " % above " + fixed(listing.supply.high, 2) +
                   " V, the largest supply of the hd and hdll headers (limit " + fixed(listing.supply.limit(), 3) + " V)");
  corner.extrapolated = extrapolation_reason(corner, listing.supply);
  return corner;
}

// LISTING
namespace {

using Key = std::tuple<size_t, long, long>;  // process order, degrees, centivolts

Key key(const Corner& corner) {
  const auto found = std::find_if(processes.begin(), processes.end(),
                                  [&](const auto& entry) { return entry.first == corner.process; });
  const size_t order = found - processes.begin();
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
Corner shipped_corner(const LibraryFiles& files, const std::string& corner, const std::string& path, Header& header) {
  liberty::Group library;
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
  listing.models = kit.models;
  listing.model_sections = model_sections(kit.models);

  // SHIPPED
  for (const LibraryFiles* files : {&kit.hd, &kit.hdll}) {
    LibraryCorners corners;
    corners.id = files->id;
    for (const std::string& name : files->shipped_corners()) {
      const std::string path = files->liberty(name);
      ListedCorner listed;
      listed.corner = shipped_corner(*files, name, path, listed.header);
      listed.file = path;
      const std::string& process = listed.corner.process;
      if (!shipped_process(process)) throw KitError(path + ": header names model corner " + process + "; " + char_processes());
      if (std::find(listing.model_sections.begin(), listing.model_sections.end(), process) == listing.model_sections.end())
        throw KitError(kit.models + ": no .lib section '" + process + "', which " + path + " names");
      corners.shipped.push_back(listed);
    }
    listing.libraries.push_back(std::move(corners));
  }

  // VALUES THE HEADERS NAME
  std::set<std::string> named;
  std::set<long> all_degrees, all_centivolts;
  std::map<std::string, std::set<long>> degrees, centivolts;
  for (const LibraryCorners& corners : listing.libraries)
    for (const ListedCorner& listed : corners.shipped) {
      const long temperature = std::lround(listed.corner.temperature), voltage = std::lround(listed.corner.voltage * 100);
      named.insert(listed.corner.process);
      all_degrees.insert(temperature);
      all_centivolts.insert(voltage);
      degrees[listed.corner.process].insert(temperature);
      centivolts[listed.corner.process].insert(voltage);
    }
  listing.supply = {*all_centivolts.begin() / 100.0, *all_centivolts.rbegin() / 100.0};
  for (const std::string& section : listing.model_sections)
    if (!named.count(section)) listing.unshipped.push_back(section);

  // MISSING
  for (LibraryCorners& corners : listing.libraries) {
    std::set<Key> own;
    for (const ListedCorner& listed : corners.shipped) own.insert(key(listed.corner));
    for (const std::string& process : named)
      for (long temperature : all_degrees)
        for (long voltage : all_centivolts) {
          ListedCorner listed;
          listed.corner = {corner_name(process, temperature, voltage / 100.0), process, double(temperature), voltage / 100.0};
          if (!own.count(key(listed.corner))) corners.missing.push_back(listed);
        }
  }

  // FLAGS AND ORDER
  for (LibraryCorners& corners : listing.libraries)
    for (auto* list : {&corners.shipped, &corners.missing}) {
      for (ListedCorner& listed : *list) {
        const std::string& process = listed.corner.process;
        listed.inside = degrees[process].count(std::lround(listed.corner.temperature)) &&
                        centivolts[process].count(std::lround(listed.corner.voltage * 100));
        listed.corner.extrapolated = extrapolation_reason(listed.corner, listing.supply);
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
      << "  " << std::left << std::setw(9) << "span" << "note\n";
  const auto rows = [&](const LibraryCorners& corners, const std::vector<ListedCorner>& list, const char* status) {
    for (const ListedCorner& listed : list) {
      std::ostringstream row;
      row << std::left << std::setw(9) << corners.id << std::setw(9) << status << std::setw(15) << listed.corner.name
          << std::setw(9) << listed.corner.process << std::right << std::setw(8) << fixed(listed.corner.temperature, 0)
          << std::setw(11) << fixed(listed.corner.voltage, 2) << "  " << std::left << std::setw(9)
          << (listed.inside ? "inside" : "outside");
      if (!listed.corner.extrapolated.empty()) row << "extrapolated: " << listed.corner.extrapolated;
      std::string text = row.str();
      out << text.erase(text.find_last_not_of(' ') + 1) << "\n";
    }
  };
  for (const LibraryCorners& corners : listing.libraries) rows(corners, corners.shipped, "shipped");
  for (const LibraryCorners& corners : listing.libraries) rows(corners, corners.missing, "missing");

  out << "\nmodel corners with no shipped library: " << (listing.unshipped.empty() ? "none" : spoken(listing.unshipped))
      << " (sections of " << listing.models << " that no hd or hdll header names)\n\n";
  for (const LibraryCorners& corners : listing.libraries) {
    const auto count = [&](bool (*test)(const ListedCorner&)) {
      return std::count_if(corners.missing.begin(), corners.missing.end(), test);
    };
    const auto inside = count([](const ListedCorner& listed) { return listed.inside; });
    const auto extrapolated = count([](const ListedCorner& listed) { return !listed.corner.extrapolated.empty(); });
    out << corners.id << ": " << corners.shipped.size() << " shipped, " << corners.missing.size() << " missing, "
        << inside << " inside and " << corners.missing.size() - inside << " outside the span of their model corner, "
        << extrapolated << " extrapolated\n";
  }
  out << "span: the supplies and temperatures the headers ship for the model corner; extrapolated: temperature outside "
      << fixed(coldest, 0) << " to " << fixed(hottest, 0) << " C or supply outside " << fixed(listing.supply.low, 2) << " to " << fixed(listing.supply.high, 2) << " V; char refuses a supply above "
      << fixed(listing.supply.limit(), 3) << " V\n";
  return out.str();
}

nlohmann::json corners_json(const CornerListing& listing) {
  const auto entry = [](const ListedCorner& listed) {
    nlohmann::json item = {{"name", listed.corner.name},
                           {"process", listed.corner.process},
                           {"temperature", listed.corner.temperature},
                           {"voltage", listed.corner.voltage},
                           {"inside", listed.inside},
                           {"extrapolated", listed.corner.extrapolated}};
    if (!listed.file.empty()) item["file"] = listed.file;
    return item;
  };
  nlohmann::json result = nlohmann::json::object();
  for (const LibraryCorners& corners : listing.libraries) {
    nlohmann::json shipped = nlohmann::json::array(), missing = nlohmann::json::array();
    for (const ListedCorner& listed : corners.shipped) shipped.push_back(entry(listed));
    for (const ListedCorner& listed : corners.missing) missing.push_back(entry(listed));
    result[corners.id] = {{"shipped", shipped}, {"missing", missing}};
  }
  result["models"] = {{"file", listing.models}, {"sections", listing.model_sections}, {"unshipped", listing.unshipped}};
  result["supply"] = {{"low", listing.supply.low}, {"high", listing.supply.high}, {"limit", listing.supply.limit()}};
  result["temperature"] = {{"low", coldest}, {"high", hottest}};
  return result;
}

}  // namespace fawave::kit
