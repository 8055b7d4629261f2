#pragma once

#include <Eigen/Core>
#include <Eigen/SparseCore>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace fawave::noise {

constexpr double boltzmann = 1.380649e-23;         // J/K
constexpr double electron_charge = 1.602176634e-19;  // C

struct NoiseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// one-sided density (A^2/Hz) of a current that leaves node `from` and enters node `to`
struct NoiseSource {
  std::string name;  // element and kind, "RD thermal"
  int from = 0;
  int to = 0;
  std::function<double(double)> density;  // of frequency in Hz
};

// Shichman-Hodges device without body effect
struct Level1 {
  bool p_channel = false;
  double k = 0;          // KP W / Leff, A/V^2
  double threshold = 0;  // magnitude of VTO, V
  double lambda = 0;     // 1/V
  double kf = 0;
  double af = 1;
  double cox_l2 = 1;  // Cox Leff^2, F
};

struct Junction {
  double saturation_current = 1e-14;  // A
  double emission = 1;
  double kf = 0;
  double af = 1;
};

struct SmallSignal {
  int node_count = 0;                       // node voltages come first among the unknowns
  Eigen::SparseMatrix<double> conductance;  // G = df/dx
  Eigen::SparseMatrix<double> capacitance;  // C = dq/dx
};

// MNA unknowns are the node voltages (node n at index n - 1, node 0 is ground) followed by
// the branch currents of voltage sources and inductors, in the order they were added
class Circuit {
 public:
  explicit Circuit(double temperature_kelvin = 300.0);

  int node(const std::string& name);  // "0" and "gnd" are ground; new names get the next number
  int find_node(const std::string& name) const;  // throws on a name the circuit does not have
  int node_count() const { return static_cast<int>(node_names_.size()); }
  int size() const { return node_count() + branch_count_; }
  double temperature() const { return temperature_; }

  void resistor(const std::string& name, int a, int b, double ohms, bool noisy = true);
  void capacitor(const std::string& name, int a, int b, double farads);
  void inductor(const std::string& name, int a, int b, double henries);
  void voltage_source(const std::string& name, int plus, int minus, double dc, double ac = 0);
  void current_source(const std::string& name, int from, int to, double dc, double ac = 0);  // noiseless
  void vccs(const std::string& name, int from, int to, int control_plus, int control_minus,
            double transconductance);  // noiseless
  void diode(const std::string& name, int anode, int cathode, const Junction& junction);
  void mosfet(const std::string& name, int drain, int gate, int source, const Level1& device);

  // Newton on f(x) = u at DC; node voltage steps are cut to 0.1 V
  Eigen::VectorXd operating_point(int max_iterations = 200, double tolerance = 1e-12) const;
  SmallSignal linearise(const Eigen::VectorXd& solution) const;
  std::vector<NoiseSource> noise_sources(const Eigen::VectorXd& solution) const;
  Eigen::VectorXd ac_excitation() const;  // right side of the AC magnitudes of the sources
  Eigen::VectorXd node_output(int node) const;

 private:
  struct Element {
    Element(char kind, std::string name, std::vector<int> nodes, double value = 0, double ac = 0)
        : kind(kind), name(std::move(name)), nodes(std::move(nodes)), value(value), ac(ac) {}
    char kind;
    std::string name;
    std::vector<int> nodes;
    double value = 0;
    double ac = 0;
    bool noisy = true;
    int branch = -1;
    Level1 device;
    Junction junction;
  };

  void evaluate(const Eigen::VectorXd& x, Eigen::VectorXd* residual, std::vector<Eigen::Triplet<double>>* jacobian,
                std::vector<Eigen::Triplet<double>>* capacitance) const;
  void add(Element element);
  void check_node(int node, const std::string& name) const;

  double temperature_;
  std::vector<std::string> node_names_;
  std::map<std::string, int> nodes_;
  std::vector<Element> elements_;
  std::map<std::string, size_t> by_name_;
  int branch_count_ = 0;
};

// drain current from drain to source and its partials in the drain, gate and source voltages;
// transconductance is the magnitude of d I / d Vgs in the device's own orientation
struct MosfetState {
  double current = 0;
  double d_drain = 0;
  double d_gate = 0;
  double d_source = 0;
  double transconductance = 0;
};
MosfetState level1(const Level1& device, double drain, double gate, double source);

}  // namespace fawave::noise
