#pragma once

#include <stdexcept>
#include <vector>

namespace fawave::table {

// NLDM table: index_1 input slew, index_2 load, values row by row
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;

  double at(size_t row, size_t column) const { return values.at(row * index_2.size() + column); }
  double interpolate(double x, double y) const;  // bilinear, linear beyond the ends
};

// lower end of the interval holding x; the first or last interval beyond the ends
size_t interval(const std::vector<double>& index, double x);

// bound on a table value against ngspice: the larger of a share and an absolute figure
struct Bound {
  double fraction = 0.05;
  double absolute = 2e-12;  // seconds
  double limit(double reference) const;
  double ratio(double value, double reference) const;  // error over the limit
};

// a midpoint joins the index when it misses interpolation by more than half the bound
bool joins_index(double ratio);
// a table is written only when every unseen point is within the bound
bool within_bound(double ratio);

// index after the midpoints that join it; both sorted
std::vector<double> merge_index(const std::vector<double>& index, const std::vector<double>& joined);
std::vector<double> midpoints(const std::vector<double>& index);

// the crossing-time table of one ECSM fraction, from one waveform per grid point in index order; a
// missing waveform, one of the wrong length or a value that is not finite fails
Table fraction_table(const std::vector<double>& index_1, const std::vector<double>& index_2,
                     const std::vector<std::vector<double>>& times, size_t fraction, size_t fractions);

}  // namespace fawave::table
