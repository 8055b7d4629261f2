#include "noise/cell.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>

#include "char/characterise.h"
#include "noise/band.h"
#include "noise/slope.h"
#include "spice/init.h"

namespace fs = std::filesystem;

namespace fawave::noise {

namespace {

using Complex = std::complex<double>;

std::string si(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

double value_of(const std::map<std::string, double>& values, const std::string& name, const std::string& where) {
  auto found = values.find(name);
  if (found == values.end()) throw NoiseError(where + ": no value for " + name);
  return found->second;
}

}  // namespace

// BIAS SEARCH
Bias read_bias(const std::map<std::string, double>& values, double vdd, const std::string& where) {
  Bias bias;
  bias.crossing = value_of(values, "bias_crossing", where) != 0;
  bias.found = value_of(values, "bias_found", where) != 0;
  bias.steps = static_cast<int>(std::lround(value_of(values, "bias_steps", where)));
  bias.input = value_of(values, "bias_input", where);
  bias.output = value_of(values, "bias_output", where);
  bias.low_output = value_of(values, "bias_low_output", where);
  bias.high_output = value_of(values, "bias_high_output", where);
  if (!bias.crossing)
    throw NoiseError(where + ": the output never crosses half the supply (" + si(vdd / 2) + " V): " +
                     si(bias.low_output) + " V with the input at 0 V, " + si(bias.high_output) + " V at " + si(vdd) + " V");
  if (bias.steps > max_bias_steps)
    throw NoiseError(where + ": the bias search ran " + std::to_string(bias.steps) + " steps, past its limit of " +
                     std::to_string(max_bias_steps));
  if (!bias.found || std::fabs(bias.output - vdd / 2) > bias_tolerance)
    throw NoiseError(where + ": no input puts the output within " + si(bias_tolerance * 1e6) + " uV of " + si(vdd / 2) +
                     " V after " + std::to_string(bias.steps) + " steps (last " + si(bias.input) + " V in, " +
                     si(bias.output) + " V out)");
  return bias;
}

std::string render_cell_deck(const CellDeck& deck, const std::string& template_path) {
  std::string ports;
  for (const auto& port : deck.ports) ports += (ports.empty() ? "" : " ") + port;
  return spice::render(spice::read_file(template_path),
                       {{"cell", deck.cell},
                        {"corner", deck.corner},
                        {"arc", deck.arc},
                        {"models", deck.models},
                        {"netlist", deck.netlist},
                        {"options", "reltol=1e-6 abstol=1e-15 vntol=1e-9"},
                        {"sources", deck.sources},
                        {"input", deck.input},
                        {"output", deck.output},
                        {"output_vector", lower(deck.output)},
                        {"ports", ports},
                        {"load", si(deck.load)},
                        {"vdd", si(deck.vdd)},
                        {"half", si(deck.vdd / 2)},
                        {"max_steps", std::to_string(max_bias_steps)},
                        {"tolerance", si(bias_tolerance)},
                        {"after", deck.after}},
                       template_path);
}

// CHECK FIGURES
std::pair<double, size_t> worst_percent(const std::vector<double>& ours, const std::vector<double>& reference) {
  if (ours.size() != reference.size() || ours.empty())
    throw NoiseError("worst_percent: " + std::to_string(ours.size()) + " values against " + std::to_string(reference.size()));
  double worst = -1;
  size_t at = 0;
  for (size_t i = 0; i < ours.size(); ++i) {
    if (!(reference[i] != 0) || !std::isfinite(reference[i]) || !std::isfinite(ours[i]))
      throw NoiseError("worst_percent: reference " + si(reference[i]) + " against " + si(ours[i]) + " at point " + std::to_string(i));
    double error = std::fabs(ours[i] / reference[i] - 1) * 100;
    if (error > worst) worst = error, at = i;
  }
  return {worst, at};
}

double jitter_ratio(double ours, double reference) {
  if (!(reference > 0) || !std::isfinite(ours)) throw NoiseError("jitter_ratio: reference " + si(reference) + ", ours " + si(ours));
  return std::fabs(ours - reference) / std::max(0.05 * reference, 1e-15);
}

namespace {

// COMMAND STEPS
struct Chosen {
  std::string pin;
  logic::Assignment side;
  std::vector<const arcs::EdgeArc*> arcs;       // of that pin and state, one per input edge
  const arcs::ArcGroup* group = nullptr;
};

logic::Assignment parse_state(const std::string& text, const std::string& pin) {
  logic::Assignment state;
  std::string item;
  for (char c : text + ",") {
    if (c == ',' || c == ' ') {
      if (item.empty()) continue;
      auto equals = item.find('=');
      if (equals == std::string::npos || equals + 2 != item.size() || (item.back() != '0' && item.back() != '1'))
        throw NoiseError("--when takes side inputs as PIN=0 or PIN=1, separated by commas, not " + item);
      state[item.substr(0, equals)] = item.back() == '1';
      item.clear();
    } else {
      item += c;
    }
  }
  if (state.count(pin)) throw NoiseError("--when names the arc's own input " + pin);
  return state;
}

Chosen choose_arc(const characterise::CellSetup& setup, const std::string& pin, const std::string& when) {
  Chosen chosen;
  auto inputs = arcs::input_pins(setup.shape);
  chosen.pin = pin.empty() ? inputs.front() : pin;
  if (std::find(inputs.begin(), inputs.end(), chosen.pin) == inputs.end())
    throw NoiseError(setup.cell + " has no input " + chosen.pin);

  std::vector<logic::Assignment> states;
  for (const auto& arc : setup.arcs)
    if (arc.input == chosen.pin && std::find(states.begin(), states.end(), arc.side) == states.end()) states.push_back(arc.side);
  if (states.empty()) throw NoiseError(setup.cell + ": no arc from " + chosen.pin);
  if (when.empty()) {
    chosen.side = states.front();
  } else {
    chosen.side = parse_state(when, chosen.pin);
    if (std::find(states.begin(), states.end(), chosen.side) == states.end()) {
      std::string list;
      for (const auto& state : states) list += (list.empty() ? "" : "; ") + arcs::state_text(state);
      throw NoiseError(setup.cell + ": " + arcs::state_text(chosen.side) + " does not sensitise " + chosen.pin +
                       " (states that do: " + list + ")");
    }
  }
  for (const auto& arc : setup.arcs)
    if (arc.input == chosen.pin && arc.side == chosen.side) chosen.arcs.push_back(&arc);
  chosen.group = &setup.groups.at(chosen.arcs.front()->group);
  for (const auto* arc : chosen.arcs)
    if (arc->group != chosen.arcs.front()->group) throw NoiseError(setup.cell + ": the arcs of one state lie in two timing groups");
  return chosen;
}

const kit::TimingGroupShape& kit_group(const characterise::CellSetup& setup, const arcs::ArcGroup& group) {
  for (const auto& pin : setup.shape.pins)
    if (pin.name == group.output)
      for (const auto& timing : pin.timing)
        if (timing.related_pin == group.related_pin && timing.timing_sense == group.timing_sense && timing.when == group.when)
          return timing;
  throw NoiseError(setup.setting.header_file + ": no timing group of " + group.output + " from " + group.related_pin);
}

fs::path run_folder(const std::string& work_dir, const std::string& init) {
  spice::write_init(work_dir, init);
  return work_dir;
}

// frequencies of ngspice's decade sweep, taken one point past fmax so that the band lies inside the grid
std::string sweep(const NoiseOptions& options) {
  double top = options.fmax * std::pow(10.0, 1.0 / options.points_per_decade);
  return "dec " + std::to_string(options.points_per_decade) + " " + si(options.fmin) + " " + si(top);
}

std::vector<double> frequencies_of(const Columns& columns, double fmin, double fmax) {
  auto frequencies = columns.values("frequency");
  if (frequencies.size() < 2 || std::fabs(frequencies.front() / fmin - 1) > 1e-9 || frequencies.back() < fmax * (1 - 1e-12))
    throw NoiseError(columns.file + ": the frequencies run from " + si(frequencies.front()) + " to " +
                     si(frequencies.back()) + " Hz, not over " + si(fmin) + " to " + si(fmax) + " Hz");
  return frequencies;
}

void same_grid(const std::vector<double>& grid, const std::vector<double>& other, const std::string& file) {
  if (grid.size() != other.size()) throw NoiseError(file + ": " + std::to_string(other.size()) + " frequencies, not " + std::to_string(grid.size()));
  for (size_t i = 0; i < grid.size(); ++i)
    if (std::fabs(other[i] / grid[i] - 1) > 1e-12) throw NoiseError(file + ": frequency " + si(other[i]) + " is not " + si(grid[i]));
}

// density of a source given on the grid; a frequency off the grid is an error
std::function<double(double)> on_grid(const std::vector<double>& grid, const std::vector<double>& density,
                                      const std::string& name) {
  return [grid, density, name](double frequency) {
    auto found = std::lower_bound(grid.begin(), grid.end(), frequency * (1 - 1e-12));
    if (found == grid.end() || std::fabs(*found / frequency - 1) > 1e-12)
      throw NoiseError(name + ": density asked at " + si(frequency) + " Hz, which is off its grid");
    return density[found - grid.begin()];
  };
}

}  // namespace

std::pair<std::string, std::string> device_lines(const CellNetlist& netlist, const std::map<std::string, double>& voltages,
                                                 const std::string& sweep, const std::string& stem) {
  std::string devices, analyses;
  auto volts = [&](const std::string& net) {
    auto found = voltages.find(net);
    if (found == voltages.end()) throw NoiseError("no operating-point voltage of net " + net);
    return si(found->second);
  };
  for (size_t k = 0; k < netlist.transistors.size(); ++k) {
    const auto& t = netlist.transistors[k];
    const std::string n = std::to_string(k);
    devices += "vd" + n + " nd" + n + " 0 " + volts(t.drain) + "\n";
    devices += "vsense" + n + " nd" + n + " d" + n + " 0\n";
    devices += "vg" + n + " g" + n + " 0 dc " + volts(t.gate) + " ac 1\n";
    devices += "vs" + n + " s" + n + " 0 " + volts(t.source) + "\n";
    devices += "vb" + n + " b" + n + " 0 " + volts(t.body) + "\n";
    devices += "h" + n + " o" + n + " 0 vsense" + n + " 1\n";
    devices += "x" + n + " d" + n + " g" + n + " s" + n + " b" + n + " " + t.model + " " + t.parameters + "\n\n";
    analyses += "destroy all\nnoise v(o" + n + ") vg" + n + " " + sweep + " 1\nsetplot noise1\nwrdata " + stem + ".device" + n +
                ".txt all\n";
  }
  return {devices, analyses};
}

std::map<std::string, std::vector<double>> device_densities(const Transistor& transistor, size_t k, const Columns& columns,
                                                            const std::vector<double>& grid) {
  same_grid(grid, columns.values("frequency"), columns.file);

  // the transistor alone between AC grounds, with its drain current as the output
  Network alone;
  Transistor copy = transistor;
  copy.drain = "d", copy.gate = "g", copy.source = "s", copy.body = "b";
  for (const auto* name : {"d", "g", "s", "b"}) alone.node(name);
  const int sense = alone.source("vd", alone.find("d"), 0);
  for (const auto* name : {"g", "s", "b"}) alone.source(std::string("v") + name, alone.find(name), 0);
  const Stamped own = stamp_transistor(alone, copy, "");
  const SmallSignal model = alone.build();

  std::map<std::string, std::vector<double>> out;
  for (const auto& place : source_places(own)) {
    const std::string name = transistor.card + " " + place.name;
    Eigen::VectorXd excitation = Eigen::VectorXd::Zero(model.conductance.rows());
    if (place.from) excitation[place.from - 1] -= 1;
    if (place.to) excitation[place.to - 1] += 1;
    const auto gain = transfer(model, excitation, alone.branch_vector(sense), grid);
    const auto contribution = columns.values("onoise.m.x" + std::to_string(k) + ".m" + transistor.model + "." + place.name);
    std::vector<double> density(grid.size());
    for (size_t f = 0; f < grid.size(); ++f) {
      double squared = std::norm(gain[f]);
      if (contribution[f] == 0) density[f] = 0;
      else if (!(squared > 0)) throw NoiseError(columns.file + ": " + name + " has no path to the drain current");
      else density[f] = contribution[f] / squared;
    }
    out[place.name] = density;
  }
  return out;
}

NoiseReport run_noise(const NoiseOptions& options) {
  if (!(options.fmin > 0) || !(options.fmax > options.fmin))
    throw NoiseError("the band needs 0 < fmin < fmax, not " + si(options.fmin) + " to " + si(options.fmax) + " Hz");
  if (options.points_per_decade < 1) throw NoiseError("points per decade must be 1 or more");

  // CELL AND ARC
  std::string library, base;
  for (const auto& [prefix, id] : {std::pair<std::string, std::string>{"sky130_fd_sc_hdll__", "hdll"}, {"sky130_fd_sc_hd__", "hd"}})
    if (options.cell.rfind(prefix, 0) == 0 && base.empty()) library = id, base = options.cell.substr(prefix.size());
  if (base.empty()) throw NoiseError(options.cell + ": not a sky130_fd_sc_hd or sky130_fd_sc_hdll cell name");
  characterise::Options char_options;
  char_options.kit_root = options.kit_root;
  char_options.corners = {options.corner};
  char_options.cells = {base};
  char_options.libraries = {library};
  char_options.extracted_dir = options.extracted_dir;
  char_options.deck_dir = options.deck_dir;
  char_options.netlist_file = options.netlist_file;
  char_options.work_dir = options.work_dir + "/char";
  char_options.cache_dir.clear();
  const auto setup = characterise::setup_cell(char_options);
  const auto& header = setup.setting.header;
  const auto& corner = setup.setting.corner;
  const Chosen chosen = choose_arc(setup, options.pin, options.when);
  const auto& timing = kit_group(setup, *chosen.group);

  NoiseReport report;
  report.cell = setup.cell;
  report.library = library;
  report.corner = corner.name;
  report.pin = chosen.pin;
  report.state = arcs::state_text(chosen.side);
  report.arc = chosen.pin + " to " + setup.output + (report.state.empty() ? "" : ", " + report.state);
  report.vdd = corner.voltage;
  report.temperature = corner.temperature;
  report.slew = options.slew > 0 ? options.slew : timing.index_1.at(timing.index_1.size() / 2);
  report.load = options.load > 0 ? options.load : timing.index_2.at(timing.index_2.size() / 2);
  report.slew_seconds = report.slew * header.time_scale;
  report.load_farads = report.load * header.cap_scale;
  report.fmin = options.fmin;
  report.fmax = options.fmax;
  const double vdd = corner.voltage;
  const double kelvin = corner.temperature + 273.15;

  // group without `when` holding several states: its ECSM waveforms are the slowest state's, not the bias's
  if (chosen.group->when.empty() && chosen.group->side_states.size() > 1)
    throw NoiseError(setup.cell + ": the timing group of " + report.arc + " has no `when` and holds " +
                     std::to_string(chosen.group->side_states.size()) +
                     " side states, so our Liberty does not give the slope of the bias's own state (design review C2)");

  // the jitter needs our Liberty of the cell at this corner
  const std::string liberty = options.lib_dir + "/sky130_fd_sc_" + library + "/" + corner.name + "/" + setup.cell + ".lib";
  if (!fs::exists(liberty))
    throw NoiseError(liberty + ": no Liberty of " + setup.cell + " at " + corner.name + ", which the jitter needs (fawave char --cells " +
                     base + " --library " + library + " --corner " + corner.name + " writes it)");

  std::string models = options.header_file.empty()
                           ? ".lib \"" + setup.setting.models + "\" " + corner.process + "\n.temp " + si(corner.temperature)
                           : ".include \"" + fs::absolute(options.header_file).string() + "\"";

  CellNetlist netlist = read_cell_netlist(setup.netlist, setup.cell);
  const std::string input = lower(chosen.pin), output = lower(setup.output);
  fs::path folder = run_folder(options.work_dir, setup.setting.run_setup.init);
  const std::string stem = setup.cell + "." + corner.name;

  // CELL SESSION: BIAS, OPERATING POINT, REFERENCE RUNS
  CellDeck deck;
  deck.cell = setup.cell;
  deck.corner = corner.name;
  deck.arc = report.arc;
  deck.models = models;
  deck.netlist = setup.netlist;
  deck.ports = setup.ports;
  for (const auto& [pin, volts] : setup.supplies) deck.sources += "v" + pin + " " + pin + " 0 " + si(volts) + "\n";
  for (const auto& [pin, high] : chosen.side) deck.sources += "v" + pin + " " + pin + " 0 " + (high ? si(vdd) : "0") + "\n";
  deck.input = chosen.pin;
  deck.output = setup.output;
  deck.vdd = vdd;
  deck.load = report.load_farads;
  deck.after = "* OPERATING POINT AT THE BIAS\n" + dump_lines(netlist);
  // ngspice's ac sweep steps its frequency by repeated multiplication and drifts from the noise grid
  // (9.9918 GHz for 10 GHz at 20 a decade), so the gain is compared at the ac's own frequencies, and the
  // input-referred point takes a one-point ac at exactly its noise-grid frequency
  const int centre_step = static_cast<int>(std::lround(options.points_per_decade * std::log10(std::sqrt(options.fmax / options.fmin))));
  const double centre = options.fmin * std::pow(10.0, static_cast<double>(centre_step) / options.points_per_decade);
  if (options.check)
    deck.after += "\n* REFERENCE RUNS\nac " + sweep(options) + "\nwrdata " + stem + ".ac.txt v(" + output + ")\n" +
                  "ac lin 1 " + si(centre) + " " + si(centre) + "\nwrdata " + stem + ".point.txt v(" + output + ")\n" +
                  "destroy all\nnoise v(" + output + ") v" + input + " " + sweep(options) + " 1\nsetplot noise1\nwrdata " +
                  stem + ".noise.txt all\nsetplot noise2\nprint onoise_total\n";
  std::string deck_path = (folder / (stem + ".sp")).string();
  spice::write_file(deck_path, render_cell_deck(deck, options.deck_dir + "/noise.sp"));
  auto cell_run = spice::run_session(deck_path, {});
  ++report.sessions;
  report.bias = read_bias(cell_run.values, vdd, cell_run.log);
  auto voltages = read_dump(spice::read_file(cell_run.log), cell_run.log, netlist);

  // DEVICE-LEVEL NOISE
  const auto [devices, analyses] = device_lines(netlist, voltages, sweep(options), stem);
  std::string devices_path = (folder / (stem + ".devices.sp")).string();
  spice::write_file(devices_path, spice::render(spice::read_file(options.deck_dir + "/noise_devices.sp"),
                                                {{"cell", setup.cell},
                                                 {"corner", corner.name},
                                                 {"models", models},
                                                 {"options", "reltol=1e-6 abstol=1e-15 vntol=1e-9"},
                                                 {"devices", devices},
                                                 {"analyses", analyses}},
                                                options.deck_dir + "/noise_devices.sp"));
  spice::run_session(devices_path, {});
  ++report.sessions;

  // SMALL-SIGNAL MODEL OF THE CELL
  Network network;
  for (const auto& port : netlist.ports) network.node(port);
  for (const auto& supply : setup.supplies) network.source("v" + supply.first, network.find(lower(supply.first)), 0);
  for (const auto& side : chosen.side) network.source("v" + side.first, network.find(lower(side.first)), 0);
  const int input_source = network.source("v" + chosen.pin, network.find(input), 0);
  std::vector<Stamped> stamped;
  for (const auto& t : netlist.transistors) stamped.push_back(stamp_transistor(network, t, ""));
  for (const auto& c : netlist.capacitors) network.capacitance(network.node(c.a), network.node(c.b), c.farads);
  network.capacitance(network.find(output), 0, report.load_farads);
  const SmallSignal model = network.build();

  // SOURCES
  std::vector<double> grid;
  std::vector<NoiseSource> sources;
  std::vector<size_t> owner;
  double worst_resistor = -1;
  for (size_t k = 0; k < netlist.transistors.size(); ++k) {
    const auto& t = netlist.transistors[k];
    const auto columns = read_columns((folder / (stem + ".device" + std::to_string(k) + ".txt")).string());
    if (grid.empty()) grid = frequencies_of(columns, options.fmin, options.fmax);
    const auto densities = device_densities(t, k, columns, grid);
    const auto cell_places = source_places(stamped[k]);
    const Stamped& own = stamped[k];
    const double m = t.value("m");

    // tnoimod 1 moves part of the channel thermal noise onto the source-side resistor, whose density
    // therefore comes from the device-level run with the channel's
    const std::string partitioned = stamped[k].reverse ? "rd" : "rs";
    std::map<std::string, double> resistor_conductance{{"rd", own.drain_conductance}, {"rs", own.source_conductance},
                                                       {"rbps", own.body_conductances[0]}, {"rbpd", own.body_conductances[1]},
                                                       {"rbpb", own.body_conductances[2]}, {"rbsb", own.body_conductances[3]},
                                                       {"rbdb", own.body_conductances[4]}};
    for (size_t p = 0; p < cell_places.size(); ++p) {
      const auto& place = cell_places[p];
      const std::string name = t.card + " " + place.name;
      const auto& density = densities.at(place.name);

      if (place.name == "id" || place.name == "1overf" || place.name == partitioned) {
        sources.push_back({name, place.from, place.to, on_grid(grid, density, name)});
        owner.push_back(k);
        continue;
      }

      // 4kT/R, with the device-level density as its second simulation at the top of the grid, where the
      // body network couples best
      const double conductance = resistor_conductance.at(place.name);
      if (!(conductance > 0)) continue;
      const double thermal = 4 * boltzmann * kelvin * m * conductance;
      const double error = std::fabs(density.back() / thermal - 1) * 100;
      if (error > worst_resistor) {
        worst_resistor = error;
        report.resistor_check_where = name + " at " + si(grid.back()) + " Hz: " + si(density.back()) + " against 4kT/R " +
                                      si(thermal) + " A^2/Hz";
      }
      sources.push_back({name, place.from, place.to, [thermal](double) { return thermal; }});
      owner.push_back(k);
    }

    // gate shot noise, 2q|I| from the operating point
    const std::pair<const char*, int> gate_currents[3] = {
        {"igs", stamped[k].source_prime}, {"igd", stamped[k].drain_prime}, {"igb", stamped[k].body_prime}};
    for (const auto& [quantity, other] : gate_currents) {
      double current = std::fabs(t.value(quantity));
      sources.push_back({t.card + " " + quantity, stamped[k].gate, other,
                         [value = 2 * electron_charge * current * m](double) { return value; }});
      owner.push_back(k);
    }
  }
  report.resistor_check_pct = worst_resistor;
  report.frequencies = grid;

  // SOLVE
  const auto result = adjoint_noise(model, sources, network.node_vector(network.find(output)), grid);
  report.density = result.total;
  report.gain = transfer(model, network.branch_vector(input_source), network.node_vector(network.find(output)), grid);
  report.input_referred = input_referred(result, report.gain);
  report.rms = std::sqrt(band_power(grid, report.density, options.fmin, options.fmax));
  for (size_t k = 0; k < netlist.transistors.size(); ++k) {
    DeviceNoise device;
    device.card = netlist.transistors[k].card;
    device.instance = netlist.transistors[k].instance;
    device.model = netlist.transistors[k].model;
    device.reverse = stamped[k].reverse;
    for (size_t f = 0; f < grid.size(); ++f) {
      double sum = 0;
      for (size_t s = 0; s < sources.size(); ++s)
        if (owner[s] == k) sum += result.shares[f][s];
      device.share.push_back(sum / result.total[f]);
    }
    report.devices.push_back(device);
  }

  // JITTER FROM OUR LIBERTY
  for (const auto* arc : chosen.arcs) {
    EdgeFigure edge;
    edge.output_edge = arc->output_edge;
    auto slope = ecsm_slope(liberty, setup.cell, setup.output, *chosen.group, arc->output_edge, report.slew, report.load, vdd);
    edge.slope = slope.volts_per_second;
    edge.slope_from = slope.where;
    edge.jitter = report.rms / edge.slope;
    report.edges.push_back(edge);
  }

  if (!options.check) return report;

  // REFERENCE: NGSPICE .AC, .NOISE AND A DIRECT TRANSIENT
  report.checked = true;
  const auto ac = read_columns((folder / (stem + ".ac.txt")).string());
  const auto ac_grid = ac.values("frequency");
  if (std::fabs(ac_grid.front() / options.fmin - 1) > 1e-9 || ac_grid.back() < options.fmax * 0.99)
    throw NoiseError(ac.file + ": the frequencies run from " + si(ac_grid.front()) + " to " + si(ac_grid.back()) + " Hz");
  const auto real = ac.values("v(" + output + ")"), imaginary = ac.values("v(" + output + ")", 1);
  for (size_t f = 0; f < ac_grid.size(); ++f) report.reference_gain.emplace_back(real[f], imaginary[f]);
  report.ac_frequencies = ac_grid;
  report.ac_gain = transfer(model, network.branch_vector(input_source), network.node_vector(network.find(output)), ac_grid);
  const auto noise = read_columns((folder / (stem + ".noise.txt")).string());
  same_grid(grid, noise.values("frequency"), noise.file);
  report.reference_density = noise.values("onoise_spectrum");

  // ngspice integrates its own output density over its whole sweep, which runs one point past fmax, so the
  // jitter check compares ours over the same span
  report.reference_rms = std::sqrt(value_of(cell_run.values, "onoise_total", cell_run.log));
  report.check_rms = std::sqrt(band_power(grid, report.density, grid.front(), grid.back()));
  for (auto& device : report.devices) {
    auto total = noise.values("onoise." + device.instance);
    for (size_t f = 0; f < grid.size(); ++f) device.reference_share.push_back(total[f] / report.reference_density[f]);
  }

  // figures
  auto [density_error, density_at] = worst_percent(report.density, report.reference_density);
  report.density_error_pct = density_error;
  report.density_where = si(grid[density_at]) + " Hz";
  report.share_error_pp = -1;
  for (const auto& device : report.devices)
    for (size_t f = 0; f < grid.size(); ++f) {
      double difference = std::fabs(device.share[f] - device.reference_share[f]) * 100;
      if (difference > report.share_error_pp) {
        report.share_error_pp = difference;
        report.share_where = device.card + " at " + si(grid[f]) + " Hz (" + si(device.share[f] * 100) + " % against " +
                             si(device.reference_share[f] * 100) + " %)";
      }
    }
  report.gain_error_pct = -1;
  for (size_t f = 0; f < ac_grid.size(); ++f) {
    if (!(std::abs(report.reference_gain[f]) > 0)) throw NoiseError(ac.file + ": zero gain at " + si(ac_grid[f]) + " Hz");
    double error = std::abs(report.ac_gain[f] - report.reference_gain[f]) / std::abs(report.reference_gain[f]) * 100;
    if (error > report.gain_error_pct) report.gain_error_pct = error, report.gain_where = si(ac_grid[f]) + " Hz";
  }
  const auto point = read_columns((folder / (stem + ".point.txt")).string());
  const auto point_grid = point.values("frequency");
  size_t middle = std::lower_bound(grid.begin(), grid.end(), centre * (1 - 1e-9)) - grid.begin();
  if (point_grid.size() != 1 || middle == grid.size() || std::fabs(grid[middle] / centre - 1) > 1e-9 ||
      std::fabs(point_grid.front() / centre - 1) > 1e-9)
    throw NoiseError(point.file + ": no point at " + si(centre) + " Hz on both the ac and the noise grids");
  const Complex point_gain(point.values("v(" + output + ")").front(), point.values("v(" + output + ")", 1).front());
  report.input_referred_frequency = grid[middle];
  report.input_referred_reference = report.density[middle] / std::norm(point_gain);
  report.input_referred_error_pct = std::fabs(report.input_referred[middle] / report.input_referred_reference - 1) * 100;

  // direct transient at the report's slew and load, the arc's own state
  characterise::Options direct = char_options;
  direct.work_dir = options.work_dir + "/transient";
  auto run = characterise::simulate_points(direct, {{report.slew, report.load}});
  const auto& fractions = characterise::ecsm_fractions();
  size_t at40 = std::find_if(fractions.begin(), fractions.end(), [](double x) { return std::fabs(x - 0.4) < 1e-9; }) - fractions.begin();
  size_t at60 = std::find_if(fractions.begin(), fractions.end(), [](double x) { return std::fabs(x - 0.6) < 1e-9; }) - fractions.begin();
  if (at40 == fractions.size() || at60 == fractions.size()) throw NoiseError("the ECSM fractions lack 0.4 or 0.6");
  report.jitter_bound_ratio = -1;
  for (auto& edge : report.edges) {
    const arcs::EdgeArc* arc = nullptr;
    size_t index = 0;
    for (size_t a = 0; a < run.arcs.size(); ++a)
      if (run.arcs[a].input == chosen.pin && run.arcs[a].side == chosen.side && run.arcs[a].output_edge == edge.output_edge)
        arc = &run.arcs[a], index = a;
    if (!arc) throw NoiseError(setup.cell + ": the direct run has no arc of " + report.arc);
    const auto& measured = run.results.at(index).at(0);
    double span = std::fabs(measured.ecsm.at(at60) - measured.ecsm.at(at40)) * header.time_scale;
    if (!(span > 0)) throw NoiseError(setup.cell + ": the direct run's 0.4 and 0.6 crossings coincide");
    edge.direct_slope = 0.2 * vdd / span;
    edge.reference_jitter = report.reference_rms / edge.direct_slope;
    edge.check_jitter = report.check_rms / edge.slope;
    double ratio = jitter_ratio(edge.check_jitter, edge.reference_jitter);
    if (ratio > report.jitter_bound_ratio) {
      report.jitter_bound_ratio = ratio;
      report.jitter_error_pct = std::fabs(edge.check_jitter / edge.reference_jitter - 1) * 100;
      report.jitter_error_fs = std::fabs(edge.check_jitter - edge.reference_jitter) * 1e15;
      report.jitter_where = std::string("output ") + arcs::edge_name(edge.output_edge);
    }
  }
  report.sessions += run.sessions;
  return report;
}

// REPORTS
namespace {

std::string context(const NoiseReport& r) {
  char text[600];
  std::snprintf(text, sizeof text,
                "cell %s at %s (%.3g V, %.4g C)\narc %s, bias %s = %.9f V puts the output at %.9f V after %d steps\n"
                "band %.6g to %.6g Hz, slew %.6g ns, load %.6g fF\n",
                r.cell.c_str(), r.corner.c_str(), r.vdd, r.temperature, r.arc.c_str(), r.pin.c_str(), r.bias.input,
                r.bias.output, r.bias.steps, r.fmin, r.fmax, r.slew_seconds * 1e9, r.load_farads * 1e15);
  return text;
}

}  // namespace

std::string format_report(const NoiseReport& r) {
  std::string text = context(r);
  char line[400];

  // per frequency
  text += "\n# frequency_hz output_v2_per_hz input_v2_per_hz gain";
  for (const auto& device : r.devices) text += " " + device.card + "_pct";
  text += "\n";
  for (size_t f = 0; f < r.frequencies.size(); ++f) {
    std::snprintf(line, sizeof line, "%.6e %.6e %.6e %.6g", r.frequencies[f], r.density[f], r.input_referred[f], std::abs(r.gain[f]));
    text += line;
    for (const auto& device : r.devices) {
      std::snprintf(line, sizeof line, " %.3f", device.share[f] * 100);
      text += line;
    }
    text += "\n";
  }

  // figures
  text += "\n" + context(r);
  std::snprintf(line, sizeof line, "rms_noise_v = %.6e\n", r.rms);
  text += line;
  for (const auto& edge : r.edges) {
    std::snprintf(line, sizeof line, "jitter_%s_s = %.6e\nslope_%s_v_per_s = %.6e\n", arcs::edge_name(edge.output_edge), edge.jitter,
                  arcs::edge_name(edge.output_edge), edge.slope);
    text += line;
  }
  std::snprintf(line, sizeof line, "resistor_check_pct = %.6g\n", r.resistor_check_pct);
  text += line;
  text += "# 4kT/R against the device-level run, worst: " + r.resistor_check_where + "\n";
  if (r.checked) {
    std::snprintf(line, sizeof line,
                  "density_error_pct = %.6g\nshare_error_pp = %.6g\ngain_error_pct = %.6g\njitter_error_ratio = %.6g\n"
                  "jitter_error_pct = %.6g\njitter_error_fs = %.6g\ninput_referred_error_pct = %.6g\n"
                  "reference_rms_noise_v = %.6e\ncheck_rms_noise_v = %.6e\n",
                  r.density_error_pct, r.share_error_pp, r.gain_error_pct, r.jitter_bound_ratio, r.jitter_error_pct,
                  r.jitter_error_fs, r.input_referred_error_pct, r.reference_rms, r.check_rms);
    text += line;
    text += "# worst density at " + r.density_where + ", share " + r.share_where + ", gain at " + r.gain_where + ", jitter " +
            r.jitter_where + " (RMS noise over " + si(r.frequencies.front()) + " to " + si(r.frequencies.back()) +
            " Hz, ngspice's own integral against ours), input-referred at " + si(r.input_referred_frequency) + " Hz\n";
  }
  return text;
}

std::string report_csv(const NoiseReport& r) {
  std::string text = "frequency_hz,output_v2_per_hz,input_v2_per_hz,gain_re,gain_im";
  for (const auto& device : r.devices) text += "," + device.card + "_share";
  if (r.checked) {
    text += ",reference_output_v2_per_hz";
    for (const auto& device : r.devices) text += "," + device.card + "_reference_share";
  }
  text += "\n";
  char cell[256];
  for (size_t f = 0; f < r.frequencies.size(); ++f) {
    std::snprintf(cell, sizeof cell, "%.9e,%.9e,%.9e,%.9e,%.9e", r.frequencies[f], r.density[f], r.input_referred[f],
                  r.gain[f].real(), r.gain[f].imag());
    text += cell;
    for (const auto& device : r.devices) {
      std::snprintf(cell, sizeof cell, ",%.6e", device.share[f]);
      text += cell;
    }
    if (r.checked) {
      std::snprintf(cell, sizeof cell, ",%.9e", r.reference_density[f]);
      text += cell;
      for (const auto& device : r.devices) {
        std::snprintf(cell, sizeof cell, ",%.6e", device.reference_share[f]);
        text += cell;
      }
    }
    text += "\n";
  }
  return text;
}

nlohmann::json report_json(const NoiseReport& r) {
  nlohmann::json devices = nlohmann::json::array();
  for (const auto& d : r.devices) devices.push_back({{"card", d.card}, {"instance", d.instance}, {"model", d.model}, {"reverse", d.reverse}});
  nlohmann::json edges = nlohmann::json::array();
  for (const auto& e : r.edges)
    edges.push_back({{"output_edge", arcs::edge_name(e.output_edge)}, {"slope_v_per_s", e.slope}, {"jitter_s", e.jitter},
                     {"slope_from", e.slope_from}, {"direct_slope_v_per_s", r.checked ? nlohmann::json(e.direct_slope) : nlohmann::json()},
                     {"reference_jitter_s", r.checked ? nlohmann::json(e.reference_jitter) : nlohmann::json()},
                     {"check_jitter_s", r.checked ? nlohmann::json(e.check_jitter) : nlohmann::json()}});
  nlohmann::json out{{"cell", r.cell}, {"library", r.library}, {"corner", r.corner}, {"vdd", r.vdd}, {"temperature", r.temperature},
                     {"pin", r.pin}, {"state", r.state}, {"arc", r.arc}, {"slew", r.slew}, {"load", r.load},
                     {"slew_s", r.slew_seconds}, {"load_f", r.load_farads}, {"fmin_hz", r.fmin}, {"fmax_hz", r.fmax},
                     {"bias", {{"input_v", r.bias.input}, {"output_v", r.bias.output}, {"steps", r.bias.steps}}},
                     {"rms_noise_v", r.rms}, {"edges", edges}, {"devices", devices},
                     {"resistor_check_pct", r.resistor_check_pct}, {"resistor_check_where", r.resistor_check_where},
                     {"sessions", r.sessions}, {"checked", r.checked}};
  if (r.checked)
    out["check"] = {{"density_error_pct", r.density_error_pct}, {"density_where", r.density_where},
                    {"share_error_pp", r.share_error_pp}, {"share_where", r.share_where},
                    {"gain_error_pct", r.gain_error_pct}, {"gain_where", r.gain_where},
                    {"jitter_error_ratio", r.jitter_bound_ratio}, {"jitter_error_pct", r.jitter_error_pct},
                    {"jitter_error_fs", r.jitter_error_fs}, {"jitter_where", r.jitter_where},
                    {"input_referred_error_pct", r.input_referred_error_pct},
                    {"input_referred_frequency_hz", r.input_referred_frequency}, {"reference_rms_noise_v", r.reference_rms},
                    {"check_rms_noise_v", r.check_rms}, {"check_band_hz", {r.frequencies.front(), r.frequencies.back()}}};
  return out;
}

}  // namespace fawave::noise
