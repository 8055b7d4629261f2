#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "char/arcs.h"
#include "char/characterise.h"
#include "char/logic.h"
#include "char/table.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "spice/session.h"

using namespace fawave;
namespace fs = std::filesystem;

namespace {

std::string kit_root() { return kit::default_kit_root(); }

// bilinear in x and y, so interpolation must reproduce it exactly
double plane(double x, double y) { return 1.0 + 2.0 * x + 3.0 * y + 4.0 * x * y; }

// one cell at tt_025C_1v80, simulated without the session cache
characterise::Options point_options(const std::string& library, const std::string& cell, const std::string& folder) {
  characterise::Options options;
  options.kit_root = kit_root();
  options.corners = {"tt_025C_1v80"};
  options.libraries = {library};
  options.cells = {cell};
  options.work_dir = (fs::temp_directory_path() / folder).string();
  options.cache_dir.clear();
  return options;
}

table::Table plane_table() {
  table::Table t;
  t.index_1 = {0.01, 0.1, 0.5};
  t.index_2 = {0.001, 0.01, 0.05};
  for (double x : t.index_1)
    for (double y : t.index_2) t.values.push_back(plane(x, y));
  return t;
}

}  // namespace

// INTERPOLATION
TEST(Interpolation, CornersAllDiffer) {
  auto t = plane_table();
  std::vector<double> corners{t.at(0, 0), t.at(0, 2), t.at(2, 0), t.at(2, 2)};
  for (size_t i = 0; i < corners.size(); ++i)
    for (size_t j = i + 1; j < corners.size(); ++j) EXPECT_NE(corners[i], corners[j]);
}

TEST(Interpolation, OffGridInBothAxes) {
  auto t = plane_table();
  EXPECT_NEAR(t.interpolate(0.05, 0.004), plane(0.05, 0.004), 1e-12);
}

TEST(Interpolation, LastIntervalInBothAxes) {
  auto t = plane_table();
  EXPECT_NEAR(t.interpolate(0.37, 0.031), plane(0.37, 0.031), 1e-12);
  EXPECT_NEAR(t.interpolate(0.37, 0.002), plane(0.37, 0.002), 1e-12);
  EXPECT_NEAR(t.interpolate(0.02, 0.031), plane(0.02, 0.031), 1e-12);
}

TEST(Interpolation, OnGridAndAtTheLastPoint) {
  auto t = plane_table();
  EXPECT_DOUBLE_EQ(t.interpolate(0.1, 0.01), plane(0.1, 0.01));
  EXPECT_NEAR(t.interpolate(0.5, 0.05), plane(0.5, 0.05), 1e-12);
}

TEST(Interpolation, NotBilinearInTheWrongOrder) {
  // swapping the axes of a table whose corners differ must change the answer
  auto t = plane_table();
  table::Table swapped = t;
  std::swap(swapped.index_1, swapped.index_2);
  swapped.values.clear();
  for (double y : t.index_2)
    for (double x : t.index_1) swapped.values.push_back(plane(x, y));
  EXPECT_NEAR(swapped.interpolate(0.004, 0.05), plane(0.05, 0.004), 1e-12);
  EXPECT_GT(std::fabs(t.interpolate(0.004, 0.05) - plane(0.05, 0.004)), 1e-3);
}

TEST(Interpolation, GarbledTablesFail) {
  auto t = plane_table();
  t.values.pop_back();
  EXPECT_THROW(t.interpolate(0.1, 0.01), std::invalid_argument);
  auto u = plane_table();
  u.index_1 = {0.1, 0.01, 0.5};
  EXPECT_THROW(u.interpolate(0.1, 0.01), std::invalid_argument);
  auto v = plane_table();
  v.index_2 = {0.01};
  v.values.resize(3);
  EXPECT_THROW(v.interpolate(0.1, 0.01), std::invalid_argument);
}

// BOUND
TEST(Bound, JustPastThePercentage) {
  table::Bound bound;  // 5 % or 2 ps
  double reference = 100e-12;
  EXPECT_LT(bound.ratio(reference * 1.0499, reference), 1.0);
  EXPECT_GT(bound.ratio(reference * 1.0501, reference), 1.0);
  EXPECT_GT(bound.ratio(reference * 0.9499, reference), 1.0);
}

TEST(Bound, JustPastTheAbsoluteFigure) {
  table::Bound bound;
  double reference = 10e-12;
  EXPECT_LT(bound.ratio(reference + 1.99e-12, reference), 1.0);
  EXPECT_GT(bound.ratio(reference + 2.01e-12, reference), 1.0);
}

TEST(Refinement, MidpointsAndMerge) {
  auto mids = table::midpoints({1, 2, 4});
  ASSERT_EQ(mids.size(), 2u);
  EXPECT_DOUBLE_EQ(mids[0], 1.5);
  EXPECT_DOUBLE_EQ(mids[1], 3.0);
  auto merged = table::merge_index({1, 2, 4}, {3.0, 1.5, 3.0});
  EXPECT_EQ(merged, (std::vector<double>{1, 1.5, 2, 3, 4}));
}

// SLOWEST SIDE STATE
TEST(SlowestSideState, UnequalValuesInBothOrders) {
  EXPECT_EQ(characterise::slowest({41.5e-3, 54.5e-3}), 1u);
  EXPECT_EQ(characterise::slowest({54.5e-3, 41.5e-3}), 0u);
  EXPECT_EQ(characterise::slowest({41.5e-3, 54.5e-3, 35.8e-3}), 1u);
  EXPECT_THROW(characterise::slowest({}), std::invalid_argument);
}

// MEASUREMENTS FROM CROSSINGS
TEST(Measure, RisingOutputWithDerate) {
  kit::Header header;
  header.slew_derate = 0.75;
  header.time_scale = 1e-9;
  const auto& fractions = characterise::ecsm_fractions();
  std::vector<double> crossings;
  for (double f : fractions) crossings.push_back(1e-9 + f * 100e-12);  // 100 ps full swing
  auto m = characterise::measure(0.95e-9, fractions, crossings, arcs::Edge::rise, header);
  EXPECT_NEAR(m.delay, 0.1, 1e-9);                 // 1.05 ns - 0.95 ns
  EXPECT_NEAR(m.transition, 0.060 / 0.75, 1e-9);   // 20 to 80 % over the derate
  EXPECT_NEAR(m.ecsm.front(), 0.052, 1e-9);
}

TEST(Measure, WrongOrderAndMissingCrossingsFail) {
  kit::Header header;
  const auto& fractions = characterise::ecsm_fractions();
  std::vector<double> rising;
  for (double f : fractions) rising.push_back(1e-9 + f * 100e-12);
  EXPECT_THROW(characterise::measure(0.9e-9, fractions, rising, arcs::Edge::fall, header), std::runtime_error);
  std::vector<double> short_list(rising.begin(), rising.end() - 1);
  EXPECT_THROW(characterise::measure(0.9e-9, fractions, short_list, arcs::Edge::rise, header), std::invalid_argument);
}

TEST(Measure, RampForTheLibraryThresholds) {
  kit::Header hd, hdll;
  hd.slew_derate = 1.0;
  hdll.slew_derate = 0.75;
  EXPECT_NEAR(characterise::ramp_per_slew(hd), 1.0 / 0.6, 1e-12);
  EXPECT_NEAR(characterise::ramp_per_slew(hdll), 0.75 / 0.6, 1e-12);
  hd.slew_upper_fall = 90;
  EXPECT_THROW(characterise::ramp_per_slew(hd), std::runtime_error);
}

// LOGIC AND ARCS
TEST(Logic, LibertyFunctions) {
  logic::Expression xnor("(!A&!B) | (A&B)");
  EXPECT_TRUE(xnor.evaluate({{"A", false}, {"B", false}}));
  EXPECT_FALSE(xnor.evaluate({{"A", true}, {"B", false}}));
  logic::Expression nand("(!A) | (!B)");
  EXPECT_FALSE(nand.evaluate({{"A", true}, {"B", true}}));
  logic::Expression spaced("A B' + C");
  EXPECT_TRUE(spaced.evaluate({{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_THROW(xnor.evaluate({{"A", true}}), logic::LogicError);
  EXPECT_THROW(logic::Expression("(A & B"), logic::LogicError);
  EXPECT_THROW(logic::Expression("A & & B"), logic::LogicError);
}

TEST(Arcs, XnorTwinsInTheirOwnLayouts) {
  auto kit = kit::Kit::locate(kit_root());
  for (const auto& [id, when] : std::vector<std::pair<std::string, bool>>{{"hd", false}, {"hdll", true}}) {
    const auto& files = kit.library(id);
    std::string cell = files.name + "__xnor2_1";
    auto library = liberty::parse_file_cells(files.liberty("tt_025C_1v80"), {cell});
    auto shape = kit::read_cell_shape(library, cell, files.liberty("tt_025C_1v80"));
    auto groups = arcs::derive_groups(shape);
    ASSERT_EQ(groups.size(), 4u) << id;
    for (const auto& group : groups) {
      EXPECT_EQ(group.side_states.size(), 1u) << id;
      EXPECT_EQ(!group.when.empty(), when) << id;
    }
    auto edges = arcs::edge_arcs(groups, shape);
    EXPECT_EQ(edges.size(), 8u);
    for (const auto& edge : edges) {
      bool positive = groups[edge.group].timing_sense == "positive_unate";
      EXPECT_EQ(edge.input_edge == edge.output_edge, positive) << edge.label();
    }
  }
}

TEST(Arcs, HdGroupWithoutWhenKeepsEverySideState) {
  auto kit = kit::Kit::locate(kit_root());
  const auto& files = kit.library("hd");
  std::string cell = files.name + "__a21oi_1";
  auto library = liberty::parse_file_cells(files.liberty("tt_025C_1v80"), {cell});
  auto shape = kit::read_cell_shape(library, cell, files.liberty("tt_025C_1v80"));
  auto groups = arcs::derive_groups(shape);
  size_t most = 0;
  for (const auto& group : groups) most = std::max(most, group.side_states.size());
  EXPECT_GT(most, 1u);  // B1 to Y on hd sees A1, A2 in three sensitising states
}

// SESSION RUNNER (design review R2)
TEST(Session, CleanDeckGivesItsValues) {
  auto result = spice::run_session("tests/cases/session/good.sp", {"t50"});
  EXPECT_NEAR(result.values.at("t50"), 1.7436e-9, 1e-12);
}

TEST(Session, ErrorLineFailsTheRun) {
  EXPECT_THROW(spice::run_session("tests/cases/session/error_line.sp", {"t50"}), spice::SessionError);
}

TEST(Session, EmptyMeasureFailsTheRun) {
  EXPECT_THROW(spice::run_session("tests/cases/session/empty_meas.sp", {"t50"}), spice::SessionError);
  EXPECT_THROW(spice::read_log("t50 = \n", "log"), spice::SessionError);
}

TEST(Session, FailedSecondTranFailsTheRun) {
  EXPECT_THROW(spice::run_session("tests/cases/session/second_tran.sp", {"t50_1", "t50_2"}), spice::SessionError);
}

TEST(Session, MissingValueAndMissingDeckFail) {
  EXPECT_THROW(spice::run_session("tests/cases/session/good.sp", {"t50", "t80"}), spice::SessionError);
  EXPECT_THROW(spice::run_session("tests/cases/session/nodeck.sp", {"t50"}), spice::SessionError);
}

TEST(Session, TemplateFieldsMustMatch) {
  EXPECT_EQ(spice::render("a {{x}} b", {{"x", "1"}}, "t"), "a 1 b");
  EXPECT_THROW(spice::render("a {{x}} b", {}, "t"), spice::SessionError);
  EXPECT_THROW(spice::render("a b", {{"x", "1"}}, "t"), spice::SessionError);
  EXPECT_THROW(spice::render("a {{x b", {{"x", "1"}}, "t"), spice::SessionError);
}

// TIME STEP
// Halving the largest time step must move the delay at one point by at most 0.5 ps or 0.5 %.
TEST(TimeStep, HalvedStepMovesDelayLittle) {
  auto options = point_options("hd", "xnor2_1", "fawave_time_step");
  options.netlist = "plain";
  std::vector<std::pair<double, double>> points{{0.4665270, 0.0011382400}, {0.0100000, 0.0305692000}};
  auto coarse = characterise::simulate_points(options, points);
  options.max_step_scale = 2.0;
  auto fine = characterise::simulate_points(options, points);
  for (size_t a = 0; a < coarse.results.size(); ++a) {
    for (size_t p = 0; p < points.size(); ++p) {
      double delay = coarse.results[a][p].delay, moved = std::fabs(fine.results[a][p].delay - delay);
      EXPECT_LE(moved, std::max(0.0005, 0.005 * std::fabs(delay))) << coarse.arcs[a].label() << " point " << p;
      double transition = coarse.results[a][p].transition;
      EXPECT_LE(std::fabs(fine.results[a][p].transition - transition), std::max(0.0005, 0.005 * transition))
          << coarse.arcs[a].label() << " point " << p;
    }
  }
}

// SESSION RETRY
// On the extracted hdll nand2_8 at this point the fine run of B rising ends on
// "Timestep too small" at its last step; the session must run again and succeed.
TEST(SessionRetry, TimestepTooSmallAtTheLastStepRunsAgain) {
  auto options = point_options("hdll", "nand2_8", "fawave_retry");
  auto run = characterise::simulate_points(options, {{0.2823110, 0.1259325}});
  ASSERT_EQ(run.notes.size(), 1u);
  EXPECT_NE(run.notes.front().find("Timestep too small"), std::string::npos) << run.notes.front();
  for (const auto& arc : run.results) EXPECT_GT(arc.front().delay, 0.0);
}

// REFINEMENT AND WRITING DECISIONS
TEST(Refinement, JustPastHalfTheBoundJoinsTheIndex) {
  EXPECT_FALSE(table::joins_index(0.4999));
  EXPECT_TRUE(table::joins_index(0.5001));
}

TEST(Refinement, JustPastTheBoundLeavesTheCellOut) {
  EXPECT_TRUE(table::within_bound(0.9999));
  EXPECT_FALSE(table::within_bound(1.0001));
}

TEST(Refinement, WorstUnseenPointInBothOrders) {
  characterise::Unseen small, large;
  small.ratio = 0.2;
  small.where = "small";
  large.ratio = 0.4;
  large.where = "large";
  characterise::Unseen first;
  characterise::keep_worst(first, small);
  characterise::keep_worst(first, large);
  EXPECT_EQ(first.where, "large");
  characterise::Unseen second;
  characterise::keep_worst(second, large);
  characterise::keep_worst(second, small);
  EXPECT_EQ(second.where, "large");
}

TEST(Measure, EcsmOutOfOrderFails) {
  kit::Header header;
  const auto& fractions = characterise::ecsm_fractions();
  std::vector<double> rising;
  for (double f : fractions) rising.push_back(1e-9 + f * 100e-12);
  std::swap(rising[1], rising[2]);  // 0.05 after 0.1
  EXPECT_THROW(characterise::measure(0.9e-9, fractions, rising, arcs::Edge::rise, header), std::runtime_error);
  std::vector<double> falling;
  for (double f : fractions) falling.push_back(1e-9 + (1 - f) * 100e-12);
  EXPECT_NO_THROW(characterise::measure(0.9e-9, fractions, falling, arcs::Edge::fall, header));
  std::swap(falling[11], falling[12]);
  EXPECT_THROW(characterise::measure(0.9e-9, fractions, falling, arcs::Edge::fall, header), std::runtime_error);
}
