#include "coqtile/pll_model.hpp"

#include <cmath>
#include <map>
#include <stdexcept>

#include "runs.hpp"
#include "verilated.h"

namespace coqtile {

namespace {

struct RegisterInfo {
  int address;
  bool writable;
  bool per_level;
};

const std::map<std::string, RegisterInfo>& register_map() {
  static const std::map<std::string, RegisterInfo> map = {
      {"CTRL", {0, true, false}},     {"STATUS", {1, true, false}},   {"INDEX", {2, true, false}},
      {"LBAND", {3, true, true}},     {"LFINE", {4, true, true}},     {"LSHIFT", {5, true, true}},
      {"LEVELN", {6, false, true}},   {"LGAIN", {7, true, true}},     {"LSTEPUP", {8, true, true}},
      {"LSTEPDN", {9, true, true}},   {"LDRIFT", {10, true, true}},   {"DRIFT", {11, false, false}},
      {"GNOW", {12, false, false}},   {"TRATIO", {13, false, false}}, {"EFFSHIFT", {14, false, false}},
      {"SEQ", {15, false, false}},
  };
  return map;
}

const RegisterInfo& info(const std::string& name) {
  auto it = register_map().find(name);
  if (it == register_map().end()) throw std::invalid_argument("unknown register " + name);
  return it->second;
}

constexpr int seq_address = 15;

}  // namespace

long StartupPhases::total() const {
  long n = bias + first_lock;
  for (const LevelPhases& l : level) n += l.total();
  return n;
}

int level_of(int mhz) {
  if (mhz % 50 || mhz < 400 || mhz > 750)
    throw std::invalid_argument("no level at " + std::to_string(mhz) + " MHz (400..750 in steps of 50)");
  return mhz / 50 - 8;
}

PllModel::PllModel(const std::string& tables_file, double duty)
    : tables_(std::make_unique<Tables>(read_tables(tables_file))), duty_(duty) {
  reset();
}

PllModel::~PllModel() { release(); }

void PllModel::release() {
  loop_.reset();
}

void PllModel::reset() {
  release();
  loop_ = std::make_unique<Loop>(*tables_, duty_);
  loop_->on_cycle = [this](const Cycle& c) {
    if (on_cycle) on_cycle(c);
  };
  // reset is released at 3 ns, inside the first cycle
  loop_->run_cycles(4);
  requested_ = 0;
  state_ = Seq::idle;
  state_level_ = 0;
}

void PllModel::start(int mhz) {
  int level = level_of(mhz);
  uint16_t ctrl = loop_->read(CTRL) & ~uint16_t(7 | HOLD | BYPASS | RESTORE);
  loop_->write(CTRL, ctrl | level | EN);
  requested_ = level;
}

bool PllModel::change_level(int mhz) {
  int level = level_of(mhz);
  uint16_t ctrl = loop_->read(CTRL);
  loop_->write(CTRL, (ctrl & ~7u) | level | EN);
  // a level flagged in cal_fail is refused and CTRL.level keeps its value
  requested_ = loop_->read(CTRL) & 7;
  return requested_ == level;
}

void PllModel::step() {
  uint16_t seq = loop_->read(seq_address);
  state_ = static_cast<Seq>(seq & 31);
  state_level_ = (seq >> 5) & 7;
}

void PllModel::run_cycles(long n) {
  for (long i = 0; i < n; ++i) step();
}

void PllModel::run_us(double us) { run_cycles(std::lround(us * 1e-6 / tref_s)); }

long PllModel::run_until_locked(long limit) {
  for (long n = 1; n <= limit; ++n) {
    step();
    const Cycle& c = loop_->last();
    // lock stays set through hold and bypass and while the loop reacquires after them, so the
    // narrow gear, which the loop takes only once settled, is waited for as well
    if (c.lock && !c.busy && !c.wide && c.p == requested_) return n;
  }
  return -1;
}

int PllModel::address(const std::string& name) { return info(name).address; }

uint16_t PllModel::read(const std::string& name) { return loop_->read(info(name).address); }

void PllModel::write(const std::string& name, uint16_t value) {
  const RegisterInfo& r = info(name);
  if (!r.writable) throw std::invalid_argument(name + " is read only");
  loop_->write(r.address, value);
  if (r.address == CTRL) requested_ = loop_->read(CTRL) & 7;
}

uint16_t PllModel::read(const std::string& name, int level) {
  const RegisterInfo& r = info(name);
  if (!r.per_level) throw std::invalid_argument(name + " is not a level register");
  if (level < 0 || level > 7) throw std::invalid_argument("no level " + std::to_string(level));
  loop_->write(INDEX, level);
  return loop_->read(r.address);
}

void PllModel::write(const std::string& name, int level, uint16_t value) {
  const RegisterInfo& r = info(name);
  if (!r.per_level) throw std::invalid_argument(name + " is not a level register");
  if (!r.writable) throw std::invalid_argument(name + " is read only");
  if (level < 0 || level > 7) throw std::invalid_argument("no level " + std::to_string(level));
  loop_->write(INDEX, level);
  loop_->write(r.address, value);
}

StartupPhases timed_start(PllModel& pll, int mhz, long limit) {
  int level = level_of(mhz);
  pll.reset();
  pll.start(mhz);
  StartupPhases ph;
  for (long n = 1; n <= limit; ++n) {
    pll.run_cycles(1);
    LevelPhases& l = ph.level[pll.state_level()];
    switch (pll.state()) {
      case Seq::idle:
      case Seq::bias: ++ph.bias; break;
      case Seq::band:
      case Seq::band_pick: ++l.band; break;
      case Seq::fine: ++l.fine; break;
      case Seq::lock: ++l.lock; break;
      case Seq::trim:
      case Seq::trim_g:
      case Seq::trim_alpha: ++l.trim; break;
      case Seq::step:
      case Seq::step_up:
      case Seq::step_down:
      case Seq::next: ++l.steps; break;
      case Seq::load:
      case Seq::walk:
      case Seq::run: ++ph.first_lock; break;
      case Seq::fail: throw std::runtime_error("start-up failed: every level is flagged in cal_fail");
    }
    const Cycle& c = pll.last();
    if (c.lock && !c.busy && c.p == level) return ph;
  }
  throw std::runtime_error("start-up at " + std::to_string(mhz) + " MHz did not lock within " +
                           std::to_string(limit) + " reference cycles");
}

}  // namespace coqtile
