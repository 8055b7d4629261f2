#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <string>
#include <vector>

#include "liberty/liberty.h"
#include "liberty/merge.h"

namespace fawave::liberty {
namespace {

namespace fs = std::filesystem;

std::string case_file(const std::string& name) {
#ifdef FAWAVE_SOURCE_DIR
  return std::string(FAWAVE_SOURCE_DIR) + "/tests/cases/merge/" + name;
#else
  return "tests/cases/merge/" + name;
#endif
}

// message of the exception thrown by merging the files, or a failure when none is thrown
std::string merge_error(const std::vector<std::string>& names) {
  std::vector<std::string> paths;
  for (const auto& name : names) paths.push_back(case_file(name));
  try {
    merge_files(paths);
  } catch (const std::exception& error) {
    return error.what();
  }
  ADD_FAILURE() << "no exception thrown";
  return {};
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// GOOD PAIR
TEST(MergeCases, PairMergesWithoutWireLoad) {
  for (const auto& order : {std::vector<std::string>{"inv_1.lib", "buf_1.lib"}, {"buf_1.lib", "inv_1.lib"}}) {
    const std::string text = merge_files({case_file(order[0]), case_file(order[1])});
    const Group merged = parse_text(text, "merged");
    const auto cells = merged.children("cell");
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells[0]->name(), "small__" + order[0].substr(0, order[0].find('.')));
    EXPECT_EQ(merged.children("lu_table_template").size(), 1u);
    EXPECT_EQ(merged.value("nom_temperature"), "100.0000000000");

    // the largest slew is inv_1's 1.2 in either order, not the header's 1.5
    EXPECT_EQ(merged.value("default_max_transition"), "1.2000000000") << order[0];
    EXPECT_FALSE(contains(text, "wire_load")) << text.substr(0, 1200);
    EXPECT_FALSE(contains(text, "Wire load")) << text.substr(0, 1200);
    EXPECT_TRUE(contains(text, "    }\n    lu_table_template (\"del_1_2_2\")")) << text.substr(0, 1200);
  }
}

// BAD INPUTS
TEST(MergeCases, SameFileTwiceFails) {
  const std::string message = merge_error({"inv_1.lib", "inv_1.lib"});
  EXPECT_TRUE(contains(message, "cell small__inv_1 is in " + case_file("inv_1.lib") + " (line 47) and again in " +
                                    case_file("inv_1.lib") + " (line 47)"))
      << message;
}

TEST(MergeCases, CellInTwoFilesFails) {
  const fs::path folder = fs::temp_directory_path() / ("fawave_merge_copy_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  const std::string copy = (folder / "copy.lib").string();
  fs::copy_file(case_file("inv_1.lib"), copy, fs::copy_options::overwrite_existing);
  std::string message;
  try {
    merge_files({case_file("buf_1.lib"), case_file("inv_1.lib"), copy});
    ADD_FAILURE() << "no exception thrown";
  } catch (const std::exception& error) {
    message = error.what();
  }
  fs::remove_all(folder);
  EXPECT_TRUE(contains(message, "cell small__inv_1 is in " + case_file("inv_1.lib") + " (line 47) and again in " + copy +
                                    " (line 47)"))
      << message;
}

TEST(MergeCases, TableValueNotANumberFails) {
  struct Case {
    std::string file, expected;
  };
  const std::vector<Case> cases = {
      {"bad_values.lib", ":63: attribute 'values' of cell_rise (del_1_2_2): not a number: '0.01235x9100'"},
      {"bad_index.lib", ":66: attribute 'index_1' of rise_transition (del_1_2_2): not a number: '0.01235x9100'"},
      {"bad_ecsm.lib", ":80: attribute 'values' of ecsm_waveform (2): not a number: '0.01235x9100'"},
  };
  for (const Case& bad : cases) {
    // alone and behind a good file
    for (const auto& files : {std::vector<std::string>{bad.file}, {"buf_1.lib", bad.file}}) {
      const std::string message = merge_error(files);
      EXPECT_EQ(message.rfind(case_file(bad.file) + bad.expected, 0), 0u) << message;
    }
  }
}

TEST(MergeCases, HeaderDifferenceNamesAttributeAndBothValues) {
  const std::string message = merge_error({"inv_1.lib", "other_temperature.lib"});
  EXPECT_TRUE(contains(message, case_file("other_temperature.lib") + ": header differs from " + case_file("inv_1.lib") +
                                    "'s:"))
      << message;
  EXPECT_TRUE(contains(message, "nom_temperature is 100.0000000000 at " + case_file("inv_1.lib") +
                                    ":38 and 25.0000000000 at " + case_file("other_temperature.lib") + ":38"))
      << message;
  // one difference, one line
  EXPECT_EQ(std::count(message.begin(), message.end(), '\n'), 1) << message;
}

TEST(MergeCases, MissingFileFails) {
  const std::string message = merge_error({"inv_1.lib", "nofile.lib"});
  EXPECT_EQ(message, case_file("nofile.lib") + ": cannot open (no such file)");
}

}  // namespace
}  // namespace fawave::liberty
