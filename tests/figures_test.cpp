#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>
#include <sys/wait.h>

#include <nlohmann/json.hpp>

#include "char/arcs.h"
#include "char/characterise.h"
#include "char/table.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "noise/slope.h"
#include "spice/init.h"
#include "spice/session.h"

// These tests read what `fawave char` has just written for hdll cells at the
// missing corner, so tests/check.sh runs them after the CI sample is characterised.

using namespace fawave;
namespace fs = std::filesystem;

namespace {

const std::string library_name = "sky130_fd_sc_hdll";
const std::string corner = "tt_100C_1v80";
const std::string cell = "sky130_fd_sc_hdll__xnor2_1";
const double vdd = 1.8;
const std::vector<double> fractions{0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98};

std::string kit_root() { return kit::default_kit_root(); }

// A second simulation's .spiceinit: the kit's file read here, not through the product's routine, so
// that a fault there cannot reach both sides of a comparison
std::string kit_init() { return spice::read_file(kit_root() + "/libs.tech/combined/spinit") + "\nset num_threads=1\n"; }

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

struct Waveform {
  std::vector<double> time, input, output, current;  // current into the input source's positive node
};

// last crossing of a level in the given direction, linearly interpolated
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising) {
  for (size_t i = value.size() - 1; i > 0; --i) {
    bool crosses = rising ? (value[i - 1] < level && value[i] >= level) : (value[i - 1] > level && value[i] <= level);
    if (crosses) return time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1]);
  }
  throw std::runtime_error("waveform never crosses " + std::to_string(level));
}

// a second simulation: fixed 0.05 ps step, crossings found here from the written waveform
// of `of` (xnor2_1 unless named), run until the load has settled through `settle_ohms`
Waveform simulate(const std::string& input, bool input_rising, const std::string& side, bool side_high, double slew_ns,
                  double load_pf, double derate, const std::string& of = cell, double settle_ohms = 60e3) {
  fs::path folder = fs::temp_directory_path() / ("fawave_figures_" + std::to_string(getpid()));
  fs::create_directories(folder);
  spice::write_init(folder.string(), kit_init());
  double ramp = slew_ns * 1e-9 * derate / 0.6, start = 50e-12;
  double stop = start + ramp + 0.4e-9 + load_pf * 1e-12 * settle_ohms;
  std::map<std::string, std::string> fields{
      {"cell", of},
      {"models", kit_root() + "/libs.tech/combined/sky130.lib.spice"},
      {"process", "tt"},
      {"netlist", fs::absolute("build/extracted/hdll/" + of + ".spice").string()},
      {"temperature", "100"},
      {"vdd", "1.8"},
      {"input", input},
      {"from", input_rising ? "0" : "1.8"},
      {"to", input_rising ? "1.8" : "0"},
      {"start", number(start)},
      {"end", number(start + ramp)},
      {"side", side},
      {"side_level", side_high ? "1.8" : "0"},
      {"load", number(load_pf * 1e-12)},
      {"step", "0.05e-12"},
      {"stop", number(stop)},
      {"waveform", "point.data"}};
  std::string deck = spice::render(spice::read_file("tests/cases/figures/point.sp"), fields, "point.sp");
  spice::write_file((folder / "point.sp").string(), deck);
  fs::remove(folder / "point.data");
  spice::run_session((folder / "point.sp").string(), {});

  Waveform wave;
  std::ifstream in(folder / "point.data");
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    double t, a, y, i;
    if (!(words >> t >> a >> y >> i)) throw std::runtime_error("point.data: unreadable line: " + line);
    wave.time.push_back(t);
    wave.input.push_back(a);
    wave.output.push_back(y);
    wave.current.push_back(i);
  }
  if (wave.time.size() < 100) throw std::runtime_error("point.data: waveform too short");
  return wave;
}

const liberty::Group& find_cell(const liberty::Group& library) {
  const auto* found = library.child("cell", cell);
  if (!found) throw std::runtime_error("no cell " + cell);
  return *found;
}

std::vector<const liberty::Group*> timing_groups(const liberty::Group& library) {
  const auto* pin = find_cell(library).child("pin", "Y");
  if (!pin) throw std::runtime_error("no pin Y");
  return pin->children("timing");
}

table::Table read_table(const liberty::Group& group) {
  table::Table t;
  t.index_1 = liberty::numbers(group.value("index_1"));
  t.index_2 = liberty::numbers(group.value("index_2"));
  for (const auto& row : group.find("values")->values) {
    auto numbers = liberty::numbers(row);
    t.values.insert(t.values.end(), numbers.begin(), numbers.end());
  }
  return t;
}

std::string per_cell_file(const std::string& of = cell) { return "lib/" + library_name + "/" + corner + "/" + of + ".lib"; }

// side pin and level from the hdll when, which names exactly one other pin
std::pair<std::string, bool> side_of(const liberty::Group& timing) {
  std::string when = timing.value("when"), pin;
  bool high = when.find('!') == std::string::npos;
  for (char c : when)
    if (std::isalpha(static_cast<unsigned char>(c))) pin += c;
  return {pin, high};
}

}  // namespace

// ECSM CROSSING TIMES
TEST(Figures, EcsmAgainstSecondSimulation) {
  auto library = liberty::parse_file(per_cell_file());
  double derate = library.number("slew_derate_from_library");
  const auto& timing = *timing_groups(library).front();
  std::string related = timing.value("related_pin");
  auto [side, side_high] = side_of(timing);
  bool positive = timing.value("timing_sense") == "positive_unate";

  for (bool output_rising : {true, false}) {
    const auto& transition = *timing.children(output_rising ? "rise_transition" : "fall_transition").front();
    auto grid = read_table(transition);
    size_t row = 3, column = 3;
    double slew = grid.index_1[row], load = grid.index_2[column];
    auto waveforms = transition.children("ecsm_waveform");
    ASSERT_EQ(waveforms.size(), grid.index_1.size() * grid.index_2.size());
    auto written = liberty::numbers(waveforms[row * grid.index_2.size() + column]->value("values"));
    ASSERT_EQ(written.size(), fractions.size());

    bool input_rising = positive ? output_rising : !output_rising;
    auto wave = simulate(related, input_rising, side, side_high, slew, load, derate);
    double input_crossing = crossing(wave.time, wave.input, 0.5 * vdd, input_rising);
    for (size_t k = 0; k < fractions.size(); ++k) {
      double expected = (crossing(wave.time, wave.output, fractions[k] * vdd, output_rising) - input_crossing) * 1e9;
      EXPECT_NEAR(written[k], expected, std::max(0.0005, 0.01 * std::fabs(expected)))
          << (output_rising ? "rise" : "fall") << " fraction " << fractions[k];
    }
  }
}

// THE KIT'S START-UP FILE AT A SLOW CORNER (design review MODE)
// hdll inv_1 at ss_n40C_1v44, written by char into a folder of this test, against a deck written here and
// run in a folder whose .spiceinit is the kit's spinit. The output rises through the pull-up whose model
// bin the compatibility mode picks, so the same deck run with one thread alone must differ by more than
// 10 %, which shows that the point can tell the two set-ups apart.
namespace {

struct RiseFigures {
  double delay = 0, transition = 0;          // ns
};

RiseFigures simulate_inverter_rise(const std::string& init, const std::string& name, double slew_ns, double load_pf,
                                   const kit::Header& header) {
  const std::string slow_corner = "ss_n40C_1v44", of = "sky130_fd_sc_hdll__inv_1";
  const double slow_vdd = 1.44;
  fs::path folder = fs::temp_directory_path() / ("fawave_figures_mode_" + name + "_" + std::to_string(getpid()));
  spice::write_init(folder.string(), init);
  const double lower = header.slew_lower_rise / 100, upper = header.slew_upper_rise / 100;
  const double ramp = slew_ns * 1e-9 * header.slew_derate / ((header.slew_upper_fall - header.slew_lower_fall) / 100);
  const double start = 50e-12, stop = start + ramp + 20e-9;
  std::map<std::string, std::string> fields{
      {"cell", of},
      {"corner", slow_corner},
      {"models", kit_root() + "/libs.tech/combined/sky130.lib.spice"},
      {"process", "ss"},
      {"netlist", fs::absolute("build/extracted/hdll/" + of + ".spice").string()},
      {"temperature", "-40"},
      {"vdd", number(slow_vdd)},
      {"start", number(start)},
      {"end", number(start + ramp)},
      {"load", number(load_pf * 1e-12)},
      {"step", "0.2e-12"},
      {"stop", number(stop)},
      {"input_level", number(header.input_threshold_fall / 100 * slow_vdd)},
      {"output_level", number(header.output_threshold_rise / 100 * slow_vdd)},
      {"lower_level", number(lower * slow_vdd)},
      {"upper_level", number(upper * slow_vdd)}};
  spice::write_file((folder / "inverter.sp").string(),
                    spice::render(spice::read_file("tests/cases/figures/inverter.sp"), fields, "inverter.sp"));
  auto run = spice::run_session((folder / "inverter.sp").string(), {"input_at", "output_at", "lower_at", "upper_at"});
  RiseFigures out;
  out.delay = (run.values.at("output_at") - run.values.at("input_at")) * 1e9;
  out.transition = (run.values.at("upper_at") - run.values.at("lower_at")) / header.slew_derate * 1e9;
  fs::remove_all(folder);
  return out;
}

}  // namespace

TEST(Figures, SlowCornerRiseUnderTheKitsStartUpFile) {
  characterise::Options options;
  options.kit_root = kit_root();
  options.corners = {"ss_n40C_1v44"};
  options.cells = {"inv_1"};
  options.libraries = {"hdll"};
  options.out_dir = "build/figures/mode/lib";
  options.work_dir = "build/figures/mode/work";
  options.cache_dir = "build/figures/mode/cache";
  options.jobs = 2;
  const auto reports = characterise::run(options);
  ASSERT_EQ(reports.size(), 1u);
  ASSERT_TRUE(reports.front().written) << reports.front().reason;

  auto library = liberty::parse_file(reports.front().file);
  const auto header = kit::read_header(library, reports.front().file);
  const auto* pin = library.child("cell", "sky130_fd_sc_hdll__inv_1")->child("pin", "Y");
  ASSERT_NE(pin, nullptr);
  const auto& timing = *pin->children("timing").front();
  const auto delays = read_table(*timing.children("cell_rise").front());
  const auto transitions = read_table(*timing.children("rise_transition").front());
  const size_t row = 3, column = 3;
  ASSERT_GT(delays.index_1.size(), row);
  ASSERT_GT(delays.index_2.size(), column);
  ASSERT_EQ(delays.index_1, transitions.index_1);
  ASSERT_EQ(delays.index_2, transitions.index_2);
  const double slew = delays.index_1[row], load = delays.index_2[column];
  const double written_delay = delays.values[row * delays.index_2.size() + column];
  const double written_transition = transitions.values[row * transitions.index_2.size() + column];

  const auto with_mode = simulate_inverter_rise(kit_init(), "kit", slew, load, header);
  const auto without_mode = simulate_inverter_rise("set num_threads=1\n", "plain", slew, load, header);
  std::cout << "hdll inv_1 ss_n40C_1v44 A fall to Y rise at slew " << slew << " ns, load " << load
            << " pF: written delay " << written_delay << " ns, transition " << written_transition
            << " ns; second simulation with the kit's spinit " << with_mode.delay << " / " << with_mode.transition
            << " ns, with one thread alone " << without_mode.delay << " / " << without_mode.transition << " ns\n";

  const table::Bound bound;
  EXPECT_LE(bound.ratio(written_delay * 1e-9, with_mode.delay * 1e-9), 1.0) << "delay";
  EXPECT_LE(bound.ratio(written_transition * 1e-9, with_mode.transition * 1e-9), 1.0) << "transition";
  EXPECT_GT(std::fabs(without_mode.delay / with_mode.delay - 1), 0.10) << "the point does not tell the set-ups apart";
}

// UNSEEN-POINT FIGURE
TEST(Figures, UnseenFigureAgainstSecondSimulation) {
  auto report = nlohmann::json::parse(spice::read_file("build/char/report." + corner + ".json"));
  const nlohmann::json* entry = nullptr;
  for (const auto& item : report)
    if (item.at("cell") == cell && item.at("library") == "hdll") entry = &item;
  ASSERT_NE(entry, nullptr) << "no report entry for " << cell;
  ASSERT_TRUE(entry->contains("unseen_kind") && entry->at("unseen_kind").is_string()) << "report entry has no unseen_kind";
  std::string kind = entry->at("unseen_kind");
  ASSERT_TRUE(kind == "delay" || kind == "transition" || kind == "ecsm") << "unknown unseen_kind '" << kind << "'";

  auto library = liberty::parse_file(per_cell_file());
  double derate = library.number("slew_derate_from_library");
  auto groups = timing_groups(library);
  size_t group = entry->at("unseen_group");
  ASSERT_LT(group, groups.size());
  const auto& timing = *groups[group];
  std::string table_name = entry->at("unseen_table");
  double slew = entry->at("unseen_slew"), load = entry->at("unseen_load");
  ASSERT_EQ(table_name.rfind("cell_", 0) == 0, kind == "delay") << kind << " figure in " << table_name;
  auto tables = timing.children(table_name);
  ASSERT_EQ(tables.size(), 1u) << table_name;

  // table value, read back from the written Liberty
  double fraction = 0;
  table::Table written;
  if (kind == "ecsm") {
    ASSERT_TRUE(entry->contains("unseen_fraction") && entry->at("unseen_fraction").is_number())
        << "ecsm figure without a fraction";
    fraction = entry->at("unseen_fraction");
    written = liberty::read_ecsm(*tables.front()).crossing(fraction);
  } else {
    written = read_table(*tables.front());
  }
  double interpolated = written.interpolate(slew, load);
  EXPECT_NEAR(interpolated, entry->at("unseen_interpolated").get<double>(), 1e-6);

  // the group's own grid in the report is the one its tables carry
  const auto& grid = entry->at("groups").at(group);
  EXPECT_EQ(grid.at("related_pin").get<std::string>(), timing.value("related_pin"));
  EXPECT_EQ(grid.at("when").get<std::string>(), timing.value_or("when", ""));
  std::vector<double> slews = grid.at("slews"), loads = grid.at("loads");
  ASSERT_EQ(slews.size(), written.index_1.size());
  ASSERT_EQ(loads.size(), written.index_2.size());
  for (size_t i = 0; i < slews.size(); ++i) EXPECT_NEAR(written.index_1[i], slews[i], 1e-9) << "slew " << i;
  for (size_t j = 0; j < loads.size(); ++j) EXPECT_NEAR(written.index_2[j], loads[j], 1e-9) << "load " << j;

  // ngspice value, from the second simulation
  bool output_rising = table_name == "cell_rise" || table_name == "rise_transition";
  bool positive = timing.value("timing_sense") == "positive_unate";
  bool input_rising = positive ? output_rising : !output_rising;
  auto [side, side_high] = side_of(timing);
  auto wave = simulate(timing.value("related_pin"), input_rising, side, side_high, slew, load, derate);
  double input_crossing = crossing(wave.time, wave.input, 0.5 * vdd, input_rising);
  double simulated;
  if (kind == "delay") {
    simulated = (crossing(wave.time, wave.output, 0.5 * vdd, output_rising) - input_crossing) * 1e9;
  } else if (kind == "transition") {
    double t20 = crossing(wave.time, wave.output, 0.2 * vdd, output_rising);
    double t80 = crossing(wave.time, wave.output, 0.8 * vdd, output_rising);
    simulated = std::fabs(t80 - t20) / derate * 1e9;
  } else {
    simulated = (crossing(wave.time, wave.output, fraction * vdd, output_rising) - input_crossing) * 1e9;
  }

  double error_ps = std::fabs(interpolated - simulated) * 1e3;
  double reported_ps = entry->at("unseen_ps");
  EXPECT_NEAR(error_ps, reported_ps, 0.25 + 0.25 * reported_ps)
      << kind << " " << table_name << (kind == "ecsm" ? " fraction " + number(fraction) : "") << " at " << slew
      << " ns, " << load << " pF: table " << interpolated << ", second simulation " << simulated;
}

// ECSM AT THE LAST CELL CENTRE
// The centre of the last slew and load interval has the longest crossing times of any unseen point, and
// the fraction is taken late in each edge, so a wrong scale or a swapped edge shows most there.
TEST(Figures, EcsmAtLastCellCentreAgainstSecondSimulation) {
  auto library = liberty::parse_file(per_cell_file());
  double derate = library.number("slew_derate_from_library");
  const auto& timing = *timing_groups(library).front();
  auto [side, side_high] = side_of(timing);
  bool positive = timing.value("timing_sense") == "positive_unate";

  // The characterisation writes a table only when every cell centre is within the bound of its own
  // simulation, and the written waveforms match this fixed-step run within 1 % (EcsmAgainstSecondSimulation).
  // That 1 % is a fifth of the 5 % share that sets the bound at these times, so the tolerance is 1.2 times the bound.
  const table::Bound bound;
  const double margin = 1.2;

  for (bool output_rising : {true, false}) {
    const std::string name = output_rising ? "rise_transition" : "fall_transition";
    const std::string other = output_rising ? "fall_transition" : "rise_transition";
    auto tables = timing.children(name), others = timing.children(other);
    ASSERT_FALSE(tables.empty() || others.empty()) << "no " << name << " or " << other;
    auto ecsm = liberty::read_ecsm(*tables.front());
    size_t rows = ecsm.index_1.size(), columns = ecsm.index_2.size();
    ASSERT_GE(rows, 2u);
    ASSERT_GE(columns, 2u);
    double slew = 0.5 * (ecsm.index_1[rows - 2] + ecsm.index_1[rows - 1]);
    double load = 0.5 * (ecsm.index_2[columns - 2] + ecsm.index_2[columns - 1]);
    double fraction = output_rising ? 0.9 : 0.1;
    double written = ecsm.crossing(fraction).interpolate(slew, load);
    double swapped = liberty::read_ecsm(*others.front()).crossing(fraction).interpolate(slew, load);

    bool input_rising = positive ? output_rising : !output_rising;
    auto wave = simulate(timing.value("related_pin"), input_rising, side, side_high, slew, load, derate);
    double simulated = (crossing(wave.time, wave.output, fraction * vdd, output_rising) -
                        crossing(wave.time, wave.input, 0.5 * vdd, input_rising)) * 1e9;
    double tolerance = margin * bound.limit(simulated * 1e-9) * 1e9;

    std::printf("%s fraction %g at slew %.6g ns, load %.6g pF: table %.6g ns, second simulation %.6g ns, "
                "tolerance %.4g ns; doubled %.6g ns, halved %.6g ns, %s %.6g ns\n",
                name.c_str(), fraction, slew, load, written, simulated, tolerance, 2 * written, 0.5 * written,
                other.c_str(), swapped);
    EXPECT_NEAR(written, simulated, tolerance) << name << " fraction " << fraction;

    // the same check catches times off by a factor of 2 and the other edge's waveform
    EXPECT_GT(std::fabs(2 * written - simulated), tolerance) << name << " doubled";
    EXPECT_GT(std::fabs(0.5 * written - simulated), tolerance) << name << " halved";
    EXPECT_GT(std::fabs(swapped - simulated), tolerance) << name << " read from " << other;
  }
}

// THE POINTS OF THE UNSEEN-POINT REPAIR
// An outside probe of the libraries at c301157 found these ECSM crossings early by more than the
// specification's bound at points that no table had seen (design review T2). Each is interpolated
// from the written waveforms and held to the bound against this fixed-step second simulation, the
// kind of run the probe used.
TEST(Figures, ProbePointsOfTheUnseenRepair) {
  struct Probe {
    std::string cell, related, side;
    bool side_high;
    double slew_ns, load_pf, fraction, settle_ohms;
  };
  const std::vector<Probe> probes{
      {"sky130_fd_sc_hdll__xnor2_1", "B", "A", false, 1.288, 0.0338, 0.98, 60e3},  // B rise, Y fall, A = 0
      {"sky130_fd_sc_hdll__nand2_8", "A", "B", true, 1.285, 0.309, 0.98, 10e3},    // A rise, Y fall, B = 1
  };
  const table::Bound bound;
  for (const auto& probe : probes) {
    auto library = liberty::parse_file(per_cell_file(probe.cell));
    double derate = library.number("slew_derate_from_library");
    const auto* found = library.child("cell", probe.cell);
    ASSERT_NE(found, nullptr) << probe.cell;
    const liberty::Group* timing = nullptr;
    for (const auto* group : found->child("pin", "Y")->children("timing")) {
      if (group->value("related_pin") != probe.related) continue;
      // an hdll group names its side state; a group without `when` has one sensitising state
      if (group->has("when") && side_of(*group) != std::make_pair(probe.side, probe.side_high)) continue;
      timing = group;
    }
    ASSERT_NE(timing, nullptr) << probe.cell << " has no group for " << probe.related;
    ASSERT_EQ(timing->value("timing_sense"), "negative_unate") << probe.cell;
    double written = liberty::read_ecsm(*timing->children("fall_transition").front())
                         .crossing(probe.fraction)
                         .interpolate(probe.slew_ns, probe.load_pf);
    auto wave = simulate(probe.related, true, probe.side, probe.side_high, probe.slew_ns, probe.load_pf, derate,
                         probe.cell, probe.settle_ohms);
    double simulated = (crossing(wave.time, wave.output, probe.fraction * vdd, false) -
                        crossing(wave.time, wave.input, 0.5 * vdd, true)) * 1e9;
    double ratio = bound.ratio(written * 1e-9, simulated * 1e-9);
    std::printf("%s %s rise, Y fall, %s = %d, slew %g ns, load %g pF, fraction %g: table %.3f ps, second simulation "
                "%.3f ps, %.2f of the bound\n",
                probe.cell.c_str(), probe.related.c_str(), probe.side.c_str(), probe.side_high ? 1 : 0, probe.slew_ns,
                probe.load_pf, probe.fraction, written * 1e3, simulated * 1e3, ratio);
    EXPECT_LE(ratio, 1.0) << probe.cell << " " << probe.related << " rise";
  }
}

// PIN CAPACITANCE
// Charge drawn through the input source over the whole run, by the trapezoid rule here, at the
// conditions the characterisation uses: middle slew and smallest load of the shipped grid, and
// the pin's first sensitising side state (B low for A).
TEST(Figures, PinCapacitanceAgainstSecondSimulation) {
  auto library = liberty::parse_file(per_cell_file());
  double derate = library.number("slew_derate_from_library");
  const auto* pin = find_cell(library).child("pin", "A");
  ASSERT_NE(pin, nullptr);
  const double shipped_middle_slew = 0.1224740, shipped_smallest_load = 0.0005;
  for (bool rising : {true, false}) {
    auto wave = simulate("A", rising, "B", false, shipped_middle_slew, shipped_smallest_load, derate);
    double charge = 0;
    for (size_t k = 1; k < wave.time.size(); ++k)
      charge += 0.5 * (wave.current[k] + wave.current[k - 1]) * (wave.time[k] - wave.time[k - 1]);
    double capacitance_pf = std::fabs(charge) / vdd * 1e12;
    double written = pin->number(rising ? "rise_capacitance" : "fall_capacitance");
    EXPECT_NEAR(written, capacitance_pf, 0.02 * capacitance_pf) << (rising ? "rise" : "fall");
  }
}

// JITTER SLOPE
// The ECSM slope that fawave noise divides by, against the 0.4 and 0.6 crossings of Y in this fixed-step run,
// for A with B low at the middle slew and load of the shipped tt_025C_1v80 grid of that group.
TEST(Figures, JitterSlopeAgainstDirectTransient) {
  const kit::Kit located = kit::Kit::locate(kit_root());
  const std::string shipped_path = located.hdll.liberty("tt_025C_1v80");
  const auto shipped = liberty::parse_file_cells(shipped_path, {cell});
  const kit::CellShape shape = kit::read_cell_shape(shipped, cell, shipped_path);

  // group for A with B low, and its grid
  const auto groups = arcs::derive_groups(shape);
  const arcs::ArcGroup* group = nullptr;
  for (const auto& candidate : groups)
    for (const auto& state : candidate.side_states)
      if (candidate.output == "Y" && candidate.related_pin == "A" && state.at("B") == false) group = &candidate;
  ASSERT_NE(group, nullptr) << shipped_path << " has no group for A with B low";
  ASSERT_EQ(group->timing_sense, "negative_unate");
  const kit::TimingGroupShape* grid = nullptr;
  for (const auto& pin : shape.pins)
    for (const auto& timing : pin.timing)
      if (pin.name == "Y" && timing.related_pin == "A" && timing.when == group->when) grid = &timing;
  ASSERT_NE(grid, nullptr);
  ASSERT_FALSE(grid->index_1.empty() || grid->index_2.empty());
  const double slew = grid->index_1[grid->index_1.size() / 2], load = grid->index_2[grid->index_2.size() / 2];

  const auto library = liberty::parse_file(per_cell_file());
  const double derate = library.number("slew_derate_from_library");

  for (arcs::Edge output_edge : {arcs::Edge::fall, arcs::Edge::rise}) {
    const bool output_rising = output_edge == arcs::Edge::rise;
    const noise::EcsmSlope table =
        noise::ecsm_slope(per_cell_file(), cell, "Y", *group, output_edge, slew, load, vdd);

    auto wave = simulate("A", !output_rising, "B", false, slew, load, derate);
    const double input_crossing = crossing(wave.time, wave.input, 0.5 * vdd, !output_rising);
    const double t40 = crossing(wave.time, wave.output, 0.4 * vdd, output_rising) - input_crossing;
    const double t60 = crossing(wave.time, wave.output, 0.6 * vdd, output_rising) - input_crossing;
    const double simulated = 0.2 * vdd / std::fabs(t60 - t40);
    const double difference = (table.volts_per_second - simulated) / simulated;

    std::printf("A %s, Y %s, B = 0 (when %s) at slew %.6g ns, load %.6g pF: ECSM slope %.6g V/ns (t40 %.3f ps, "
                "t60 %.3f ps), second simulation %.6g V/ns (t40 %.3f ps, t60 %.3f ps), difference %+.3f %%\n",
                output_rising ? "fall" : "rise", arcs::edge_name(output_edge), group->when.c_str(), slew, load,
                table.volts_per_second * 1e-9, table.t40 * 1e12, table.t60 * 1e12, simulated * 1e-9, t40 * 1e12,
                t60 * 1e12, 100 * difference);
    EXPECT_NEAR(table.volts_per_second, simulated, 0.02 * simulated) << "Y " << arcs::edge_name(output_edge);

    // the bound tells a doubled slope and the other edge's apart
    const double other =
        noise::ecsm_slope(per_cell_file(), cell, "Y", *group, arcs::opposite(output_edge), slew, load, vdd)
            .volts_per_second;
    EXPECT_GT(std::fabs(other - simulated), 0.02 * simulated) << "Y " << arcs::edge_name(output_edge) << " other edge";
    EXPECT_GT(std::fabs(2 * table.volts_per_second - simulated), 0.02 * simulated) << "Y " << arcs::edge_name(output_edge);
  }
}

// THREE-STATE OUTPUT OF EINVP_2
namespace {

const std::string einvp = "sky130_fd_sc_hdll__einvp_2";
const double input_start = 50e-12;     // every ramp starts here, as in the characterisation
// A 0.1 ps step moved none of the einvp_2 figures by more than 0.002 ps, so the runs take 0.2 ps.
const double einvp_step = 0.2e-12;

const liberty::Group& einvp_pin_z(const liberty::Group& library) {
  const auto* found = library.child("cell", einvp);
  if (!found) throw std::runtime_error("no cell " + einvp);
  const auto* pin = found->child("pin", "Z");
  if (!pin) throw std::runtime_error(einvp + " has no pin Z");
  return *pin;
}

// the one timing group of Z with this type, related pin and when
const liberty::Group& z_timing(const liberty::Group& library, const std::string& type, const std::string& related,
                               const std::string& when) {
  const liberty::Group* out = nullptr;
  for (const auto* timing : einvp_pin_z(library).children("timing")) {
    if (timing->value("timing_type") != type) continue;
    if (out) throw std::runtime_error(einvp + " pin Z has more than one " + type + " group");
    out = timing;
  }
  if (!out) throw std::runtime_error(einvp + " pin Z has no " + type + " group");
  if (out->value("related_pin") != related || out->value_or("when", "") != when)
    throw std::runtime_error(type + " group of " + einvp + " is related to " + out->value("related_pin") + " when " +
                             out->value_or("when", "") + ", not " + related + " when " + when);
  return *out;
}

table::Table z_table(const liberty::Group& timing, const std::string& name) {
  auto tables = timing.children(name);
  if (tables.size() != 1) throw std::runtime_error(timing.value("timing_type") + " group has no single " + name);
  return read_table(*tables.front());
}

std::string pwl(double from, double to, double start, double end) {
  return "0 " + number(from) + " " + number(start) + " " + number(from) + " " + number(end) + " " + number(to);
}

// One ngspice session of `deck` holding one fixed-step transient for each field set of `runs`,
// rendered from `run_deck`. Each run writes its own file, read back here as rows of `columns` numbers.
using Rows = std::vector<std::vector<double>>;
std::vector<Rows> run_einvp(const std::string& deck, const std::string& run_deck,
                            std::map<std::string, std::string> fields,
                            const std::vector<std::map<std::string, std::string>>& runs, size_t columns) {
  fs::path folder = fs::temp_directory_path() / ("fawave_figures_" + std::to_string(getpid()));
  fs::create_directories(folder);
  spice::write_init(folder.string(), kit_init());

  std::string text, run_template = spice::read_file("tests/cases/figures/" + run_deck);
  std::vector<std::string> files;
  for (size_t k = 0; k < runs.size(); ++k) {
    auto run = runs[k];
    run["waveform"] = "run" + std::to_string(k) + ".data";
    files.push_back(run["waveform"]);
    fs::remove(folder / files.back());
    text += spice::render(run_template, run, run_deck);
  }
  fields["runs"] = text;
  fields["cell"] = einvp;
  fields["models"] = kit_root() + "/libs.tech/combined/sky130.lib.spice";
  fields["process"] = "tt";
  fields["netlist"] = fs::absolute("build/extracted/hdll/" + einvp + ".spice").string();
  fields["temperature"] = "100";
  fields["vdd"] = number(vdd);
  spice::write_file((folder / deck).string(), spice::render(spice::read_file("tests/cases/figures/" + deck), fields, deck));
  spice::run_session((folder / deck).string(), {});

  std::vector<Rows> out;
  for (const auto& file : files) {
    std::ifstream in(folder / file);
    if (!in) throw std::runtime_error(file + ": not written");
    Rows rows;
    std::string line;
    while (std::getline(in, line)) {
      std::istringstream words(line);
      std::vector<double> row;
      double value;
      while (words >> value) row.push_back(value);
      if (row.size() != columns || !words.eof()) throw std::runtime_error(file + ": unreadable line: " + line);
      rows.push_back(row);
    }
    if (rows.size() < 100) throw std::runtime_error(file + ": waveform too short");
    out.push_back(rows);
  }
  return out;
}

std::vector<double> column(const Rows& rows, size_t k) {
  std::vector<double> out;
  for (const auto& row : rows) out.push_back(row.at(k));
  return out;
}

}  // namespace

// OFF-STATE CAPACITANCE OF Z
// Charge over swing of an ideal source ramping Z with TE low, by the trapezoid rule here. The ramp
// is at the middle slew of the shipped grid and the run ends 1 ns after it, as in the characterisation.
TEST(Figures, OffStateCapacitanceAgainstSecondSimulation) {
  auto library = liberty::parse_file(per_cell_file(einvp));
  const double derate = library.number("slew_derate_from_library");
  const auto& z = einvp_pin_z(library);
  const double shipped_middle_slew = 0.1224740;
  const double ramp = shipped_middle_slew * 1e-9 * derate / 0.6, stop = input_start + ramp + 1e-9;

  struct Case {
    bool a_high, te_high;
    arcs::Edge edge;
  };
  std::vector<Case> cases;
  for (bool a_high : {false, true})
    for (arcs::Edge edge : {arcs::Edge::rise, arcs::Edge::fall}) cases.push_back({a_high, false, edge});
  // driver on: with A high it pulls Z low against the source for the whole run after the ramp
  cases.push_back({true, true, arcs::Edge::rise});

  std::vector<std::map<std::string, std::string>> runs;
  for (const auto& c : cases) {
    const bool rise = c.edge == arcs::Edge::rise;
    runs.push_back({{"label", std::string("Z ") + arcs::edge_name(c.edge) + ", A = " + (c.a_high ? "1" : "0") +
                                  ", TE = " + (c.te_high ? "1" : "0")},
                    {"a_level", c.a_high ? number(vdd) : "0"},
                    {"te_level", c.te_high ? number(vdd) : "0"},
                    {"from", rise ? "0" : number(vdd)},
                    {"to", rise ? number(vdd) : "0"},
                    {"start", number(input_start)},
                    {"end", number(input_start + ramp)},
                    {"step", number(einvp_step)},
                    {"stop", number(stop)}});
  }
  auto waves = run_einvp("off_state.sp", "off_state_run.sp", {}, runs, 2);

  std::vector<double> capacitance;
  for (const auto& wave : waves) {
    double charge = 0;
    for (size_t k = 1; k < wave.size(); ++k) charge += 0.5 * (wave[k][1] + wave[k - 1][1]) * (wave[k][0] - wave[k - 1][0]);
    ASSERT_GT(wave.back()[0], 0.999 * stop) << "run ended early";
    capacitance.push_back(std::fabs(charge) / vdd * 1e12);
  }

  for (arcs::Edge edge : {arcs::Edge::rise, arcs::Edge::fall}) {
    const bool rise = edge == arcs::Edge::rise;
    const double a_low = capacitance[rise ? 0 : 1], a_high = capacitance[rise ? 2 : 3];
    const double simulated = std::max(a_low, a_high), tolerance = 0.02 * simulated;
    const double written = z.number(rise ? "rise_capacitance" : "fall_capacitance");
    std::printf("Z %s capacitance: table %.6f fF, second simulation %.6f fF (A = 0: %.6f fF, A = 1: %.6f fF), "
                "tolerance %.4f fF\n",
                arcs::edge_name(edge), written * 1e3, simulated * 1e3, a_low * 1e3, a_high * 1e3, tolerance * 1e3);
    EXPECT_NEAR(written, simulated, tolerance) << "Z " << arcs::edge_name(edge);

    // the same check catches a factor of 2 either way
    EXPECT_GT(std::fabs(2 * written - simulated), tolerance) << "Z " << arcs::edge_name(edge) << " doubled";
    EXPECT_GT(std::fabs(0.5 * written - simulated), tolerance) << "Z " << arcs::edge_name(edge) << " halved";
  }

  // and a charge taken with the driver on
  const double driver_on = capacitance.back(), written = z.number("rise_capacitance");
  const double tolerance = 0.02 * std::max(capacitance[0], capacitance[2]);
  std::printf("Z rise, A = 1 with TE high: %.6f fF against the table's %.6f fF\n", driver_on * 1e3, written * 1e3);
  EXPECT_GT(std::fabs(driver_on - written), tolerance) << "driver on";
}

// DISABLE DELAY AT A HALVED STEP
// The written disable tables of Z against the characterisation's own disable runs with every
// largest step halved, at the fourth slew that both groups' grids hold. The hold keeps Z still, so
// the load is immaterial and the tables are the same at every load of a slew.
TEST(Figures, DisableAgainstHalvedStep) {
  auto library = liberty::parse_file(per_cell_file(einvp));
  std::map<arcs::Edge, table::Table> written;
  written[arcs::Edge::rise] = z_table(z_timing(library, "three_state_disable_rise", "TE", "(A)"), "cell_rise");
  written[arcs::Edge::fall] = z_table(z_timing(library, "three_state_disable_fall", "TE", "(!A)"), "cell_fall");
  std::vector<double> shared;
  for (double slew : written[arcs::Edge::rise].index_1)
    for (double other : written[arcs::Edge::fall].index_1)
      if (slew == other) shared.push_back(slew);
  ASSERT_GT(shared.size(), 3u) << "the disable grids share fewer than four slews";
  const double slew = shared[3];

  std::map<arcs::Edge, double> values;
  for (const auto& [edge, table] : written) {
    const size_t row = std::find(table.index_1.begin(), table.index_1.end(), slew) - table.index_1.begin();
    for (size_t j = 0; j < table.index_2.size(); ++j)
      EXPECT_EQ(table.at(row, j), table.at(row, 0)) << "disable " << arcs::edge_name(edge) << " load column " << j;
    values[edge] = table.at(row, 0);
  }

  characterise::Options options;
  options.kit_root = kit_root();
  options.corners = {corner};
  options.libraries = {"hdll"};
  options.cells = {"einvp_2"};
  options.work_dir = (fs::temp_directory_path() / ("fawave_figures_disable_" + std::to_string(getpid()))).string();
  options.cache_dir.clear();
  options.max_step_scale = 2;
  const auto run = characterise::simulate_points(options, {{slew, written[arcs::Edge::rise].index_2.front()}});

  for (const auto& [edge, value] : values) {
    std::vector<size_t> found;
    for (size_t a = 0; a < run.arcs.size(); ++a)
      if (run.arcs[a].kind == arcs::Kind::disable && run.arcs[a].output_edge == edge) found.push_back(a);
    ASSERT_EQ(found.size(), 1u) << "disable arcs of Z " << arcs::edge_name(edge);
    const auto& arc = run.arcs[found.front()];
    ASSERT_EQ(run.results.at(found.front()).size(), 1u);
    const double halved = run.results[found.front()].front().delay;
    const double tolerance = std::max(0.0005, 0.005 * std::fabs(halved));
    std::printf("%s at slew %.7g ns: cell_%s %.4f ps, halved step %.4f ps, difference %+.4f ps, tolerance %.4f ps\n",
                arc.label().c_str(), slew, arcs::edge_name(edge), value * 1e3, halved * 1e3, (value - halved) * 1e3,
                tolerance * 1e3);
    EXPECT_NEAR(value, halved, tolerance) << arc.label();
  }
}

// THREE-STATE TABLES OF Z
// A grid entry and a cell centre of each group that drives Z, against a deck that loads Z with the
// index less Z's written capacitance of the edge. An enable run starts from Z set by .ic with TE
// low, not from the characterisation's hold. The small-load entry is run both with that load and
// with the whole index, which counts Z's own capacitance twice.
TEST(Figures, ThreeStateTablesAgainstSecondSimulation) {
  auto library = liberty::parse_file(per_cell_file(einvp));
  const double derate = library.number("slew_derate_from_library");
  const auto& z = einvp_pin_z(library);
  const table::Bound bound;

  struct TimingGroup {
    std::string type, related, when;
    std::vector<arcs::Edge> edges;
  };
  const std::vector<TimingGroup> groups{{"combinational", "A", "(TE)", {arcs::Edge::rise, arcs::Edge::fall}},
                                        {"three_state_enable_rise", "TE", "(!A)", {arcs::Edge::rise}},
                                        {"three_state_enable_fall", "TE", "(A)", {arcs::Edge::fall}}};
  struct Point {
    std::string where;
    const TimingGroup* group;
    arcs::Edge edge;
    double slew, index, load;                // ns, pF, pF on the deck
    double delay, transition;                // written, ns
    bool full_index;
  };
  std::vector<Point> points;
  for (const auto& group : groups) {
    const auto& timing = z_timing(library, group.type, group.related, group.when);
    for (arcs::Edge edge : group.edges) {
      const bool rise = edge == arcs::Edge::rise;
      const auto delay = z_table(timing, rise ? "cell_rise" : "cell_fall");
      const auto transition = z_table(timing, rise ? "rise_transition" : "fall_transition");
      ASSERT_EQ(delay.index_1, transition.index_1) << group.type;
      ASSERT_EQ(delay.index_2, transition.index_2) << group.type;
      const size_t rows = delay.index_1.size(), columns = delay.index_2.size();
      ASSERT_GE(rows, 3u) << group.type;
      ASSERT_GE(columns, 3u) << group.type;
      const size_t row = rows / 2, column = columns / 2;
      const double capacitance = z.number(rise ? "rise_capacitance" : "fall_capacitance");
      auto add = [&](const std::string& where, double slew, double index, bool full_index) {
        points.push_back({where, &group, edge, slew, index, full_index ? index : index - capacitance,
                          delay.interpolate(slew, index), transition.interpolate(slew, index), full_index});
      };
      add("grid entry", delay.index_1[row], delay.index_2[column], false);
      add("cell centre", 0.5 * (delay.index_1[row - 1] + delay.index_1[row]),
          0.5 * (delay.index_2[column - 1] + delay.index_2[column]), false);
      add("small-load entry", delay.index_1[row], delay.index_2.front(), false);
      add("small-load entry, whole index", delay.index_1[row], delay.index_2.front(), true);
    }
  }

  // one session for each edge, as .ic sets where Z starts
  std::vector<std::vector<size_t>> sessions(2);
  std::vector<std::vector<std::map<std::string, std::string>>> runs(2);
  for (size_t p = 0; p < points.size(); ++p) {
    const auto& point = points[p];
    ASSERT_GT(point.load, 0) << point.where;
    const bool rise = point.edge == arcs::Edge::rise, enable = point.group->related == "TE";
    const bool input_rising = enable || !rise;
    const double ramp = point.slew * 1e-9 * derate / 0.6;
    const double stop = input_start + ramp + 2 * (point.delay + point.transition * derate) * 1e-9 + 0.1e-9;
    const std::string wave = pwl(input_rising ? 0 : vdd, input_rising ? vdd : 0, input_start, input_start + ramp);
    const std::string side_level = number(enable && rise ? 0 : vdd);  // TE high, or A at the rail Z leaves
    const size_t s = rise ? 0 : 1;
    sessions[s].push_back(p);
    runs[s].push_back({{"label", point.group->type + " " + arcs::edge_name(point.edge) + ", " + point.where},
                       {"a_wave", enable ? "0 " + side_level + " 1e-9 " + side_level : wave},
                       {"te_wave", enable ? wave : "0 " + side_level + " 1e-9 " + side_level},
                       {"load", number(point.load * 1e-12)},
                       {"step", number(einvp_step)},
                       {"stop", number(stop)}});
  }

  for (size_t s = 0; s < 2; ++s) {
    const arcs::Edge edge = s == 0 ? arcs::Edge::rise : arcs::Edge::fall;
    const auto waves = run_einvp("three_state.sp", "three_state_run.sp", {{"z_start", s == 0 ? "0" : number(vdd)}},
                                 runs[s], 4);
    for (size_t k = 0; k < sessions[s].size(); ++k) {
      const auto& point = points[sessions[s][k]];
      const bool rise = edge == arcs::Edge::rise, enable = point.group->related == "TE";
      const bool input_rising = enable || !rise;
      const auto time = column(waves[k], 0), input = column(waves[k], enable ? 2 : 1), output = column(waves[k], 3);
      const std::string label = point.group->type + " Z " + arcs::edge_name(edge) + " " + point.where;

      // Z at the rail its edge leaves when the input ramp starts
      size_t before = 0;
      while (before + 1 < time.size() && time[before + 1] <= input_start) ++before;
      EXPECT_NO_THROW(characterise::check_start(edge, output[before], vdd)) << label;

      const double input_crossing = crossing(time, input, 0.5 * vdd, input_rising);
      const double delay = (crossing(time, output, 0.5 * vdd, rise) - input_crossing) * 1e9;
      const double transition = std::fabs(crossing(time, output, 0.8 * vdd, rise) - crossing(time, output, 0.2 * vdd, rise)) /
                                derate * 1e9;
      const double delay_ratio = bound.ratio(point.delay * 1e-9, delay * 1e-9);
      const double transition_ratio = bound.ratio(point.transition * 1e-9, transition * 1e-9);
      std::printf("%s at slew %.6g ns, index %.6g pF (deck %.6g pF): delay table %.3f ps, second simulation %.3f ps "
                  "(%.2f of the bound); transition table %.3f ps, second simulation %.3f ps (%.2f of the bound)\n",
                  label.c_str(), point.slew, point.index, point.load, point.delay * 1e3, delay * 1e3, delay_ratio,
                  point.transition * 1e3, transition * 1e3, transition_ratio);
      if (point.full_index) {
        // the same entry read against Z loaded twice with its own capacitance
        EXPECT_GT(delay_ratio, 1.0) << label << " delay";
        EXPECT_GT(transition_ratio, 1.0) << label << " transition";
      } else {
        EXPECT_LE(delay_ratio, 1.0) << label << " delay";
        EXPECT_LE(transition_ratio, 1.0) << label << " transition";
      }
    }
  }
}

// FRESH EXTRACTION
// hdll inv_1 extracted again, in a project folder of its own, must find every sweep of make check's
// char in build/cache and write the same Liberty file. Its ngspice answers -v, for the cache key,
// and refuses every deck, so a miss fails at once and stores nothing in the cache.
TEST(Figures, FreshExtractionReadsEverySweepFromTheCache) {
  const std::string name = "sky130_fd_sc_hdll__inv_1", at = "tt_025C_1v80";
  const fs::path project = fs::current_path();
  const fs::path shipped = project / "lib" / library_name / at / (name + ".lib");
  ASSERT_TRUE(fs::is_regular_file(shipped)) << shipped << ": char has not written it";
  ASSERT_TRUE(fs::is_directory(project / "build/cache")) << "no build/cache";

  const fs::path folder = fs::temp_directory_path() / ("fawave_fresh_extraction_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder / "build/extracted/hdll");
  fs::create_directory_symlink(project / "decks", folder / "decks");
  fs::create_directory_symlink(project / "cells", folder / "cells");

  auto quote = [](const fs::path& path) {
    std::string out = "'";
    for (char c : path.string()) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
  };
  auto shell = [&](const std::string& command, const std::string& log) {
    int status = std::system(("cd " + quote(folder) + " && " + command + " > " + log + " 2>&1").c_str());
    return status != -1 && WIFEXITED(status) && WEXITSTATUS(status) == 0;
  };

  // EXTRACTION
  ASSERT_TRUE(shell("EXTRACT_OUT_DIR=" + quote(folder / "build/extracted/hdll") + " EXTRACT_WORK_DIR=" +
                        quote(folder / "extract_work") + " " + quote(project / "extract/run.sh") + " hdll inv_1",
                    "extract.log"))
      << spice::read_file((folder / "extract.log").string());

  // CHAR FROM THE CACHE
  const char* real = std::getenv("FAWAVE_NGSPICE");
  const fs::path guard = folder / "ngspice";
  spice::write_file(guard.string(), "#!/bin/sh\n[ \"$1\" = -v ] && exec " + quote(real && *real ? real : "ngspice") +
                                        " -v\necho \"$0: a sweep missed the cache, no deck may run\"\nexit 1\n");
  fs::permissions(guard, fs::perms::owner_all);
  const bool ran = shell("FAWAVE_NGSPICE=" + quote(guard) + " " + quote(project / "build/fawave") +
                             " char --cells inv_1 --library hdll --corner " + at + " --jobs 1 --out " +
                             quote(folder / "lib") + " --work " + quote(folder / "char") + " --cache " +
                             quote(project / "build/cache"),
                         "char.log");
  ASSERT_TRUE(ran) << "char failed, and a deck that it ran means a sweep missed the cache:\n"
                   << spice::read_file((folder / "char.log").string());

  auto report = nlohmann::json::parse(spice::read_file((folder / "char" / ("report." + at + ".json")).string()));
  ASSERT_EQ(report.size(), 1u);
  EXPECT_EQ(report[0]["cell"], name);
  EXPECT_EQ(report[0]["sessions"], 0);
  EXPECT_GE(report[0]["cached_sweeps"].get<int>(), 1);
  EXPECT_TRUE(report[0]["written"].get<bool>());
  std::printf("%s at %s from a fresh extraction: %d sweeps from the cache, %d sessions\n", name.c_str(), at.c_str(),
              report[0]["cached_sweeps"].get<int>(), report[0]["sessions"].get<int>());

  const fs::path written = folder / "lib" / library_name / at / (name + ".lib");
  EXPECT_TRUE(spice::read_file(written.string()) == spice::read_file(shipped.string()))
      << written << " differs from " << shipped;
  fs::remove_all(folder);
}
