#include <gtest/gtest.h>

#include "report/histogram.h"

using namespace fawave;

TEST(Histogram, MedianInBothOrders) {
  EXPECT_DOUBLE_EQ(report::median({1.0, 5.0, 3.0}), 3.0);
  EXPECT_DOUBLE_EQ(report::median({5.0, 1.0, 3.0}), 3.0);
  EXPECT_DOUBLE_EQ(report::median({4.0, 2.0}), 3.0);
  EXPECT_DOUBLE_EQ(report::median({2.0, 4.0}), 3.0);
  EXPECT_THROW(report::median({}), std::invalid_argument);
}

TEST(Histogram, ReadsSignoffReference) {
  auto errors = report::read_reference("tests/cases/histogram/reference.csv");
  ASSERT_EQ(errors.percent.size(), 3u);
  EXPECT_DOUBLE_EQ(errors.percent[0], 10.0);
  EXPECT_DOUBLE_EQ(errors.percent[1], -10.0);
  EXPECT_DOUBLE_EQ(errors.percent[2], 200.0);
  ASSERT_EQ(errors.non_positive_ps.size(), 1u);
  EXPECT_DOUBLE_EQ(errors.non_positive_ps[0], 10.0);
  std::string text = report::histogram(errors);
  EXPECT_NE(text.find("median |error| 10.00 %"), std::string::npos) << text;
  EXPECT_NE(text.find("1 entries with a kit value at or below zero"), std::string::npos) << text;
  EXPECT_NE(text.find("above"), std::string::npos) << text;
}

TEST(Histogram, MissingColumnGarbledRowAndMissingFileFail) {
  EXPECT_THROW(report::read_reference("tests/cases/histogram/no_kit_column.csv"), std::runtime_error);
  EXPECT_THROW(report::read_reference("tests/cases/histogram/garbled.csv"), std::runtime_error);
  EXPECT_THROW(report::read_reference("tests/cases/histogram/short_row.csv"), std::runtime_error);
  EXPECT_THROW(report::read_reference("tests/cases/histogram/nofile.csv"), std::runtime_error);
}
