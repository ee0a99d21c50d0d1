#pragma once

#include <string>
#include <vector>

#include "loop.hpp"
#include "measure.hpp"

namespace coqtile {

// register map (fixed part)
enum Reg { CTRL = 0, STATUS = 1, INDEX = 2, LBAND = 3, LFINE = 4, LSHIFT = 5, EFFSHIFT = 14 };
enum Ctrl : uint16_t { EN = 1 << 3, HOLD = 1 << 4, BYPASS = 1 << 5, RESTORE = 1 << 6, TRACK = 1 << 7 };
enum Status : uint16_t { ST_LOCK = 1, ST_BUSY = 2, ST_CAL_FAIL = 4, ST_LOST = 8, ST_WIDE = 16 };

// LFINE word of an integer fine code (9.7 fixed point, as rtl/ reads it)
inline uint16_t lfine_word(int fine) { return static_cast<uint16_t>(fine << 7); }

inline int level_of_mhz(int mhz) { return mhz / 50 - 8; }
inline int n_of_level(int level) { return 8 + level; }

// alpha = 2^-a1 +- 2^-a2 +- 2^-a3, from LSHIFT's {a3 sign, a3, a2 sign, a2, a1}; 15 drops a term
// (a3 = 0 in the word)
struct Shifts {
  int a1 = 15, a2 = 15, a3 = 15;
  bool a2_neg = false, a3_neg = false;
  static Shifts of_word(uint16_t v);
  double alpha() const;  // narrow
  std::string text() const;  // "3+5-8"
};
Shifts read_shifts(Loop& loop, int level);
// the running level's shifts as the tracking trim has left them (EFFSHIFT)
Shifts shifts_in_use(Loop& loop);

// start-up from reset to lock at a level; cycles from the enabling write, -1 if not within limit
long cold_start(Loop& loop, int level, long limit);

// settling of a level change: time from the write until |error| stays under limit_ps
struct Settle {
  double us = -1;        // -1: not settled inside the window
  double worst_ps = 0;   // largest |error| after the write
  bool lock_at_end = false;
  bool lost = false;     // sticky loss of lock seen
};
Settle change_level(Loop& loop, int level, long window = 600, double limit_ps = 50);
Settle watch(Loop& loop, long window, double limit_ps = 50);

// closed-loop transfer by a small reference phase modulation at each frequency
struct Transfer {
  std::vector<TransferPoint> h;      // fb phase over reference phase
  std::vector<TransferPoint> error;  // detector error over reference phase
  long wide_cycles = 0;              // fitted cycles run in the wide gear
  int shift_changes = 0;             // changes of the shifts in use during the run
};
Transfer measure_transfer(Loop& loop, const std::vector<double>& hz, double amplitude_ps);
// reference modulation: 6 TDC steps, and under 0.6 of the smaller side of the TDC span
double modulation_ps(const Tables& t);
std::vector<double> bandwidth_grid();
std::vector<double> jitter_grid();

// plant gain G = N Kfine / (f^2 LSB) at the codes in force, codes per fine code per cycle
double plant_gain(const Tables& t, int band, int fine, int n);

}  // namespace coqtile
