`timescale 1ns / 1ps
// Loop logic constants: filter fixed point, gear shifts, lock windows.
package coqtile_pkg;

  // Integrator fraction bits (fine codes). Exact for shifts up to FRAC-1 = 15,
  // since e (half codes) enters as e2 << (FRAC-1).
  localparam int FRAC = 16;

  // A gain is a shift sum 2^-a + 2^-b; a shift of SH_OFF drops its term.
  localparam logic [4:0] SH_OFF = 5'd31;

  // Shifts set for the plant gain G = N*Kfine/(f^2*LSB) TDC codes per fine code per cycle,
  // measured at tt on the schematic: Kfine = 194 kHz/code at 750 MHz (loop bench, presets run),
  // LSB = 13.2 ps (tdc bench), N = 15: G = 0.39. Until the gain trim exists these shifts hold
  // at every level and corner.
  // Narrow (tracking): alpha = 2^-2 + 2^-3 = 0.375 (g = 0.15), beta = alpha*2^-6 = 2^-8 + 2^-9.
  localparam logic [4:0] NARROW_A1 = 5'd2;
  localparam logic [4:0] NARROW_A2 = 5'd3;
  localparam logic [4:0] NARROW_B1 = 5'd8;
  localparam logic [4:0] NARROW_B2 = 5'd9;
  // Wide (acquisition): alpha = 2^-1 + 2^-2 = 0.75 (g = 0.29), beta = alpha*2^-4 = 2^-5 + 2^-6.
  localparam logic [4:0] WIDE_A1 = 5'd1;
  localparam logic [4:0] WIDE_A2 = 5'd2;
  localparam logic [4:0] WIDE_B1 = 5'd5;
  localparam logic [4:0] WIDE_B2 = 5'd6;

  // In range: |c - 15.5| <= 2, i.e. |e2| <= 4 (c = 14..17).
  localparam int INRANGE_E2 = 4;
  localparam int GEAR_CYCLES = 8;   // in-range cycles in a row to gear down
  localparam int LOCK_CYCLES = 32;  // in-range cycles in a row to flag lock
  localparam int LOL_CYCLES = 4;    // saturated cycles in a row to drop lock

endpackage
