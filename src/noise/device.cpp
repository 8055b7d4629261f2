#include "noise/device.h"

#include <cmath>

namespace fawave::noise {

// NETWORK
int Network::node(const std::string& name) {
  if (name == "0") return 0;
  auto found = numbers_.find(name);
  if (found != numbers_.end()) return found->second;
  names_.push_back(name);
  return numbers_[name] = node_count();
}

bool Network::has(const std::string& name) const { return name == "0" || numbers_.count(name); }

int Network::find(const std::string& name) const {
  if (name == "0") return 0;
  auto found = numbers_.find(name);
  if (found == numbers_.end()) throw NoiseError("the network has no node " + name);
  return found->second;
}

int Network::source(const std::string& name, int plus, int minus) {
  for (int n : {plus, minus})
    if (n < 0 || n > node_count()) throw NoiseError(name + ": node " + std::to_string(n) + " does not exist");
  sources_.emplace_back(plus, minus);
  source_names_.push_back(name);
  int number = static_cast<int>(sources_.size()) - 1;
  int branch = -1 - number;
  g(plus, branch, 1.0);
  g(minus, branch, -1.0);
  g(branch, plus, 1.0);
  g(branch, minus, -1.0);
  return number;
}

int Network::source_index(int source) const {
  if (source < 0 || source >= static_cast<int>(sources_.size())) throw NoiseError("no source " + std::to_string(source));
  return node_count() + source;
}

int Network::index(int key) const { return key > 0 ? key - 1 : node_count() + (-1 - key); }

void Network::g(int row, int column, double value) {
  if (row == 0 || column == 0 || value == 0) return;
  entries_.push_back({false, row, column, value});
}

void Network::c(int row, int column, double value) {
  if (row == 0 || column == 0 || value == 0) return;
  entries_.push_back({true, row, column, value});
}

void Network::conductance(int a, int b, double value) {
  g(a, a, value);
  g(b, b, value);
  g(a, b, -value);
  g(b, a, -value);
}

void Network::capacitance(int a, int b, double value) {
  c(a, a, value);
  c(b, b, value);
  c(a, b, -value);
  c(b, a, -value);
}

SmallSignal Network::build() const {
  std::vector<Eigen::Triplet<double>> conductances, capacitances;
  for (const auto& entry : entries_) {
    int row = index(entry.row), column = index(entry.column);
    if (row < 0 || row >= size() || column < 0 || column >= size())
      throw NoiseError("network entry outside its " + std::to_string(size()) + " unknowns");
    (entry.capacitive ? capacitances : conductances).emplace_back(row, column, entry.value);
  }
  SmallSignal model;
  model.node_count = node_count();
  model.conductance.resize(size(), size());
  model.capacitance.resize(size(), size());
  model.conductance.setFromTriplets(conductances.begin(), conductances.end());
  model.capacitance.setFromTriplets(capacitances.begin(), capacitances.end());
  return model;
}

Eigen::VectorXd Network::node_vector(int node) const {
  if (node < 1 || node > node_count()) throw NoiseError("no node " + std::to_string(node));
  Eigen::VectorXd vector = Eigen::VectorXd::Zero(size());
  vector[node - 1] = 1.0;
  return vector;
}

Eigen::VectorXd Network::branch_vector(int source) const {
  Eigen::VectorXd vector = Eigen::VectorXd::Zero(size());
  vector[source_index(source)] = 1.0;
  return vector;
}

// TRANSISTOR
const std::vector<std::string>& operating_quantities() {
  static const std::vector<std::string> quantities{
      "id",    "vgs",   "vds",   "vbs",   "gm",    "gds",   "gmbs",  "gbd",   "gbs",   "cgg",   "cgd",
      "cgs",   "cgb",   "cdg",   "cdd",   "cds",   "cdb",   "csg",   "csd",   "css",   "csb",   "cbg",
      "cbd",   "cbs",   "cbb",   "cgso",  "cgdo",  "cgbo",  "capbd", "capbs", "rbps",  "rbpd",  "rbpb",
      "rbsb",  "rbdb",  "nrd",   "nrs",   "m",     "isub",  "igidl", "igisl", "igs",   "igd",   "igb"};
  return quantities;
}

double Transistor::value(const std::string& quantity) const {
  auto found = values.find(quantity);
  if (found == values.end()) throw NoiseError(instance + ": no operating-point value " + quantity);
  return found->second;
}

Stamped stamp_transistor(Network& network, const Transistor& t, const std::string& prefix) {
  Stamped s;
  auto net = [&](const std::string& name) { return name == "0" ? 0 : network.node(prefix + name); };
  s.drain = net(t.drain);
  s.gate = net(t.gate);
  s.source = net(t.source);
  s.body = net(t.body);

  const double m = t.value("m");
  const double nrd = t.value("nrd"), nrs = t.value("nrs");
  if (!(m > 0)) throw NoiseError(t.instance + ": multiplier m = " + std::to_string(m));
  if (nrd < 0 || nrs < 0 || t.sheet_resistance < 0) throw NoiseError(t.instance + ": negative nrd, nrs or rsh");

  // DRAIN AND SOURCE RESISTORS
  // rdsmod 0 puts rsh nrd and rsh nrs outside the intrinsic device; a zero resistance has no node
  double rd = t.sheet_resistance * nrd, rs = t.sheet_resistance * nrs;
  s.drain_conductance = rd > 0 ? 1.0 / rd : 0.0;
  s.source_conductance = rs > 0 ? 1.0 / rs : 0.0;
  s.drain_prime = rd > 0 ? network.node(prefix + t.instance + "#dp") : s.drain;
  s.source_prime = rs > 0 ? network.node(prefix + t.instance + "#sp") : s.source;
  if (rd > 0) network.conductance(s.drain, s.drain_prime, m * s.drain_conductance);
  if (rs > 0) network.conductance(s.source, s.source_prime, m * s.source_conductance);

  // BODY NETWORK
  s.body_prime = network.node(prefix + t.instance + "#bp");
  s.drain_body = network.node(prefix + t.instance + "#db");
  s.source_body = network.node(prefix + t.instance + "#sb");
  const char* names[5] = {"rbps", "rbpd", "rbpb", "rbsb", "rbdb"};
  const int ends[5][2] = {{s.body_prime, s.source_body},
                          {s.body_prime, s.drain_body},
                          {s.body_prime, s.body},
                          {s.body, s.source_body},
                          {s.body, s.drain_body}};
  for (int k = 0; k < 5; ++k) {
    double r = t.value(names[k]);
    if (!(r > 0)) throw NoiseError(t.instance + ": body resistor " + names[k] + " = " + std::to_string(r));
    s.body_conductances[k] = 1.0 / r;
    network.conductance(ends[k][0], ends[k][1], m * s.body_conductances[k]);
  }

  // JUNCTIONS
  // with rbodymod 1 the drain and source junctions sit between the prime nodes and their body nodes
  network.conductance(s.drain_prime, s.drain_body, m * t.value("gbd"));
  network.conductance(s.source_prime, s.source_body, m * t.value("gbs"));
  network.capacitance(s.drain_prime, s.drain_body, m * t.value("capbd"));
  network.capacitance(s.source_prime, s.source_body, m * t.value("capbs"));

  // OVERLAP CAPACITANCES
  network.capacitance(s.gate, s.drain_prime, m * t.value("cgdo"));
  network.capacitance(s.gate, s.source_prime, m * t.value("cgso"));
  network.capacitance(s.gate, s.body_prime, m * t.value("cgbo"));

  // INTRINSIC DEVICE
  // Orientation: where vds < 0 ngspice evaluates the device with drain and source swapped, and gm, gds,
  // gmbs and the capacitance matrix are those of the swapped device.
  s.reverse = t.value("vds") < 0;
  const int d = s.reverse ? s.source_prime : s.drain_prime;
  const int src = s.reverse ? s.drain_prime : s.source_prime;
  const int g = s.gate, b = s.body_prime;

  // channel current from d to src and its partials
  const double gm = m * t.value("gm"), gds = m * t.value("gds"), gmbs = m * t.value("gmbs");
  network.g(d, g, gm);
  network.g(d, d, gds);
  network.g(d, b, gmbs);
  network.g(d, src, -(gm + gds + gmbs));
  network.g(src, g, -gm);
  network.g(src, d, -gds);
  network.g(src, b, -gmbs);
  network.g(src, src, gm + gds + gmbs);

  // charge partials of the gate, drain and body rows; the source row closes each column
  const double cgg = t.value("cgg"), cgd = t.value("cgd"), cgs = t.value("cgs");
  const double cdg = t.value("cdg"), cdd = t.value("cdd"), cds = t.value("cds");
  const double cbg = t.value("cbg"), cbd = t.value("cbd"), cbs = t.value("cbs");
  const double rows[3][3] = {{cgg, cgd, cgs}, {cdg, cdd, cds}, {cbg, cbd, cbs}};
  const int row_nodes[3] = {g, d, b};
  const int column_nodes[4] = {g, d, src, b};
  double matrix[4][4];
  for (int r = 0; r < 3; ++r) {
    matrix[r][0] = rows[r][0];
    matrix[r][1] = rows[r][1];
    matrix[r][2] = rows[r][2];
    matrix[r][3] = -(rows[r][0] + rows[r][1] + rows[r][2]);
  }
  for (int column = 0; column < 4; ++column) matrix[3][column] = -(matrix[0][column] + matrix[1][column] + matrix[2][column]);
  const int all_rows[4] = {row_nodes[0], row_nodes[1], row_nodes[2], src};
  for (int r = 0; r < 4; ++r)
    for (int column = 0; column < 4; ++column)
      network.c(all_rows[r], column_nodes[column], m * matrix[r][column]);
  return s;
}

std::vector<SourcePlace> source_places(const Stamped& s) {
  return {{"rd", s.drain_prime, s.drain},
          {"rs", s.source_prime, s.source},
          {"rbps", s.body_prime, s.source_body},
          {"rbpd", s.body_prime, s.drain_body},
          {"rbpb", s.body_prime, s.body},
          {"rbsb", s.body, s.source_body},
          {"rbdb", s.body, s.drain_body},
          {"id", s.drain_prime, s.source_prime},
          {"1overf", s.drain_prime, s.source_prime}};
}

}  // namespace fawave::noise
