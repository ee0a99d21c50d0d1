#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "coqtile/pll_model.hpp"

struct Change {
  double settle_us = 0;
  long busy_cycles = 0;
  double low_mhz = 1e9, high_mhz = 0;
};

// The settling time runs from the write of CTRL until the detector error stays under 50 ps, over
// a 600-cycle window. The DCO's noise is held at zero in the window, as for the model's own
// settling figure, because single cycles of noise would otherwise cross 50 ps.
Change change(coqtile::PllModel& pll, int mhz) {
  Change r;
  double last_bad = 0;
  pll.loop().pause_phase_noise(true);
  pll.on_cycle = [&](const coqtile::Cycle& c) {
    if (std::abs(c.error_ps) >= 50) last_bad = c.t_ref * 1e6 + 0.02;
    if (c.busy) ++r.busy_cycles;
    r.low_mhz = std::min(r.low_mhz, c.f_dco / 1e6);
    r.high_mhz = std::max(r.high_mhz, c.f_dco / 1e6);
  };
  if (!pll.change_level(mhz)) throw std::runtime_error("level refused: flagged in cal_fail");
  // change_level reads CTRL back one cycle after the write
  double written = pll.time_us() - 0.02;
  pll.run_cycles(600);
  pll.on_cycle = nullptr;
  pll.loop().pause_phase_noise(false);
  r.settle_us = std::max(0.0, last_bad - written);
  return r;
}

void show(coqtile::PllModel& pll, const char* what) {
  std::printf("%-16s lock %d  busy %d  cal_fail %d  N %2d  band %2d  fine %3d  DCO %.3f MHz\n", what, pll.lock(),
              pll.busy(), pll.cal_fail(), pll.divide_ratio(), pll.band(), pll.fine(), pll.dco_mhz());
}

int main(int argc, char** argv) {
  const char* tables = argc > 1 ? argv[1] : "tests/cases/tables_tt.txt";
  try {
    coqtile::PllModel pll(tables);

    pll.start(600);
    long cycles = pll.run_until_locked(1000000);
    if (cycles < 0) throw std::runtime_error("no lock at 600 MHz");
    std::printf("start-up to lock at 600 MHz: %ld cycles, %.2f ms\n", cycles, cycles * 0.02e-3);
    show(pll, "600 MHz");

    for (int mhz : {750, 600}) {
      int from = 50 * pll.divide_ratio();
      Change c = change(pll, mhz);
      char what[32];
      std::snprintf(what, sizeof what, "%d -> %d MHz", from, mhz);
      show(pll, what);
      std::printf("%-16s settled in %.2f us, busy for %ld cycles, DCO within %.2f..%.2f MHz (once a cycle)\n", "",
                  c.settle_us, c.busy_cycles, c.low_mhz, c.high_mhz);
    }
  } catch (const std::exception& e) {
    std::printf("level_change: %s\n", e.what());
    return 1;
  }
  return 0;
}
