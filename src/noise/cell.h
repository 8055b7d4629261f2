#pragma once

#include <complex>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/arcs.h"
#include "noise/operating.h"
#include "noise/solver.h"
#include "spice/session.h"

namespace fawave::noise {

// BIAS SEARCH
const int max_bias_steps = 60;
const double bias_tolerance = 10e-6;             // V from half the supply

struct Bias {
  bool crossing = false, found = false;
  int steps = 0;
  double input = 0, output = 0;                  // V at the last step
  double low_output = 0, high_output = 0;        // V with the input at 0 and at the supply
};

// the values the search prints; throws when the output never crosses half the supply between the
// two ends, or when the last of its steps is still more than the tolerance away
Bias read_bias(const std::map<std::string, double>& values, double vdd, const std::string& where);

// A deck of decks/noise.sp for one cell: sources holds the supplies and held inputs, `after` the
// control lines that run at the bias
struct CellDeck {
  std::string cell, corner, arc;
  std::string models;                            // lines that load the models and set the temperature
  std::string netlist;
  std::vector<std::string> ports;
  std::string sources;
  std::string input, output;                     // nets, as the ports name them
  double vdd = 0, load = 0;                      // V, F
  std::string after;
};
std::string render_cell_deck(const CellDeck& deck, const std::string& template_path);

// DEVICE-LEVEL RUNS
// lines of decks/noise_devices.sp: every transistor alone between sources at its cell voltages, its
// drain current sensed by a 1 V/A source, and one noise analysis each written to STEM.deviceK.txt
std::pair<std::string, std::string> device_lines(const CellNetlist& netlist, const std::map<std::string, double>& voltages,
                                                 const std::string& sweep, const std::string& stem);

// every noise source of transistor k at each grid frequency (A^2/Hz, ngspice's names): its contribution to
// the sensed drain current over the squared transfer to it from our stamp of the transistor alone
std::map<std::string, std::vector<double>> device_densities(const Transistor& transistor, size_t k, const Columns& columns,
                                                            const std::vector<double>& grid);

// COMMAND
struct NoiseOptions {
  std::string kit_root;
  std::string cell;                              // sky130_fd_sc_hdll__xnor2_1
  std::string corner;
  double fmin = 0, fmax = 0;                     // Hz
  int points_per_decade = 20;
  std::string pin, when;                         // arc; empty for the default
  double slew = 0, load = 0;                     // library units; 0 for the middle of the kit's grid
  bool check = false;
  std::string netlist_file;                      // empty: build/extracted
  std::string header_file;                       // SPICE lines with the models and temperature, in place of the kit's
  std::string deck_dir = "decks";
  std::string extracted_dir = "build/extracted";
  std::string work_dir = "build/noise";
  std::string out_dir = "reports/noise";
  std::string lib_dir = "lib";
};

struct DeviceNoise {
  std::string card, instance, model;
  bool reverse = false;
  std::vector<double> share;                     // of the output density, per frequency
  std::vector<double> reference_share;           // ngspice's, with --check
};

struct EdgeFigure {
  arcs::Edge output_edge = arcs::Edge::rise;
  double slope = 0;                              // V/s, from our Liberty's ECSM waveform
  double jitter = 0;                             // s
  std::string slope_from;
  double direct_slope = 0, reference_jitter = 0; // with --check
  double check_jitter = 0;                       // ours over the reference's span
};

struct NoiseReport {
  std::string cell, library, corner;
  std::string pin, state, arc;                   // A, B=0, "A to Y, B=0"
  double vdd = 0, temperature = 0;
  double slew = 0, load = 0;                     // library units
  double slew_seconds = 0, load_farads = 0;
  double fmin = 0, fmax = 0;
  Bias bias;
  std::vector<double> frequencies;
  std::vector<double> density;                   // V^2/Hz at the output
  std::vector<double> input_referred;            // V^2/Hz at the input
  std::vector<std::complex<double>> gain;
  std::vector<DeviceNoise> devices;
  double rms = 0;                                // V over the band
  std::vector<EdgeFigure> edges;
  double resistor_check_pct = 0;                 // 4kT/R against the device-level run, worst
  std::string resistor_check_where;
  size_t sessions = 0;

  // with --check
  bool checked = false;
  std::vector<double> reference_density;
  std::vector<double> ac_frequencies;            // of ngspice's ac sweep
  std::vector<std::complex<double>> ac_gain, reference_gain;  // ours and ngspice's there
  double input_referred_reference = 0;           // our output density over ngspice's gain squared
  double reference_rms = 0;                      // ngspice's own integral over its sweep, fmin to one point past fmax
  double check_rms = 0;                          // ours over that span
  double density_error_pct = 0, share_error_pp = 0, gain_error_pct = 0;
  double jitter_error_pct = 0, jitter_error_fs = 0, jitter_bound_ratio = 0;
  double input_referred_error_pct = 0, input_referred_frequency = 0;
  std::string density_where, share_where, gain_where, jitter_where;
};

NoiseReport run_noise(const NoiseOptions& options);
std::string format_report(const NoiseReport& report);
std::string report_csv(const NoiseReport& report);
nlohmann::json report_json(const NoiseReport& report);

// CHECK FIGURES
// worst relative error of `ours` against `reference` in percent, and its index
std::pair<double, size_t> worst_percent(const std::vector<double>& ours, const std::vector<double>& reference);
// jitter within the larger of 5 % and 1 fs: |ours - reference| over that bound
double jitter_ratio(double ours, double reference);

}  // namespace fawave::noise
