# Loop model

The loop model is an event-driven C++17 model of the coqtile loop built around the Verilated
loop logic (`rtl/`, top `coqtile_logic`). The analog blocks are represented by equations whose
parameters come from a tables file written by the blocks bench at one corner. The logic is the
RTL itself, so the model runs the same start-up, band search, trim, level changes and drift
handling as the macro. The sources are in `model/`.

## Plant

Time is kept in seconds as a double. Reference rise k reaches the detector at
t_ref(k) = t0 + k T + m(k), with T = 20 ns and m(k) a phase modulation or step applied by a
measurement. The logic's clock (refb) rises at the reference fall, t0 + (k + d) T + m(k), where
d is the reference duty (40-60 %, 50 % unless set). The receiver delay is common to ref and refb
and is not applied.

The DCO frequency relaxes to its target with the settling time constant tau (`dco_settle_ns`):

    f(t) = f_T + (f_0 - f_T) exp(-(t - t_0)/tau)
    f_T  = F(band, fine) (1 + S v/100) (1 + y_k)

F is the table's frequency, linear in fine between the rows of a band, S is
`dco_vdda_pct_per_pct`, v is the vdda deviation in percent and y_k is the phase noise below. The phase in DCO cycles is
integrated in closed form,

    theta(t) = theta_0 + f_T (t - t_0) + (f_0 - f_T) tau (1 - exp(-(t - t_0)/tau)),

and every instant the divider produces is found by solving theta(t) = C with Newton's method.
No DCO edge is simulated. A code change or a vdda change starts a new segment at the current
phase and frequency.

The DCO's phase noise is part of the plant. y_k is a fractional frequency offset, drawn anew at
every reference rise and held for that cycle. The
sequence is synthesized in blocks of 2^20 cycles from the tables' `dco_pn` points (the numbers the
jitter estimate integrates), so that the phase increment of one cycle at 750 MHz has the
one-sided density 4 sin^2(pi f T) 2 L(f), power law between and beyond the points. The generator
has a fixed seed, so every run is repeatable. Because y is a fractional offset, the noise in time
is the same at every level and band. The noise is there because the tracking trim needs the
loop's own dither: on a noiseless plant the locked phase sits inside one TDC bin and the trim's
G estimates scatter by a factor of ten (failure note "logic: the tracking trim read G from the
TDC's quantization alone").

The divider ends count j when theta reaches the boundary C_j. The fb rise is
t_fb(j) = t(C_j) + `div_fb_delay_ns`, and eoc rises `div_eoc_lead_ns` before it and falls half
that lead later. The logic's p, band and fine registers are clocked on this eoc. Band and fine
reach the DCO at the eoc. If the phase has not yet crossed C_j, the new codes bend it before the
crossing. The next boundary is C_{j+1} = C_j + N_{j+1}, where each bit b of p in
N = 8 + 4 p2 + 2 p1 + p0 is taken from the eoc `p_latch b` counts before the latest one (0: the
p loaded on this eoc, 1: the p loaded one eoc earlier).

At each fb the detector error is e = t_fb - t_ref(k), against the nearest reference rise. The TDC
code is the number of thresholds below e (0 to 32), and it is held until the next fb. The PFD
is a two-state model. A reference rise sets up and an fb rise sets dn, and when both have arrived
the pair resolves, with lead = 1 when e > `pfd_lead_ps`. While only one of them is up, lead
follows it (up gives 1). The logic reads q (thermometer of the held code) and lead at its clock.

## Events

Six kinds of event are kept in time order: reset release (3 ns), reference rise (clk falls,
register writes are placed on the port), reference fall (clk rises, q and lead are presented, one
record is taken), eoc rise, eoc fall, and fb. Verilator evaluates the logic at every clk and eoc
edge. A register write is driven from a reference rise through the following clk rise, and a read
is taken after a clk rise.

## Tables

The tables file is plain text with `#` comments. Every keyword below must be present. An unknown
keyword, a repeated single line, a field that is not a number, or a missing keyword stops the
model with the file and line.

| line | fields | use |
|---|---|---|
| corner | NAME PROCESS VDD TEMP | names the run |
| dco | BAND FINE F_MHZ | F(band, fine); every band needs fine 0 and 511 |
| dco_settle_ns | T | tau |
| kfine_khz | K | recorded only; the gain comes from the dco rows |
| tdc_threshold | K PS | error at which the code steps from K-1 to K, K = 1..32, not falling |
| tdc_zero_ps | Z | e of the 16th threshold |
| pfd_lead_ps | T | lead = 1 above this error |
| div_fb_delay_ns | T | DCO edge to fb |
| div_eoc_lead_ns | T | eoc rise before fb rise |
| p_latch | BIT COUNTS | counts (0 or 1) before bit BIT of a new p takes effect |
| ref_rx_delay_ns | T | recorded only |
| dco_pn | HZ DBC_HZ | free-running phase noise at 750 MHz, two offsets or more |
| ref_jitter_ps | J | reference path rms jitter |
| dco_vdda_pct_per_pct | S | DCO sensitivity to vdda |

The files in `tests/cases/tables_*.txt` are provisional tables typed in from recorded runs, and
their headers say which. The blocks bench replaces them with tables it writes at each corner.

## Measurements

Closed-loop transfer. The reference is phase modulated by A sin(2 pi f kT) with A six TDC steps
(at most 0.6 of the smaller side of the TDC span). After 300 cycles of settling, fb's offset from
the unmodulated grid, the detector error and the modulation are fitted over at least 1200 cycles
and two periods by least squares (offset, drift, cosine and sine). H is the fb fit over the
modulation fit, and the error transfer is the error fit over the modulation fit. The bandwidth
grid runs from 0.2 to 6 MHz in 12 % steps. The -3 dB point is found by interpolation in log f
and dB, and the peaking is the largest |H|. The modulation is faded out over one period after
each frequency. Because the TDC quantizes, a smaller modulation reads a lower and more scattered
bandwidth, and the modulation is kept well above a step for that reason. The DCO's phase noise is
held at zero while a transfer is measured. With the measured noise in the plant, the modulation's
peak of about 11 codes plus the noise reached the ramp gear's 12 codes at ff, and part of the fit
then ran in the wide gear. The noise enters the jitter through the transfer measured this way.

A transfer is measured only in lock, and a run in which the sticky loss of lock is set is
refused, so a bandwidth figure never comes from an unlocked loop. Each run prints the number of
fitted cycles spent in the wide gear and the changes of the shifts in use (EFFSHIFT), so that a
figure taken while the ramp gear or the tracking trim acted can be seen.

Pole radius. With the shifts in use read from EFFSHIFT and the plant gain
G = N Kfine / (f^2 LSB) at the locked codes (Kfine over +-8 fine codes, LSB the mean threshold
step), g = alpha G. The largest root of z^3 - 2 z^2 + (1 + g + g r) z - g is printed for the
narrow gear (g, r = 2^-6) and the wide gear (2 g, r = 2^-4).

Settling. After a level change is written, the settling time is the end of the last reference
cycle with |e| >= 50 ps (or the TDC off). The window is 600 cycles, and a change counts
as settled only when at least 100 clean cycles follow. The phase noise is held at zero from the
write to the end of the window (and likewise through the band step and vdda ramp cases below),
so that these figures are the loop's own response. A 50 ps bound on single cycles would
otherwise be set by the tail of the jitter, which the jitter figure covers, and on the
provisional ss table the TDC zero (-26.4 ps) already takes half of the bound.

Drift. A drift band step is made by the fastest temperature slew taken for a tile, 10 C/ms: a
full-power step heats the junction by at most about 50 C with a thermal time constant of a few
milliseconds. The DCO's frequency coefficient comes from the cold and hot tables when they are
given (ln(f_hot / f_cold) / (T_hot - T_cold) at band 16, fine 256; 0.24 %/C on the provisional ss
tables), and is taken as 0.25 %/C otherwise. The drift is applied through vdda, which scales
every code alike as temperature does, at (coefficient x slew) / `dco_vdda_pct_per_pct`, towards
the nearer edge of the fine window, and stops where the band moves. At 750 MHz this is about
0.002 fine codes a cycle, so the narrow gear's ramp lag (ramp / beta) is about 4 ps. The band
step error is the largest |e| from 20 cycles before the step to 300 cycles after it, so the
ramp's lag is counted with the step's own disturbance.

Supply ramp. vdda rises 5 % over 10 us (500 reference cycles) at 750 MHz, and the case passes
when lock holds with no sticky loss of lock over 800 cycles.

Temperature. Between two tables the plant is blended row by row, (1 - u) a + u b at the first
table's dco rows, so a temperature ramp moves every band together and the drift band steps can
follow it.

Jitter. The three sources are integrated from 10 kHz to 25 MHz at 750 MHz on the transfer
measured over 10 kHz-20 MHz (held flat above 20 MHz):

| source | density | shaped by |
|---|---|---|
| DCO | 2 L_dco(f) rad^2/Hz, power law between the dco_pn points | abs(E)^2, the measured error transfer |
| TDC quantization | LSB^2/12 over fref/2, s^2/Hz | abs(H)^2 |
| reference path | J^2 over fref/2, s^2/Hz | abs(H)^2 |

The phase jitter of the DCO is divided by 2 pi 750 MHz. Every jitter figure is an estimate,
because the device noise behind dco_pn comes from .noise and the DCO's impulse sensitivity, not
from a noisy transient.

## Command line

    coqtile_model --tables T.txt [--cold C.txt --hot H.txt] [--from A --to B [--trace FILE]] [--rows]
                  [--duty PCT] [--plot-data DIR]
    coqtile_model --tables T.txt --trajectory OUT.txt --start-band B --start-fine F
                  --start-error-ps E --step-ps S --cycles N [--step-cycle C]

`--rows` prints every figure as `name = number` after a `#` line that names what made it. A
figure that cannot be made is not printed. Its `#` line says why, and the model exits with 1.
Errors in the command line or the tables exit with 2.

| figure | run |
|---|---|
| cold_start_us, cold_start_cycles | start-up from CTRL.en to lock, requested level 0..7, fresh loop each, the longest |
| bw_min_mhz, bw_max_mhz, peaking_db | transfer at the eight levels after start-up, each reached by a level change |
| pole_radius_narrow, pole_radius_wide | largest pole over the eight levels from the g of the shifts in use |
| level_settle_us, level_settle_p2_us | 600 -> 750 -> 600 and 600 -> 550 -> 600 MHz, the longer of each pair |
| level_settle_drift_us | 600 -> 750 MHz after a drift band step at 600 MHz |
| band_step_error_ps, band_step_lock_held | largest error after a drift band step in lock at 750 MHz |
| vdda_ramp_lock_held | +5 % vdda over 10 us at 750 MHz |
| vdda_step_flagged, vdda_step_relocked | abrupt -5 % vdda step: sticky loss of lock set, and lock regained with clk_en high throughout |
| jitter_ps, jitter_dco_ps, jitter_tdc_ps, jitter_ref_ps | 750 MHz, as above |
| bw_hot_min_mhz, bw_hot_max_mhz, peaking_hot_db | start-up on the cold tables, a ramp to the hot tables at the drift slew of 10 C/ms (1000 blends of the two; 16.5 ms from -40 C to 125 C), 30000 cycles of tracking, transfer at 750 MHz, a level change to 600 MHz, up to 20000 cycles for lock, and its transfer; then the reverse |

`--from A --to B` starts up at A and prints the settling time of one change to B, with the phase
noise held at zero from the write. `--trace FILE` writes that change one cycle a line (time, error,
p, band, fine, code, lock, wide).

`--trajectory` runs the loop bench's settle start at N = 15, with the phase noise off, because the
transistor run it is compared with has no device noise in time. The DCO is held at the given band
and fine while the logic is configured as the loop bench's wrapper configures it (INDEX 7, LBAND,
LFINE, LSHIFT with shifts 2 and 3, then CTRL with en and restore, tracking off). Cycle 0 is the
first reference rise after the logic's eoc registers carry the restored codes, and the DCO phase
is placed so that this rise sees the given error. The phase step moves the reference later by S
at the first reference rise after the logic's lock flag, as the loop bench does (or at cycle C),
and `step_cycle = N` is printed. One line a cycle is written: `cycle error_ps fine code`.

The loop bench writes the trajectory's tables itself, under `scope trajectory`. Such tables may
leave out the rows a trajectory never reads (p_latch, dco_pn, ref_jitter_ps,
dco_vdda_pct_per_pct), and the model refuses any other run on them. Their TDC thresholds 12-20
are halved to about a quarter of a step as the blocks bench's are; the others stay in the
brackets the codes left (within about a step), since the trajectory meets them only in
acquisition and at the step's peak.

## Build and tests

    make -s -f model/model.mk MODEL_BUILD=DIR model-bin          # DIR/coqtile_model
    make -s -f model/model.mk MODEL_BUILD=DIR model-test         # measurement tests
    make -s -f model/model.mk MODEL_BUILD=DIR logic-bench-model  # the logic bench

Verilator (`--cc`) and g++ (`-O2`) build everything inside DIR. The measurement tests cover the
DCO's phase integral (a settled oscillator, the lag of a settling step, the inverse instant), the
tone fit (amplitude, both signs of phase, a known delay read as a lag), the -3 dB point and
peaking of second-order transfers with known answers, the architecture's narrow-gear figures
(1.8 MHz, 0.7 dB, poles 0.983 and 0.925), noise integration against closed forms (flat and
1/f^2 phase noise, a white time noise, a band-limited weight), the worst of a set in both orders,
the tables reader, the DCO noise synthesis (its density near 100 kHz and 1 MHz against the
table, the rms of white frequency noise against the closed form, repeatability by seed), the
offered-code check (a torn word and a word older than the check's depth are caught), and
garbled inputs that must be refused. They end with `N passed, N failed`.

Plots come from one model run: `coqtile_model ... --rows --plot-data DIR`, then
`python3 model/plots.py DIR RUN_NAME` (matplotlib).

## Logic bench

`logic_bench tables_ss.txt tables_ff.txt` closes the loop around the model and checks the logic.
Its plant has no phase noise, so that each check sees the logic's deterministic behaviour.
Each scenario prints `# scenario NAME: pass|fail` and each failed check a `#` line, and the bench
ends with `failures = N` and `scenarios = N` (scenarios that ran to the end).

| scenario | tables | checks |
|---|---|---|
| cold_start_every_level | ss, ff | lock at each requested level, no cal_fail, clk_en high, N and frequency right |
| level_change | ss, ff | 600 -> 750 -> 600 -> 550 -> 600: each settled within 4 us, no loss of lock, p and N right |
| band_step_in_lock | ss, ff | one band, fine lands in 64..447, lock held, no sticky loss of lock |
| drift_then_level_changes | ss, ff | band step at 750 MHz, then 750 -> 600 -> 750 -> 600 within 4 us each |
| loss_of_lock_and_relock | ss, ff | -5 % vdda step sets the sticky flag, relock with clk_en high, flag clears on write |
| duty_40, duty_60 | ss, ff | the level changes at 40 % and 60 % reference duty |
| calibration_fails_out_of_range | ss, every band x 0.55 | cal_fail of 750 MHz set, 600 MHz clear, a request for 750 MHz refused |
| hold_and_bypass | ss | codes still in hold, no loss of lock flagged; bypass drives LBAND and LFINE |
| trim_lowest_and_highest_gain | ss at G = 0.13 (750 MHz), ff at G = 1.0 (400 MHz) | trimmed g within 0.12-0.20 |
| eoc_on_code_change_saturated | ff | hold, fb walked until eoc is within 0.1 ns after the clock, release: every word (p, band, fine) the eoc registers load is one the clk side offered in its last 8 cycles, relock |
| gear_down_on_settling | ss | a level change goes wide and gears down after 32 to 64 cycles in range |

## Results

Model figures on the provisional tables, from
`coqtile_model --tables tests/cases/tables_tt.txt --rows`, the same with tables_ff.txt, and
`coqtile_model --tables T_ss --cold tests/cases/tables_ss_cold.txt --hot T_ss --rows` with T_ss
the provisional ss table (the architecture's noise budget). No cold table exists yet at tt and
ff, so their bw_hot figures are not made there. On the ss table generated by the blocks bench,
whose DCO noise is 20 dB above the budget, start-up does not lock and no figure is made (failure
note "model: no lock on the generated ss tables once the plant carries the DCO's noise").

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bw_min_mhz | >= 1.0 | 1.53 | 1.28 | 1.82 |
| bw_max_mhz | <= 3.0 | 2.25 | 2.41 | 2.40 |
| peaking_db | <= 1.5 | 0.91 | 0.83 | 1.09 |
| level_settle_us | <= 4.0 | 0.21 | 0.25 | 0.67 |
| level_settle_drift_us | <= 4.0 | 1.33 | 1.43 | 1.65 |
| band_step_error_ps | <= 50 | 19.5 | 46.5 | 35.8 |
| bw_hot_min_mhz | >= 1.0 | | 1.48 | |
| bw_hot_max_mhz | <= 3.0 | | 2.07 | |
| peaking_hot_db | <= 1.5 | | 0.95 | |
| jitter_ps (estimate) | <= 15 at ss | 9.60 | 9.67 | 9.49 |
| vdda_ramp_lock_held | | 1 | 1 | 1 |
| vdda_step_flagged, vdda_step_relocked | | 1, 1 | 1, 1 | 1, 1 |
| cold_start_us | | 11066 | 11076 | 11079 |

In 22 of the 28 transfer runs of these three commands the shifts in use changed one to three
times during the run (failure note "logic: the tracking trim hops between ladder steps"), so the
peaking of a level moves by a few tenths of a dB between runs of different length.

![phase noise by source](plots/phase_noise_by_source.png)

Phase noise at 750 MHz by source, model estimate on the provisional tt tables:
`coqtile_model --tables tests/cases/tables_tt.txt --rows --plot-data DIR`.

![level change](plots/level_change_600_750_600.png)

Level change 600 -> 750 -> 600 MHz, model on the provisional tt tables, from the same run (phase
noise held at zero over the changes).

## Limits of the model

The model leaves out the TDC's and the reference path's noise in time (the DCO's is in the plant;
jitter is computed from spectra), metastability of
the PFD arbiter and of the eoc registers (Verilator orders simultaneous edges), the receiver
delay, a dependence of the eoc lead on frequency, supply effects other than the DCO's vdda
sensitivity, and the TDC's dependence on the reference edge rate. The DCO frequency between table
rows is linear within a band, so the fine DAC's carry steps are not represented.
