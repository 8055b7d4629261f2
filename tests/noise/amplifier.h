#pragma once

#include "noise/circuit.h"

namespace fawave::noise::testing {

// COMMON-SOURCE AMPLIFIER OF "SMALL-SIGNAL NOISE ANALYSIS", SECTION "EXAMPLE"
constexpr double device_k = 200e-6, threshold = 0.5, lambda = 0.05;
constexpr double kf = 1e-28, af = 1.0, cox_l2 = 8.6e-15;
constexpr double supply = 1.8, drain_resistor = 50e3, load = 100e-15, feedback = 5e-15, gate_bias = 0.8;

struct Amplifier {
  Circuit circuit{300.0};
  Level1 device;
  int supply = 0, gate = 0, drain = 0;
};

inline Amplifier common_source(double flicker = kf) {
  Amplifier built;
  Circuit& circuit = built.circuit;
  built.supply = circuit.node("supply");
  built.gate = circuit.node("gate");
  built.drain = circuit.node("drain");
  built.device.k = device_k;
  built.device.threshold = threshold;
  built.device.lambda = lambda;
  built.device.kf = flicker;
  built.device.af = af;
  built.device.cox_l2 = cox_l2;
  circuit.voltage_source("VDD", built.supply, 0, supply);
  circuit.voltage_source("VG", built.gate, 0, gate_bias, 1.0);
  circuit.resistor("RD", built.supply, built.drain, drain_resistor);
  circuit.mosfet("M1", built.drain, built.gate, 0, built.device);
  circuit.capacitor("CGD", built.gate, built.drain, feedback);
  circuit.capacitor("CL", built.drain, 0, load);
  return built;
}

}  // namespace fawave::noise::testing
