"""coqtile measurement code: reads ngspice wrdata output and measures clocks.

Modules (numpy only):
  io      read_wrdata, column            - ngspice `wrdata` files
  edges   crossings, in_window           - threshold crossings
  freq    frequency, periods, counts_between, clock_frequency
  thermo  decode, correct, error_half_codes, sample_bits
  phase   error_trajectory, static_error
  spur    spectrum, carrier, tone_power, ref_spur, worst_spur,
          coherent_window, coherent_window_from_edges
  power   mean_power_mw, supply_power_mw
  lock    lock_state -> LockResult(locked, lock_cycle, lock_time, counts, ...)
  counter frequency by counted edges
  isf     impulse sensitivity from charge kicks
  noise   phase noise from the ISF and node noise, integrated jitter

Every function raises MeasError when it cannot measure (see errors.py).
"""

from .errors import MeasError
from . import io, edges, freq, thermo, phase, spur, power, lock, counter, isf, noise

__all__ = ["MeasError", "io", "edges", "freq", "thermo", "phase", "spur",
           "power", "lock", "counter", "isf", "noise"]
