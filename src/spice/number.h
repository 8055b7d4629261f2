#pragma once

#include <optional>
#include <string>

namespace fawave::spice {

// a SPICE number: 10k, 1pF, 2.2meg; letters after the scale are a unit and are dropped.
// Anything else, a leading letter or a value that is not finite gives nothing
std::optional<double> spice_number(const std::string& text);

}  // namespace fawave::spice
