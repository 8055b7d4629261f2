#pragma once

#include <string>
#include <vector>

namespace fawave::report {

// signed error of our tables against the kit's, from signoff's models/reference.CORNER.csv
struct ReferenceErrors {
  std::vector<double> percent;   // (own - kit) / kit
  std::vector<double> non_positive_ps;  // own - kit where the kit's value is not above zero
  std::string source;
};

ReferenceErrors read_reference(const std::string& path);  // throws on a missing column or an unreadable row
double median(std::vector<double> values);                // throws on none
std::string histogram(const ReferenceErrors& errors, double bin_percent = 2.5);

}  // namespace fawave::report
