// Sweeps at the limits of an ngspice session: the 998 words that `set` takes, and outputs that have
// not settled by a sweep's stop time (design review LIST-LIMIT and STOP-RETRY).
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include <unistd.h>

#include "char/characterise.h"
#include "kit/kit.h"
#include "spice/init.h"
#include "spice/session.h"

using namespace fawave;
namespace fs = std::filesystem;

namespace {

fs::path own_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / (name + "_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// hd inv_1 at tt_025C_1v80 on the stand-in netlist of tests/cases/step with the given resistance
characterise::Options standin_options(const std::string& name, const std::string& resistance) {
  characterise::Options options;
  options.kit_root = kit::default_kit_root();
  options.corners = {"tt_025C_1v80"};
  options.libraries = {"hd"};
  options.cells = {"inv_1"};
  fs::path folder = own_folder(name);
  options.work_dir = (folder / "work").string();
  options.extracted_dir = (folder / "extracted").string();
  options.cache_dir.clear();
  fs::create_directories(folder / "extracted" / "hd");
  const std::string source = "tests/cases/step/inv_1_standin.spice";
  spice::write_file((folder / "extracted" / "hd" / "sky130_fd_sc_hd__inv_1.spice").string(),
                    spice::render(spice::read_file(source), {{"resistance", resistance}}, source));
  return options;
}

std::string deck_of(const characterise::Options& options) {
  return spice::read_file(options.work_dir + "/worker0/sky130_fd_sc_hd__inv_1.tt_025C_1v80.points.sp");
}

size_t count(const std::string& text, const std::string& part) {
  size_t n = 0;
  for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++n;
  return n;
}

// a deck that sets a list of `words` words and prints how many it holds
std::string list_deck(size_t words) {
  std::string list;
  for (size_t i = 1; i <= words; ++i) list += std::to_string(i) + " ";
  return "* a list of " + std::to_string(words) + " words\nv1 a 0 1\nr1 a 0 1\n.control\nset noaskquit\nset xs = ( " + list +
         ")\nop\nlet n = $#xs\nprint n\n.endc\n.end\n";
}

}  // namespace

// SPLIT
TEST(SweepSplit, NineHundredPointsHoldOneSweepAndNineHundredAndOneTwo) {
  using Parts = std::vector<std::pair<size_t, size_t>>;
  EXPECT_EQ(characterise::split_sweeps(1), (Parts{{0, 1}}));
  EXPECT_EQ(characterise::split_sweeps(900), (Parts{{0, 900}}));
  EXPECT_EQ(characterise::split_sweeps(901), (Parts{{0, 900}, {900, 1}}));
  EXPECT_EQ(characterise::split_sweeps(1801), (Parts{{0, 900}, {900, 900}, {1800, 1}}));
  EXPECT_THROW(characterise::split_sweeps(0), std::invalid_argument);
}

// ngspice's own limit, which the split keeps below: 998 words set a list, 999 print "set: too many
// args." and leave it undefined, which fails the session
TEST(SweepSplit, ListPastWhatSetTakesFailsTheSession) {
  fs::path folder = own_folder("fawave_list_limit");
  spice::write_init(folder.string(), spice::init_text(kit::default_kit_root()));
  spice::write_file((folder / "words998.sp").string(), list_deck(998));
  spice::write_file((folder / "words999.sp").string(), list_deck(999));
  EXPECT_EQ(spice::run_session((folder / "words998.sp").string(), {"n"}).values.at("n"), 998);
  EXPECT_THROW(spice::run_session((folder / "words999.sp").string(), {"n"}), spice::SessionError);
  EXPECT_THROW(spice::read_log("set: too many args.\nn = 1\n", "log"), spice::SessionError);
}

// 999 points of one arc run as sweeps of 900 and 99 in one session. On the follower every output
// transition equals its input slew, so a point read from the wrong place of the second sweep shows.
TEST(SweepSplit, NineHundredAndNinetyNinePointsRunInTwoSweepsOfOneSession) {
  auto options = standin_options("fawave_sweep_999", "1");
  std::vector<std::pair<double, double>> points;
  for (size_t k = 0; k < 999; ++k) points.push_back({1.0 + 0.001 * double(k), 0.0005});
  auto run = characterise::simulate_points(options, points);
  EXPECT_EQ(run.sessions, 1u);
  ASSERT_EQ(run.results.size(), 2u);
  const std::string deck = deck_of(options);
  for (const auto& arc : run.arcs) {
    EXPECT_EQ(count(deck, "* " + arc.label() + " (points 1 to 900 of 999)\n"), 1u) << arc.label();
    EXPECT_EQ(count(deck, "* " + arc.label() + " (points 901 to 999 of 999)\n"), 1u) << arc.label();
  }
  EXPECT_EQ(count(deck, "\nforeach i "), 4u);
  // every sweep's stop condition holds only before the last thousandth of its run
  EXPECT_EQ(count(deck, " when time < $before_end\n"), 3u * 4u);
  size_t checked = 0;
  for (size_t a = 0; a < run.results.size(); ++a) {
    ASSERT_EQ(run.results[a].size(), points.size());
    for (size_t p = 0; p < points.size(); ++p, ++checked) {
      const auto& m = run.results[a][p];
      EXPECT_NEAR(m.transition, points[p].first, 1e-4 * points[p].first) << run.arcs[a].label() << " point " << p + 1;
      EXPECT_NEAR(m.delay, 0.0, 1e-4) << run.arcs[a].label() << " point " << p + 1;
      EXPECT_EQ(m.longer, 0u);
    }
  }
  EXPECT_EQ(checked, 2u * 999u);
}

// LONGER RUNS
// the count a sweep prints: 0 to 3, and nothing past the limit or between whole numbers
TEST(LongerRuns, CountReadBackOnlyAsAWholeNumberUpToTheLimit) {
  EXPECT_EQ(characterise::longer_count(0), 0u);
  EXPECT_EQ(characterise::longer_count(3), 3u);
  for (double garbled : {4.0, 0.5, -1.0, std::nan("")})
    EXPECT_THROW(characterise::longer_count(garbled), std::runtime_error) << garbled;
}

// Through 1 Mohm the output reaches the last ECSM fraction at about 58 ps + 3.9 R C, while a run
// stops at 1.07 ns + 80 ps per fF of load (slew 10 ps, ramp 16.7 ps). At 0.1, 0.4, 0.8 and 2 fF
// that is 0.4, 1.5, 2.8 and 6.4 times the first stop time, so the points need no, one, two and
// three runs of twice the stop time; the third is the most a point may take.
TEST(LongerRuns, OneTwoAndThreeLongerRunsPass) {
  auto options = standin_options("fawave_longer_pass", "1e6");
  const std::vector<std::pair<double, double>> points{{0.01, 0.0001}, {0.01, 0.0004}, {0.01, 0.0008}, {0.01, 0.002}};
  auto run = characterise::simulate_points(options, points);
  ASSERT_EQ(run.results.size(), 2u);
  for (size_t a = 0; a < run.results.size(); ++a) {
    for (size_t p = 0; p < points.size(); ++p) {
      const auto& m = run.results[a][p];
      EXPECT_EQ(m.longer, p) << run.arcs[a].label() << " point " << p + 1;
      // the 20 to 80 % transition of R C is ln 4 R C: the figures come from the longest run
      const double tau_ns = 1e6 * points[p].second * 1e-12 * 1e9;
      EXPECT_NEAR(m.transition, std::log(4.0) * tau_ns, 0.02 * std::log(4.0) * tau_ns)
          << run.arcs[a].label() << " point " << p + 1;
    }
  }
  auto text = characterise::format_points(run, points);
  EXPECT_NE(text.find(" 0.01 0.002 "), std::string::npos);
}

// At 4 fF the output settles at 11 times the first stop time: after three longer runs (to 8 times)
// it is still short, and the session fails naming the arc, the point and the four stop times.
TEST(LongerRuns, PointThatNeedsFourFailsWithItsNameAndStopTimes) {
  auto options = standin_options("fawave_longer_fail", "1e6");
  try {
    characterise::simulate_points(options, {{0.01, 0.004}});
    FAIL() << "a point that needs four longer runs passed";
  } catch (const std::runtime_error& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1 at tt_025C_1v80: arc "), std::string::npos) << message;
    EXPECT_NE(message.find(", point 1 (slew 10 ps, load 4 fF): the output Y "), std::string::npos) << message;
    std::smatch match;
    ASSERT_TRUE(std::regex_search(message, match, std::regex(R"(in 4 runs to (\S+), (\S+), (\S+), (\S+) ns, each twice)")))
        << message;
    const double first = std::stod(match[1]);
    EXPECT_NEAR(first, 1.05 + 0.08 * 4 + 0.0167, 0.01) << message;
    // each stop time is the one before doubled, printed to six digits
    for (int k = 2; k <= 4; ++k) {
      const double doubled = first * std::pow(2.0, k - 1);
      EXPECT_NEAR(std::stod(match[k]), doubled, 1e-5 * doubled) << message;
    }
  }
}
