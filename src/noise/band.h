#pragma once

#include <vector>

namespace fawave::noise {

// fmin, fmax and every point of each decade between, points_per_decade to a decade
std::vector<double> log_grid(double fmin, double fmax, int points_per_decade);

// integral of a density over [fmin, fmax], taking it as a power law between neighbouring points;
// the band must lie inside the grid and every density must be positive
double band_power(const std::vector<double>& frequencies, const std::vector<double>& density, double fmin,
                  double fmax);

}  // namespace fawave::noise
