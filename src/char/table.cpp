#include "char/table.h"

#include <algorithm>
#include <cmath>
#include <string>

namespace fawave::table {

size_t interval(const std::vector<double>& index, double x) {
  if (index.size() < 2) throw std::invalid_argument("table index needs two points, has " + std::to_string(index.size()));
  for (size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1])) throw std::invalid_argument("table index is not increasing");
  auto upper = std::upper_bound(index.begin(), index.end(), x);
  size_t position = upper == index.begin() ? 0 : static_cast<size_t>(upper - index.begin()) - 1;
  return std::min(position, index.size() - 2);
}

double Table::interpolate(double x, double y) const {
  if (values.size() != index_1.size() * index_2.size())
    throw std::invalid_argument("table has " + std::to_string(values.size()) + " values for a " +
                                std::to_string(index_1.size()) + " by " + std::to_string(index_2.size()) + " index");
  size_t i = interval(index_1, x), j = interval(index_2, y);
  double u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
  double v = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);
  return (1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j) + (1 - u) * v * at(i, j + 1) +
         u * v * at(i + 1, j + 1);
}

double Bound::limit(double reference) const { return std::max(fraction * std::fabs(reference), absolute); }

double Bound::ratio(double value, double reference) const { return std::fabs(value - reference) / limit(reference); }

bool joins_index(double ratio) { return ratio > 0.5; }
bool within_bound(double ratio) { return ratio <= 1.0; }

std::vector<double> merge_index(const std::vector<double>& index, const std::vector<double>& joined) {
  std::vector<double> out = index;
  out.insert(out.end(), joined.begin(), joined.end());
  std::sort(out.begin(), out.end());
  out.erase(std::unique(out.begin(), out.end()), out.end());
  return out;
}

std::vector<double> midpoints(const std::vector<double>& index) {
  std::vector<double> out;
  for (size_t i = 1; i < index.size(); ++i) out.push_back(0.5 * (index[i - 1] + index[i]));
  return out;
}

Table fraction_table(const std::vector<double>& index_1, const std::vector<double>& index_2,
                     const std::vector<std::vector<double>>& times, size_t fraction, size_t fractions) {
  if (fraction >= fractions)
    throw std::invalid_argument("fraction_table: fraction " + std::to_string(fraction) + " of " + std::to_string(fractions));
  if (times.size() != index_1.size() * index_2.size())
    throw std::runtime_error("ECSM: " + std::to_string(times.size()) + " waveforms for " +
                             std::to_string(index_1.size() * index_2.size()) + " grid points");
  Table out;
  out.index_1 = index_1;
  out.index_2 = index_2;
  for (size_t point = 0; point < times.size(); ++point) {
    if (times[point].size() != fractions)
      throw std::runtime_error("ECSM: waveform " + std::to_string(point) + " has " + std::to_string(times[point].size()) +
                               " values for " + std::to_string(fractions) + " fractions");
    double value = times[point][fraction];
    if (!std::isfinite(value))
      throw std::runtime_error("ECSM: waveform " + std::to_string(point) + " holds a value that is not finite");
    out.values.push_back(value);
  }
  return out;
}

}  // namespace fawave::table
