#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <string>

#include "loop.hpp"
#include "tables.hpp"

namespace coqtile {

// sequencer state, SEQ[4:0]
enum class Seq {
  idle, bias, band, band_pick, fine, lock, trim, trim_g, trim_alpha,
  step, step_up, step_down, next, load, run, fail, walk
};

// reference cycles of one level's calibration
struct LevelPhases {
  long band = 0;   // band search and pick
  long fine = 0;   // fine search by counting
  long lock = 0;   // lock in wide gear, relocks of the trim included
  long trim = 0;   // gain trim runs and the shift division
  long steps = 0;  // band step counts to both neighbours
  long total() const { return band + fine + lock + trim + steps; }
};

struct StartupPhases {
  long bias = 0;
  std::array<LevelPhases, 8> level{};
  long first_lock = 0;  // load of the requested level until lock with busy low
  long total() const;
};

class PllModel {
 public:
  // throws when the tables file is missing or malformed, naming the file and line
  explicit PllModel(const std::string& tables_file, double duty = 0.5);
  ~PllModel();
  PllModel(const PllModel&) = delete;
  PllModel& operator=(const PllModel&) = delete;

  // a fresh logic through reset; registers at their reset values
  void reset();

  // CTRL.en with the level of mhz (400..750 in steps of 50), hold, bypass and restore clear
  void start(int mhz);
  // one write of CTRL.level while running; false when the logic refuses a level flagged in cal_fail
  bool change_level(int mhz);

  void run_cycles(long n);
  void run_us(double us);
  // until lock in the narrow gear with busy low, at the level last written to CTRL through this
  // class; cycles taken, or -1 past the limit
  long run_until_locked(long limit);

  // register port by name (CTRL ... SEQ); level registers through INDEX
  uint16_t read(const std::string& name);
  void write(const std::string& name, uint16_t value);
  uint16_t read(const std::string& name, int level);
  void write(const std::string& name, int level, uint16_t value);
  static int address(const std::string& name);

  // outputs at the last reference cycle
  bool lock() const { return loop_->last().lock; }
  bool busy() const { return loop_->last().busy; }
  bool cal_fail() const { return loop_->last().cal_fail; }
  int p() const { return loop_->last().p; }
  int band() const { return loop_->last().band; }
  int fine() const { return loop_->last().fine; }
  int divide_ratio() const { return loop_->divide_ratio(); }
  double dco_mhz() const { return loop_->last().f_dco / 1e6; }
  const Cycle& last() const { return loop_->last(); }
  // SEQ as read at the last cycle that run_cycles, run_us or run_until_locked stepped
  Seq state() const { return state_; }
  int state_level() const { return state_level_; }

  long cycles() const { return loop_->rise() + 1; }
  double time_us() const { return loop_->now() * 1e6; }

  // every reference cycle the model runs, those of register accesses too
  std::function<void(const Cycle&)> on_cycle;

  Loop& loop() { return *loop_; }
  const Tables& tables() const { return *tables_; }

 private:
  void step();
  void release();

  std::unique_ptr<Tables> tables_;
  std::unique_ptr<Loop> loop_;
  double duty_;
  int requested_ = 0;
  Seq state_ = Seq::idle;
  int state_level_ = 0;
};

// level of a frequency in MHz; throws outside 400..750 or off the 50 MHz grid
int level_of(int mhz);

// start-up at mhz from a fresh reset, with the cycles of every phase read from SEQ each cycle;
// throws when it does not lock within limit cycles
StartupPhases timed_start(PllModel& pll, int mhz, long limit);

}  // namespace coqtile
