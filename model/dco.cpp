#include "dco.hpp"

#include <algorithm>
#include <cmath>

double Dco::hz_at(double t) const {
  if (tau_ <= 0) return ft_;
  return ft_ + (f0_ - ft_) * std::exp(-(t - t0_) / tau_);
}

double Dco::phase_at(double t) const {
  double dt = t - t0_;
  if (tau_ <= 0) return theta0_ + ft_ * dt;
  return theta0_ + ft_ * dt + (f0_ - ft_) * tau_ * (1 - std::exp(-dt / tau_));
}

double Dco::time_of_phase(double theta) const {
  double t = t0_ + (theta - theta0_) / std::max(ft_, 1.0);
  for (int i = 0; i < 50; ++i) {
    double step = (phase_at(t) - theta) / hz_at(t);
    t -= step;
    if (std::abs(step) < 1e-18) break;
  }
  return t;
}

void Dco::set_tau(double t, double tau_s) {
  theta0_ = phase_at(t);
  f0_ = hz_at(t);
  t0_ = t;
  tau_ = tau_s;
}

void Dco::retarget(double t, double hz) {
  if (hz == ft_) return;
  theta0_ = phase_at(t);
  f0_ = hz_at(t);
  t0_ = t;
  ft_ = hz;
}
