#include "noise.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>

#include "measure.hpp"

namespace coqtile {

namespace {

void fft(std::vector<std::complex<double>>& x, bool inverse) {
  const size_t n = x.size();
  for (size_t i = 1, j = 0; i < n; ++i) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(x[i], x[j]);
  }
  for (size_t len = 2; len <= n; len <<= 1) {
    double angle = 2 * M_PI / double(len) * (inverse ? 1 : -1);
    std::complex<double> w_len(std::cos(angle), std::sin(angle));
    for (size_t i = 0; i < n; i += len) {
      std::complex<double> w(1);
      for (size_t k = 0; k < len / 2; ++k) {
        std::complex<double> u = x[i + k], v = x[i + k + len / 2] * w;
        x[i + k] = u + v;
        x[i + k + len / 2] = u - v;
        w *= w_len;
      }
    }
  }
}

}  // namespace

FrequencyNoise::FrequencyNoise(const std::vector<std::pair<double, double>>& dbc_hz, double f0_hz,
                               double step_s, uint64_t seed, int log2_block)
    : table_(dbc_hz), f0_(f0_hz), step_(step_s), block_(size_t(1) << log2_block), random_(seed) {
  if (!(f0_hz > 0) || !(step_s > 0) || log2_block < 4 || log2_block > 24)
    throw std::runtime_error("frequency noise: bad carrier, step or block");
  PhaseNoise{table_}.dbc_hz(1e6);
  next_ = block_;
}

double FrequencyNoise::increment_density(double hz) const {
  double s = std::sin(M_PI * hz * step_);
  return 4 * s * s * 2 * std::pow(10.0, PhaseNoise{table_}.dbc_hz(hz) / 10);
}

// one block by spectral synthesis; E|X_m|^2 = n S(f_m) / (2 step) for a one-sided density S
void FrequencyNoise::refill() {
  const size_t n = block_;
  std::normal_distribution<double> normal(0.0, 1.0);
  std::vector<std::complex<double>> x(n);
  PhaseNoise pn{table_};
  for (size_t m = 1; m <= n / 2; ++m) {
    double f = double(m) / (double(n) * step_);
    double s = std::sin(M_PI * f * step_);
    double density = 4 * s * s * 2 * std::pow(10.0, pn.dbc_hz(f) / 10);
    double scale = std::sqrt(double(n) * density / (2 * step_));
    double re = normal(random_), im = normal(random_);
    if (m == n / 2) {
      x[m] = scale * re;
    } else {
      x[m] = scale * std::complex<double>(re, im) / std::sqrt(2.0);
      x[n - m] = std::conj(x[m]);
    }
  }
  fft(x, true);
  values_.resize(n);
  const double radians_to_y = 1.0 / (2 * M_PI * f0_ * step_);
  for (size_t k = 0; k < n; ++k) values_[k] = x[k].real() / double(n) * radians_to_y;
  next_ = 0;
}

double FrequencyNoise::next() {
  if (next_ >= block_) refill();
  return values_[next_++];
}

}  // namespace coqtile
