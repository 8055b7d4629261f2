#pragma once

#include <stdexcept>
#include <string>

#include "char/arcs.h"

namespace fawave::noise {

struct SlopeError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// slope of an output's ECSM waveform at the delay threshold, from its 0.4 and 0.6 supply crossings
struct EcsmSlope {
  double volts_per_second = 0;  // magnitude
  double t40 = 0, t60 = 0;      // s from the input's threshold crossing, interpolated
  std::string where;            // file:line of the timing group, cell, pin, related pin, when, table
};

// Reads a fawave per-cell or merged Liberty and takes, in `cell` pin `output`, the one timing group whose
// related_pin, timing_sense and when equal those of `group` (an empty when stands for a group without one).
// The ECSM waveforms of rise_transition serve a rising output and those of fall_transition a falling one.
// Slew and load are in library units, vdd in volts. Anything missing, doubled, garbled or out of range,
// and a waveform flat or reversed between 0.4 and 0.6, throws SlopeError naming the file.
EcsmSlope ecsm_slope(const std::string& liberty_path, const std::string& cell, const std::string& output,
                     const arcs::ArcGroup& group, arcs::Edge output_edge, double slew, double load, double vdd);

}  // namespace fawave::noise
