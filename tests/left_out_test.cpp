#include <gtest/gtest.h>

#include <functional>
#include <string>

#include "report/left_out.h"

using namespace fawave::report;

namespace {

std::string case_file(const std::string& name) {
#ifdef FAWAVE_SOURCE_DIR
  return std::string(FAWAVE_SOURCE_DIR) + "/tests/cases/left_out/" + name;
#else
  return "tests/cases/left_out/" + name;
#endif
}

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(LeftOut, ReadsOnlyCellsNotWritten) {
  auto cells = read_left_out(case_file("two_left_out.json"));
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_EQ(cells[0].key(), "fawave:left_out:sky130_fd_sc_hd__nand2_8:tt_100C_1v80");
  EXPECT_EQ(cells[0].error(), "1.04 of the bound");
  EXPECT_EQ(cells[1].cell, "sky130_fd_sc_hdll__xnor2_1");
  EXPECT_TRUE(read_left_out(case_file("none_left_out.json")).empty());
}

TEST(LeftOut, EveryCellListedWithItsError) {
  EXPECT_TRUE(unlisted(read_left_out(case_file("two_left_out.json")), case_file("pending_both")).empty());
}

TEST(LeftOut, AnotherErrorOrCornerIsNotListed) {
  auto cells = read_left_out(case_file("two_left_out.json"));
  for (const char* pending : {"pending_other_error", "pending_other_corner"}) {
    auto missing = unlisted(cells, case_file(pending));
    ASSERT_EQ(missing.size(), 1u) << pending;
    EXPECT_EQ(missing[0].cell, "sky130_fd_sc_hd__nand2_8") << pending;
  }
}

// the unlisted cell is found whichever of the two comes first
TEST(LeftOut, UnlistedCellInBothOrders) {
  auto cells = read_left_out(case_file("two_left_out.json"));
  auto missing = unlisted(cells, case_file("pending_one"));
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_EQ(missing[0].cell, "sky130_fd_sc_hdll__xnor2_1");

  std::swap(cells[0], cells[1]);
  missing = unlisted(cells, case_file("pending_one"));
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_EQ(missing[0].cell, "sky130_fd_sc_hdll__xnor2_1");
}

TEST(LeftOut, BadInputsFail) {
  std::string message = message_of([] { read_left_out(case_file("garbled.json")); });
  EXPECT_NE(message.find("garbled.json: not a char report"), std::string::npos) << message;

  message = message_of([] { read_left_out(case_file("no_ratio.json")); });
  EXPECT_NE(message.find("no_ratio.json: entry 1 has no unseen_ratio"), std::string::npos) << message;

  message = message_of([] { read_left_out(case_file("absent.json")); });
  EXPECT_NE(message.find("absent.json: cannot be read"), std::string::npos) << message;

  message = message_of([] { unlisted(read_left_out(case_file("two_left_out.json")), case_file("absent_pending")); });
  EXPECT_NE(message.find("absent_pending: cannot be read"), std::string::npos) << message;
}
