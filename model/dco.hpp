#pragma once

// DCO phase in cycles, its frequency relaxing exponentially to the target of its codes
class Dco {
 public:
  Dco(double tau_s, double hz) : tau_(tau_s), f0_(hz), ft_(hz) {}
  // a new settling time from t on, phase and frequency continuous
  void set_tau(double t, double tau_s);
  double tau() const { return tau_; }

  double hz_at(double t) const;
  double phase_at(double t) const;
  // the instant the phase reaches theta (Newton; the phase only rises)
  double time_of_phase(double theta) const;
  // a new target from t on, keeping phase and frequency continuous
  void retarget(double t, double hz);
  // an instant jump of the phase (a bench start)
  void shift_phase(double cycles) { theta0_ += cycles; }
  double target() const { return ft_; }

 private:
  double tau_ = 0;
  double t0_ = 0, theta0_ = 0, f0_, ft_;
};
