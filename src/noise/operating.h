#pragma once

#include <map>
#include <string>
#include <vector>

#include "noise/device.h"

namespace fawave::noise {

// CELL NETLIST
// The .subckt of one cell as Magic extracts it or the CDL conversion writes it: X cards of sky130_fd_pr
// transistors and C cards of wiring capacitance. Any other card throws, naming the file and line.
struct Capacitor {
  std::string name, a, b;                        // nets, lower case
  double farads = 0;
};

struct CellNetlist {
  std::string file, cell;
  std::vector<std::string> ports;                // .subckt order, lower case
  std::vector<Transistor> transistors;           // nets lower case, values empty until read_dump
  std::vector<Capacitor> capacitors;
};

CellNetlist read_cell_netlist(const std::string& path, const std::string& cell);

// the ngspice name of a cell net inside instance xdut: a port is the top-level node of the same name
std::string probe_name(const CellNetlist& netlist, const std::string& net);

// OPERATING-POINT DUMP
// control lines, after an op, that print every transistor's operating_quantities() as "tK_QUANTITY = v"
// with twelve digits, its model's rsh after an "fawave_rsh K" line, and every net as "nJ = v"
std::string dump_lines(const CellNetlist& netlist);

// reads the dump back from a session log into the transistors' values and sheet resistances and returns
// every net's voltage; a missing, repeated or garbled value throws, naming the log and the transistor
std::map<std::string, double> read_dump(const std::string& log_text, const std::string& log_name,
                                        CellNetlist& netlist);

// WRDATA FILES
// a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: a header of names, then rows
// of numbers; a complex vector takes two columns under one name
struct Columns {
  std::string file;
  std::vector<std::string> names;
  std::vector<std::vector<double>> rows;
  size_t column(const std::string& name) const;  // first column of that name; throws naming the file
  std::vector<double> values(const std::string& name, size_t offset = 0) const;
};

// throws on a missing or empty file, a row of the wrong width, or a word that is not a number
Columns read_columns(const std::string& path);

}  // namespace fawave::noise
