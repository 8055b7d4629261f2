#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "noise/circuit.h"
#include "noise/solver.h"
#include "amplifier.h"

namespace noise = fawave::noise;

namespace {

const std::string table_path = "tests/fixtures/noise/common_source_table.csv";
const std::string table_header = "frequency_hz,output_nv_rthz,input_nv_rthz,flicker_share";

// a table entry, with the tolerance set by the digits it was printed to
struct Printed {
  std::string text;
  double value = 0;
  double tolerance = 0;
};

struct Row {
  double frequency = 0;
  Printed output;
  Printed input;
  Printed flicker;
};

Printed printed(const std::string& text, const std::string& where) {
  static const std::regex plain(R"([0-9]+(\.([0-9]+))?)");
  std::smatch match;
  if (!std::regex_match(text, match, plain))
    throw std::runtime_error(where + ": '" + text + "' is not a plain decimal number");
  double value = std::stod(text);
  int decimals = static_cast<int>(match[2].length());
  return {text, value, 0.5 * std::pow(10.0, -decimals) + 1e-9 * value};
}

std::vector<Row> parse_table(const std::string& text, const std::string& source) {
  std::istringstream in(text);
  std::vector<Row> rows;
  bool header = false;
  int number = 0;
  for (std::string line; std::getline(in, line);) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    if (!header) {
      if (line != table_header) throw std::runtime_error(where + ": expected the header '" + table_header + "'");
      header = true;
      continue;
    }

    std::vector<std::string> fields;
    std::istringstream cells(line);
    for (std::string cell; std::getline(cells, cell, ',');) fields.push_back(cell);
    if (fields.size() != 4 || line.back() == ',') throw std::runtime_error(where + ": expected 4 fields: " + line);

    Row row;
    row.frequency = printed(fields[0], where).value;
    if (!(row.frequency > 0)) throw std::runtime_error(where + ": frequency must be positive");
    row.output = printed(fields[1], where);
    row.input = printed(fields[2], where);
    row.flicker = printed(fields[3], where);
    rows.push_back(row);
  }
  if (!header) throw std::runtime_error(source + ": no header line");
  if (rows.empty()) throw std::runtime_error(source + ": no rows");
  return rows;
}

std::vector<Row> read_table(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path + ": cannot be read (regenerate it with tests/fixtures/noise/read_table.sh)");
  std::ostringstream text;
  text << in.rdbuf();
  return parse_table(text.str(), path);
}

std::string text(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.7g", value);
  return buffer;
}

size_t source_index(const noise::NoiseResult& result, const std::string& name) {
  for (size_t index = 0; index < result.names.size(); ++index)
    if (result.names[index] == name) return index;
  throw std::runtime_error("no noise source named '" + name + "'");
}

std::string hertz(double frequency) {
  std::ostringstream out;
  out << frequency << " Hz";
  return out.str();
}

}  // namespace

TEST(CommonSourceTable, ReaderRejectsBadTables) {
  std::string good = "# generated\n" + table_header + "\n1,16333,5222,1.000\n";
  ASSERT_EQ(parse_table(good, "good").size(), 1u);
  EXPECT_DOUBLE_EQ(parse_table(good, "good")[0].flicker.tolerance, 0.5e-3 + 1e-9 * 1.0);
  EXPECT_DOUBLE_EQ(parse_table(good, "good")[0].output.tolerance, 0.5 + 1e-9 * 16333);

  EXPECT_THROW(read_table("tests/fixtures/noise/no_such_table.csv"), std::runtime_error);
  EXPECT_THROW(parse_table("", "empty"), std::runtime_error);
  EXPECT_THROW(parse_table(table_header + "\n", "no rows"), std::runtime_error);
  EXPECT_THROW(parse_table("frequency,output\n1,2\n", "header"), std::runtime_error);
  EXPECT_THROW(parse_table(table_header + "\n1,16333,5222\n", "short"), std::runtime_error);
  EXPECT_THROW(parse_table(table_header + "\n1,16333,5222,1.000,\n", "long"), std::runtime_error);
  EXPECT_THROW(parse_table(table_header + "\n1,16 333,5222,1.000\n", "space"), std::runtime_error);
  EXPECT_THROW(parse_table(table_header + "\n1 Hz,16333,5222,1.000\n", "unit"), std::runtime_error);
  EXPECT_THROW(parse_table(table_header + "\n1,1.6e4,5222,1.000\n", "exponent"), std::runtime_error);
  EXPECT_THROW(parse_table(table_header + "\n0,16333,5222,1.000\n", "zero"), std::runtime_error);
}

TEST(CommonSourceTable, RowsMatchToTheirPrintedDigits) {
  std::vector<Row> rows;
  try {
    rows = read_table(table_path);
  } catch (const std::exception& error) {
    FAIL() << error.what();
  }
  ASSERT_EQ(rows.size(), 8u) << table_path << ": the document's table has eight rows";

  std::vector<double> frequencies;
  for (const auto& row : rows) frequencies.push_back(row.frequency);

  auto amp = noise::testing::common_source();
  Eigen::VectorXd solution = amp.circuit.operating_point();
  noise::SmallSignal model = amp.circuit.linearise(solution);
  Eigen::VectorXd output = amp.circuit.node_output(amp.drain);
  noise::NoiseResult result = noise::adjoint_noise(model, amp.circuit.noise_sources(solution), output, frequencies);
  auto gain = noise::transfer(model, amp.circuit.ac_excitation(), output, frequencies);
  std::vector<double> input = noise::input_referred(result, gain);
  size_t flicker = source_index(result, "M1 flicker");

  // worst error in units of the table's own rounding
  double worst_output = 0, worst_input = 0, worst_flicker = 0;
  for (size_t index = 0; index < rows.size(); ++index) {
    const Row& row = rows[index];
    double output_density = std::sqrt(result.total[index]) * 1e9;
    double input_density = std::sqrt(input[index]) * 1e9;
    double share = result.shares[index][flicker] / result.total[index];

    EXPECT_NEAR(output_density, row.output.value, row.output.tolerance)
        << hertz(row.frequency) << ": output, table " << row.output.text << " nV/rtHz";
    EXPECT_NEAR(input_density, row.input.value, row.input.tolerance)
        << hertz(row.frequency) << ": input-referred, table " << row.input.text << " nV/rtHz";
    EXPECT_NEAR(share, row.flicker.value, row.flicker.tolerance)
        << hertz(row.frequency) << ": flicker share, table " << row.flicker.text;

    worst_output = std::max(worst_output, std::fabs(output_density - row.output.value) / row.output.tolerance);
    worst_input = std::max(worst_input, std::fabs(input_density - row.input.value) / row.input.tolerance);
    worst_flicker = std::max(worst_flicker, std::fabs(share - row.flicker.value) / row.flicker.tolerance);
  }
  RecordProperty("worst_output_error_over_tolerance", text(worst_output));
  RecordProperty("worst_input_error_over_tolerance", text(worst_input));
  RecordProperty("worst_flicker_error_over_tolerance", text(worst_flicker));
}

namespace {

// The gate is held by an ideal source, so the drain has a single pole. With f = fc tan(theta) at that
// pole the integrand is constant, and the midpoint rule is exact up to rounding.
double white_rms(const noise::Circuit& circuit, int output, double pole, const std::string& source = "") {
  constexpr int midpoints = 64;
  double step = M_PI / 2 / midpoints;
  std::vector<double> angles, frequencies;
  for (int index = 0; index < midpoints; ++index) {
    angles.push_back((index + 0.5) * step);
    frequencies.push_back(pole * std::tan(angles.back()));
  }
  Eigen::VectorXd solution = circuit.operating_point();
  noise::NoiseResult result = noise::adjoint_noise(circuit.linearise(solution), circuit.noise_sources(solution),
                                                   circuit.node_output(output), frequencies);
  size_t share = source.empty() ? 0 : source_index(result, source);
  double power = 0;
  for (int index = 0; index < midpoints; ++index)
    power += (source.empty() ? result.total[index] : result.shares[index][share]) * pole /
             std::pow(std::cos(angles[index]), 2) * step;
  return std::sqrt(power) * 1e6;
}

}  // namespace

TEST(CommonSourceTable, WhiteNoiseIntegral) {
  using namespace noise::testing;
  auto amp = common_source(0.0);
  Eigen::VectorXd solution = amp.circuit.operating_point();
  auto state = noise::level1(amp.device, solution[amp.drain - 1], solution[amp.gate - 1], 0.0);
  double output_resistance = 1 / (1 / drain_resistor + state.d_drain);
  double capacitance = load + feedback;
  double pole = 1 / (2 * M_PI * output_resistance * capacitance);

  double total_rms = white_rms(amp.circuit, amp.drain, pole);
  RecordProperty("total_uv_rms", text(total_rms));
  EXPECT_NEAR(total_rms, 347.6, 0.05 + 1e-9 * 347.6) << "white output noise, uV RMS";

  // RD's share in the amplifier, where it sees RD || 1/gds: kT Rout / (RD C) by hand
  double kt = noise::boltzmann * 300.0;
  double share_rms = white_rms(amp.circuit, amp.drain, pole, "RD thermal");
  EXPECT_NEAR(share_rms, std::sqrt(kt * output_resistance / (drain_resistor * capacitance)) * 1e6, 1e-9 * share_rms);

  // the document's "RD alone" is the amplifier with the transistor taken out, which is kT/C
  noise::Circuit alone(300.0);
  int supply_node = alone.node("supply"), gate_node = alone.node("gate"), drain_node = alone.node("drain");
  alone.voltage_source("VDD", supply_node, 0, supply);
  alone.voltage_source("VG", gate_node, 0, gate_bias, 1.0);
  alone.resistor("RD", supply_node, drain_node, drain_resistor);
  alone.capacitor("CGD", gate_node, drain_node, feedback);
  alone.capacitor("CL", drain_node, 0, load);
  double alone_rms = white_rms(alone, drain_node, 1 / (2 * M_PI * drain_resistor * capacitance));
  RecordProperty("rd_alone_uv_rms", text(alone_rms));
  EXPECT_NEAR(alone_rms, 198.6, 0.05 + 1e-9 * 198.6) << "RD alone, uV RMS";
}
