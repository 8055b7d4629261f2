#include "noise/band.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "noise/circuit.h"

namespace fawave::noise {

std::vector<double> log_grid(double fmin, double fmax, int points_per_decade) {
  if (!(fmin > 0) || !(fmax > fmin) || !std::isfinite(fmax))
    throw NoiseError("frequency band must have 0 < fmin < fmax, not " + std::to_string(fmin) + " to " + std::to_string(fmax));
  if (points_per_decade < 1) throw NoiseError("at least one point a decade");

  std::vector<double> grid{fmin};
  long first = static_cast<long>(std::floor(points_per_decade * std::log10(fmin))) + 1;
  for (long step = first;; ++step) {
    double frequency = std::pow(10.0, static_cast<double>(step) / points_per_decade);
    // a decade point within rounding of an end would make a zero-width interval
    if (frequency >= fmax * (1 - 1e-9)) break;
    if (frequency > fmin * (1 + 1e-9)) grid.push_back(frequency);
  }
  grid.push_back(fmax);
  return grid;
}

namespace {

// integral from a to b of s1 (f / f1)^exponent
double power_law(double f1, double s1, double exponent, double a, double b) {
  double rise = exponent + 1;
  double from = std::log(a / f1), span = std::log(b / a);
  double x = rise * span;
  double factor = std::fabs(x) < 1e-8 ? span * (1 + 0.5 * x) : std::expm1(x) / rise;
  return s1 * f1 * std::exp(rise * from) * factor;
}

}  // namespace

double band_power(const std::vector<double>& frequencies, const std::vector<double>& density, double fmin,
                  double fmax) {
  if (frequencies.size() != density.size()) throw NoiseError("band: frequencies and densities differ in count");
  if (frequencies.size() < 2) throw NoiseError("band: fewer than two frequencies");
  for (size_t index = 0; index < frequencies.size(); ++index) {
    if (!(frequencies[index] > 0) || (index && !(frequencies[index] > frequencies[index - 1])))
      throw NoiseError("band: frequencies must be positive and rising");
    if (!(density[index] > 0) || !std::isfinite(density[index]))
      throw NoiseError("band: density at " + std::to_string(frequencies[index]) + " Hz is not positive");
  }
  if (!(fmin < fmax)) throw NoiseError("band: fmin must be below fmax");
  if (fmin < frequencies.front() || fmax > frequencies.back())
    throw NoiseError("band " + std::to_string(fmin) + " to " + std::to_string(fmax) + " Hz lies outside the grid " +
                     std::to_string(frequencies.front()) + " to " + std::to_string(frequencies.back()) + " Hz");

  double power = 0;
  for (size_t index = 0; index + 1 < frequencies.size(); ++index) {
    double f1 = frequencies[index], f2 = frequencies[index + 1];
    double a = std::max(f1, fmin), b = std::min(f2, fmax);
    if (!(b > a)) continue;
    double exponent = std::log(density[index + 1] / density[index]) / std::log(f2 / f1);
    power += power_law(f1, density[index], exponent, a, b);
  }
  return power;
}

}  // namespace fawave::noise
