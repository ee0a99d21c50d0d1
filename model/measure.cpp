#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace coqtile {

namespace {

void require(bool ok, const char* what) {
  if (!ok) throw std::runtime_error(what);
}

// Gaussian elimination with partial pivoting, n x n
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b) {
  size_t n = b.size();
  for (size_t c = 0; c < n; ++c) {
    size_t piv = c;
    for (size_t r = c + 1; r < n; ++r)
      if (std::abs(a[r][c]) > std::abs(a[piv][c])) piv = r;
    require(std::abs(a[piv][c]) > 1e-300, "singular fit");
    std::swap(a[c], a[piv]);
    std::swap(b[c], b[piv]);
    for (size_t r = c + 1; r < n; ++r) {
      double m = a[r][c] / a[c][c];
      for (size_t j = c; j < n; ++j) a[r][j] -= m * a[c][j];
      b[r] -= m * b[c];
    }
  }
  std::vector<double> x(n);
  for (size_t i = n; i-- > 0;) {
    double s = b[i];
    for (size_t j = i + 1; j < n; ++j) s -= a[i][j] * x[j];
    x[i] = s / a[i][i];
  }
  return x;
}

}  // namespace

cplx fit_tone(const std::vector<double>& x, double cycles_per_sample) {
  require(x.size() >= 8, "tone fit needs 8 samples or more");
  require(cycles_per_sample > 0 && cycles_per_sample < 0.5, "tone must lie below half the sample rate");
  const double w = 2 * M_PI * cycles_per_sample;
  const double mid = 0.5 * (x.size() - 1);
  std::vector<std::vector<double>> a(4, std::vector<double>(4, 0.0));
  std::vector<double> b(4, 0.0);
  for (size_t k = 0; k < x.size(); ++k) {
    require(std::isfinite(x[k]), "tone fit: sample is not a number");
    double basis[4] = {1.0, (k - mid) / mid, std::cos(w * k), std::sin(w * k)};
    for (int i = 0; i < 4; ++i) {
      b[i] += basis[i] * x[k];
      for (int j = 0; j < 4; ++j) a[i][j] += basis[i] * basis[j];
    }
  }
  auto c = solve(a, b);
  // a cos(wk) + b sin(wk) = Re((a - j b) e^{jwk})
  return cplx(c[2], -c[3]);
}

static void check_points(const std::vector<TransferPoint>& points) {
  require(points.size() >= 2, "transfer needs two points or more");
  for (size_t i = 0; i < points.size(); ++i) {
    require(std::isfinite(points[i].hz) && points[i].hz > 0, "transfer: bad frequency");
    require(std::isfinite(points[i].h.real()) && std::isfinite(points[i].h.imag()), "transfer: value is not a number");
    if (i) require(points[i].hz > points[i - 1].hz, "transfer: frequencies must rise");
  }
}

double bandwidth_3db_hz(const std::vector<TransferPoint>& points) {
  check_points(points);
  const double limit = -10 * std::log10(2.0);
  auto db = [](cplx h) { return 20 * std::log10(std::max(std::abs(h), 1e-300)); };
  require(db(points.front().h) > limit, "transfer starts below -3 dB");
  for (size_t i = 1; i < points.size(); ++i) {
    double d0 = db(points[i - 1].h), d1 = db(points[i].h);
    if (d1 <= limit) {
      double u = (limit - d0) / (d1 - d0);
      double l0 = std::log(points[i - 1].hz), l1 = std::log(points[i].hz);
      return std::exp(l0 + u * (l1 - l0));
    }
  }
  throw std::runtime_error("transfer never falls to -3 dB");
}

double peaking_db(const std::vector<TransferPoint>& points) {
  check_points(points);
  double best = 0;
  for (auto& p : points) best = std::max(best, 20 * std::log10(std::abs(p.h)));
  return best;
}

cplx transfer_at(const std::vector<TransferPoint>& points, double hz) {
  check_points(points);
  if (hz <= points.front().hz) return points.front().h;
  if (hz >= points.back().hz) return points.back().h;
  auto hi = std::upper_bound(points.begin(), points.end(), hz,
                             [](double f, const TransferPoint& p) { return f < p.hz; });
  auto lo = hi - 1;
  double u = std::log(hz / lo->hz) / std::log(hi->hz / lo->hz);
  return lo->h + u * (hi->h - lo->h);
}

std::vector<cplx> loop_poles(double g, double r) {
  // Durand-Kerner on the monic cubic
  const cplx c2 = -2.0, c1 = 1 + g + g * r, c0 = -g;
  auto poly = [&](cplx z) { return ((z + c2) * z + c1) * z + c0; };
  std::vector<cplx> z = {cplx(0.4, 0.9), cplx(0.4, 0.9) * cplx(0.4, 0.9), cplx(0.4, 0.9) * cplx(0.4, 0.9) * cplx(0.4, 0.9)};
  for (int it = 0; it < 500; ++it) {
    double moved = 0;
    for (size_t i = 0; i < 3; ++i) {
      cplx den = 1.0;
      for (size_t j = 0; j < 3; ++j)
        if (j != i) den *= z[i] - z[j];
      cplx d = poly(z[i]) / den;
      z[i] -= d;
      moved = std::max(moved, std::abs(d));
    }
    if (moved < 1e-15) break;
  }
  return z;
}

double largest_pole_radius(double g, double r) {
  double m = 0;
  for (auto& z : loop_poles(g, r)) m = std::max(m, std::abs(z));
  return m;
}

cplx closed_loop(double g, double r, double hz, double fref_hz) {
  cplx z = std::polar(1.0, 2 * M_PI * hz / fref_hz);
  return g * ((1 + r) * z - 1.0) / (((z - 2.0) * z + (1 + g + g * r)) * z - g);
}

double PhaseNoise::dbc_hz(double hz) const {
  require(points.size() >= 2, "phase noise needs two offsets or more");
  for (size_t i = 0; i < points.size(); ++i) {
    require(points[i].first > 0 && std::isfinite(points[i].second), "phase noise: bad point");
    if (i) require(points[i].first > points[i - 1].first, "phase noise: offsets must rise");
  }
  size_t i = 1;
  while (i + 1 < points.size() && hz > points[i].first) ++i;
  auto& a = points[i - 1];
  auto& b = points[i];
  double slope = (b.second - a.second) / std::log10(b.first / a.first);
  return a.second + slope * std::log10(hz / a.first);
}

// integral over log f: \int y(f) df = \int y f dln f, Simpson on a fine grid
static double integrate_log(double f1, double f2, const std::function<double(double)>& y) {
  require(f1 > 0 && f2 > f1, "integration band must be positive and rising");
  int n = std::max(64, 2 * static_cast<int>(std::ceil(200 * std::log10(f2 / f1))));
  double h = std::log(f2 / f1) / n, sum = 0;
  for (int i = 0; i <= n; ++i) {
    double f = f1 * std::exp(i * h);
    double w = (i == 0 || i == n) ? 1 : (i % 2 ? 4 : 2);
    double v = y(f) * f;
    require(std::isfinite(v), "integrand is not a number");
    sum += w * v;
  }
  return sum * h / 3;
}

double integrate_jitter_s(const PhaseNoise& pn, double f0_hz, double f1_hz, double f2_hz,
                          const std::function<double(double)>& weight2) {
  require(f0_hz > 0, "carrier must be positive");
  double rad2 = integrate_log(f1_hz, f2_hz, [&](double f) {
    return 2 * std::pow(10.0, pn.dbc_hz(f) / 10) * (weight2 ? weight2(f) : 1.0);
  });
  return std::sqrt(rad2) / (2 * M_PI * f0_hz);
}

double integrate_time_noise_s(double s2_per_hz, double f1_hz, double f2_hz,
                              const std::function<double(double)>& weight2) {
  require(s2_per_hz >= 0 && std::isfinite(s2_per_hz), "noise density must be a number >= 0");
  return std::sqrt(integrate_log(f1_hz, f2_hz, [&](double f) {
    return s2_per_hz * (weight2 ? weight2(f) : 1.0);
  }));
}

void OfferedCodes::offer(const Codes& c) {
  recent_.insert(recent_.begin(), c);
  if (recent_.size() > depth) recent_.pop_back();
}

void OfferedCodes::load(const Codes& c) {
  if (c == held_) return;
  held_ = c;
  ++loads_;
  for (const Codes& r : recent_)
    if (r == c) return;
  ++foreign_;
  last_foreign_ = c;
}

void OfferedCodes::clear() {
  loads_ = foreign_ = 0;
  last_foreign_ = Codes{};
}

double least(const std::vector<double>& values) {
  require(!values.empty(), "no values");
  double m = values.front();
  for (double v : values) {
    require(std::isfinite(v), "value is not a number");
    m = std::min(m, v);
  }
  return m;
}

double greatest(const std::vector<double>& values) {
  require(!values.empty(), "no values");
  double m = values.front();
  for (double v : values) {
    require(std::isfinite(v), "value is not a number");
    m = std::max(m, v);
  }
  return m;
}

}  // namespace coqtile
