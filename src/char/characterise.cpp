#include "char/characterise.h"

#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "kit/cdl.h"
#include "liberty/liberty.h"
#include "spice/cache.h"
#include "spice/init.h"
#include "spice/pool.h"
#include "spice/process.h"
#include "spice/session.h"

namespace fawave::characterise {

namespace fs = std::filesystem;
using arcs::Edge;

const std::vector<double>& ecsm_fractions() {
  static const std::vector<double> fractions{0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98};
  return fractions;
}

namespace {
std::string si(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// the first point of a sweep, at its smallest slew and load, takes its step from this edge
const double first_edge = 4e-12;
// a timing run ends where its output has passed this fraction of the swing
const double stop_fraction = 0.99;
// an input edge starts this long into a run; a three-state output's hold before an enable lets go
// half way there
const double input_start = 50e-12;
}  // namespace

double ramp_per_slew(const kit::Header& header) {
  double rise = (header.slew_upper_rise - header.slew_lower_rise) / 100.0;
  double fall = (header.slew_upper_fall - header.slew_lower_fall) / 100.0;
  if (std::fabs(rise - fall) > 1e-12)
    throw std::runtime_error(header.file + ": rise and fall slew thresholds differ, which the ramp does not model");
  if (rise <= 0 || header.slew_derate <= 0) throw std::runtime_error(header.file + ": bad slew thresholds or derate");
  return header.slew_derate / rise;
}

void keep_worst(Unseen& worst, const Unseen& candidate) {
  size_t points = worst.points;
  if (candidate.ratio > worst.ratio) worst = candidate;
  worst.points = points;
}

std::vector<std::pair<double, double>> round_points(const std::vector<double>& slews, const std::vector<double>& loads) {
  if (slews.size() < 2 || loads.size() < 2) throw std::invalid_argument("round_points: a grid needs two slews and two loads");
  std::vector<double> all_slews = table::merge_index(slews, table::midpoints(slews));
  std::vector<double> all_loads = table::merge_index(loads, table::midpoints(loads));
  std::vector<std::pair<double, double>> out;
  for (double slew : all_slews)
    for (double load : all_loads) out.emplace_back(slew, load);
  return out;
}

void add_unseen(Unseen& total, const Unseen& part) {
  size_t points = total.points + part.points;
  keep_worst(total, part);
  total.points = points;
}

Unseen Refinement::worst() const {
  Unseen out;
  for (const auto* kind : {&delay, &transition, &ecsm}) add_unseen(out, *kind);
  return out;
}

Refinement check_unseen(const std::vector<double>& slews, const std::vector<double>& loads,
                        const std::vector<Quantity>& quantities, const table::Bound& bound, const kit::Header& header,
                        size_t group, const std::string& label) {
  const double time_scale = header.time_scale;
  if (!(time_scale > 0)) throw std::invalid_argument("check_unseen: the time scale must be positive");
  const std::string time = " " + kit::time_label(header), capacitance = " " + kit::capacitance_label(header);
  auto slew_mids = table::midpoints(slews), load_mids = table::midpoints(loads);
  Refinement out;
  for (const auto& quantity : quantities) {
    Unseen* worst = quantity.kind == "delay" ? &out.delay
                    : quantity.kind == "transition" ? &out.transition
                    : quantity.kind == "ecsm" ? &out.ecsm
                                              : nullptr;
    if (!worst) throw std::invalid_argument("check_unseen: unknown kind '" + quantity.kind + "'");
    if (quantity.written.index_1 != slews || quantity.written.index_2 != loads)
      throw std::invalid_argument("check_unseen: " + quantity.table + " is not on the group's grid");
    std::string name = quantity.kind == "ecsm"
                           ? quantity.table + " ecsm_waveform at " + si(quantity.fraction) + " of the supply"
                           : quantity.table;
    auto ratio_at = [&](double slew, double load) {
      auto found = quantity.simulated.find({slew, load});
      if (found == quantity.simulated.end())
        throw std::runtime_error("check_unseen: no simulated " + name + " at slew " + si(slew) + time + ", load " +
                                 si(load) + capacitance);
      double value = quantity.written.interpolate(slew, load) * time_scale, truth = found->second * time_scale;
      if (!std::isfinite(value) || !std::isfinite(truth))
        throw std::runtime_error("check_unseen: " + name + " is not finite at slew " + si(slew) + time);
      Unseen candidate;
      candidate.ratio = bound.ratio(value, truth);
      candidate.error_ps = std::fabs(value - truth) * 1e12;
      candidate.error_pct = truth == 0 ? 0 : std::fabs(value - truth) / std::fabs(truth) * 100;
      candidate.where = name + " of " + label + " at slew " + si(slew) + time + ", load " + si(load) + capacitance;
      candidate.group = group;
      candidate.kind = quantity.kind;
      candidate.table = quantity.table;
      candidate.fraction = quantity.fraction;
      candidate.slew = slew;
      candidate.load = load;
      candidate.interpolated = value / time_scale;
      candidate.simulated = truth / time_scale;
      ++worst->points;
      keep_worst(*worst, candidate);
      return candidate.ratio;
    };
    // single-axis midpoints, kept for the cell centres beside them
    std::vector<std::vector<double>> along_slew(slew_mids.size(), std::vector<double>(loads.size()));
    std::vector<std::vector<double>> along_load(slews.size(), std::vector<double>(load_mids.size()));
    for (size_t i = 0; i < slew_mids.size(); ++i)
      for (size_t j = 0; j < loads.size(); ++j)
        if (table::joins_index(along_slew[i][j] = ratio_at(slew_mids[i], loads[j]))) out.slews.insert(slew_mids[i]);
    for (size_t i = 0; i < slews.size(); ++i)
      for (size_t j = 0; j < load_mids.size(); ++j)
        if (table::joins_index(along_load[i][j] = ratio_at(slews[i], load_mids[j]))) out.loads.insert(load_mids[j]);
    for (size_t i = 0; i < slew_mids.size(); ++i)
      for (size_t j = 0; j < load_mids.size(); ++j) {
        if (!table::joins_index(ratio_at(slew_mids[i], load_mids[j]))) continue;
        double slew_side = std::max(along_slew[i][j], along_slew[i][j + 1]);
        double load_side = std::max(along_load[i][j], along_load[i + 1][j]);
        if (load_side > slew_side) out.loads.insert(load_mids[j]);
        else out.slews.insert(slew_mids[i]);
      }
  }
  return out;
}

StepPlan plan_steps(const std::vector<std::pair<double, double>>& points,
                    const std::map<std::pair<double, double>, double>& known, double first_edge) {
  if (!(first_edge > 0)) throw std::invalid_argument("plan_steps: the first point's edge must be positive");
  auto check = [](double slew, double load) {
    if (!(slew > 0) || !(load > 0))
      throw std::invalid_argument("plan_steps: slew and load must be positive, not " + std::to_string(slew) + ", " +
                                  std::to_string(load));
  };
  for (const auto& [at, edge] : known) {
    check(at.first, at.second);
    if (!(edge > 0)) throw std::invalid_argument("plan_steps: a known edge must be positive");
  }
  // below: slew and load both no larger; the distance, or a negative number when not below
  auto distance = [](const std::pair<double, double>& from, const std::pair<double, double>& to) {
    if (from.first > to.first || from.second > to.second) return -1.0;
    return std::log(to.first / from.first) + std::log(to.second / from.second);
  };
  const double same = 1e-12;
  StepPlan plan;
  for (size_t i = 0; i < points.size(); ++i) {
    check(points[i].first, points[i].second);
    double best = -1, edge = first_edge;
    size_t neighbour = 0;
    for (const auto& [at, measured] : known) {
      double d = distance(at, points[i]);
      if (d < 0) continue;
      if (best < 0 || d < best - same || (d < best + same && neighbour == 0 && measured < edge)) {
        best = d;
        edge = measured;
        neighbour = 0;
      }
    }
    for (size_t j = 0; j < i; ++j) {
      double d = distance(points[j], points[i]);
      if (d >= 0 && (best < 0 || d < best - same)) {
        best = d;
        neighbour = j + 1;
      }
    }
    plan.neighbour.push_back(neighbour);
    plan.expected.push_back(neighbour ? 0.0 : edge);
  }
  return plan;
}

std::vector<std::vector<size_t>> split_arcs(size_t arcs, size_t sessions) {
  if (arcs == 0 || sessions == 0) throw std::invalid_argument("split_arcs: no arcs or no sessions");
  std::vector<std::vector<size_t>> out(std::min(arcs, sessions));
  for (size_t arc = 0; arc < arcs; ++arc) out[arc % out.size()].push_back(arc);
  return out;
}

std::vector<std::pair<size_t, size_t>> split_sweeps(size_t points) {
  if (points == 0) throw std::invalid_argument("split_sweeps: no points");
  std::vector<std::pair<size_t, size_t>> out;
  for (size_t first = 0; first < points; first += max_sweep_points)
    out.push_back({first, std::min(max_sweep_points, points - first)});
  return out;
}

size_t longer_count(double value) {
  if (!(value >= 0 && value <= double(max_longer_runs) && value == std::floor(value)))
    throw std::runtime_error("count of longer runs " + si(value) + " is not a whole number from 0 to " +
                             std::to_string(max_longer_runs));
  return static_cast<size_t>(value);
}

double deck_load(double index, double pin_capacitance) {
  if (!std::isfinite(index) || !std::isfinite(pin_capacitance) || pin_capacitance < 0)
    throw std::invalid_argument("deck_load: index " + si(index) + " or pin capacitance " + si(pin_capacitance) +
                                " is not a number the rule takes");
  if (!(index > pin_capacitance))
    throw std::runtime_error("load index " + si(index) + " is not above the three-state pin's own capacitance " +
                             si(pin_capacitance) + ", so no load outside the pin is left to simulate");
  return index - pin_capacitance;
}

liberty::PinCapacitance off_state_capacitance(const std::vector<liberty::PinCapacitance>& states) {
  if (states.empty()) throw std::invalid_argument("off_state_capacitance: no driver-off states");
  liberty::PinCapacitance out;
  for (const auto& state : states) {
    if (!(state.rise > 0) || !(state.fall > 0) || !std::isfinite(state.rise) || !std::isfinite(state.fall))
      throw std::runtime_error("off-state capacitance " + si(state.rise) + " / " + si(state.fall) +
                               " is not a positive number");
    out.rise = std::max(out.rise, state.rise);
    out.fall = std::max(out.fall, state.fall);
  }
  return out;
}

std::vector<double> three_state_loads(const std::vector<double>& shipped, double shipped_capacitance,
                                      const liberty::PinCapacitance& ours) {
  if (shipped.empty()) throw std::invalid_argument("three_state_loads: no shipped loads");
  if (!(shipped_capacitance > 0) || !(ours.rise > 0) || !(ours.fall > 0))
    throw std::invalid_argument("three_state_loads: pin capacitances must be positive");
  const double larger = std::max(ours.rise, ours.fall);
  std::vector<double> out;
  for (double index : shipped) {
    // the kit writes its index and capacitance to 1e-10 pF, so its outside load is read to that
    double outside = std::round((index - shipped_capacitance) * 1e10) / 1e10;
    if (!(outside > 0))
      throw std::runtime_error("shipped load index " + si(index) + " is not above the shipped pin capacitance " +
                               si(shipped_capacitance));
    out.push_back(outside + larger);
  }
  return out;
}

double disable_delay(Edge output_edge, double input_crossing, double off_crossing, double start_current,
                     double end_current, double time_scale) {
  for (double value : {input_crossing, off_crossing, start_current, end_current, time_scale})
    if (!std::isfinite(value)) throw std::runtime_error("disable: a measurement is not a number");
  if (!(time_scale > 0)) throw std::invalid_argument("disable: the time scale must be positive");
  const bool rise = output_edge == Edge::rise;
  // ngspice's current of a source flows into its positive node: a low output sinks the source's current
  if (rise ? !(start_current < 0) : !(start_current > 0))
    throw std::runtime_error(std::string("disable ") + arcs::edge_name(output_edge) + ": the current into the holding source starts at " +
                             si(start_current) + " A, so the output was not driven " + (rise ? "low" : "high"));
  if (!(std::fabs(end_current) < disable_fraction * std::fabs(start_current)))
    throw std::runtime_error("disable: the current into the holding source ends at " + si(end_current) + " A of " +
                             si(start_current) + " A, so the driver never turned off");
  return (off_crossing - input_crossing) / time_scale;
}

void check_start(Edge output_edge, double voltage, double vdd) {
  if (!std::isfinite(voltage) || !(vdd > 0)) throw std::runtime_error("output start level is not a number");
  const double margin = ecsm_fractions().front() * vdd;
  const bool rise = output_edge == Edge::rise;
  if (rise ? !(voltage < margin) : !(voltage > vdd - margin))
    throw std::runtime_error(std::string("output ") + arcs::edge_name(output_edge) + " starts at " + si(voltage) +
                             " V, not within " + si(margin) + " V of " + (rise ? "0" : si(vdd)) + " V");
}

size_t slowest(const std::vector<double>& delays) {
  if (delays.empty()) throw std::invalid_argument("slowest: no side states");
  return static_cast<size_t>(std::max_element(delays.begin(), delays.end()) - delays.begin());
}

namespace {

double crossing_at(const std::vector<double>& fractions, const std::vector<double>& crossings, double fraction) {
  for (size_t i = 0; i < fractions.size(); ++i)
    if (std::fabs(fractions[i] - fraction) < 1e-9) return crossings.at(i);
  throw std::runtime_error("no crossing measured at " + std::to_string(fraction) + " of the supply");
}

// sorted union of the ECSM fractions and the header's thresholds
std::vector<double> measured_fractions(const kit::Header& header) {
  std::vector<double> fractions = ecsm_fractions();
  for (double pct : {header.output_threshold_rise, header.output_threshold_fall, header.slew_lower_rise,
                     header.slew_upper_rise, header.slew_lower_fall, header.slew_upper_fall}) {
    double fraction = pct / 100.0;
    bool present = false;
    for (double f : fractions) present = present || std::fabs(f - fraction) < 1e-9;
    if (!present) fractions.push_back(fraction);
  }
  std::sort(fractions.begin(), fractions.end());
  return fractions;
}

}  // namespace

Measured measure(double input_crossing, const std::vector<double>& fractions, const std::vector<double>& crossings,
                 Edge output_edge, const kit::Header& header) {
  if (fractions.size() != crossings.size()) throw std::invalid_argument("measure: fractions and crossings differ in length");
  bool rise = output_edge == Edge::rise;
  double threshold = (rise ? header.output_threshold_rise : header.output_threshold_fall) / 100.0;
  double lower = (rise ? header.slew_lower_rise : header.slew_lower_fall) / 100.0;
  double upper = (rise ? header.slew_upper_rise : header.slew_upper_fall) / 100.0;
  double t_lower = crossing_at(fractions, crossings, lower), t_upper = crossing_at(fractions, crossings, upper);

  // a rising output reaches the lower fraction first, a falling one the upper
  double transition = rise ? t_upper - t_lower : t_lower - t_upper;
  if (!(transition > 0))
    throw std::runtime_error(std::string("output ") + arcs::edge_name(output_edge) +
                             " crosses its slew thresholds in the wrong order");
  Measured out;
  out.delay = (crossing_at(fractions, crossings, threshold) - input_crossing) / header.time_scale;
  out.transition = transition / header.slew_derate / header.time_scale;
  for (double fraction : ecsm_fractions())
    out.ecsm.push_back((crossing_at(fractions, crossings, fraction) - input_crossing) / header.time_scale);

  // the waveform must pass the supply fractions in order, upward for a rise and downward for a fall
  for (size_t k = 1; k < out.ecsm.size(); ++k)
    if (rise ? !(out.ecsm[k] > out.ecsm[k - 1]) : !(out.ecsm[k] < out.ecsm[k - 1]))
      throw std::runtime_error(std::string("output ") + arcs::edge_name(output_edge) + " passes " +
                               std::to_string(ecsm_fractions()[k]) + " of the supply out of order");
  return out;
}

namespace {

struct PointKey {
  size_t arc;
  double slew, load;
  bool operator<(const PointKey& other) const {
    return std::tie(arc, slew, load) < std::tie(other.arc, other.slew, other.load);
  }
};

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell) {
  std::istringstream in(spice::read_file(netlist_path));
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (lower(keyword) == ".subckt" && name == cell) {
      std::vector<std::string> ports;
      std::string port;
      while (words >> port) ports.push_back(port);
      return ports;
    }
  }
  throw std::runtime_error(netlist_path + ": no .subckt " + cell);
}

// the slews of an arc's points in their first order; a disable sweep runs one point a slew
std::vector<double> distinct_slews(const std::vector<std::pair<double, double>>& points) {
  std::vector<double> slews;
  for (const auto& point : points)
    if (std::find(slews.begin(), slews.end(), point.first) == slews.end()) slews.push_back(point.first);
  return slews;
}

class CellRun {
 public:
  // `workers` lends free run folders to a round; null runs every round as one session
  CellRun(const Options& options, const CellJob& job, size_t worker, spice::Workers* workers = nullptr)
      : options_(options), job_(job), header_(job_.setting.header), worker_(worker), workers_(workers) {}

  CellReport run();
  CellSetup describe();
  std::vector<std::vector<Measured>> simulate(const std::vector<std::pair<double, double>>& points, size_t sessions);
  const std::vector<arcs::EdgeArc>& edge_arcs() const { return arcs_; }
  size_t sessions() const { return sessions_; }
  size_t cached_units() const { return cached_units_; }

 private:
  void load_shape();
  std::string netlist();
  // a three-state output's off-state capacitance, measured before any timing round (design review R1)
  void run_off_state();
  // the shipped grid, which every group shares, and the capacitance point's slew from it
  std::pair<std::vector<double>, std::vector<double>> shipped_grid();
  std::vector<double> output_loads(const std::vector<double>& shipped) const;
  double pin_capacitance(Edge output_edge) const;
  // the load a deck puts on the output for a table's load index
  double load_of(Edge output_edge, double index) const;
  // the ngspice lines that set a three-state output's hold: open, closed at a level, or closed at a
  // level until it is released before the input edge
  enum class Hold { open, closed, released };
  std::string hold_lines(Hold hold, double level) const;
  // One arc's timing sweep, or every pin's capacitance sweeps: the part of a session that the
  // cache keeps, keyed by the deck that would run it alone, so a hit needs no particular split
  struct Unit {
    std::string sweeps;
    std::vector<std::string> names;   // every value it prints
    std::vector<size_t> arcs;
    bool capacitance = false;
    bool off_state = false;
    std::string key;
  };
  std::string output() const;
  std::string deck(int round, const std::string& sweeps) const;
  using Points = std::vector<std::pair<double, double>>;
  // points[a] are edge arc a's points; an arc with none has no sweep
  std::vector<Unit> units(int round, const std::vector<Points>& points, bool capacitance, bool off_state = false) const;
  void read(const spice::SessionResult& result, const std::vector<Points>& points, const Unit& unit);
  void run_round(const std::string& name, int round, const std::vector<Points>& points, bool capacitance,
                 const std::vector<size_t>& workers, bool off_state = false);
  std::vector<Quantity> quantities(size_t group, const std::vector<double>& slews, const std::vector<double>& loads) const;
  std::string group_label(size_t group) const;
  std::map<std::pair<double, double>, double> known_edges(size_t arc) const;
  liberty::TimingTables tables(size_t group, const std::vector<double>& slews, const std::vector<double>& loads) const;
  const Measured& slowest_at(size_t group, Edge edge, double slew, double load) const;
  double supply(const std::string& pg_pin) const;
  fs::path prepare_folder(size_t worker) const;

  const Options& options_;
  CellJob job_;
  const kit::Header& header_;
  size_t worker_;
  spice::Workers* workers_;
  liberty::Group library_;
  const liberty::Group* kit_cell_ = nullptr;
  kit::CellShape shape_;
  std::vector<arcs::ArcGroup> groups_;
  std::vector<arcs::EdgeArc> arcs_;
  std::map<PointKey, Measured> results_;
  std::map<std::string, liberty::PinCapacitance> capacitance_;
  std::string three_state_;                  // the three-state output, or empty
  std::string three_state_text_;             // its three_state function
  std::vector<logic::Assignment> off_states_;  // every input state that turns its driver off
  liberty::PinCapacitance off_state_;
  bool off_state_known_ = false;
  std::set<std::string> charge_pins_;        // inputs whose first arc is an enable or disable arc
  std::string netlist_;
  std::vector<std::string> ports_;
  std::pair<double, double> capacitance_point_;
  size_t cached_units_ = 0, sessions_ = 0, capacitance_longer_runs_ = 0;
  size_t largest_sweep_ = 0, split_sweeps_ = 0;
  double session_seconds_ = 0;

  spice::SessionResult session(const std::string& name, size_t worker, const std::string& text,
                               const std::vector<std::string>& expected) const;
  std::string failure(const std::string& message, const std::vector<Points>& points) const;
};

// A session's error names the log line. Where a timing measure failed, the arc, point and supply
// fraction are read back from the measure's name (a3_y6_17: arc 3, fraction 6, point 17); where a
// point's output ended short after its longer runs, the arc, point and stop times from the sweep's
// own error line (a3_stop_17: ... at stop times 1E-09 2E-09 4E-09 8E-09 s).
std::string CellRun::failure(const std::string& message, const std::vector<Points>& points) const {
  static const std::regex measure_name(R"(measure\s+a(\d+)_(probe_early|probe_late|tin|v0|i0|iend|off|y\d+)_(\d+)\b)");
  static const std::regex stop_name(R"(Error: a(\d+)_stop_(\d+): .* at stop times ((\S+ )+)s)");
  static const std::regex start_name(R"(Error: a(\d+)_start_(\d+): )");
  const std::string where = job_.cell + " at " + job_.setting.corner.name;
  std::smatch match;
  std::string quantity, stops;
  size_t a = 0, i = 0;
  if (std::regex_search(message, match, stop_name)) {
    a = std::stoul(match[1]);
    i = std::stoul(match[2]);
    quantity = "stop";
    stops = match[3];
  } else if (std::regex_search(message, match, start_name)) {
    a = std::stoul(match[1]);
    i = std::stoul(match[2]);
    quantity = "start";
  } else if (std::regex_search(message, match, measure_name)) {
    a = std::stoul(match[1]);
    i = std::stoul(match[3]);
    quantity = match[2];
  } else {
    return where + ": " + message;
  }

  if (a >= arcs_.size()) return where + ": " + message;
  const auto& arc = arcs_[a];
  if (arc.kind == arcs::Kind::disable) {
    // a disable sweep numbers the arc's slews
    const std::vector<double> slews = distinct_slews(points.at(a));
    if (i == 0 || i > slews.size()) return where + ": " + message;
    std::string text = where + ": arc " + arc.label() + ", slew " + std::to_string(i) + " (" +
                       si(slews[i - 1] * header_.time_scale * 1e12) + " ps): ";
    if (quantity == "tin") return text + "the input " + arc.input + " never crossed its threshold (" + message + ")";
    return text + "the driver's current into the holding source never fell to " + si(disable_fraction) +
           " of its starting value (" + message + ")";
  }
  if (i == 0 || i > points.at(a).size()) return where + ": " + message;
  const auto& [slew, load] = points[a][i - 1];
  std::string text = where + ": arc " + arc.label() + ", point " + std::to_string(i) + " (slew " +
                     si(slew * header_.time_scale * 1e12) + " ps, load " + si(load * header_.cap_scale * 1e15) + " fF): ";
  const bool rise = arc.output_edge == Edge::rise;
  double fraction = 0;
  if (quantity == "tin") return text + "the input " + arc.input + " never crossed its threshold (" + message + ")";
  if (quantity == "v0") return text + "the output's starting level was not measured (" + message + ")";
  if (quantity == "start")
    return text + "the output " + arc.output + " started past its stop level, at the rail its " + (rise ? "rise" : "fall") +
           " goes to, not the one it leaves (" + message + ")";
  if (quantity == "stop") {
    std::istringstream list(stops);
    std::string stop, tried;
    size_t runs = 0;
    for (; list >> stop; ++runs) tried += (tried.empty() ? "" : ", ") + si(std::stod(stop) * 1e9);
    const double last = rise ? measured_fractions(header_).back() : measured_fractions(header_).front();
    return text + "the output " + arc.output + " ended short of " + si(last) + " of the supply (" +
           si(last * job_.setting.corner.voltage) + " V) in " + std::to_string(runs) + " runs to " + tried +
           " ns, each twice as long as the one before (" + message + ")";
  }
  if (quantity == "probe_early") fraction = rise ? 0.1 : 0.9;
  else if (quantity == "probe_late") fraction = rise ? 0.9 : 0.1;
  else fraction = measured_fractions(header_).at(std::stoul(quantity.substr(1)));
  return text + "the output " + arc.output + " never " + (rise ? "rose" : "fell") + " through " + si(fraction) +
         " of the supply (" + si(fraction * job_.setting.corner.voltage) + " V) in the run (" + message + ")";
}

// one session in the worker's own folder
spice::SessionResult CellRun::session(const std::string& name, size_t worker, const std::string& text,
                                      const std::vector<std::string>& expected) const {
  fs::path folder = prepare_folder(worker);
  std::string deck_path = (folder / (name + ".sp")).string();
  spice::write_file(deck_path, text);
  return spice::run_session(deck_path, expected);
}

double CellRun::supply(const std::string& pg_pin) const {
  auto voltage_name = shape_.pg_voltage.count(pg_pin) ? shape_.pg_voltage.at(pg_pin) : pg_pin;
  auto found = header_.voltage_map.find(voltage_name);
  if (found == header_.voltage_map.end())
    throw std::runtime_error(job_.setting.header_file + ": no voltage_map for " + voltage_name);
  return std::fabs(found->second - header_.nom_voltage) < 1e-9 ? job_.setting.corner.voltage : found->second;
}

fs::path CellRun::prepare_folder(size_t worker) const {
  fs::path folder = fs::path(options_.work_dir) / ("worker" + std::to_string(worker));
  spice::write_init(folder.string(), job_.setting.run_setup.init);
  return folder;
}

void CellRun::load_shape() {
  library_ = liberty::parse_file_cells(job_.setting.header_file, {job_.cell});
  kit_cell_ = library_.child("cell", job_.cell);
  if (!kit_cell_) throw std::runtime_error(job_.setting.header_file + ": no cell " + job_.cell);
  shape_ = kit::read_cell_shape(library_, job_.cell, job_.setting.header_file);
  groups_ = arcs::derive_groups(shape_);
  arcs_ = arcs::edge_arcs(groups_, shape_);

  // THREE-STATE OUTPUT
  three_state_.clear();
  off_states_.clear();
  charge_pins_.clear();
  const auto inputs = arcs::input_pins(shape_);
  for (const auto& pin : shape_.pins) {
    if (pin.direction != "output" || pin.three_state.empty()) continue;
    if (!three_state_.empty()) throw std::runtime_error(job_.cell + ": more than one three-state output");
    three_state_ = pin.name;
    three_state_text_ = pin.three_state;
  }
  if (!three_state_.empty()) {
    logic::Expression off(three_state_text_);
    for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
      logic::Assignment state;
      for (size_t bit = 0; bit < inputs.size(); ++bit) state[inputs[bit]] = (code >> bit) & 1u;
      if (off.evaluate(state)) off_states_.push_back(state);
    }
    if (off_states_.empty())
      throw std::runtime_error(job_.cell + ": no input state turns " + three_state_ + " off (" + three_state_text_ + ")");
  }
  for (const auto& pin : inputs)
    for (const auto& arc : arcs_)
      if (arc.input == pin) {
        if (arc.kind != arcs::Kind::combinational) charge_pins_.insert(pin);
        break;
      }
}

double CellRun::pin_capacitance(Edge output_edge) const {
  if (three_state_.empty()) return 0;
  if (!off_state_known_) throw std::logic_error(job_.cell + ": off-state capacitance used before it was measured");
  return output_edge == Edge::rise ? off_state_.rise : off_state_.fall;
}

double CellRun::load_of(Edge output_edge, double index) const {
  if (three_state_.empty()) return index;
  try {
    return deck_load(index, pin_capacitance(output_edge));
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(job_.cell + " at " + job_.setting.corner.name + ", " + three_state_ + " " +
                             arcs::edge_name(output_edge) + ": " + error.what());
  }
}

std::string CellRun::hold_lines(Hold hold, double level) const {
  if (three_state_.empty()) return "";
  const std::string z = lower(three_state_), at = si(level);
  const std::string control = hold == Hold::open     ? "0 0 1e-9 0"
                              : hold == Hold::closed ? "0 1 1e-9 1"
                                                     : "0 1 " + si(input_start / 2) + " 1 " + si(input_start / 2 + 1e-12) + " 0";
  return "alter @vhold_" + z + "[pwl] = [ 0 " + at + " 1e-9 " + at + " ]\n" + "alter @vhold_ctl_" + z + "[pwl] = [ " +
         control + " ]\n";
}

void CellRun::run_off_state() {
  if (three_state_.empty()) return;
  run_round(job_.cell + "." + job_.setting.corner.name + ".off_state", 0, std::vector<Points>(arcs_.size()), false,
            {worker_}, true);
  if (!off_state_known_) throw std::logic_error(job_.cell + ": the off-state round gave no capacitance");
  capacitance_[three_state_] = off_state_;
}

std::string CellRun::netlist() {
  if (!options_.netlist_file.empty()) {
    if (!fs::exists(options_.netlist_file)) throw std::runtime_error(options_.netlist_file + ": no such netlist");
    return fs::absolute(options_.netlist_file).string();
  }
  if (options_.netlist == "extracted") {
    std::string path = options_.extracted_dir + "/" + job_.library + "/" + job_.cell + ".spice";
    if (!fs::exists(path))
      throw std::runtime_error(fs::absolute(path).lexically_normal().string() + ": no extracted netlist (make extract, or extract/run.sh " +
                               job_.library + " " + job_.base + ", writes it)");
    return fs::absolute(path).string();
  }
  if (options_.netlist == "plain") {
    std::string path = options_.work_dir + "/plain/" + job_.library + "/" + job_.cell + ".spice";
    spice::write_file(path, kit::cdl_file_to_spice(job_.cdl, job_.cell));
    return fs::absolute(path).string();
  }
  throw std::runtime_error("--netlist must be extracted or plain, not " + options_.netlist);
}

std::string CellRun::output() const {
  std::string output = arcs_.front().output;
  for (const auto& arc : arcs_)
    if (arc.output != output) throw std::runtime_error(job_.cell + ": more than one timed output");
  return output;
}

std::string CellRun::deck(int round, const std::string& sweeps) const {
  const auto& corner = job_.setting.corner;

  // PORTS AND SOURCES
  std::string supplies, sources, ports;
  std::set<std::string> pg(shape_.pg_pins.begin(), shape_.pg_pins.end());
  for (const auto& port : ports_) {
    ports += (ports.empty() ? "" : " ") + port;
    if (pg.count(port)) supplies += "v" + port + " " + port + " 0 " + si(supply(port)) + "\n";
  }
  for (const auto& pin : arcs::input_pins(shape_)) sources += "v" + pin + " " + pin + " 0 pwl(0 0 1e-9 0)\n";
  if (!three_state_.empty()) {
    const std::string z = lower(three_state_);
    sources += "\n* HOLD OF THE THREE-STATE OUTPUT " + three_state_ +
               ": an ideal source through a switch that is closed while its control is high\n"
               "vhold_" + z + " hold_" + z + " 0 pwl(0 0 1e-9 0)\n"
               "vhold_ctl_" + z + " hold_ctl_" + z + " 0 pwl(0 0 1e-9 0)\n"
               "shold_" + z + " " + z + " hold_" + z + " hold_ctl_" + z + " 0 fawave_hold\n"
               ".model fawave_hold sw vt=0.5 vh=0 ron=0.01 roff=1e12\n";
  }

  return spice::render(spice::read_file(options_.deck_dir + "/char.sp"),
                       {{"cell", job_.cell},
                        {"corner", corner.name},
                        {"round", std::to_string(round)},
                        {"models", job_.setting.models},
                        {"process", corner.process},
                        {"netlist", netlist_},
                        {"temperature", si(corner.temperature)},
                        {"options", "reltol=1e-4 nomod"},
                        {"supplies", supplies},
                        {"inputs", sources},
                        {"ports", ports},
                        {"output", output()},
                        {"sweeps", sweeps}},
                       options_.deck_dir + "/char.sp");
}

std::vector<CellRun::Unit> CellRun::units(int round, const std::vector<Points>& points, bool capacitance,
                                          bool off_state) const {
  if (points.size() != arcs_.size()) throw std::logic_error("units: points for " + std::to_string(points.size()) + " of " + std::to_string(arcs_.size()) + " arcs");
  double vdd = job_.setting.corner.voltage;
  double per_slew = ramp_per_slew(header_);
  auto fractions = measured_fractions(header_);
  auto inputs = arcs::input_pins(shape_);
  std::string sweep_template = spice::read_file(options_.deck_dir + "/sweep.sp");
  std::string output = this->output();
  std::vector<Unit> out;

  const double start = input_start;
  auto side_lines = [&](const logic::Assignment& side) {
    std::string text;
    for (const auto& [pin, value] : side) {
      std::string level = value ? si(vdd) : "0";
      text += "alter @v" + lower(pin) + "[pwl] = [ 0 " + level + " 1e-9 " + level + " ]\n";
    }
    return text;
  };
  // the rail an output edge leaves
  auto from_rail = [&](Edge output_edge) { return output_edge == Edge::rise ? 0.0 : vdd; };

  std::string sweeps;
  std::vector<std::string> expected;
  // A timing sweep ends each run where the output has passed the stop fraction of its swing; a
  // capacitance sweep integrates its charge to the end of the run and has no plan (step from the
  // ramp). Either runs a point again with twice the stop time where its output ended short of the
  // last ECSM fraction. `at` holds all of one arc's points; each sweep of at most max_sweep_points
  // plans its steps from its own points, and its measures keep the arc's point numbers. A deck
  // loads the output with load_of() each point's load index.
  const double last_fraction = fractions.back(), first_fraction = fractions.front();
  auto add_sweep = [&](const std::string& label, const std::string& prefix, const std::string& side,
                       const std::string& pin, Edge edge, Edge output_edge, const std::vector<std::pair<double, double>>& at,
                       const std::map<std::pair<double, double>, double>* known, std::vector<std::string> quantities,
                       const std::string& measures) {
    quantities.push_back("edge");
    quantities.push_back("again");
    quantities.push_back("longer");
    std::string names;
    for (const auto& quantity : quantities) names += prefix + "_" + quantity + "_$i ";
    for (size_t i = 1; i <= at.size(); ++i)
      for (const auto& quantity : quantities) expected.push_back(prefix + "_" + quantity + "_" + std::to_string(i));
    const bool rising = edge == Edge::rise, out_rise = output_edge == Edge::rise;
    const auto parts = split_sweeps(at.size());
    for (const auto& [first, count] : parts) {
      const std::vector<std::pair<double, double>> part(at.begin() + first, at.begin() + first + count);
      std::string slews, loads, neighbours, guesses, stop, numbers;
      std::optional<StepPlan> plan;
      if (known) plan = plan_steps(part, *known, first_edge);
      for (size_t i = 0; i < part.size(); ++i) {
        slews += si(part[i].first * header_.time_scale) + " ";
        loads += si(load_of(output_edge, part[i].second) * header_.cap_scale) + " ";
        neighbours += std::to_string(plan ? plan->neighbour.at(i) : 0) + " ";
        guesses += si(plan ? plan->expected.at(i) : 1.0) + " ";
        numbers += (i > 0 ? " " : "") + std::to_string(first + i + 1);
      }
      if (plan)
        stop = "  stop when v(" + lower(output) + ") " + (out_rise ? "> " : "< ") +
               si((out_rise ? stop_fraction : 1 - stop_fraction) * vdd) + " when time < $before_end";
      std::string part_label = label;
      if (parts.size() > 1)
        part_label += " (points " + std::to_string(first + 1) + " to " + std::to_string(first + count) + " of " +
                      std::to_string(at.size()) + ")";
      sweeps += spice::render(
          sweep_template,
          {{"label", part_label},
           {"prefix", prefix},
           {"side", side},
           {"slews", slews},
           {"loads", loads},
           {"neighbours", neighbours},
           {"expected", guesses},
           {"stop", stop},
           {"points", numbers},
           {"offset", std::to_string(first)},
           {"max_points", std::to_string(max_sweep_points)},
           {"ramp_per_slew", si(per_slew)},
           {"start", si(start)},
           {"source", "v" + lower(pin)},
           {"from", rising ? "0" : si(vdd)},
           {"to", rising ? si(vdd) : "0"},
           {"settle", si(1e-9)},
           {"settle_per_farad", si(80e3)},
           {"steps_per_ramp", si(20 * options_.max_step_scale)},
           {"steps_per_run", si(400 * options_.max_step_scale)},
           {"steps_per_edge", si(40 * options_.max_step_scale)},
           {"last_level", si((out_rise ? last_fraction : first_fraction) * vdd)},
           {"short_of", out_rise ? "<" : ">"},
           {"longer_runs", std::to_string(max_longer_runs)},
           {"output", lower(output)},
           {"output_edge", out_rise ? "rise" : "fall"},
           {"probe_early", si((out_rise ? 0.1 : 0.9) * vdd)},
           {"probe_late", si((out_rise ? 0.9 : 0.1) * vdd)},
           {"measures", measures},
           {"names", names}},
          options_.deck_dir + "/sweep.sp");
    }
  };
  // charge over swing of one source over a run of fixed length, the output loaded by `load` farads
  auto add_charge = [&](const std::string& label, const std::string& prefix, const std::string& side,
                        const std::string& source, Edge edge, double slew, double load) {
    const double ramp = slew * header_.time_scale * per_slew;
    const double step = std::min(ramp / (40 * options_.max_step_scale), 1e-12 / options_.max_step_scale);
    sweeps += spice::render(spice::read_file(options_.deck_dir + "/charge.sp"),
                            {{"label", label},
                             {"prefix", prefix},
                             {"side", side},
                             {"load", si(load)},
                             {"source", source},
                             {"from", edge == Edge::rise ? "0" : si(vdd)},
                             {"to", edge == Edge::rise ? si(vdd) : "0"},
                             {"start", si(start)},
                             {"end", si(start + ramp)},
                             {"step", si(step)},
                             {"stop", si(start + ramp + 1e-9)}},
                            options_.deck_dir + "/charge.sp");
    expected.push_back(prefix + "_q_1");
  };

  // OFF-STATE CAPACITANCE OF A THREE-STATE OUTPUT
  // An ideal source ramps the output through the closed hold with the driver off, in each state
  // that turns it off, and the deck's own load is taken out.
  if (off_state) {
    sweeps.clear();
    expected.clear();
    const std::string hold = "vhold_" + lower(three_state_);
    for (size_t k = 0; k < off_states_.size(); ++k)
      for (Edge edge : {Edge::rise, Edge::fall})
        add_charge("off-state capacitance of " + three_state_ + " " + arcs::edge_name(edge) + ", " +
                       arcs::state_text(off_states_[k]),
                   "zoff" + std::to_string(k) + "_" + arcs::edge_name(edge),
                   side_lines(off_states_[k]) + hold_lines(Hold::closed, 0), hold, edge, capacitance_point_.first, 0);
    out.push_back({sweeps, expected, {}, false, true, ""});
    if (!options_.cache_dir.empty())
      for (auto& unit : out) unit.key = spice::cache_key(deck(round, unit.sweeps), netlist_, job_.setting.run_setup.init);
    return out;
  }

  // TIMING ARCS
  for (size_t a = 0; a < arcs_.size(); ++a) {
    if (points[a].empty()) continue;
    const auto& arc = arcs_[a];
    sweeps.clear();
    expected.clear();
    std::string prefix = "a" + std::to_string(a);
    bool in_rise = arc.input_edge == Edge::rise, out_rise = arc.output_edge == Edge::rise;
    double in_threshold = (in_rise ? header_.input_threshold_rise : header_.input_threshold_fall) / 100.0;
    std::string tin = "  meas tran " + prefix + "_tin_$i when v(" + lower(arc.input) + ")=" + si(in_threshold * vdd) +
                      (in_rise ? " rise=1\n" : " fall=1\n");

    if (arc.kind == arcs::Kind::disable) {
      // one run a slew: the output is held, so every load of that slew takes the same value
      const std::vector<double> slews = distinct_slews(points[a]);
      for (const auto& [first, count] : split_sweeps(slews.size())) {
        std::string list, numbers;
        for (size_t i = first; i < first + count; ++i) {
          list += si(slews[i] * header_.time_scale) + " ";
          numbers += (i > first ? " " : "") + std::to_string(i + 1);
        }
        sweeps += spice::render(
            spice::read_file(options_.deck_dir + "/disable.sp"),
            {{"label", arc.label()},
             {"prefix", prefix},
             {"side", side_lines(arc.side) + hold_lines(Hold::closed, from_rail(arcs::opposite(arc.output_edge)))},
             {"slews", list},
             {"points", numbers},
             {"offset", std::to_string(first)},
             {"ramp_per_slew", si(per_slew)},
             {"start", si(start)},
             {"source", "v" + lower(arc.input)},
             {"from", in_rise ? "0" : si(vdd)},
             {"to", in_rise ? si(vdd) : "0"},
             {"settle", si(2e-9)},
             {"steps_per_ramp", si(40 * options_.max_step_scale)},
             {"largest_step", si(1e-12 / options_.max_step_scale)},
             {"input", lower(arc.input)},
             {"threshold", si(in_threshold * vdd)},
             {"input_edge", in_rise ? "rise" : "fall"},
             {"hold", "vhold_" + lower(arc.output)},
             {"fraction", si(disable_fraction)}},
            options_.deck_dir + "/disable.sp");
        for (size_t i = first + 1; i <= first + count; ++i)
          for (const char* quantity : {"tin", "i0", "iend", "off"})
            expected.push_back(prefix + "_" + quantity + "_" + std::to_string(i));
      }
      out.push_back({sweeps, expected, {a}, false, false, ""});
      continue;
    }

    const auto known = known_edges(a);
    std::string measures = tin + "  meas tran " + prefix + "_v0_$i find v(" + lower(arc.output) + ") at=" + si(start) + "\n";
    std::vector<std::string> quantities{"tin", "v0"};
    for (size_t k = 0; k < fractions.size(); ++k) {
      std::string quantity = "y" + std::to_string(k);
      quantities.push_back(quantity);
      measures += "  meas tran " + prefix + "_" + quantity + "_$i when v(" + lower(arc.output) + ")=" +
                  si(fractions[k] * vdd) + (out_rise ? " rise=last\n" : " fall=last\n");
    }
    measures.pop_back();
    // an enabled output starts at the rail its edge leaves, held there until just before the input edge
    std::string hold = arc.kind == arcs::Kind::enable ? hold_lines(Hold::released, from_rail(arc.output_edge))
                                                      : hold_lines(Hold::open, 0);
    add_sweep(arc.label(), prefix, side_lines(arc.side) + hold, arc.input, arc.input_edge, arc.output_edge, points[a],
              &known, quantities, measures);
    out.push_back({sweeps, expected, {a}, false, false, ""});
  }

  // PIN CAPACITANCE
  // Charge over swing with the output free to switch, at the middle slew and the smallest load. An
  // input that only turns a three-state driver on and off takes both edges from its enable arc's
  // side state, the output held at the enabled edge's starting rail until just before a rising
  // enable and driven before a disable.
  if (capacitance) {
    sweeps.clear();
    expected.clear();
    for (const auto& pin : inputs) {
      const arcs::EdgeArc* arc = nullptr;
      for (const auto& candidate : arcs_)
        if (candidate.input == pin && !arc) arc = &candidate;
      if (!arc) throw std::runtime_error(job_.cell + ": input " + pin + " has no timing arc to measure its capacitance on");
      if (charge_pins_.count(pin)) {
        const arcs::EdgeArc* enable = nullptr;
        for (const auto& candidate : arcs_)
          if (candidate.input == pin && candidate.kind == arcs::Kind::enable && !enable) enable = &candidate;
        if (!enable) throw std::runtime_error(job_.cell + ": input " + pin + " has no enable arc to measure its capacitance on");
        for (Edge edge : {Edge::rise, Edge::fall}) {
          bool enabling = edge == enable->input_edge;
          std::string hold = enabling ? hold_lines(Hold::released, from_rail(enable->output_edge)) : hold_lines(Hold::open, 0);
          double load = load_of(enable->output_edge, capacitance_point_.second) * header_.cap_scale;
          add_charge("capacitance " + pin + " " + arcs::edge_name(edge), "c" + lower(pin) + "_" + arcs::edge_name(edge),
                     side_lines(enable->side) + hold, "v" + lower(pin), edge, capacitance_point_.first, load);
        }
        continue;
      }
      for (Edge edge : {Edge::rise, Edge::fall}) {
        Edge output_edge = edge == arc->input_edge ? arc->output_edge : arcs::opposite(arc->output_edge);
        std::string prefix = "c" + lower(pin) + "_" + arcs::edge_name(edge);
        std::string measures = "  meas tran " + prefix + "_q_$i integ i(v" + lower(pin) + ") from=0 to=$tstop";
        add_sweep("capacitance " + pin + " " + arcs::edge_name(edge), prefix, side_lines(arc->side) + hold_lines(Hold::open, 0),
                  pin, edge, output_edge, {capacitance_point_}, nullptr, {"q"}, measures);
      }
    }
    out.push_back({sweeps, expected, {}, true, false, ""});
  }
  if (!options_.cache_dir.empty())
    for (auto& unit : out) unit.key = spice::cache_key(deck(round, unit.sweeps), netlist_, job_.setting.run_setup.init);
  return out;
}

void CellRun::read(const spice::SessionResult& result, const std::vector<Points>& all_points, const Unit& unit) {
  const auto& part = unit.arcs;
  bool capacitance = unit.capacitance;
  auto fractions = measured_fractions(header_);
  const double vdd = job_.setting.corner.voltage;
  auto value = [&](const std::string& name) {
    auto found = result.values.find(name);
    if (found == result.values.end()) throw std::runtime_error(result.log + ": no value for " + name);
    return found->second;
  };
  if (unit.off_state) {
    std::vector<liberty::PinCapacitance> states;
    for (size_t k = 0; k < off_states_.size(); ++k) {
      auto charge = [&](Edge edge) {
        return std::fabs(value("zoff" + std::to_string(k) + "_" + arcs::edge_name(edge) + "_q_1")) / vdd / header_.cap_scale;
      };
      states.push_back({charge(Edge::rise), charge(Edge::fall)});
    }
    try {
      off_state_ = off_state_capacitance(states);
    } catch (const std::exception& error) {
      throw std::runtime_error(result.log + ": " + three_state_ + ": " + error.what());
    }
    off_state_known_ = true;
    return;
  }
  for (size_t a : part) {
    std::string prefix = "a" + std::to_string(a);
    const auto& points = all_points.at(a);
    if (arcs_[a].kind == arcs::Kind::disable) {
      const std::vector<double> slews = distinct_slews(points);
      for (size_t i = 0; i < slews.size(); ++i) {
        std::string suffix = "_" + std::to_string(i + 1);
        Measured measured;
        try {
          measured.delay = disable_delay(arcs_[a].output_edge, value(prefix + "_tin" + suffix), value(prefix + "_off" + suffix),
                                         value(prefix + "_i0" + suffix), value(prefix + "_iend" + suffix), header_.time_scale);
        } catch (const std::exception& error) {
          throw std::runtime_error(result.log + ": " + arcs_[a].label() + " slew " + si(slews[i]) + ": " + error.what());
        }
        bool first = true;
        for (const auto& point : points)
          if (point.first == slews[i]) {
            measured.copied = !first;
            first = false;
            results_[{a, point.first, point.second}] = measured;
          }
      }
      continue;
    }
    for (size_t i = 0; i < points.size(); ++i) {
      std::string suffix = "_" + std::to_string(i + 1);
      std::vector<double> crossings;
      for (size_t k = 0; k < fractions.size(); ++k) crossings.push_back(value(prefix + "_y" + std::to_string(k) + suffix));
      try {
        check_start(arcs_[a].output_edge, value(prefix + "_v0" + suffix), vdd);
        Measured measured = measure(value(prefix + "_tin" + suffix), fractions, crossings, arcs_[a].output_edge, header_);
        measured.edge = value(prefix + "_edge" + suffix);
        double again = value(prefix + "_again" + suffix);
        if (again != 0 && again != 1) throw std::runtime_error("run-again flag is neither 0 nor 1");
        if (!(measured.edge > 0)) throw std::runtime_error("output edge is not positive");
        measured.again = again == 1;
        measured.longer = longer_count(value(prefix + "_longer" + suffix));
        results_[{a, points[i].first, points[i].second}] = measured;
      } catch (const std::exception& error) {
        throw std::runtime_error(result.log + ": " + arcs_[a].label() + " point " + std::to_string(i + 1) + ": " +
                                 error.what());
      }
    }
  }
  if (!capacitance) return;
  for (const auto& pin : arcs::input_pins(shape_)) {
    auto charge = [&](Edge edge) {
      const std::string prefix = "c" + lower(pin) + "_" + arcs::edge_name(edge);
      if (!charge_pins_.count(pin)) try {
          capacitance_longer_runs_ += longer_count(value(prefix + "_longer_1"));
        } catch (const std::runtime_error& error) {
          throw std::runtime_error(result.log + ": capacitance " + pin + " " + arcs::edge_name(edge) + ": " + error.what());
        }
      return std::fabs(value(prefix + "_q_1")) / vdd / header_.cap_scale;
    };
    capacitance_[pin] = {charge(Edge::rise), charge(Edge::fall)};
  }
}

const Measured& CellRun::slowest_at(size_t group, Edge edge, double slew, double load) const {
  std::vector<const Measured*> states;
  for (size_t a = 0; a < arcs_.size(); ++a) {
    if (arcs_[a].group != group || arcs_[a].output_edge != edge) continue;
    auto found = results_.find({a, slew, load});
    if (found == results_.end())
      throw std::runtime_error(job_.cell + ": point " + si(slew) + ", " + si(load) + " was not simulated");
    states.push_back(&found->second);
  }
  if (states.empty())
    throw std::logic_error(job_.cell + ": group " + group_label(group) + " has no " + arcs::edge_name(edge) + " arc");
  std::vector<double> delays;
  for (const auto* state : states) delays.push_back(state->delay);
  return *states[slowest(delays)];
}

// a group writes the tables of the output edges it has; a disable group writes delays only,
// because the output it lets go has no edge of its own
liberty::TimingTables CellRun::tables(size_t group, const std::vector<double>& slews,
                                      const std::vector<double>& loads) const {
  liberty::TimingTables out;
  const auto& g = groups_.at(group);
  out.rise_edge = g.has(Edge::rise);
  out.fall_edge = g.has(Edge::fall);
  out.transitions = g.kind != arcs::Kind::disable;
  for (auto* table : {&out.cell_rise, &out.cell_fall, &out.rise_transition, &out.fall_transition}) {
    table->index_1 = slews;
    table->index_2 = loads;
  }
  out.rise.fractions = out.fall.fractions = ecsm_fractions();
  for (double slew : slews) {
    for (double load : loads) {
      if (out.rise_edge) {
        const auto& rise = slowest_at(group, Edge::rise, slew, load);
        out.cell_rise.values.push_back(rise.delay);
        out.rise_transition.values.push_back(rise.transition);
        out.rise.times.push_back(rise.ecsm);
      }
      if (out.fall_edge) {
        const auto& fall = slowest_at(group, Edge::fall, slew, load);
        out.cell_fall.values.push_back(fall.delay);
        out.fall_transition.values.push_back(fall.transition);
        out.fall.times.push_back(fall.ecsm);
      }
    }
  }
  return out;
}

std::map<std::pair<double, double>, double> CellRun::known_edges(size_t arc) const {
  std::map<std::pair<double, double>, double> known;
  for (const auto& [key, measured] : results_)
    if (key.arc == arc) known[{key.slew, key.load}] = measured.edge;
  return known;
}

// One round: the units that the cache does not hold are split over the given workers' folders, a
// session each, run at once. Which units share a session changes no figure: each arc's sweep plans
// its steps from its own points. Each unit's entry is the log of the session that ran it.
void CellRun::run_round(const std::string& name, int round, const std::vector<Points>& points, bool capacitance,
                        const std::vector<size_t>& workers, bool off_state) {
  spice::Cache cache{options_.cache_dir, !options_.fresh};
  for (const auto& arc_points : points) {
    largest_sweep_ = std::max(largest_sweep_, arc_points.size());
    split_sweeps_ += arc_points.size() > max_sweep_points;
  }
  auto all = units(round, points, capacitance, off_state);
  std::vector<const Unit*> to_run;
  for (const auto& unit : all) {
    spice::SessionResult cached;
    if (spice::read_cached(cache, unit.key, unit.names, cached)) {
      read(cached, points, unit);
      ++cached_units_;
    } else {
      to_run.push_back(&unit);
    }
  }
  if (to_run.empty()) return;

  auto parts = split_arcs(to_run.size(), workers.size());
  std::vector<std::string> texts(parts.size());
  std::vector<std::vector<std::string>> expected(parts.size());
  for (size_t p = 0; p < parts.size(); ++p) {
    std::string sweeps;
    for (size_t u : parts[p]) {
      sweeps += to_run[u]->sweeps;
      expected[p].insert(expected[p].end(), to_run[u]->names.begin(), to_run[u]->names.end());
    }
    texts[p] = deck(round, sweeps);
  }
  std::vector<spice::SessionResult> results(parts.size());
  std::vector<double> seconds(parts.size(), 0.0);
  // a part that succeeds is kept in the cache at once, so a failure in another loses nothing of it
  spice::run_pool(parts.size(), parts.size(), [&](size_t p, size_t) {
    std::string part_name = parts.size() == 1 ? name : name + ".part" + std::to_string(p + 1);
    auto started = std::chrono::steady_clock::now();
    try {
      results[p] = session(part_name, workers[p], texts[p], expected[p]);
    } catch (const spice::SessionError& error) {
      throw std::runtime_error(failure(error.what(), points));
    }
    seconds[p] = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    for (size_t u : parts[p]) spice::store(cache, to_run[u]->key, results[p]);
  });
  for (double s : seconds) session_seconds_ += s;
  for (size_t p = 0; p < parts.size(); ++p)
    for (size_t u : parts[p]) read(results[p], points, *to_run[u]);
  sessions_ += parts.size();
}

std::pair<std::vector<double>, std::vector<double>> CellRun::shipped_grid() {
  std::vector<double> shipped_slews, shipped_loads;
  for (const auto& pin : shape_.pins)
    for (const auto& timing : pin.timing)
      if (shipped_slews.empty()) {
        shipped_slews = timing.index_1;
        shipped_loads = timing.index_2;
      } else if (timing.index_1 != shipped_slews || timing.index_2 != shipped_loads) {
        throw std::runtime_error(job_.setting.header_file + ": " + job_.cell + " has tables on different grids");
      }
  if (shipped_slews.size() < 2 || shipped_loads.size() < 2)
    throw std::runtime_error(job_.cell + ": shipped grid is too small");
  capacitance_point_ = {shipped_slews[shipped_slews.size() / 2], shipped_loads.front()};
  return {shipped_slews, shipped_loads};
}

// the shipped loads of a three-state output restated with our off-state capacitance
std::vector<double> CellRun::output_loads(const std::vector<double>& shipped) const {
  if (three_state_.empty()) return shipped;
  const liberty::Group* pin = kit_cell_->child("pin", three_state_);
  const liberty::Attribute* capacitance = pin ? pin->find("capacitance") : nullptr;
  if (!capacitance)
    throw std::runtime_error(job_.setting.header_file + ": " + job_.cell + " pin " + three_state_ +
                             " has no capacitance to take out of its load index");
  try {
    return three_state_loads(shipped, pin->number("capacitance"), off_state_);
  } catch (const std::exception& error) {
    throw std::runtime_error(job_.cell + " pin " + three_state_ + ": " + error.what());
  }
}

CellSetup CellRun::describe() {
  load_shape();
  netlist_ = netlist();
  ports_ = subckt_ports(netlist_, job_.cell);
  CellSetup setup;
  setup.setting = job_.setting;
  setup.cell = job_.cell;
  setup.shape = shape_;
  setup.groups = groups_;
  setup.arcs = arcs_;
  setup.netlist = netlist_;
  setup.ports = ports_;
  setup.output = output();
  for (const auto& pin : shape_.pg_pins) setup.supplies[pin] = supply(pin);
  return setup;
}

std::vector<std::vector<Measured>> CellRun::simulate(const std::vector<std::pair<double, double>>& points,
                                                     size_t sessions) {
  load_shape();
  netlist_ = netlist();
  ports_ = subckt_ports(netlist_, job_.cell);
  if (sessions == 0) throw std::invalid_argument("simulate: no sessions");
  shipped_grid();
  run_off_state();
  std::vector<size_t> workers;
  for (size_t w = 0; w < sessions; ++w) workers.push_back(w);
  run_round(job_.cell + "." + job_.setting.corner.name + ".points", 0, std::vector<Points>(arcs_.size(), points), false,
            workers);
  std::vector<std::vector<Measured>> out(arcs_.size());
  for (size_t a = 0; a < arcs_.size(); ++a)
    for (const auto& [slew, load] : points) out[a].push_back(results_.at({a, slew, load}));
  return out;
}

CellReport CellRun::run() {
  auto started = std::chrono::steady_clock::now();
  CellReport report;
  report.library = job_.library;
  report.corner = job_.setting.corner.name;
  report.cell = job_.cell;

  load_shape();
  netlist_ = netlist();
  ports_ = subckt_ports(netlist_, job_.cell);
  report.edge_arcs = arcs_.size();
  report.groups = groups_.size();

  // every group starts from the shipped grid and grows its own index; a three-state output's loads
  // are restated with its off-state capacitance, measured first
  auto [shipped_slews, kit_loads] = shipped_grid();
  run_off_state();
  const std::vector<double> shipped_loads = output_loads(kit_loads);
  capacitance_point_.second = shipped_loads.front();
  std::vector<GroupGrid> grids(groups_.size());
  for (size_t g = 0; g < groups_.size(); ++g) {
    grids[g].related_pin = groups_[g].related_pin;
    grids[g].when = groups_[g].when;
    grids[g].slews = shipped_slews;
    grids[g].loads = shipped_loads;
  }

  for (int round = 1; round <= options_.max_rounds; ++round) {
    report.rounds = round;

    // POINTS STILL TO RUN
    // each arc runs its group's grid, single-axis midpoints and cell centres that it has not run yet,
    // from its smallest slew and load upward, so that a point's neighbour below has run
    std::vector<Points> needed(arcs_.size());
    size_t arcs_to_run = 0;
    for (size_t a = 0; a < arcs_.size(); ++a) {
      const auto& grid = grids.at(arcs_[a].group);
      for (const auto& point : round_points(grid.slews, grid.loads))
        if (!results_.count({a, point.first, point.second})) needed[a].push_back(point);
      arcs_to_run += !needed[a].empty();
    }
    if (arcs_to_run > 0 || round == 1) {
      std::string name = job_.cell + "." + job_.setting.corner.name + ".round" + std::to_string(round);
      std::vector<size_t> workers{worker_};
      if (workers_ && arcs_to_run > 1) {
        auto extra = workers_->take_free(arcs_to_run - 1);
        workers.insert(workers.end(), extra.begin(), extra.end());
      }
      try {
        run_round(name, round, needed, round == 1, workers);
      } catch (...) {
        if (workers_) workers_->give(std::vector<size_t>(workers.begin() + 1, workers.end()));
        throw;
      }
      if (workers_) workers_->give(std::vector<size_t>(workers.begin() + 1, workers.end()));
    }

    // UNSEEN POINTS AGAINST THE TABLES
    bool joined = false;
    std::vector<Refinement> checks;
    for (size_t g = 0; g < groups_.size(); ++g) {
      checks.push_back(check_unseen(grids[g].slews, grids[g].loads, quantities(g, grids[g].slews, grids[g].loads),
                                    options_.bound, header_, g, group_label(g)));
      joined = joined || !checks.back().slews.empty() || !checks.back().loads.empty();
    }
    Refinement total;
    for (const auto& check : checks) {
      add_unseen(total.delay, check.delay);
      add_unseen(total.transition, check.transition);
      add_unseen(total.ecsm, check.ecsm);
    }
    report.delay = total.delay;
    report.transition = total.transition;
    report.ecsm = total.ecsm;
    report.unseen = total.worst();
    if (!joined || round == options_.max_rounds) break;
    for (size_t g = 0; g < groups_.size(); ++g) {
      grids[g].slews = table::merge_index(grids[g].slews, {checks[g].slews.begin(), checks[g].slews.end()});
      grids[g].loads = table::merge_index(grids[g].loads, {checks[g].loads.begin(), checks[g].loads.end()});
    }
  }
  for (size_t g = 0; g < groups_.size(); ++g) {
    for (size_t a = 0; a < arcs_.size(); ++a)
      if (arcs_[a].group == g) {
        grids[g].points = known_edges(a).size();
        break;
      }
    report.points += grids[g].points;
  }
  report.grids = grids;
  report.cached_units = cached_units_;
  report.sessions = sessions_;
  report.session_seconds = session_seconds_;
  for (const auto& [key, measured] : results_) {
    if (measured.copied) continue;
    ++report.transients;
    report.run_again += measured.again;
    report.run_longer += measured.longer > 0;
    report.longer_runs += measured.longer;
  }
  report.capacitance_longer_runs = capacitance_longer_runs_;
  report.largest_arc_round = largest_sweep_;
  report.split_arc_rounds = split_sweeps_;
  // each group's tables, written where the cell is within the bound; a written transition above the
  // largest slew of the index sends the next stage's lookup past it
  std::vector<liberty::TimingTables> written;
  for (size_t g = 0; g < groups_.size(); ++g) {
    written.push_back(tables(g, grids[g].slews, grids[g].loads));
    report.largest_slew = std::max(report.largest_slew, grids[g].slews.back());
    for (const auto* table : {&written.back().rise_transition, &written.back().fall_transition})
      for (double value : table->values) report.largest_transition = std::max(report.largest_transition, value);
  }

  // LIBERTY
  std::string lib_name = job_.library_name + "__" + job_.setting.corner.name;
  fs::path out = fs::path(options_.out_dir) / job_.library_name / job_.setting.corner.name / (job_.cell + ".lib");
  report.file = out.string();
  if (!table::within_bound(report.unseen.ratio)) {
    report.reason = "unseen points miss the bound: " + si(report.unseen.error_pct) + " % (" + si(report.unseen.error_ps) +
                    " ps, " + si(report.unseen.ratio) + " of the bound) at " + report.unseen.where;
    fs::remove(out);
  } else {
    liberty::CellData data;
    data.kit_cell = kit_cell_;
    data.timing = written;
    data.capacitance = capacitance_;
    data.notes.push_back("Generated by fawave char from ngspice runs on " + fs::path(netlist_).filename().string() +
                         "; do not edit.");
    std::string header = liberty::header_text(liberty::read_text(job_.setting.header_file), job_.setting.header_file);
    header = liberty::corner_header(header, job_.setting.corner, lib_name, header_.nom_voltage);
    for (const auto& grid : grids) header = liberty::with_template(header, grid.slews.size(), grid.loads.size());
    header = liberty::with_run_setup(header, job_.setting.run_setup.fingerprint());
    spice::write_file(out.string(), liberty::library_text(header, {liberty::cell_text(data)}));
    report.written = true;
  }
  report.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  return report;
}

std::string CellRun::group_label(size_t group) const {
  const auto& g = groups_.at(group);
  return g.related_pin + (g.when.empty() ? "" : " when " + g.when);
}

// every table the writer writes for one group, with the slowest side state's value at each point
std::vector<Quantity> CellRun::quantities(size_t group, const std::vector<double>& slews,
                                          const std::vector<double>& loads) const {
  auto written = tables(group, slews, loads);
  std::vector<Quantity> out;
  std::vector<std::pair<double, double>> unseen;
  for (const auto& point : round_points(slews, loads))
    if (!std::binary_search(slews.begin(), slews.end(), point.first) ||
        !std::binary_search(loads.begin(), loads.end(), point.second))
      unseen.push_back(point);
  const auto& fractions = ecsm_fractions();
  for (Edge edge : {Edge::rise, Edge::fall}) {
    if (!groups_.at(group).has(edge)) continue;
    bool rise = edge == Edge::rise;
    std::string transition = rise ? "rise_transition" : "fall_transition";
    Quantity delay{"delay", rise ? "cell_rise" : "cell_fall", 0, rise ? written.cell_rise : written.cell_fall, {}};
    Quantity slew{"transition", transition, 0, rise ? written.rise_transition : written.fall_transition, {}};
    std::vector<Quantity> ecsm;
    if (written.transitions)
      for (size_t k = 0; k < fractions.size(); ++k)
        ecsm.push_back({"ecsm", transition, fractions[k],
                        table::fraction_table(slews, loads, (rise ? written.rise : written.fall).times, k, fractions.size()), {}});
    for (const auto& point : unseen) {
      const auto& measured = slowest_at(group, edge, point.first, point.second);
      delay.simulated[point] = measured.delay;
      slew.simulated[point] = measured.transition;
      for (size_t k = 0; k < ecsm.size(); ++k) ecsm[k].simulated[point] = measured.ecsm.at(k);
    }
    out.push_back(delay);
    if (!written.transitions) continue;
    out.push_back(slew);
    out.insert(out.end(), ecsm.begin(), ecsm.end());
  }
  return out;
}

}  // namespace

std::vector<std::string> without_repeats(const std::vector<std::string>& values) {
  std::vector<std::string> kept;
  for (const auto& value : values)
    if (std::find(kept.begin(), kept.end(), value) == kept.end()) kept.push_back(value);
  return kept;
}

std::vector<CellJob> make_jobs(const Options& options) {
  kit::Kit kit = kit::Kit::locate(options.kit_root);
  const kit::CornerListing listing = kit::list_corners(kit);
  const std::string init = spice::init_text(kit.root);
  std::vector<kit::Corner> corners;
  // a corner has one spelling (kit::parse_corner), so equal names are equal corners
  for (const auto& corner_name : without_repeats(options.corners))
    corners.push_back(kit::char_corner(corner_name, listing));
  const std::vector<std::string> cells = without_repeats(options.cells);

  std::vector<CellJob> jobs;
  for (const auto& corner : corners) {
    if (!corner.extrapolated.empty())
      std::cout << corner.name << " is an extrapolation: " << corner.extrapolated << std::endl;
    for (const auto& library : without_repeats(options.libraries)) {
      const auto& files = kit.library(library);

      // NEAREST SHIPPED CORNER OF THE SAME PROCESS
      const auto& shipped = listing.library(library).shipped;
      const kit::ListedCorner* chosen = nullptr;
      double distance = 1e300;
      for (const auto& candidate : shipped) {
        if (candidate.corner.process != corner.process) continue;
        double d = std::fabs(candidate.corner.temperature - corner.temperature) / 100.0 +
                   std::fabs(candidate.corner.voltage - corner.voltage);
        if (d < distance) distance = d, chosen = &candidate;
      }
      if (!chosen) throw std::runtime_error(files.name + " ships no " + corner.process + " corner to take its header from");

      Setting setting;
      setting.library = library;
      setting.corner = corner;
      setting.header_file = chosen->file;
      setting.header = chosen->header;
      setting.models = fs::absolute(kit.models).string();
      if (!options.models_file.empty()) {
        if (!fs::is_regular_file(options.models_file)) throw std::runtime_error(options.models_file + ": no such model file");
        const auto sections = kit::model_sections(options.models_file);
        if (std::find(sections.begin(), sections.end(), corner.process) == sections.end())
          throw std::runtime_error(options.models_file + ": no .lib section " + corner.process + " for " + corner.name);
        setting.models = fs::absolute(options.models_file).string();
      }
      setting.run_setup = spice::run_setup(setting.models, corner.process, init);

      // HEADERS OF THE LIBRARY AGREE
      for (const auto& other : shipped) {
        const std::string disagreement = kit::header_disagreement(setting.header, other.header);
        if (!disagreement.empty()) throw std::runtime_error(files.name + " headers disagree: " + disagreement);
      }
      for (const auto& base : cells)
        jobs.push_back({library, base, files.name + "__" + base, files.name, files.cdl, setting});
    }
  }
  return jobs;
}

PointRun simulate_points(const Options& options, const std::vector<std::pair<double, double>>& points,
                         size_t sessions) {
  if (points.empty()) throw std::invalid_argument("simulate_points: no points");
  for (const auto& [slew, load] : points)
    if (!(slew > 0) || !(load > 0))
      throw std::invalid_argument("simulate_points: slew and load must be positive, not " + si(slew) + ", " + si(load));
  if (!(options.max_step_scale > 0)) throw std::invalid_argument("simulate_points: the step scale must be positive");
  auto jobs = make_jobs(options);
  if (jobs.size() != 1) throw std::runtime_error("simulate_points: give exactly one library, corner and cell");
  CellRun run(options, jobs.front(), 0);
  PointRun out;
  out.results = run.simulate(points, sessions);
  out.arcs = run.edge_arcs();
  out.sessions = run.sessions();
  out.cached_units = run.cached_units();
  out.header = jobs.front().setting.header;
  return out;
}

CellSetup setup_cell(const Options& options) {
  auto jobs = make_jobs(options);
  if (jobs.size() != 1) throw std::runtime_error("setup_cell: give exactly one library, corner and cell");
  CellRun run(options, jobs.front(), 0);
  return run.describe();
}

spice::RunSetup current_setup(const std::string& kit_root, const std::string& corner) {
  const kit::Kit kit = kit::Kit::locate(kit_root);
  return spice::run_setup(fs::absolute(kit.models).string(), kit::parse_corner(corner).process,
                          spice::init_text(kit.root));
}

void require_current_setup(const std::vector<std::string>& files, const std::string& kit_root) {
  std::map<std::string, std::string> current;  // fingerprint by corner
  for (const auto& file : files) {
    const std::string text = spice::read_file(file);
    std::smatch library, cell;
    if (!std::regex_search(text, library, std::regex(R"re(library\s*\(\s*"?(sky130_fd_sc_(hdll|hd))__([A-Za-z0-9_]+)"?\s*\))re")))
      throw std::runtime_error(file + ": no library group named sky130_fd_sc_hd__CORNER or sky130_fd_sc_hdll__CORNER");
    if (!std::regex_search(text, cell, std::regex(R"re(\bcell\s*\(\s*"?[A-Za-z0-9_]*__([A-Za-z0-9_]+)"?\s*\))re")))
      throw std::runtime_error(file + ": no cell group named LIBRARY__CELL");
    const std::string corner = library[3].str();
    auto known = current.find(corner);
    if (known == current.end()) known = current.emplace(corner, current_setup(kit_root, corner).fingerprint()).first;

    const std::string found = liberty::run_setup_of(text, file);
    if (found == known->second) continue;
    const std::string command = "build/fawave char --pairs cells/pairs.txt --cells " + cell[1].str() + " --library " +
                                library[2].str() + " --corner " + corner;
    throw std::runtime_error(file + ": " +
                             (found.empty() ? std::string("written with no run set-up fingerprint")
                                            : "written under another ngspice set-up (" + found.substr(0, 12) + ", now " +
                                                  known->second.substr(0, 12) + ")") +
                             ", so not merged; the kit's spinit, its model files or ngspice differ from that run. " +
                             command + " rewrites it");
  }
}

std::string format_points(const PointRun& run, const std::vector<std::pair<double, double>>& points) {
  const std::string time = "_" + kit::time_label(run.header);
  std::string text = "# arc slew" + time + " load_" + kit::capacitance_label(run.header) + " delay" + time + " transition" +
                     time + " edge" + time + " again longer ecsm" + time + "(";
  for (double fraction : ecsm_fractions()) text += " " + si(fraction);
  text += " )\n";
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    if (run.results.at(a).size() != points.size()) throw std::invalid_argument("format_points: points and results differ");
    for (size_t p = 0; p < points.size(); ++p) {
      const auto& m = run.results[a][p];
      char line[160];
      std::snprintf(line, sizeof line, "%s %.9g %.9g %.7f %.7f %.4g %d %zu", run.arcs[a].label().c_str(),
                    points[p].first, points[p].second, m.delay, m.transition, m.edge / run.header.time_scale, m.again ? 1 : 0,
                    m.longer);
      text += line;
      for (double t : m.ecsm) {
        std::snprintf(line, sizeof line, " %.7f", t);
        text += line;
      }
      text += "\n";
    }
  }
  return text;
}

std::string format_summary(const CellReport& r, const kit::Header& header) {
  const std::string time = " " + kit::time_label(header);
  std::string grids;
  for (const auto& grid : r.grids)
    grids += (grids.empty() ? "" : " ") + std::to_string(grid.slews.size()) + "x" + std::to_string(grid.loads.size());
  std::ostringstream text;
  text << r.cell << " " << r.corner << ": " << r.edge_arcs << " edge arcs, grids " << grids << " after " << r.rounds
       << " rounds, " << r.points << " points over " << r.groups << " groups, " << r.sessions << " sessions, "
       << r.run_again << " of " << r.transients << " transients run again"
       << (r.run_longer + r.capacitance_longer_runs
               ? " (" + std::to_string(r.run_longer) + " with longer stop times, " +
                     std::to_string(r.longer_runs + r.capacitance_longer_runs) + " longer runs)"
               : "")
       << (r.largest_transition > r.largest_slew
               ? ", written transitions up to " + si(r.largest_transition) + time + " above the largest slew " +
                     si(r.largest_slew) + time
               : "")
       << ", unseen worst " << r.unseen.kind << " " << si(r.unseen.error_pct) << " % / " << si(r.unseen.error_ps)
       << " ps (" << si(r.unseen.ratio) << " of the bound), " << si(r.seconds) << " s"
       << (r.cached_units ? ", " + std::to_string(r.cached_units) + " sweeps from the cache" : "")
       << (r.written ? "" : ", LEFT OUT: " + r.reason);
  return text.str();
}

nlohmann::json report_entry(const CellReport& r, const Setting& setting) {
  auto unseen_json = [](const Unseen& u) {
    return nlohmann::json{{"ratio", u.ratio}, {"pct", u.error_pct}, {"ps", u.error_ps}, {"where", u.where},
                          {"group", u.group}, {"table", u.table},
                          {"fraction", u.kind == "ecsm" ? nlohmann::json(u.fraction) : nlohmann::json()},
                          {"slew", u.slew}, {"load", u.load}, {"interpolated", u.interpolated},
                          {"simulated", u.simulated}, {"points", u.points}};
  };
  nlohmann::json grids = nlohmann::json::array();
  for (size_t g = 0; g < r.grids.size(); ++g)
    grids.push_back({{"group", g}, {"related_pin", r.grids[g].related_pin}, {"when", r.grids[g].when},
                     {"slews", r.grids[g].slews}, {"loads", r.grids[g].loads}, {"points", r.grids[g].points}});
  return {{"library", r.library}, {"corner", r.corner}, {"cell", r.cell}, {"edge_arcs", r.edge_arcs},
          {"groups", grids}, {"rounds", r.rounds}, {"points", r.points},
          {"unseen_ratio", r.unseen.ratio}, {"unseen_pct", r.unseen.error_pct},
          {"unseen_ps", r.unseen.error_ps}, {"unseen_where", r.unseen.where},
          {"unseen_points", r.unseen.points}, {"unseen_group", r.unseen.group},
          {"unseen_kind", r.unseen.kind}, {"unseen_table", r.unseen.table},
          {"unseen_fraction", r.unseen.kind == "ecsm" ? nlohmann::json(r.unseen.fraction) : nlohmann::json()},
          {"unseen_slew", r.unseen.slew}, {"unseen_load", r.unseen.load},
          {"unseen_interpolated", r.unseen.interpolated}, {"unseen_simulated", r.unseen.simulated},
          {"unseen_by_kind", {{"delay", unseen_json(r.delay)}, {"transition", unseen_json(r.transition)},
                              {"ecsm", unseen_json(r.ecsm)}}},
          {"written", r.written}, {"reason", r.reason},
          {"seconds", r.seconds}, {"file", r.file},
          {"cached_sweeps", r.cached_units}, {"sessions", r.sessions}, {"session_seconds", r.session_seconds},
          {"transients", r.transients}, {"run_again", r.run_again},
          {"run_longer", r.run_longer}, {"longer_runs", r.longer_runs},
          {"capacitance_longer_runs", r.capacitance_longer_runs},
          {"largest_transition", r.largest_transition}, {"largest_slew", r.largest_slew},
          {"largest_arc_round", r.largest_arc_round}, {"split_arc_rounds", r.split_arc_rounds},
          {"extrapolated", setting.corner.extrapolated},
          {"run_setup", {{"fingerprint", setting.run_setup.fingerprint()}, {"init", setting.run_setup.init},
                         {"models", setting.run_setup.models}, {"version", setting.run_setup.version}}}};
}

namespace {

// a file made and removed in the folder, so that a folder that cannot take the run's output
// stops the run before its first session; returns the folders it made, outermost first
std::vector<fs::path> require_writable(const fs::path& folder, const std::string& use) {
  std::vector<fs::path> made;
  for (fs::path part = folder; !part.empty() && !fs::exists(part); part = part.parent_path()) {
    made.insert(made.begin(), part);
    if (part == part.parent_path()) break;
  }
  std::error_code error;
  fs::create_directories(folder, error);
  const fs::path probe = folder / (".fawave_write_check." + std::to_string(::getpid()));
  if (!error) {
    auto files = spice::hold_files();
    std::ofstream out(probe);
    if (!out) error = std::make_error_code(std::errc::permission_denied);
    out.close();
    fs::remove(probe, error);
  }
  if (error)
    throw std::runtime_error(folder.string() + ": cannot be written (" + error.message() + "); char writes its " + use +
                             " there");
  return made;
}

// Result folders that this run made are removed at its end, as at an interrupt, while they hold
// no file, so that a failed run leaves nothing that looks like a result.
struct ResultFolders {
  void add(const std::vector<fs::path>& folders) {
    for (const auto& folder : folders) spice::note_result_folder(folder.string());
  }
  ~ResultFolders() { spice::remove_empty_result_folders(); }
};

}  // namespace

std::vector<CellReport> run(const Options& options) {
  ResultFolders results;
  auto jobs = make_jobs(options);
  for (const auto& job : jobs)
    results.add(require_writable(fs::path(options.out_dir) / job.library_name / job.setting.corner.name, "libraries"));
  require_writable(options.work_dir, "decks, logs and reports");
  if (!options.cache_dir.empty()) {
    require_writable(options.cache_dir, "cached sessions");
    spice::note_cache_folder(options.cache_dir);
  }
  std::vector<CellReport> reports(jobs.size());
  std::mutex print;
  spice::Workers workers(options.jobs);
  spice::run_pool(jobs.size(), options.jobs, [&](size_t index, size_t) {
    size_t worker = workers.take();
    try {
      reports[index] = CellRun(options, jobs[index], worker, &workers).run();
    } catch (...) {
      workers.give(worker);
      throw;
    }
    workers.give(worker);
    std::lock_guard<std::mutex> guard(print);
    std::cout << format_summary(reports[index], jobs[index].setting.header) << std::endl;
  });

  // REPORT
  nlohmann::json summary = nlohmann::json::array();
  for (size_t index = 0; index < reports.size(); ++index)
    summary.push_back(report_entry(reports[index], jobs[index].setting));
  for (const auto& corner : without_repeats(options.corners)) {
    nlohmann::json part = nlohmann::json::array();
    for (const auto& entry : summary)
      if (entry["corner"] == corner) part.push_back(entry);
    std::string path = options.work_dir + "/report." + corner + ".json";
    std::string earlier = fs::exists(path) ? spice::read_file(path) : "[]";
    spice::write_file(path, merged_report(earlier, path, part).dump(1) + "\n");
  }
  return reports;
}

nlohmann::json merged_report(const std::string& earlier_text, const std::string& earlier_path,
                             const nlohmann::json& entries) {
  auto key = [&](const nlohmann::json& entry, const std::string& source) {
    if (!entry.is_object() || !entry.contains("library") || !entry.contains("cell") || !entry["library"].is_string() ||
        !entry["cell"].is_string())
      throw std::runtime_error(source + ": a report entry without its library and cell");
    return std::make_pair(entry["library"].get<std::string>(), entry["cell"].get<std::string>());
  };
  nlohmann::json earlier;
  try {
    earlier = nlohmann::json::parse(earlier_text);
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(earlier_path + ": an earlier char report that does not parse (" + error.what() +
                             "); remove it and run char again for every cell it held");
  }
  if (!earlier.is_array()) throw std::runtime_error(earlier_path + ": an earlier char report that is not a list");

  std::map<std::pair<std::string, std::string>, nlohmann::json> merged;
  for (const auto& entry : earlier) merged[key(entry, earlier_path)] = entry;
  for (const auto& entry : entries) merged[key(entry, "this run")] = entry;
  nlohmann::json out = nlohmann::json::array();
  for (const auto& [name, entry] : merged) out.push_back(entry);
  return out;
}

}  // namespace fawave::characterise
