#include <gtest/gtest.h>

#include <filesystem>
#include <algorithm>
#include <iterator>
#include <map>
#include <set>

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

// message of the exception a call throws, or a failure when none is thrown
template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const std::exception& error) {
    return error.what();
  }
  ADD_FAILURE() << "no exception thrown";
  return {};
}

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
  std::string message = error_of([&] { liberty::merge_files({(folder / "a.lib").string(), (folder / "c.lib").string()}); });
  EXPECT_NE(message.find("time_unit is 1ns at " + (folder / "a.lib").string() + ":2 and 1ps at " +
                         (folder / "c.lib").string() + ":2"),
            std::string::npos)
      << message;

  // an attribute in one header only, in either order
  std::string e = b;
  e.replace(e.find("    nom_voltage"), 0, "    revision : 2;\n");
  spice::write_file((folder / "e.lib").string(), e);
  message = error_of([&] { liberty::merge_files({(folder / "a.lib").string(), (folder / "e.lib").string()}); });
  EXPECT_NE(message.find("revision is at " + (folder / "e.lib").string() + ":12 and not in " + (folder / "a.lib").string()),
            std::string::npos)
      << message;
  message = error_of([&] { liberty::merge_files({(folder / "e.lib").string(), (folder / "a.lib").string()}); });
  EXPECT_NE(message.find("revision is at " + (folder / "e.lib").string() + ":12 and not in " + (folder / "a.lib").string()),
            std::string::npos)
      << message;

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
  std::string cell_c = "    cell (\"c\") {\n        area : 3;\n    }\n";
  spice::write_file((folder / "c.lib").string(),
                    liberty::library_text(liberty::with_template(header, 10, 7), {cell_c}));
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
  const std::string seven = "index_2 (\"1, 2, 3, 4, 5, 6, 7\")";
  clash.replace(clash.find(seven), seven.size(), "index_2 (\"1, 2, 3, 4, 5, 6, 8\")");
  spice::write_file((folder / "d.lib").string(), liberty::library_text(clash, {cell_b}));
  std::string message = error_of([&] { liberty::merge_files({(folder / "a.lib").string(), (folder / "d.lib").string()}); });
  EXPECT_NE(message.find((folder / "d.lib").string() + ": lu_table_template del_1_10_7 differs from " +
                         (folder / "a.lib").string() + "'s:\n    index_2 of lu_table_template (del_1_10_7) is "
                         "(\"1, 2, 3, 4, 5, 6, 7\") at "),
            std::string::npos)
      << message;
  EXPECT_NE(message.find(" and (\"1, 2, 3, 4, 5, 6, 8\") at " + (folder / "d.lib").string()), std::string::npos) << message;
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

// KIT HEADER THROUGH THE WRITER
TEST(WriterHeader, KitHeaderLosesWireLoadAndPredriverOnly) {
  auto kit = kit::Kit::locate(kit::default_kit_root());
  for (const std::string id : {"hd", "hdll"}) {
    const auto& files = kit.library(id);
    const std::string path = files.liberty("tt_025C_1v80");
    const std::string cell_name = files.name + "__buf_1";
    const auto shipped = liberty::parse_file_cells(path, {cell_name});
    std::string header = liberty::header_text(liberty::read_text(path), path);
    ASSERT_NE(header.find("wire_load"), std::string::npos) << path;

    // a grid that tops out at 1.2, below the kit's 1.5
    liberty::CellData data;
    data.kit_cell = shipped.child("cell", cell_name);
    ASSERT_NE(data.kit_cell, nullptr) << cell_name;
    data.capacitance["A"] = {0.0017, 0.0016};
    data.timing = {grid_tables({0.01, 0.3, 1.2}, {0.0005, 0.01, 0.09}, 0.1)};
    kit::Corner corner{"tt_100C_1v80", "tt", 100, 1.8};
    std::string written = liberty::corner_header(header, corner, files.name + "__tt_100C_1v80", 1.8);
    written = liberty::with_template(written, 3, 3);
    written = liberty::library_text(written, {liberty::cell_text(data)});

    EXPECT_EQ(written.find("wire_load"), std::string::npos) << id;
    EXPECT_EQ(written.find("Wire load"), std::string::npos) << id;
    EXPECT_EQ(written.find("snps_predriver\""), std::string::npos) << id;
    EXPECT_EQ(written.find("snps_predriver_ratio :"), std::string::npos) << id;
    const auto library = liberty::parse_text(written, id + " written");
    EXPECT_EQ(library.value("default_max_transition"), "1.2000000000") << id;

    // every other statement of the kit's header is still there
    std::multiset<std::string> kit_names, written_names;
    for (const auto& statement : liberty::header_statements(header))
      if (!statement.name.empty() && !liberty::dropped_statement(statement.name))
        kit_names.insert(statement.name + " " +
                         (statement.name == "operating_conditions" ? corner.name : statement.argument));
    for (const auto& statement : liberty::header_statements(liberty::header_text(written, id)))
      if (!statement.name.empty()) written_names.insert(statement.name + " " + statement.argument);
    written_names.erase(written_names.find("lu_table_template del_1_3_3"));
    std::vector<std::string> lost, gained;
    std::set_difference(kit_names.begin(), kit_names.end(), written_names.begin(), written_names.end(),
                        std::back_inserter(lost));
    std::set_difference(written_names.begin(), written_names.end(), kit_names.begin(), kit_names.end(),
                        std::back_inserter(gained));
    EXPECT_TRUE(lost.empty()) << id << " lost " << lost.front();
    EXPECT_TRUE(gained.empty()) << id << " gained " << gained.front();
  }
}

// HEADER STATEMENTS
TEST(WriterHeader, StatementsOfAnAwkwardHeader) {
  const std::string header =
      "library (x) {\n"
      "    a : 1; b : \"}; {\";\n"
      "    /* one { comment */\n"
      "    c : top\n"
      "    /* wire loads */\n"
      "\n"
      "    wire_load (\"Small\")\n"
      "    {\n"
      "        fanout_length (1, 2);\n"
      "    }\n"
      "    voltage_map (\"VPWR\", \\\n"
      "                 1.8);\n"
      "    group (\"g\") { inner : \"}\"; } ;\n";
  auto statements = liberty::header_statements(header);
  std::vector<std::string> names;
  for (const auto& statement : statements) names.push_back(statement.name + "|" + statement.argument);
  EXPECT_EQ(names, (std::vector<std::string>{"a|", "b|", "|", "c|", "|", "wire_load|Small", "voltage_map|VPWR", "group|g"}));
  EXPECT_EQ(header.substr(statements[0].begin, statements[0].end - statements[0].begin), "    a : 1;");
  EXPECT_EQ(header.substr(statements[1].begin, statements[1].end - statements[1].begin), "b : \"}; {\";\n");
  EXPECT_EQ(header.substr(statements[7].begin), "    group (\"g\") { inner : \"}\"; } ;\n");

  // the comment goes with the group below it
  EXPECT_EQ(liberty::without_dropped(header),
            "library (x) {\n"
            "    a : 1; b : \"}; {\";\n"
            "    /* one { comment */\n"
            "    c : top\n"
            "    voltage_map (\"VPWR\", \\\n"
            "                 1.8);\n"
            "    group (\"g\") { inner : \"}\"; } ;\n");
}

TEST(WriterHeader, GarbledHeaderFails) {
  EXPECT_THROW(liberty::header_statements("no library here"), std::runtime_error);
  EXPECT_THROW(liberty::header_statements("library (x) {\n    wire_load (\"Small\") {\n        slope : 1;\n"),
               std::runtime_error);
  EXPECT_THROW(liberty::header_statements("library (x) {\n    a : \"open;\n"), std::runtime_error);
  EXPECT_THROW(liberty::header_statements("library (x) {\n    /* open\n"), std::runtime_error);
  EXPECT_THROW(liberty::header_statements("library (x) {\n    ) : 1;\n"), std::runtime_error);
}

// default_max_transition is the greatest slew over the cells, in either order
TEST(WriterHeader, MaxTransitionIsOurLargestSlew) {
  std::string header = liberty::header_text(header_sample, "sample");
  header.insert(header.find("    nom_temperature"), "    default_max_transition : 1.5000000000;\n");
  auto library = liberty::parse_text(R"(library (k) {
    cell ("c") { pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; timing () { related_pin : "A"; } } }
})", "sample");
  liberty::CellData data;
  data.kit_cell = library.child("cell", "c");
  data.capacitance["A"] = {0.002, 0.002};
  data.timing = {grid_tables({0.01, 0.9}, {0.001, 0.01}, 0.1)};
  const std::string low = liberty::cell_text(data);
  data.timing = {grid_tables({0.01, 1.3}, {0.001, 0.01}, 0.1)};
  const std::string high = liberty::cell_text(data);

  for (const auto& cells : {std::vector<std::string>{low, high}, {high, low}}) {
    auto written = liberty::parse_text(liberty::library_text(header, cells), "written");
    EXPECT_EQ(written.value("default_max_transition"), "1.3000000000");
    EXPECT_EQ(written.value("nom_temperature"), "25.000000000");
  }
  auto one = liberty::parse_text(liberty::library_text(header, {low}), "written");
  EXPECT_EQ(one.value("default_max_transition"), "0.9000000000");

  // with no tables there is no limit of ours to write
  auto none = liberty::parse_text(liberty::library_text(header, {"    cell (\"d\") {\n        area : 2;\n    }\n"}), "written");
  EXPECT_FALSE(none.has("default_max_transition"));
  auto added = liberty::parse_text(liberty::library_text(liberty::header_text(header_sample, "sample"), {low}), "written");
  EXPECT_EQ(added.value("default_max_transition"), "0.9000000000");
}
