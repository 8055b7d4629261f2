#include <gtest/gtest.h>

#include <Eigen/SparseLU>
#include <cmath>
#include <random>

#include "noise/band.h"
#include "noise/circuit.h"
#include "noise/netlist.h"
#include "noise/solver.h"
#include "amplifier.h"

using namespace fawave::noise;
using namespace fawave::noise::testing;

namespace {

const double kt = boltzmann * 300.0;

NoiseResult analyse(const Circuit& circuit, int output, const std::vector<double>& frequencies) {
  Eigen::VectorXd point = circuit.operating_point();
  return adjoint_noise(circuit.linearise(point), circuit.noise_sources(point), circuit.node_output(output), frequencies);
}

size_t share_index(const NoiseResult& result, const std::string& name) {
  for (size_t index = 0; index < result.names.size(); ++index)
    if (result.names[index] == name) return index;
  ADD_FAILURE() << "no source " << name;
  return 0;
}

// mt19937's output sequence is fixed by the standard, unlike the library's distributions
struct Draw {
  std::mt19937 generator;
  explicit Draw(unsigned seed) : generator(seed) {}
  double uniform(double low, double high) { return low + (high - low) * (generator() / 4294967296.0); }
  int integer(int low, int high) { return low + static_cast<int>(generator() % static_cast<unsigned>(high - low + 1)); }
  std::vector<int> distinct(int low, int high, int count) {
    std::vector<int> chosen;
    while (static_cast<int>(chosen.size()) < count) {
      int value = integer(low, high);
      if (std::find(chosen.begin(), chosen.end(), value) == chosen.end()) chosen.push_back(value);
    }
    return chosen;
  }
};

// the document's random network: resistors and capacitors between random pairs, every node
// to ground through 20 ohm, controlled sources, one inductor and a quiet source at node 1
Circuit random_network(Draw& draw, int nodes) {
  Circuit circuit;
  for (int node = 1; node <= nodes; ++node) circuit.node("n" + std::to_string(node));
  int count = 0;
  auto name = [&](const char* kind) { return kind + std::to_string(++count); };
  for (int index = 0; index < 2 * nodes; ++index) {
    auto pair = draw.distinct(0, nodes, 2);
    circuit.resistor(name("R"), pair[0], pair[1], draw.uniform(0.5, 10));
    circuit.capacitor(name("C"), pair[0], pair[1], draw.uniform(0.1, 2));
  }
  for (int node = 1; node <= nodes; ++node) circuit.resistor(name("R"), node, 0, 20.0);
  for (int index = 0; index < nodes; ++index) {
    auto four = draw.distinct(0, nodes, 4);
    circuit.vccs(name("G"), four[0], four[1], four[2], four[3], draw.uniform(-1, 1));
  }
  auto pair = draw.distinct(1, nodes, 2);
  circuit.inductor(name("L"), pair[0], pair[1], draw.uniform(0.1, 2));
  circuit.voltage_source(name("V"), 1, 0, 0.0);
  return circuit;
}

double relative(double value, double reference) { return std::fabs(value - reference) / std::fabs(reference); }

}  // namespace

// DOCUMENT CASES

TEST(Solver, DividerIsTheThermalNoiseOfTheParallelResistance) {
  for (auto [upper, lower] : {std::pair{1e3, 1e3}, {1e3, 3e3}, {47e3, 2.2e3}}) {
    Circuit circuit;
    int top = circuit.node("top"), middle = circuit.node("middle");
    circuit.voltage_source("V1", top, 0, 1.0);
    circuit.resistor("R1", top, middle, upper);
    circuit.resistor("R2", middle, 0, lower);
    auto result = analyse(circuit, middle, {1e3});
    double parallel = upper * lower / (upper + lower);
    EXPECT_LT(relative(result.total[0], 4 * kt * parallel), 1e-12);
    EXPECT_LT(std::fabs(result.shares[0][share_index(result, "R1 thermal")] - 4 * kt / upper * parallel * parallel),
              1e-12 * result.total[0]);
    EXPECT_LT(std::fabs(result.shares[0][share_index(result, "R2 thermal")] - 4 * kt / lower * parallel * parallel),
              1e-12 * result.total[0]);
  }
}

TEST(Solver, KtOverCForEveryResistance) {
  const double capacitance = 1e-12;
  for (double resistance = 100; resistance <= 1e6 * 1.0001; resistance *= 10) {
    Circuit circuit;
    int input = circuit.node("in"), output = circuit.node("out");
    circuit.voltage_source("V1", input, 0, 0.0);
    circuit.resistor("R1", input, output, resistance);
    circuit.capacitor("C1", output, 0, capacitance);

    // f = fc tan(theta) makes the integrand flat, so the midpoint rule is exact up to rounding
    const int midpoints = 64;
    double corner = 1 / (2 * M_PI * resistance * capacitance), width = M_PI / 2 / midpoints;
    std::vector<double> angles, frequencies;
    for (int index = 0; index < midpoints; ++index) {
      angles.push_back((index + 0.5) * width);
      frequencies.push_back(corner * std::tan(angles.back()));
    }
    auto result = analyse(circuit, output, frequencies);
    double power = 0;
    for (int index = 0; index < midpoints; ++index)
      power += result.total[index] * corner / std::pow(std::cos(angles[index]), 2) * width;
    EXPECT_LT(relative(power, kt / capacitance), 1e-9) << resistance << " ohm";
    if (resistance == 1e6) {
      EXPECT_NEAR(std::sqrt(power) * 1e6, 64.4, 0.05);
    }
  }
}

TEST(Solver, CommonSourceAgainstHandAnalysis) {
  auto amplifier = common_source();
  std::vector<double> frequencies;
  for (int step = 0; step < 45; ++step) frequencies.push_back(std::pow(10.0, step / 4.0));
  Eigen::VectorXd point = amplifier.circuit.operating_point();

  double overdrive = gate_bias - threshold;
  double drop = device_k / 2 * overdrive * overdrive * drain_resistor;
  double drain_voltage = (supply - drop) / (1 + drop * lambda);
  EXPECT_NEAR(point[amplifier.drain - 1], drain_voltage, 1e-12);

  double transconductance = device_k * overdrive * (1 + lambda * drain_voltage);
  double output_conductance = device_k / 2 * overdrive * overdrive * lambda;
  double current = device_k / 2 * overdrive * overdrive * (1 + lambda * drain_voltage);
  double white = 4 * kt / drain_resistor + 8.0 / 3.0 * kt * transconductance;

  auto result = analyse(amplifier.circuit, amplifier.drain, frequencies);
  for (size_t index = 0; index < frequencies.size(); ++index) {
    double f = frequencies[index], omega = 2 * M_PI * f;
    double impedance = 1 / std::norm(std::complex<double>(1 / drain_resistor + output_conductance, omega * (load + feedback)));
    double hand = (white + kf * std::pow(current, af) / (f * cox_l2)) * impedance;
    EXPECT_LT(relative(result.total[index], hand), 1e-12) << f << " Hz";
  }

  // at the flicker corner the flicker share is one half
  double corner = kf * current / (cox_l2 * white);
  auto at_corner = analyse(amplifier.circuit, amplifier.drain, {corner});
  EXPECT_NEAR(at_corner.shares[0][share_index(at_corner, "M1 flicker")] / at_corner.total[0], 0.5, 1e-12);

  // input-referred white noise
  auto quiet = common_source(0.0);
  Eigen::VectorXd quiet_point = quiet.circuit.operating_point();
  auto model = quiet.circuit.linearise(quiet_point);
  auto noise = adjoint_noise(model, quiet.circuit.noise_sources(quiet_point), quiet.circuit.node_output(quiet.drain), {1e3});
  auto gain = transfer(model, quiet.circuit.ac_excitation(), quiet.circuit.node_output(quiet.drain), {1e3});
  double hand = white / (transconductance * transconductance);
  EXPECT_LT(relative(input_referred(noise, gain)[0], hand), 1e-6);
}

TEST(Solver, DiodeShotNoise) {
  const double saturation = 1e-14;
  for (double bias : {1e-6, 1e-5, 1e-4, 1e-3}) {
    Circuit circuit;
    int anode = circuit.node("anode");
    circuit.current_source("IB", 0, anode, bias);
    Junction junction;
    junction.saturation_current = saturation;
    circuit.diode("D1", anode, 0, junction);
    Eigen::VectorXd point = circuit.operating_point();
    auto result = analyse(circuit, anode, {1e4});

    double thermal_voltage = kt / electron_charge;
    double conductance = saturation * std::exp(point[0] / thermal_voltage) / thermal_voltage;
    EXPECT_LT(relative(result.total[0], 2 * electron_charge * bias / (conductance * conductance)), 1e-9) << bias;
    EXPECT_LT(relative(result.total[0], 2 * electron_charge * thermal_voltage * thermal_voltage / bias), 1e-7) << bias;
    if (bias == 1e-3) {
      EXPECT_NEAR(std::sqrt(result.total[0]) * 1e9, 0.463, 0.0005);
    }
  }
}

TEST(Solver, NewtonStopsAtItsIterationCount) {
  // the anode must climb about 0.7 V in steps of at most 0.1 V, so three iterations cannot reach it
  Circuit circuit;
  int anode = circuit.node("anode");
  circuit.current_source("IB", 0, anode, 1e-3);
  circuit.diode("D1", anode, 0, Junction{});
  try {
    circuit.operating_point(3);
    FAIL() << "no error";
  } catch (const NoiseError& error) {
    EXPECT_NE(std::string(error.what()).find("not found in 3 Newton iterations"), std::string::npos) << error.what();
  }
  Eigen::VectorXd point = circuit.operating_point();
  EXPECT_GT(point[0], 0.6);
  EXPECT_LT(point[0], 0.8);
}

TEST(Solver, AdjointEqualsDirectSumOnRandomNetworks) {
  Draw draw(81);
  int missed_with_y = 0;
  double worst = 0;
  for (int network = 0; network < 40; ++network) {
    int nodes = draw.integer(3, 7);
    Circuit circuit = random_network(draw, nodes);
    Eigen::VectorXd output = Eigen::VectorXd::Zero(circuit.size());
    output[draw.integer(1, nodes - 1)] = 1;  // a node from 2 to n, since node 1 is held by the source
    std::vector<double> frequencies;
    for (int index = 0; index < 3; ++index) frequencies.push_back(draw.uniform(0.001, 1.0));

    Eigen::VectorXd point = circuit.operating_point();
    auto model = circuit.linearise(point);
    auto sources = circuit.noise_sources(point);
    auto adjoint = adjoint_noise(model, sources, output, frequencies);
    auto direct = direct_noise(model, sources, output, frequencies);
    for (size_t index = 0; index < frequencies.size(); ++index) {
      worst = std::max(worst, relative(adjoint.total[index], direct.total[index]));
      EXPECT_LT(relative(adjoint.total[index], direct.total[index]), 1e-10) << "network " << network << ": " << adjoint.total[index] << " against " << direct.total[index];
    }

    // Y itself in place of its transpose
    Eigen::SparseLU<ComplexMatrix> lu;
    lu.compute(admittance(model, frequencies[0]));
    ASSERT_EQ(lu.info(), Eigen::Success);
    Eigen::VectorXcd response = lu.solve(Eigen::VectorXcd(output.cast<std::complex<double>>()));
    double wrong = 0;
    for (const auto& source : sources) {
      std::complex<double> gain = (source.to ? response[source.to - 1] : 0.0) - (source.from ? response[source.from - 1] : 0.0);
      wrong += std::norm(gain) * source.density(frequencies[0]);
    }
    if (relative(wrong, direct.total[0]) > 1e-3) ++missed_with_y;
  }
  std::printf("random networks: worst adjoint against direct %.2e; Y in place of its transpose off by more than 0.1 %% "
              "in %d of 40\n", worst, missed_with_y);
  EXPECT_GT(missed_with_y, 20);
}

// BAND INTEGRATION

TEST(Band, ExactOnAFlatSegmentAndPowerLaws) {
  auto grid = log_grid(1.0, 1e6, 20);
  const double fmin = 3.3, fmax = 7.7e5;  // off the grid at both ends
  for (double exponent : {0.0, 0.5, 1.0, 1.7, 2.0}) {
    std::vector<double> density;
    for (double f : grid) density.push_back(1e-16 * std::pow(f, -exponent));
    double exact = exponent == 1.0 ? 1e-16 * std::log(fmax / fmin)
                                   : 1e-16 * (std::pow(fmax, 1 - exponent) - std::pow(fmin, 1 - exponent)) / (1 - exponent);
    EXPECT_LT(relative(band_power(grid, density, fmin, fmax), exact), 1e-12) << "1/f^" << exponent;
    EXPECT_LT(relative(band_power(grid, density, grid.front(), grid.back()),
                       exponent == 1.0 ? 1e-16 * std::log(1e6)
                                       : 1e-16 * (std::pow(1e6, 1 - exponent) - 1) / (1 - exponent)),
              1e-12);
  }
}

TEST(Band, SinglePoleWithinItsMeasuredError) {
  // a pole is not a power law; at 20 points a decade the integral comes out 5.5e-4 low in power
  const double corner = 1.59e8, level = 2e-15;
  auto grid = log_grid(corner * 1e-4, corner * 1e4, 20);
  std::vector<double> density;
  for (double f : grid) density.push_back(level / (1 + (f / corner) * (f / corner)));
  double exact = level * corner * (std::atan(1e4) - std::atan(1e-4));
  double error = (band_power(grid, density, grid.front(), grid.back()) - exact) / exact;
  std::printf("single pole at 20 points a decade: %.3e in power\n", error);
  EXPECT_LT(error, 0);
  EXPECT_GT(error, -6e-4);
}

TEST(Band, GridHoldsItsEndsAndDecadePoints) {
  auto grid = log_grid(3.0, 2000.0, 10);
  EXPECT_EQ(grid.front(), 3.0);
  EXPECT_EQ(grid.back(), 2000.0);
  EXPECT_NE(std::find_if(grid.begin(), grid.end(), [](double f) { return std::fabs(f - 100.0) < 1e-9; }), grid.end());
  for (size_t index = 1; index < grid.size(); ++index) EXPECT_GT(grid[index], grid[index - 1]);
  EXPECT_THROW(log_grid(0.0, 10.0, 20), NoiseError);
  EXPECT_THROW(log_grid(10.0, 10.0, 20), NoiseError);
  EXPECT_THROW(log_grid(1.0, 10.0, 0), NoiseError);
}

TEST(Band, BandJustOutsideTheGridAndBadDensitiesFail) {
  std::vector<double> grid{1.0, 10.0, 100.0}, density{1.0, 0.5, 0.25};
  EXPECT_NO_THROW(band_power(grid, density, 1.0, 100.0));
  EXPECT_THROW(band_power(grid, density, 1.0 * (1 - 1e-12), 100.0), NoiseError);
  EXPECT_THROW(band_power(grid, density, 1.0, 100.0 * (1 + 1e-12)), NoiseError);
  EXPECT_THROW(band_power(grid, density, 50.0, 20.0), NoiseError);
  EXPECT_THROW(band_power(grid, {1.0, 0.0, 0.25}, 1.0, 100.0), NoiseError);
  EXPECT_THROW(band_power(grid, {1.0, NAN, 0.25}, 1.0, 100.0), NoiseError);
  EXPECT_THROW(band_power({1.0, 10.0, 10.0}, density, 1.0, 10.0), NoiseError);
  EXPECT_THROW(band_power(grid, {1.0, 0.5}, 1.0, 10.0), NoiseError);
}

// PICKS AND GUARDS

TEST(Solver, LargestShareInBothOrders) {
  NoiseResult result;
  result.frequencies = {1.0, 2.0, 3.0};
  result.names = {"a", "b"};
  result.shares = {{1.0, 2.0}, {2.0, 1.0}, {1.0, 1.0}};
  result.total = {3.0, 3.0, 2.0};
  EXPECT_EQ(largest_share(result, 0), 1u);
  EXPECT_EQ(largest_share(result, 1), 0u);
  EXPECT_EQ(largest_share(result, 2), 0u);
  EXPECT_THROW(largest_share(result, 3), NoiseError);
  result.shares[0].clear();
  EXPECT_THROW(largest_share(result, 0), NoiseError);
}

TEST(Solver, SingularMatricesFailWithAMessage) {
  // two sources in parallel make the DC matrix singular
  Circuit loop;
  int node = loop.node("a");
  loop.voltage_source("V1", node, 0, 1.0);
  loop.voltage_source("V2", node, 0, 1.0);
  try {
    loop.operating_point();
    FAIL() << "no error";
  } catch (const NoiseError& error) {
    EXPECT_NE(std::string(error.what()).find("singular matrix at the operating point"), std::string::npos) << error.what();
  }

  // a node that nothing touches is singular at every frequency
  SmallSignal model;
  model.node_count = 2;
  model.conductance.resize(2, 2);
  model.capacitance.resize(2, 2);
  model.conductance.insert(0, 0) = 1e-3;
  model.conductance.makeCompressed();
  model.capacitance.makeCompressed();
  std::vector<NoiseSource> sources{{"R thermal", 1, 0, [](double) { return 1e-23; }}};
  Eigen::VectorXd output = Eigen::VectorXd::Unit(2, 0);
  try {
    adjoint_noise(model, sources, output, {1e3});
    FAIL() << "no error";
  } catch (const NoiseError& error) {
    EXPECT_NE(std::string(error.what()).find("singular MNA matrix at 1000"), std::string::npos) << error.what();
  }
  EXPECT_THROW(direct_noise(model, sources, output, {1e3}), NoiseError);
}

TEST(Solver, BadSourcesFrequenciesAndGainsFail) {
  auto amplifier = common_source();
  Eigen::VectorXd point = amplifier.circuit.operating_point();
  auto model = amplifier.circuit.linearise(point);
  auto output = amplifier.circuit.node_output(amplifier.drain);
  std::vector<NoiseSource> negative{{"bad", amplifier.drain, 0, [](double) { return -1e-24; }}};
  EXPECT_THROW(adjoint_noise(model, negative, output, {1e3}), NoiseError);
  EXPECT_THROW(adjoint_noise(model, amplifier.circuit.noise_sources(point), output, {0.0}), NoiseError);
  std::vector<NoiseSource> outside{{"far", 99, 0, [](double) { return 1e-24; }}};
  EXPECT_THROW(adjoint_noise(model, outside, output, {1e3}), NoiseError);
  EXPECT_THROW(adjoint_noise(model, {}, Eigen::VectorXd::Zero(2), {1e3}), NoiseError);

  NoiseResult result;
  result.frequencies = {1e3};
  result.total = {1e-16};
  EXPECT_THROW(input_referred(result, {std::complex<double>(0, 0)}), NoiseError);
  EXPECT_THROW(input_referred(result, {}), NoiseError);
}

TEST(Solver, Level1PartialsMatchFiniteDifferences) {
  for (bool p_channel : {false, true}) {
    Level1 device;
    device.p_channel = p_channel;
    device.k = device_k;
    device.threshold = threshold;
    device.lambda = lambda;
    double sign = p_channel ? -1 : 1;
    // saturation, triode and reversed drain and source
    for (auto [drain, gate, source] : {std::tuple{1.2, 1.0, 0.0}, {0.1, 1.2, 0.0}, {0.0, 1.3, 0.4}}) {
      auto state = level1(device, sign * drain, sign * gate, sign * source);
      const double step = 1e-7;
      auto slope = [&](int which) {
        double d[3] = {sign * drain, sign * gate, sign * source};
        d[which] += step;
        double up = level1(device, d[0], d[1], d[2]).current;
        d[which] -= 2 * step;
        return (up - level1(device, d[0], d[1], d[2]).current) / (2 * step);
      };
      EXPECT_NEAR(state.d_drain, slope(0), 1e-9);
      EXPECT_NEAR(state.d_gate, slope(1), 1e-9);
      EXPECT_NEAR(state.d_source, slope(2), 1e-9);
      EXPECT_GT(state.transconductance, 0);
    }
  }
}

// NETLIST READER

TEST(Netlist, ReadsTheDividerCase) {
  Circuit circuit = read_netlist("tests/cases/noise/divider.cir");
  int middle = circuit.find_node("mid");
  EXPECT_THROW(circuit.find_node("midd"), NoiseError);
  auto result = analyse(circuit, middle, {1e3});
  double noisy = 1 / 47e3 + 1 / 2.2e3, parallel = 1 / (noisy + 1 / 1e6);
  EXPECT_DOUBLE_EQ(circuit.temperature(), 300.0);
  EXPECT_LT(relative(result.total[0], 4 * kt * noisy * parallel * parallel), 1e-12);
  EXPECT_EQ(result.names.size(), 2u);  // RQ carries noisy=0
}

TEST(Netlist, GarbledAndMissingInputsFailNamingTheLine) {
  auto message = [](const std::string& path) {
    try {
      read_netlist(path);
    } catch (const NoiseError& error) {
      return std::string(error.what());
    }
    return std::string("no error");
  };
  const std::vector<std::pair<std::string, std::string>> cases{
      {"garbled_value.cir", "garbled_value.cir:3: not a number: '4k7x1'"},
      {"missing_field.cir", "missing_field.cir:2:"},
      {"unknown_element.cir", "not supported"},
      {"no_model.cir", "no .model named"},
      {"level_3.cir", "only level 1"},
      {"flicker_without_nlev.cir", "must set NLEV=0"},
      {"temp_not_tnom.cir", "differs from TNOM"},
      {"ac_phase.cir", "ac_phase.cir:2: unexpected '0.8'"},
      {"dc_twice.cir", "dc_twice.cir:2: unexpected 'DC'"},
  };
  for (const auto& [file, expected] : cases) {
    std::string text = message("tests/cases/noise/" + file);
    EXPECT_NE(text.find(expected), std::string::npos) << file << ": " << text;
  }
  EXPECT_NE(message("tests/cases/noise/nofile.cir").find("cannot be read"), std::string::npos);
}
