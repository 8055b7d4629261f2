#include "noise/solver.h"

#include <Eigen/SparseLU>
#include <cmath>

namespace fawave::noise {

namespace {

using Complex = std::complex<double>;
using ComplexVector = Eigen::VectorXcd;
using ComplexLU = Eigen::SparseLU<ComplexMatrix>;

void check_inputs(const SmallSignal& model, const std::vector<NoiseSource>& sources, const Eigen::VectorXd& output,
                  const std::vector<double>& frequencies) {
  auto size = model.conductance.rows();
  if (model.conductance.cols() != size || model.capacitance.rows() != size || model.capacitance.cols() != size)
    throw NoiseError("G and C must be square and of one size");
  if (output.size() != size)
    throw NoiseError("output vector has " + std::to_string(output.size()) + " entries, the matrix " + std::to_string(size));
  if (model.node_count < 1 || model.node_count > size)
    throw NoiseError("the model has " + std::to_string(model.node_count) + " nodes among " + std::to_string(size) + " unknowns");
  for (const auto& source : sources)
    if (source.from < 0 || source.from > model.node_count || source.to < 0 || source.to > model.node_count ||
        !source.density)
      throw NoiseError(source.name + ": node out of range or no density");
  for (double frequency : frequencies)
    if (!(frequency > 0) || !std::isfinite(frequency))
      throw NoiseError("frequency " + std::to_string(frequency) + " Hz: noise needs a positive frequency");
}

// the pattern of G + j w C is the same at every frequency, so it is ordered once
void factor(ComplexLU& lu, const ComplexMatrix& matrix, double frequency, bool* ordered) {
  if (!*ordered) {
    lu.analyzePattern(matrix);
    *ordered = true;
  }
  lu.factorize(matrix);
  if (lu.info() != Eigen::Success)
    throw NoiseError("singular MNA matrix at " + std::to_string(frequency) + " Hz: " + lu.lastErrorMessage());
}

double density_at(const NoiseSource& source, double frequency) {
  double density = source.density(frequency);
  if (!std::isfinite(density) || density < 0)
    throw NoiseError(source.name + ": density " + std::to_string(density) + " at " + std::to_string(frequency) + " Hz");
  return density;
}

Complex at(const ComplexVector& vector, int node) { return node ? vector[node - 1] : Complex(0); }

NoiseResult start(const std::vector<NoiseSource>& sources, const std::vector<double>& frequencies) {
  NoiseResult result;
  result.frequencies = frequencies;
  for (const auto& source : sources) result.names.push_back(source.name);
  return result;
}

}  // namespace

ComplexMatrix admittance(const SmallSignal& model, double frequency) {
  double omega = 2 * M_PI * frequency;
  ComplexMatrix conductance = model.conductance.cast<Complex>();
  ComplexMatrix capacitance = model.capacitance.cast<Complex>();
  return conductance + Complex(0, omega) * capacitance;
}

NoiseResult adjoint_noise(const SmallSignal& model, const std::vector<NoiseSource>& sources,
                          const Eigen::VectorXd& output, const std::vector<double>& frequencies) {
  check_inputs(model, sources, output, frequencies);
  NoiseResult result = start(sources, frequencies);
  ComplexVector right = output.cast<Complex>();
  ComplexLU lu;
  bool ordered = false;

  for (double frequency : frequencies) {
    // the plain transpose: with controlled sources Y is not symmetric, and its conjugate is not the adjoint network
    ComplexMatrix adjoint = admittance(model, frequency).transpose();
    factor(lu, adjoint, frequency, &ordered);
    ComplexVector response = lu.solve(right);

    std::vector<double> shares;
    double total = 0;
    for (const auto& source : sources) {
      double share = std::norm(at(response, source.to) - at(response, source.from)) * density_at(source, frequency);
      shares.push_back(share);
      total += share;
    }
    result.total.push_back(total);
    result.shares.push_back(std::move(shares));
  }
  return result;
}

NoiseResult direct_noise(const SmallSignal& model, const std::vector<NoiseSource>& sources,
                         const Eigen::VectorXd& output, const std::vector<double>& frequencies) {
  check_inputs(model, sources, output, frequencies);
  NoiseResult result = start(sources, frequencies);
  ComplexVector weights = output.cast<Complex>();
  ComplexVector injection = ComplexVector::Zero(output.size());
  ComplexLU lu;
  bool ordered = false;

  for (double frequency : frequencies) {
    factor(lu, admittance(model, frequency), frequency, &ordered);
    std::vector<double> shares;
    double total = 0;
    for (const auto& source : sources) {
      injection.setZero();
      if (source.from) injection[source.from - 1] -= 1.0;
      if (source.to) injection[source.to - 1] += 1.0;
      ComplexVector response = lu.solve(injection);
      double share = std::norm(weights.cwiseProduct(response).sum()) * density_at(source, frequency);
      shares.push_back(share);
      total += share;
    }
    result.total.push_back(total);
    result.shares.push_back(std::move(shares));
  }
  return result;
}

std::vector<std::complex<double>> transfer(const SmallSignal& model, const Eigen::VectorXd& excitation,
                                           const Eigen::VectorXd& output, const std::vector<double>& frequencies) {
  check_inputs(model, {}, output, frequencies);
  if (excitation.size() != output.size()) throw NoiseError("excitation and output vectors differ in size");
  if (excitation.isZero(0)) throw NoiseError("no AC source: the excitation is zero");
  ComplexVector right = excitation.cast<Complex>();
  ComplexVector weights = output.cast<Complex>();
  ComplexLU lu;
  bool ordered = false;
  std::vector<std::complex<double>> gains;
  for (double frequency : frequencies) {
    factor(lu, admittance(model, frequency), frequency, &ordered);
    ComplexVector response = lu.solve(right);
    gains.push_back(weights.cwiseProduct(response).sum());
  }
  return gains;
}

std::vector<double> input_referred(const NoiseResult& result, const std::vector<std::complex<double>>& gain) {
  if (gain.size() != result.total.size())
    throw NoiseError("input-referred density: " + std::to_string(gain.size()) + " gains for " +
                     std::to_string(result.total.size()) + " frequencies");
  std::vector<double> referred;
  for (size_t index = 0; index < gain.size(); ++index) {
    double power_gain = std::norm(gain[index]);
    if (!(power_gain > 0)) throw NoiseError("input-referred density: zero gain at " + std::to_string(result.frequencies[index]) + " Hz");
    referred.push_back(result.total[index] / power_gain);
  }
  return referred;
}

size_t largest_share(const NoiseResult& result, size_t frequency_index) {
  if (frequency_index >= result.shares.size()) throw NoiseError("largest share: no such frequency");
  const auto& shares = result.shares[frequency_index];
  if (shares.empty()) throw NoiseError("largest share: no noise sources");
  size_t largest = 0;
  for (size_t index = 1; index < shares.size(); ++index)
    if (shares[index] > shares[largest]) largest = index;
  return largest;
}

}  // namespace fawave::noise
