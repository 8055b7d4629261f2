#pragma once

#include <string>

namespace fawave::kit {

// One .SUBCKT of a kit CDL file as an ngspice subcircuit for libs.tech/combined/sky130.lib.spice.
// Throws std::runtime_error naming the cell and source when the cell is absent, and the source
// and line when a card is garbled or of a kind that is not converted.
std::string cdl_to_spice(const std::string& cdl_text, const std::string& cell, const std::string& source_name);

std::string cdl_file_to_spice(const std::string& path, const std::string& cell);

}  // namespace fawave::kit
