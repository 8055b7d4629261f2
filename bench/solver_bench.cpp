#include <time.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <utility>
#include <vector>

#include "noise/circuit.h"
#include "noise/solver.h"

namespace noise = fawave::noise;

namespace {

constexpr int repetitions = 100;
constexpr int frequency_count = 100;

struct Ladder {
  int unknowns;
  noise::SmallSignal model;
  std::vector<noise::NoiseSource> sources;
  Eigen::VectorXd output;
};

double cpu_seconds() {
  timespec now{};
  clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now);
  return now.tv_sec + 1e-9 * now.tv_nsec;
}

std::string processor() {
  std::ifstream cpuinfo("/proc/cpuinfo");
  for (std::string line; std::getline(cpuinfo, line);)
    if (line.rfind("model name", 0) == 0) return line.substr(line.find(':') + 2);
  return "unknown processor";
}

// quiet source, then series R, shunt R and shunt C a section
Ladder rc_ladder(int sections) {
  noise::Circuit circuit;
  int previous = circuit.node("in");
  circuit.voltage_source("VIN", previous, 0, 1.0, 1.0);
  for (int section = 1; section <= sections; ++section) {
    std::string suffix = std::to_string(section);
    int node = circuit.node("n" + suffix);
    circuit.resistor("RS" + suffix, previous, node, 1e3);
    circuit.resistor("RP" + suffix, node, 0, 100e3);
    circuit.capacitor("CP" + suffix, node, 0, 1e-12);
    previous = node;
  }
  Eigen::VectorXd solution = circuit.operating_point();
  return {circuit.size(), circuit.linearise(solution), circuit.noise_sources(solution), circuit.node_output(previous)};
}

}  // namespace

int main() {
  std::vector<double> frequencies;
  for (int index = 0; index < frequency_count; ++index)
    frequencies.push_back(1e3 * std::pow(1e6, index / (frequency_count - 1.0)));

  const std::pair<int, const char*> cases[] = {{9, "5.3"}, {19, "12"}, {39, "38"}};  // sections, document's ratio

#ifdef __OPTIMIZE__
  const char* build = "optimised (Release)";
#else
  const char* build = "unoptimised, not Release";
#endif
  std::printf("%s, g++ %s, %s, Eigen %d.%d.%d, %d frequencies from 1 kHz to 1 GHz, %d timed repetitions\n\n",
              processor().c_str(), __VERSION__, build, EIGEN_WORLD_VERSION, EIGEN_MAJOR_VERSION, EIGEN_MINOR_VERSION,
              frequency_count, repetitions);
  std::printf("| noise sources | unknowns | direct us/frequency | adjoint us/frequency | ratio | document's ratio |\n");
  std::printf("|---:|---:|---:|---:|---:|---:|\n");

  try {
    for (const auto& [sections, document_ratio] : cases) {
      Ladder ladder = rc_ladder(sections);
      size_t count = ladder.sources.size();
      if (count != 2u * sections)
        throw noise::NoiseError(std::to_string(sections) + " sections gave " + std::to_string(count) + " sources");

      auto seconds = [&](auto method, noise::NoiseResult* result) {
        double start = cpu_seconds();
        *result = method(ladder.model, ladder.sources, ladder.output, frequencies);
        return cpu_seconds() - start;
      };

      // warm-up, then the methods alternate so that a change of machine load hits both alike
      noise::NoiseResult direct, adjoint;
      seconds(noise::direct_noise, &direct);
      seconds(noise::adjoint_noise, &adjoint);
      double direct_time = 0, adjoint_time = 0;
      for (int repetition = 0; repetition < repetitions; ++repetition) {
        direct_time += seconds(noise::direct_noise, &direct);
        adjoint_time += seconds(noise::adjoint_noise, &adjoint);
      }
      direct_time *= 1e6 / (repetitions * frequencies.size());
      adjoint_time *= 1e6 / (repetitions * frequencies.size());

      // methods must agree
      if (direct.total.size() != frequencies.size() || adjoint.total.size() != frequencies.size())
        throw noise::NoiseError("a result has the wrong number of frequencies");
      for (size_t index = 0; index < frequencies.size(); ++index) {
        double scale = std::max(std::abs(direct.total[index]), std::abs(adjoint.total[index]));
        double difference = std::abs(direct.total[index] - adjoint.total[index]);
        if (!(difference <= 1e-9 * scale)) {
          std::fprintf(stderr,
                       "solver_bench: %zu sources, %g Hz: direct %.12g, adjoint %.12g, relative difference over 1e-9\n",
                       count, frequencies[index], direct.total[index], adjoint.total[index]);
          return 1;
        }
      }

      std::printf("| %zu | %d | %.2f | %.2f | %.1f | %s |\n", count, ladder.unknowns, direct_time, adjoint_time,
                  direct_time / adjoint_time, document_ratio);
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "solver_bench: %s\n", error.what());
    return 1;
  }

  std::printf("\nOur direct method reuses the LU factors of Y for every source, while the document's re-eliminated "
              "a dense matrix for each source, so the ratios are not expected to match.\n");
  return 0;
}
