#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include <Eigen/Core>
#include <Eigen/SparseCore>

#include "noise/circuit.h"

namespace fawave::noise {

// LINEAR NETWORK
// MNA unknowns are the node voltages (node n at index n - 1, node 0 is ground) followed by the branch
// currents of the voltage sources. Every source here is an AC ground or an AC input, so a branch holds
// its two nodes at the source's AC value.
class Network {
 public:
  int node(const std::string& name);             // "0" is ground; a new name gets the next number
  int find(const std::string& name) const;       // throws on a name the network does not have
  bool has(const std::string& name) const;
  int source(const std::string& name, int plus, int minus);  // returns the source's number, from 0
  int source_index(int source) const;            // unknown of its branch current
  int node_count() const { return static_cast<int>(names_.size()); }
  int size() const { return node_count() + static_cast<int>(sources_.size()); }
  const std::vector<std::string>& node_names() const { return names_; }

  // entries of G and C, by node number; row or column 0 is dropped
  void g(int row, int column, double value);
  void c(int row, int column, double value);
  void conductance(int a, int b, double value);  // two-terminal element
  void capacitance(int a, int b, double value);

  SmallSignal build() const;
  Eigen::VectorXd node_vector(int node) const;   // 1 at the node's voltage
  // 1 at the source's branch: as an output it selects the branch current, as an excitation it puts 1 V
  // AC on the source
  Eigen::VectorXd branch_vector(int source) const;

 private:
  struct Entry {
    bool capacitive;
    int row, column;                             // node numbers, or -1 - source for a branch
    double value;
  };
  int index(int key) const;
  std::vector<std::string> names_;
  std::map<std::string, int> numbers_;
  std::vector<std::pair<int, int>> sources_;
  std::vector<std::string> source_names_;
  std::vector<Entry> entries_;
};

// ONE BSIM4 INSTANCE AT ITS OPERATING POINT
// the instance quantities that the dump prints for every transistor, in ngspice's names
const std::vector<std::string>& operating_quantities();

struct Transistor {
  std::string card;                              // X1, as the cell netlist names it
  std::string instance;                          // m.xdut.x1.msky130_fd_pr__nfet_01v8
  std::string model;                             // sky130_fd_pr__nfet_01v8
  std::string drain, gate, source, body;         // cell nets
  std::string parameters;                        // w= l= ad= ... as the card gives them
  std::map<std::string, double> values;          // operating_quantities() as printed
  double sheet_resistance = 0;                   // rsh of its model, ohm
  double value(const std::string& quantity) const;  // throws naming the instance
};

// node numbers of one stamped transistor
struct Stamped {
  int drain = 0, gate = 0, source = 0, body = 0;            // external
  int drain_prime = 0, source_prime = 0;                    // behind the drain and source resistors
  int body_prime = 0, drain_body = 0, source_body = 0;      // body network of rbodymod 1
  bool reverse = false;                                     // source and drain swapped (vds < 0)
  double drain_conductance = 0, source_conductance = 0;     // 1 / (rsh nrd), 1 / (rsh nrs)
  double body_conductances[5] = {0, 0, 0, 0, 0};            // rbps rbpd rbpb rbsb rbdb
};

// Stamps one transistor into G and C at its operating point, with its drain and source resistors from
// rsh, nrd and nrs and the three body nodes and five body resistors of rbodymod 1, each internal node
// named INSTANCE#dp and so on. The intrinsic capacitance matrix and gm, gds and gmbs are taken in the
// device's own orientation, which swaps drain and source where vds is negative; the overlap and junction
// capacitances stay with the physical drain and source. Impact ionisation and GIDL are left out, because
// the operating point prints no conductance of either (nfet_01v8 at Vgs = Vds = 0.9 V: isub 1.1e-8 of id,
// igidl 0); gate current is 0, as igcmod and igbmod are 0.
Stamped stamp_transistor(Network& network, const Transistor& transistor, const std::string& prefix);

// the noise sources of ngspice's BSIM4 instance and the node pair each one drives, ngspice's names
struct SourcePlace {
  std::string name;                              // rd rs rbps rbpd rbpb rbsb rbdb id 1overf
  int from = 0, to = 0;
};
std::vector<SourcePlace> source_places(const Stamped& stamped);

}  // namespace fawave::noise
