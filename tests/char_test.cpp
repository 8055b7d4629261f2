#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>

#include <unistd.h>

#include "char/arcs.h"
#include "char/characterise.h"
#include "char/logic.h"
#include "char/table.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "spice/pool.h"
#include "spice/init.h"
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
  // ctest runs tests in processes of their own at once: each keeps to its own folder
  options.work_dir = (fs::temp_directory_path() / (folder + "_" + std::to_string(getpid()))).string();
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

TEST(Interpolation, CentreOfTheLastCell) {
  // midway in the last slew interval and the last load interval at once
  auto t = plane_table();
  EXPECT_NEAR(t.interpolate(0.3, 0.03), plane(0.3, 0.03), 1e-12);
  double corners = 0.25 * (t.at(1, 1) + t.at(1, 2) + t.at(2, 1) + t.at(2, 2));
  EXPECT_NEAR(t.interpolate(0.3, 0.03), corners, 1e-12);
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

// THREE-STATE OUTPUTS (design review R1, R3)
TEST(Arcs, EinvpTwinsInTheirOwnLayouts) {
  using arcs::Edge;
  using arcs::Kind;
  auto kit = kit::Kit::locate(kit_root());
  struct Expected {
    Kind kind;
    std::string timing_type;
    std::vector<std::pair<bool, Edge>> states;  // A's level and the output edge of each side state
  };
  const std::map<std::string, std::vector<Expected>> layouts{
      {"hd",
       {{Kind::combinational, "combinational", {}},
        {Kind::enable, "three_state_enable", {{false, Edge::rise}, {true, Edge::fall}}},
        {Kind::disable, "three_state_disable", {{false, Edge::fall}, {true, Edge::rise}}}}},
      {"hdll",
       {{Kind::combinational, "combinational", {}},
        {Kind::enable, "three_state_enable_rise", {{false, Edge::rise}}},
        {Kind::enable, "three_state_enable_fall", {{true, Edge::fall}}},
        {Kind::disable, "three_state_disable_rise", {{true, Edge::rise}}},
        {Kind::disable, "three_state_disable_fall", {{false, Edge::fall}}}}}};
  for (const auto& [id, expected] : layouts) {
    const auto& files = kit.library(id);
    std::string cell = files.name + "__einvp_2";
    auto library = liberty::parse_file_cells(files.liberty("tt_025C_1v80"), {cell});
    auto shape = kit::read_cell_shape(library, cell, files.liberty("tt_025C_1v80"));
    auto groups = arcs::derive_groups(shape);
    ASSERT_EQ(groups.size(), expected.size()) << id;
    for (size_t g = 0; g < groups.size(); ++g) {
      const auto& group = groups[g];
      EXPECT_EQ(group.kind, expected[g].kind) << id << " group " << g;
      EXPECT_EQ(group.timing_type, expected[g].timing_type) << id << " group " << g;
      if (group.kind == Kind::combinational) {
        // A to Z only while the driver is on
        ASSERT_EQ(group.side_states.size(), 1u) << id;
        EXPECT_TRUE(group.side_states[0].at("TE")) << id;
        EXPECT_TRUE(group.has(Edge::rise) && group.has(Edge::fall)) << id;
        continue;
      }
      ASSERT_EQ(group.side_states.size(), expected[g].states.size()) << id << " " << group.timing_type;
      for (size_t s = 0; s < group.side_states.size(); ++s) {
        EXPECT_EQ(group.side_states[s].at("A"), expected[g].states[s].first) << id << " " << group.timing_type;
        EXPECT_EQ(group.output_edges[s], expected[g].states[s].second) << id << " " << group.timing_type;
        // TE rising turns the driver on, falling turns it off
        EXPECT_EQ(group.input_edges[s], group.kind == Kind::enable ? Edge::rise : Edge::fall) << id;
      }
      EXPECT_EQ(group.has(Edge::rise) + group.has(Edge::fall), int(expected[g].states.size())) << id;
    }
    auto edges = arcs::edge_arcs(groups, shape);
    EXPECT_EQ(edges.size(), 6u) << id;
    for (const auto& edge : edges) EXPECT_EQ(edge.kind, groups[edge.group].kind) << edge.label();
  }
}

TEST(Arcs, ThreeStateTimingWithoutThreeStatePinFails) {
  kit::CellShape shape;
  shape.name = "small__einvp_2";
  shape.pins = {{"A", "input", "", "", {}}, {"TE", "input", "", "", {}}, {"Z", "output", "(!A)", "", {}}};
  kit::TimingGroupShape timing;
  timing.related_pin = "TE";
  timing.timing_type = "three_state_disable";
  shape.pins[2].timing.push_back(timing);
  EXPECT_THROW(arcs::derive_groups(shape), std::runtime_error);  // no three_state on Z
  shape.pins[2].three_state = "(TE')";
  EXPECT_EQ(arcs::derive_groups(shape).size(), 1u);
  shape.pins[2].timing[0].timing_type = "three_state_disable_up";  // garbled suffix
  EXPECT_THROW(arcs::derive_groups(shape), std::runtime_error);
  shape.pins[2].timing[0].timing_type = "three_state_enable";
  shape.pins[2].timing[0].related_pin = "A";  // A does not turn the driver on
  EXPECT_THROW(arcs::derive_groups(shape), std::runtime_error);
}

TEST(ThreeState, DeckLoadIsTheIndexLessThePinCapacitance) {
  EXPECT_NEAR(characterise::deck_load(0.0052, 0.0047), 0.0005, 1e-15);
  EXPECT_THROW(characterise::deck_load(0.0047 - 1e-9, 0.0047), std::runtime_error);  // just below
  EXPECT_THROW(characterise::deck_load(0.0047, 0.0047), std::runtime_error);         // nothing outside the pin
  EXPECT_THROW(characterise::deck_load(std::nan(""), 0.0047), std::invalid_argument);
  EXPECT_THROW(characterise::deck_load(0.0052, -0.001), std::invalid_argument);
}

// In both libraries the shipped index is the kit's outside load plus the kit's own pin capacitance;
// restated with a pin capacitance of ours, each deck load is the kit's outside load or more, while
// the shipped index itself would leave no outside load at its first value
TEST(ThreeState, LoadRuleOnTheShippedIndexOfBothLibraries) {
  auto kit = kit::Kit::locate(kit_root());
  const liberty::PinCapacitance ours{0.0048, 0.0044};  // rise larger, as measured on the extracted hd netlist
  const liberty::PinCapacitance swapped{0.0044, 0.0048};
  for (const std::string id : {"hd", "hdll"}) {
    const auto& files = kit.library(id);
    const std::string cell = files.name + "__einvp_2";
    auto library = liberty::parse_file_cells(files.liberty("tt_025C_1v80"), {cell});
    auto shape = kit::read_cell_shape(library, cell, files.liberty("tt_025C_1v80"));
    const double shipped_capacitance = library.child("cell", cell)->child("pin", "Z")->number("capacitance");
    const auto& index = shape.pins.at(2).timing.at(0).index_2;
    ASSERT_EQ(index.size(), 7u) << id;
    // the kit's smallest outside load, 0.5 fF (hd writes its index from a pin capacitance 0.3 aF above its attribute)
    EXPECT_NEAR(index.front() - shipped_capacitance, 0.0005, 1e-6) << id;
    EXPECT_THROW(characterise::deck_load(index.front(), ours.rise), std::runtime_error) << id;

    for (const auto& pin : {ours, swapped}) {
      auto loads = characterise::three_state_loads(index, shipped_capacitance, pin);
      ASSERT_EQ(loads.size(), index.size());
      for (size_t j = 0; j < loads.size(); ++j) {
        const double outside = index[j] - shipped_capacitance;
        EXPECT_NEAR(loads[j], outside + 0.0048, 1e-9) << id << " load " << j;
        // the larger edge gets the kit's outside load, the smaller one more by the difference
        EXPECT_NEAR(characterise::deck_load(loads[j], 0.0048), outside, 1e-9) << id;
        EXPECT_NEAR(characterise::deck_load(loads[j], 0.0044), outside + 0.0004, 1e-9) << id;
      }
    }
    EXPECT_THROW(characterise::three_state_loads(index, index.front(), ours), std::runtime_error) << id;
    EXPECT_THROW(characterise::three_state_loads({}, shipped_capacitance, ours), std::invalid_argument) << id;
  }
}

TEST(ThreeState, OffStateTakesTheLargerStateOfEachEdge) {
  const liberty::PinCapacitance low_a{0.0048, 0.0044}, high_a{0.0040, 0.0046};
  for (const auto& states : {std::vector<liberty::PinCapacitance>{low_a, high_a}, {high_a, low_a}}) {
    const auto c = characterise::off_state_capacitance(states);
    EXPECT_DOUBLE_EQ(c.rise, 0.0048);
    EXPECT_DOUBLE_EQ(c.fall, 0.0046);
  }
  EXPECT_THROW(characterise::off_state_capacitance({}), std::invalid_argument);
  EXPECT_THROW(characterise::off_state_capacitance({low_a, {0.0, 0.004}}), std::runtime_error);
  EXPECT_THROW(characterise::off_state_capacitance({{std::nan(""), 0.004}}), std::runtime_error);
}

TEST(ThreeState, DisableDelayFromTheHoldingCurrent) {
  using arcs::Edge;
  const double ps = 1e-12;
  // 0 to Z: a low output sinks the source's current, which flows out of its positive node
  EXPECT_NEAR(characterise::disable_delay(Edge::rise, 100 * ps, 115 * ps, -300e-6, -1e-9, 1e-9), 0.015, 1e-12);
  EXPECT_NEAR(characterise::disable_delay(Edge::fall, 100 * ps, 210 * ps, 120e-6, 1e-9, 1e-9), 0.110, 1e-12);
  // a swapped edge: the current flows the other way
  EXPECT_THROW(characterise::disable_delay(Edge::fall, 100 * ps, 115 * ps, -300e-6, -1e-9, 1e-9), std::runtime_error);
  EXPECT_THROW(characterise::disable_delay(Edge::rise, 100 * ps, 210 * ps, 120e-6, 1e-9, 1e-9), std::runtime_error);
  // a driver that never turns off: the end current just past the fraction, and just inside it
  const double start = -300e-6, edge = characterise::disable_fraction * start;
  EXPECT_THROW(characterise::disable_delay(Edge::rise, 0, 15 * ps, start, edge * 1.001, 1e-9), std::runtime_error);
  EXPECT_NO_THROW(characterise::disable_delay(Edge::rise, 0, 15 * ps, start, edge * 0.999, 1e-9));
  // no current at the start
  EXPECT_THROW(characterise::disable_delay(Edge::rise, 0, 15 * ps, 0, 0, 1e-9), std::runtime_error);
  EXPECT_THROW(characterise::disable_delay(Edge::rise, 0, std::nan(""), start, 0, 1e-9), std::runtime_error);
}

// an enabled output is held at the rail its edge leaves; one held at the other rail is caught
TEST(ThreeState, OutputMustStartAtTheRailItsEdgeLeaves) {
  using arcs::Edge;
  const double vdd = 1.8, margin = 0.02 * vdd;
  EXPECT_NO_THROW(characterise::check_start(Edge::rise, 1e-6, vdd));
  EXPECT_NO_THROW(characterise::check_start(Edge::fall, vdd - 1e-6, vdd));
  EXPECT_NO_THROW(characterise::check_start(Edge::rise, margin * 0.999, vdd));
  EXPECT_THROW(characterise::check_start(Edge::rise, margin * 1.001, vdd), std::runtime_error);
  EXPECT_THROW(characterise::check_start(Edge::fall, vdd - margin * 1.001, vdd), std::runtime_error);
  EXPECT_THROW(characterise::check_start(Edge::rise, vdd, vdd), std::runtime_error);  // the wrong rail
  EXPECT_THROW(characterise::check_start(Edge::fall, 0, vdd), std::runtime_error);
  EXPECT_THROW(characterise::check_start(Edge::rise, std::nan(""), vdd), std::runtime_error);
}

// The planted patch sets Z's hold source to the wrong rail in a copy of the deck templates, and the
// run of one point must stop on the enable arc whose output rises
TEST(ThreeState, EnableStartingAtTheWrongRailIsCaught) {
  auto options = point_options("hdll", "einvp_2", "fawave_wrong_rail");
  const fs::path copy = fs::path(options.work_dir) / "copy";
  fs::create_directories(copy);
  fs::copy(fs::path("decks"), copy / "decks", fs::copy_options::recursive | fs::copy_options::overwrite_existing);
  const std::string command = "patch -s -p1 -d " + copy.string() + " < tests/faults/enable_wrong_rail.patch";
  ASSERT_EQ(std::system(command.c_str()), 0) << command;
  options.deck_dir = (copy / "decks").string();
  try {
    characterise::simulate_points(options, {{0.0531329, 0.01}});
    FAIL() << "a run with Z held at the wrong rail passed";
  } catch (const std::runtime_error& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("TE_rise_Z_rise_A0_enable"), std::string::npos) << message;
    EXPECT_NE(message.find("started past its stop level, at the rail its rise goes to"), std::string::npos) << message;
  }
}

// SESSION RUNNER (design review R2)
namespace {

// ctest runs tests in processes of their own at once, and a session writes its log beside its deck,
// so each process runs a copy of the case in a folder of its own
std::string session_case(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("fawave_session_" + std::to_string(getpid()));
  spice::write_init(folder.string(), spice::init_text(kit::default_kit_root()));
  fs::path source = fs::path("tests/cases/session") / name;
  if (fs::exists(source)) fs::copy_file(source, folder / name, fs::copy_options::overwrite_existing);
  return (folder / name).string();
}

}  // namespace

TEST(Session, CleanDeckGivesItsValues) {
  auto result = spice::run_session(session_case("good.sp"), {"t50"});
  EXPECT_NEAR(result.values.at("t50"), 1.7436e-9, 1e-12);
}

TEST(Session, ErrorLineFailsTheRun) {
  EXPECT_THROW(spice::run_session(session_case("error_line.sp"), {"t50"}), spice::SessionError);
}

TEST(Session, EmptyMeasureFailsTheRun) {
  EXPECT_THROW(spice::run_session(session_case("empty_meas.sp"), {"t50"}), spice::SessionError);
  EXPECT_THROW(spice::read_log("t50 = \n", "log"), spice::SessionError);
}

// a transient ended by the deck's own "stop when" is not a failure; any other interruption is
TEST(Session, StopConditionEndsTheRunWithoutFailing) {
  auto result = spice::run_session(session_case("stop_when.sp"), {"t50", "tend"});
  EXPECT_NEAR(result.values.at("t50"), 1.7436e-9, 1e-12);
  EXPECT_LT(result.values.at("tend"), 8e-9);  // stopped near 5.7 ns, well before the 20 ns asked for
  const std::string stopped =
      " Reference value :  0.0e+00\r1 : condition met: stop  when v(out) < 0.018\n"
      "doAnalyses: pause requested\n\ntran simulation interrupted\nt50 = 1e-9\n";
  EXPECT_EQ(spice::read_log(stopped, "log").at("t50"), 1e-9);
  // from the tenth stop on, ngspice prints no space before the colon
  EXPECT_EQ(spice::read_log("10: condition met: stop  when v(y) > 1.782\ndoAnalyses: pause requested\n\n"
                            "tran simulation interrupted\nt50 = 2e-9\n", "log").at("t50"), 2e-9);
}

TEST(Session, InterruptionWithoutAStopConditionFails) {
  EXPECT_THROW(spice::read_log("doAnalyses: pause requested\ntran simulation interrupted\nt50 = 1e-9\n", "log"),
               spice::SessionError);
  // the condition, but no pause before the interruption
  EXPECT_THROW(spice::read_log("1 : condition met: stop  when v(out) < 0.018\ntran simulation interrupted\n", "log"),
               spice::SessionError);
  // the interruption one line past the four that may follow the condition
  EXPECT_THROW(spice::read_log("1 : condition met: stop  when v(out) < 0.018\ndoAnalyses: pause requested\n\n\n\n"
                               "tran simulation interrupted\n", "log"),
               spice::SessionError);
  // a second interruption after the one the condition explains
  EXPECT_THROW(spice::read_log("1 : condition met: stop  when v(out) < 0.018\ndoAnalyses: pause requested\n"
                               "tran simulation interrupted\ntran simulation interrupted\n", "log"),
               spice::SessionError);
}

TEST(Session, FailedSecondTranFailsTheRun) {
  EXPECT_THROW(spice::run_session(session_case("second_tran.sp"), {"t50_1", "t50_2"}), spice::SessionError);
}

TEST(Session, MissingValueAndMissingDeckFail) {
  EXPECT_THROW(spice::run_session(session_case("good.sp"), {"t50", "t80"}), spice::SessionError);
  EXPECT_THROW(spice::run_session(session_case("nodeck.sp"), {"t50"}), spice::SessionError);
}

TEST(Session, TemplateFieldsMustMatch) {
  EXPECT_EQ(spice::render("a {{x}} b", {{"x", "1"}}, "t"), "a 1 b");
  EXPECT_THROW(spice::render("a {{x}} b", {}, "t"), spice::SessionError);
  EXPECT_THROW(spice::render("a b", {{"x", "1"}}, "t"), spice::SessionError);
  EXPECT_THROW(spice::render("a {{x b", {{"x", "1"}}, "t"), spice::SessionError);
}

// TIME STEP
// Halving every largest time step must move the delay and slew at each of three points of hd xnor2_1 by
// at most 0.5 ps or 0.5 %, and every ECSM crossing by at most 0.5 ps or 0.5 % of its time from the input
// threshold.
class TimeStep : public ::testing::Test {
 protected:
  // a failure here is kept and fails each test, never a skip
  static void SetUpTestSuite() {
    try {
      auto options = point_options("hd", "xnor2_1", "fawave_time_step");
      options.netlist = "plain";
      coarse_ = new characterise::PointRun(characterise::simulate_points(options, points()));
      options.max_step_scale = 2.0;
      fine_ = new characterise::PointRun(characterise::simulate_points(options, points()));
    } catch (const std::exception& error) {
      error_ = error.what();
    }
  }
  void SetUp() override { ASSERT_TRUE(error_.empty() && coarse_ && fine_) << "simulation failed: " << error_; }
  static void TearDownTestSuite() {
    delete coarse_;
    delete fine_;
  }
  // the first point lies below the other two, so they take their steps from its edge as in a sweep
  static std::vector<std::pair<double, double>> points() {
    return {{0.0100000, 0.0011382400}, {0.4665270, 0.0011382400}, {0.0100000, 0.0305692000}};
  }
  static bool within(double moved, double reference) { return moved <= std::max(0.0005, 0.005 * std::fabs(reference)); }
  static characterise::PointRun* coarse_;
  static characterise::PointRun* fine_;
  static std::string error_;
};
characterise::PointRun* TimeStep::coarse_ = nullptr;
characterise::PointRun* TimeStep::fine_ = nullptr;
std::string TimeStep::error_;

TEST_F(TimeStep, HalvedStepMovesDelayLittle) {
  for (size_t a = 0; a < coarse_->results.size(); ++a) {
    for (size_t p = 0; p < points().size(); ++p) {
      const auto &c = coarse_->results[a][p], &f = fine_->results[a][p];
      EXPECT_TRUE(within(std::fabs(f.delay - c.delay), c.delay)) << coarse_->arcs[a].label() << " point " << p;
      EXPECT_TRUE(within(std::fabs(f.transition - c.transition), c.transition))
          << coarse_->arcs[a].label() << " point " << p;
    }
  }
}

TEST_F(TimeStep, HalvedStepMovesEcsmCrossingsLittle) {
  size_t compared = 0;
  for (size_t a = 0; a < coarse_->results.size(); ++a) {
    for (size_t p = 0; p < points().size(); ++p) {
      const auto &c = coarse_->results[a][p], &f = fine_->results[a][p];
      ASSERT_EQ(c.ecsm.size(), characterise::ecsm_fractions().size());
      ASSERT_EQ(f.ecsm.size(), c.ecsm.size());
      for (size_t k = 0; k < c.ecsm.size(); ++k, ++compared)
        EXPECT_TRUE(within(std::fabs(f.ecsm[k] - c.ecsm[k]), c.ecsm[k]))
            << coarse_->arcs[a].label() << " point " << p << " fraction " << characterise::ecsm_fractions()[k] << ": "
            << c.ecsm[k] << " against " << f.ecsm[k];
    }
  }
  EXPECT_EQ(compared, 8u * 3u * 13u);
}

// On the extracted hdll nand2_8 at this point the second run of B rising once ended on "Timestep too
// small" at its last step; the single run that stops where the output has passed 0.99 of its swing runs.
TEST(LastStep, PointThatOnceEndedOnTimestepTooSmallRuns) {
  auto options = point_options("hdll", "nand2_8", "fawave_retry");
  auto run = characterise::simulate_points(options, {{0.2823110, 0.1259325}});
  for (const auto& arc : run.results) EXPECT_GT(arc.front().delay, 0.0);
}

// STEP CHOICE
// The sweep template on a follower: the output edge is 0.8 of the ramp exactly. The first point
// expects the edge it is given; a later one takes its neighbour's measured edge.
namespace {

struct FollowerRun {
  std::vector<double> edges, again, early;
};

// the stop line the product renders for a rising output of 1.8 V
const std::string follower_stop = "  stop when v(y) > 1.782 when time < $before_end";

FollowerRun run_follower(const std::string& folder_name, const std::vector<double>& ramps,
                         const std::vector<int>& neighbours, const std::vector<double>& expected,
                         const std::string& settle = "100e-12", const std::string& stop = follower_stop) {
  auto number = [](double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return std::string(text);
  };
  std::string slews, loads, points, neighbour_list, expected_list;
  for (size_t i = 0; i < ramps.size(); ++i) {
    slews += number(ramps[i]) + " ";
    loads += "1e-15 ";
    points += std::to_string(i + 1) + " ";
    neighbour_list += std::to_string(neighbours[i]) + " ";
    expected_list += number(expected[i]) + " ";
  }
  std::string sweep = spice::render(spice::read_file("decks/sweep.sp"),
                                    {{"label", "follower"}, {"prefix", "f"}, {"side", ""}, {"slews", slews},
                                     {"loads", loads}, {"points", points}, {"neighbours", neighbour_list},
                                     {"expected", expected_list}, {"offset", "0"}, {"max_points", "900"},
                                     {"ramp_per_slew", "1"}, {"start", "50e-12"},
                                     {"source", "va"}, {"from", "0"}, {"to", "1.8"}, {"settle", settle},
                                     {"settle_per_farad", "0"}, {"steps_per_ramp", "20"}, {"steps_per_run", "400"},
                                     {"steps_per_edge", "40"}, {"output", "y"}, {"output_edge", "rise"},
                                     {"probe_early", "0.18"}, {"probe_late", "1.62"},
                                     {"last_level", "1.764"}, {"short_of", "<"}, {"longer_runs", "3"},
                                     {"stop", stop}, {"measures", ""},
                                     {"names", "f_edge_$i f_again_$i f_probe_early_$i"}},
                                    "decks/sweep.sp");
  fs::path folder = fs::temp_directory_path() / folder_name;
  fs::create_directories(folder);
  spice::write_init(folder.string(), spice::init_text(kit::default_kit_root()));
  std::string deck = (folder / "follower.sp").string();
  spice::write_file(deck, spice::render(spice::read_file("tests/cases/step/follower.sp"), {{"sweeps", sweep}},
                                        "tests/cases/step/follower.sp"));
  auto result = spice::run_session(deck, {});
  FollowerRun out;
  for (size_t i = 1; i <= ramps.size(); ++i) {
    out.edges.push_back(result.values.at("f_edge_" + std::to_string(i)));
    out.again.push_back(result.values.at("f_again_" + std::to_string(i)));
    out.early.push_back(result.values.at("f_probe_early_" + std::to_string(i)));
  }
  return out;
}

}  // namespace

// An edge expected 0.1 % longer than it is holds just under forty steps and runs again; 0.1 % shorter does not.
TEST(StepChoice, EdgeJustUnderFortyStepsRunsAgain) {
  const double ramp = 100e-12, edge = 0.8 * ramp;
  auto under = run_follower("fawave_step_under", {ramp}, {0}, {edge * 1.001});
  auto over = run_follower("fawave_step_over", {ramp}, {0}, {edge * 0.999});
  EXPECT_NEAR(under.edges[0], edge, 1e-15);
  EXPECT_NEAR(over.edges[0], edge, 1e-15);
  EXPECT_EQ(under.again[0], 1);
  EXPECT_EQ(over.again[0], 0);
}

// The neighbour's edge sets the step in both orders: from a shorter edge no second run, from a
// longer one a second run; the figures are the same either way.
TEST(StepChoice, NeighbouringEstimateInBothOrders) {
  const double short_ramp = 60e-12, long_ramp = 300e-12;
  auto upward = run_follower("fawave_step_upward", {short_ramp, long_ramp}, {0, 1}, {0.5 * 0.8 * short_ramp, 0});
  auto downward = run_follower("fawave_step_downward", {long_ramp, short_ramp}, {0, 1}, {0.5 * 0.8 * long_ramp, 0});
  EXPECT_EQ(upward.again[1], 0);    // a 48 ps edge sets the step of a 240 ps one
  EXPECT_EQ(downward.again[1], 1);  // a 240 ps edge sets the step of a 48 ps one
  EXPECT_NEAR(upward.edges[1], downward.edges[0], 1e-15);
  EXPECT_NEAR(upward.edges[0], downward.edges[1], 1e-15);
  EXPECT_NEAR(upward.early[1], downward.early[0], 1e-15);
  EXPECT_NEAR(upward.early[0], downward.early[1], 1e-15);
}

// With no settling time the follower's output passes 1.7829 V only at the run's last point, where
// the ramp ends (the point before lies at 149 ps, where the output is 1.782 V). A stop condition met
// there leaves a pause pending that interrupts the next point's run at its start, so the product's
// condition holds only before the last thousandth of the run: with that clause both points run
// whole, without it the session fails.
TEST(StepChoice, StopConditionAtTheLastPointLeavesTheNextRunWhole) {
  const double ramp = 100e-12;
  auto guarded = run_follower("fawave_stop_guarded", {ramp, ramp}, {0, 1}, {0.8 * ramp, 0}, "0",
                              "  stop when v(y) > 1.7829 when time < $before_end");
  EXPECT_NEAR(guarded.edges[0], 0.8 * ramp, 1e-15);
  EXPECT_NEAR(guarded.edges[1], 0.8 * ramp, 1e-15);
  EXPECT_THROW(run_follower("fawave_stop_unguarded", {ramp, ramp}, {0, 1}, {0.8 * ramp, 0}, "0",
                            "  stop when v(y) > 1.7829"),
               spice::SessionError);
}

// The plan: nearest point below, in the sweep or known from an earlier round; ties to the shorter known edge.
TEST(StepChoice, PlanTakesTheNearestPointBelow) {
  std::vector<std::pair<double, double>> points{{0.01, 0.001}, {0.01, 0.002}, {0.02, 0.001}, {0.02, 0.002}};
  auto plan = characterise::plan_steps(points, {}, 4e-12);
  // (0.02, 0.002) has two neighbours at the same distance, a slew ratio of 2 and a load ratio of 2: the earlier is kept
  EXPECT_EQ(plan.neighbour, (std::vector<size_t>{0, 1, 1, 2}));
  EXPECT_EQ(plan.expected[0], 4e-12);
  // a known point nearer than any of the sweep's
  auto known = characterise::plan_steps({{0.03, 0.003}}, {{{0.029, 0.003}, 7e-12}, {{0.01, 0.001}, 2e-12}}, 4e-12);
  EXPECT_EQ(known.neighbour[0], 0u);
  EXPECT_EQ(known.expected[0], 7e-12);
  // a point above is never taken, even when nearer
  auto above = characterise::plan_steps({{0.01, 0.001}}, {{{0.011, 0.001}, 9e-12}}, 4e-12);
  EXPECT_EQ(above.expected[0], 4e-12);
}

TEST(StepChoice, EqualDistanceTakesTheShorterKnownEdgeInBothOrders) {
  // (0.02, 0.001) and (0.01, 0.002) lie at the same distance below (0.02, 0.002)
  auto first = characterise::plan_steps({{0.02, 0.002}}, {{{0.02, 0.001}, 5e-12}, {{0.01, 0.002}, 8e-12}}, 4e-12);
  auto second = characterise::plan_steps({{0.02, 0.002}}, {{{0.02, 0.001}, 8e-12}, {{0.01, 0.002}, 5e-12}}, 4e-12);
  EXPECT_EQ(first.expected[0], 5e-12);
  EXPECT_EQ(second.expected[0], 5e-12);
}

TEST(StepChoice, BadPointsOrEdgesFail) {
  EXPECT_THROW(characterise::plan_steps({{0.0, 0.001}}, {}, 4e-12), std::invalid_argument);
  EXPECT_THROW(characterise::plan_steps({{0.01, -0.001}}, {}, 4e-12), std::invalid_argument);
  EXPECT_THROW(characterise::plan_steps({{0.01, 0.001}}, {{{0.005, 0.001}, 0.0}}, 4e-12), std::invalid_argument);
  EXPECT_THROW(characterise::plan_steps({{0.01, 0.001}}, {}, 0.0), std::invalid_argument);
}

// POINT RUNS
// A point that is not positive, or no point at all, fails before any session; the printed lines carry every figure.
TEST(PointRun, BadPointsFailBeforeAnyRun) {
  auto options = point_options("hd", "inv_1", "fawave_bad_point");
  EXPECT_THROW(characterise::simulate_points(options, {}), std::invalid_argument);
  EXPECT_THROW(characterise::simulate_points(options, {{0.0, 0.001}}), std::invalid_argument);
  EXPECT_THROW(characterise::simulate_points(options, {{0.01, -0.001}}), std::invalid_argument);
  options.max_step_scale = 0;
  EXPECT_THROW(characterise::simulate_points(options, {{0.01, 0.001}}), std::invalid_argument);
  EXPECT_FALSE(fs::exists(options.work_dir));
}

TEST(PointRun, FormatHoldsEveryFigure) {
  characterise::PointRun run;
  run.arcs.resize(1);
  run.arcs[0].input = "A";
  run.arcs[0].output = "Y";
  run.arcs[0].input_edge = arcs::Edge::rise;
  run.arcs[0].output_edge = arcs::Edge::fall;
  characterise::Measured m;
  m.delay = 0.0123;
  m.transition = 0.0456;
  m.edge = 3.5e-11;
  m.again = true;
  m.longer = 2;
  m.ecsm.assign(characterise::ecsm_fractions().size(), 0.01);
  run.results = {{m}};
  run.header.time_unit = "1ns";
  run.header.time_scale = 1e-9;
  run.header.capacitive_unit = "pf";
  auto text = characterise::format_points(run, {{0.01, 0.002}});
  EXPECT_EQ(text.rfind("# arc slew_ns load_pF delay_ns transition_ns edge_ns again longer ecsm_ns( 0.02 0.05 ", 0), 0u) << text;
  EXPECT_NE(text.find(run.arcs[0].label() + " 0.01 0.002 0.0123000 0.0456000 0.035 1 2 0.0100000"), std::string::npos) << text;
  EXPECT_THROW(characterise::format_points(run, {{0.01, 0.002}, {0.02, 0.002}}), std::invalid_argument);
}

// the edge is printed in the library's time unit, which its column names
TEST(PointRun, FormatTakesTheUnitsOfTheHeader) {
  characterise::PointRun run;
  run.arcs.resize(1);
  run.arcs[0].input = "A";
  run.arcs[0].output = "Y";
  characterise::Measured m;
  m.edge = 3.5e-11;
  m.ecsm.assign(characterise::ecsm_fractions().size(), 0.0);
  run.results = {{m}};
  run.header.time_unit = "10ps";
  run.header.time_scale = 1e-11;
  run.header.capacitive_unit = "ff";
  auto text = characterise::format_points(run, {{1, 2}});
  EXPECT_EQ(text.rfind("# arc slew_10ps load_fF delay_10ps transition_10ps edge_10ps again longer ecsm_10ps(", 0), 0u) << text;
  EXPECT_NE(text.find(" 1 2 0.0000000 0.0000000 3.5 0 0 "), std::string::npos) << text;

  run.header.time_unit.clear();
  EXPECT_THROW(characterise::format_points(run, {{1, 2}}), kit::KitError);
}

// CHAR'S SUMMARY LINE
// a written transition above the largest slew carries the time unit on both figures, and only there
TEST(Summary, TimesCarryTheLibraryUnit) {
  characterise::CellReport report;
  report.cell = "sky130_fd_sc_hdll__inv_1";
  report.corner = "tt_025C_1v80";
  report.largest_slew = 1.5;
  report.largest_transition = 1.877;
  report.seconds = 12.5;
  report.written = true;
  kit::Header header;
  header.time_unit = "1ns";
  std::string line = characterise::format_summary(report, header);
  EXPECT_NE(line.find(", written transitions up to 1.877 ns above the largest slew 1.5 ns, unseen worst "), std::string::npos)
      << line;
  EXPECT_NE(line.find(" of the bound), 12.5 s"), std::string::npos) << line;

  header.time_unit = "1ps";
  report.largest_transition = 1.5;
  line = characterise::format_summary(report, header);
  EXPECT_EQ(line.find("written transitions"), std::string::npos) << line;
  report.largest_transition = 1.5000001;
  line = characterise::format_summary(report, header);
  EXPECT_NE(line.find("up to 1.5000001 ps above the largest slew 1.5 ps"), std::string::npos) << line;

  header.time_unit = "ns";
  EXPECT_THROW(characterise::format_summary(report, header), kit::KitError);
}

// JOB LIST
// A corner, library or cell given twice makes one job, the first in order, so no two jobs write one file
TEST(JobList, RepeatedValuesMakeOneJob) {
  characterise::Options options;
  options.kit_root = kit_root();
  options.corners = {"tt_025C_1v80", "tt_100C_1v80", "tt_025C_1v80"};
  options.libraries = {"hdll", "hd", "hdll"};
  options.cells = {"xnor2_1", "inv_1", "xnor2_1", "inv_1"};
  const auto jobs = characterise::make_jobs(options);

  std::vector<std::string> files;
  for (const auto& job : jobs) files.push_back(job.library_name + "/" + job.setting.corner.name + "/" + job.cell);
  const std::vector<std::string> expected = {
      "sky130_fd_sc_hdll/tt_025C_1v80/sky130_fd_sc_hdll__xnor2_1", "sky130_fd_sc_hdll/tt_025C_1v80/sky130_fd_sc_hdll__inv_1",
      "sky130_fd_sc_hd/tt_025C_1v80/sky130_fd_sc_hd__xnor2_1",     "sky130_fd_sc_hd/tt_025C_1v80/sky130_fd_sc_hd__inv_1",
      "sky130_fd_sc_hdll/tt_100C_1v80/sky130_fd_sc_hdll__xnor2_1", "sky130_fd_sc_hdll/tt_100C_1v80/sky130_fd_sc_hdll__inv_1",
      "sky130_fd_sc_hd/tt_100C_1v80/sky130_fd_sc_hd__xnor2_1",     "sky130_fd_sc_hd/tt_100C_1v80/sky130_fd_sc_hd__inv_1"};
  EXPECT_EQ(files, expected);

  EXPECT_EQ(characterise::without_repeats({"b", "a", "b", "c", "a"}), (std::vector<std::string>{"b", "a", "c"}));
  EXPECT_EQ(characterise::without_repeats({}), std::vector<std::string>{});
}

// ROUND SPLIT
TEST(RoundSplit, ArcsDealtOverTheSessions) {
  EXPECT_EQ(characterise::split_arcs(8, 3),
            (std::vector<std::vector<size_t>>{{0, 3, 6}, {1, 4, 7}, {2, 5}}));
  EXPECT_EQ(characterise::split_arcs(2, 4), (std::vector<std::vector<size_t>>{{0}, {1}}));
  EXPECT_EQ(characterise::split_arcs(3, 1), (std::vector<std::vector<size_t>>{{0, 1, 2}}));
  EXPECT_THROW(characterise::split_arcs(0, 2), std::invalid_argument);
  EXPECT_THROW(characterise::split_arcs(2, 0), std::invalid_argument);
}

TEST(RoundSplit, WorkersLentAndGivenBack) {
  spice::Workers workers(3);
  size_t own = workers.take();
  auto extra = workers.take_free(5);
  EXPECT_EQ(extra.size(), 2u);
  EXPECT_TRUE(workers.take_free(1).empty());
  workers.give(extra);
  EXPECT_EQ(workers.take_free(1).size(), 1u);
  EXPECT_THROW(workers.give(own + 7), std::logic_error);
  workers.give(own);
  EXPECT_THROW(workers.give(own), std::logic_error);
}

// Eight arcs of hd xnor2_1 on three sessions give the same figures as on one; a second run with the
// cache reads every arc's sweep from it, whatever the split that wrote it.
TEST(RoundSplit, EightArcsOnThreeWorkersAsOnOne) {
  auto options = point_options("hd", "xnor2_1", "fawave_split");
  options.netlist = "plain";
  std::vector<std::pair<double, double>> points{{0.01, 0.0011382400}, {0.1224740, 0.0305692000}};
  auto one = characterise::simulate_points(options, points, 1);
  options.cache_dir = options.work_dir + "/cache";
  fs::remove_all(options.cache_dir);
  auto three = characterise::simulate_points(options, points, 3);
  ASSERT_EQ(one.arcs.size(), 8u);
  EXPECT_EQ(one.sessions, 1u);
  EXPECT_EQ(three.sessions, 3u);
  auto cached = characterise::simulate_points(options, points, 2);
  EXPECT_EQ(cached.sessions, 0u);
  EXPECT_EQ(cached.cached_units, 8u);
  for (size_t a = 0; a < one.results.size(); ++a)
    for (size_t p = 0; p < points.size(); ++p)
      for (const auto* other : {&three, &cached}) {
        const auto &x = one.results[a][p], &y = other->results[a][p];
        EXPECT_EQ(x.delay, y.delay) << one.arcs[a].label() << " point " << p;
        EXPECT_EQ(x.transition, y.transition) << one.arcs[a].label() << " point " << p;
        EXPECT_EQ(x.ecsm, y.ecsm) << one.arcs[a].label() << " point " << p;
        EXPECT_EQ(x.edge, y.edge) << one.arcs[a].label() << " point " << p;
      }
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

// UNSEEN POINTS OF EVERY TABLE KIND
namespace {

// a quantity on plane_table's grid whose simulated values are the plane, so every unseen point
// agrees exactly until a test moves one; values in ns
characterise::Quantity plane_quantity(const std::string& kind, const std::string& table, double fraction = 0) {
  characterise::Quantity q;
  q.kind = kind;
  q.table = table;
  q.fraction = fraction;
  q.written = plane_table();
  for (const auto& [slew, load] : characterise::round_points(q.written.index_1, q.written.index_2)) q.simulated[{slew, load}] = plane(slew, load);
  return q;
}

// moves the simulated value at a point by the given share of the bound, below the table
void miss(characterise::Quantity& q, double slew, double load, double of_bound) {
  table::Bound bound;
  double truth = plane(slew, load) * 1e-9;
  // value = truth + ratio * limit(truth') with truth' the moved value: solve for the moved value
  double moved = truth;
  for (int k = 0; k < 50; ++k) moved = truth + of_bound * bound.limit(moved);
  q.simulated[{slew, load}] = moved / 1e-9;
}

// midpoints of plane_table's intervals as the check computes them
const double s1 = 0.5 * (0.01 + 0.1), s2 = 0.5 * (0.1 + 0.5), l1 = 0.5 * (0.001 + 0.01), l2 = 0.5 * (0.01 + 0.05);

kit::Header nanoseconds() {
  kit::Header header;
  header.time_unit = "1ns";
  header.time_scale = 1e-9;
  header.capacitive_unit = "pf";
  return header;
}

characterise::Refinement check(const std::vector<characterise::Quantity>& quantities) {
  auto t = plane_table();
  return characterise::check_unseen(t.index_1, t.index_2, quantities, table::Bound(), nanoseconds(), 0, "A");
}

}  // namespace

TEST(UnseenPoints, RoundRunsGridMidpointsAndCellCentres) {
  auto points = characterise::round_points({0.01, 0.1, 0.5}, {0.001, 0.01});
  ASSERT_EQ(points.size(), 15u);  // 5 slews by 3 loads
  EXPECT_TRUE(std::is_sorted(points.begin(), points.end()));
  EXPECT_NE(std::find(points.begin(), points.end(), std::make_pair(s2, l1)), points.end());  // a cell centre
  EXPECT_THROW(characterise::round_points({0.01}, {0.001, 0.01}), std::invalid_argument);
}

TEST(UnseenPoints, EcsmFractionJustPastHalfTheBoundAtACellCentreJoinsTheIndex) {
  auto q = plane_quantity("ecsm", "fall_transition", 0.98);
  miss(q, s2, l2, 0.4999);
  auto below = check({q});
  EXPECT_TRUE(below.slews.empty());
  EXPECT_TRUE(below.loads.empty());
  EXPECT_NEAR(below.ecsm.ratio, 0.4999, 1e-6);
  EXPECT_EQ(below.ecsm.kind, "ecsm");
  EXPECT_DOUBLE_EQ(below.ecsm.fraction, 0.98);

  miss(q, s2, l2, 0.5001);
  auto past = check({q});
  // neighbouring midpoints agree exactly on both axes: the slew axis takes it
  EXPECT_EQ(past.slews, std::set<double>{s2});
  EXPECT_TRUE(past.loads.empty());
  EXPECT_NEAR(past.ecsm.ratio, 0.5001, 1e-6);
  EXPECT_DOUBLE_EQ(past.ecsm.slew, s2);
  EXPECT_DOUBLE_EQ(past.ecsm.load, l2);
  EXPECT_NE(past.ecsm.where.find("fall_transition ecsm_waveform at 0.98"), std::string::npos) << past.ecsm.where;
  EXPECT_NE(past.ecsm.where.find(" of A at slew 0.3 ns, load 0.03 pF"), std::string::npos) << past.ecsm.where;
}

TEST(UnseenPoints, FailingCentreAddsTheAxisWhoseMidpointsMissMoreInBothOrders) {
  // the centre of the last cell misses; its load-axis neighbours (0.1, l2) and (0.5, l2) and its
  // slew-axis neighbours (s2, 0.01) and (s2, 0.05) miss by less than half the bound, unequally
  auto load_more = plane_quantity("delay", "cell_rise");
  miss(load_more, s2, l2, 0.8);
  miss(load_more, 0.5, l2, 0.3);
  miss(load_more, s2, 0.05, 0.2);
  auto first = check({load_more});
  EXPECT_TRUE(first.slews.empty());
  EXPECT_EQ(first.loads, std::set<double>{l2});

  auto slew_more = plane_quantity("delay", "cell_rise");
  miss(slew_more, s2, l2, 0.8);
  miss(slew_more, 0.5, l2, 0.2);
  miss(slew_more, s2, 0.05, 0.3);
  auto second = check({slew_more});
  EXPECT_EQ(second.slews, std::set<double>{s2});
  EXPECT_TRUE(second.loads.empty());
}

TEST(UnseenPoints, SingleAxisMidpointJustPastHalfTheBoundJoinsItsAxis) {
  auto q = plane_quantity("transition", "rise_transition");
  miss(q, s1, 0.01, 0.5001);   // slew midpoint
  miss(q, 0.1, l1, 0.4999);   // load midpoint, just under
  auto r = check({q});
  EXPECT_EQ(r.slews, std::set<double>{s1});
  EXPECT_TRUE(r.loads.empty());
}

TEST(UnseenPoints, WorstPickAcrossKindsInBothOrders) {
  auto delay = plane_quantity("delay", "cell_fall");
  auto ecsm = plane_quantity("ecsm", "rise_transition", 0.02);
  miss(delay, s1, 0.01, 0.3);
  miss(ecsm, s2, l2, 0.7);
  for (const auto& order : {std::vector<characterise::Quantity>{delay, ecsm}, std::vector<characterise::Quantity>{ecsm, delay}}) {
    auto r = check(order);
    EXPECT_NEAR(r.delay.ratio, 0.3, 1e-6);
    EXPECT_NEAR(r.ecsm.ratio, 0.7, 1e-6);
    EXPECT_EQ(r.worst().kind, "ecsm");
    EXPECT_EQ(r.worst().points, r.delay.points + r.ecsm.points);
  }
  // the other way round
  miss(delay, s1, 0.01, 0.9);
  for (const auto& order : {std::vector<characterise::Quantity>{delay, ecsm}, std::vector<characterise::Quantity>{ecsm, delay}}) {
    auto r = check(order);
    EXPECT_EQ(r.worst().kind, "delay");
    EXPECT_EQ(r.worst().table, "cell_fall");
    EXPECT_DOUBLE_EQ(r.worst().slew, s1);
  }
}

TEST(UnseenPoints, GroupsAddUpInBothOrders) {
  characterise::Unseen small, large;
  small.ratio = 0.2;
  small.points = 3;
  small.where = "small";
  large.ratio = 0.4;
  large.points = 5;
  large.where = "large";
  for (const auto& [first, second] : {std::make_pair(small, large), std::make_pair(large, small)}) {
    characterise::Unseen total;
    characterise::add_unseen(total, first);
    characterise::add_unseen(total, second);
    EXPECT_EQ(total.where, "large");
    EXPECT_EQ(total.points, 8u);
  }
}

TEST(UnseenPoints, MissingValueUnknownKindOrOffGridTableFails) {
  auto q = plane_quantity("ecsm", "rise_transition", 0.5);
  q.simulated.erase({s2, l2});
  EXPECT_THROW(check({q}), std::runtime_error);
  auto r = plane_quantity("slope", "rise_transition");
  EXPECT_THROW(check({r}), std::invalid_argument);
  auto s = plane_quantity("delay", "cell_rise");
  s.written.index_2.back() = 0.06;
  EXPECT_THROW(check({s}), std::invalid_argument);
  auto t = plane_quantity("delay", "cell_rise");
  t.simulated[{s2, l2}] = std::nan("");
  EXPECT_THROW(check({t}), std::runtime_error);
}

TEST(UnseenPoints, GarbledOrMissingEcsmRowFails) {
  std::vector<double> slews{0.01, 0.1}, loads{0.001, 0.01};
  std::vector<std::vector<double>> times{{0.1, 0.2, 0.3}, {0.2, 0.3, 0.4}, {0.3, 0.4, 0.5}, {0.4, 0.5, 0.6}};
  auto good = table::fraction_table(slews, loads, times, 2, 3);
  EXPECT_EQ(good.values, (std::vector<double>{0.3, 0.4, 0.5, 0.6}));
  EXPECT_NEAR(good.interpolate(0.055, 0.0055), 0.45, 1e-12);

  auto missing = times;
  missing.pop_back();
  EXPECT_THROW(table::fraction_table(slews, loads, missing, 2, 3), std::runtime_error);
  auto short_row = times;
  short_row[1].pop_back();
  EXPECT_THROW(table::fraction_table(slews, loads, short_row, 0, 3), std::runtime_error);
  auto not_finite = times;
  not_finite[3][1] = std::nan("");
  EXPECT_THROW(table::fraction_table(slews, loads, not_finite, 1, 3), std::runtime_error);
  EXPECT_THROW(table::fraction_table(slews, loads, times, 3, 3), std::invalid_argument);
}
