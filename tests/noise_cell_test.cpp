#include <gtest/gtest.h>

#include <cmath>
#include <complex>
#include <filesystem>
#include <algorithm>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include "kit/kit.h"
#include "noise/cell.h"
#include "noise/device.h"
#include "noise/operating.h"
#include "spice/init.h"
#include "spice/session.h"

using namespace fawave;
using namespace fawave::noise;
namespace fs = std::filesystem;

namespace {

const std::string cases = "tests/cases/noise/";

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("fawave_noise_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  spice::write_init(folder.string(), spice::init_text(kit::default_kit_root()));
  return folder;
}

std::string models() {
  return ".lib \"" + kit::default_kit_root() + "/libs.tech/combined/sky130.lib.spice\" tt\n.temp 27\n";
}

// ONE TRANSISTOR
// nfet_01v8, w = 0.65 um, l = 0.15 um, Vgs = Vds = 0.9 V at 27 C: one session for the operating point and
// ngspice's terminal admittances (each terminal excited in turn), one device-level noise session
struct OneTransistor : ::testing::Test {
  static inline CellNetlist netlist;
  static inline std::map<std::string, double> voltages;
  static inline std::vector<Columns> admittance;   // column j: every terminal current with terminal j at 1 V AC
  static inline Columns device;                    // after run_device_session
  static inline std::string dump_log;
  static inline const std::vector<std::string> terminals{"d", "g", "s", "b"};

  static void SetUpTestSuite() {
    netlist = read_cell_netlist(cases + "one_nfet.spice", "one_nfet");
    fs::path folder = scratch("one_transistor");
    std::string deck = "* one nfet_01v8\n" + models() + ".include \"" + fs::absolute(cases + "one_nfet.spice").string() +
                       "\"\n.option reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
                       "vd d 0 dc 0.9 ac 0\nvg g 0 dc 0.9 ac 0\nvs s 0 dc 0 ac 0\nvb b 0 dc 0 ac 0\nxdut d g s b one_nfet\n"
                       ".control\nset noaskquit\nset numdgt=12\nset wr_singlescale\nset wr_vecnames\nop\n" +
                       dump_lines(netlist);
    for (const auto& j : terminals) {
      for (const auto& k : terminals) deck += "alter v" + k + " acmag = " + (k == j ? "1" : "0") + "\n";
      deck += "ac dec 1 1e3 1e10\nwrdata y" + j + ".txt i(vd) i(vg) i(vs) i(vb)\n";
    }
    deck += ".endc\n.end\n";
    spice::write_file((folder / "one.sp").string(), deck);
    auto run = spice::run_session((folder / "one.sp").string(), {});
    dump_log = spice::read_file(run.log);
    voltages = read_dump(dump_log, run.log, netlist);
    for (const auto& j : terminals) admittance.push_back(read_columns((folder / ("y" + j + ".txt")).string()));
  }

  // the device-level session, which only the density test needs: ctest runs every test in a process of its own
  static void run_device_session() {
    fs::path folder = scratch("one_transistor_device");
    const auto [devices, analyses] = device_lines(netlist, voltages, "dec 1 1e3 1e10", "one");
    std::string device_deck = "* one nfet_01v8 alone\n" + models() + devices +
                              "\n.control\nset noaskquit\nset numdgt=12\nset sqrnoise\nset wr_singlescale\nset wr_vecnames\n" +
                              analyses + ".endc\n.end\n";
    spice::write_file((folder / "device.sp").string(), device_deck);
    spice::run_session((folder / "device.sp").string(), {});
    device = read_columns((folder / "one.device0.txt").string());
  }

  // our terminal admittance matrix at each frequency of the ac sweep
  static std::vector<std::vector<std::complex<double>>> ours(const Transistor& transistor) {
    Network network;
    std::vector<int> sources;
    for (const auto& t : terminals) network.node(t);
    for (const auto& t : terminals) sources.push_back(network.source("v" + t, network.find(t), 0));
    Transistor copy = transistor;
    copy.drain = "d", copy.gate = "g", copy.source = "s", copy.body = "b";
    stamp_transistor(network, copy, "");
    const auto model = network.build();
    const auto frequencies = admittance.front().values("frequency");
    std::vector<std::vector<std::complex<double>>> y(16);
    for (size_t i = 0; i < 4; ++i)
      for (size_t j = 0; j < 4; ++j)
        y[i * 4 + j] = transfer(model, network.branch_vector(sources[j]), network.branch_vector(sources[i]), frequencies);
    return y;
  }

  // Worst error of every entry over the sweep, in percent of the largest entry of its column (the
  // terminal currents of one excitation). Against the entry itself the body row misses at low frequency
  // (Ybs 3.4e-12 S at 1 kHz, 1e-8 of gm), because the op point prints no impact-ionisation conductance.
  static double worst_error(const std::vector<std::vector<std::complex<double>>>& y, std::string* where,
                            bool of_entry = false) {
    double worst = 0;
    for (size_t j = 0; j < 4; ++j) {
      const auto frequencies = admittance[j].values("frequency");
      for (size_t f = 0; f < frequencies.size(); ++f) {
        std::complex<double> reference[4];
        double largest = 0;
        for (size_t i = 0; i < 4; ++i) {
          const auto name = "i(v" + terminals[i] + ")";
          reference[i] = {admittance[j].values(name)[f], admittance[j].values(name, 1)[f]};
          largest = std::max(largest, std::abs(reference[i]));
        }
        for (size_t i = 0; i < 4; ++i) {
          double scale = of_entry ? std::abs(reference[i]) : largest;
          double error = std::abs(y[i * 4 + j][f] - reference[i]) / scale * 100;
          if (error > worst) {
            worst = error;
            *where = "Y" + terminals[i] + terminals[j] + " at " + std::to_string(frequencies[f]) + " Hz";
          }
        }
      }
    }
    return worst;
  }
};

}  // namespace

// design review R4: without the drain and source resistors the transconductance is 2.7 % high, so the
// same comparison must fail on the transistor stamped without them
TEST_F(OneTransistor, TerminalAdmittancesAgainstAc) {
  std::string where;
  double worst = worst_error(ours(netlist.transistors.front()), &where);
  std::cout << "worst terminal admittance error " << worst << " % (" << where << ")\n";
  EXPECT_LT(worst, 1.0) << where;
  double entry = worst_error(ours(netlist.transistors.front()), &where, true);
  std::cout << "worst error against each entry itself " << entry << " % (" << where << "), not gated\n";

  Transistor bare = netlist.transistors.front();
  bare.sheet_resistance = 0;
  double without = worst_error(ours(bare), &where);
  std::cout << "worst error without the drain and source resistors " << without << " % (" << where << ")\n";
  EXPECT_GT(without, 2.0) << where;
}

// design review R7: a density read as an amplitude is about 4.5e11 times too large, and a factor of 2 leaves
// the range; the drain-side and body resistors must come out as 4kT/R
TEST_F(OneTransistor, ChannelDensityBetweenOneAndThreeTimesFourKTgm) {
  run_device_session();
  const auto& transistor = netlist.transistors.front();
  const auto grid = device.values("frequency");
  const auto densities = device_densities(transistor, 0, device, grid);
  const double four_kt_gm = 4 * boltzmann * 300.15 * transistor.value("gm");
  for (size_t f = 0; f < grid.size(); ++f) {
    double ratio = densities.at("id")[f] / four_kt_gm;
    EXPECT_GE(ratio, 1.0) << grid[f] << " Hz";
    EXPECT_LE(ratio, 3.0) << grid[f] << " Hz";
  }
  std::cout << "channel density " << densities.at("id").back() << " A^2/Hz, " << densities.at("id").back() / four_kt_gm
            << " times 4kT gm (gm " << transistor.value("gm") << " S)\n";

  // tnoimod 1 moves part of the channel noise onto the source-side resistor, so it is no 4kT/R
  const double source_thermal = 4 * boltzmann * 300.15 / (transistor.sheet_resistance * transistor.value("nrs"));
  std::cout << "source-side resistor " << densities.at("rs").back() / source_thermal << " times 4kT/R\n";
  EXPECT_LT(densities.at("rs").back() / source_thermal, 0.5);

  for (const auto* name : {"rd", "rbps", "rbpd", "rbpb", "rbsb", "rbdb"}) {
    double ohms = std::string(name) == "rd" ? transistor.sheet_resistance * transistor.value("nrd") : transistor.value(name);
    double thermal = 4 * boltzmann * 300.15 / ohms;
    EXPECT_NEAR(densities.at(name).back() / thermal, 1.0, 1e-4) << name;
  }
}

// OPERATING-POINT DUMP
TEST_F(OneTransistor, GarbledOrTruncatedDumpFailsNamingTheFile) {
  fs::path folder = scratch("dump");
  const std::string value = "t0_gm = ";
  size_t at = dump_log.find(value);
  ASSERT_NE(at, std::string::npos);

  std::string garbled = dump_log;
  garbled.insert(at + value.size(), "x");
  std::string truncated = dump_log.substr(0, dump_log.find("t0_cgg"));
  std::string repeated = dump_log + "\nt0_gm = 1e-4\n";

  for (const auto& [name, text] : {std::pair<std::string, std::string>{"garbled.log", garbled}, {"truncated.log", truncated},
                                   {"repeated.log", repeated}}) {
    std::string path = (folder / name).string();
    spice::write_file(path, text);
    CellNetlist copy = netlist;
    try {
      read_dump(spice::read_file(path), path, copy);
      ADD_FAILURE() << name << " was read";
    } catch (const NoiseError& error) {
      EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
    }
  }
}

// BIAS SEARCH
namespace {

spice::SessionResult bias_session(const std::string& cell, const std::string& name) {
  fs::path folder = scratch(name);
  CellDeck deck;
  deck.cell = cell;
  deck.corner = "none";
  deck.arc = "A to Y";
  deck.netlist = fs::absolute(cases + cell + ".spice").string();
  deck.ports = {"A", "Y", "VPWR", "VGND"};
  deck.sources = "vVPWR VPWR 0 1.8\nvVGND VGND 0 0\n";
  deck.input = "A";
  deck.output = "Y";
  deck.vdd = 1.8;
  deck.load = 1e-15;
  spice::write_file((folder / "bias.sp").string(), render_cell_deck(deck, "decks/noise.sp"));
  return spice::run_session((folder / "bias.sp").string(), {});
}

std::map<std::string, double> found_at(int steps, double output) {
  return {{"bias_crossing", 1}, {"bias_found", 1}, {"bias_steps", static_cast<double>(steps)}, {"bias_input", 0.7},
          {"bias_output", output}, {"bias_low_output", 1.8}, {"bias_high_output", 0}};
}

}  // namespace

TEST(BiasSearch, OutputThatNeverCrossesHalfTheSupplyFails) {
  auto run = bias_session("never_crosses", "never");
  try {
    read_bias(run.values, 1.8, run.log);
    FAIL() << "a bias was found";
  } catch (const NoiseError& error) {
    EXPECT_NE(std::string(error.what()).find("never crosses half the supply"), std::string::npos) << error.what();
  }
}

TEST(BiasSearch, StepLimitIsHitAtSixtyAndNoFurther) {
  auto run = bias_session("jumps", "jumps");
  EXPECT_EQ(run.values.at("bias_steps"), 60);
  EXPECT_EQ(run.values.at("bias_found"), 0);
  try {
    read_bias(run.values, 1.8, run.log);
    FAIL() << "a bias was found";
  } catch (const NoiseError& error) {
    EXPECT_NE(std::string(error.what()).find("after 60 steps"), std::string::npos) << error.what();
  }
}

TEST(BiasSearch, ToleranceAndStepLimitEdges) {
  EXPECT_NO_THROW(read_bias(found_at(60, 0.9 + 9.99e-6), 1.8, "log"));
  EXPECT_NO_THROW(read_bias(found_at(60, 0.9 - 9.99e-6), 1.8, "log"));
  EXPECT_THROW(read_bias(found_at(60, 0.9 + 10.01e-6), 1.8, "log"), NoiseError);
  EXPECT_THROW(read_bias(found_at(60, 0.9 - 10.01e-6), 1.8, "log"), NoiseError);
  EXPECT_THROW(read_bias(found_at(61, 0.9), 1.8, "log"), NoiseError);
  auto missing = found_at(10, 0.9);
  missing.erase("bias_output");
  EXPECT_THROW(read_bias(missing, 1.8, "log"), NoiseError);
}

// NETLIST AND DATA FILES
TEST(CellNetlist, InlineCommentsAndContinuationLines) {
  auto netlist = read_cell_netlist(cases + "floating.spice", "floating");
  ASSERT_EQ(netlist.transistors.size(), 1u);
  EXPECT_EQ(netlist.transistors.front().parameters, "ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15");
  ASSERT_EQ(netlist.capacitors.size(), 1u);
  EXPECT_DOUBLE_EQ(netlist.capacitors.front().farads, 0.0165e-15);
  EXPECT_EQ(netlist.transistors.front().instance, "m.xdut.x0.msky130_fd_pr__nfet_01v8");
}

TEST(CellNetlist, OtherCardsAndMissingCellsFail) {
  try {
    read_cell_netlist(cases + "resistor_card.spice", "resistor_card");
    FAIL();
  } catch (const NoiseError& error) {
    EXPECT_NE(std::string(error.what()).find("resistor_card.spice:4:"), std::string::npos) << error.what();
  }
  EXPECT_THROW(read_cell_netlist(cases + "floating.spice", "nokit_cell"), NoiseError);
  EXPECT_THROW(read_cell_netlist(cases + "absent.spice", "floating"), NoiseError);
}

TEST(Columns, GarbledShortOrMissingFilesFail) {
  fs::path folder = scratch("columns");
  auto write = [&](const std::string& name, const std::string& text) {
    spice::write_file((folder / name).string(), text);
    return (folder / name).string();
  };
  auto good = read_columns(write("good.txt", " frequency v(y) v(y)\n 1e3 0.5 -0.25\n 1e4 0.4 -0.5\n"));
  EXPECT_EQ(good.values("v(y)", 1), (std::vector<double>{-0.25, -0.5}));
  EXPECT_THROW(read_columns(write("garbled.txt", " frequency v(y)\n 1e3 0.5x\n")), NoiseError);
  EXPECT_THROW(read_columns(write("short.txt", " frequency v(y) v(y)\n 1e3 0.5\n")), NoiseError);
  EXPECT_THROW(read_columns(write("empty.txt", "")), NoiseError);
  EXPECT_THROW(read_columns(write("names.txt", " frequency v(y)\n")), NoiseError);
  EXPECT_THROW(read_columns((folder / "absent.txt").string()), NoiseError);
  EXPECT_THROW(good.values("i(vdd)"), NoiseError);
}

// CHECK FIGURES
TEST(NoiseFigures, WorstPercentInBothOrders) {
  auto [first, at_first] = worst_percent({1.10, 1.02}, {1.0, 1.0});
  EXPECT_NEAR(first, 10.0, 1e-9);
  EXPECT_EQ(at_first, 0u);
  auto [second, at_second] = worst_percent({1.02, 0.90}, {1.0, 1.0});
  EXPECT_NEAR(second, 10.0, 1e-9);
  EXPECT_EQ(at_second, 1u);
  EXPECT_THROW(worst_percent({1.0}, {0.0}), NoiseError);
  EXPECT_THROW(worst_percent({1.0, 2.0}, {1.0}), NoiseError);
}

TEST(NoiseFigures, JitterBoundIsFivePercentOrOneFemtosecond) {
  // 5 % of 100 fs is the larger
  EXPECT_LT(jitter_ratio(104.9e-15, 100e-15), 1.0);
  EXPECT_GT(jitter_ratio(105.1e-15, 100e-15), 1.0);
  EXPECT_GT(jitter_ratio(94.9e-15, 100e-15), 1.0);
  // 1 fs is larger than 5 % of 10 fs
  EXPECT_LT(jitter_ratio(10.99e-15, 10e-15), 1.0);
  EXPECT_GT(jitter_ratio(11.01e-15, 10e-15), 1.0);
  EXPECT_THROW(jitter_ratio(1e-15, 0), NoiseError);
}

// REPORTS
TEST(NoiseReports, EveryCsvRowHoldsEveryColumn) {
  NoiseReport report;
  report.frequencies = {1e3, 1.122018454302e10};
  report.density = {9.120911057e-09, 1.087702e-17};
  report.input_referred = {2.268857058e-12, 3.960315e-16};
  report.gain = {{-6.340383725e+01, 1.2345678e-03}, {0.165726, -2.5e-1}};
  report.checked = true;
  report.reference_density = {9.1209e-09, 1.0877e-17};
  for (const auto* card : {"X0", "X1"}) {
    DeviceNoise device;
    device.card = card;
    device.share = {0.25, 0.75};
    device.reference_share = {0.5, 0.5};
    report.devices.push_back(device);
  }
  fs::path path = scratch("csv") / "report.csv";
  spice::write_file(path.string(), report_csv(report));
  std::ifstream in(path);
  std::string line;
  std::getline(in, line);
  const size_t fields = std::count(line.begin(), line.end(), ',') + 1;
  EXPECT_EQ(fields, 5u + 2 + 1 + 2);
  for (int row = 0; std::getline(in, line); ++row) {
    EXPECT_EQ(static_cast<size_t>(std::count(line.begin(), line.end(), ',') + 1), fields) << line;
    std::istringstream cells(line);
    std::vector<double> values;
    for (std::string cell; std::getline(cells, cell, ',');) values.push_back(std::stod(cell));
    EXPECT_NEAR(values[3] / report.gain[row].real(), 1.0, 1e-9);
    EXPECT_NEAR(values[4] / report.gain[row].imag(), 1.0, 1e-9);
  }
}
