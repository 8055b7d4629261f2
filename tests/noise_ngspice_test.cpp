#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include <unistd.h>

#include "kit/kit.h"
#include "noise/circuit.h"
#include "noise/netlist.h"
#include "noise/solver.h"
#include "spice/init.h"
#include "spice/session.h"

using namespace fawave;
namespace fs = std::filesystem;

// Second simulation of the solver: ngspice .noise on the same common-source netlist that our reader
// takes, part by part. ngspice's Boltzmann constant and oxide permittivity differ from ours in the
// seventh digit, far below the bound, which still catches a factor of 2 or a density read as an amplitude.
TEST(NgspiceCrossCheck, CommonSourceNoiseParts) {
  const std::vector<int> points{0, 5, 7, 9};  // 1 Hz, 100 kHz, 10 MHz and 1 GHz of the sweep
  std::vector<std::string> expected;
  for (int point : points)
    for (const char* part : {"frequency_", "total_", "channel_", "flicker_", "resistor_"})
      expected.push_back(part + std::to_string(point));
  // a copy in a folder of its own, because the session writes its log beside the deck
  fs::path folder = fs::temp_directory_path() / ("fawave_noise_" + std::to_string(getpid()));
  fs::create_directories(folder);
  for (const char* name : {"common_source_noise.sp", "common_source.cir"})
    fs::copy_file(fs::path("tests/cases/noise") / name, folder / name, fs::copy_options::overwrite_existing);
  spice::write_init(folder.string(), spice::init_text(kit::default_kit_root()));
  auto run = spice::run_session((folder / "common_source_noise.sp").string(), expected);

  noise::Circuit circuit = noise::read_netlist("tests/cases/noise/common_source.cir");
  std::vector<double> frequencies;
  for (int point : points) frequencies.push_back(run.values.at("frequency_" + std::to_string(point)));
  Eigen::VectorXd solution = circuit.operating_point();
  auto ours = noise::adjoint_noise(circuit.linearise(solution), circuit.noise_sources(solution),
                                   circuit.node_output(circuit.find_node("drain")), frequencies);

  auto index = [&](const std::string& name) {
    for (size_t position = 0; position < ours.names.size(); ++position)
      if (ours.names[position] == name) return static_cast<int>(position);
    return -1;
  };
  double worst = 0;
  for (auto [part, source] : {std::pair<std::string, std::string>{"total", ""}, {"channel", "m1 thermal"},
                              {"flicker", "m1 flicker"}, {"resistor", "rd thermal"}}) {
    int share = source.empty() ? -1 : index(source);
    ASSERT_TRUE(source.empty() || share >= 0) << "no source " << source;
    for (size_t position = 0; position < points.size(); ++position) {
      double theirs = run.values.at(part + "_" + std::to_string(points[position]));
      double mine = share < 0 ? ours.total[position] : ours.shares[position][share];
      worst = std::max(worst, std::fabs(mine / theirs - 1));
      EXPECT_LT(std::fabs(mine / theirs - 1), 1e-3)
          << part << " at " << frequencies[position] << " Hz: ngspice " << theirs << ", ours " << mine << " V^2/Hz";
    }
  }
  std::printf("ngspice against ours, worst part or total: %.2e relative\n", worst);
}
