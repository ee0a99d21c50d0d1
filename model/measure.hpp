#pragma once

#include <complex>
#include <functional>
#include <vector>

namespace coqtile {

using cplx = std::complex<double>;

// least-squares fit of x[k] = c + d k + Re(a e^{j w k}); returns a (amplitude and phase)
cplx fit_tone(const std::vector<double>& x, double cycles_per_sample);

struct TransferPoint {
  double hz;
  cplx h;
};

// -3 dB point: the first frequency, going up, where |h| falls through 1/sqrt(2) (log f, dB linear)
double bandwidth_3db_hz(const std::vector<TransferPoint>& points);
// largest |h| in dB (never below 0)
double peaking_db(const std::vector<TransferPoint>& points);
// linear in log f between points, held flat beyond the ends
cplx transfer_at(const std::vector<TransferPoint>& points, double hz);

// characteristic z^3 - 2 z^2 + (1 + g + g r) z - g, r = beta / alpha
std::vector<cplx> loop_poles(double g, double r);
double largest_pole_radius(double g, double r);
// closed-loop g((1 + r) z - 1) / (z^3 - 2 z^2 + (1 + g + g r) z - g) at f
cplx closed_loop(double g, double r, double hz, double fref_hz);

// phase-noise table (offset Hz, dBc/Hz), power law between its points and beyond its ends
struct PhaseNoise {
  std::vector<std::pair<double, double>> points;
  double dbc_hz(double hz) const;
};

// rms jitter in s from a single-sideband phase noise at carrier f0, weighted by |w(f)|^2
double integrate_jitter_s(const PhaseNoise& pn, double f0_hz, double f1_hz, double f2_hz,
                          const std::function<double(double)>& weight2);
// rms jitter in s of a time-domain noise of spectral density s2 (s^2/Hz, one-sided), weighted
double integrate_time_noise_s(double s2_per_hz, double f1_hz, double f2_hz,
                              const std::function<double(double)>& weight2);

// p, band and fine as one code word
struct Codes {
  int p = 0, band = 0, fine = 0;
  bool operator==(const Codes& o) const { return p == o.p && band == o.band && fine == o.fine; }
};

// the eoc registers may only load a word the clk side offered in its last few cycles; a word
// mixed from two offers (a torn load) is counted as foreign
class OfferedCodes {
 public:
  static constexpr size_t depth = 8;
  void offer(const Codes& c);
  void load(const Codes& c);
  void clear();
  long loads() const { return loads_; }
  long foreign() const { return foreign_; }
  const Codes& last_foreign() const { return last_foreign_; }

 private:
  std::vector<Codes> recent_;
  Codes held_;
  long loads_ = 0, foreign_ = 0;
  Codes last_foreign_;
};

// the worst of a set (both refuse an empty set or a non-number)
double least(const std::vector<double>& values);
double greatest(const std::vector<double>& values);

}  // namespace coqtile
