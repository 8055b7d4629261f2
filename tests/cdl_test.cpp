#include "kit/cdl.h"

#include <gtest/gtest.h>

#include "kit/kit.h"
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

namespace fs = std::filesystem;
using fawave::kit::cdl_file_to_spice;
using fawave::kit::cdl_to_spice;

namespace {

std::string source_root() {
#ifdef FAWAVE_SOURCE_DIR
  return FAWAVE_SOURCE_DIR;
#else
  return ".";
#endif
}

std::string pdk_root() { return fs::path(fawave::kit::default_kit_root()).parent_path().string(); }

std::string hdll_cdl() { return pdk_root() + "/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"; }
std::string models() { return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice"; }
std::string garbled_cdl() { return source_root() + "/tests/cases/cdl/garbled.cdl"; }

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string error_of(const std::string& text, const std::string& cell, const std::string& source) {
  try {
    cdl_to_spice(text, cell, source);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "no error";
}

// DEVICE LISTS
// model, w and l in units of 0.1 nm, count
using DeviceCount = std::map<std::tuple<std::string, long, long>, double>;

long tenth_nm(double um) { return std::lround(um * 1e4); }

double plain_number(const std::string& text) {
  std::size_t used = 0;
  double value = std::stod(text, &used);
  if (used != text.size()) throw std::runtime_error("not a plain number: " + text);
  return value;
}

DeviceCount transistors_in_spice(const std::string& text) {
  DeviceCount devices;
  std::istringstream in(text);
  std::string line;
  std::vector<std::vector<std::string>> cards;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::vector<std::string> tokens;
    std::string word;
    while (words >> word) tokens.push_back(word);
    if (tokens.empty()) continue;
    if (tokens[0] == "+" && !cards.empty()) {
      cards.back().insert(cards.back().end(), tokens.begin() + 1, tokens.end());
    } else {
      cards.push_back(tokens);
    }
  }

  for (const auto& card : cards) {
    if (std::toupper(static_cast<unsigned char>(card[0][0])) != 'X' || card.size() < 6) continue;
    if (card[5].find("fet") == std::string::npos) continue;
    double w = -1, l = -1, m = 1;
    for (std::size_t i = 6; i < card.size(); ++i) {
      std::size_t equals = card[i].find('=');
      if (equals == std::string::npos) continue;
      std::string key = card[i].substr(0, equals);
      double value = plain_number(card[i].substr(equals + 1));
      if (key == "w") w = value;
      if (key == "l") l = value;
      if (key == "m") m = value;
    }
    if (w <= 0 || l <= 0) throw std::runtime_error("transistor without w or l: " + card[0]);
    devices[{card[5], tenth_nm(w), tenth_nm(l)}] += m;
  }
  return devices;
}

DeviceCount devices_in_list(const std::string& path) {
  DeviceCount devices;
  std::istringstream in(read_text(path));
  std::string line;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string model;
    double w = 0, l = 0, count = 0;
    if (!(words >> model >> w >> l >> count)) throw std::runtime_error("garbled line in " + path + ": " + line);
    devices[{model, tenth_nm(w), tenth_nm(l)}] += count;
  }
  return devices;
}

std::string describe(const DeviceCount& devices) {
  std::ostringstream text;
  for (const auto& [kind, count] : devices) {
    text << std::get<0>(kind) << " w=" << std::get<1>(kind) * 1e-4 << " l=" << std::get<2>(kind) * 1e-4
         << " x" << count << "\n";
  }
  return text.str();
}

// NGSPICE
struct SpiceRun {
  int status = -1;
  std::string log;
};

SpiceRun run_ngspice(const std::string& deck_text) {
  std::string pattern = (fs::temp_directory_path() / "cdl_test_XXXXXX").string();
  std::vector<char> folder_name(pattern.begin(), pattern.end());
  folder_name.push_back('\0');
  if (!mkdtemp(folder_name.data())) throw std::runtime_error("cannot make a temporary folder");
  fs::path folder(folder_name.data());

  fs::path deck = folder / "deck.sp";
  fs::path log = folder / "deck.log";
  std::ofstream(deck) << deck_text;

  const char* configured = std::getenv("NGSPICE");
  std::string ngspice = configured && *configured ? configured : "ngspice";
  std::string command = ngspice + " -b " + deck.string() + " > " + log.string() + " 2>&1 < /dev/null";

  SpiceRun run;
  run.status = std::system(command.c_str());
  run.log = fs::exists(log) ? read_text(log.string()) : "";
  fs::remove_all(folder);
  return run;
}

std::vector<std::string> error_lines(const std::string& log) {
  std::vector<std::string> errors;
  std::istringstream in(log);
  std::string line;
  while (std::getline(in, line)) {
    std::string lowered = line;
    std::transform(lowered.begin(), lowered.end(), lowered.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    if (lowered.find("error") != std::string::npos) errors.push_back(line);
  }
  return errors;
}

// reads "v(node) = value" as printed by ngspice's print command
double printed_voltage(const std::string& log, const std::string& node) {
  std::string key = "v(" + node + ") = ";
  std::size_t at = log.find(key);
  if (at == std::string::npos) throw std::runtime_error("ngspice printed no " + key);
  return std::stod(log.substr(at + key.size()));
}

}  // namespace

// CONVERSION RULES
TEST(CdlToSpice, ConvertsCardsAndUnits) {
  const std::string cdl =
      "* comment\n"
      ".SUBCKT cell_a A VGND VNB VPB VPWR Y\n"
      "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\n"
      "MMN0 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 $ inline note\n"
      "* comment between a card and its continuation\n"
      "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
      "M1 Y A VPWR VPB pfet_01v8_hvt w=790000u l=150000u\n"
      "+ ad=2.1725e+11p pd=2.13e+06u\n"
      "MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w = 0.42u l= 0.15u mult=3 m=2\n"
      ".ENDS cell_a\n";

  const std::string expected =
      "* cell_a converted from inline\n"
      ".subckt cell_a A VGND VNB VPB VPWR Y\n"
      "XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\n"
      "XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.21725 pd=2.13\n"
      "XMMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6\n"
      ".ends cell_a\n";

  EXPECT_EQ(cdl_to_spice(cdl, "cell_a", "inline"), expected);
}

TEST(CdlToSpice, DropsSlashFromSubcircuitCalls) {
  const std::string cdl =
      ".SUBCKT outer A VGND VNB VPB VPWR Y\n"
      "XI1 A VGND VNB VPB VPWR Y / inner\n"
      ".ENDS outer\n";
  std::string spice = cdl_to_spice(cdl, "outer", "inline");
  EXPECT_NE(spice.find("\nXI1 A VGND VNB VPB VPWR Y inner\n"), std::string::npos) << spice;
}

TEST(CdlToSpice, PicksTheNamedCellOnly) {
  std::string spice = cdl_file_to_spice(garbled_cdl(), "good_inv");
  EXPECT_NE(spice.find(".subckt good_inv A VGND VNB VPB VPWR Y\n"), std::string::npos) << spice;
  EXPECT_EQ(transistors_in_spice(spice).size(), 2u) << spice;
  EXPECT_EQ(spice.find("three_nodes"), std::string::npos) << spice;
}

// KIT CELL
TEST(CdlToSpice, HdllXnor2MatchesExtraction) {
  ASSERT_TRUE(fs::exists(hdll_cdl())) << "kit CDL missing: " << hdll_cdl();
  std::string spice = cdl_file_to_spice(hdll_cdl(), "sky130_fd_sc_hdll__xnor2_1");

  EXPECT_NE(spice.find("\n.subckt sky130_fd_sc_hdll__xnor2_1 A B VGND VNB VPB VPWR Y\n"), std::string::npos)
      << spice;
  EXPECT_EQ(spice.find("topography"), std::string::npos) << spice;
  EXPECT_EQ(spice.find("mult"), std::string::npos) << spice;

  DeviceCount converted = transistors_in_spice(spice);
  DeviceCount listed = devices_in_list(source_root() + "/tests/cases/cdl/hdll_xnor2_1.devices");
  EXPECT_EQ(converted, listed) << "converted:\n" << describe(converted) << "listed:\n" << describe(listed);

  std::string extracted = source_root() + "/build/extracted/hdll/sky130_fd_sc_hdll__xnor2_1.spice";
  if (fs::exists(extracted)) {
    DeviceCount from_layout = transistors_in_spice(read_text(extracted));
    EXPECT_EQ(converted, from_layout) << "converted:\n" << describe(converted) << "extracted:\n"
                                      << describe(from_layout);
  } else {
    std::cout << "no extraction at " << extracted << ", compared with the committed device list only\n";
  }
}

TEST(CdlToSpice, HdllXnor2SimulatesTruthTable) {
  ASSERT_TRUE(fs::exists(hdll_cdl())) << "kit CDL missing: " << hdll_cdl();
  ASSERT_TRUE(fs::exists(models())) << "kit models missing: " << models();
  std::string spice = cdl_file_to_spice(hdll_cdl(), "sky130_fd_sc_hdll__xnor2_1");

  // ports A B VGND VNB VPB VPWR Y
  const std::string deck =
      "* converted hdll xnor2_1 truth table\n"
      ".lib " + models() + " tt\n" + spice +
      "Vpwr vpwr 0 1.8\n"
      "Vgnd vgnd 0 0\n"
      "X11 vpwr vpwr vgnd vgnd vpwr vpwr y11 sky130_fd_sc_hdll__xnor2_1\n"
      "X10 vpwr vgnd vgnd vgnd vpwr vpwr y10 sky130_fd_sc_hdll__xnor2_1\n"
      ".control\n"
      "op\n"
      "print v(y11) v(y10)\n"
      ".endc\n"
      ".end\n";

  SpiceRun run = run_ngspice(deck);
  ASSERT_EQ(run.status, 0) << "ngspice failed or is missing:\n" << run.log;
  std::vector<std::string> errors = error_lines(run.log);
  ASSERT_TRUE(errors.empty()) << "ngspice reported: " << errors.front() << "\n" << run.log;

  double high = printed_voltage(run.log, "y11");
  double low = printed_voltage(run.log, "y10");
  EXPECT_GT(high, 0.9 * 1.8) << run.log;
  EXPECT_LT(low, 0.1 * 1.8) << run.log;
}

// FAILURES
TEST(CdlToSpice, UnknownCellFails) {
  ASSERT_TRUE(fs::exists(hdll_cdl())) << "kit CDL missing: " << hdll_cdl();
  try {
    cdl_file_to_spice(hdll_cdl(), "sky130_fd_sc_hdll__nokit_1");
    FAIL() << "no error for an unknown cell";
  } catch (const std::runtime_error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("sky130_fd_sc_hdll__nokit_1"), std::string::npos) << message;
    EXPECT_NE(message.find(hdll_cdl()), std::string::npos) << message;
  }
}

TEST(CdlToSpice, MissingFileFails) {
  std::string path = source_root() + "/tests/cases/cdl/nokit.cdl";
  try {
    cdl_file_to_spice(path, "good_inv");
    FAIL() << "no error for a missing file";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
  }
}

struct GarbledCase {
  std::string cell;
  int line;
  std::string reason;
};

TEST(CdlToSpice, GarbledCardsFailNamingTheLine) {
  const std::vector<GarbledCase> cases = {
      {"three_nodes", 12, "needs drain, gate, source, body and a model"},
      {"bad_width", 18, "w=1.0.5 is not a number"},
      {"stray_word", 25, "'normal' is not key=value"},
      {"no_ends", 28, "has no .ENDS"},
      {"with_resistor", 34, "not converted"},
  };
  std::string text = read_text(garbled_cdl());
  for (const GarbledCase& test : cases) {
    std::string message = error_of(text, test.cell, garbled_cdl());
    std::string place = garbled_cdl() + ":" + std::to_string(test.line) + ":";
    EXPECT_EQ(message.rfind(place, 0), 0u) << test.cell << ": " << message;
    EXPECT_NE(message.find(test.reason), std::string::npos) << test.cell << ": " << message;
  }
}

TEST(CdlToSpice, GarbledInlineCardsFail) {
  const std::string header = ".SUBCKT c A Y\n";
  const std::vector<std::pair<std::string, int>> cases = {
      {"+ w=1\n" + header + ".ENDS c\n", 1},
      {header + "M0 Y A 0 0 nfet_01v8 w=0.65 l=0.15 foo=1\n.ENDS c\n", 2},
      {header + "M0 Y A 0 0 nfet_01v8 w=0.65\n.ENDS c\n", 2},
      {header + "M0 Y A 0 0 nfet_01v8 w=0.65 l=0.15 m=0\n.ENDS c\n", 2},
      {header + "M0 Y A 0 0 nfet_01v8 w=0.65 w=0.42 l=0.15\n.ENDS c\n", 2},
      {header + "M0 Y A 0 0 nfet_01v8 w=-0.65 l=0.15\n.ENDS c\n", 2},
      {header + "M0 Y A 0 0 nfet_01v8\n+ w=0.65\n+ l=\n.ENDS c\n", 4},
      {header + ".ENDS c\n" + header + ".ENDS c\n", 3},
  };
  for (const auto& [text, line] : cases) {
    std::string message = error_of(text, "c", "inline");
    EXPECT_EQ(message.rfind("inline:" + std::to_string(line) + ":", 0), 0u) << text << "\n" << message;
  }
}
