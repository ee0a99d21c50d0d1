#pragma once

#include <cstdint>
#include <random>
#include <utility>
#include <vector>

namespace coqtile {

// fractional frequency noise of the DCO, one value a reference cycle, whose phase spectrum at
// the carrier f0 follows a phase-noise table (power law between its points and beyond its ends)
class FrequencyNoise {
 public:
  FrequencyNoise(const std::vector<std::pair<double, double>>& dbc_hz, double f0_hz, double step_s,
                 uint64_t seed, int log2_block = 20);
  // y of the next cycle: the DCO runs at f (1 + y) for that cycle
  double next();
  // one-sided density of the phase increment a cycle, rad^2/Hz, that the synthesis aims at
  double increment_density(double hz) const;

 private:
  void refill();

  std::vector<std::pair<double, double>> table_;
  double f0_, step_;
  size_t block_;
  std::mt19937_64 random_;
  std::vector<double> values_;
  size_t next_ = 0;
};

}  // namespace coqtile
