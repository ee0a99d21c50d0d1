#include "rows.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <vector>

#include "measure.hpp"
#include "runs.hpp"

namespace coqtile {

namespace {
int failed = 0;
}

void figure(const std::string& name, double value, const std::string& about) {
  std::printf("# %s: %s (model)\n%s = %.6g\n", name.c_str(), about.c_str(), name.c_str(), value);
  std::fflush(stdout);
}

void missing(const std::string& name, const std::string& why) {
  std::printf("# %s: not made (model): %s\n", name.c_str(), why.c_str());
  std::fflush(stdout);
  ++failed;
}

void note(const std::string& text) {
  std::printf("# %s\n", text.c_str());
  std::fflush(stdout);
}

std::string num(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.4g", v);
  return b;
}

std::unique_ptr<Loop> started(const Tables& t, int level, double duty, long limit, long* cycles) {
  auto loop = std::make_unique<Loop>(t, duty);
  loop->run_cycles(4);
  long n = cold_start(*loop, level, limit);
  if (cycles) *cycles = n;
  if (n < 0)
    throw std::runtime_error("start-up did not lock level " + std::to_string(level) + " within " +
                             std::to_string(limit) + " reference cycles");
  loop->run_cycles(200);
  return loop;
}

namespace {

struct LevelLoop {
  double bw_mhz = 0, peaking_db = 0, g = 0, narrow_radius = 0, wide_radius = 0;
};

LevelLoop measure_level(Loop& loop, int level, const std::string& label) {
  LevelLoop r;
  const Cycle c = loop.last();
  if (!c.lock || c.busy)
    throw std::runtime_error(label + ": not locked before the transfer run (band " + std::to_string(c.band) +
                             ", fine " + std::to_string(c.fine) + ")");
  Shifts s = shifts_in_use(loop);
  double gain = plant_gain(loop.tables(), c.band, c.fine, n_of_level(level));
  r.g = s.alpha() * gain;
  r.narrow_radius = largest_pole_radius(r.g, std::ldexp(1.0, -6));
  r.wide_radius = largest_pole_radius(2 * r.g, std::ldexp(1.0, -4));
  loop.write(STATUS, ST_LOST);
  Transfer tr = measure_transfer(loop, bandwidth_grid(), modulation_ps(loop.tables()));
  if (loop.read(STATUS) & ST_LOST) throw std::runtime_error(label + ": lock was lost during the transfer run");
  r.bw_mhz = bandwidth_3db_hz(tr.h) / 1e6;
  r.peaking_db = peaking_db(tr.h);
  note(label + ": " + std::to_string(tr.wide_cycles) + " fitted cycles in the wide gear, " +
       std::to_string(tr.shift_changes) + " changes of the shifts in use during the run (model)");
  note(label + ": -3 dB " + num(r.bw_mhz) + " MHz, peaking " + num(r.peaking_db) + " dB; band " +
       std::to_string(c.band) + ", fine " + std::to_string(c.fine) + ", shifts in use " + s.text() + ", G " +
       num(gain) + ", g " + num(r.g) + ", largest pole narrow " + num(r.narrow_radius) + ", wide " +
       num(r.wide_radius) + " (model)");
  return r;
}

// the fastest die temperature slew taken for a tile: a full-power step heats the junction by
// at most about 50 C with a thermal time constant of a few milliseconds
constexpr double slew_c_per_s = 10e3;
// DCO frequency coefficient when no cold and hot tables are given (ss tables: 0.23 %/C)
constexpr double default_tc_per_c = 0.0025;

// DCO frequency drift of one temperature slew, as a multiplicative ramp (through vdda, which
// scales every code alike), until the band steps; returns the cycles spent, -1 if it never stepped
long drift_band_step(Loop& loop, double tc_per_c, double* worst_ps, bool* lock_held) {
  int band0 = loop.last().band;
  int fine0 = loop.last().fine;
  double direction = fine0 >= 256 ? -1 : 1;  // towards the nearer edge of the fine window
  double vdda_pct_per_s = tc_per_c * slew_c_per_s * 100 / loop.tables().dco_vdda_pct_per_pct;
  const double span_pct = 15;
  long ramp_cycles = static_cast<long>(span_pct / vdda_pct_per_s / tref_s);
  loop.write(STATUS, ST_LOST);
  loop.ramp_vdda_pct(direction * span_pct, ramp_cycles * tref_s);
  long n = 0, stepped = -1;
  double worst = 0;
  bool held = true;
  std::vector<double> recent;
  loop.run_until([&](const Cycle& c) {
    ++n;
    if (stepped < 0 && c.band != band0) {
      stepped = n;
      loop.ramp_vdda_pct(loop.vdda_pct(), 0);
    }
    // the 20 cycles before the step and everything after it
    recent.push_back(std::abs(c.error_ps));
    if (recent.size() > 20) recent.erase(recent.begin());
    if (stepped == n)
      for (double e : recent) worst = std::max(worst, e);
    if (stepped >= 0) worst = std::max(worst, std::abs(c.error_ps));
    if (!c.lock) held = false;
    return stepped >= 0 && n >= stepped + 300;
  }, ramp_cycles + 1000);
  if (stepped < 0) loop.ramp_vdda_pct(loop.vdda_pct(), 0);
  if (loop.read(STATUS) & ST_LOST) held = false;
  if (worst_ps) *worst_ps = worst;
  if (lock_held) *lock_held = held;
  return stepped;
}

}  // namespace

int all_rows(const Tables& t, const Tables* cold, const Tables* hot, double duty, long limit,
             const std::string& plot_dir) {
  failed = 0;
  const std::string run = "tables " + t.file + ", corner " + t.corner;
  double tc = default_tc_per_c;
  if (cold && hot) {
    tc = std::abs(std::log(hot->dco_hz(16, 256) / cold->dco_hz(16, 256)) / (hot->temp - cold->temp));
    note("drift ramps: DCO coefficient " + num(tc * 100) + " %/C from " + cold->file + " and " + hot->file +
         " (band 16, fine 256), slew " + num(slew_c_per_s / 1e3) + " C/ms (model)");
  } else {
    note("drift ramps: no cold and hot tables, DCO coefficient taken as " + num(tc * 100) + " %/C, slew " +
         num(slew_c_per_s / 1e3) + " C/ms (model)");
  }

  // start-up at every level
  try {
    long worst = -1;
    int worst_level = -1;
    for (int level = 0; level < 8; ++level) {
      Loop loop(t, duty);
      loop.run_cycles(4);
      long n = cold_start(loop, level, limit);
      note("start-up to lock at " + std::to_string(400 + 50 * level) + " MHz: " +
           (n < 0 ? "no lock in " + std::to_string(limit) : std::to_string(n)) + " reference cycles (model)");
      if (n < 0) throw std::runtime_error("level " + std::to_string(level) + " did not lock");
      if (n > worst) worst = n, worst_level = level;
    }
    figure("cold_start_us", worst * tref_s * 1e6,
           "longest start-up from CTRL.en to lock over the eight requested levels (" +
               std::to_string(400 + 50 * worst_level) + " MHz), " + run);
    figure("cold_start_cycles", worst, "the same in reference cycles");
  } catch (const std::exception& e) {
    missing("cold_start_us", e.what());
  }

  // bandwidth and peaking at every level
  try {
    auto loop = started(t, 0, duty, limit);
    std::vector<double> bw, pk, narrow, wide;
    for (int level = 0; level < 8; ++level) {
      if (level) {
        Settle s = change_level(*loop, level);
        if (s.us < 0) note("level " + std::to_string(level) + ": not settled before the transfer run");
        loop->run_cycles(300);
      }
      LevelLoop r = measure_level(*loop, level, "transfer at " + std::to_string(400 + 50 * level) + " MHz");
      bw.push_back(r.bw_mhz);
      pk.push_back(r.peaking_db);
      narrow.push_back(r.narrow_radius);
      wide.push_back(r.wide_radius);
    }
    std::string how = "closed-loop transfer from a reference phase modulation fitted at " +
                      std::to_string(bandwidth_grid().size()) + " frequencies, eight levels after start-up, " + run;
    figure("bw_min_mhz", least(bw), "least -3 dB, " + how);
    figure("bw_max_mhz", greatest(bw), "greatest -3 dB, " + how);
    figure("peaking_db", greatest(pk), "greatest peaking, " + how);
    figure("pole_radius_narrow", greatest(narrow), "largest pole radius, narrow gear, from the g of the shifts in use");
    figure("pole_radius_wide", greatest(wide), "largest pole radius, wide gear, from the g of the shifts in use");
  } catch (const std::exception& e) {
    missing("bw_min_mhz", e.what());
  }

  // level changes
  try {
    auto loop = started(t, level_of_mhz(600), duty, limit);
    std::ofstream trace;
    if (!plot_dir.empty()) {
      trace.open(plot_dir + "/level_change_600_750_600.txt");
      trace << "# time_us error_ps band fine lock (model, 600 -> 750 -> 600 MHz, " << run << ")\n";
      double t0 = loop->now();
      loop->on_cycle = [&trace, t0](const Cycle& c) {
        trace << (c.t_ref - t0) * 1e6 << " " << c.error_ps << " " << c.band << " " << c.fine << " " << c.lock << "\n";
      };
    }
    loop->pause_phase_noise(true);
    Settle up = change_level(*loop, level_of_mhz(750));
    Settle down = change_level(*loop, level_of_mhz(600));
    loop->on_cycle = nullptr;
    Settle a = change_level(*loop, level_of_mhz(550));
    Settle b = change_level(*loop, level_of_mhz(600));
    note("level change 600 -> 750: " + num(up.us) + " us, 750 -> 600: " + num(down.us) + " us, 600 -> 550: " +
         num(a.us) + " us, 550 -> 600: " + num(b.us) + " us (-1: not settled in 600 cycles; model)");
    if (up.us < 0 || down.us < 0)
      missing("level_settle_us", "600 <-> 750 did not settle under 50 ps within 600 cycles");
    else
      figure("level_settle_us", std::max(up.us, down.us), "600 -> 750 -> 600 MHz, the longer time to stay under 50 ps, " + run);
    if (a.us < 0 || b.us < 0)
      missing("level_settle_p2_us", "550 <-> 600 did not settle under 50 ps within 600 cycles");
    else
      figure("level_settle_p2_us", std::max(a.us, b.us), "550 <-> 600 MHz (p2 flips), the longer, " + run);
  } catch (const std::exception& e) {
    missing("level_settle_us", e.what());
  }

  // level change after a drift band step
  try {
    auto loop = started(t, level_of_mhz(600), duty, limit);
    double worst = 0;
    bool held = false;
    long n = drift_band_step(*loop, tc, &worst, &held);
    if (n < 0) throw std::runtime_error("the drift ramp at 600 MHz did not step the band");
    note("drift at 600 MHz: band step after " + std::to_string(n) + " cycles of the vdda ramp, at vdda " +
         num(loop->vdda_pct()) + " % (model)");
    loop->pause_phase_noise(true);
    Settle s = change_level(*loop, level_of_mhz(750));
    if (s.us < 0) throw std::runtime_error("600 -> 750 after the drift step did not settle within 600 cycles");
    figure("level_settle_drift_us", s.us, "600 -> 750 MHz after a drift band step at 600 MHz, " + run);
  } catch (const std::exception& e) {
    missing("level_settle_drift_us", e.what());
  }

  // band step in lock at 750 MHz
  try {
    auto loop = started(t, level_of_mhz(750), duty, limit);
    double worst = 0;
    bool held = false;
    loop->pause_phase_noise(true);
    long n = drift_band_step(*loop, tc, &worst, &held);
    if (n < 0) throw std::runtime_error("the drift ramp at 750 MHz did not step the band");
    figure("band_step_error_ps", worst, "largest |error| from 20 cycles before to 300 after a drift band step in lock at "
           "750 MHz, temperature slew " + num(slew_c_per_s / 1e3) + " C/ms, " + run);
    figure("band_step_lock_held", held ? 1 : 0, "lock and no sticky loss of lock through that step");
  } catch (const std::exception& e) {
    missing("band_step_error_ps", e.what());
  }

  // vdda ramp and step at 750 MHz
  try {
    auto loop = started(t, level_of_mhz(750), duty, limit);
    loop->pause_phase_noise(true);
    loop->write(STATUS, ST_LOST);
    loop->ramp_vdda_pct(5, 500 * tref_s);
    Settle ramp = watch(*loop, 800, 1e9);
    bool held = ramp.lock_at_end && !ramp.lost;
    note("vdda +5 % over 10 us at 750 MHz: largest |error| " + num(ramp.worst_ps) + " ps (model)");
    figure("vdda_ramp_lock_held", held ? 1 : 0, "5 % vdda ramp over 10 us at 750 MHz, lock held");
    loop = started(t, level_of_mhz(750), duty, limit);
    loop->write(STATUS, ST_LOST);
    loop->set_vdda_pct(-5);
    bool clk_en_low = false, busy = false, relocked = false;
    long n = 0, lock_cycle = -1;
    loop->run_until([&](const Cycle& c) {
      ++n;
      if (!c.clk_en) clk_en_low = true;
      if (c.busy) busy = true;
      if (c.lock && n > 8 && lock_cycle < 0) lock_cycle = n;
      return lock_cycle >= 0 && n > 40;
    }, 3000);
    bool flagged = (loop->read(STATUS) & ST_LOST) != 0;
    relocked = lock_cycle >= 0;
    note("vdda step -5 % at 750 MHz: sticky loss of lock " + std::to_string(flagged) + ", relocked after " +
         std::to_string(lock_cycle) + " cycles, clk_en dropped " + std::to_string(clk_en_low) + ", busy " +
         std::to_string(busy) + " (model)");
    figure("vdda_step_flagged", flagged ? 1 : 0, "abrupt 5 % vdda step at 750 MHz flagged as loss of lock");
    figure("vdda_step_relocked", relocked && !clk_en_low ? 1 : 0,
           "relocked after that step with clk_out running (no search)");
  } catch (const std::exception& e) {
    missing("vdda_step_relocked", e.what());
  }

  // jitter at 750 MHz by source
  try {
    auto loop = started(t, level_of_mhz(750), duty, limit);
    loop->write(STATUS, ST_LOST);
    Transfer tr = measure_transfer(*loop, jitter_grid(), modulation_ps(t));
    if (loop->read(STATUS) & ST_LOST) throw std::runtime_error("lock was lost during the transfer run");
    PhaseNoise pn{t.dco_pn};
    const double f0 = 750e6, lo = 10e3, hi = 25e6, fref = 1 / tref_s;
    auto h2 = [&](double f) { return std::norm(transfer_at(tr.h, f)); };
    auto e2 = [&](double f) { return std::norm(transfer_at(tr.error, f)); };
    double lsb = t.tdc_lsb_ps() * 1e-12;
    double dco = integrate_jitter_s(pn, f0, lo, hi, e2);
    double tdc = integrate_time_noise_s(lsb * lsb / 12 / (fref / 2), lo, hi, h2);
    double ref = integrate_time_noise_s(std::pow(t.ref_jitter_ps * 1e-12, 2) / (fref / 2), lo, hi, h2);
    double total = std::sqrt(dco * dco + tdc * tdc + ref * ref);
    std::string how = "estimate, 750 MHz, 10 kHz-25 MHz, the loop's transfer measured on the model, " + run;
    if (!plot_dir.empty()) {
      std::ofstream out(plot_dir + "/phase_noise_by_source.txt");
      out << "# offset_hz dco_free dco tdc ref total, dBc/Hz at 750 MHz (model estimate, " << run << ")\n";
      auto dbc = [&](double s2) { return 10 * std::log10(std::max(s2, 1e-30)); };
      const double w0 = 2 * M_PI * f0;
      for (double f = lo; f <= hi * 1.0001; f *= std::pow(10.0, 0.05)) {
        double free = std::pow(10.0, pn.dbc_hz(f) / 10);
        // a time noise s2 (s^2/Hz) is w0^2 s2 / 2 of single-sideband phase noise
        double d = free * e2(f), q = w0 * w0 * lsb * lsb / 12 / (fref / 2) / 2 * h2(f);
        double r = w0 * w0 * std::pow(t.ref_jitter_ps * 1e-12, 2) / (fref / 2) / 2 * h2(f);
        out << f << " " << dbc(free) << " " << dbc(d) << " " << dbc(q) << " " << dbc(r) << " " << dbc(d + q + r) << "\n";
      }
    }
    figure("jitter_dco_ps", dco * 1e12, "DCO phase noise (dco_pn) through the error transfer, " + how);
    figure("jitter_tdc_ps", tdc * 1e12, "TDC quantization (LSB^2/12) through the closed-loop transfer, " + how);
    figure("jitter_ref_ps", ref * 1e12, "reference path (ref_jitter_ps, white) through the closed-loop transfer, " + how);
    figure("jitter_ps", total * 1e12, "rms of the three sources, " + how);
  } catch (const std::exception& e) {
    missing("jitter_ps", e.what());
  }

  // trim at one temperature, tracking at the other
  if (cold && hot) {
    try {
      std::vector<double> bw, pk;
      // the temperature moves at the drift slew, in 1000 blends of the two tables
      const int temperature_steps = 1000;
      const double ramp_s = std::abs(hot->temp - cold->temp) / slew_c_per_s;
      const long cycles_per_step = std::max<long>(1, std::lround(ramp_s / tref_s / temperature_steps));
      const Tables* order[2][2] = {{cold, hot}, {hot, cold}};
      for (auto& pair : order) {
        auto loop = started(*pair[0], level_of_mhz(750), duty, limit);
        Tables now = *pair[0];
        for (int i = 1; i <= temperature_steps; ++i) {
          now = blend(*pair[0], *pair[1], double(i) / temperature_steps);
          loop->switch_tables(now);
          loop->run_cycles(cycles_per_step);
        }
        loop->switch_tables(*pair[1]);
        loop->run_cycles(30000);
        note("after the temperature ramp: band " + std::to_string(loop->last().band) + ", fine " +
             std::to_string(loop->last().fine) + ", lock " + std::to_string(loop->last().lock) + " (model)");
        std::string label = "trimmed on " + pair[0]->file + ", run on " + pair[1]->file;
        LevelLoop r = measure_level(*loop, level_of_mhz(750), "750 MHz " + label);
        bw.push_back(r.bw_mhz);
        pk.push_back(r.peaking_db);
        Settle s = change_level(*loop, level_of_mhz(600));
        long extra = 0;
        bool relocked = loop->run_until([&](const Cycle& c) { return ++extra, c.lock && !c.busy; }, 20000);
        note("600 MHz after the level change, " + label + ": settled under 50 ps after " + num(s.us) +
             " us (-1: not within 600 cycles), locked and settled " + std::to_string(600 + extra) +
             " cycles after the write (model)");
        if (!relocked) throw std::runtime_error("600 MHz after the level change did not lock within 20600 cycles");
        loop->run_cycles(300);
        r = measure_level(*loop, level_of_mhz(600), "600 MHz after a level change, " + label);
        bw.push_back(r.bw_mhz);
        pk.push_back(r.peaking_db);
      }
      std::string how = "trim on one temperature's tables, a ramp to the other's at " + num(slew_c_per_s / 1e3) +
                        " C/ms (" + num(ramp_s * 1e3) + " ms) and 30000 cycles of tracking, both orders, 750 MHz "
                        "and 600 MHz after a level change, " + cold->file + " and " + hot->file;
      figure("bw_hot_min_mhz", least(bw), "least -3 dB, " + how);
      figure("bw_hot_max_mhz", greatest(bw), "greatest -3 dB, " + how);
      figure("peaking_hot_db", greatest(pk), "greatest peaking, " + how);
    } catch (const std::exception& e) {
      missing("bw_hot_min_mhz", e.what());
    }
  } else {
    note("bw_hot rows: not run (no --cold and --hot tables)");
  }
  return failed;
}

}  // namespace coqtile
