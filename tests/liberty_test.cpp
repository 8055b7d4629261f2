#include "liberty/liberty.h"

#include <gtest/gtest.h>

#include "kit/kit.h"
#include <zlib.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <string>

#include <unistd.h>

namespace fawave::liberty {
namespace {

std::string case_file(const std::string& name) {
#ifdef FAWAVE_SOURCE_DIR
  return std::string(FAWAVE_SOURCE_DIR) + "/tests/cases/liberty/" + name;
#else
  return "tests/cases/liberty/" + name;
#endif
}

std::string hd_tt() {
  return fawave::kit::default_kit_root() + "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// Message of the ParseError thrown by a call, or a failure when none is thrown
template <typename Call>
std::string parse_error(Call call) {
  try {
    call();
  } catch (const ParseError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no ParseError thrown";
  return {};
}

bool starts_with(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

// STRUCTURE
TEST(LibertyParse, SmallLibraryStructure) {
  const Group library = parse_file(case_file("small.lib"));
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "small_tt_025C_1v80");
  EXPECT_EQ(library.line, 3);
  ASSERT_TRUE(library.source);
  EXPECT_EQ(*library.source, case_file("small.lib"));

  const Attribute* define = library.find("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->values, (std::vector<std::string>{"ecsm_note", "library", "string"}));
  EXPECT_EQ(library.value("technology"), "cmos");
  EXPECT_EQ(library.value("time_unit"), "10ps");
  EXPECT_FALSE(library.find("time_unit")->complex);
  EXPECT_EQ(library.find("capacitive_load_unit")->values, (std::vector<std::string>{"1", "ff"}));
  EXPECT_EQ(library.value("ecsm_note"), "a string with { a brace, /* no comment */ and // no comment");
  EXPECT_DOUBLE_EQ(library.number("slew_upper_threshold_pct_rise"), 70.0);
  EXPECT_EQ(library.value_or("no_such_attribute", "fallback"), "fallback");

  const std::vector<const Group*> cells = library.children("cell");
  ASSERT_EQ(cells.size(), 3u);
  EXPECT_EQ(cells[0]->name(), "small__skipped_1");
  EXPECT_EQ(cells[0]->child("pin", "A")->value("function"), "}}}");

  const Group* output = library.child("cell", "small__xnor2_1")->child("pin", "Y");
  ASSERT_NE(output, nullptr);
  const std::vector<const Group*> timing = output->children("timing");
  ASSERT_EQ(timing.size(), 2u);
  EXPECT_EQ(timing[0]->value("when"), "!B");
  EXPECT_EQ(timing[1]->value("related_pin"), "B");
  EXPECT_EQ(timing[1]->value("timing_sense"), "positive_unate");

  const Group* rise = timing[0]->children("cell_rise").front();
  EXPECT_EQ(rise->name(), "del_1_3_2");
  EXPECT_EQ(rise->find("values")->values, (std::vector<std::string>{"0.1, 0.2", "0.3, 0.4", "0.5, 0.6"}));
  EXPECT_EQ(rise->find("values")->line, 82);
  EXPECT_EQ(numbers(rise->value("index_2")), (std::vector<double>{0.25, 2.5}));
}

TEST(LibertyParse, UnquotedExpressionsAndMissingSemicolon) {
  const Group group = parse_text("cell (x) {\n  function : A & B\n  area : 2 ;\n  pin (Y) { direction : output }\n}\n", "inline.lib");
  EXPECT_EQ(group.value("function"), "A & B");
  EXPECT_DOUBLE_EQ(group.number("area"), 2.0);
  EXPECT_EQ(group.child("pin", "Y")->value("direction"), "output");
}

TEST(LibertyParse, GzipMatchesPlain) {
  const std::string plain = read_text(case_file("small.lib"));
  const std::filesystem::path directory = std::filesystem::temp_directory_path() / ("fawave_liberty_" + std::to_string(::getpid()));
  std::filesystem::create_directories(directory);
  const std::string packed = (directory / "small.lib.gz").string();
  gzFile file = gzopen(packed.c_str(), "wb");
  ASSERT_NE(file, nullptr);
  ASSERT_EQ(gzwrite(file, plain.data(), static_cast<unsigned>(plain.size())), static_cast<int>(plain.size()));
  gzclose(file);

  EXPECT_EQ(read_text(packed), plain);
  const Group library = parse_file_cells(packed, {"small__einvp_2"});
  EXPECT_EQ(*library.source, packed);
  ASSERT_NE(library.child("cell", "small__einvp_2"), nullptr);
  EXPECT_EQ(library.child("cell", "small__einvp_2")->line, 97);
  std::filesystem::remove_all(directory);
}

// CELL SELECTION
TEST(LibertyParse, FileCellsKeepsOnlyNamedCells) {
  const Group library = parse_file_cells(case_file("small.lib"), {"small__xnor2_1"});
  const std::vector<const Group*> cells = library.children("cell");
  ASSERT_EQ(cells.size(), 1u);
  EXPECT_EQ(cells[0]->name(), "small__xnor2_1");
  EXPECT_EQ(cells[0]->line, 47);
  EXPECT_NE(library.child("lu_table_template", "del_1_3_2"), nullptr);

  const Group header = parse_file_cells(case_file("small.lib"), {});
  EXPECT_TRUE(header.children("cell").empty());
  EXPECT_EQ(header.value("nom_voltage"), "1.8");

  EXPECT_EQ(cell_names(case_file("small.lib")),
            (std::vector<std::string>{"small__skipped_1", "small__xnor2_1", "small__einvp_2"}));
}

TEST(LibertyParse, FileCellsOnShippedHdLibrary) {
  const Group library = parse_file_cells(hd_tt(), {"sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__a21oi_1"});
  EXPECT_EQ(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
  ASSERT_EQ(library.children("cell").size(), 2u);
  const Group* cell = library.child("cell", "sky130_fd_sc_hd__xnor2_1");
  ASSERT_NE(cell, nullptr);
  EXPECT_DOUBLE_EQ(cell->number("area"), 8.7584);
  EXPECT_EQ(cell->child("pin", "Y")->children("timing").size(), 4u);

  // Line numbers survive the skipped cells
  const std::string text = read_text(hd_tt());
  const size_t at = text.find("cell (\"sky130_fd_sc_hd__xnor2_1\")");
  ASSERT_NE(at, std::string::npos);
  EXPECT_EQ(cell->line, 1 + std::count(text.begin(), text.begin() + at, '\n'));
  EXPECT_EQ(cell_names(hd_tt()).size(), 428u);
}

TEST(LibertyParse, SkippedCellStillNeedsItsBrace) {
  const std::string message = parse_error([] {
    parse_text("library (l) {\n  cell (a) {\n    area : 1;\n    pin (A) {\n  }\n", "open.lib");
  });
  EXPECT_TRUE(starts_with(message, "open.lib:")) << message;
  EXPECT_NE(message.find("expected '}'"), std::string::npos) << message;
}

// ERRORS
TEST(LibertyErrors, BrokenSyntaxNamesFileAndLine) {
  const std::string path = case_file("broken_syntax.lib");
  const std::string message = parse_error([&] { parse_file(path); });
  EXPECT_TRUE(starts_with(message, path + ":3: ")) << message;
  EXPECT_NE(message.find("expected ':' or '('"), std::string::npos) << message;
}

TEST(LibertyErrors, MissingFileNamed) {
  const std::string path = case_file("no_such_file.lib");
  EXPECT_NE(parse_error([&] { parse_file(path); }).find(path), std::string::npos);
  EXPECT_NE(parse_error([&] { parse_file_cells(path + ".gz", {}); }).find(path + ".gz"), std::string::npos);
}

TEST(LibertyErrors, EachMessageGivesFileLineAndExpectation) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"library (l) {\n  area : ;\n}\n", "x.lib:2: expected a value after 'area'"},
      {"library (l) {\n  ;\n}\n", "x.lib:2: expected an attribute or group name"},
      {"library (l) {\n  area : 1 2 }\n  x : 1;\n}\n", "x.lib:3: expected end of file"},
      {"library (l) {\n  index_1 (\"1\" \"2\");\n}\n", "x.lib:2: expected ',' or ')'"},
      {"library (l) {\n  a : \"open\n}\n", "x.lib:2: unterminated string"},
      {"library (l) {\n  /* open\n}\n", "x.lib:2: unterminated comment"},
      {"library (l) {\n  a : 1; \\ b\n}\n", "x.lib:2: stray '\\'"},
      {"library (l) {\n  a : 1 b ;\n  c (1) d;\n}\n", "x.lib:3: expected ';' after 'c'"},
      {"library (l) {\n}\nlibrary (m) {\n}\n", "x.lib:3: expected end of file"},
      {"library (l) {\n  a : 1;\n", "x.lib:3: expected '}' closing library (l) opened at line 1"},
      {"(l) {\n}\n", "x.lib:1: expected a library group"},
  };
  for (const auto& [text, expected] : cases)
    EXPECT_TRUE(starts_with(parse_error([&] { parse_text(text, "x.lib"); }), expected))
        << "input: " << text << "\nexpected: " << expected;
}

TEST(LibertyErrors, GroupAccessorsNameFileAndLine) {
  const Group group = parse_text("cell (x) {\n  area : wide;\n}\n", "g.lib");
  EXPECT_TRUE(starts_with(parse_error([&] { group.value("footprint"); }), "g.lib:1: cell (x) has no attribute 'footprint'"));
  EXPECT_TRUE(starts_with(parse_error([&] { group.number("area"); }), "g.lib:2: attribute 'area' of cell (x) is not a number"));
}

// NUMBER LISTS
TEST(LibertyNumbers, ParsesLists) {
  EXPECT_EQ(numbers("0.1, 0.2"), (std::vector<double>{0.1, 0.2}));
  EXPECT_EQ(numbers(" -1.5e-3,+2 ,3"), (std::vector<double>{-1.5e-3, 2, 3}));
  EXPECT_TRUE(numbers("").empty());
  EXPECT_TRUE(numbers("  ").empty());
}

TEST(LibertyNumbers, GarbageFails) {
  for (const std::string garbage : {"abc", "0.1, abc", "0.1,,0.2", "0.1,", "1.2.3", "0.1 0.2", "nan", "inf", "1e999", "0x10", "--1"})
    EXPECT_THROW(numbers(garbage), ParseError) << garbage;
}

TEST(LibertyNumbers, TableRowNamesItsOwnLine) {
  const Group library = parse_text(
      "library (x) {\n"
      "  t (\"del\") {\n"
      "    values (\"0.1, 0.2\", \\\n"
      "            \"0.3, 0.4\", \\\n"
      "            \"0.5, 0.01235x9100\");\n"
      "  }\n"
      "}\n",
      "rows.lib");
  const Group& table = *library.children("t").front();
  const Attribute& values = *table.find("values");
  EXPECT_EQ(values.lines, (std::vector<int>{3, 4, 5}));
  EXPECT_EQ(parse_error([&] { table_numbers(table, values); }),
            "rows.lib:5: attribute 'values' of t (del): not a number: '0.01235x9100' in list \"0.5, 0.01235x9100\"");
  const Group good = parse_text("library (x) {\n  t () {\n    index_1 (\"1, 2\");\n  }\n}\n", "good.lib");
  const Group& row = *good.children("t").front();
  EXPECT_EQ(table_numbers(row, *row.find("index_1")), (std::vector<double>{1, 2}));
}

// ECSM WAVEFORMS
const Group& rise_transition(const Group& library) {
  return *library.child("cell", "ecsm__inv_1")->child("pin", "Y")->children("timing").front()->children("rise_transition").front();
}

// the ECSM case with one edit, made at the first match of from at or after anchor
EcsmTable edited_ecsm(const std::string& anchor, const std::string& from, const std::string& to) {
  std::string text = read_text(case_file("ecsm.lib"));
  const size_t at = text.find(from, text.find(anchor));
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  const Group library = parse_text(text, "ecsm.lib");
  return read_ecsm(rise_transition(library));
}

TEST(LibertyEcsm, ReadsWaveformOfEveryGridPoint) {
  const Group library = parse_file(case_file("ecsm.lib"));
  const EcsmTable ecsm = read_ecsm(rise_transition(library));
  EXPECT_EQ(ecsm.index_1, (std::vector<double>{0.01, 0.1}));
  EXPECT_EQ(ecsm.index_2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(ecsm.fractions, (std::vector<double>{0.1, 0.5, 0.9}));
  ASSERT_EQ(ecsm.times.size(), 6u);
  EXPECT_EQ(ecsm.times[0], (std::vector<double>{-0.004, 0.008, 0.02}));
  EXPECT_DOUBLE_EQ(ecsm.times[5][1], 0.13);
  EXPECT_TRUE(starts_with(ecsm.origin, case_file("ecsm.lib") + ":11: rise_transition (del_1_2_3)")) << ecsm.origin;

  // Slew 0.04 is a third of the way along the slews and load 0.055 halfway between the last two loads,
  // so the 0.9 crossing is the mean of 0.04 + (0.08 - 0.04) / 3 and 0.2 + (0.24 - 0.2) / 3
  const table::Table late = ecsm.crossing(0.9);
  EXPECT_EQ(late.values.size(), 6u);
  EXPECT_NEAR(late.interpolate(0.04, 0.055), 0.4 / 3, 1e-12);
}

TEST(LibertyEcsm, BadWaveformsNameTheirLine) {
  struct Case {
    std::string anchor, from, to, expected;
  };
  const std::string table = "rise_transition (del_1_2_3)";
  const std::vector<Case> cases = {
      {"", "ecsm_waveform (\"4\")", "ecsm_note (\"4\")",
       "ecsm.lib:11: " + table + " has no ecsm_waveform for grid point 4 of its 2 x 3 index"},
      {"", "ecsm_waveform (\"5\")", "ecsm_waveform (\"4\")",
       "ecsm.lib:36: ecsm_waveform (4) of " + table + " repeats the one at line 32"},
      {"", "ecsm_waveform (\"5\")", "ecsm_waveform (\"6\")",
       "ecsm.lib:36: ecsm_waveform (6) of " + table + " is not a grid point of its 2 x 3 index"},
      {"", "ecsm_waveform (\"5\")", "ecsm_waveform (\"-1\")",
       "ecsm.lib:36: ecsm_waveform (-1) of " + table + " is not a grid point of its 2 x 3 index"},
      {"", "ecsm_waveform (\"5\")", "ecsm_waveform (\"five\")",
       "ecsm.lib:36: ecsm_waveform (five) of " + table + " is not a grid point of its 2 x 3 index"},
      {"ecsm_waveform (\"3\")", "0.9000000000\")", "0.8000000000\")",
       "ecsm.lib:28: ecsm_waveform (3) of " + table +
           " has index_1 0.1, 0.5, 0.8, which differs from that of ecsm_waveform (0) at line 16"},
      {"ecsm_waveform (\"4\")", ", 0.0800000000\")", "\")",
       "ecsm.lib:32: ecsm_waveform (4) of " + table + " has 2 values for 3 fractions"},
      {"ecsm_waveform (\"5\")", "0.0450000000", "0.045o",
       "ecsm.lib:38: attribute 'values' of ecsm_waveform (5): not a number: '0.045o'"},
      {"ecsm_waveform (\"0\")", "0.5000000000", "0.9000000000",
       "ecsm.lib:16: ecsm_waveform (0) of " + table + " has fractions not strictly increasing: 0.1, 0.9, 0.9"},
      {"", "index_2 (\"0.0010000000, 0.0100000000, 0.1000000000\")", "index_2 (\"\")",
       "ecsm.lib:11: " + table + " has an empty index_1 or index_2"},
  };
  for (const Case& bad : cases) {
    const std::string message = parse_error([&] { edited_ecsm(bad.anchor, bad.from, bad.to); });
    EXPECT_TRUE(starts_with(message, bad.expected)) << "edit: " << bad.from << " -> " << bad.to << "\n" << message;
  }
}

TEST(LibertyEcsm, FractionNotHeldFails) {
  const Group library = parse_file(case_file("ecsm.lib"));
  const EcsmTable ecsm = read_ecsm(rise_transition(library));
  const std::string message = parse_error([&] { ecsm.crossing(0.3); });
  EXPECT_TRUE(starts_with(message, case_file("ecsm.lib") + ":11: rise_transition (del_1_2_3) has no ecsm_waveform "
                                                            "fraction 0.3 (its fractions are 0.1, 0.5, 0.9)"))
      << message;
}

}  // namespace
}  // namespace fawave::liberty

// a NUL byte once sent the tokenizer into an endless loop
TEST(LibertyErrors, NulByteFails) {
  std::string text = "library (x) {\n  time_unit : \"1ns\";\n";
  text += '\0';
  text += "\n}\n";
  EXPECT_THROW(fawave::liberty::parse_text(text, "nul.lib"), fawave::liberty::ParseError);
}
