#pragma once

#include <string>

#include "noise/circuit.h"

namespace fawave::noise {

// A netlist as ngspice would include it (no title line): element cards R C L V I G D M, .model (nmos and
// pmos level 1, d), .temp, .option tnom and .end. An unknown card, a missing field or an unreadable number
// throws, naming the line. ngspice adds Meyer gate capacitance to a level 1 device with TOX, which this
// reader does not, so a netlist read by both keeps the gate at AC ground or states its capacitances.
Circuit parse_netlist(const std::string& text, const std::string& source);
Circuit read_netlist(const std::string& path);

}  // namespace fawave::noise
