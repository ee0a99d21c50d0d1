#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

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
  int start_band = -1, start_fine = -1;
  double start_error_ps = 300, step_ps = 100, duty = 0.5;
  long cycles = 0, step_cycle = -1;
  long start_limit = 1000000;
};

int failures = 0;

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
      else throw std::runtime_error("unknown option " + a);
    }
    if (o.tables.empty()) throw std::runtime_error("--tables is required");
    if (o.trajectory.empty() && !o.rows && !o.from && !o.to)
      throw std::runtime_error("nothing to run: give --rows, --from and --to, or --trajectory");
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
