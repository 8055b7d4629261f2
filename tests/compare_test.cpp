#include <gtest/gtest.h>

#include <string>

#include "liberty/compare.h"

using namespace fawave;

namespace {

const std::string cases = "tests/cases/compare/";

liberty::Comparison compare(const std::string& old_file, const std::string& new_file) {
  return liberty::compare_files(cases + old_file, cases + new_file);
}

std::string error_of(const std::string& old_file, const std::string& new_file) {
  try {
    compare(old_file, new_file);
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

// base text with one edit, as its own library
liberty::Group edited(const std::string& from, const std::string& to) {
  std::string text = liberty::read_text(cases + "base.lib");
  const size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return liberty::parse_text(text, "edited.lib");
}

}  // namespace

// identical files: every table and waveform point compared, nothing differs
TEST(Compare, IdenticalFilesGiveWorstZero) {
  const auto result = compare("base.lib", "base.lib");
  EXPECT_TRUE(result.passed());
  EXPECT_EQ(result.comparisons, 42u);
  ASSERT_TRUE(result.worst);
  EXPECT_EQ(result.worst->ratio, 0.0);
  ASSERT_EQ(result.kinds.size(), 6u);
  EXPECT_EQ(result.kinds[0].kind, "cell_rise");
  EXPECT_EQ(result.kinds[0].comparisons, 9u);
  EXPECT_EQ(result.kinds[4].kind, "rise_transition ecsm_waveform");
  EXPECT_EQ(result.kinds[4].comparisons, 3u);
  EXPECT_EQ(result.kinds[5].kind, "fall_transition ecsm_waveform");
  const std::string text = liberty::format_comparison(result);
  EXPECT_NE(text.find("cell_rise                      comparisons       9  worst 0.0000 of the bound\n"), std::string::npos)
      << text;
  EXPECT_NE(text.find("worst = 0.0000 of the bound at cell compare__inv_1"), std::string::npos) << text;
  EXPECT_NE(text.find("comparisons = 42\n"), std::string::npos) << text;
}

// 0.51 ps off at 21 ps, where 0.5 % is only 0.11 ps, fails on the ps bound
TEST(Compare, JustPastPsBoundFails) {
  const auto result = compare("base.lib", "over_ps.lib");
  EXPECT_FALSE(result.passed());
  EXPECT_EQ(result.over, 1u);
  ASSERT_TRUE(result.worst);
  EXPECT_NEAR(result.worst->ratio, 1.02, 1e-6);
  EXPECT_EQ(result.worst->table, "cell_rise");
  EXPECT_NEAR(result.worst->old_value, 21e-12, 1e-18);
  EXPECT_NEAR(result.worst->new_value, 21.51e-12, 1e-18);
  EXPECT_NEAR(result.worst->slew, 10e-12, 1e-18);
  EXPECT_NEAR(result.worst->load, 1e-15, 1e-21);
  const std::string text = liberty::format_comparison(result);
  EXPECT_NE(text.find("worst = 1.0200 of the bound at cell compare__inv_1, pin Y, related_pin A, when -, combinational negative_unate, "
                      "cell_rise, slew 10 ps, load 1 fF: old 21.000 ps, new 21.510 ps"),
            std::string::npos)
      << text;
}

// 0.49 ps off at 21 ps passes
TEST(Compare, JustInsidePsBoundPasses) {
  const auto result = compare("base.lib", "inside_ps.lib");
  EXPECT_TRUE(result.passed());
  ASSERT_TRUE(result.worst);
  EXPECT_NEAR(result.worst->ratio, 0.98, 1e-6);
}

// at 320 ps the bound is 0.5 % of the new value: 1.7 ps off fails and 1.5 ps off passes
TEST(Compare, PercentBoundAtLargeValue) {
  const auto over = compare("base.lib", "over_pct.lib");
  EXPECT_FALSE(over.passed());
  ASSERT_TRUE(over.worst);
  EXPECT_NEAR(over.worst->ratio, 1.7 / (0.005 * 321.7), 1e-6);

  const auto inside = compare("base.lib", "inside_pct.lib");
  EXPECT_TRUE(inside.passed());
  ASSERT_TRUE(inside.worst);
  EXPECT_NEAR(inside.worst->ratio, 1.5 / (0.005 * 321.5), 1e-6);
}

// the larger of two differences is reported whichever point holds it
TEST(Compare, WorstPickedInBothOrders) {
  const auto table = compare("base.lib", "worst_table.lib");
  EXPECT_TRUE(table.passed());
  ASSERT_TRUE(table.worst);
  EXPECT_EQ(table.worst->table, "cell_rise");
  EXPECT_FALSE(table.worst->fraction);
  EXPECT_NEAR(table.worst->ratio, 0.8, 1e-6);

  const auto waveform = compare("base.lib", "worst_waveform.lib");
  EXPECT_TRUE(waveform.passed());
  ASSERT_TRUE(waveform.worst);
  EXPECT_EQ(waveform.worst->table, "rise_transition ecsm_waveform");
  ASSERT_TRUE(waveform.worst->fraction);
  EXPECT_DOUBLE_EQ(*waveform.worst->fraction, 0.9);
  EXPECT_NEAR(waveform.worst->slew, 100e-12, 1e-18);
  EXPECT_NEAR(waveform.worst->load, 1e-15, 1e-21);
  EXPECT_NEAR(waveform.worst->ratio, 0.8, 1e-6);
  const std::string text = liberty::format_comparison(waveform);
  EXPECT_NE(text.find("fraction 0.9: old 39.000 ps, new 39.400 ps"), std::string::npos) << text;
}

// a 4 x 2 grid shares 3 x 2 points with the 3 x 3 one and waveforms are placed by their own grid
TEST(Compare, DifferentGridsCompareCommonPointsOnly) {
  const auto result = compare("base.lib", "grid.lib");
  EXPECT_TRUE(result.passed());
  EXPECT_EQ(result.comparisons, 4u * 6u + 3u);
  ASSERT_TRUE(result.worst);
  EXPECT_EQ(result.worst->ratio, 0.0);
  EXPECT_TRUE(result.unmatched.empty());
}

// times in ps and loads in fF compare equal to the same tables in ns and pF
TEST(Compare, UnitsConverted) {
  const auto result = compare("base.lib", "ps_unit.lib");
  EXPECT_TRUE(result.passed());
  EXPECT_EQ(result.comparisons, 42u);
  ASSERT_TRUE(result.worst);
  EXPECT_LT(result.worst->ratio, 1e-9);
}

// a timing group in one file only fails and is named with its file and line
TEST(Compare, TimingGroupInOneFileFails) {
  const auto result = compare("base.lib", "extra_timing.lib");
  EXPECT_FALSE(result.passed());
  EXPECT_EQ(result.over, 0u);
  ASSERT_EQ(result.unmatched.size(), 1u);
  EXPECT_NE(result.unmatched[0].find("extra_timing.lib:69: cell compare__inv_1, pin Y, timing (related_pin A, when B"),
            std::string::npos)
      << result.unmatched[0];
}

// a missing file, garbled Liberty, a short table, an empty index and an unknown time unit are errors
TEST(Compare, UnreadableFilesAreErrors) {
  EXPECT_THROW(compare("base.lib", "none.lib"), std::exception);
  EXPECT_NE(error_of("garbled.lib", "base.lib").find("garbled.lib:"), std::string::npos);
  EXPECT_NE(error_of("base.lib", "short_values.lib").find("short_values.lib:50: cell_fall has 8 values for 3 x 3"),
            std::string::npos)
      << error_of("base.lib", "short_values.lib");
  EXPECT_NE(error_of("base.lib", "bad_unit.lib").find("time_unit '1fortnight'"), std::string::npos);
  EXPECT_NE(error_of("base.lib", "empty_index.lib").find("empty_index.lib:51: cell_fall has an empty index_1 or index_2"), std::string::npos)
      << error_of("base.lib", "empty_index.lib");
  EXPECT_EQ(error_of("base.lib", "empty_index.lib").find("18446744073709551615"), std::string::npos);
}

// a missing time unit and a grid with no common point are errors
TEST(Compare, NoTimeUnitOrNoCommonPointIsAnError) {
  const liberty::Group base = liberty::parse_file(cases + "base.lib");
  EXPECT_THROW(liberty::compare_libraries(base, edited("time_unit : \"1ns\";", "")), std::exception);

  const std::string loads = "index_2 (\"0.001, 0.01, 0.1\")";
  std::string text = liberty::read_text(cases + "base.lib");
  for (size_t at = text.find(loads); at != std::string::npos; at = text.find(loads, at))
    text.replace(at, loads.size(), "index_2 (\"0.002, 0.02, 0.2\")");
  EXPECT_THROW(liberty::compare_libraries(base, liberty::parse_text(text, "shifted.lib")), liberty::CompareError);
}

// Files with no cell in common say so and name the cells of each, four at most; a shared cell
// without a common grid point is the grid's fault
TEST(Compare, NoCellInCommonNamesTheCellsOfEach) {
  EXPECT_EQ(error_of("base.lib", "other_cell.lib"),
            cases + "base.lib and " + cases + "other_cell.lib have no cell in common (" + cases +
                "base.lib holds compare__inv_1, " + cases + "other_cell.lib holds compare__buf_1)");
  EXPECT_EQ(error_of("other_cell.lib", "base.lib"),
            cases + "other_cell.lib and " + cases + "base.lib have no cell in common (" + cases +
                "other_cell.lib holds compare__buf_1, " + cases + "base.lib holds compare__inv_1)");

  // the cell group repeated under other names, as a library of `count` cells
  const std::string text = liberty::read_text(cases + "base.lib");
  const size_t first = text.find("    cell (");
  const size_t last = text.rfind('}');
  const std::string cell = text.substr(first, last - first);
  auto library_of = [&](size_t count) {
    std::string cells;
    for (size_t i = 1; i <= count; ++i) {
      std::string copy = cell;
      copy.replace(copy.find("compare__inv_1"), 14, "compare__buf_" + std::to_string(i));
      cells += copy;
    }
    return liberty::parse_text(text.substr(0, first) + cells + "}\n", "many.lib");
  };
  const liberty::Group base = liberty::parse_file(cases + "base.lib");
  auto message = [&](const liberty::Group& other) {
    try {
      liberty::compare_libraries(base, other);
    } catch (const liberty::CompareError& error) {
      return std::string(error.what());
    }
    return std::string();
  };
  EXPECT_NE(message(library_of(4)).find("many.lib holds compare__buf_1, compare__buf_2, compare__buf_3, compare__buf_4)"),
            std::string::npos)
      << message(library_of(4));
  EXPECT_NE(message(library_of(5)).find("many.lib holds compare__buf_1, compare__buf_2, compare__buf_3, compare__buf_4 and 1 more)"),
            std::string::npos)
      << message(library_of(5));
  EXPECT_NE(message(liberty::parse_text(text.substr(0, first) + "}\n", "empty.lib")).find("empty.lib holds no cell)"),
            std::string::npos);

  std::string shifted = text;
  const std::string loads = "index_2 (\"0.001, 0.01, 0.1\")";
  for (size_t at = shifted.find(loads); at != std::string::npos; at = shifted.find(loads, at))
    shifted.replace(at, loads.size(), "index_2 (\"0.002, 0.02, 0.2\")");
  EXPECT_EQ(message(liberty::parse_text(shifted, "shifted.lib")),
            cases + "base.lib and shifted.lib have no grid point in common");
}

// a disable arc's scalar transition: compared as one point, and never against an indexed table
TEST(Compare, ScalarTablesCompareTheirOneValue) {
  const std::string indexed = R"(rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0150, 0.0600, 0.4800", \
                        "0.0380, 0.0750, 0.4900", \
                        "0.2100, 0.2300, 0.5600");
                    ecsm_waveform ("3") {
                        index_1 ("0.1, 0.5, 0.9");
                        values ("0.0250, 0.0300, 0.0390");
                    }
                })";
  const auto zero = edited(indexed, "rise_transition (\"scalar\") {\n values (\"0.0000000000\");\n }");
  const auto same = liberty::compare_libraries(zero, zero);
  EXPECT_TRUE(same.passed());
  EXPECT_EQ(same.comparisons, 42u - 9u - 3u + 1u);

  const auto moved = edited(indexed, "rise_transition (\"scalar\") {\n values (\"0.0030000000\");\n }");
  const auto result = liberty::compare_libraries(zero, moved);
  EXPECT_FALSE(result.passed());
  ASSERT_TRUE(result.worst);
  EXPECT_NEAR(result.worst->ratio, 6.0, 1e-9);  // 3 ps against the 0.5 ps bound

  const auto mixed = liberty::compare_libraries(zero, liberty::parse_text(liberty::read_text(cases + "base.lib"), "base.lib"));
  EXPECT_FALSE(mixed.passed());
  ASSERT_EQ(mixed.disjoint.size(), 1u);
  EXPECT_NE(mixed.disjoint[0].find("rise_transition"), std::string::npos) << mixed.disjoint[0];
}
