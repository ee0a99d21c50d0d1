#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>

#include "check.hpp"
#include "coqtile/pll_model.hpp"
#include "runs.hpp"

using namespace coqtile;
using test::check;
using test::throws;

namespace {

void equal(const std::string& name, long got, long want) {
  check(name, got == want, "(got " + std::to_string(got) + ", want " + std::to_string(want) + ")");
}

void within(const std::string& name, double got, double low, double high) {
  char b[160];
  std::snprintf(b, sizeof b, "(got %.6g, want %.6g..%.6g)", got, low, high);
  check(name, std::isfinite(got) && got >= low && got <= high, b);
}

// mean DCO frequency over n cycles, and whether lock held throughout
double mean_mhz(PllModel& pll, long n, bool* held) {
  double sum = 0;
  *held = true;
  for (long k = 0; k < n; ++k) {
    pll.run_cycles(1);
    sum += pll.dco_mhz();
    *held = *held && pll.lock();
  }
  return sum / n;
}

// a frequency at lock within 0.1 % of N x 50 MHz: a level off by one is 6 % away
void locked_at(PllModel& pll, const std::string& label, int mhz) {
  int n = mhz / 50;
  equal(label + ": p", pll.p(), n - 8);
  equal(label + ": divide ratio", pll.divide_ratio(), n);
  equal(label + ": CTRL.level", pll.read("CTRL") & 7, n - 8);
  equal(label + ": STATUS running level", (pll.read("STATUS") >> 5) & 7, n - 8);
  equal(label + ": SEQ state", pll.read("SEQ") & 31, static_cast<int>(Seq::run));
  equal(label + ": LEVELN of the running level", pll.read("LEVELN", n - 8), n);
  bool held = false;
  double f = mean_mhz(pll, 512, &held);
  within(label + ": mean DCO frequency, MHz", f, 0.999 * mhz, 1.001 * mhz);
  check(label + ": lock held over 512 cycles", held);
}

}  // namespace

int main(int argc, char** argv) {
  std::string cases = argc > 1 ? argv[1] : "tests/cases";

  // the start the --rows runs count, on a bare loop, which goes before any other model is built
  long bare_start = 0;
  {
    Tables t = read_tables(cases + "/tables_tt.txt");
    Loop bare(t);
    bare.run_cycles(4);
    bare_start = cold_start(bare, 4, 700000);
  }

  // refusals
  throws("a missing tables file", [&] { PllModel none(cases + "/tables_none.txt"); });
  throws("a garbled tables file", [&] { PllModel garbled(cases + "/garbled_text.txt"); });
  PllModel pll(cases + "/tables_tt.txt");
  throws("an unknown register", [&] { pll.read("LEVEL"); });
  throws("a lower-case register name", [&] { pll.read("ctrl"); });
  throws("a write to LEVELN", [&] { pll.write("LEVELN", 3, 9); });
  throws("a write to SEQ", [&] { pll.write("SEQ", 0); });
  throws("a level read of CTRL", [&] { pll.read("CTRL", 2); });
  throws("level 8", [&] { pll.read("LBAND", 8); });
  throws("625 MHz", [&] { pll.start(625); });
  throws("800 MHz", [&] { pll.start(800); });
  throws("350 MHz", [&] { pll.start(350); });

  // names against the logic's decode, at reset
  equal("address of CTRL", PllModel::address("CTRL"), 0);
  equal("address of LFINE", PllModel::address("LFINE"), 4);
  equal("address of LDRIFT", PllModel::address("LDRIFT"), 10);
  equal("address of SEQ", PllModel::address("SEQ"), 15);
  equal("CTRL at reset: track and fstep", pll.read("CTRL"), 0x180);
  equal("STATUS at reset: wide gear only", pll.read("STATUS"), 0x10);
  equal("SEQ at reset: IDLE, level 0", pll.read("SEQ"), 0);
  equal("EFFSHIFT at reset: 3 and 5", pll.read("EFFSHIFT"), 0x53);
  equal("TRATIO at reset", pll.read("TRATIO"), 4096);
  equal("LBAND of level 3 at reset", pll.read("LBAND", 3), 16);
  equal("LFINE of level 3 at reset: 256.0", pll.read("LFINE", 3), 256 << 7);
  equal("LSTEPUP of level 6 at reset", pll.read("LSTEPUP", 6), 256);
  for (int level = 0; level < 8; ++level)
    equal("LEVELN of level " + std::to_string(level), pll.read("LEVELN", level), 8 + level);
  pll.write("INDEX", 5);
  equal("INDEX reads back", pll.read("INDEX"), 5);
  equal("INDEX through its address", pll.loop().read(2), 5);
  pll.write("LSTEPDN", 2, 300);
  equal("LSTEPDN of level 2 reads back", pll.read("LSTEPDN", 2), 300);
  equal("LSTEPUP of level 2 untouched", pll.read("LSTEPUP", 2), 256);
  equal("LSTEPDN of level 1 untouched", pll.read("LSTEPDN", 1), 256);

  // start-up at 600 MHz by phase
  StartupPhases ph = timed_start(pll, 600, 700000);
  within("bias wait, cycles", ph.bias, 256, 262);
  for (int level = 0; level < 8; ++level) {
    const LevelPhases& l = ph.level[level];
    std::string name = "level " + std::to_string(level);
    // every count is a 4-cycle settle, the gate and a 16-cycle drain, plus the handshake
    within(name + ": band search, 7 counts of 64", l.band, 7 * (64 + 20), 7 * (64 + 30));
    within(name + ": fine search, 9 counts of 2048", l.fine, 9 * (2048 + 20), 9 * (2048 + 30));
    within(name + ": band steps, 6 counts of 8192", l.steps, 6 * (8192 + 20), 6 * (8192 + 30) + 100);
    within(name + ": calibration lock", l.lock, 33, 4096);
    within(name + ": gain trim", l.trim, 10, 2 * (2 * 24 + 34) * 4);
  }
  within("first lock, cycles", ph.first_lock, 33, 4096);
  within("start-up in all, cycles", ph.total(), 540000, 570000);
  equal("the phases sum to the start-up of the --rows runs", ph.total(), bare_start);
  equal("STATUS: no level flagged in cal_fail", pll.read("STATUS") >> 8, 0);
  for (int level = 0; level < 8; ++level) {
    uint16_t shift = pll.read("LSHIFT", level);
    double g = Shifts::of_word(shift).alpha() * pll.read("LGAIN", level) / 4096.0;
    // the shift ladder's 0.13-0.17 around 0.15, widened for the trim's own error
    within("level " + std::to_string(level) + ": trimmed g from LSHIFT and LGAIN", g, 0.10, 0.22);
  }
  locked_at(pll, "600 MHz after start-up", 600);

  // the per-cycle callback and the time base
  long seen = 0;
  pll.on_cycle = [&](const Cycle&) { ++seen; };
  long k0 = pll.cycles();
  double t0 = pll.time_us();
  pll.run_us(2.0);
  equal("run_us(2) runs 100 cycles", pll.cycles() - k0, 100);
  within("run_us(2) advances 2 us", pll.time_us() - t0, 1.99, 2.01);
  equal("the callback sees every cycle", seen, 100);
  pll.on_cycle = nullptr;

  // 600 -> 750 -> 600
  check("750 MHz is taken", pll.change_level(750));
  within("750 MHz: cycles to lock", pll.run_until_locked(4096), 1, 4096);
  locked_at(pll, "750 MHz", 750);
  check("600 MHz is taken", pll.change_level(600));
  within("600 MHz again: cycles to lock", pll.run_until_locked(4096), 1, 4096);
  locked_at(pll, "600 MHz again", 600);

  // sticky loss of lock clears on a write of 1
  pll.write("STATUS", ST_LOST);
  equal("STATUS sticky loss of lock after its clear", pll.read("STATUS") & ST_LOST, 0);

  // hold keeps the codes
  pll.write("CTRL", pll.read("CTRL") | HOLD);
  pll.run_cycles(8);
  int band_held = pll.band(), fine_held = pll.fine();
  pll.run_cycles(50);
  check("hold keeps band and fine", pll.band() == band_held && pll.fine() == fine_held);
  pll.write("CTRL", pll.read("CTRL") & ~uint16_t(HOLD));
  within("600 MHz after hold: cycles to lock", pll.run_until_locked(4096), 1, 4096);

  // stop, then a restore start at 750 MHz from the stored registers
  uint16_t ctrl = pll.read("CTRL");
  pll.write("CTRL", ctrl & ~uint16_t(EN));
  pll.run_cycles(16);
  equal("stopped: SEQ state", pll.read("SEQ") & 31, static_cast<int>(Seq::idle));
  check("stopped: clk_out gated", !pll.last().clk_en);
  pll.write("CTRL", (ctrl & ~7u) | 7 | EN | RESTORE);
  within("restore at 750 MHz: cycles to lock", pll.run_until_locked(4096), 1, 4096);
  locked_at(pll, "750 MHz restored", 750);

  return test::summary();
}
