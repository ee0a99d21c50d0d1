#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "Vcoqtile_logic.h"
#include "Vcoqtile_logic___024root.h"
#include "verilated.h"

namespace coqtile {

namespace {
constexpr double never = std::numeric_limits<double>::infinity();
constexpr double reset_release_s = 3e-9;
constexpr uint64_t noise_seed = 1;
constexpr double noise_carrier_hz = 750e6;
}  // namespace

Loop::Loop(const Tables& tables, double duty) : tab_(&tables), duty_(duty) {
  if (duty < 0.4 || duty > 0.6) throw std::runtime_error("reference duty must be 40-60 %");
  ctx_ = std::make_unique<VerilatedContext>();
  ctx_->randReset(0);
  top_ = std::make_unique<Vcoqtile_logic>(ctx_.get());
  top_->clk = 0;
  top_->rst_n = 0;
  top_->eoc = 0;
  top_->lead = 0;
  top_->q = 0x0000ffffu;
  top_->reg_we = 0;
  top_->reg_addr = 0;
  top_->reg_wdata = 0;
  eval();

  code_p_ = top_->p;
  code_band_ = top_->band;
  code_fine_ = top_->fine;
  n_count_ = 8 + code_p_;
  p_history_.assign(2, code_p_);
  // a trajectory's tables hold the band it forces before its first cycle, and perhaps not the
  // reset band, so the DCO idles on a band the tables have until then
  int idle_band = tab_->has_band(code_band_) ? code_band_ : tab_->first_band();
  dco_ = Dco(tab_->dco_settle_ns * 1e-9, tab_->dco_hz(idle_band, code_fine_));
  next_boundary_ = n_count_;
  schedule_divider();
  // a trajectory's tables carry no phase noise, and the trajectory runs without it
  set_phase_noise(!tables.trajectory_only);
}

void Loop::set_phase_noise(bool on) {
  if (on && tab_->trajectory_only)
    throw std::runtime_error(tab_->file + " carries no phase noise (scope trajectory)");
  if (on && !noise_) noise_ = std::make_unique<FrequencyNoise>(tab_->dco_pn, noise_carrier_hz, tref_s, noise_seed);
  if (!on) noise_.reset();
  noise_y_ = 0;
}

// the model erases its scopes through the thread's current context, which is the newest one
// built, not its own, when loops are destroyed out of order
Loop::~Loop() {
  Verilated::threadContextp(ctx_.get());
  top_->final();
}

void Loop::eval() { top_->eval(); }

double Loop::ref_rise_time(long k) const {
  double t = t_first_rise_ + k * tref_s;
  if (ref_offset) t += ref_offset(k);
  return t;
}

double Loop::vdda_at(double t) const {
  if (t >= ramp_t1_ || ramp_t1_ <= ramp_t0_) return vdda_to_;
  if (t <= ramp_t0_) return vdda_from_;
  return vdda_from_ + (vdda_to_ - vdda_from_) * (t - ramp_t0_) / (ramp_t1_ - ramp_t0_);
}

void Loop::ramp_vdda_pct(double to_pct, double over_s) {
  vdda_from_ = vdda_at(t_);
  vdda_to_ = to_pct;
  ramp_t0_ = t_;
  ramp_t1_ = t_ + over_s;
}

void Loop::update_dco_target(double t) {
  int band = forced_ ? force_band_ : code_band_;
  int fine = forced_ ? force_fine_ : code_fine_;
  dco_.retarget(t, tab_->dco_hz(band, fine) * (1 + tab_->dco_vdda_pct_per_pct * vdda_at(t) / 100.0) *
                      (1 + noise_y_));
}

double Loop::dco_hz_now() const { return dco_.hz_at(t_); }

// eoc and fb of the count that ends at next_boundary_, from the phase
void Loop::schedule_divider() {
  double cross = dco_.time_of_phase(next_boundary_);
  double fb_delay = tab_->div_fb_delay_ns * 1e-9;
  t_fb_ = cross + fb_delay;
  if (!eoc_done_) {
    t_eoc_rise_ = std::max(t_, cross + fb_delay - tab_->div_eoc_lead_ns * 1e-9 + extra_eoc_delay_s);
    t_eoc_fall_ = -1;
  }
}

void Loop::switch_tables(const Tables& tables) {
  tab_ = &tables;
  dco_.set_tau(t_, tab_->dco_settle_ns * 1e-9);
  update_dco_target(t_);
  if (dco_.phase_at(t_) < next_boundary_) schedule_divider();
}

void Loop::force_codes(int p, int band, int fine) {
  forced_ = true;
  force_p_ = p;
  force_band_ = band;
  force_fine_ = fine;
  p_history_.assign(2, p);
  n_count_ = 8 + p;
  update_dco_target(t_);
  if (dco_.phase_at(t_) < next_boundary_) schedule_divider();
}

void Loop::seed_error_at_next_rise(double error_ps) {
  // the DCO's phase jumps so that a count boundary falls where the error asks
  double t_target = ref_rise_time(k_next_) + error_ps * 1e-12 - tab_->div_fb_delay_ns * 1e-9;
  double theta_target = dco_.phase_at(t_target);
  double boundary = std::ceil(theta_target);
  dco_.shift_phase(boundary - theta_target);
  next_boundary_ = boundary;
  eoc_done_ = false;
  schedule_divider();
}

void Loop::set_vdda_pct(double pct) {
  vdda_from_ = vdda_to_ = pct;
  ramp_t0_ = ramp_t1_ = t_;
  update_dco_target(t_);
  if (dco_.phase_at(t_) < next_boundary_) schedule_divider();
}

void Loop::on_eoc(double t) {
  least_eoc_after_clk_ = std::min(least_eoc_after_clk_, (t - t_clk_rise_) * 1e9);
  top_->eoc = 1;
  eval();
  eoc_done_ = true;
  t_eoc_fall_ = t + std::max(0.2e-9, 0.5 * tab_->div_eoc_lead_ns * 1e-9);

  int p = top_->p, band = top_->band, fine = top_->fine;
  if (on_eoc_edge) {
    // the integrator is a signed 26-bit register
    long integ = static_cast<long>(top_->rootp->coqtile_logic__DOT__e_integ & 0x3ffffff);
    if (integ & 0x2000000) integ -= 0x4000000;
    on_eoc_edge({p, band, fine, integ, top_->rootp->coqtile_logic__DOT__u_filter__DOT__fstep_fix != 0});
  }
  // fine is the eoc side's own; p and band only ever come from a request's held word
  offered_.load({p, band, 0});
  if (forced_ && ((p == force_p_ && band == force_band_ && fine == force_fine_) || release_next_eoc_)) forced_ = false;
  release_next_eoc_ = false;
  p_history_.push_front(forced_ ? force_p_ : p);
  while (p_history_.size() > 3) p_history_.pop_back();
  code_p_ = p;

  // a crossing already passed keeps its fb; otherwise the new codes bend the phase before it
  bool passed = dco_.phase_at(t) >= next_boundary_;
  code_band_ = band;
  code_fine_ = fine;
  update_dco_target(t);
  if (!passed) schedule_divider();
}

void Loop::drive_detector() {
  top_->lead = pfd_up_ ? true : pfd_dn_ ? false : lead_;
  top_->q = q_code_ >= 32 ? 0xffffffffu : ((1u << q_code_) - 1u);
}

void Loop::on_fb(double t) {
  // detector: error against the nearest reference rise
  long k0 = static_cast<long>(std::floor((t - t_first_rise_) / tref_s + 0.5));
  long best = k0;
  double best_d = never;
  for (long k = k0 - 1; k <= k0 + 1; ++k) {
    double d = std::abs(t - ref_rise_time(k));
    if (d < best_d) best_d = d, best = k;
  }
  double e = t - ref_rise_time(best);
  last_error_ps_ = e * 1e12;
  last_fb_offset_ps_ = (t - (t_first_rise_ + best * tref_s)) * 1e12;
  q_code_ = tab_->tdc_code(last_error_ps_);

  if (pfd_up_) {
    lead_ = (t - pfd_t_ref_) * 1e12 > tab_->pfd_lead_ps;
    pfd_up_ = pfd_dn_ = false;
  } else {
    pfd_dn_ = true;
    pfd_t_fb_ = t;
  }
  // the comparators fire on fb: the eoc side reads this code at the next eoc
  drive_detector();

  // next count, each p bit from the eoc its latch count names
  int p_next = 0;
  for (int bit = 0; bit < 3; ++bit) {
    size_t age = static_cast<size_t>(tab_->p_latch[bit]);
    int source = age < p_history_.size() ? p_history_[age] : p_history_.back();
    p_next |= source & (1 << bit);
  }
  n_count_ = 8 + p_next;
  next_boundary_ += n_count_;
  eoc_done_ = false;
  schedule_divider();
}

void Loop::clk_edge(bool rising) {
  if (rising) {
    bool lead_out = pfd_up_ ? true : pfd_dn_ ? false : lead_;
    drive_detector();
    top_->clk = 1;
    eval();
    t_clk_rise_ = t_;
    // a load's p lands an eoc ahead of its band
    offered_.offer({top_->rootp->coqtile_logic__DOT__x_p, code_band_, 0});
    offered_.offer({top_->rootp->coqtile_logic__DOT__x_p, top_->rootp->coqtile_logic__DOT__x_band, 0});

    last_.k = k_next_ - 1;
    last_.t_ref = ref_rise_time(k_next_ - 1);
    last_.error_ps = last_error_ps_;
    last_.fb_offset_ps = last_fb_offset_ps_;
    last_.code = q_code_;
    last_.lead = lead_out;
    last_.p = top_->p;
    last_.band = top_->band;
    last_.fine = top_->fine;
    last_.lock = top_->lock;
    last_.busy = top_->busy;
    last_.cal_fail = top_->cal_fail;
    last_.wide = top_->wide;
    last_.clk_en = top_->clk_en;
    last_.tdc_en = top_->tdc_en;
    last_.f_dco = dco_hz_now();
    if (on_cycle) on_cycle(last_);
  } else {
    top_->clk = 0;
    top_->reg_we = 0;
    if (!writes_.empty()) {
      top_->reg_we = 1;
      top_->reg_addr = writes_.front().first;
      top_->reg_wdata = writes_.front().second;
      writes_.pop_front();
    }
    eval();
  }
}

void Loop::step_to(double t) {
  t_ = t;
  if (ramp_t1_ > ramp_t0_ && t <= ramp_t1_ + tref_s) {
    update_dco_target(t);
    if (dco_.phase_at(t) < next_boundary_) schedule_divider();
  }
}

void Loop::run_cycles(long n) {
  long clocks = 0;
  run_until([&](const Cycle&) { return ++clocks >= n; }, n);
}

bool Loop::run_until(const std::function<bool(const Cycle&)>& done, long limit) {
  long clocks = 0;
  while (true) {
    double t_rise = ref_rise_time(k_next_);
    double t_fall = k_next_ > 0 ? t_first_rise_ + (k_next_ - 1 + duty_) * tref_s +
                                       (ref_offset ? ref_offset(k_next_ - 1) : 0.0)
                                 : never;
    if (clk_ || t_fall < t_) t_fall = never;
    double t_reset = top_->rst_n ? never : reset_release_s;
    double t_er = eoc_done_ ? never : t_eoc_rise_;
    double t_ef = t_eoc_fall_ > 0 ? t_eoc_fall_ : never;
    double t_next = std::min({t_rise, t_fall, t_reset, t_er, t_ef, t_fb_});

    step_to(t_next);
    if (t_next == t_reset) {
      top_->rst_n = 1;
      eval();
    } else if (t_next == t_er && !eoc_done_) {
      on_eoc(t_next);
    } else if (t_next == t_ef) {
      top_->eoc = 0;
      eval();
      t_eoc_fall_ = -1;
    } else if (t_next == t_fb_) {
      on_fb(t_next);
    } else if (t_next == t_rise) {
      if (noise_) {
        // a new frequency offset every reference cycle
        noise_y_ = noise_paused_ ? 0.0 : noise_->next();
        update_dco_target(t_next);
        if (dco_.phase_at(t_next) < next_boundary_) schedule_divider();
      }
      if (pfd_dn_) {
        lead_ = (pfd_t_fb_ - t_next) * 1e12 > tab_->pfd_lead_ps;
        pfd_up_ = pfd_dn_ = false;
      } else if (!pfd_up_) {
        pfd_up_ = true;
        pfd_t_ref_ = t_next;
      }
      drive_detector();
      ++k_next_;
      clk_ = false;
      clk_edge(false);
    } else if (t_next == t_fall) {
      clk_ = true;
      clk_edge(true);
      ++clocks;
      if (done(last_)) return true;
      if (clocks >= limit) return false;
    }
  }
}

void Loop::write(int addr, uint16_t data) {
  writes_.push_back({addr, data});
  while (!writes_.empty()) run_cycles(1);
}

uint16_t Loop::read(int addr) {
  while (!writes_.empty()) run_cycles(1);
  top_->reg_addr = addr;
  eval();
  run_cycles(1);
  top_->reg_addr = addr;
  eval();
  return top_->reg_rdata;
}

}  // namespace coqtile
