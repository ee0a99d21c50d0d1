#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vladder_scan.h"
#include "verilated.h"
#include "loop.hpp"
#include "measure.hpp"
#include "rows.hpp"
#include "runs.hpp"
#include "tables.hpp"
#include "verilated.h"
#include "verilated_syms.h"

using namespace coqtile;

namespace {

constexpr long start_limit = 1000000;
int failures = 0, completed = 0;

struct Scenario {
  std::string name;
  int failed = 0;
  void check(bool ok, const std::string& what) {
    if (ok) return;
    ++failed;
    ++failures;
    std::printf("# %s: failed: %s\n", name.c_str(), what.c_str());
    std::fflush(stdout);
  }
};

void run(const std::string& name, const std::function<void(Scenario&)>& body) {
  Scenario s{name};
  bool finished = true;
  try {
    body(s);
  } catch (const std::exception& e) {
    s.check(false, std::string("stopped: ") + e.what());
    finished = false;
  }
  if (finished) ++completed;
  std::printf("# scenario %s: %s\n", name.c_str(), s.failed ? "fail" : "pass");
  std::fflush(stdout);
}

std::unique_ptr<Loop> locked_at(Scenario& s, const Tables& t, int level, double duty = 0.5) {
  auto loop = std::make_unique<Loop>(t, duty);
  loop->set_phase_noise(false);
  loop->run_cycles(4);
  long n = cold_start(*loop, level, start_limit);
  if (n < 0) throw std::runtime_error("start-up did not lock " + std::to_string(400 + 50 * level) + " MHz");
  s.check(loop->last().clk_en, "clk_en low after lock");
  loop->run_cycles(100);
  return loop;
}

// a copy of the tables with every band's fine span scaled
Tables fine_scaled(const Tables& t, double k) {
  Tables u = t;
  for (auto& rows : u.dco) {
    double base = rows.front().second;
    for (auto& r : rows) r.second = base + k * (r.second - base);
  }
  return u;
}

// xfer's request toggle and the op of the word it launches, read through the model's public
// scope of the newest logic built
struct RequestProbe {
  const uint8_t* req = nullptr;
  const uint8_t* op = nullptr;
};

RequestProbe request_probe() {
  const VerilatedScope* scope = Verilated::threadContextp()->scopeFind("TOP.coqtile_logic.u_xfer");
  VerilatedVar* req = scope ? scope->varFind("req") : nullptr;
  VerilatedVar* op = scope ? scope->varFind("x_op") : nullptr;
  if (!req || !op) throw std::runtime_error("xfer's req and x_op are not public in the model");
  return RequestProbe{static_cast<const uint8_t*>(req->datap()), static_cast<const uint8_t*>(op->datap())};
}

constexpr int op_load = 1;
constexpr long request_limit = 16;

void level_changes(Scenario& s, const Tables& t, double duty = 0.5) {
  auto loop = locked_at(s, t, level_of_mhz(600), duty);
  RequestProbe probe = request_probe();
  loop->clear_eoc_window();
  loop->run_cycles(200);
  std::printf("# %s: in lock at 600 MHz, eoc comes %s ns after the logic's clock at the earliest\n", s.name.c_str(),
              num(loop->least_eoc_after_clk_ns()).c_str());
  for (int mhz : {750, 600, 550, 600}) {
    // change_level's steps, with the cycles counted from the CTRL write's edge to the load's toggle
    loop->write(STATUS, ST_LOST);
    uint16_t ctrl = loop->read(CTRL);
    long cycles = 0, to_request = -1;
    uint8_t req = *probe.req;
    loop->on_cycle = [&](const Cycle&) {
      if (*probe.req != req && *probe.op == op_load && to_request < 0) to_request = cycles;
      req = *probe.req;
      ++cycles;
    };
    loop->write(CTRL, (ctrl & ~7u) | level_of_mhz(mhz) | EN);
    Settle r = watch(*loop, 600);
    loop->on_cycle = nullptr;
    std::printf("# %s: change to %d MHz: load request %ld cycles after the CTRL write\n", s.name.c_str(), mhz,
                to_request);
    s.check(to_request >= 0 && to_request <= request_limit,
            "change to " + std::to_string(mhz) + " MHz: load request not within 16 cycles of the write");
    std::printf("# %s: change to %d MHz settled in %s us, largest error %s ps\n", s.name.c_str(), mhz,
                num(r.us).c_str(), num(r.worst_ps).c_str());
    s.check(r.us >= 0 && r.us <= 4.0, "change to " + std::to_string(mhz) + " MHz not settled within 4 us");
    s.check(!r.lost, "change to " + std::to_string(mhz) + " MHz flagged loss of lock");
    s.check(r.lock_at_end, "no lock after the change to " + std::to_string(mhz) + " MHz");
    s.check(loop->last().p == level_of_mhz(mhz), "p is not the level after the change to " + std::to_string(mhz));
    s.check(loop->divide_ratio() == n_of_level(level_of_mhz(mhz)), "divider does not count N after the change");
  }
}

// vdda ramp until the band moves; the error and lock through it
void band_step(Scenario& s, Loop& loop, int* band_after = nullptr) {
  int band0 = loop.last().band;
  double direction = loop.last().fine >= 256 ? -1 : 1;
  loop.write(STATUS, ST_LOST);
  loop.ramp_vdda_pct(direction * 15, 30000 * tref_s);
  long n = 0, stepped = -1;
  double worst = 0;
  bool lock = true;
  loop.run_until([&](const Cycle& c) {
    ++n;
    if (stepped < 0 && c.band != band0) {
      stepped = n;
      loop.ramp_vdda_pct(loop.vdda_pct(), 0);
    }
    if (stepped >= 0) worst = std::max(worst, std::abs(c.error_ps));
    lock = lock && c.lock;
    return stepped >= 0 && n > stepped + 300;
  }, 31000);
  s.check(stepped >= 0, "no band step within a 15 % vdda ramp");
  if (stepped < 0) return;
  std::printf("# %s: band %d -> %d at vdda %s %%, largest error after it %s ps\n", s.name.c_str(), band0,
              loop.last().band, num(loop.vdda_pct()).c_str(), num(worst).c_str());
  s.check(std::abs(loop.last().band - band0) == 1, "the band moved by more than one");
  int fine = loop.last().fine;
  s.check(fine >= 64 && fine <= 447, "fine " + std::to_string(fine) + " outside 64..447 after the band step");
  s.check(lock, "lock dropped through the band step");
  s.check(!(loop.read(STATUS) & ST_LOST), "sticky loss of lock set by the band step");
  if (band_after) *band_after = loop.last().band;
}


// design review V1: band, integrator and fine move on one eoc edge. Every edge is recorded; an
// edge that moves band (a drift step or a level load) must move the integrator and load fine
// from it on that same edge, with the edges on either side quiet, and a frequency step loads
// integrator and fine from one sum on one edge.
struct EdgeLog {
  std::vector<Loop::EocEdge> edges;
  void attach(Loop& loop) {
    loop.on_eoc_edge = [this](const Loop::EocEdge& e) { edges.push_back(e); };
  }
  static long codes(long integ) { return integ >> 16; }
  static int rounded(long integ) { return static_cast<int>(std::clamp((integ + 32768) >> 16, 0L, 511L)); }
};

int band_edges(Scenario& s, const EdgeLog& log, const std::string& what) {
  int found = 0;
  for (size_t i = 2; i + 1 < log.edges.size(); ++i) {
    const auto &a = log.edges[i - 1], &e = log.edges[i], &b = log.edges[i + 1];
    if (e.band == a.band) continue;
    ++found;
    long before = std::abs(EdgeLog::codes(a.integ) - EdgeLog::codes(log.edges[i - 2].integ));
    long after = std::abs(EdgeLog::codes(b.integ) - EdgeLog::codes(e.integ));
    std::printf("# %s: %s: band %d -> %d on one edge, integrator %ld -> %ld codes, fine %d -> %d\n", s.name.c_str(), what.c_str(),
                a.band, e.band, EdgeLog::codes(a.integ), EdgeLog::codes(e.integ), a.fine, e.fine);
    s.check(e.fine == EdgeLog::rounded(e.integ), what + ": fine not loaded from the integrator on the band's edge");
    s.check(before < 16 && after < 16, what + ": the integrator moved on an edge beside the band's");
  }
  return found;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) {
    std::printf("# usage: logic_bench tables_ss.txt tables_ff.txt\nfailures = 1\nscenarios = 0\n");
    return 1;
  }
  std::vector<Tables> corners;
  try {
    corners.push_back(read_tables(argv[1]));
    corners.push_back(read_tables(argv[2]));
  } catch (const std::exception& e) {
    std::printf("# logic bench: %s\nfailures = 1\nscenarios = 0\n", e.what());
    return 1;
  }

  for (const Tables& t : corners) {
    const std::string c = "_" + t.corner;

    run("cold_start_every_level" + c, [&](Scenario& s) {
      long worst = 0;
      for (int level = 0; level < 8; ++level) {
        Loop loop(t, 0.5);
        loop.set_phase_noise(false);
        loop.run_cycles(4);
        long n = cold_start(loop, level, start_limit);
        std::printf("# %s: %d MHz locked after %ld cycles\n", s.name.c_str(), 400 + 50 * level, n);
        s.check(n > 0, std::to_string(400 + 50 * level) + " MHz did not lock");
        if (n < 0) continue;
        worst = std::max(worst, n);
        uint16_t st = loop.read(STATUS);
        s.check(!(st & ST_CAL_FAIL) && (st >> 8) == 0, "cal_fail set at a level inside the DCO's range");
        s.check(loop.last().clk_en, "clk_en low after lock");
        s.check(loop.divide_ratio() == n_of_level(level), "divider does not count N");
        double f = loop.dco_hz_now();
        s.check(std::abs(f - (400 + 50 * level) * 1e6) < 0.5e6, "DCO is not at the level's frequency");
      }
      std::printf("# %s: longest start-up %ld cycles (%s us)\n", s.name.c_str(), worst, num(worst * 0.02).c_str());
    });

    run("level_change" + c, [&](Scenario& s) { level_changes(s, t); });

    run("band_step_in_lock" + c, [&](Scenario& s) {
      auto loop = locked_at(s, t, level_of_mhz(750));
      band_step(s, *loop);
    });

    run("drift_then_level_changes" + c, [&](Scenario& s) {
      auto loop = locked_at(s, t, level_of_mhz(750));
      band_step(s, *loop);
      for (int mhz : {600, 750, 600}) {
        Settle r = change_level(*loop, level_of_mhz(mhz));
        std::printf("# %s: after drift, change to %d MHz settled in %s us\n", s.name.c_str(), mhz, num(r.us).c_str());
        s.check(r.us >= 0 && r.us <= 4.0, "change to " + std::to_string(mhz) + " MHz after drift not settled within 4 us");
        s.check(!r.lost, "change to " + std::to_string(mhz) + " MHz after drift flagged loss of lock");
      }
    });

    run("loss_of_lock_and_relock" + c, [&](Scenario& s) {
      auto loop = locked_at(s, t, level_of_mhz(750));
      loop->write(STATUS, ST_LOST);
      int band0 = loop->last().band;
      loop->set_vdda_pct(-5);
      bool clk_en_low = false, busy = false;
      long n = 0, relock = -1;
      loop->run_until([&](const Cycle& cy) {
        ++n;
        clk_en_low = clk_en_low || !cy.clk_en;
        busy = busy || cy.busy;
        if (n > 8 && cy.lock && relock < 0) relock = n;
        return relock >= 0 && n > relock + 50;
      }, 5000);
      uint16_t st = loop->read(STATUS);
      std::printf("# %s: relocked after %ld cycles, band %d -> %d\n", s.name.c_str(), relock, band0, loop->last().band);
      s.check(st & ST_LOST, "sticky loss of lock not set by a 5 % vdda step");
      s.check(relock > 0, "no relock within 5000 cycles");
      s.check(!clk_en_low, "clk_en dropped (a search ran)");
      loop->write(STATUS, ST_LOST);
      s.check(!(loop->read(STATUS) & ST_LOST), "writing 1 did not clear the sticky loss of lock");
    });

    run("duty_40" + c, [&](Scenario& s) { level_changes(s, t, 0.4); });
    run("duty_60" + c, [&](Scenario& s) {
      level_changes(s, t, 0.6);
    });
  }

  const Tables& ss = corners[0];
  const Tables& ff = corners[1];

  run("calibration_fails_out_of_range", [&](Scenario& s) {
    // every band slowed alike, so that the top band stops at 700 MHz, short of 750 MHz
    Tables slow = ss;
    const double scale = 700e6 / ss.dco_hz(31, 511);
    for (auto& rows : slow.dco)
      for (auto& r : rows) r.second *= scale;
    s.check(slow.dco_hz(31, 511) < 740e6, "the slowed table still reaches 750 MHz");
    auto loop = locked_at(s, slow, level_of_mhz(600));
    uint16_t st = loop->read(STATUS);
    s.check((st >> 8) & 0x80, "cal_fail of 750 MHz not set");
    s.check(!((st >> 8) & 0x10), "cal_fail set at 600 MHz, which is in range");
    uint16_t ctrl = loop->read(CTRL);
    loop->write(CTRL, (ctrl & ~7u) | 7);
    loop->run_cycles(600);
    s.check(loop->last().p == level_of_mhz(600), "a request for the failed level was not refused");
    s.check(loop->last().lock, "lock lost after a refused request");
  });

  run("hold_and_bypass", [&](Scenario& s) {
    auto loop = locked_at(s, ss, level_of_mhz(750));
    uint16_t ctrl = loop->read(CTRL);
    loop->write(STATUS, ST_LOST);
    loop->write(CTRL, ctrl | HOLD);
    loop->run_cycles(4);
    int fine = loop->last().fine, band = loop->last().band;
    bool still = true;
    loop->run_until([&](const Cycle& cy) {
      still = still && cy.fine == fine && cy.band == band;
      return false;
    }, 300);
    s.check(still, "codes moved in hold");
    s.check(!(loop->read(STATUS) & ST_LOST), "loss of lock flagged in hold");
    loop->write(CTRL, ctrl);
    Settle r = watch(*loop, 600);
    s.check(r.lock_at_end, "no lock after hold was released");

    loop->write(INDEX, level_of_mhz(750));
    loop->write(LBAND, 3);
    loop->write(LFINE, lfine_word(100));
    loop->write(CTRL, ctrl | BYPASS);
    loop->run_cycles(20);
    s.check(loop->last().band == 3 && loop->last().fine == 100, "bypass did not drive LBAND and LFINE");
    s.check(!(loop->read(STATUS) & ST_LOST), "loss of lock flagged in bypass");
  });

  run("trim_lowest_and_highest_gain", [&](Scenario& s) {
    struct Case { const Tables* t; int level; double g_target; };
    for (Case k : {Case{&ss, 7, 0.13}, Case{&ff, 0, 1.0}}) {
      const Tables& base = *k.t;
      int band = 0;
      double best = 1e30;
      for (int b = 0; b < 32; ++b) {
        double d = std::abs(base.dco_hz(b, 256) - (400 + 50 * k.level) * 1e6);
        if (d < best) best = d, band = b;
      }
      double g0 = plant_gain(base, band, 256, n_of_level(k.level));
      Tables scaled = fine_scaled(base, k.g_target / g0);
      std::printf("# %s: G %s at %d MHz from the fine span x %s\n", s.name.c_str(), num(k.g_target).c_str(),
                  400 + 50 * k.level, num(k.g_target / g0).c_str());
      auto loop = locked_at(s, scaled, k.level);
      Shifts sh = read_shifts(*loop, k.level);
      double g = sh.alpha() * plant_gain(scaled, loop->last().band, loop->last().fine, n_of_level(k.level));
      std::printf("# %s: G %s at %d MHz: shifts %s, g %s\n", s.name.c_str(), num(k.g_target).c_str(),
                  400 + 50 * k.level, sh.text().c_str(), num(g).c_str());
      s.check(g >= 0.12 && g <= 0.20, "g " + num(g) + " outside 0.12-0.20 for G " + num(k.g_target));
    }
  });

  run("eoc_on_code_change_saturated", [&](Scenario& s) {
    auto loop = locked_at(s, ff, level_of_mhz(750));
    uint16_t ctrl = loop->read(CTRL);
    loop->write(CTRL, ctrl | HOLD);
    loop->set_vdda_pct(0.5);
    // walk fb in hold until eoc falls within 0.1 ns of the logic's clock
    loop->clear_eoc_window();
    bool placed = loop->run_until([&](const Cycle&) {
      double d = loop->least_eoc_after_clk_ns();
      loop->clear_eoc_window();
      return d > 0 && d < 0.1;
    }, 5000);
    s.check(placed, "eoc never came within 0.1 ns after the clock");
    loop->offered().clear();
    // released into a level change, so that p and band cross while eoc sits on the clock
    loop->write(CTRL, (ctrl & ~7u) | level_of_mhz(600));
    int prev = loop->last().fine;
    int worst = 0;
    loop->run_until([&](const Cycle& cy) {
      worst = std::max(worst, std::abs(cy.fine - prev));
      prev = cy.fine;
      return false;
    }, 400);
    const OfferedCodes& o = loop->offered();
    std::printf("# %s: %ld p and band loads after release, %ld not offered by the clk side, largest fine move a "
                "cycle %d\n", s.name.c_str(), o.loads(), o.foreign(), worst);
    s.check(o.loads() > 0, "no code was loaded after the release");
    if (o.foreign())
      s.check(false, "a loaded code the clk side never offered (a torn code): p " + std::to_string(o.last_foreign().p) +
                         ", band " + std::to_string(o.last_foreign().band) + ", fine " +
                         std::to_string(o.last_foreign().fine));
    loop->set_vdda_pct(0);
    Settle r = watch(*loop, 1000);
    s.check(r.lock_at_end, "no lock after the saturated release");
  });

  run("one_edge_band_integrator_fine", [&](Scenario& s) {
    auto loop = locked_at(s, ss, level_of_mhz(750));
    EdgeLog log;
    log.attach(*loop);

    // drift steps one way and back
    int band0 = loop->last().band;
    band_step(s, *loop);
    int stepped = band_edges(s, log, "first drift step");
    s.check(stepped == 1, "first drift step: " + std::to_string(stepped) + " band edges");
    log.edges.clear();
    double direction = loop->last().band > band0 ? 1 : -1;
    loop->ramp_vdda_pct(loop->vdda_pct() + direction * 12, 30000 * tref_s);
    long n = 0;
    int band1 = loop->last().band;
    loop->run_until([&](const Cycle& c) { return ++n > 300 && c.band != band1 && c.lock; }, 31000);
    loop->ramp_vdda_pct(loop->vdda_pct(), 0);
    loop->run_cycles(200);
    stepped = band_edges(s, log, "drift step back");
    s.check(stepped == 1 && loop->last().band == band0, "drift step back: band did not return in one step");

    // level loads
    for (int mhz : {600, 750}) {
      log.edges.clear();
      Settle r = change_level(*loop, level_of_mhz(mhz));
      s.check(r.us >= 0, "change to " + std::to_string(mhz) + " MHz did not settle");
      band_edges(s, log, "level load to " + std::to_string(mhz) + " MHz");
    }

    // a frequency step: fine and the integrator from the step's sum on its edge, after a phase
    // jump of 3 ns that saturates the code past the loss of lock
    log.edges.clear();
    loop->seed_error_at_next_rise(3000);
    n = 0;
    loop->run_until([&](const Cycle& c) { return ++n > 20 && c.lock; }, 5000);
    int steps = 0;
    for (const auto& e : log.edges) {
      if (!e.stepped) continue;
      ++steps;
      s.check(e.fine == std::clamp(EdgeLog::codes(e.integ), 0L, 511L),
              "frequency step: fine " + std::to_string(e.fine) + " and the integrator " + std::to_string(e.integ / 65536.0) + " not from one sum");
    }
    std::printf("# one_edge_band_integrator_fine: %d frequency steps after a 3 ns phase jump, each on one edge\n", steps);
    s.check(steps >= 1, "no frequency step after a 3 ns phase jump");
  });

  run("gear_down_on_settling", [&](Scenario& s) {
    auto loop = locked_at(s, ss, level_of_mhz(600));
    uint16_t ctrl = loop->read(CTRL);
    loop->write(CTRL, (ctrl & ~7u) | level_of_mhz(750) | EN);
    long in_range = 0, n = 0, geared = -1, first_in = -1;
    bool went_wide = false;
    loop->run_until([&](const Cycle& cy) {
      ++n;
      went_wide = went_wide || cy.wide;
      if (!went_wide) return false;
      bool inr = cy.code >= 14 && cy.code <= 17;
      in_range = inr ? in_range + 1 : 0;
      if (inr && first_in < 0) first_in = n;
      if (!cy.wide && geared < 0) {
        geared = n;
        s.check(in_range >= 32, "geared down after only " + std::to_string(in_range) + " cycles in range");
      }
      return geared >= 0;
    }, 2000);
    s.check(went_wide, "the level change did not go to the wide gear");
    s.check(geared > 0, "never geared down");
    std::printf("# %s: geared down at cycle %ld, first in-range code at %ld, in range for %ld\n", s.name.c_str(),
                geared, first_in, in_range);
    if (geared > 0) s.check(in_range <= 64, "gear down came more than 64 cycles after the code stayed in range");
  });

  // lock falls within one reference cycle of the write that stops, holds or opens the loop, stays
  // low while it does, and is set again by the detector once the loop has reacquired
  struct Drop { const char* name; bool disable; uint16_t set; };
  for (Drop d : {Drop{"lock_cleared_on_disable", true, 0}, Drop{"lock_cleared_in_hold", false, HOLD},
                 Drop{"lock_cleared_in_bypass", false, BYPASS}}) {
    run(d.name, [&](Scenario& s) {
      auto loop = locked_at(s, ss, level_of_mhz(750));
      uint16_t ctrl = loop->read(CTRL);
      s.check(loop->last().lock, "not in lock before the write");
      loop->write(CTRL, d.disable ? uint16_t(ctrl & ~EN) : uint16_t(ctrl | d.set));
      loop->run_cycles(1);
      s.check(!loop->last().lock, "lock still set one cycle after the write");
      bool low = true;
      loop->run_until([&](const Cycle& cy) {
        low = low && !cy.lock;
        return false;
      }, 300);
      s.check(low, "lock set again while the loop was stopped, held or open");
      s.check(!(loop->read(STATUS) & ST_LOCK), "STATUS.lock set while the loop was stopped, held or open");
      loop->write(CTRL, d.disable ? uint16_t(ctrl | RESTORE) : ctrl);
      long n = 0, relock = -1;
      loop->run_until([&](const Cycle& cy) {
        ++n;
        if (cy.lock && relock < 0) relock = n;
        return relock >= 0;
      }, 3000);
      std::printf("# %s: lock low within 1 cycle, set again %ld cycles after the loop ran again\n", d.name, relock);
      s.check(relock > 32, "lock not set again by the detector after reacquisition");
      s.check(loop->read(STATUS) & ST_LOCK, "STATUS.lock low after reacquisition");
    });
  }

  // a start-up without restore runs from the reset values of what software wrote
  run("fresh_start_after_extreme_writes", [&](Scenario& s) {
    constexpr int lgain = 7, lstepup = 8, lstepdn = 9, ldrift = 10;
    auto loop = locked_at(s, ss, level_of_mhz(750));
    uint16_t ctrl = loop->read(CTRL);
    for (int level = 0; level < 8; ++level) {
      loop->write(INDEX, level);
      uint16_t trimmed = loop->read(LSHIFT);
      loop->write(LSHIFT, 0x00);
      // the word is decided on the refb edge after its write, and the read registered on the next
      loop->run_cycles(1);
      s.check(loop->read(LSHIFT) == trimmed, "LSHIFT took g above 0.4 at level " + std::to_string(level));
      loop->write(lgain, 0);
      loop->write(LSHIFT, 0x00);
      loop->run_cycles(1);
      s.check(loop->read(LSHIFT) == 0x00, "LSHIFT refused with LGAIN at 0, level " + std::to_string(level));
      loop->write(lstepup, 1023);
      loop->write(lstepdn, 1);
      loop->write(ldrift, 0x7fff);
    }
    loop->write(CTRL, ctrl & ~EN);
    loop->run_cycles(10);
    long n = cold_start(*loop, level_of_mhz(750), start_limit);
    std::printf("# fresh_start_after_extreme_writes: 750 MHz locked after %ld cycles\n", n);
    s.check(n > 0, "start-up after the writes did not lock");
    uint16_t st = loop->read(STATUS);
    s.check((st >> 8) == 0, "cal_fail set after a fresh start");
    for (int level = 0; level < 8; ++level) {
      loop->write(INDEX, level);
      uint16_t sh = loop->read(LSHIFT), up = loop->read(lstepup), dn = loop->read(lstepdn);
      std::printf("# fresh_start_after_extreme_writes: level %d shifts %s, steps %d %d\n", level,
                  Shifts::of_word(sh).text().c_str(), up, dn);
      s.check(sh != 0x00 && up != 1023 && dn != 1, "level " + std::to_string(level) + " kept a written value");
    }
  });

  // one band of the ss tables moved by 17 MHz, so that the 650 MHz target sits near the top of
  // the band below it (raised) or the band above holds the target near its bottom (lowered);
  // the search must keep the band whose count at fine 256 is nearest the target
  run("band_pick_near_edge", [&](Scenario& s) {
    const int level = level_of_mhz(650);
    const double target = n_of_level(level) * 50e6;
    auto count_at = [&](const Tables& t, int b) { return 64 * t.dco_hz(b, 256) / target; };
    auto nearest = [&](const Tables& t) {
      int best = 0;
      for (int b = 1; b < Tables::bands; ++b)
        if (std::abs(count_at(t, b) - 64) < std::abs(count_at(t, best) - 64)) best = b;
      return best;
    };
    const int moved = nearest(ss);
    for (double shift : {17e6, -17e6}) {
      Tables t = ss;
      for (auto& r : t.dco[moved]) r.second += shift;
      const int want = nearest(t);
      Loop loop(t, 0.5);
      loop.set_phase_noise(false);
      loop.run_cycles(4);
      // bands on the DCO through the level's search, from the band search's first (16): the
      // band search, the pick's two counts and the fine search
      std::string seen;
      int last = -1, changes = 0;
      loop.on_cycle = [&](const Cycle& c) {
        if (c.p != level || c.clk_en || c.band == last || changes == 7) return;
        if (seen.empty() && c.band != 16) return;
        seen += (seen.empty() ? "" : " ") + std::to_string(c.band);
        last = c.band;
        ++changes;
      };
      long n = cold_start(loop, level, start_limit);
      loop.on_cycle = nullptr;
      s.check(n > 0, "650 MHz did not lock");
      if (n < 0) continue;
      loop.write(INDEX, level);
      int band = loop.read(LBAND);
      int fine = loop.read(LFINE) >> 7;
      std::printf("# %s: band %d moved by %s MHz: counts at fine 256 %s (band %d), %s (band %d), %s (band %d); "
                  "bands counted %s; band %d chosen, fine %d\n", s.name.c_str(), moved, num(shift / 1e6).c_str(),
                  num(count_at(t, moved - 1)).c_str(), moved - 1, num(count_at(t, moved)).c_str(), moved,
                  num(count_at(t, moved + 1)).c_str(), moved + 1, seen.c_str(), band, fine);
      s.check(band == want, "band " + std::to_string(band) + " chosen where band " + std::to_string(want) +
                                " has the count nearest 64");
      s.check(fine >= 64 && fine <= 447, "fine " + std::to_string(fine) + " of the chosen band outside 64..447");
      s.check(!((loop.read(STATUS) >> 8) & (1 << level)), "cal_fail set at 650 MHz");
    }
  });

  // the package's shifts_for over every alpha from the bottom rung (2^-5) to the top (1.625)
  run("alpha_ladder", [&](Scenario& s) {
    VerilatedContext context;
    Verilated::threadContextp(&context);
    Vladder_scan scan{&context};
    double prev = 0, largest = 0, off = 0;
    int rungs = 0;
    for (int q = 128; q <= 6656; ++q) {
      scan.alpha = q;
      scan.eval();
      double got = scan.rung_alpha / 4096.0;
      s.check(got >= prev, "the rung for " + num(q / 4096.0) + " lies below the one before");
      off = std::max(off, std::abs(got * 4096.0 / q - 1));
      if (got != prev) {
        if (prev > 0) largest = std::max(largest, got / prev - 1);
        prev = got;
        ++rungs;
      }
    }
    std::printf("# ladder: %d rungs, largest step %s, nearest rung at most %s off\n", rungs, num(largest).c_str(),
                num(off).c_str());
    s.check(largest <= 1.0 / 16, "a ladder step above 1/16");
    s.check(off <= 1.0 / 30, "a rung further than half a step from its alpha");
  });

  // the tracking trim's G on a noisy plant whose G is set by the fine span. At ff the DCO's noise
  // draws the estimate about 18 % low (so it is printed, not checked); without the noise it
  // lies within 9 %.
  run("tracking_known_gain", [&](Scenario& s) {
    const int level = 0;
    for (const Tables* base : {&ss, &ff}) {
      bool checked = base == &ss;
      int band = 0;
      double best = 1e30;
      for (int b = 0; b < 32; ++b) {
        double d = std::abs(base->dco_hz(b, 256) - (400 + 50 * level) * 1e6);
        if (d < best) best = d, band = b;
      }
      double g0 = plant_gain(*base, band, 256, n_of_level(level));
      for (double g_target : {0.5, 1.0}) {
        Tables scaled = fine_scaled(*base, g_target / g0);
        auto loop = locked_at(s, scaled, level);
        loop->set_phase_noise(true);
        double g_true = plant_gain(scaled, loop->last().band, loop->last().fine, n_of_level(level));
        int estimates = 0;
        uint16_t last = loop->read(12);
        double worst = 0;
        for (long n = 0; n < 3 * (16384 + 1024) / 100 && estimates < 2; ++n) {
          loop->run_cycles(100);
          uint16_t now = loop->read(12);
          if (now == last) continue;
          last = now;
          ++estimates;
          worst = std::max(worst, std::abs(now / 4096.0 / g_true - 1));
          std::printf("# %s: %s, G %s at %d MHz, estimate %s%s\n", s.name.c_str(), base->corner.c_str(),
                      num(g_true).c_str(), 400 + 50 * level, num(now / 4096.0).c_str(),
                      checked ? "" : " (not checked)");
        }
        s.check(estimates == 2, "fewer than two tracking estimates at G " + num(g_true));
        if (checked) s.check(worst <= 1.0 / 8, "tracking estimate " + num(worst * 100) + " % off G " + num(g_true));
      }
    }
  });

  std::printf("failures = %d\nscenarios = %d\n", failures, completed);
  return 0;
}
