#include <gtest/gtest.h>

#include <filesystem>
#include <map>

#include "kit/kit.h"
#include "liberty/liberty.h"
#include "liberty/merge.h"
#include "liberty/writer.h"
#include "spice/session.h"

using namespace fawave;
namespace fs = std::filesystem;

namespace {

const char* header_sample = R"(library ("sky130_fd_sc_hdll__tt_025C_1v80") {
    time_unit : "1ns";
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("x") {
        area : 1;
    }
}
)";

}  // namespace

TEST(Writer, HeaderMovesToTheCorner) {
  std::string header = liberty::header_text(header_sample, "sample");
  EXPECT_EQ(header.find("cell ("), std::string::npos);
  kit::Corner corner{"ss_100C_1v60", "ss", 100, 1.6};
  std::string moved = liberty::corner_header(header, corner, "sky130_fd_sc_hdll__ss_100C_1v60", 1.8);
  EXPECT_NE(moved.find("library (\"sky130_fd_sc_hdll__ss_100C_1v60\")"), std::string::npos);
  EXPECT_NE(moved.find("operating_conditions (\"ss_100C_1v60\")"), std::string::npos);
  EXPECT_NE(moved.find("default_operating_conditions : \"ss_100C_1v60\";"), std::string::npos);
  EXPECT_NE(moved.find("voltage : 1.6000000000;"), std::string::npos);
  EXPECT_NE(moved.find("nom_voltage : 1.6000000000;"), std::string::npos);
  EXPECT_NE(moved.find("temperature : 100.0000000000;"), std::string::npos);
  EXPECT_NE(moved.find("nom_temperature : 100.0000000000;"), std::string::npos);
  EXPECT_NE(moved.find("voltage_map (\"VPWR\", 1.6000000000);"), std::string::npos);
  EXPECT_NE(moved.find("voltage_map (\"VGND\", 0.0000000000);"), std::string::npos);
  EXPECT_EQ(moved.find("tt_025C_1v80"), std::string::npos);
}

TEST(Writer, HeaderWithoutCellsOrOperatingConditionsFails) {
  EXPECT_THROW(liberty::header_text("library (x) { time_unit : \"1ns\"; }", "nocell"), std::runtime_error);
  kit::Corner corner{"tt_100C_1v80", "tt", 100, 1.8};
  EXPECT_THROW(liberty::corner_header("library (x) {\n", corner, "y", 1.8), std::runtime_error);
}

TEST(Writer, NumbersAndNonFiniteValues) {
  EXPECT_EQ(liberty::format_number(0.0005), "0.0005000000");
  EXPECT_EQ(liberty::format_list({0.01, 1.5}), "0.0100000000, 1.5000000000");
  EXPECT_THROW(liberty::format_number(std::nan("")), std::invalid_argument);
}

TEST(Writer, CellNeedsEveryInputCapacitanceAndEveryGroup) {
  std::string text = liberty::header_text(header_sample, "sample") +
                     "    cell (\"c\") { area : 1; pin (\"A\") { direction : \"input\"; }\n"
                     "        pin (\"Y\") { direction : \"output\"; function : \"!A\"; timing () { related_pin : \"A\"; } } }\n}\n";
  auto library = liberty::parse_text(text, "sample");
  const auto* cell = library.child("cell", "c");
  ASSERT_NE(cell, nullptr);
  liberty::CellData data;
  data.kit_cell = cell;
  EXPECT_THROW(liberty::cell_text(data), std::runtime_error);  // no capacitance for A
  data.capacitance["A"] = {0.002, 0.0021};
  EXPECT_THROW(liberty::cell_text(data), std::runtime_error);  // no tables for the timing group

  liberty::TimingTables tables;
  for (auto* t : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition}) {
    t->index_1 = {0.01, 0.1};
    t->index_2 = {0.001, 0.01};
    t->values = {0.01, 0.02, 0.03, 0.04};
  }
  tables.rise.fractions = tables.fall.fractions = {0.1, 0.5, 0.9};
  tables.rise.times = tables.fall.times = {{0, 1, 2}, {0, 1, 2}, {0, 1, 2}, {0, 1, 2}};
  data.timing.push_back(tables);
  std::string written = liberty::cell_text(data);
  EXPECT_NE(written.find("ecsm_waveform (\"3\")"), std::string::npos);
  EXPECT_NE(written.find("capacitance : 0.0020500000;"), std::string::npos);
  tables.rise.times.pop_back();
  data.timing.back() = tables;
  EXPECT_THROW(liberty::cell_text(data), std::runtime_error);  // one waveform short
}

TEST(Merge, HeadersMustAgree) {
  fs::path folder = fs::temp_directory_path() / "fawave_merge";
  fs::create_directories(folder);
  std::string a = header_sample;
  std::string b = a;
  b.replace(b.find("cell (\"x\")"), 10, "cell (\"z\")");
  spice::write_file((folder / "a.lib").string(), a);
  spice::write_file((folder / "b.lib").string(), b);
  std::string merged = liberty::merge_files({(folder / "a.lib").string(), (folder / "b.lib").string()});
  auto library = liberty::parse_text(merged, "merged");
  EXPECT_EQ(library.children("cell").size(), 2u);

  std::string c = b;
  c.replace(c.find("time_unit : \"1ns\""), 17, "time_unit : \"1ps\"");
  spice::write_file((folder / "c.lib").string(), c);
  EXPECT_THROW(liberty::merge_files({(folder / "a.lib").string(), (folder / "c.lib").string()}), std::runtime_error);
  spice::write_file((folder / "d.lib").string(), a.substr(0, a.size() / 2));
  EXPECT_THROW(liberty::merge_files({(folder / "d.lib").string()}), std::exception);
  EXPECT_THROW(liberty::merge_files({}), std::runtime_error);
}

TEST(Merge, RefinedGridTemplatesAreJoined) {
  fs::path folder = fs::temp_directory_path() / "fawave_merge_templates";
  fs::create_directories(folder);
  std::string header = liberty::header_text(header_sample, "sample");
  std::string cell_a = "    cell (\"a\") {\n        area : 1;\n    }\n";
  std::string cell_b = "    cell (\"b\") {\n        area : 2;\n    }\n";
  spice::write_file((folder / "a.lib").string(),
                    liberty::library_text(liberty::with_template(header, 10, 7), {cell_a}));
  spice::write_file((folder / "b.lib").string(),
                    liberty::library_text(liberty::with_template(header, 8, 12), {cell_b}));
  spice::write_file((folder / "c.lib").string(),
                    liberty::library_text(liberty::with_template(header, 10, 7), {cell_b}));
  auto merged = liberty::parse_text(
      liberty::merge_files({(folder / "a.lib").string(), (folder / "b.lib").string(), (folder / "c.lib").string()}),
      "merged");
  auto templates = merged.children("lu_table_template");
  ASSERT_EQ(templates.size(), 2u);
  EXPECT_EQ(templates[0]->name(), "del_1_10_7");
  EXPECT_EQ(templates[1]->name(), "del_1_8_12");
  EXPECT_EQ(liberty::numbers(templates[1]->value("index_2")).size(), 12u);
  EXPECT_EQ(merged.children("cell").size(), 3u);

  // one name, two bodies
  std::string clash = liberty::with_template(header, 10, 7);
  clash.replace(clash.find("index_2 (\"1, 2, 3, 4, 5, 6, 7\")"), 30, "index_2 (\"1, 2, 3, 4, 5, 6, 8\")");
  spice::write_file((folder / "d.lib").string(), liberty::library_text(clash, {cell_b}));
  EXPECT_THROW(liberty::merge_files({(folder / "a.lib").string(), (folder / "d.lib").string()}), std::runtime_error);
}

TEST(Writer, TemplateIsAddedOnce) {
  std::string header = liberty::header_text(header_sample, "sample");
  std::string once = liberty::with_template(header, 9, 7);
  EXPECT_EQ(liberty::with_template(once, 9, 7), once);
  EXPECT_NE(once.find("lu_table_template (\"del_1_9_7\")"), std::string::npos);
}

namespace {

liberty::TimingTables grid_tables(const std::vector<double>& slews, const std::vector<double>& loads, double base) {
  liberty::TimingTables tables;
  for (auto* t : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition}) {
    t->index_1 = slews;
    t->index_2 = loads;
    for (size_t k = 0; k < slews.size() * loads.size(); ++k) t->values.push_back(base + 0.001 * k);
  }
  tables.rise.fractions = tables.fall.fractions = {0.1, 0.5, 0.9};
  for (size_t k = 0; k < slews.size() * loads.size(); ++k) {
    tables.rise.times.push_back({base, base + 0.01, base + 0.02 + 0.001 * k});
    tables.fall.times.push_back({base, base + 0.02, base + 0.03 + 0.001 * k});
  }
  return tables;
}

}  // namespace

TEST(Merge, TwoGroupsOnTheirOwnGridsReadBack) {
  fs::path folder = fs::temp_directory_path() / "fawave_merge_group_grids";
  fs::create_directories(folder);
  std::string shipped = liberty::header_text(header_sample, "sample") +
                        "    cell (\"c\") { area : 1; pin (\"A\") { direction : \"input\"; }\n"
                        "        pin (\"B\") { direction : \"input\"; }\n"
                        "        pin (\"Y\") { direction : \"output\"; function : \"!(A&B)\";\n"
                        "            timing () { related_pin : \"A\"; timing_sense : \"negative_unate\"; }\n"
                        "            timing () { related_pin : \"B\"; timing_sense : \"negative_unate\"; } } }\n}\n";
  auto library = liberty::parse_text(shipped, "sample");
  liberty::CellData data;
  data.kit_cell = library.child("cell", "c");
  data.capacitance["A"] = {0.002, 0.0021};
  data.capacitance["B"] = {0.0022, 0.0023};
  const std::vector<double> slews_a{0.01, 0.05, 0.1, 0.5}, loads_a{0.001, 0.01};
  const std::vector<double> slews_b{0.01, 0.5}, loads_b{0.001, 0.004, 0.01};
  data.timing = {grid_tables(slews_a, loads_a, 0.1), grid_tables(slews_b, loads_b, 0.2)};

  std::string header = liberty::header_text(header_sample, "sample");
  header = liberty::with_template(header, slews_a.size(), loads_a.size());
  header = liberty::with_template(header, slews_b.size(), loads_b.size());
  spice::write_file((folder / "c.lib").string(), liberty::library_text(header, {liberty::cell_text(data)}));
  std::string other = liberty::with_template(liberty::header_text(header_sample, "sample"), 2, 3);
  spice::write_file((folder / "d.lib").string(),
                    liberty::library_text(other, {"    cell (\"d\") {\n        area : 2;\n    }\n"}));

  auto merged = liberty::parse_text(
      liberty::merge_files({(folder / "c.lib").string(), (folder / "d.lib").string()}), "merged");
  std::map<std::string, const liberty::Group*> templates;
  for (const auto* t : merged.children("lu_table_template")) templates[t->name()] = t;
  EXPECT_EQ(templates.size(), 2u);
  const auto* y = merged.child("cell", "c")->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  auto timing = y->children("timing");
  ASSERT_EQ(timing.size(), 2u);
  for (size_t g = 0; g < 2; ++g) {
    const auto& slews = g ? slews_b : slews_a;
    const auto& loads = g ? loads_b : loads_a;
    for (const char* kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
      const auto* table = timing[g]->children(kind).front();
      EXPECT_EQ(liberty::numbers(table->value("index_1")), slews) << kind << " of group " << g;
      EXPECT_EQ(liberty::numbers(table->value("index_2")), loads) << kind << " of group " << g;
      ASSERT_EQ(table->find("values")->values.size(), slews.size()) << kind;
      // the template it names has its sizes
      ASSERT_EQ(templates.count(table->name()), 1u) << table->name();
      EXPECT_EQ(liberty::numbers(templates[table->name()]->value("index_1")).size(), slews.size());
      EXPECT_EQ(liberty::numbers(templates[table->name()]->value("index_2")).size(), loads.size());
    }
    auto waveforms = timing[g]->children("fall_transition").front()->children("ecsm_waveform");
    ASSERT_EQ(waveforms.size(), slews.size() * loads.size());
    double base = g ? 0.2 : 0.1;
    EXPECT_NEAR(liberty::numbers(waveforms.back()->value("values"))[2],
                base + 0.03 + 0.001 * (waveforms.size() - 1), 1e-9);
  }
}
