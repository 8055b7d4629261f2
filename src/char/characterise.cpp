#include "char/characterise.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "kit/cdl.h"
#include "liberty/liberty.h"
#include "spice/cache.h"
#include "spice/pool.h"
#include "spice/session.h"

namespace fawave::characterise {

namespace fs = std::filesystem;
using arcs::Edge;

const std::vector<double>& ecsm_fractions() {
  static const std::vector<double> fractions{0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98};
  return fractions;
}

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

std::string si(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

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

struct CellJob {
  std::string library;       // hd, hdll
  std::string base;          // xnor2_1
  std::string cell;          // sky130_fd_sc_hdll__xnor2_1
  std::string library_name;  // sky130_fd_sc_hdll
  std::string cdl;
  Setting setting;
};

class CellRun {
 public:
  CellRun(const Options& options, const CellJob& job, size_t worker)
      : options_(options), job_(job), header_(job_.setting.header), worker_(worker) {}

  CellReport run();
  std::vector<std::vector<Measured>> simulate(const std::vector<std::pair<double, double>>& points);
  const std::vector<arcs::EdgeArc>& edge_arcs() const { return arcs_; }
  const std::vector<std::string>& notes() const { return notes_; }

 private:
  void load_shape();
  std::string netlist();
  std::string deck(int round, const std::vector<std::pair<double, double>>& points, bool capacitance,
                   std::vector<std::string>& expected);
  void read(const spice::SessionResult& result, const std::vector<std::pair<double, double>>& points, bool capacitance);
  liberty::TimingTables tables(size_t group, const std::vector<double>& slews, const std::vector<double>& loads) const;
  const Measured& slowest_at(size_t group, Edge edge, double slew, double load) const;
  double supply(const std::string& pg_pin) const;
  fs::path prepare_folder() const;

  const Options& options_;
  CellJob job_;
  const kit::Header& header_;
  size_t worker_;
  liberty::Group library_;
  const liberty::Group* kit_cell_ = nullptr;
  kit::CellShape shape_;
  std::vector<arcs::ArcGroup> groups_;
  std::vector<arcs::EdgeArc> arcs_;
  std::map<PointKey, Measured> results_;
  std::map<std::string, liberty::PinCapacitance> capacitance_;
  std::string netlist_;
  std::vector<std::string> ports_;
  std::pair<double, double> capacitance_point_;
  double settle_fine_ = 20e-12;
  std::vector<std::string> notes_;
  size_t cached_sessions_ = 0;

  spice::SessionResult session(const std::string& name, int round, const std::vector<std::pair<double, double>>& points,
                               bool capacitance);
};

// ngspice now and then ends a run on "Timestep too small" at its very last step. The
// session is then run again whole with the fine runs ending a few picoseconds later,
// twice at most. Only the end of the fine runs moves, so a failure earlier in a run
// comes back and fails the session.
spice::SessionResult CellRun::session(const std::string& name, int round,
                                      const std::vector<std::pair<double, double>>& points, bool capacitance) {
  fs::path folder = prepare_folder();
  const double settle[] = {20e-12, 27e-12, 33e-12};
  for (int attempt = 0;; ++attempt) {
    settle_fine_ = settle[attempt];
    std::vector<std::string> expected;
    std::string deck_path = (folder / (name + (attempt ? ".retry" + std::to_string(attempt) : "") + ".sp")).string();
    std::string text = deck(round, points, capacitance, expected);
    spice::write_file(deck_path, text);
    try {
      bool hit = false;
      auto result = spice::run_cached({options_.cache_dir, !options_.fresh}, deck_path,
                                      spice::cache_key(text, netlist_), expected, &hit);
      cached_sessions_ += hit;
      return result;
    } catch (const spice::SessionError& error) {
      if (attempt == 2 || std::string(error.what()).find("Timestep too small") == std::string::npos) throw;
      notes_.push_back(std::string("session run again: ") + error.what());
    }
  }
}

double CellRun::supply(const std::string& pg_pin) const {
  auto voltage_name = shape_.pg_voltage.count(pg_pin) ? shape_.pg_voltage.at(pg_pin) : pg_pin;
  auto found = header_.voltage_map.find(voltage_name);
  if (found == header_.voltage_map.end())
    throw std::runtime_error(job_.setting.header_file + ": no voltage_map for " + voltage_name);
  return std::fabs(found->second - header_.nom_voltage) < 1e-9 ? job_.setting.corner.voltage : found->second;
}

// ngspice built with OpenMP runs two threads unless its init file says otherwise
fs::path CellRun::prepare_folder() const {
  fs::path folder = fs::path(options_.work_dir) / ("worker" + std::to_string(worker_));
  fs::create_directories(folder);
  spice::write_file((folder / ".spiceinit").string(), "set num_threads=1\n");
  return folder;
}

void CellRun::load_shape() {
  library_ = liberty::parse_file_cells(job_.setting.header_file, {job_.cell});
  kit_cell_ = library_.child("cell", job_.cell);
  if (!kit_cell_) throw std::runtime_error(job_.setting.header_file + ": no cell " + job_.cell);
  shape_ = kit::read_cell_shape(library_, job_.cell, job_.setting.header_file);
  groups_ = arcs::derive_groups(shape_);
  arcs_ = arcs::edge_arcs(groups_, shape_);
}

std::string CellRun::netlist() {
  if (options_.netlist == "extracted") {
    std::string path = options_.extracted_dir + "/" + job_.library + "/" + job_.cell + ".spice";
    if (!fs::exists(path)) throw std::runtime_error(path + ": no extracted netlist (run extract/run.sh first)");
    return fs::absolute(path).string();
  }
  if (options_.netlist == "plain") {
    std::string path = options_.work_dir + "/plain/" + job_.library + "/" + job_.cell + ".spice";
    spice::write_file(path, kit::cdl_file_to_spice(job_.cdl, job_.cell));
    return fs::absolute(path).string();
  }
  throw std::runtime_error("--netlist must be extracted or plain, not " + options_.netlist);
}

std::string CellRun::deck(int round, const std::vector<std::pair<double, double>>& points, bool capacitance,
                          std::vector<std::string>& expected) {
  const auto& corner = job_.setting.corner;
  double vdd = corner.voltage;
  double per_slew = ramp_per_slew(header_);
  auto fractions = measured_fractions(header_);
  auto inputs = arcs::input_pins(shape_);
  std::string sweep_template = spice::read_file(options_.deck_dir + "/sweep.sp");

  // PORTS AND SOURCES
  std::string supplies, sources, ports;
  std::set<std::string> pg(shape_.pg_pins.begin(), shape_.pg_pins.end());
  for (const auto& port : ports_) {
    ports += (ports.empty() ? "" : " ") + port;
    if (pg.count(port)) supplies += "v" + port + " " + port + " 0 " + si(supply(port)) + "\n";
  }
  for (const auto& pin : inputs) sources += "v" + pin + " " + pin + " 0 pwl(0 0 1e-9 0)\n";
  std::string output = arcs_.front().output;
  for (const auto& arc : arcs_)
    if (arc.output != output) throw std::runtime_error(job_.cell + ": more than one timed output");

  const double start = 50e-12;
  auto side_lines = [&](const logic::Assignment& side) {
    std::string text;
    for (const auto& [pin, value] : side) {
      std::string level = value ? si(vdd) : "0";
      text += "alter @v" + lower(pin) + "[pwl] = [ 0 " + level + " 1e-9 " + level + " ]\n";
    }
    return text;
  };
  auto point_list = [&](size_t count) {
    std::string text;
    for (size_t i = 1; i <= count; ++i) text += (i > 1 ? " " : "") + std::to_string(i);
    return text;
  };

  std::string sweeps;
  auto add_sweep = [&](const std::string& label, const std::string& prefix, const std::string& side,
                       const std::string& pin, Edge edge, Edge output_edge, const std::vector<std::pair<double, double>>& at,
                       const std::vector<std::string>& quantities, const std::string& measures) {
    std::string slews, loads, names;
    for (const auto& [slew, load] : at) {
      slews += si(slew * header_.time_scale) + " ";
      loads += si(load * header_.cap_scale) + " ";
    }
    for (const auto& quantity : quantities) names += prefix + "_" + quantity + "_$i ";
    for (size_t i = 1; i <= at.size(); ++i)
      for (const auto& quantity : quantities) expected.push_back(prefix + "_" + quantity + "_" + std::to_string(i));
    bool rising = edge == Edge::rise;
    sweeps += spice::render(
        sweep_template,
        {{"label", label},
         {"prefix", prefix},
         {"side", side},
         {"slews", slews},
         {"loads", loads},
         {"points", point_list(at.size())},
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
         {"settle_fine", si(settle_fine_)},
         {"output", lower(output)},
         {"output_edge", output_edge == Edge::rise ? "rise" : "fall"},
         {"probe_early", si((output_edge == Edge::rise ? 0.1 : 0.9) * vdd)},
         {"probe_late", si((output_edge == Edge::rise ? 0.9 : 0.1) * vdd)},
         {"measures", measures},
         {"names", names}},
        options_.deck_dir + "/sweep.sp");
  };

  // TIMING ARCS
  for (size_t a = 0; a < arcs_.size() && !points.empty(); ++a) {
    const auto& arc = arcs_[a];
    std::string prefix = "a" + std::to_string(a);
    bool in_rise = arc.input_edge == Edge::rise, out_rise = arc.output_edge == Edge::rise;
    double in_threshold = (in_rise ? header_.input_threshold_rise : header_.input_threshold_fall) / 100.0;
    std::string measures = "  meas tran " + prefix + "_tin_$i when v(" + lower(arc.input) + ")=" + si(in_threshold * vdd) +
                           (in_rise ? " rise=1\n" : " fall=1\n");
    std::vector<std::string> quantities{"tin"};
    for (size_t k = 0; k < fractions.size(); ++k) {
      std::string quantity = "y" + std::to_string(k);
      quantities.push_back(quantity);
      measures += "  meas tran " + prefix + "_" + quantity + "_$i when v(" + lower(arc.output) + ")=" +
                  si(fractions[k] * vdd) + (out_rise ? " rise=last\n" : " fall=last\n");
    }
    measures.pop_back();
    add_sweep(arc.label(), prefix, side_lines(arc.side), arc.input, arc.input_edge, arc.output_edge, points, quantities,
              measures);
  }

  // PIN CAPACITANCE
  // Charge over swing with the output free to switch, at the middle slew and the smallest load.
  if (capacitance) {
    for (const auto& pin : inputs) {
      const arcs::EdgeArc* arc = nullptr;
      for (const auto& candidate : arcs_)
        if (candidate.input == pin && !arc) arc = &candidate;
      if (!arc) throw std::runtime_error(job_.cell + ": input " + pin + " has no timing arc to measure its capacitance on");
      for (Edge edge : {Edge::rise, Edge::fall}) {
        Edge output_edge = edge == arc->input_edge ? arc->output_edge : arcs::opposite(arc->output_edge);
        std::string prefix = "c" + lower(pin) + "_" + arcs::edge_name(edge);
        std::string measures = "  meas tran " + prefix + "_q_$i integ i(v" + lower(pin) + ") from=0 to=$&tstop";
        add_sweep("capacitance " + pin + " " + arcs::edge_name(edge), prefix, side_lines(arc->side), pin, edge,
                  output_edge, {capacitance_point_}, {"q"}, measures);
      }
    }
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
                        {"output", output},
                        {"sweeps", sweeps}},
                       options_.deck_dir + "/char.sp");
}

void CellRun::read(const spice::SessionResult& result, const std::vector<std::pair<double, double>>& points,
                   bool capacitance) {
  auto fractions = measured_fractions(header_);
  auto value = [&](const std::string& name) {
    auto found = result.values.find(name);
    if (found == result.values.end()) throw std::runtime_error(result.log + ": no value for " + name);
    return found->second;
  };
  for (size_t a = 0; a < arcs_.size(); ++a) {
    std::string prefix = "a" + std::to_string(a);
    for (size_t i = 0; i < points.size(); ++i) {
      std::string suffix = "_" + std::to_string(i + 1);
      std::vector<double> crossings;
      for (size_t k = 0; k < fractions.size(); ++k) crossings.push_back(value(prefix + "_y" + std::to_string(k) + suffix));
      try {
        results_[{a, points[i].first, points[i].second}] =
            measure(value(prefix + "_tin" + suffix), fractions, crossings, arcs_[a].output_edge, header_);
      } catch (const std::exception& error) {
        throw std::runtime_error(result.log + ": " + arcs_[a].label() + " point " + std::to_string(i + 1) + ": " +
                                 error.what());
      }
    }
  }
  if (!capacitance) return;
  double vdd = job_.setting.corner.voltage;
  for (const auto& pin : arcs::input_pins(shape_)) {
    auto charge = [&](Edge edge) {
      return std::fabs(value("c" + lower(pin) + "_" + arcs::edge_name(edge) + "_q_1")) / vdd / header_.cap_scale;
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
  std::vector<double> delays;
  for (const auto* state : states) delays.push_back(state->delay);
  return *states[slowest(delays)];
}

liberty::TimingTables CellRun::tables(size_t group, const std::vector<double>& slews,
                                      const std::vector<double>& loads) const {
  liberty::TimingTables out;
  for (auto* table : {&out.cell_rise, &out.cell_fall, &out.rise_transition, &out.fall_transition}) {
    table->index_1 = slews;
    table->index_2 = loads;
  }
  out.rise.fractions = out.fall.fractions = ecsm_fractions();
  for (double slew : slews) {
    for (double load : loads) {
      const auto& rise = slowest_at(group, Edge::rise, slew, load);
      const auto& fall = slowest_at(group, Edge::fall, slew, load);
      out.cell_rise.values.push_back(rise.delay);
      out.rise_transition.values.push_back(rise.transition);
      out.rise.times.push_back(rise.ecsm);
      out.cell_fall.values.push_back(fall.delay);
      out.fall_transition.values.push_back(fall.transition);
      out.fall.times.push_back(fall.ecsm);
    }
  }
  return out;
}

std::vector<std::vector<Measured>> CellRun::simulate(const std::vector<std::pair<double, double>>& points) {
  load_shape();
  netlist_ = netlist();
  ports_ = subckt_ports(netlist_, job_.cell);
  read(session(job_.cell + "." + job_.setting.corner.name + ".points", 0, points, false), points, false);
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

  std::vector<double> slews;
  for (const auto& pin : shape_.pins)
    for (const auto& timing : pin.timing)
      if (slews.empty()) {
        slews = timing.index_1;
        report.loads = timing.index_2;
      } else if (timing.index_1 != slews || timing.index_2 != report.loads) {
        throw std::runtime_error(job_.setting.header_file + ": " + job_.cell + " has tables on different grids");
      }
  std::vector<double> loads = report.loads;
  if (slews.size() < 2 || loads.size() < 2) throw std::runtime_error(job_.cell + ": shipped grid is too small");
  capacitance_point_ = {slews[slews.size() / 2], loads.front()};

  const auto& bound = options_.bound;

  for (int round = 1; round <= options_.max_rounds; ++round) {
    report.rounds = round;
    auto slew_mids = table::midpoints(slews), load_mids = table::midpoints(loads);

    // POINTS STILL TO RUN
    std::vector<std::pair<double, double>> needed;
    auto want = [&](double slew, double load) {
      if (!results_.count({0, slew, load}) &&
          std::find(needed.begin(), needed.end(), std::make_pair(slew, load)) == needed.end())
        needed.emplace_back(slew, load);
    };
    for (double slew : slews)
      for (double load : loads) want(slew, load);
    for (double slew : slew_mids)
      for (double load : loads) want(slew, load);
    for (double slew : slews)
      for (double load : load_mids) want(slew, load);

    if (!needed.empty() || round == 1) {
      std::string name = job_.cell + "." + job_.setting.corner.name + ".round" + std::to_string(round);
      read(session(name, round, needed, round == 1), needed, round == 1);
      report.points += needed.size();
    }

    // MIDPOINTS AGAINST THE TABLE
    std::set<double> join_slews, join_loads;
    Unseen worst;
    for (size_t g = 0; g < groups_.size(); ++g) {
      auto written = tables(g, slews, loads);
      auto check = [&](double slew, double load, bool slew_mid) {
        for (Edge edge : {Edge::rise, Edge::fall}) {
          const auto& reference = slowest_at(g, edge, slew, load);
          bool rise = edge == Edge::rise;
          const auto& delay_table = rise ? written.cell_rise : written.cell_fall;
          const auto& transition_table = rise ? written.rise_transition : written.fall_transition;
          for (int kind = 0; kind < 2; ++kind) {
            double value = (kind ? transition_table : delay_table).interpolate(slew, load) * header_.time_scale;
            double truth = (kind ? reference.transition : reference.delay) * header_.time_scale;
            double ratio = bound.ratio(value, truth);
            ++worst.points;
            if (table::joins_index(ratio)) (slew_mid ? join_slews : join_loads).insert(slew_mid ? slew : load);
            Unseen candidate;
            candidate.ratio = ratio;
            candidate.error_ps = std::fabs(value - truth) * 1e12;
            candidate.error_pct = std::fabs(value - truth) / std::fabs(truth) * 100;
            candidate.table = kind ? (rise ? "rise_transition" : "fall_transition") : (rise ? "cell_rise" : "cell_fall");
            candidate.where = candidate.table + " of " + groups_[g].related_pin +
                              (groups_[g].when.empty() ? "" : " when " + groups_[g].when) + " at slew " + si(slew) +
                              ", load " + si(load);
            candidate.group = g;
            candidate.slew = slew;
            candidate.load = load;
            candidate.interpolated = value / header_.time_scale;
            candidate.simulated = truth / header_.time_scale;
            keep_worst(worst, candidate);
          }
        }
      };
      for (double slew : slew_mids)
        for (double load : loads) check(slew, load, true);
      for (double slew : slews)
        for (double load : load_mids) check(slew, load, false);
    }
    report.unseen = worst;
    if ((join_slews.empty() && join_loads.empty()) || round == options_.max_rounds) break;
    slews = table::merge_index(slews, {join_slews.begin(), join_slews.end()});
    loads = table::merge_index(loads, {join_loads.begin(), join_loads.end()});
  }
  report.slews = slews;
  report.loads = loads;
  report.notes = notes_;
  report.cached_sessions = cached_sessions_;

  // LIBERTY
  std::string lib_name = job_.library_name + "__" + job_.setting.corner.name;
  fs::path out = fs::path(options_.out_dir) / job_.library_name / job_.setting.corner.name / (job_.cell + ".lib");
  report.file = out.string();
  if (!table::within_bound(report.unseen.ratio)) {
    report.reason = "unseen midpoints miss the bound: " + si(report.unseen.error_pct) + " % (" + si(report.unseen.error_ps) +
                    " ps) at " + report.unseen.where;
    fs::remove(out);
  } else {
    liberty::CellData data;
    data.kit_cell = kit_cell_;
    for (size_t g = 0; g < groups_.size(); ++g) data.timing.push_back(tables(g, slews, loads));
    data.capacitance = capacitance_;
    data.notes.push_back("Generated by fawave char from ngspice runs on " + fs::path(netlist_).filename().string() +
                         "; do not edit.");
    std::string header = liberty::header_text(liberty::read_text(job_.setting.header_file), job_.setting.header_file);
    header = liberty::corner_header(header, job_.setting.corner, lib_name, header_.nom_voltage);
    header = liberty::with_template(header, slews.size(), loads.size());
    spice::write_file(out.string(), liberty::library_text(header, {liberty::cell_text(data)}));
    report.written = true;
  }
  report.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  return report;
}

}  // namespace

namespace {

std::vector<CellJob> make_jobs(const Options& options) {
  kit::Kit kit = kit::Kit::locate(options.kit_root);
  std::vector<CellJob> jobs;

  for (const auto& corner_name : options.corners) {
    kit::Corner corner = kit::parse_corner(corner_name);
    for (const auto& library : options.libraries) {
      const auto& files = kit.library(library);

      // NEAREST SHIPPED CORNER OF THE SAME PROCESS
      std::string chosen;
      double distance = 1e300;
      for (const auto& shipped : files.shipped_corners()) {
        kit::Corner candidate = kit::parse_corner(shipped);
        if (candidate.process != corner.process) continue;
        double d = std::fabs(candidate.temperature - corner.temperature) / 100.0 + std::fabs(candidate.voltage - corner.voltage);
        if (d < distance) distance = d, chosen = shipped;
      }
      if (chosen.empty())
        throw std::runtime_error(files.name + " ships no " + corner.process + " corner to take its header from");

      Setting setting;
      setting.library = library;
      setting.corner = corner;
      setting.header_file = files.liberty(chosen);
      setting.models = fs::absolute(kit.models).string();
      auto header_group = liberty::parse_file_cells(setting.header_file, {});
      setting.header = kit::read_header(header_group, setting.header_file);
      for (const auto& base : options.cells)
        jobs.push_back({library, base, files.name + "__" + base, files.name, files.cdl, setting});
    }
  }
  return jobs;
}

}  // namespace

PointRun simulate_points(const Options& options, const std::vector<std::pair<double, double>>& points) {
  auto jobs = make_jobs(options);
  if (jobs.size() != 1) throw std::runtime_error("simulate_points: give exactly one library, corner and cell");
  CellRun run(options, jobs.front(), 0);
  PointRun out;
  out.results = run.simulate(points);
  out.arcs = run.edge_arcs();
  out.notes = run.notes();
  out.header = jobs.front().setting.header;
  return out;
}

std::vector<CellReport> run(const Options& options) {
  auto jobs = make_jobs(options);
  std::vector<CellReport> reports(jobs.size());
  std::mutex print;
  spice::run_pool(jobs.size(), options.jobs, [&](size_t index, size_t worker) {
    reports[index] = CellRun(options, jobs[index], worker).run();
    std::lock_guard<std::mutex> guard(print);
    const auto& r = reports[index];
    for (const auto& note : r.notes) std::cout << r.cell << " " << r.corner << ": " << note << "\n";
    std::cout << r.cell << " " << r.corner << ": " << r.edge_arcs << " edge arcs, " << r.slews.size() << "x"
              << r.loads.size() << " grid after " << r.rounds << " rounds, " << r.points << " points, unseen worst "
              << si(r.unseen.error_pct) << " % / " << si(r.unseen.error_ps) << " ps (" << si(r.unseen.ratio)
              << " of the bound), " << si(r.seconds) << " s"
              << (r.cached_sessions ? ", " + std::to_string(r.cached_sessions) + " sessions from the cache" : "")
              << (r.written ? "" : ", LEFT OUT: " + r.reason) << std::endl;
  });

  // REPORT
  nlohmann::json summary = nlohmann::json::array();
  for (const auto& r : reports) {
    summary.push_back({{"library", r.library}, {"corner", r.corner}, {"cell", r.cell}, {"edge_arcs", r.edge_arcs},
                       {"groups", r.groups}, {"rounds", r.rounds}, {"points", r.points}, {"slews", r.slews},
                       {"loads", r.loads}, {"unseen_ratio", r.unseen.ratio}, {"unseen_pct", r.unseen.error_pct},
                       {"unseen_ps", r.unseen.error_ps}, {"unseen_where", r.unseen.where},
                       {"unseen_points", r.unseen.points}, {"unseen_group", r.unseen.group},
                       {"unseen_table", r.unseen.table}, {"unseen_slew", r.unseen.slew}, {"unseen_load", r.unseen.load},
                       {"unseen_interpolated", r.unseen.interpolated}, {"unseen_simulated", r.unseen.simulated},
                       {"written", r.written}, {"reason", r.reason},
                       {"seconds", r.seconds}, {"file", r.file}, {"notes", r.notes},
                       {"cached_sessions", r.cached_sessions}});
  }
  for (const auto& corner : options.corners) {
    nlohmann::json part = nlohmann::json::array();
    for (const auto& entry : summary)
      if (entry["corner"] == corner) part.push_back(entry);
    spice::write_file(options.work_dir + "/report." + corner + ".json", part.dump(1) + "\n");
  }
  return reports;
}

}  // namespace fawave::characterise
