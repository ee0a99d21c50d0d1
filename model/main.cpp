#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "coqtile/pll_model.hpp"
#include "loop.hpp"
#include "rows.hpp"
#include "runs.hpp"
#include "tables.hpp"

using namespace coqtile;

namespace {

struct Options {
  std::string tables, cold, hot, trajectory, plot_data, trace;
  int from = 0, to = 0;
  bool rows = false;
  int kit_mhz = 0;
  int start_band = -1, start_fine = -1;
  double start_error_ps = 300, step_ps = 100, duty = 0.5;
  long cycles = 0, step_cycle = -1;
  long start_limit = 1000000;
};

int failures = 0;

constexpr long kit_lock_limit = 4096;
constexpr long kit_average_cycles = 1024;

int trajectory(const Tables& t, const Options& o) {
  if (o.start_band < 0 || o.start_fine < 0 || o.cycles <= 0)
    throw std::runtime_error("--trajectory needs --start-band, --start-fine and --cycles");
  const int level = 7;
  Loop loop(t, o.duty);
  // the transistor run it is compared with has no device noise in time
  loop.set_phase_noise(false);
  loop.force_codes(level, o.start_band, o.start_fine);
  loop.run_cycles(2);
  // fb held far late while the level loads: the TDC reads 32, so the filter leaves the restored
  // codes as they are until cycle 0 (an error in range would move fine in the load's cycle)
  loop.seed_error_at_next_rise(2000);
  loop.write(INDEX, level);
  loop.write(LBAND, o.start_band);
  loop.write(LFINE, lfine_word(o.start_fine));
  loop.write(LSHIFT, 0x32);
  uint16_t ctrl = loop.read(CTRL) & ~uint16_t(0xff);
  loop.write(CTRL, ctrl | level | EN | RESTORE);
  // cycle 0 is the first rise after the logic's own codes carry the restored level
  bool loaded = loop.run_until([&](const Cycle& c) {
    return c.tdc_en && c.p == level && c.band == o.start_band && c.fine == o.start_fine;
  }, 1000);
  if (!loaded) throw std::runtime_error("the logic never loaded the restored codes");
  loop.seed_error_at_next_rise(o.start_error_ps);
  long first = loop.rise() + 1;
  note("trajectory: cycle 0 is reference rise " + std::to_string(first) + " after reset");

  std::ofstream out(o.trajectory);
  if (!out) throw std::runtime_error("cannot write " + o.trajectory);
  out << "# cycle error_ps fine code (model, tables " << t.file << ")\n";
  long step_at = o.step_cycle;
  loop.ref_offset = [&](long k) {
    return (step_at >= 0 && k - first >= step_at) ? o.step_ps * 1e-12 : 0.0;
  };
  for (long n = 0; n < o.cycles; ++n) {
    loop.run_cycles(1);
    const Cycle& c = loop.last();
    long cycle = c.k - first;
    // as the loop bench: the step at the first reference rise after the logic's lock flag
    if (o.step_cycle < 0 && step_at < 0 && c.lock) step_at = cycle + 1;
    char line[128];
    std::snprintf(line, sizeof line, "%ld %.3f %d %d\n", cycle, c.error_ps, c.fine, c.code);
    out << line;
  }
  note("trajectory: " + std::to_string(o.cycles) + " cycles from band " + std::to_string(o.start_band) +
       ", fine " + std::to_string(o.start_fine) + ", " + num(o.start_error_ps) + " ps at cycle 0 (model)");
  if (step_at >= 0)
    std::printf("# trajectory: %.0f ps reference step at cycle %ld\nstep_cycle = %ld\n", o.step_ps, step_at, step_at);
  else
    note("trajectory: the logic's lock flag never rose, so no step was taken");
  return step_at >= 0 ? 0 : 1;
}

// start-up by phase, then every level's calibration and its lock, one `kit_*` line each
int kit(const Options& o) {
  PllModel pll(o.tables, o.duty);
  const Tables& t = pll.tables();
  if (t.trajectory_only) throw std::runtime_error(o.tables + " carries the trajectory's rows only (scope trajectory)");
  StartupPhases ph = timed_start(pll, o.kit_mhz, o.start_limit);
  std::printf("# kit: start-up at %d MHz, tables %s, corner %s %s %g V %g C (model)\n", o.kit_mhz, t.file.c_str(),
              t.corner.c_str(), t.process.c_str(), t.vdd, t.temp);
  std::printf("kit_corner %s %g %g\n", t.corner.c_str(), t.vdd, t.temp);
  std::printf("kit_phase bias %ld\n", ph.bias);
  for (int level = 0; level < 8; ++level) {
    const LevelPhases& l = ph.level[level];
    std::printf("kit_phase level %d band %ld fine %ld lock %ld trim %ld steps %ld\n", level, l.band, l.fine, l.lock,
                l.trim, l.steps);
  }
  std::printf("kit_phase first_lock %ld\nkit_phase total %ld\n", ph.first_lock, ph.total());

  // the calibration as start-up left it, before any level is left
  struct Calibration {
    int n, band;
    Shifts shifts;
    double fine, gain;
    int step_up, step_down;
  };
  std::vector<Calibration> cal;
  for (int level = 0; level < 8; ++level) {
    uint16_t shift = pll.read("LSHIFT", level);
    cal.push_back({pll.read("LEVELN", level), pll.read("LBAND", level), Shifts::of_word(shift),
                   pll.read("LFINE", level) / 128.0, pll.read("LGAIN", level) / 4096.0, pll.read("LSTEPUP", level),
                   pll.read("LSTEPDN", level)});
  }
  uint16_t failed_levels = pll.read("STATUS") >> 8;

  int bad = 0;
  for (int level = 0; level < 8; ++level) {
    const Calibration& c = cal[level];
    int mhz = 400 + 50 * level;
    // a flagged level is a result of the calibration, not a failure of the run
    if (failed_levels & (1 << level)) {
      note("kit: level " + std::to_string(level) + " is flagged in cal_fail (model)");
      std::printf("kit_level %d n %d band %d fine %.3f cal_fail 1\n", level, c.n, c.band, c.fine);
      continue;
    }
    if (pll.last().p != level && !pll.change_level(mhz))
      throw std::runtime_error("the logic refused " + std::to_string(mhz) + " MHz");
    if (pll.run_until_locked(kit_lock_limit) < 0) {
      note("kit: no lock at " + std::to_string(mhz) + " MHz within " + std::to_string(kit_lock_limit) + " cycles (model)");
      ++bad;
      continue;
    }

    // mean DCO frequency over the averaging window, lock held throughout
    double sum = 0;
    bool held = true;
    for (long k = 0; k < kit_average_cycles; ++k) {
      pll.run_cycles(1);
      sum += pll.last().f_dco;
      held = held && pll.lock();
    }
    if (!held) {
      note("kit: lock not held at " + std::to_string(mhz) + " MHz (model)");
      ++bad;
    }
    const Shifts& s = c.shifts;
    double g_tables = s.alpha() * plant_gain(t, c.band, c.fine, c.n);
    // a term's sign as +-1, 0 for a dropped term
    std::printf("kit_level %d n %d band %d fine %.3f a1 %d a2 %d a2_sign %d a3 %d a3_sign %d gain %.4f g %.4f "
                "g_tables %.4f step_up %d step_down %d mhz %.4f divide %d held %d cal_fail 0\n",
                level, c.n, c.band, c.fine, s.a1, s.a2, s.a2 == 15 ? 0 : s.a2_neg ? -1 : 1, s.a3,
                s.a3 == 15 ? 0 : s.a3_neg ? -1 : 1, c.gain, s.alpha() * c.gain, g_tables, c.step_up, c.step_down,
                sum / kit_average_cycles / 1e6, pll.divide_ratio(), held ? 1 : 0);
  }
  return bad ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
  Options o;
  try {
    for (int i = 1; i < argc; ++i) {
      std::string a = argv[i];
      auto next = [&]() -> std::string {
        if (i + 1 >= argc) throw std::runtime_error(a + " needs a value");
        return argv[++i];
      };
      if (a == "--tables") o.tables = next();
      else if (a == "--cold") o.cold = next();
      else if (a == "--hot") o.hot = next();
      else if (a == "--rows") o.rows = true;
      else if (a == "--plot-data") o.plot_data = next();
      else if (a == "--trace") o.trace = next();
      else if (a == "--from") o.from = std::stoi(next());
      else if (a == "--to") o.to = std::stoi(next());
      else if (a == "--trajectory") o.trajectory = next();
      else if (a == "--start-band") o.start_band = std::stoi(next());
      else if (a == "--start-fine") o.start_fine = std::stoi(next());
      else if (a == "--start-error-ps") o.start_error_ps = std::stod(next());
      else if (a == "--step-ps") o.step_ps = std::stod(next());
      else if (a == "--step-cycle") o.step_cycle = std::stol(next());
      else if (a == "--cycles") o.cycles = std::stol(next());
      else if (a == "--duty") o.duty = std::stod(next()) / 100.0;
      else if (a == "--kit") o.kit_mhz = std::stoi(next());
      else throw std::runtime_error("unknown option " + a);
    }
    if (o.tables.empty()) throw std::runtime_error("--tables is required");
    if (o.trajectory.empty() && !o.rows && !o.from && !o.to && !o.kit_mhz)
      throw std::runtime_error("nothing to run: give --rows, --from and --to, --trajectory or --kit");
    if (o.kit_mhz) {
      if (o.rows || o.from || o.to || !o.trajectory.empty())
        throw std::runtime_error("--kit runs alone");
      return kit(o);
    }
    Tables t = read_tables(o.tables);
    if (t.trajectory_only && (o.rows || o.from || o.to))
      throw std::runtime_error(o.tables + " carries the trajectory's rows only (scope trajectory)");

    if (!o.trajectory.empty()) return trajectory(t, o);

    if (o.from || o.to) {
      if (o.from % 50 || o.to % 50 || o.from < 400 || o.to < 400 || o.from > 750 || o.to > 750)
        throw std::runtime_error("--from and --to take a level in MHz, 400..750 in steps of 50");
      auto loop = started(t, level_of_mhz(o.from), o.duty, o.start_limit);
      loop->pause_phase_noise(true);
      std::ofstream trace;
      if (!o.trace.empty()) {
        trace.open(o.trace);
        if (!trace) throw std::runtime_error("cannot write " + o.trace);
        trace << "# time_us error_ps p band fine code lock wide (model, " << o.from << " -> " << o.to << " MHz, " << t.file << ")\n";
        double t0 = loop->now();
        loop->on_cycle = [&trace, t0](const Cycle& c) {
          trace << (c.t_ref - t0) * 1e6 << " " << c.error_ps << " " << c.p << " " << c.band << " " << c.fine << " "
                << c.code << " " << c.lock << " " << c.wide << "\n";
        };
      }
      Settle s = change_level(*loop, level_of_mhz(o.to));
      loop->on_cycle = nullptr;
      if (s.us < 0) {
        missing("level_change_us", "did not settle under 50 ps within 600 cycles");
        ++failures;
      } else {
        figure("level_change_us", s.us,
               std::to_string(o.from) + " -> " + std::to_string(o.to) + " MHz after start-up, time to stay under 50 ps, " + t.file);
      }
    }

    if (o.rows) {
      Tables cold, hot;
      bool temp = !o.cold.empty() || !o.hot.empty();
      if (temp) {
        if (o.cold.empty() || o.hot.empty()) throw std::runtime_error("--cold and --hot go together");
        cold = read_tables(o.cold);
        hot = read_tables(o.hot);
      }
      failures += all_rows(t, temp ? &cold : nullptr, temp ? &hot : nullptr, o.duty, o.start_limit,
                           o.plot_data);
    }
  } catch (const std::exception& e) {
    std::printf("# coqtile_model: error: %s\n", e.what());
    return 2;
  }
  return failures ? 1 : 0;
}
