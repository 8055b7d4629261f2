#include "kit/kit.h"

#include <gtest/gtest.h>
#include <zlib.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <string>

#include <unistd.h>

#include "char/characterise.h"
#include "liberty/writer.h"

namespace fawave::kit {
namespace {

namespace fs = std::filesystem;

std::string case_file(const std::string& name) {
#ifdef FAWAVE_SOURCE_DIR
  return std::string(FAWAVE_SOURCE_DIR) + "/tests/cases/" + name;
#else
  return "tests/cases/" + name;
#endif
}

// The installed kit must be present; locate() throws and fails the test when it is not
std::string kit_root() { return default_kit_root(); }

const Kit& installed() {
  static const Kit kit = Kit::locate(kit_root());
  return kit;
}

template <typename Call>
std::string kit_error(Call call) {
  try {
    call();
  } catch (const KitError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no KitError thrown";
  return {};
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::set<std::string> names(const std::vector<ListedCorner>& corners) {
  std::set<std::string> result;
  for (const ListedCorner& listed : corners) result.insert(listed.corner.name);
  return result;
}

// CORNER NAMES
TEST(KitCorners, ParsesNames) {
  const Corner typical = parse_corner("tt_025C_1v80");
  EXPECT_EQ(typical.name, "tt_025C_1v80");
  EXPECT_EQ(typical.process, "tt");
  EXPECT_DOUBLE_EQ(typical.temperature, 25);
  EXPECT_DOUBLE_EQ(typical.voltage, 1.80);

  const Corner slow = parse_corner("ss_n40C_1v44");
  EXPECT_EQ(slow.process, "ss");
  EXPECT_DOUBLE_EQ(slow.temperature, -40);
  EXPECT_DOUBLE_EQ(slow.voltage, 1.44);

  const Corner skewed = parse_corner("fs_100C_1v95");
  EXPECT_EQ(skewed.process, "fs");
  EXPECT_DOUBLE_EQ(skewed.temperature, 100);
  EXPECT_DOUBLE_EQ(skewed.voltage, 1.95);
}

TEST(KitCorners, UnknownProcessFails) {
  const std::string message = kit_error([] { parse_corner("nokit_025C_1v80"); });
  EXPECT_TRUE(contains(message, "corner 'nokit_025C_1v80': unknown process 'nokit'; " + char_processes())) << message;
  EXPECT_EQ(char_processes(),
            "char takes tt, ss and ff, the model corners that hd and hdll ship Liberty at; "
            "sf and fs are model corners of the kit with no shipped library");
  EXPECT_TRUE(contains(kit_error([] { corner_name("nokit", 25, 1.8); }), "unknown process 'nokit'; char takes tt, ss and ff"));
}

TEST(KitCorners, ProcessesThatCharTakes) {
  for (const std::string process : {"tt", "ss", "ff"}) EXPECT_TRUE(shipped_process(process)) << process;
  for (const std::string process : {"sf", "fs", "nokit", ""}) EXPECT_FALSE(shipped_process(process)) << process;
}

TEST(KitCorners, GarbledNamesFail) {
  for (const std::string garbled : {"", "tt", "tt_025C", "tt_025_1v80", "tt_025C_1.80", "tt_025C_1v8", "tt_25C1v80",
                                    "tt_m40C_1v80", "tt_025C_1v80_ccsnoise", "tt__025C_1v80", "tt_025C_0v00", " tt_025C_1v80"})
    EXPECT_THROW(parse_corner(garbled), KitError) << garbled;
}

TEST(KitCorners, NamesRoundTrip) {
  EXPECT_EQ(corner_name("tt", 25, 1.8), "tt_025C_1v80");
  EXPECT_EQ(corner_name("ss", -40, 1.44), "ss_n40C_1v44");
  EXPECT_EQ(corner_name("ff", 100, 1.95), "ff_100C_1v95");
  EXPECT_EQ(corner_name("ss", 0, 1.6), "ss_000C_1v60");
  for (const std::string name : {"tt_025C_1v80", "ss_n40C_1v28", "ff_100C_1v56", "sf_125C_1v62", "tt_n100C_1v80"}) {
    const Corner corner = parse_corner(name);
    EXPECT_EQ(corner_name(corner.process, corner.temperature, corner.voltage), name);
  }
}

// A second spelling of a point is refused with the one that corner_name writes
TEST(KitCorners, NameThatDoesNotRoundTripFails) {
  for (const auto& [name, written] : {std::pair{"tt_25C_1v80", "tt_025C_1v80"}, std::pair{"tt_n040C_1v80", "tt_n40C_1v80"},
                                      std::pair{"ss_n00C_1v60", "ss_000C_1v60"}}) {
    const std::string message = kit_error([&] { parse_corner(name); });
    EXPECT_EQ(message, std::string("corner '") + name + "' does not round-trip: write it as " + written);
  }
}

TEST(KitCorners, TemperatureLimits) {
  EXPECT_TRUE(temperature_extrapolated(-41));
  EXPECT_TRUE(temperature_extrapolated(126));
  EXPECT_FALSE(temperature_extrapolated(-40));
  EXPECT_FALSE(temperature_extrapolated(125));
  EXPECT_FALSE(temperature_extrapolated(25));
}

TEST(KitCorners, ExtrapolationReasons) {
  const SupplySpan span{1.28, 1.95};
  for (const std::string inside : {"ss_n40C_1v28", "ss_125C_1v95", "tt_025C_1v80", "ff_n40C_1v95", "tt_125C_1v28"})
    EXPECT_EQ(extrapolation_reason(parse_corner(inside), span), "") << inside;
  EXPECT_EQ(extrapolation_reason(parse_corner("ss_n41C_1v44"), span), "temperature -41 C outside -40 to 125 C");
  EXPECT_EQ(extrapolation_reason(parse_corner("ss_126C_1v44"), span), "temperature 126 C outside -40 to 125 C");
  EXPECT_EQ(extrapolation_reason(parse_corner("ss_025C_1v27"), span),
            "supply 1.27 V outside 1.28 to 1.95 V, the supplies of the hd and hdll headers");
  EXPECT_EQ(extrapolation_reason(parse_corner("ff_025C_1v96"), span),
            "supply 1.96 V outside 1.28 to 1.95 V, the supplies of the hd and hdll headers");
  EXPECT_EQ(extrapolation_reason(parse_corner("ff_n41C_1v97"), span),
            "temperature -41 C outside -40 to 125 C and supply 1.97 V outside 1.28 to 1.95 V, the supplies of the hd and "
            "hdll headers");
}

TEST(KitCorners, SupplyLimitTenPercentOverTheHighest) {
  EXPECT_NEAR((SupplySpan{1.28, 1.95}.limit()), 2.145, 1e-12);
  EXPECT_NEAR((SupplySpan{1.40, 1.80}.limit()), 1.98, 1e-12);
}

// MODEL FILE
TEST(KitModels, TransistorSectionsInFileOrder) {
  EXPECT_EQ(model_sections(case_file("kit/models_sections.spice")), (std::vector<std::string>{"tt", "sf", "ff", "ss", "fs"}));
  EXPECT_EQ(model_sections(case_file("kit/models_tt_only.spice")), (std::vector<std::string>{"tt"}));
}

TEST(KitModels, FileWithoutSectionFails) {
  const std::string none = case_file("kit/models_no_section.spice");
  EXPECT_EQ(kit_error([&] { model_sections(none); }), none + ": no .lib section (expected model sections such as .lib tt)");

  const std::string resistors = case_file("kit/models_no_transistor.spice");
  EXPECT_EQ(kit_error([&] { model_sections(resistors); }),
            resistors + ": no .lib section of transistor models (a name of two letters of t, s and f, such as tt)");

  const std::string garbled = case_file("kit/models_garbled_lib.spice");
  EXPECT_EQ(kit_error([&] { model_sections(garbled); }), garbled + ":6: garbled .lib line (expected .lib SECTION)");

  const std::string missing = case_file("kit/no_such_models.spice");
  EXPECT_EQ(kit_error([&] { model_sections(missing); }), missing + ": cannot open model file");
}

// HEADER ON TEST CASES
TEST(KitHeader, SmallCaseUnitsAndThresholds) {
  const std::string path = case_file("liberty/small.lib");
  const Header header = read_header(liberty::parse_file_cells(path, {}), path);
  EXPECT_EQ(header.file, path);
  EXPECT_EQ(header.library_name, "small_tt_025C_1v80");
  EXPECT_EQ(header.time_unit, "10ps");
  EXPECT_DOUBLE_EQ(header.time_scale, 1e-11);
  EXPECT_EQ(header.capacitive_unit, "ff");
  EXPECT_DOUBLE_EQ(header.capacitive_scale, 1);
  EXPECT_DOUBLE_EQ(header.cap_scale, 1e-15);
  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 55);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 45);
  EXPECT_DOUBLE_EQ(header.output_threshold_rise, 60);
  EXPECT_DOUBLE_EQ(header.output_threshold_fall, 40);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 30);
  EXPECT_DOUBLE_EQ(header.slew_lower_fall, 10);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 70);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90);
  EXPECT_DOUBLE_EQ(header.slew_derate, 0.6);
  EXPECT_EQ(header.operating_conditions, "tt_025C_1v80");
  EXPECT_EQ(header.voltage_map, (std::map<std::string, double>{{"VGND", 0.0}, {"VPWR", 1.8}}));
}

// the units that printed figures carry, from the header and never from a constant
TEST(KitHeader, PrintedUnits) {
  const std::string path = case_file("liberty/small.lib");
  Header header = read_header(liberty::parse_file_cells(path, {}), path);
  EXPECT_EQ(time_label(header), "10ps");
  EXPECT_EQ(capacitance_label(header), "fF");

  const CornerListing listing = list_corners(installed());
  const auto& shipped = listing.library("hdll").shipped;
  ASSERT_FALSE(shipped.empty());
  EXPECT_EQ(time_label(shipped.front().header), "ns");
  EXPECT_EQ(capacitance_label(shipped.front().header), "pF");

  header.time_unit = "1PS";
  EXPECT_EQ(time_label(header), "ps");
  header.capacitive_scale = 1000;
  EXPECT_EQ(capacitance_label(header), "1000fF");
  header.time_unit = "";
  EXPECT_EQ(kit_error([&] { time_label(header); }), path + ": time_unit '' is not a time such as 1ns");
}

TEST(KitHeader, GarbledHeaderNamesFile) {
  const std::string path = case_file("liberty/garbled_header.lib");
  const std::string message = kit_error([&] { read_header(liberty::parse_file(path), path); });
  EXPECT_EQ(message.rfind(path + ": ", 0), 0u) << message;
  EXPECT_TRUE(contains(message, "line 18: 'slew_derate_from_library' value 'fast' is not a number")) << message;
}

TEST(KitHeader, MissingFileNamed) {
  const std::string path = case_file("liberty/no_such_header.lib");
  try {
    read_header(liberty::parse_file(path), path);
    ADD_FAILURE() << "no error for a missing file";
  } catch (const liberty::ParseError& error) {
    EXPECT_TRUE(contains(error.what(), path)) << error.what();
  }
  const std::string message = kit_error([] { installed().hdll.liberty("ss_100C_1v40"); });
  EXPECT_TRUE(contains(message, "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_100C_1v40.lib")) << message;
}

// Each variant of the small header is broken in one place, just past its limit
TEST(KitHeader, BrokenValuesFail) {
  const std::string good = liberty::read_text(case_file("liberty/small.lib"));
  const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
      {"    nom_voltage : 1.8;\n", "", "has no attribute 'nom_voltage'"},
      {"time_unit : \"10ps\"", "time_unit : \"10xs\"", "time_unit '10xs' is not a time"},
      {"time_unit : \"10ps\"", "time_unit : \"ps\"", "time_unit 'ps' is not a time"},
      {"voltage_unit : \"1V\"", "voltage_unit : \"1W\"", "voltage_unit '1W'"},
      {"capacitive_load_unit(1, \"ff\")", "capacitive_load_unit(1, \"pound\")", "is not a capacitance unit"},
      {"capacitive_load_unit(1, \"ff\")", "capacitive_load_unit(0, \"ff\")", "is not a capacitance unit"},
      {"capacitive_load_unit(1, \"ff\")", "capacitive_load_unit(\"ff\")", "needs a scale and a unit"},
      {"input_threshold_pct_rise : 55.0", "input_threshold_pct_rise : 100.0", "expected between 0 and 100"},
      {"input_threshold_pct_rise : 55.0", "input_threshold_pct_rise : 0", "expected between 0 and 100"},
      {"slew_lower_threshold_pct_rise : 30.0", "slew_lower_threshold_pct_rise : 70.0", "slew lower thresholds"},
      {"slew_derate_from_library : 0.6", "slew_derate_from_library : 0", "must be positive"},
      {"nom_voltage : 1.8", "nom_voltage : 1.8V", "'nom_voltage' value '1.8V' is not a number"},
      {"default_operating_conditions : \"tt_025C_1v80\"", "default_operating_conditions : \"tt_100C_1v80\"",
       "names no operating_conditions group"},
      {"voltage_map(\"VPWR\", 1.8)", "voltage_map(\"VPWR\", high)", "'voltage_map' value 'high' is not a number"},
  };
  for (const auto& [from, to, expected] : cases) {
    std::string text = good;
    ASSERT_NE(text.find(from), std::string::npos) << from;
    text.replace(text.find(from), from.size(), to);
    const std::string message = kit_error([&] { read_header(liberty::parse_text(text, "variant.lib"), "variant.lib"); });
    EXPECT_EQ(message.rfind("variant.lib: ", 0), 0u) << message;
    EXPECT_TRUE(contains(message, expected)) << message << "\nexpected: " << expected;
  }
}

// CELL SHAPE ON TEST CASES
TEST(KitCellShape, SmallCaseTablesAndFallbacks) {
  const std::string path = case_file("liberty/small.lib");
  const liberty::Group library = liberty::parse_file(path);

  const CellShape xnor = read_cell_shape(library, "small__xnor2_1", path);
  EXPECT_DOUBLE_EQ(xnor.area, 8.7584);
  EXPECT_EQ(xnor.footprint, "small__xnor2");
  EXPECT_EQ(xnor.pg_pins, (std::vector<std::string>{"VGND", "VPWR"}));
  EXPECT_EQ(xnor.pg_type.at("VPWR"), "primary_power");
  EXPECT_EQ(xnor.pg_voltage.at("VGND"), "VGND");
  ASSERT_EQ(xnor.pins.size(), 3u);
  EXPECT_EQ(xnor.pins[0].name, "A");
  EXPECT_EQ(xnor.pins[0].direction, "input");
  EXPECT_EQ(xnor.pins[2].function, "(!A&!B) | (A&B)");
  EXPECT_TRUE(xnor.uses_when);

  const std::vector<TimingGroupShape>& arcs = xnor.pins[2].timing;
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].when, "!B");
  EXPECT_EQ(arcs[0].timing_sense, "negative_unate");
  EXPECT_EQ(arcs[0].index_1, (std::vector<double>{0.02, 0.2, 2.0}));  // cell_rise ahead of fall_transition
  EXPECT_EQ(arcs[0].index_2, (std::vector<double>{0.25, 2.5}));
  EXPECT_EQ(arcs[1].related_pin, "B");
  EXPECT_EQ(arcs[1].timing_type, "combinational");
  EXPECT_EQ(arcs[1].when, "");
  EXPECT_EQ(arcs[1].template_name, "del_1_3_2");
  EXPECT_EQ(arcs[1].index_1, (std::vector<double>{0.01, 0.1, 1.0}));  // from the template
  EXPECT_EQ(arcs[1].index_2, (std::vector<double>{0.5, 5.0}));

  const CellShape einvp = read_cell_shape(library, "small__einvp_2", path);
  EXPECT_FALSE(einvp.uses_when);
  ASSERT_EQ(einvp.pins.size(), 3u);
  EXPECT_EQ(einvp.pins[2].three_state, "(!TE)");
  ASSERT_EQ(einvp.pins[2].timing.size(), 1u);
  EXPECT_EQ(einvp.pins[2].timing[0].timing_type, "three_state_disable");
  EXPECT_EQ(einvp.pins[2].timing[0].index_1, (std::vector<double>{0.03, 0.3, 3.0}));
  EXPECT_EQ(einvp.pins[2].timing[0].index_2, (std::vector<double>{0.5, 5.0}));
}

TEST(KitCellShape, MissingCellAndGarbledIndexFail) {
  const std::string path = case_file("liberty/small.lib");
  const liberty::Group library = liberty::parse_file(path);
  EXPECT_TRUE(contains(kit_error([&] { read_cell_shape(library, "small__nokit_1", path); }), path + ": no cell 'small__nokit_1'"));

  std::string text = liberty::read_text(path);
  text.replace(text.find("0.02, 0.2, 2.0"), 14, "0.02, 0.2, x");
  const std::string message =
      kit_error([&] { read_cell_shape(liberty::parse_text(text, "variant.lib"), "small__xnor2_1", "variant.lib"); });
  EXPECT_TRUE(contains(message, "variant.lib: line 80: 'index_1'")) << message;
}

// PAIRS FILE
TEST(KitPairs, ReadsNamesAndSkipsComments) {
  EXPECT_EQ(read_pairs(case_file("kit/pairs_good.txt")), (std::vector<std::string>{"xnor2_1", "a21oi_1", "nand2_8"}));
}

TEST(KitPairs, GarbledLineNamesLine) {
  const std::string path = case_file("kit/pairs_garbled.txt");
  const std::string message = kit_error([&] { read_pairs(path); });
  EXPECT_EQ(message.rfind(path + ":3: garbled base name 'xnor2 _1'", 0), 0u) << message;
}

// a full cell name is refused, naming its line and its base name
TEST(KitPairs, FullCellNameNamesLineAndBaseName) {
  const std::string path = case_file("messages/pairs_full_name.txt");
  EXPECT_EQ(kit_error([&] { read_pairs(path); }),
            path + ":3: the pairs file takes base names such as inv_1, not the full cell name sky130_fd_sc_nokit__inv_1");
}

TEST(KitPairs, MissingFileNamed) {
  const std::string path = case_file("kit/no_such_pairs.txt");
  EXPECT_TRUE(contains(kit_error([&] { read_pairs(path); }), path));
}

// INSTALLED KIT
TEST(KitInstalled, LocatesEveryPiece) {
  const Kit& kit = installed();
  EXPECT_TRUE(fs::is_regular_file(kit.models));
  EXPECT_TRUE(fs::is_regular_file(kit.magicrc));
  for (const LibraryFiles* files : {&kit.hd, &kit.hdll}) {
    EXPECT_TRUE(fs::is_regular_file(files->cdl)) << files->cdl;
    EXPECT_TRUE(fs::is_regular_file(files->gds)) << files->gds;
  }
  EXPECT_TRUE(fs::is_directory(kit.hd.mag_dir));
  EXPECT_TRUE(fs::is_regular_file(kit.hd.spice));
  EXPECT_EQ(&kit.library("hdll"), &kit.hdll);
  EXPECT_THROW(kit.library("nokit"), KitError);

  // ccsnoise variants are not corners of their own
  const std::vector<std::string> hd = kit.hd.shipped_corners();
  EXPECT_EQ(hd.size(), 16u);
  EXPECT_TRUE(std::is_sorted(hd.begin(), hd.end()));
  EXPECT_EQ(kit.hdll.shipped_corners(), (std::vector<std::string>{"ff_100C_1v95", "ss_n40C_1v44", "tt_025C_1v80"}));
  EXPECT_EQ(fs::path(kit.hdll.liberty("tt_025C_1v80")).filename(), "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz");
}

TEST(KitInstalled, TtHeadersMatchShippedValues) {
  for (const auto& [id, derate] : {std::pair{"hd", 1.0}, std::pair{"hdll", 0.75}}) {
    const std::string path = installed().library(id).liberty("tt_025C_1v80");
    const Header header = read_header(liberty::parse_file_cells(path, {}), path);
    EXPECT_DOUBLE_EQ(header.slew_derate, derate) << id;
    for (double threshold : {header.input_threshold_rise, header.input_threshold_fall, header.output_threshold_rise,
                             header.output_threshold_fall})
      EXPECT_DOUBLE_EQ(threshold, 50) << id;
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 20) << id;
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 20) << id;
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 80) << id;
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 80) << id;
    EXPECT_DOUBLE_EQ(header.time_scale, 1e-9) << id;
    EXPECT_DOUBLE_EQ(header.cap_scale, 1e-12) << id;
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8) << id;
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25) << id;
    EXPECT_EQ(header.operating_conditions, "tt_025C_1v80") << id;
    EXPECT_DOUBLE_EQ(header.voltage_map.at("VPWR"), 1.8) << id;
    EXPECT_DOUBLE_EQ(header.voltage_map.at("VGND"), 0.0) << id;
  }
}

TEST(KitInstalled, Xnor2TimingGroups) {
  for (const std::string id : {"hd", "hdll"}) {
    const LibraryFiles& files = installed().library(id);
    const std::string cell = files.name + "__xnor2_1";
    const std::string path = files.liberty("tt_025C_1v80");
    const CellShape shape = read_cell_shape(liberty::parse_file_cells(path, {cell}), cell, path);
    EXPECT_DOUBLE_EQ(shape.area, id == "hd" ? 8.7584 : 10.0096);
    EXPECT_EQ(shape.pg_pins, (std::vector<std::string>{"VGND", "VNB", "VPB", "VPWR"}));
    ASSERT_EQ(shape.pins.size(), 3u);
    const PinShape& output = shape.pins[2];
    EXPECT_EQ(output.name, "Y");
    EXPECT_EQ(output.direction, "output");
    ASSERT_EQ(output.timing.size(), 4u) << id;
    EXPECT_EQ(shape.uses_when, id == "hdll");
    for (const TimingGroupShape& arc : output.timing) {
      EXPECT_EQ(arc.when.empty(), id == "hd") << id << " " << arc.related_pin << " " << arc.when;
      EXPECT_EQ(arc.timing_type, "combinational");
      EXPECT_EQ(arc.template_name, "del_1_7_7");
      ASSERT_EQ(arc.index_1.size(), 7u);
      ASSERT_EQ(arc.index_2.size(), 7u);
      EXPECT_DOUBLE_EQ(arc.index_1.front(), 0.01);
      EXPECT_DOUBLE_EQ(arc.index_1.back(), 1.5);
    }
    EXPECT_EQ(output.timing[0].related_pin, "A");
    EXPECT_EQ(output.timing[3].related_pin, "B");
  }
}

const CornerListing& installed_listing() {
  static const CornerListing listing = list_corners(installed());
  return listing;
}

std::set<std::string> inside_names(const std::vector<ListedCorner>& corners) {
  std::set<std::string> result;
  for (const ListedCorner& listed : corners)
    if (listed.inside) result.insert(listed.corner.name);
  return result;
}

// 3 model corners x 10 supplies x 3 temperatures named by the headers, less each library's own
TEST(KitInstalled, CornerListing) {
  const CornerListing& listing = installed_listing();
  const LibraryCorners& hd = listing.library("hd");
  const LibraryCorners& hdll = listing.library("hdll");
  EXPECT_EQ(hd.shipped.size(), 16u);
  EXPECT_EQ(names(hdll.shipped), (std::set<std::string>{"ff_100C_1v95", "ss_n40C_1v44", "tt_025C_1v80"}));
  EXPECT_EQ(hd.missing.size(), 74u);
  EXPECT_EQ(hdll.missing.size(), 87u);
  EXPECT_DOUBLE_EQ(listing.supply.low, 1.28);
  EXPECT_DOUBLE_EQ(listing.supply.high, 1.95);

  const std::set<std::string> hdll_inside = {
      "tt_100C_1v80",
      "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v60", "ss_n40C_1v76",
      "ss_100C_1v28", "ss_100C_1v35", "ss_100C_1v40", "ss_100C_1v44", "ss_100C_1v60", "ss_100C_1v76",
      "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
      "ff_100C_1v56", "ff_100C_1v65", "ff_100C_1v76"};
  EXPECT_EQ(inside_names(hdll.missing), hdll_inside);
  EXPECT_EQ(inside_names(hd.missing), (std::set<std::string>{"ss_100C_1v28", "ss_100C_1v35", "ss_100C_1v44",
                                                             "ss_100C_1v76", "ff_100C_1v56", "ff_100C_1v76"}));
  for (const LibraryCorners* corners : {&hd, &hdll}) {
    for (const ListedCorner& listed : corners->shipped) EXPECT_TRUE(listed.inside) << listed.corner.name;
    for (const auto* list : {&corners->shipped, &corners->missing})
      for (const ListedCorner& listed : *list) EXPECT_EQ(listed.corner.extrapolated, "") << listed.corner.name;
  }
  EXPECT_EQ(names(hd.missing).count("tt_n40C_1v28"), 1u);
  EXPECT_EQ(names(hd.missing).count("tt_100C_1v80"), 0u);
  EXPECT_EQ(names(hdll.missing).count("ff_100C_1v95"), 0u);

  // sf and fs are transistor sections of the models that no header names
  EXPECT_EQ(listing.model_sections, (std::vector<std::string>{"tt", "sf", "ff", "ss", "fs"}));
  EXPECT_EQ(listing.unshipped, (std::vector<std::string>{"sf", "fs"}));
  for (const std::string& process : listing.unshipped) EXPECT_FALSE(shipped_process(process)) << process;

  const std::string table = format_corners(listing);
  EXPECT_TRUE(contains(table, "hd: 16 shipped, 74 missing, 6 inside and 68 outside the span of their model corner, 0 extrapolated"))
      << table;
  EXPECT_TRUE(contains(table, "hdll: 3 shipped, 87 missing, 19 inside and 68 outside the span of their model corner, 0 extrapolated"))
      << table;
  EXPECT_TRUE(contains(table, "model corners with no shipped library: sf and fs (sections of " + installed().models)) << table;
  EXPECT_TRUE(contains(table, "supply outside 1.28 to 1.95 V; char refuses a supply above 2.145 V")) << table;
  EXPECT_TRUE(contains(table, "hdll     missing  tt_100C_1v80   tt            100       1.80  inside\n")) << table;
  EXPECT_TRUE(contains(table, "hdll     missing  tt_025C_1v28   tt             25       1.28  outside\n")) << table;
  EXPECT_LT(table.find("hdll     shipped  tt_025C_1v80"), table.find("hd       missing  ss_100C_1v28")) << table;

  const nlohmann::json json = corners_json(listing);
  EXPECT_EQ(json["hdll"]["missing"].size(), 87u);
  EXPECT_EQ(json["hd"]["shipped"].size(), 16u);
  size_t inside = 0;
  for (const auto& entry : json["hdll"]["missing"]) inside += entry["inside"].get<bool>();
  EXPECT_EQ(inside, 19u);
  EXPECT_EQ(json["hdll"]["missing"][0]["name"], "tt_n40C_1v28");
  EXPECT_EQ(json["hdll"]["missing"][0]["inside"], false);
  EXPECT_EQ(json["hdll"]["missing"][0]["extrapolated"], "");
  EXPECT_EQ(json["models"]["unshipped"], (nlohmann::json{"sf", "fs"}));
  EXPECT_DOUBLE_EQ(json["supply"]["limit"].get<double>(), (SupplySpan{1.28, 1.95}.limit()));
}

// char's corners: flags just past each limit of the kit, the supply limit on both sides, refusals
TEST(KitInstalled, CharCorners) {
  const CornerListing& listing = installed_listing();
  for (const std::string inside : {"tt_125C_1v80", "tt_n40C_1v80", "ss_025C_1v28", "ff_025C_1v95", "ss_100C_1v60"})
    EXPECT_EQ(char_corner(inside, listing).extrapolated, "") << inside;
  const std::string span = " outside 1.28 to 1.95 V, the supplies of the hd and hdll headers";
  EXPECT_EQ(char_corner("tt_126C_1v80", listing).extrapolated, "temperature 126 C outside -40 to 125 C");
  EXPECT_EQ(char_corner("tt_n41C_1v80", listing).extrapolated, "temperature -41 C outside -40 to 125 C");
  EXPECT_EQ(char_corner("ss_025C_1v27", listing).extrapolated, "supply 1.27 V" + span);
  EXPECT_EQ(char_corner("ff_025C_1v96", listing).extrapolated, "supply 1.96 V" + span);
  EXPECT_EQ(char_corner("tt_025C_2v14", listing).extrapolated, "supply 2.14 V" + span);
  EXPECT_EQ(char_corner("tt_025C_0v10", listing).extrapolated, "supply 0.10 V" + span);
  EXPECT_EQ(char_corner("tt_150C_1v80", listing).extrapolated, "temperature 150 C outside -40 to 125 C");

  for (const std::string name : {"tt_025C_2v15", "tt_025C_9v99"}) {
    const std::string message = kit_error([&] { char_corner(name, listing); });
    EXPECT_TRUE(contains(message, "corner '" + name + "': supply " + name.substr(8, 1) + "." + name.substr(10) +
                                      " V is more than 10 % above 1.95 V, the largest supply of the hd and hdll headers "
                                      "(limit 2.145 V)"))
        << message;
  }
  for (const std::string process : {"sf", "fs"}) {
    const std::string message = kit_error([&] { char_corner(process + "_025C_1v80", listing); });
    EXPECT_EQ(message, "corner '" + process + "_025C_1v80': " + process +
                           " is a model corner of the kit with no shipped library, so no header gives its thresholds "
                           "and grids; " + char_processes(false));
  }
  EXPECT_TRUE(contains(kit_error([&] { char_corner("tt_25C_1v80", listing); }), "write it as tt_025C_1v80"));
  EXPECT_TRUE(contains(kit_error([&] { char_corner("nokit_025C_1v80", listing); }), "unknown process 'nokit'"));
}

// The written header at tt_150C_1v80 carries the reason above its operating conditions, and so does the report
TEST(KitInstalled, ExtrapolatedCornerInHeaderAndReport) {
  const std::string path = installed().hdll.liberty("tt_025C_1v80");
  const std::string shipped = liberty::header_text(liberty::read_text(path), path);
  const Corner hot = char_corner("tt_150C_1v80", installed_listing());
  const std::string header = liberty::corner_header(shipped, hot, "sky130_fd_sc_hdll__tt_150C_1v80", 1.8);

  const std::string comment =
      "/* tt_150C_1v80 is an extrapolation of the kit's models: temperature 150 C outside -40 to 125 C */";
  ASSERT_TRUE(contains(header, comment)) << header;
  EXPECT_LT(header.find("library (\"sky130_fd_sc_hdll__tt_150C_1v80\")"), header.find(comment));
  EXPECT_LT(header.find(comment), header.find("default_operating_conditions : \"tt_150C_1v80\""));
  const std::string line = header.substr(header.rfind('\n', header.find(comment)) + 1, comment.size() + 4);
  EXPECT_EQ(line, "    " + comment);
  const liberty::Group library = liberty::parse_text(header + "}\n", "written.lib");
  EXPECT_EQ(library.name(), "sky130_fd_sc_hdll__tt_150C_1v80");
  EXPECT_EQ(read_header(library, "written.lib").operating_conditions, "tt_150C_1v80");

  const Corner typical = char_corner("tt_100C_1v80", installed_listing());
  EXPECT_FALSE(contains(liberty::corner_header(shipped, typical, "sky130_fd_sc_hdll__tt_100C_1v80", 1.8), "extrapolation"));

  characterise::CellReport report;
  report.library = "sky130_fd_sc_hdll";
  report.corner = "tt_150C_1v80";
  report.cell = "sky130_fd_sc_hdll__inv_1";
  characterise::Setting hot_setting, typical_setting;
  hot_setting.corner = hot;
  typical_setting.corner = typical;
  EXPECT_EQ(characterise::report_entry(report, hot_setting)["extrapolated"], "temperature 150 C outside -40 to 125 C");
  EXPECT_EQ(characterise::report_entry(report, typical_setting)["extrapolated"], "");
}

TEST(KitInstalled, TwinsOfThePairs) {
  const TwinReport report = check_twins(installed(), {"xnor2_1", "nokit_1", "einvp_2"});
  EXPECT_EQ(report.present, (std::vector<std::string>{"xnor2_1", "einvp_2"}));
  EXPECT_EQ(report.missing, (std::vector<std::string>{"hd: sky130_fd_sc_hd__nokit_1", "hdll: sky130_fd_sc_hdll__nokit_1"}));
}

// HAND-MADE KIT
// A kit tree with empty netlists and small headers, so the corner arithmetic can be counted by hand
class MadeKit : public ::testing::Test {
 protected:
  void SetUp() override {
    base_ = fs::temp_directory_path() / ("fawave_kit_" + std::to_string(::getpid()) + "_" +
                                         ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::remove_all(base_);
    const fs::path hd = root() / "libs.ref" / "sky130_fd_sc_hd";
    const fs::path hdll = base_ / "sky130_fd_sc_hdll";
    for (const fs::path& file : {hd / "cdl" / "sky130_fd_sc_hd.cdl", hd / "gds" / "sky130_fd_sc_hd.gds",
                                 hd / "spice" / "sky130_fd_sc_hd.spice", hdll / "cdl" / "sky130_fd_sc_hdll.cdl",
                                 hdll / "gds" / "sky130_fd_sc_hdll.gds", root() / "libs.tech" / "magic" / "sky130A.magicrc"})
      write(file, "");
    models("kit/models_sections.spice");
    fs::create_directories(hd / "mag");
    fs::create_directories(hdll / "nldm");

    header("hd", "tt_025C_1v80", "tt_025C_1v80", 25, 1.8);
    header("hd", "ss_n40C_1v60", "ss_n40C_1v60", -40, 1.6);
    header("hd", "ss_100C_1v60", "ss_100C_1v60", 100, 1.6);
    write(hd / "lib" / "sky130_fd_sc_hd__ss_100C_1v60_ccsnoise.lib", "not read");
    header("hdll", "tt_025C_1v80", "tt_025C_1v80", 25, 1.8);
    header("hdll", "tt_150C_1v80", "tt_150C_1v80", 150, 1.8);
    header("hdll", "ss_n40C_1v40", "ss_n40C_1v40", -40, 1.4);
  }
  void TearDown() override { fs::remove_all(base_); }

  fs::path root() const { return base_ / "sky130A"; }
  fs::path models_file() const { return root() / "libs.tech" / "combined" / "sky130.lib.spice"; }

  void models(const std::string& name) const {
    fs::create_directories(models_file().parent_path());
    fs::copy_file(case_file(name), models_file(), fs::copy_options::overwrite_existing);
  }

  static void write(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream(path) << text;
  }

  // Writes a library header; the hdll one is gzipped, as in the kit
  void header(const std::string& id, const std::string& file_corner, const std::string& conditions, double temperature,
              double voltage) {
    const std::string name = "sky130_fd_sc_" + id + "__" + file_corner;
    const std::string text =
        "library (\"" + name + "\") {\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  capacitive_load_unit(1, \"pf\");\n" +
        "  default_operating_conditions : \"" + conditions + "\";\n  operating_conditions (\"" + conditions +
        "\") {\n    voltage : " + std::to_string(voltage) + ";\n    temperature : " + std::to_string(temperature) +
        ";\n  }\n  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n"
        "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
        "  slew_lower_threshold_pct_rise : 20;\n  slew_lower_threshold_pct_fall : 20;\n"
        "  slew_upper_threshold_pct_rise : 80;\n  slew_upper_threshold_pct_fall : 80;\n"
        "  slew_derate_from_library : 1;\n  nom_process : 1;\n  nom_temperature : " + std::to_string(temperature) +
        ";\n  nom_voltage : " + std::to_string(voltage) + ";\n  cell (\"sky130_fd_sc_" + id +
        "__inv_1\") {\n    area : 1;\n  }\n}\n";
    if (id == "hd") {
      write(root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / (name + ".lib"), text);
      return;
    }
    const std::string path = (base_ / "sky130_fd_sc_hdll" / "nldm" / (name + ".lib.gz")).string();
    gzFile file = gzopen(path.c_str(), "wb");
    ASSERT_NE(file, nullptr);
    gzwrite(file, text.data(), static_cast<unsigned>(text.size()));
    gzclose(file);
  }

  fs::path base_;
};

// Headers name tt and ss, 1.40, 1.60 and 1.80 V, -40, 25, 100 and 150 C: 2 x 3 x 4 = 24 points, 21 missing
// in each library. Inside the span: tt at 1.80 V and 25 or 150 C, ss at 1.40 or 1.60 V and -40 or 100 C.
TEST_F(MadeKit, MissingCornersByHand) {
  const CornerListing listing = list_corners(Kit::locate(root().string()));
  const LibraryCorners& hd = listing.library("hd");
  const LibraryCorners& hdll = listing.library("hdll");
  EXPECT_EQ(names(hd.shipped), (std::set<std::string>{"tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60"}));
  EXPECT_EQ(hd.missing.size(), 21u);
  EXPECT_EQ(hdll.missing.size(), 21u);
  EXPECT_EQ(inside_names(hd.missing), (std::set<std::string>{"tt_150C_1v80", "ss_n40C_1v40", "ss_100C_1v40"}));
  EXPECT_EQ(inside_names(hdll.missing), (std::set<std::string>{"ss_n40C_1v60", "ss_100C_1v40", "ss_100C_1v60"}));
  EXPECT_EQ(names(hd.missing).count("tt_n40C_1v40"), 1u);
  EXPECT_EQ(names(hd.missing).count("ss_025C_1v80"), 1u);
  EXPECT_EQ(names(hdll.missing).count("tt_150C_1v80"), 0u);
  EXPECT_DOUBLE_EQ(listing.supply.low, 1.40);
  EXPECT_DOUBLE_EQ(listing.supply.high, 1.80);

  // ff has a section but no header
  EXPECT_EQ(listing.unshipped, (std::vector<std::string>{"sf", "ff", "fs"}));

  // 150 C lies outside -40 to 125 C, shipped or not: 6 points, of which hdll ships one
  std::set<std::string> hot;
  for (const auto* list : {&hd.missing, &hdll.shipped})
    for (const ListedCorner& listed : *list) {
      EXPECT_EQ(listed.corner.extrapolated.empty(), listed.corner.temperature != 150) << listed.corner.name;
      if (!listed.corner.extrapolated.empty()) hot.insert(listed.corner.name);
    }
  EXPECT_EQ(hot, (std::set<std::string>{"tt_150C_1v40", "tt_150C_1v60", "tt_150C_1v80", "ss_150C_1v40", "ss_150C_1v60",
                                        "ss_150C_1v80"}));
  const std::string table = format_corners(listing);
  EXPECT_TRUE(contains(table, "hd: 3 shipped, 21 missing, 3 inside and 18 outside the span of their model corner, 6 extrapolated"))
      << table;
  EXPECT_TRUE(contains(table, "hdll: 3 shipped, 21 missing, 3 inside and 18 outside the span of their model corner, 5 extrapolated"))
      << table;
  EXPECT_TRUE(contains(table, "model corners with no shipped library: sf, ff and fs")) << table;
  const size_t row = table.find("hd       missing  tt_150C_1v80");
  ASSERT_NE(row, std::string::npos) << table;
  EXPECT_EQ(table.substr(row, table.find('\n', row) - row),
            "hd       missing  tt_150C_1v80   tt            150       1.80  inside   extrapolated: temperature 150 C "
            "outside -40 to 125 C");

  const nlohmann::json json = corners_json(listing);
  for (const auto& entry : json["hd"]["missing"])
    if (entry["name"] == "tt_150C_1v80") {
      EXPECT_EQ(entry["extrapolated"], "temperature 150 C outside -40 to 125 C");
      EXPECT_EQ(entry["inside"], true);
    }
  EXPECT_EQ(json["models"]["unshipped"], (nlohmann::json{"sf", "ff", "fs"}));
}

// The limit follows the headers: 1.80 V plus 10 % is 1.98 V
TEST_F(MadeKit, SupplyLimitFromTheHeaders) {
  const CornerListing listing = list_corners(Kit::locate(root().string()));
  EXPECT_EQ(char_corner("ss_025C_1v98", listing).extrapolated,
            "supply 1.98 V outside 1.40 to 1.80 V, the supplies of the hd and hdll headers");
  EXPECT_EQ(char_corner("ss_025C_1v80", listing).extrapolated, "");
  EXPECT_TRUE(contains(kit_error([&] { char_corner("ss_025C_1v99", listing); }), "(limit 1.980 V)"));
}

TEST_F(MadeKit, ModelFileWithoutSectionFails) {
  models("kit/models_no_section.spice");
  EXPECT_EQ(kit_error([&] { list_corners(Kit::locate(root().string())); }),
            models_file().string() + ": no .lib section (expected model sections such as .lib tt)");
}

TEST_F(MadeKit, HeaderProcessMissingFromModelsFails) {
  models("kit/models_tt_only.spice");
  const std::string message = kit_error([&] { list_corners(Kit::locate(root().string())); });
  EXPECT_EQ(message.rfind(models_file().string() + ": no .lib section 'ss', which ", 0), 0u) << message;
  EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__ss_100C_1v60.lib names")) << message;
}

TEST_F(MadeKit, HeaderAtModelCornerWithoutLibraryFails) {
  header("hd", "sf_025C_1v80", "sf_025C_1v80", 25, 1.8);
  const std::string message = kit_error([&] { list_corners(Kit::locate(root().string())); });
  EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__sf_025C_1v80.lib: header names model corner sf; char takes tt, ss and ff"))
      << message;
}

TEST_F(MadeKit, HeaderDisagreeingWithFileNameFails) {
  header("hd", "tt_100C_1v80", "tt_100C_1v80", 25, 1.8);
  const std::string message = kit_error([&] { list_corners(Kit::locate(root().string())); });
  EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__tt_100C_1v80.lib: header gives tt, 25.0 C")) << message;
  EXPECT_TRUE(contains(message, "the file name gives tt, 100.0 C")) << message;
}

TEST_F(MadeKit, OperatingConditionsDisagreeingWithNominalFails) {
  header("hdll", "ff_100C_1v95", "ss_100C_1v95", 100, 1.95);
  const std::string message = kit_error([&] { list_corners(Kit::locate(root().string())); });
  EXPECT_TRUE(contains(message, "sky130_fd_sc_hdll__ff_100C_1v95.lib.gz: header gives ss")) << message;
}

TEST_F(MadeKit, MissingPieceNamed) {
  const fs::path cdl = base_ / "sky130_fd_sc_hdll" / "cdl" / "sky130_fd_sc_hdll.cdl";
  fs::remove(cdl);
  const std::string message = kit_error([&] { Kit::locate(root().string()); });
  EXPECT_TRUE(contains(message, cdl.string())) << message;
  EXPECT_TRUE(contains(kit_error([&] { Kit::locate((base_ / "nokit").string()); }), (base_ / "nokit").string()));
}

TEST_F(MadeKit, UnrecognisedLibertyFileFails) {
  write(root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__nokit_025C_1v80.lib", "");
  EXPECT_TRUE(contains(kit_error([&] { Kit::locate(root().string()); }), "sky130_fd_sc_hd__nokit_025C_1v80.lib"));
}

}  // namespace
}  // namespace fawave::kit


namespace fawave {
// HEADERS OF ONE LIBRARY AGREE
TEST(KitHeader, DisagreementNamesAttributeValuesAndFilesInBothOrders) {
  kit::Header first, second;
  first.file = "first.lib";
  second.file = "second.lib";
  first.voltage_unit = second.voltage_unit = "1V";
  EXPECT_EQ(kit::header_disagreement(first, second), "");

  second.slew_derate = 0.75;
  EXPECT_EQ(kit::header_disagreement(first, second),
            "slew_derate_from_library is 1 in first.lib but 0.75 in second.lib");
  EXPECT_EQ(kit::header_disagreement(second, first),
            "slew_derate_from_library is 0.75 in second.lib but 1 in first.lib");

  second = first;
  second.file = "second.lib";
  second.output_threshold_fall = 50.001;
  EXPECT_NE(kit::header_disagreement(first, second).find("output_threshold_pct_fall is 50 in first.lib but 50.001"),
            std::string::npos);

  second = first;
  second.file = "second.lib";
  second.time_scale = 1e-12;
  EXPECT_NE(kit::header_disagreement(first, second).find("time_unit"), std::string::npos);

  second = first;
  second.file = "second.lib";
  second.voltage_unit = "1mV";
  EXPECT_EQ(kit::header_disagreement(first, second), "voltage_unit is 1V in first.lib but 1mV in second.lib");
}

TEST(KitInstalled, HeadersOfEachLibraryAgree) {
  const kit::Kit kit = kit::Kit::locate(kit::default_kit_root());
  const auto listing = kit::list_corners(kit);
  for (const char* id : {"hd", "hdll"}) {
    const auto& shipped = listing.library(id).shipped;
    ASSERT_GE(shipped.size(), 3u) << id;
    const auto first = kit::read_header(liberty::parse_file_cells(shipped.front().file, {}), shipped.front().file);
    for (const auto& other : shipped)
      EXPECT_EQ(kit::header_disagreement(first, kit::read_header(liberty::parse_file_cells(other.file, {}), other.file)), "")
          << id;
  }
}

}  // namespace fawave
