#pragma once

#include <complex>
#include <string>
#include <vector>

#include "noise/circuit.h"

namespace fawave::noise {

struct NoiseResult {
  std::vector<double> frequencies;           // Hz
  std::vector<std::string> names;            // one a source
  std::vector<double> total;                 // output density a frequency, V^2/Hz for a voltage output
  std::vector<std::vector<double>> shares;   // [frequency][source], summing to total
};

using ComplexMatrix = Eigen::SparseMatrix<std::complex<double>>;

ComplexMatrix admittance(const SmallSignal& model, double frequency);  // G + j 2 pi f C

// one factorisation of Y^T and one solve a frequency
NoiseResult adjoint_noise(const SmallSignal& model, const std::vector<NoiseSource>& sources,
                          const Eigen::VectorXd& output, const std::vector<double>& frequencies);

// reference: one forward solve with the factors of Y for every source
NoiseResult direct_noise(const SmallSignal& model, const std::vector<NoiseSource>& sources,
                         const Eigen::VectorXd& output, const std::vector<double>& frequencies);

// output . x where Y x = excitation
std::vector<std::complex<double>> transfer(const SmallSignal& model, const Eigen::VectorXd& excitation,
                                           const Eigen::VectorXd& output, const std::vector<double>& frequencies);

// output density over |gain|^2, frequency by frequency
std::vector<double> input_referred(const NoiseResult& result, const std::vector<std::complex<double>>& gain);

// index of the source with the largest share at one frequency; the first one on a tie
size_t largest_share(const NoiseResult& result, size_t frequency_index);

}  // namespace fawave::noise
