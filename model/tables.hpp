#pragma once

#include <array>
#include <string>
#include <vector>

namespace coqtile {

struct Tables {
  std::string file;
  std::string corner, process;
  double vdd = 0, temp = 0;
  // "trajectory": written for --trajectory alone, without the noise, p latch and supply rows
  bool trajectory_only = false;

  static constexpr int bands = 32;
  static constexpr int fine_codes = 512;
  // dco rows of one band, fine code ascending
  std::array<std::vector<std::pair<int, double>>, bands> dco;
  double dco_settle_ns = 0;
  double kfine_khz = 0;
  std::array<double, 32> tdc_threshold_ps{};
  double tdc_zero_ps = 0;
  double pfd_lead_ps = 0;
  double div_fb_delay_ns = 0;
  double div_eoc_lead_ns = 0;
  std::array<int, 3> p_latch{};
  double ref_rx_delay_ns = 0;
  std::vector<std::pair<double, double>> dco_pn;  // Hz, dBc/Hz
  double ref_jitter_ps = 0;
  double dco_vdda_pct_per_pct = 0;

  // DCO frequency in Hz, linear between the rows of a band; throws for a band with no rows
  double dco_hz(int band, double fine) const;
  bool has_band(int band) const { return band >= 0 && band < bands && !dco[band].empty(); }
  // the lowest band with rows
  int first_band() const;
  // thresholds below e
  int tdc_code(double error_ps) const;
  // mean step over the 32 thresholds
  double tdc_lsb_ps() const;
};

// throws std::runtime_error naming the file and line
Tables read_tables(const std::string& path);

// (1 - u) a + u b, row by row at a's dco rows (a temperature between two tables' temperatures)
Tables blend(const Tables& a, const Tables& b, double u);

}  // namespace coqtile
