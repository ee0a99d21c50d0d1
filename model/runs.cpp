#include "runs.hpp"

#include <algorithm>
#include <cmath>

namespace coqtile {

Shifts Shifts::of_word(uint16_t v) {
  Shifts s;
  s.a1 = v & 15;
  s.a2 = (v >> 4) & 15;
  s.a2_neg = (v >> 8) & 1;
  int c = (v >> 9) & 15;
  s.a3 = c == 0 ? 15 : c;
  s.a3_neg = (v >> 13) & 1;
  return s;
}

double Shifts::alpha() const {
  double a = 0;
  if (a1 != 15) a += std::ldexp(1.0, -a1);
  if (a2 != 15) a += (a2_neg ? -1 : 1) * std::ldexp(1.0, -a2);
  if (a3 != 15) a += (a3_neg ? -1 : 1) * std::ldexp(1.0, -a3);
  return std::max(a, 0.0);
}

std::string Shifts::text() const {
  std::string t = std::to_string(a1);
  if (a2 != 15) t += (a2_neg ? "-" : "+") + std::to_string(a2);
  if (a3 != 15) t += (a3_neg ? "-" : "+") + std::to_string(a3);
  return t;
}

Shifts read_shifts(Loop& loop, int level) {
  loop.write(INDEX, level);
  return Shifts::of_word(loop.read(LSHIFT));
}

Shifts shifts_in_use(Loop& loop) { return Shifts::of_word(loop.read(EFFSHIFT)); }

long cold_start(Loop& loop, int level, long limit) {
  uint16_t ctrl = loop.read(CTRL) & ~uint16_t(7 | HOLD | BYPASS | RESTORE);
  loop.write(CTRL, ctrl | level | EN | TRACK);
  long cycles = 0;
  bool ok = loop.run_until([&](const Cycle& c) {
    ++cycles;
    return c.lock && !c.busy && c.p == level;
  }, limit);
  return ok ? cycles : -1;
}

Settle watch(Loop& loop, long window, double limit_ps) {
  Settle s;
  double t0 = loop.now();
  double last_bad = t0;
  bool any_bad = false;
  long n = 0;
  loop.run_until([&](const Cycle& c) {
    double e = std::abs(c.error_ps);
    s.worst_ps = std::max(s.worst_ps, e);
    if (e >= limit_ps || !c.tdc_en) {
      last_bad = c.t_ref + tref_s;
      any_bad = true;
    }
    return ++n >= window;
  }, window);
  s.lock_at_end = loop.last().lock;
  double end = loop.now();
  // settled only with a clear tail of at least 100 cycles
  if (!any_bad)
    s.us = 0;
  else if (end - last_bad >= 100 * tref_s)
    s.us = (last_bad - t0) * 1e6;
  s.lost = (loop.read(STATUS) & ST_LOST) != 0;
  return s;
}

Settle change_level(Loop& loop, int level, long window, double limit_ps) {
  loop.write(STATUS, ST_LOST);
  uint16_t ctrl = loop.read(CTRL);
  loop.write(CTRL, (ctrl & ~7u) | level | EN);
  return watch(loop, window, limit_ps);
}

double modulation_ps(const Tables& t) {
  double side = std::min(t.tdc_zero_ps - t.tdc_threshold_ps[0], t.tdc_threshold_ps[31] - t.tdc_zero_ps);
  return std::min(6 * t.tdc_lsb_ps(), 0.6 * side);
}

std::vector<double> bandwidth_grid() {
  std::vector<double> hz;
  for (double f = 0.2e6; f < 6.1e6; f *= 1.12) hz.push_back(f);
  return hz;
}

std::vector<double> jitter_grid() {
  std::vector<double> hz = {10e3, 20e3, 50e3, 100e3};
  for (double f : bandwidth_grid()) hz.push_back(f);
  for (double f : {8e6, 11e6, 15e6, 20e6}) hz.push_back(f);
  return hz;
}

Transfer measure_transfer(Loop& loop, const std::vector<double>& hz, double amplitude_ps) {
  // The transfer is fitted with the DCO's noise held at zero, because the modulation of six
  // steps plus the noise crosses the ramp gear's 12 codes; the noise enters the jitter through
  // the transfer measured this way.
  bool paused = loop.phase_noise_paused();
  loop.pause_phase_noise(true);
  Transfer out;
  uint16_t shifts = loop.read(EFFSHIFT);
  for (double f : hz) {
    double per_cycle = f * tref_s;
    long settle = 300;
    long fit = std::max<long>(1200, static_cast<long>(std::ceil(2.0 / per_cycle)));
    long k0 = loop.rise() + 1;
    double a = amplitude_ps * 1e-12;
    // modulation starts from zero phase so the reference does not jump
    loop.ref_offset = [=](long k) { return k < k0 ? 0.0 : a * std::sin(2 * M_PI * per_cycle * (k - k0)); };
    std::vector<double> ref, fb, err;
    long n = 0;
    loop.run_until([&](const Cycle& c) {
      ++n;
      if (n > settle && c.wide) ++out.wide_cycles;
      if (n > settle) {
        ref.push_back(a * 1e12 * std::sin(2 * M_PI * per_cycle * (c.k - k0)));
        fb.push_back(c.fb_offset_ps);
        err.push_back(c.error_ps);
      }
      return n >= settle + fit;
    }, settle + fit);
    // ramp the modulation down over one period to leave the loop where it was
    cplx r = fit_tone(ref, per_cycle);
    out.h.push_back({f, fit_tone(fb, per_cycle) / r});
    out.error.push_back({f, fit_tone(err, per_cycle) / r});
    long k1 = loop.rise() + 1;
    double phase0 = 2 * M_PI * per_cycle * (k1 - k0);
    long fade = std::max<long>(50, static_cast<long>(1.0 / per_cycle));
    loop.ref_offset = [=](long k) {
      if (k >= k1 + fade) return 0.0;
      double w = 1.0 - double(k - k1) / fade;
      return a * w * std::sin(phase0 + 2 * M_PI * per_cycle * (k - k1));
    };
    loop.run_cycles(fade + 100);
    loop.ref_offset = nullptr;
    uint16_t now = loop.read(EFFSHIFT);
    if (now != shifts) ++out.shift_changes, shifts = now;
  }
  loop.pause_phase_noise(paused);
  return out;
}

double plant_gain(const Tables& t, int band, int fine, int n) {
  int lo = std::max(0, fine - 8), hi = std::min(511, fine + 8);
  double kfine = (t.dco_hz(band, hi) - t.dco_hz(band, lo)) / (hi - lo);
  double f = t.dco_hz(band, fine);
  double lsb = t.tdc_lsb_ps() * 1e-12;
  return n * kfine / (f * f * lsb);
}

}  // namespace coqtile
