#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "dco.hpp"
#include "measure.hpp"
#include "noise.hpp"
#include "tables.hpp"

class Vcoqtile_logic;
class VerilatedContext;

namespace coqtile {

constexpr double tref_s = 20e-9;

// one reference cycle, taken at the logic's clock (ref's fall)
struct Cycle {
  long k = 0;             // reference rise counted from 0
  double t_ref = 0;       // rise at the detector, s
  double error_ps = 0;    // t(fb) - t(ref) of the latest fb, continuous
  double fb_offset_ps = 0;  // fb's time against the unmodulated reference grid
  int code = 0;           // TDC code read by the logic at this clock
  bool lead = false;
  int p = 0, band = 0, fine = 0;
  bool lock = false, busy = false, cal_fail = false, wide = false, clk_en = false, tdc_en = false;
  double f_dco = 0;       // Hz, at the clock
};

class Loop {
 public:
  explicit Loop(const Tables& tables, double duty = 0.5);
  ~Loop();
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  // plant
  void switch_tables(const Tables& tables);
  // the DCO's phase noise, on from construction with a fixed seed
  void set_phase_noise(bool on);
  // holds the noise at zero without losing its place (a quiet window for a settling figure)
  void pause_phase_noise(bool paused) { noise_paused_ = paused; }
  bool phase_noise_paused() const { return noise_paused_; }
  void set_vdda_pct(double pct);
  void ramp_vdda_pct(double to_pct, double over_s);
  double vdda_pct() const { return vdda_at(t_); }
  std::function<double(long k)> ref_offset;  // seconds added to rise k

  // time
  void run_cycles(long n);
  bool run_until(const std::function<bool(const Cycle&)>& done, long limit);
  double now() const { return t_; }
  long rise() const { return k_next_ - 1; }
  const Cycle& last() const { return last_; }
  std::function<void(const Cycle&)> on_cycle;
  // moves the DCO's phase so that the next reference rise sees this error (bench start)
  void seed_error_at_next_rise(double error_ps);

  // register port, timed to clk
  void write(int addr, uint16_t data);
  uint16_t read(int addr);

  // codes forced onto the plant until the logic's outputs equal them (bench glue)
  void force_codes(int p, int band, int fine);
  // ends the forcing at the next eoc whatever the logic drives
  void release_codes_at_next_eoc() { release_next_eoc_ = true; }

  // the eoc instants against the logic's clock, for the set-up window
  double least_eoc_after_clk_ns() const { return least_eoc_after_clk_; }
  void clear_eoc_window() { least_eoc_after_clk_ = 1e9; }
  // a delay added to the eoc pulse (S6 bench: eoc placed on a code change)
  double extra_eoc_delay_s = 0;

  // the codes and the integrator as each eoc edge leaves them (integ in 2^-16 fine codes)
  struct EocEdge {
    int p = 0, band = 0, fine = 0;
    long integ = 0;
    bool stepped = false;  // this edge took a frequency step
  };
  std::function<void(const EocEdge&)> on_eoc_edge;

  // every code the eoc registers load is checked against the codes the clk side offered
  OfferedCodes& offered() { return offered_; }

  const Tables& tables() const { return *tab_; }
  double dco_hz_now() const;
  int divide_ratio() const { return n_count_; }

 private:
  void step_to(double t);
  void eval();
  void clk_edge(bool rising);
  void on_fb(double t);
  void drive_detector();
  void on_eoc(double t);
  void update_dco_target(double t);
  void schedule_divider();
  double vdda_at(double t) const;
  double ref_rise_time(long k) const;

  const Tables* tab_;
  double duty_;
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vcoqtile_logic> top_;

  double t_ = 0;
  long k_next_ = 0;  // next reference rise
  double t_first_rise_ = 10e-9;

  Dco dco_{0, 1};
  int code_p_ = 0, code_band_ = 0, code_fine_ = 0;
  bool forced_ = false, release_next_eoc_ = false;
  int force_p_ = 0, force_band_ = 0, force_fine_ = 0;

  // divider
  double next_boundary_ = 0;  // DCO phase of the next fb
  int n_count_ = 8;
  std::deque<int> p_history_;  // p after each eoc, newest first
  double t_eoc_rise_ = -1, t_eoc_fall_ = -1, t_fb_ = -1;
  bool eoc_done_ = false;

  // detector
  bool pfd_up_ = false, pfd_dn_ = false, lead_ = false;
  double pfd_t_ref_ = 0, pfd_t_fb_ = 0;
  int q_code_ = 16;
  double last_error_ps_ = 0, last_fb_offset_ps_ = 0;

  // phase noise
  std::unique_ptr<FrequencyNoise> noise_;
  double noise_y_ = 0;
  bool noise_paused_ = false;

  OfferedCodes offered_;

  // vdda
  double vdda_from_ = 0, vdda_to_ = 0, ramp_t0_ = 0, ramp_t1_ = 0;

  // register port
  std::deque<std::pair<int, uint16_t>> writes_;
  bool clk_ = false;
  double least_eoc_after_clk_ = 1e9, t_clk_rise_ = -1;
  Cycle last_;
};

}  // namespace coqtile
