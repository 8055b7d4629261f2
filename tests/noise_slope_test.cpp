#include "noise/slope.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

namespace fawave::noise {
namespace {

std::string case_file(const std::string& name) {
#ifdef FAWAVE_SOURCE_DIR
  return std::string(FAWAVE_SOURCE_DIR) + "/tests/cases/slope/" + name;
#else
  return "tests/cases/slope/" + name;
#endif
}

const double vdd = 1.8;

arcs::ArcGroup a_group(const std::string& when) { return {"Y", "A", "negative_unate", "combinational", when, arcs::Kind::combinational, {}, {}, {}}; }

EcsmSlope slope_at(arcs::Edge edge, double slew, double load) {
  return ecsm_slope(case_file("slope.lib"), "slope__xnor2_1", "Y", a_group("(!B)"), edge, slew, load, vdd);
}

// 0.2 VDD over a crossing-time difference in ns
double hand_slope(double step_ns) { return 0.2 * vdd / (step_ns * 1e-9); }

// message of the SlopeError a call throws; a failure when it throws nothing or another type
template <typename Call>
std::string slope_error(Call call) {
  try {
    call();
  } catch (const SlopeError& error) {
    return error.what();
  } catch (const std::exception& error) {
    ADD_FAILURE() << "not a SlopeError: " << error.what();
    return {};
  }
  ADD_FAILURE() << "no SlopeError thrown";
  return {};
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// HAND VALUES
// slope.lib, A with B low, slews 0.05 0.2 0.6 ns by loads 0.002 0.005 0.012 0.03 pF, times in ns:
//   rise t40   0.030 0.041 0.066 0.128    rise t60   0.038 0.053 0.087 0.171
//              0.052 0.060 0.089 0.151               0.061 0.074 0.113 0.197
//              0.097 0.112 0.133 0.205               0.109 0.128 0.160 0.256
//   fall t40   0.031 0.044 0.072 0.141    fall t60   0.025 0.034 0.055 0.106
//              0.051 0.063 0.095 0.164               0.044 0.051 0.076 0.127
//              0.092 0.109 0.136 0.213               0.083 0.095 0.113 0.171
// The B group before it holds other values on another grid.

TEST(EcsmSlope, AtGridPoint) {
  // slew 0.2, load 0.012: rise 0.089 to 0.113, fall 0.095 to 0.076
  const EcsmSlope rise = slope_at(arcs::Edge::rise, 0.2, 0.012);
  EXPECT_NEAR(rise.t40, 0.089e-9, 1e-21);
  EXPECT_NEAR(rise.t60, 0.113e-9, 1e-21);
  EXPECT_NEAR(rise.volts_per_second, hand_slope(0.024), 1e-9 * hand_slope(0.024));

  const EcsmSlope fall = slope_at(arcs::Edge::fall, 0.2, 0.012);
  EXPECT_NEAR(fall.t40, 0.095e-9, 1e-21);
  EXPECT_NEAR(fall.t60, 0.076e-9, 1e-21);
  EXPECT_NEAR(fall.volts_per_second, hand_slope(0.019), 1e-9 * hand_slope(0.019));
}

TEST(EcsmSlope, OffGridInBothAxes) {
  // slew 0.0875 is a quarter of the way from 0.05 to 0.2, load 0.004 two thirds from 0.002 to 0.005, so the
  // corner weights in twelfths are 3 (0.05, 0.002), 1 (0.2, 0.002), 6 (0.05, 0.005) and 2 (0.2, 0.005)
  //   rise t40 = (3 * 0.030 + 0.052 + 6 * 0.041 + 2 * 0.060) / 12 = 0.508 / 12
  //   rise t60 = (3 * 0.038 + 0.061 + 6 * 0.053 + 2 * 0.074) / 12 = 0.641 / 12
  //   fall t40 = (3 * 0.031 + 0.051 + 6 * 0.044 + 2 * 0.063) / 12 = 0.534 / 12
  //   fall t60 = (3 * 0.025 + 0.044 + 6 * 0.034 + 2 * 0.051) / 12 = 0.425 / 12
  // With slew and load read along the wrong axes the weights of 0.052 and 0.041 would trade places.
  const EcsmSlope rise = slope_at(arcs::Edge::rise, 0.0875, 0.004);
  EXPECT_NEAR(rise.t40, 0.508 / 12 * 1e-9, 1e-21);
  EXPECT_NEAR(rise.t60, 0.641 / 12 * 1e-9, 1e-21);
  EXPECT_NEAR(rise.volts_per_second, hand_slope(0.133 / 12), 1e-9 * hand_slope(0.133 / 12));

  const EcsmSlope fall = slope_at(arcs::Edge::fall, 0.0875, 0.004);
  EXPECT_NEAR(fall.t40, 0.534 / 12 * 1e-9, 1e-21);
  EXPECT_NEAR(fall.t60, 0.425 / 12 * 1e-9, 1e-21);
  EXPECT_NEAR(fall.volts_per_second, hand_slope(0.109 / 12), 1e-9 * hand_slope(0.109 / 12));
}

TEST(EcsmSlope, InLastSlewAndLoadInterval) {
  // slew 0.5 is three quarters of the way from 0.2 to 0.6, load 0.018 a third from 0.012 to 0.03, so the
  // weights in twelfths are 2 (0.2, 0.012), 6 (0.6, 0.012), 1 (0.2, 0.03) and 3 (0.6, 0.03)
  //   rise t40 = (2 * 0.089 + 6 * 0.133 + 0.151 + 3 * 0.205) / 12 = 1.742 / 12
  //   rise t60 = (2 * 0.113 + 6 * 0.160 + 0.197 + 3 * 0.256) / 12 = 2.151 / 12
  //   fall t40 = (2 * 0.095 + 6 * 0.136 + 0.164 + 3 * 0.213) / 12 = 1.809 / 12
  //   fall t60 = (2 * 0.076 + 6 * 0.113 + 0.127 + 3 * 0.171) / 12 = 1.470 / 12
  const EcsmSlope rise = slope_at(arcs::Edge::rise, 0.5, 0.018);
  EXPECT_NEAR(rise.t40, 1.742 / 12 * 1e-9, 1e-21);
  EXPECT_NEAR(rise.t60, 2.151 / 12 * 1e-9, 1e-21);
  EXPECT_NEAR(rise.volts_per_second, hand_slope(0.409 / 12), 1e-9 * hand_slope(0.409 / 12));

  const EcsmSlope fall = slope_at(arcs::Edge::fall, 0.5, 0.018);
  EXPECT_NEAR(fall.t40, 1.809 / 12 * 1e-9, 1e-21);
  EXPECT_NEAR(fall.t60, 1.470 / 12 * 1e-9, 1e-21);
  EXPECT_NEAR(fall.volts_per_second, hand_slope(0.339 / 12), 1e-9 * hand_slope(0.339 / 12));
}

TEST(EcsmSlope, RiseAndFallTakeTheirOwnTables) {
  // at every test point the two edges differ by more than a few percent, so a swap cannot pass
  for (const auto& [slew, load] : {std::pair{0.2, 0.012}, std::pair{0.0875, 0.004}, std::pair{0.5, 0.018}}) {
    const double rise = slope_at(arcs::Edge::rise, slew, load).volts_per_second;
    const double fall = slope_at(arcs::Edge::fall, slew, load).volts_per_second;
    EXPECT_GT(std::abs(rise - fall), 0.1 * rise) << "slew " << slew << ", load " << load;
  }
  EXPECT_LT(slope_at(arcs::Edge::rise, 0.2, 0.012).t40, slope_at(arcs::Edge::rise, 0.2, 0.012).t60);
  EXPECT_GT(slope_at(arcs::Edge::fall, 0.2, 0.012).t40, slope_at(arcs::Edge::fall, 0.2, 0.012).t60);
}

TEST(EcsmSlope, WhereNamesTheGroup) {
  const EcsmSlope slope = slope_at(arcs::Edge::fall, 0.2, 0.012);
  EXPECT_EQ(slope.where, case_file("slope.lib") +
                             ":89: cell slope__xnor2_1 pin Y timing (related_pin A, timing_sense negative_unate, "
                             "when (!B)) fall_transition");
}

// TIME UNIT
TEST(EcsmSlope, TimeUnitOfTheHeader) {
  // ten_ps.lib writes times in 10 ps: rise at slew 1, load 0.004 crosses 0.4 at 4.0 and 0.6 at 5.5
  const EcsmSlope slope = ecsm_slope(case_file("ten_ps.lib"), "slope__inv_1", "Y",
                                     {"Y", "A", "negative_unate", "combinational", "", arcs::Kind::combinational, {}, {}, {}}, arcs::Edge::rise, 1.0,
                                     0.004, vdd);
  EXPECT_NEAR(slope.t40, 40e-12, 1e-22);
  EXPECT_NEAR(slope.t60, 55e-12, 1e-22);
  EXPECT_NEAR(slope.volts_per_second, 0.36 / 15e-12, 1e-9 * 0.36 / 15e-12);
}

// WHEN
// when.lib holds A groups for (!B) and (B) that differ only by when, in both orders; at slew 0.1, load 0.004:
//   (!B) rise 0.030 to 0.040, fall 0.050 to 0.040
//   (B)  rise 0.035 to 0.060, fall 0.070 to 0.050
TEST(EcsmSlope, WhenPicksTheGroupInEitherOrder) {
  for (const std::string cell : {"slope__when_first", "slope__when_second"}) {
    const auto at = [&](const std::string& when, arcs::Edge edge) {
      return ecsm_slope(case_file("when.lib"), cell, "Y", a_group(when), edge, 0.1, 0.004, vdd).volts_per_second;
    };
    EXPECT_NEAR(at("(!B)", arcs::Edge::rise), hand_slope(0.010), 1e-9 * hand_slope(0.010)) << cell;
    EXPECT_NEAR(at("(!B)", arcs::Edge::fall), hand_slope(0.010), 1e-9 * hand_slope(0.010)) << cell;
    EXPECT_NEAR(at("(B)", arcs::Edge::rise), hand_slope(0.025), 1e-9 * hand_slope(0.025)) << cell;
    EXPECT_NEAR(at("(B)", arcs::Edge::fall), hand_slope(0.020), 1e-9 * hand_slope(0.020)) << cell;
  }
}

TEST(EcsmSlope, EmptyWhenMatchesOnlyAGroupWithoutOne) {
  const std::string message = slope_error([] {
    ecsm_slope(case_file("when.lib"), "slope__when_first", "Y", a_group(""), arcs::Edge::fall, 0.1, 0.004, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("when.lib"))) << message;
  EXPECT_TRUE(holds(message, "no when")) << message;
}

// FAILURES
TEST(EcsmSlope, NoMatchingGroupFails) {
  const std::string message = slope_error([] {
    ecsm_slope(case_file("slope.lib"), "slope__xnor2_1", "Y", a_group("(B)"), arcs::Edge::rise, 0.2, 0.012, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("slope.lib"))) << message;
  EXPECT_TRUE(holds(message, "when (B)) is not in the file")) << message;
}

TEST(EcsmSlope, TwoMatchingGroupsFail) {
  const std::string message = slope_error([] {
    ecsm_slope(case_file("faults.lib"), "slope__two_groups", "Y", a_group("(!B)"), arcs::Edge::rise, 0.1, 0.004, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("faults.lib"))) << message;
  EXPECT_TRUE(holds(message, "written twice")) << message;
}

TEST(EcsmSlope, WaveformWithoutFortyPercentFails) {
  const std::string message = slope_error([] {
    ecsm_slope(case_file("faults.lib"), "slope__no_fraction", "Y", a_group("(!B)"), arcs::Edge::rise, 0.1, 0.004, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("faults.lib"))) << message;
  EXPECT_TRUE(holds(message, "no ecsm_waveform fraction 0.4")) << message;
}

TEST(EcsmSlope, GarbledNumberFails) {
  const std::string message = slope_error([] {
    ecsm_slope(case_file("faults.lib"), "slope__garbled", "Y", a_group("(!B)"), arcs::Edge::rise, 0.1, 0.004, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("faults.lib") + ":235:")) << message;
  EXPECT_TRUE(holds(message, "0.05x0000000")) << message;
}

TEST(EcsmSlope, TableWithoutWaveformsFails) {
  const std::string message = slope_error([] {
    ecsm_slope(case_file("faults.lib"), "slope__no_ecsm", "Y", a_group("(!B)"), arcs::Edge::rise, 0.1, 0.004, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("faults.lib"))) << message;
  EXPECT_TRUE(holds(message, "rise_transition has no ecsm_waveform")) << message;
}

TEST(EcsmSlope, EqualCrossingsFail) {
  // slope__flat crosses 0.4 and 0.6 at 0.030 at slew 0.1, load 0.004
  const std::string message = slope_error([] {
    ecsm_slope(case_file("faults.lib"), "slope__flat", "Y", a_group("(!B)"), arcs::Edge::rise, 0.1, 0.004, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("faults.lib"))) << message;
  EXPECT_TRUE(holds(message, "t(0.6) equals t(0.4)")) << message;
}

TEST(EcsmSlope, FallingWaveformThatRisesFails) {
  // slope__reversed writes the falling output's 0.6 crossing after its 0.4 crossing
  const std::string message = slope_error([] {
    ecsm_slope(case_file("faults.lib"), "slope__reversed", "Y", a_group("(!B)"), arcs::Edge::fall, 0.1, 0.004, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("faults.lib"))) << message;
  EXPECT_TRUE(holds(message, "comes after t(0.4)")) << message;
}

TEST(EcsmSlope, MissingFileFails) {
  const std::string message = slope_error([] {
    ecsm_slope(case_file("absent.lib"), "slope__xnor2_1", "Y", a_group("(!B)"), arcs::Edge::rise, 0.2, 0.012, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("absent.lib"))) << message;
}

TEST(EcsmSlope, MissingCellFails) {
  const std::string message = slope_error([] {
    ecsm_slope(case_file("slope.lib"), "slope__xor2_1", "Y", a_group("(!B)"), arcs::Edge::rise, 0.2, 0.012, vdd);
  });
  EXPECT_TRUE(holds(message, case_file("slope.lib") + ": no cell slope__xor2_1")) << message;
}

TEST(EcsmSlope, NonPositiveArgumentsFail) {
  const std::string path = case_file("slope.lib");
  const std::string zero_slew = slope_error([] { slope_at(arcs::Edge::rise, 0, 0.012); });
  EXPECT_TRUE(holds(zero_slew, path + ": slew 0 is not positive")) << zero_slew;
  const std::string negative_slew = slope_error([] { slope_at(arcs::Edge::rise, -0.05, 0.012); });
  EXPECT_TRUE(holds(negative_slew, path + ": slew -0.05 is not positive")) << negative_slew;
  const std::string zero_load = slope_error([] { slope_at(arcs::Edge::rise, 0.2, 0); });
  EXPECT_TRUE(holds(zero_load, path + ": load 0 is not positive")) << zero_load;
  const std::string zero_vdd = slope_error([&] {
    ecsm_slope(path, "slope__xnor2_1", "Y", a_group("(!B)"), arcs::Edge::rise, 0.2, 0.012, 0);
  });
  EXPECT_TRUE(holds(zero_vdd, path + ": vdd 0 V is not positive")) << zero_vdd;
}

}  // namespace
}  // namespace fawave::noise
