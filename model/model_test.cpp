#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "dco.hpp"
#include "measure.hpp"
#include "noise.hpp"
#include "tables.hpp"

using namespace coqtile;
using test::check;
using test::throws;

namespace {

void near(const std::string& name, double got, double want, double rel) {
  bool ok = std::isfinite(got) && std::abs(got - want) <= rel * std::abs(want);
  char b[160];
  std::snprintf(b, sizeof b, "(got %.6g, want %.6g)", got, want);
  check(name, ok, b);
}

std::vector<TransferPoint> second_order(double fn, double zeta, double f_lo, double f_hi, int n) {
  std::vector<TransferPoint> p;
  for (int i = 0; i < n; ++i) {
    double f = f_lo * std::pow(f_hi / f_lo, double(i) / (n - 1));
    cplx s(0, f / fn);
    p.push_back({f, 1.0 / (s * s + 2 * zeta * s + 1.0)});
  }
  return p;
}

std::string text_of(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

void write(const std::string& path, const std::string& text) {
  std::ofstream out(path);
  out << text;
}

}  // namespace

int main(int argc, char** argv) {
  std::string cases = argc > 1 ? argv[1] : "tests/cases";

  // tone fit: amplitude and phase of both signs, under an offset and a drift
  for (double phase : {0.7, -0.7}) {
    std::vector<double> x;
    double f = 0.0137;
    for (int k = 0; k < 2000; ++k) x.push_back(3.0 + 0.002 * k + 5.0 * std::cos(2 * M_PI * f * k + phase));
    cplx a = fit_tone(x, f);
    near("fit amplitude, phase " + std::to_string(phase), std::abs(a), 5.0, 1e-6);
    near("fit phase " + std::to_string(phase), std::arg(a), phase, 1e-6);
  }
  // a known delay reads as a lag, not a lead
  {
    std::vector<double> in, out;
    double f = 0.02;
    for (int k = 0; k < 1500; ++k) {
      in.push_back(std::sin(2 * M_PI * f * k));
      out.push_back(0.5 * std::sin(2 * M_PI * f * (k - 3)));
    }
    cplx h = fit_tone(out, f) / fit_tone(in, f);
    near("delay gain", std::abs(h), 0.5, 1e-6);
    near("delay phase", std::arg(h), -2 * M_PI * f * 3, 1e-6);
  }
  throws("fit refuses a tone at half the rate", [] { fit_tone(std::vector<double>(100, 1.0), 0.5); });
  throws("fit refuses a non-number", [] {
    std::vector<double> x(100, 1.0);
    x[40] = NAN;
    fit_tone(x, 0.1);
  });
  throws("fit refuses too few samples", [] { fit_tone(std::vector<double>(5, 1.0), 0.1); });

  // -3 dB and peaking of a known second-order transfer
  for (double zeta : {0.3, 0.5, 0.9}) {
    double fn = 1e6;
    auto p = second_order(fn, zeta, 1e4, 1e8, 4000);
    double u = 1 - 2 * zeta * zeta;
    double f3 = fn * std::sqrt(u + std::sqrt(u * u + 1));
    double pk = zeta < std::sqrt(0.5) ? -20 * std::log10(2 * zeta * std::sqrt(1 - zeta * zeta)) : 0.0;
    near("-3 dB of second order, zeta " + std::to_string(zeta), bandwidth_3db_hz(p), f3, 2e-3);
    if (pk > 0)
      near("peaking of second order, zeta " + std::to_string(zeta), peaking_db(p), pk, 1e-3);
    else
      check("no peaking at zeta 0.9", peaking_db(p) < 1e-6);
  }
  // the loop of the architecture's table: narrow g 0.15, 2^-6 -> 1.8 MHz, 0.7 dB
  {
    std::vector<TransferPoint> p;
    for (int i = 0; i < 3000; ++i) {
      double f = 1e4 * std::pow(2400.0, i / 2999.0);
      p.push_back({f, closed_loop(0.15, std::ldexp(1.0, -6), f, 50e6)});
    }
    double bw = bandwidth_3db_hz(p), pk = peaking_db(p);
    check("narrow gear -3 dB within 1.7-1.9 MHz", bw > 1.7e6 && bw < 1.9e6, "(" + std::to_string(bw) + ")");
    check("narrow gear peaking within 0.6-0.85 dB", pk > 0.6 && pk < 0.85, "(" + std::to_string(pk) + ")");
    near("narrow gear slowest pole", largest_pole_radius(0.15, std::ldexp(1.0, -6)), 0.983, 2e-3);
    near("wide gear slowest pole", largest_pole_radius(0.30, std::ldexp(1.0, -4)), 0.925, 3e-3);
    // a sign error in the loop's zero shows as a radius above 1
    check("g 1.0 wide is unstable", largest_pole_radius(1.0, std::ldexp(1.0, -4)) > 1.0);
  }
  // garbled transfers
  throws("-3 dB refuses an empty transfer", [] { bandwidth_3db_hz({}); });
  throws("-3 dB refuses a transfer that never falls", [] { bandwidth_3db_hz(second_order(1e9, 0.5, 1e4, 1e6, 50)); });
  throws("-3 dB refuses a transfer that starts low", [] { bandwidth_3db_hz(second_order(1e3, 0.5, 1e5, 1e7, 50)); });
  throws("-3 dB refuses falling frequencies", [] {
    auto p = second_order(1e6, 0.5, 1e4, 1e8, 50);
    std::swap(p[3], p[4]);
    bandwidth_3db_hz(p);
  });
  throws("peaking refuses a non-number", [] {
    auto p = second_order(1e6, 0.5, 1e4, 1e8, 50);
    p[7].h = cplx(NAN, 0);
    peaking_db(p);
  });

  // noise integration against closed forms
  {
    PhaseNoise flat{{{1e3, -100}, {1e9, -100}}};
    double want = std::sqrt(2 * 1e-10 * (25e6 - 1e4)) / (2 * M_PI * 750e6);
    near("flat phase noise", integrate_jitter_s(flat, 750e6, 1e4, 25e6, nullptr), want, 1e-4);
    PhaseNoise slope{{{1e5, -72}, {1e6, -92}, {1e7, -112}}};
    double l1 = std::pow(10.0, -9.2);
    double want2 = std::sqrt(2 * l1 * 1e12 * (1 / 1e4 - 1 / 25e6)) / (2 * M_PI * 750e6);
    near("1/f^2 phase noise, extrapolated at both ends", integrate_jitter_s(slope, 750e6, 1e4, 25e6, nullptr), want2, 1e-4);
    // weighting by a brick wall halves the band of the flat case
    double half = integrate_jitter_s(flat, 750e6, 1e4, 25e6, [](double f) { return f < 12.505e6 ? 1.0 : 0.0; });
    near("weighted flat phase noise", half, want / std::sqrt(2.0), 2e-3);
    double s2 = 1e-24;
    near("white time noise", integrate_time_noise_s(s2, 1e4, 25e6, nullptr), std::sqrt(s2 * (25e6 - 1e4)), 1e-4);
    throws("phase noise refuses a single point", [] {
      PhaseNoise one{{{1e6, -92}}};
      integrate_jitter_s(one, 750e6, 1e4, 25e6, nullptr);
    });
    throws("phase noise refuses falling offsets", [] {
      PhaseNoise bad{{{1e6, -92}, {1e5, -72}}};
      integrate_jitter_s(bad, 750e6, 1e4, 25e6, nullptr);
    });
    throws("integration refuses a reversed band", [] {
      integrate_time_noise_s(1e-24, 25e6, 1e4, nullptr);
    });
  }

  // worst of a set, in both orders
  near("least of 2.1, 1.4", least({2.1, 1.4}), 1.4, 0);
  near("least of 1.4, 2.1", least({1.4, 2.1}), 1.4, 0);
  near("greatest of 2.1, 1.4", greatest({2.1, 1.4}), 2.1, 0);
  near("greatest of 1.4, 2.1", greatest({1.4, 2.1}), 2.1, 0);
  throws("least refuses an empty set", [] { least({}); });
  throws("greatest refuses a non-number", [] { greatest({1.0, NAN}); });

  // DCO phase: a settled oscillator, then a code step that settles with tau
  {
    Dco still(0, 750e6);
    near("15 cycles at 750 MHz take 20 ns", still.time_of_phase(15), 20e-9, 1e-12);
    Dco dco(1.8e-9, 600e6);
    dco.retarget(0, 750e6);
    double lag = (750e6 - 600e6) * 1.8e-9 * (1 - std::exp(-20 / 1.8));
    near("phase after a 600 -> 750 MHz step lags by df tau", dco.phase_at(20e-9), 15 - lag, 1e-12);
    near("frequency 1.8 ns after the step", dco.hz_at(1.8e-9), 750e6 - 150e6 / M_E, 1e-12);
    near("instant of a phase read back", dco.phase_at(dco.time_of_phase(14.5)), 14.5, 1e-12);
    check("a settling step arrives later than a settled one", dco.time_of_phase(15) > 20e-9);
    dco.retarget(5e-9, 700e6);
    near("retarget keeps the frequency continuous", dco.hz_at(5e-9), 750e6 - 150e6 * std::exp(-5 / 1.8), 1e-12);
  }

  // the tables reader
  {
    std::string good = cases + "/tables_ss.txt";
    Tables t;
    try {
      t = read_tables(good);
      check("tables_ss.txt reads", true);
    } catch (const std::exception& e) {
      check("tables_ss.txt reads", false, e.what());
    }
    near("dco row read back", t.dco_hz(10, 0), t.dco[10].front().second, 0);
    double mid = 0.5 * (t.dco_hz(10, 128) + t.dco_hz(10, 256));
    near("dco interpolated within a band", t.dco_hz(10, 192), mid, 1e-12);
    check("tdc code below the first threshold is 0", t.tdc_code(t.tdc_threshold_ps[0] - 1) == 0);
    check("tdc code above the last threshold is 32", t.tdc_code(t.tdc_threshold_ps[31] + 1) == 32);
    check("tdc code just above threshold 20 is 20", t.tdc_code(t.tdc_threshold_ps[19] + 0.01) == 20);

    std::string text = text_of(good);
    std::string dir = argc > 2 ? argv[2] : "/tmp";
    int case_number = 0;
    auto garbled = [&](const std::string& name, const std::string& body) {
      std::string path = dir + "/model_test_tables_" + std::to_string(++case_number) + ".txt";
      write(path, body);
      throws("tables refuse " + name, [&] { read_tables(path); });
    };
    garbled("an unknown line", text + "dco_gain 3\n");
    auto cut = [&](const std::string& key) {
      std::istringstream in(text);
      std::string out, line;
      while (std::getline(in, line))
        if (line.rfind(key + " ", 0) != 0) out += line + "\n";
      return out;
    };
    garbled("a missing tdc_zero_ps", cut("tdc_zero_ps"));
    garbled("a missing p_latch", cut("p_latch"));
    garbled("a non-number", text + "ref_jitter_ps 2x\n");
    garbled("a short line", text + "dco 3 128\n");
    garbled("a repeated line", text + "pfd_lead_ps 1\n");
    throws("tables refuse a missing file", [&] { read_tables(dir + "/model_test_no_such_file.txt"); });

    // a trajectory's tables: without the level rows, only under "scope trajectory"
    std::string bare = cut("p_latch");
    for (auto key : {"dco_pn", "ref_jitter_ps", "dco_vdda_pct_per_pct"}) {
      std::istringstream in(bare);
      std::string out, line;
      while (std::getline(in, line))
        if (line.rfind(std::string(key) + " ", 0) != 0) out += line + "\n";
      bare = out;
    }
    std::string path = dir + "/model_test_tables_trajectory.txt";
    write(path, "scope trajectory\n" + bare);
    try {
      Tables tr = read_tables(path);
      check("trajectory tables read without level rows", tr.trajectory_only);
    } catch (const std::exception& e) {
      check("trajectory tables read without level rows", false, e.what());
    }
    // a trajectory's tables with the one band it runs in (band 10's rows alone)
    std::string one_band;
    {
      std::istringstream in(bare);
      std::string line;
      while (std::getline(in, line))
        if (line.rfind("dco ", 0) != 0 || line.rfind("dco 10 ", 0) == 0) one_band += line + "\n";
    }
    path = dir + "/model_test_tables_one_band.txt";
    write(path, "scope trajectory\n" + one_band);
    try {
      Tables tr = read_tables(path);
      check("trajectory tables read with one band", tr.has_band(10) && !tr.has_band(9) && tr.first_band() == 10);
      near("the one band's rows read back", tr.dco_hz(10, 192), t.dco_hz(10, 192), 1e-12);
      throws("a band the trajectory tables lack has no frequency", [&] { tr.dco_hz(9, 256); });
    } catch (const std::exception& e) {
      check("trajectory tables read with one band", false, e.what());
    }
    garbled("a band left out without scope trajectory", one_band);
    {
      std::istringstream in(bare);
      std::string none, line;
      while (std::getline(in, line))
        if (line.rfind("dco ", 0) != 0) none += line + "\n";
      garbled("trajectory tables with no dco rows", "scope trajectory\n" + none);
    }
    garbled("level rows left out without scope trajectory", bare);
    garbled("an unknown scope", "scope partial\n" + bare);
    garbled("a trajectory table with one p_latch bit", "scope trajectory\np_latch 0 1\n" + bare);
  }

  // DCO frequency noise against its own table: -30 dB/dec to 100 kHz, -20 dB/dec above
  {
    const std::vector<std::pair<double, double>> table = {{1e4, -42}, {1e5, -72}, {1e6, -92}, {1e7, -112}};
    const double step = 20e-9, f0 = 750e6;
    FrequencyNoise noise(table, f0, step, 7);
    const int segments = 256, length = 4096;
    std::vector<double> dphi(segments * length);
    for (double& x : dphi) x = noise.next() * 2 * M_PI * f0 * step;
    // one-sided density of the increments, averaged over segments and a band of bins
    auto measured = [&](int bin_lo, int bin_hi) {
      double sum = 0;
      int count = 0;
      for (int s = 0; s < segments; ++s)
        for (int m = bin_lo; m <= bin_hi; ++m) {
          cplx acc = 0;
          for (int n = 0; n < length; ++n)
            acc += dphi[s * length + n] * std::polar(1.0, -2 * M_PI * m * n / length);
          sum += 2 * step / length * std::norm(acc);
          ++count;
        }
      return sum / count;
    };
    auto wanted = [&](double f, double dbc) {
      double s = std::sin(M_PI * f * step);
      return 4 * s * s * 2 * std::pow(10.0, dbc / 10);
    };
    const double bin_hz = 1 / (length * step);
    // 1 MHz at -92 dBc/Hz, 100 kHz at -72 dBc/Hz; both sides of the corner
    double d1 = measured(78, 86), f1 = 82 * bin_hz;
    near("noise density near 1 MHz", d1, wanted(f1, -92 - 20 * std::log10(f1 / 1e6)), 0.08);
    double d2 = measured(7, 9), f2 = 8 * bin_hz;
    near("noise density near 100 kHz", d2, wanted(f2, -72 - 30 * std::log10(f2 / 1e5)), 0.15);
    // white frequency noise alone: the increments' rms from the closed form of the integral
    const std::vector<std::pair<double, double>> white = {{1e6, -92}, {1e7, -112}};
    FrequencyNoise flat(white, f0, step, 3);
    double sum2 = 0;
    const int n = 1 << 20;
    for (int i = 0; i < n; ++i) sum2 += std::pow(flat.next() * 2 * M_PI * f0 * step, 2);
    // 8 L(1 MHz) (1 MHz)^2 pi step \int_0^{pi/2} sin^2 x / x^2 dx
    double integral = 0;
    for (int i = 0; i < 100000; ++i) {
      double x = (i + 0.5) * (M_PI / 2) / 100000;
      integral += std::pow(std::sin(x) / x, 2) * (M_PI / 2) / 100000;
    }
    near("white frequency noise, increment rms", std::sqrt(sum2 / n),
         std::sqrt(8 * std::pow(10.0, -9.2) * 1e12 * M_PI * step * integral), 0.01);
    FrequencyNoise again(table, f0, step, 7);
    FrequencyNoise other(table, f0, step, 8);
    double first = again.next();
    check("noise repeats with its seed", first == FrequencyNoise(table, f0, step, 7).next());
    check("noise differs with another seed", first != other.next());
    throws("noise refuses a one-point table", [&] { FrequencyNoise({{1e6, -92}}, f0, step, 1); });
    throws("noise refuses falling offsets", [&] { FrequencyNoise({{1e6, -92}, {1e5, -72}}, f0, step, 1); });
    throws("noise refuses a zero carrier", [&] { FrequencyNoise(table, 0, step, 1); });
  }

  // offered codes: a load mixed from two offers is foreign, as is one older than the depth
  {
    OfferedCodes o;
    Codes a{7, 10, 300}, b{7, 11, 60}, torn{7, 10, 60};
    o.offer(a);
    o.load(a);
    o.offer(b);
    o.load(b);
    check("offered codes load cleanly", o.foreign() == 0 && o.loads() == 2);
    o.load(b);
    check("an unchanged code is not a load", o.loads() == 2);
    o.load(torn);
    check("a torn code is foreign", o.foreign() == 1 && o.last_foreign() == torn);
    o.offer(b);
    o.load(b);
    check("the offered code after a torn one is clean", o.foreign() == 1);
    OfferedCodes old;
    old.offer(a);
    for (int i = 0; i < int(OfferedCodes::depth); ++i) old.offer(Codes{7, 10, 301 + i});
    old.load(a);
    check("a code offered more than the depth ago is foreign", old.foreign() == 1);
    old.clear();
    check("clear resets the counts", old.foreign() == 0 && old.loads() == 0);
  }

  return test::summary();
}
