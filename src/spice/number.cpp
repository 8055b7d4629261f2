#include "spice/number.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>

namespace fawave::spice {

std::optional<double> spice_number(const std::string& text) {
  if (text.empty()) return std::nullopt;
  char lead = text.front();
  if (!std::isdigit(static_cast<unsigned char>(lead)) && lead != '.' && lead != '+' && lead != '-') {
    return std::nullopt;
  }

  const char* begin = text.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (end == begin || !std::isfinite(value)) return std::nullopt;

  std::string suffix;
  for (const char* c = end; *c; ++c) {
    if (!std::isalpha(static_cast<unsigned char>(*c))) return std::nullopt;
    suffix += static_cast<char>(std::tolower(static_cast<unsigned char>(*c)));
  }
  if (suffix.empty()) return value;
  if (suffix.rfind("meg", 0) == 0) return value * 1e6;
  static const std::map<char, double> scales = {
      {'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6},
      {'m', 1e-3},  {'k', 1e3},   {'g', 1e9},  {'t', 1e12}};
  auto scale = scales.find(suffix.front());
  return scale == scales.end() ? value : value * scale->second;
}

}  // namespace fawave::spice
