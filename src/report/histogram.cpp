#include "report/histogram.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace fawave::report {

namespace {

// signoff writes its CSV with CRLF line ends
std::vector<std::string> split(std::string line) {
  if (!line.empty() && line.back() == '\r') line.pop_back();
  std::vector<std::string> fields;
  std::string field;
  std::istringstream in(line);
  while (std::getline(in, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  return fields;
}

double parse(const std::string& text, const std::string& where) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(where + ": not a number: '" + text + "'");
  return value;
}

}  // namespace

ReferenceErrors read_reference(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot be read");
  std::string line;
  if (!std::getline(in, line)) throw std::runtime_error(path + ": empty");
  auto header = split(line);
  auto column = [&](const std::string& name) {
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end()) throw std::runtime_error(path + ": no column " + name);
    return static_cast<size_t>(found - header.begin());
  };
  size_t own = column("own_ps"), kit = column("kit_ps");
  ReferenceErrors errors;
  errors.source = path;
  int number = 1;
  while (std::getline(in, line)) {
    ++number;
    auto fields = split(line);
    std::string where = path + ":" + std::to_string(number);
    if (fields.size() != header.size()) throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, header has " + std::to_string(header.size()));
    double ours = parse(fields[own], where), theirs = parse(fields[kit], where);
    if (theirs <= 0) errors.non_positive_ps.push_back(ours - theirs);
    else errors.percent.push_back((ours - theirs) / theirs * 100.0);
  }
  if (errors.percent.empty()) throw std::runtime_error(path + ": no rows");
  return errors;
}

double median(std::vector<double> values) {
  if (values.empty()) throw std::invalid_argument("median of no values");
  std::sort(values.begin(), values.end());
  size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

std::string histogram(const ReferenceErrors& errors, double bin_percent) {
  // tails beyond 20 bins either side share one bin each
  const long edge = 20;
  std::map<long, size_t> bins;
  for (double value : errors.percent)
    ++bins[std::clamp(static_cast<long>(std::floor(value / bin_percent)), -edge - 1, edge)];
  size_t most = 0;
  for (const auto& [bin, count] : bins) most = std::max(most, count);

  std::vector<double> magnitude;
  for (double value : errors.percent) magnitude.push_back(std::fabs(value));
  std::ostringstream out;
  char line[160];
  std::snprintf(line, sizeof line, "%s: %zu entries, median |error| %.2f %%, median signed error %+.2f %%\n",
                errors.source.c_str(), errors.percent.size(), median(magnitude), median(errors.percent));
  out << line;
  if (!errors.non_positive_ps.empty()) {
    double worst = 0;
    for (double value : errors.non_positive_ps) worst = std::max(worst, std::fabs(value));
    std::snprintf(line, sizeof line, "  %zu entries with a kit value at or below zero have no percentage; worst difference %.2f ps\n",
                  errors.non_positive_ps.size(), worst);
    out << line;
  }
  for (const auto& [bin, count] : bins) {
    size_t bar = (count * 50 + most - 1) / most;
    if (bin < -edge) std::snprintf(line, sizeof line, "  below     %+7.1f %%  %6zu  ", -edge * bin_percent, count);
    else if (bin >= edge) std::snprintf(line, sizeof line, "  above     %+7.1f %%  %6zu  ", edge * bin_percent, count);
    else std::snprintf(line, sizeof line, "  %+7.1f to %+7.1f %%  %6zu  ", bin * bin_percent, (bin + 1) * bin_percent, count);
    out << line << std::string(bar, '#') << "\n";
  }
  return out.str();
}

}  // namespace fawave::report
