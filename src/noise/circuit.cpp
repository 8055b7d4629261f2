#include "noise/circuit.h"

#include <Eigen/SparseLU>
#include <algorithm>
#include <cmath>

namespace fawave::noise {

namespace {

using Triplets = std::vector<Eigen::Triplet<double>>;

// Shichman-Hodges with the drain at or above the source
void forward(const Level1& device, double vgs, double vds, double* current, double* output_conductance,
             double* transconductance) {
  double overdrive = vgs - device.threshold;
  *current = *output_conductance = *transconductance = 0;
  if (overdrive <= 0) return;
  double modulation = 1 + device.lambda * vds;
  if (vds < overdrive) {
    double area = overdrive * vds - 0.5 * vds * vds;
    *current = device.k * area * modulation;
    *output_conductance = device.k * (overdrive - vds) * modulation + device.k * area * device.lambda;
    *transconductance = device.k * vds * modulation;
  } else {
    *current = 0.5 * device.k * overdrive * overdrive * modulation;
    *output_conductance = 0.5 * device.k * overdrive * overdrive * device.lambda;
    *transconductance = device.k * overdrive * modulation;
  }
}

// junction current with the exponential continued as a straight line above 40 nVt, so Newton cannot overflow
void junction_current(const Junction& junction, double thermal_voltage, double voltage, double* current,
                      double* conductance) {
  double scale = junction.emission * thermal_voltage;
  double knee = 40 * scale;
  if (voltage <= knee) {
    double growth = std::exp(voltage / scale);
    *current = junction.saturation_current * (growth - 1);
    *conductance = junction.saturation_current * growth / scale;
  } else {
    double growth = std::exp(40.0);
    *current = junction.saturation_current * (growth * (1 + (voltage - knee) / scale) - 1);
    *conductance = junction.saturation_current * growth / scale;
  }
}

}  // namespace

MosfetState level1(const Level1& device, double drain, double gate, double source) {
  MosfetState state;
  if (device.p_channel) {
    Level1 mirror = device;
    mirror.p_channel = false;
    state = level1(mirror, -drain, -gate, -source);
    state.current = -state.current;
    return state;
  }
  if (drain < source) {
    MosfetState swapped = level1(device, source, gate, drain);
    state.current = -swapped.current;
    state.d_drain = -swapped.d_source;
    state.d_gate = -swapped.d_gate;
    state.d_source = -swapped.d_drain;
    state.transconductance = swapped.transconductance;
    return state;
  }
  double output_conductance = 0;
  forward(device, gate - source, drain - source, &state.current, &output_conductance, &state.transconductance);
  state.d_drain = output_conductance;
  state.d_gate = state.transconductance;
  state.d_source = -output_conductance - state.transconductance;
  return state;
}

Circuit::Circuit(double temperature_kelvin) : temperature_(temperature_kelvin) {
  if (!(temperature_kelvin > 0) || !std::isfinite(temperature_kelvin))
    throw NoiseError("temperature must be above 0 K, not " + std::to_string(temperature_kelvin));
}

int Circuit::node(const std::string& name) {
  if (name.empty()) throw NoiseError("empty node name");
  std::string lower = name;
  std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
  if (lower == "0" || lower == "gnd") return 0;
  auto found = nodes_.find(lower);
  if (found != nodes_.end()) return found->second;
  node_names_.push_back(lower);
  return nodes_[lower] = node_count();
}

int Circuit::find_node(const std::string& name) const {
  std::string lower = name;
  std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
  if (lower == "0" || lower == "gnd") return 0;
  auto found = nodes_.find(lower);
  if (found == nodes_.end()) throw NoiseError("no node named '" + name + "'");
  return found->second;
}

void Circuit::check_node(int node, const std::string& name) const {
  if (node < 0 || node > node_count())
    throw NoiseError(name + ": node " + std::to_string(node) + " does not exist (" + std::to_string(node_count()) + " nodes)");
}

void Circuit::add(Element element) {
  if (element.name.empty()) throw NoiseError("element without a name");
  if (by_name_.count(element.name)) throw NoiseError(element.name + ": name used twice");
  for (int node : element.nodes) check_node(node, element.name);
  if (!std::isfinite(element.value) || !std::isfinite(element.ac)) throw NoiseError(element.name + ": value is not finite");
  if (element.kind == 'V' || element.kind == 'L') element.branch = branch_count_++;
  by_name_[element.name] = elements_.size();
  elements_.push_back(std::move(element));
}

void Circuit::resistor(const std::string& name, int a, int b, double ohms, bool noisy) {
  if (!(ohms > 0)) throw NoiseError(name + ": resistance must be positive");
  Element element{'R', name, {a, b}, 1.0 / ohms};
  element.noisy = noisy;
  add(element);
}

void Circuit::capacitor(const std::string& name, int a, int b, double farads) {
  if (farads < 0) throw NoiseError(name + ": capacitance must not be negative");
  add({'C', name, {a, b}, farads});
}

void Circuit::inductor(const std::string& name, int a, int b, double henries) {
  if (!(henries > 0)) throw NoiseError(name + ": inductance must be positive");
  add({'L', name, {a, b}, henries});
}

void Circuit::voltage_source(const std::string& name, int plus, int minus, double dc, double ac) {
  add({'V', name, {plus, minus}, dc, ac});
}

void Circuit::current_source(const std::string& name, int from, int to, double dc, double ac) {
  add({'I', name, {from, to}, dc, ac});
}

void Circuit::vccs(const std::string& name, int from, int to, int control_plus, int control_minus,
                   double transconductance) {
  add({'G', name, {from, to, control_plus, control_minus}, transconductance});
}

void Circuit::diode(const std::string& name, int anode, int cathode, const Junction& junction) {
  if (!(junction.saturation_current > 0) || !(junction.emission > 0))
    throw NoiseError(name + ": saturation current and emission coefficient must be positive");
  Element element{'D', name, {anode, cathode}};
  element.junction = junction;
  add(element);
}

void Circuit::mosfet(const std::string& name, int drain, int gate, int source, const Level1& device) {
  if (!(device.k > 0) || device.lambda < 0 || !(device.cox_l2 > 0))
    throw NoiseError(name + ": k and Cox Leff^2 must be positive and lambda not negative");
  Element element{'M', name, {drain, gate, source}};
  element.device = device;
  add(element);
}

void Circuit::evaluate(const Eigen::VectorXd& x, Eigen::VectorXd* residual, Triplets* jacobian,
                       Triplets* capacitance) const {
  auto voltage = [&](int node) { return node ? x[node - 1] : 0.0; };

  // current leaving `from` and entering `to`, with its partials in the node voltages
  auto branch = [&](int from, int to, double current, std::initializer_list<std::pair<int, double>> partials) {
    for (auto [row, sign] : {std::pair<int, double>{from, 1.0}, {to, -1.0}}) {
      if (!row) continue;
      if (residual) (*residual)[row - 1] += sign * current;
      if (jacobian)
        for (auto [column, partial] : partials)
          if (column && partial != 0) jacobian->emplace_back(row - 1, column - 1, sign * partial);
    }
  };

  double thermal_voltage = boltzmann * temperature_ / electron_charge;
  for (const auto& element : elements_) {
    const auto& n = element.nodes;
    switch (element.kind) {
      case 'R':
        branch(n[0], n[1], element.value * (voltage(n[0]) - voltage(n[1])), {{n[0], element.value}, {n[1], -element.value}});
        break;
      case 'C':
        if (capacitance)
          for (auto [row, sign] : {std::pair<int, double>{n[0], 1.0}, {n[1], -1.0}}) {
            if (!row) continue;
            if (n[0]) capacitance->emplace_back(row - 1, n[0] - 1, sign * element.value);
            if (n[1]) capacitance->emplace_back(row - 1, n[1] - 1, -sign * element.value);
          }
        break;
      case 'V':
      case 'L': {
        int index = node_count() + element.branch;
        for (auto [row, sign] : {std::pair<int, double>{n[0], 1.0}, {n[1], -1.0}}) {
          if (!row) continue;
          if (residual) (*residual)[row - 1] += sign * x[index];
          if (jacobian) {
            jacobian->emplace_back(row - 1, index, sign);
            jacobian->emplace_back(index, row - 1, sign);
          }
        }
        if (residual) (*residual)[index] += voltage(n[0]) - voltage(n[1]);
        if (element.kind == 'L' && capacitance) capacitance->emplace_back(index, index, -element.value);
        break;
      }
      case 'G': {
        double g = element.value;
        branch(n[0], n[1], g * (voltage(n[2]) - voltage(n[3])), {{n[2], g}, {n[3], -g}});
        break;
      }
      case 'D': {
        double current = 0, conductance = 0;
        junction_current(element.junction, thermal_voltage, voltage(n[0]) - voltage(n[1]), &current, &conductance);
        branch(n[0], n[1], current, {{n[0], conductance}, {n[1], -conductance}});
        break;
      }
      case 'M': {
        auto state = level1(element.device, voltage(n[0]), voltage(n[1]), voltage(n[2]));
        branch(n[0], n[2], state.current, {{n[0], state.d_drain}, {n[1], state.d_gate}, {n[2], state.d_source}});
        break;
      }
      default:
        break;
    }
  }
}

Eigen::VectorXd Circuit::operating_point(int max_iterations, double tolerance) const {
  int unknowns = size();
  if (unknowns == 0) throw NoiseError("the circuit has no nodes");

  Eigen::VectorXd sources = Eigen::VectorXd::Zero(unknowns);
  for (const auto& element : elements_) {
    if (element.kind == 'V') sources[node_count() + element.branch] += element.value;
    if (element.kind == 'I') {
      if (element.nodes[0]) sources[element.nodes[0] - 1] -= element.value;
      if (element.nodes[1]) sources[element.nodes[1] - 1] += element.value;
    }
  }

  Eigen::VectorXd x = Eigen::VectorXd::Zero(unknowns);
  for (int iteration = 0; iteration < max_iterations; ++iteration) {
    Eigen::VectorXd residual = Eigen::VectorXd::Zero(unknowns);
    Triplets triplets;
    evaluate(x, &residual, &triplets, nullptr);
    Eigen::SparseMatrix<double> jacobian(unknowns, unknowns);
    jacobian.setFromTriplets(triplets.begin(), triplets.end());

    Eigen::SparseLU<Eigen::SparseMatrix<double>> lu;
    lu.compute(jacobian);
    if (lu.info() != Eigen::Success)
      throw NoiseError("singular matrix at the operating point (a node with no DC path to ground, or a loop of voltage "
                       "sources and inductors): " + lu.lastErrorMessage());
    Eigen::VectorXd step = lu.solve(sources - residual);
    if (!step.allFinite()) throw NoiseError("operating point: the Newton step is not finite");

    double largest = node_count() ? step.head(node_count()).cwiseAbs().maxCoeff() : 0.0;
    double scale = largest > 0.1 ? 0.1 / largest : 1.0;
    x += scale * step;
    if (scale == 1.0 && step.cwiseAbs().maxCoeff() <= tolerance * (1 + x.cwiseAbs().maxCoeff())) return x;
  }
  throw NoiseError("operating point not found in " + std::to_string(max_iterations) + " Newton iterations");
}

SmallSignal Circuit::linearise(const Eigen::VectorXd& solution) const {
  if (solution.size() != size()) throw NoiseError("operating point has the wrong size");
  Triplets conductance, capacitance;
  evaluate(solution, nullptr, &conductance, &capacitance);
  SmallSignal model;
  model.node_count = node_count();
  model.conductance.resize(size(), size());
  model.capacitance.resize(size(), size());
  model.conductance.setFromTriplets(conductance.begin(), conductance.end());
  model.capacitance.setFromTriplets(capacitance.begin(), capacitance.end());
  return model;
}

std::vector<NoiseSource> Circuit::noise_sources(const Eigen::VectorXd& solution) const {
  if (solution.size() != size()) throw NoiseError("operating point has the wrong size");
  auto voltage = [&](int node) { return node ? solution[node - 1] : 0.0; };
  double kt = boltzmann * temperature_;
  double thermal_voltage = kt / electron_charge;

  std::vector<NoiseSource> sources;
  for (const auto& element : elements_) {
    const auto& n = element.nodes;
    if (element.kind == 'R' && element.noisy) {
      double density = 4 * kt * element.value;
      sources.push_back({element.name + " thermal", n[0], n[1], [density](double) { return density; }});
    } else if (element.kind == 'D') {
      double current = 0, conductance = 0;
      junction_current(element.junction, thermal_voltage, voltage(n[0]) - voltage(n[1]), &current, &conductance);
      double shot = 2 * electron_charge * std::fabs(current);
      sources.push_back({element.name + " shot", n[0], n[1], [shot](double) { return shot; }});
      if (element.junction.kf > 0) {
        double flicker = element.junction.kf * std::pow(std::fabs(current), element.junction.af);
        sources.push_back({element.name + " flicker", n[0], n[1], [flicker](double f) { return flicker / f; }});
      }
    } else if (element.kind == 'M') {
      auto state = level1(element.device, voltage(n[0]), voltage(n[1]), voltage(n[2]));
      double channel = 8.0 / 3.0 * kt * std::fabs(state.transconductance);
      sources.push_back({element.name + " thermal", n[0], n[2], [channel](double) { return channel; }});
      if (element.device.kf > 0) {
        double flicker =
            element.device.kf * std::pow(std::fabs(state.current), element.device.af) / element.device.cox_l2;
        sources.push_back({element.name + " flicker", n[0], n[2], [flicker](double f) { return flicker / f; }});
      }
    }
  }
  return sources;
}

Eigen::VectorXd Circuit::ac_excitation() const {
  Eigen::VectorXd excitation = Eigen::VectorXd::Zero(size());
  for (const auto& element : elements_) {
    if (element.kind == 'V') excitation[node_count() + element.branch] += element.ac;
    if (element.kind == 'I') {
      if (element.nodes[0]) excitation[element.nodes[0] - 1] -= element.ac;
      if (element.nodes[1]) excitation[element.nodes[1] - 1] += element.ac;
    }
  }
  return excitation;
}

Eigen::VectorXd Circuit::node_output(int node) const {
  check_node(node, "output");
  if (node == 0) throw NoiseError("output: ground is not an output");
  Eigen::VectorXd output = Eigen::VectorXd::Zero(size());
  output[node - 1] = 1;
  return output;
}

}  // namespace fawave::noise
