#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace coqtile {

namespace {

[[noreturn]] void fail(const std::string& file, int line, const std::string& what) {
  std::ostringstream s;
  s << file;
  if (line > 0) s << ":" << line;
  s << ": " << what;
  throw std::runtime_error(s.str());
}

double number(const std::string& file, int line, const std::string& word) {
  size_t used = 0;
  double v = 0;
  try {
    v = std::stod(word, &used);
  } catch (...) {
    fail(file, line, "not a number: '" + word + "'");
  }
  if (used != word.size() || !std::isfinite(v)) fail(file, line, "not a number: '" + word + "'");
  return v;
}

int integer(const std::string& file, int line, const std::string& word) {
  double v = number(file, line, word);
  if (v != std::floor(v)) fail(file, line, "not an integer: '" + word + "'");
  return static_cast<int>(v);
}

}  // namespace

Tables read_tables(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail(path, 0, "cannot open");
  Tables t;
  t.file = path;

  // keyword -> number of fields after it
  const std::map<std::string, int> fields = {
      {"corner", 4},          {"dco", 3},          {"dco_settle_ns", 1},
      {"kfine_khz", 1},       {"tdc_threshold", 2}, {"tdc_zero_ps", 1},
      {"pfd_lead_ps", 1},     {"div_fb_delay_ns", 1}, {"div_eoc_lead_ns", 1},
      {"p_latch", 2},         {"ref_rx_delay_ns", 1}, {"dco_pn", 2},
      {"ref_jitter_ps", 1},   {"dco_vdda_pct_per_pct", 1}, {"scope", 1}};
  // rows a trajectory never reads: a table with "scope trajectory" may leave them out
  const std::set<std::string> level_rows = {"p_latch", "dco_pn", "ref_jitter_ps",
                                            "dco_vdda_pct_per_pct"};
  std::set<std::string> seen;
  std::set<int> thresholds, latches;
  std::string text;
  int line = 0;
  while (std::getline(in, text)) {
    ++line;
    auto hash = text.find('#');
    if (hash != std::string::npos) text.erase(hash);
    std::istringstream words(text);
    std::vector<std::string> w;
    for (std::string s; words >> s;) w.push_back(s);
    if (w.empty()) continue;

    auto it = fields.find(w[0]);
    if (it == fields.end()) fail(path, line, "unknown line '" + w[0] + "'");
    if (static_cast<int>(w.size()) != it->second + 1)
      fail(path, line, "'" + w[0] + "' takes " + std::to_string(it->second) + " fields");
    const std::string& key = w[0];
    bool repeatable = key == "dco" || key == "tdc_threshold" || key == "p_latch" || key == "dco_pn";
    if (!repeatable && seen.count(key)) fail(path, line, "'" + key + "' given twice");
    seen.insert(key);

    if (key == "scope") {
      if (w[1] != "trajectory" && w[1] != "all") fail(path, line, "scope is 'trajectory' or 'all'");
      t.trajectory_only = w[1] == "trajectory";
    } else if (key == "corner") {
      t.corner = w[1];
      t.process = w[2];
      t.vdd = number(path, line, w[3]);
      t.temp = number(path, line, w[4]);
    } else if (key == "dco") {
      int band = integer(path, line, w[1]);
      int fine = integer(path, line, w[2]);
      double f = number(path, line, w[3]);
      if (band < 0 || band >= Tables::bands) fail(path, line, "band out of 0..31");
      if (fine < 0 || fine >= Tables::fine_codes) fail(path, line, "fine out of 0..511");
      if (f <= 0) fail(path, line, "frequency must be positive");
      for (auto& row : t.dco[band])
        if (row.first == fine) fail(path, line, "dco row given twice");
      t.dco[band].push_back({fine, f * 1e6});
    } else if (key == "dco_settle_ns") {
      t.dco_settle_ns = number(path, line, w[1]);
      if (t.dco_settle_ns < 0) fail(path, line, "negative settling time");
    } else if (key == "kfine_khz") {
      t.kfine_khz = number(path, line, w[1]);
    } else if (key == "tdc_threshold") {
      int k = integer(path, line, w[1]);
      if (k < 1 || k > 32) fail(path, line, "threshold index out of 1..32");
      if (!thresholds.insert(k).second) fail(path, line, "threshold given twice");
      t.tdc_threshold_ps[k - 1] = number(path, line, w[2]);
    } else if (key == "tdc_zero_ps") {
      t.tdc_zero_ps = number(path, line, w[1]);
    } else if (key == "pfd_lead_ps") {
      t.pfd_lead_ps = number(path, line, w[1]);
    } else if (key == "div_fb_delay_ns") {
      t.div_fb_delay_ns = number(path, line, w[1]);
    } else if (key == "div_eoc_lead_ns") {
      t.div_eoc_lead_ns = number(path, line, w[1]);
    } else if (key == "p_latch") {
      int bit = integer(path, line, w[1]);
      int count = integer(path, line, w[2]);
      if (bit < 0 || bit > 2) fail(path, line, "p bit out of 0..2");
      if (count < 0 || count > 1) fail(path, line, "latch count must be 0 or 1");
      if (!latches.insert(bit).second) fail(path, line, "p_latch bit given twice");
      t.p_latch[bit] = count;
    } else if (key == "ref_rx_delay_ns") {
      t.ref_rx_delay_ns = number(path, line, w[1]);
    } else if (key == "dco_pn") {
      double hz = number(path, line, w[1]);
      if (hz <= 0) fail(path, line, "offset must be positive");
      t.dco_pn.push_back({hz, number(path, line, w[2])});
    } else if (key == "ref_jitter_ps") {
      t.ref_jitter_ps = number(path, line, w[1]);
      if (t.ref_jitter_ps < 0) fail(path, line, "negative jitter");
    } else if (key == "dco_vdda_pct_per_pct") {
      t.dco_vdda_pct_per_pct = number(path, line, w[1]);
    }
  }

  for (auto& kv : fields) {
    if (kv.first == "scope" || seen.count(kv.first)) continue;
    if (t.trajectory_only && level_rows.count(kv.first)) continue;
    fail(path, 0, "missing '" + kv.first + "'");
  }
  if (thresholds.size() != 32) fail(path, 0, "tdc_threshold needs all of 1..32");
  if (latches.size() != 3 && !(t.trajectory_only && latches.empty()))
    fail(path, 0, "p_latch needs bits 0, 1 and 2");
  for (int k = 1; k < 32; ++k)
    if (t.tdc_threshold_ps[k] < t.tdc_threshold_ps[k - 1])
      fail(path, 0, "tdc thresholds must not fall (" + std::to_string(k) + " to " + std::to_string(k + 1) + ")");
  int bands_given = 0;
  for (int b = 0; b < Tables::bands; ++b) {
    auto& rows = t.dco[b];
    std::sort(rows.begin(), rows.end());
    // a trajectory's tables may carry only the bands it runs in
    if (rows.empty() && t.trajectory_only) continue;
    if (rows.size() < 2 || rows.front().first != 0 || rows.back().first != 511)
      fail(path, 0, "band " + std::to_string(b) + " needs dco rows at fine 0 and 511");
    ++bands_given;
  }
  if (bands_given == 0) fail(path, 0, "no dco rows");
  std::sort(t.dco_pn.begin(), t.dco_pn.end());
  if (t.dco_pn.size() < 2 && !(t.trajectory_only && t.dco_pn.empty()))
    fail(path, 0, "dco_pn needs two offsets or more");
  return t;
}

Tables blend(const Tables& a, const Tables& b, double u) {
  auto mix = [u](double x, double y) { return (1 - u) * x + u * y; };
  Tables t = a;
  t.file = a.file + " to " + b.file;
  t.temp = mix(a.temp, b.temp);
  for (int band = 0; band < Tables::bands; ++band)
    for (auto& row : t.dco[band]) row.second = mix(row.second, b.dco_hz(band, row.first));
  t.dco_settle_ns = mix(a.dco_settle_ns, b.dco_settle_ns);
  t.kfine_khz = mix(a.kfine_khz, b.kfine_khz);
  for (int k = 0; k < 32; ++k) t.tdc_threshold_ps[k] = mix(a.tdc_threshold_ps[k], b.tdc_threshold_ps[k]);
  t.tdc_zero_ps = mix(a.tdc_zero_ps, b.tdc_zero_ps);
  t.pfd_lead_ps = mix(a.pfd_lead_ps, b.pfd_lead_ps);
  t.div_fb_delay_ns = mix(a.div_fb_delay_ns, b.div_fb_delay_ns);
  t.div_eoc_lead_ns = mix(a.div_eoc_lead_ns, b.div_eoc_lead_ns);
  if (u >= 0.5) t.p_latch = b.p_latch;
  t.ref_rx_delay_ns = mix(a.ref_rx_delay_ns, b.ref_rx_delay_ns);
  t.ref_jitter_ps = mix(a.ref_jitter_ps, b.ref_jitter_ps);
  t.dco_vdda_pct_per_pct = mix(a.dco_vdda_pct_per_pct, b.dco_vdda_pct_per_pct);
  return t;
}

double Tables::dco_hz(int band, double fine) const {
  band = std::clamp(band, 0, bands - 1);
  fine = std::clamp(fine, 0.0, 511.0);
  const auto& rows = dco[band];
  if (rows.empty()) throw std::runtime_error(file + ": band " + std::to_string(band) + " has no dco rows");
  for (size_t i = 1; i < rows.size(); ++i) {
    if (fine <= rows[i].first || i + 1 == rows.size()) {
      double x0 = rows[i - 1].first, x1 = rows[i].first;
      double u = (fine - x0) / (x1 - x0);
      return rows[i - 1].second + u * (rows[i].second - rows[i - 1].second);
    }
  }
  return rows.back().second;
}

int Tables::first_band() const {
  for (int b = 0; b < bands; ++b)
    if (!dco[b].empty()) return b;
  throw std::runtime_error(file + ": no dco rows");
}

int Tables::tdc_code(double error_ps) const {
  auto below = std::lower_bound(tdc_threshold_ps.begin(), tdc_threshold_ps.end(), error_ps);
  return static_cast<int>(below - tdc_threshold_ps.begin());
}

double Tables::tdc_lsb_ps() const { return (tdc_threshold_ps[31] - tdc_threshold_ps[0]) / 31.0; }

}  // namespace coqtile
