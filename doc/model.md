# Loop model

The loop model is a set of real-number SystemVerilog blocks wrapped around the real control logic (rtl/).
It runs the long sequences that the transistor loop cannot: cold start with band search and gain trim, every
hop between the stored settings, loss of lock and recalibration. Its block parameters are measured at each
corner by short ngspice runs of the transistor blocks, so a model figure belongs to that corner's schematic.
It is not a noise model: the blocks are noiseless and no jitter figure comes from it.

## Blocks

Each block is one module under model/, named after the block it stands for. The control logic is compiled
unchanged from rtl/. `hoatileclock_model` connects them as the top level does and makes its own 125 MHz
reference.

| Module | Stands for | Equations and behaviour |
|---|---|---|
| `pfd_pump_model` | pfd, pump | Three-state detector. The up flip-flop sets `pfd_delay_up_ps` after a reference edge and the dn flip-flop `pfd_delay_dn_ps` after a feedback edge; once both are set, both clear `pfd_overlap_ps` later. An edge that arrives while the reset acts or with `en` low is lost. `frc_up` and `frc_dn` force an output. The pump steers `pump_up_ua_<code>` and `pump_dn_ua_<code>` while its output is high, and `idle` is low from the first pulse to `pump_idle_lag_ps` after the last. |
| `filter_model` | opamp, lpf_net, cmfb | Differential half circuit with the per-side values: opamp `do/dt = p(-A0 x - o)` with `p = 2π·GBW/A0`, held at `±opamp_swing_v`; summing node `(Cin + C2) dx/dt = i + C2 do/dt - (x - m)/R`; `dm/dt = do/dt + ((x - m)/R - hold (m - o)/Rhold)/C1`. The pump's charge over each step is exact, and the states advance by fourth-order Runge-Kutta. The output common mode moves to `vrep_v` with `cmfb_tau_s` (or `cmfb_start_tau_s` with the PFD off) only while `idle` is high, and holds otherwise. |
| `ring_model` | ring | `f = f0[b] + k1[b] vc + k2[b] vc²`, with vc limited to the fitted range. The phase is integrated by the trapezoidal rule each step. |
| `divider_model` | divider chain | Counts the ring phase. After the reset is released the first feedback edge comes `div_restart_cycles` (24) ring cycles later, then one every N = 16 + p, with p taken at the end of each division. Each edge is placed by interpolation within the ring's step and sent out `div_delay_ps` later. |
| `cml2cmos_model` | cml2cmos | A delay of `c2c_delay_ps`. |
| `tspc_div2_model` | tspc_div2 | Toggles on each feedback edge, `qb` its complement, asynchronous reset. |

Time is kept in femtoseconds, because one of the two simulators rounds `$realtime` to the time unit. A fixed
50 ps step (`+step_ps`) serves the filter and the ring; the detector, pump, divider and logic act at the exact
times of their edges. The hop run of bench model (about 1 ms of loop time) takes 25 s in Verilator, and
Icarus gives the same results about 40 times slower.

## Parameters

bench model measures these at the corner, through the corner's netlist, and writes them as `name value`
lines. The same names may be given by hand in any parameter file.

| Parameter | Measured by |
|---|---|
| `ring_f0_<b>` | ring with the oscillator bench's loads (clkout real, first div23 input as a loaded pair), each band at zero control for four periods after 0.35 ns |
| `ring_k1_<b>`, `ring_k2_<b>`, `ring_fit_low_v`, `ring_fit_high_v` | a quadratic through five control levels from -0.5 to +0.5 V, each held 1.8 ns, at the bands nearest 3.875 and 2.0 GHz; k1/f and k2/f are interpolated in band between them |
| `pump_up_ua_<code>`, `pump_dn_ua_<code>` | operating points with one side on and the outputs held at vrep, codes 1, 2, 4, 8 and 16; every code is the sum of its bits, checked against code 31 (within 5 %) |
| `pfd_overlap_ps`, `pfd_delay_up_ps`, `pfd_delay_dn_ps` | detector with aligned inputs through two inverters and the detector bench's loads |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f` | AC admittance of lpf_net on ideal virtual grounds, fitted from 10 kHz to 300 MHz |
| `opamp_gain`, `opamp_gbw_hz`, `filter_cin_f` | AC of the whole filter with the idle pump on its inputs and the ring's control pair on its outputs: `-vout/vin` at 1 kHz and its unity crossing, and the summing-node capacitance from 20 to 100 MHz |
| `cmfb_tau_s`, `cmfb_start_tau_s` | unity crossing of the common-mode loop, opened at cmc, with pfd_en high and low |
| `filter_rhold_ohm`, `opamp_swing_v` | the filter held (C1 shorted) under a ±300 µA ramp: the slope near zero less R, and the output where the slope has fallen to 70 % |
| `div_delay_ps`, `c2c_delay_ps` | divider chain and converter at N = 31 from a 3.875 GHz source: release of the reset to the first feedback edge, less 24 cycles and the converter's own delay |
| `vrep_v` | tune_replica operating point |

## Running it

```
signoff sim signoff/hoatileclock.toml model --corner typ      # measure, fit and run, about 3.5 min CPU
python3 bench/model.py --params FILE                           # the model alone on a parameter file
python3 -m model.step --params FILE --step-ps 300 --cycles 100 # phase step response at N = 31
signoff sim signoff/hoatileclock.toml logic                    # logic bench, about 1 min
```

bench model runs one script: a cold start at every N (run cleared between them, so each is a full start with
bias, settle, search and trim), a 30 ps reference step 4 µs after lock at N = 16 and 31, a warm start at N = 16 and
then all 240 ordered hops between the 16 calibrated settings, 3 µs apart, in one Euler circuit. It prints:

| Figure | Meaning |
|---|---|
| `coldstart_us` | slowest cold start, from the run bit to lock |
| `bw_n16_mhz`, `bw_n31_mhz` | -3 dB frequency of the closed-loop transfer from reference phase to feedback phase, from the step response sampled at each comparison |
| `peak_n16_db`, `peak_n31_db` | peak of that transfer |
| `hop_settle_us` | slowest hop, from the write of SETTING to the end of the last reference cycle whose mean output frequency is more than 100 ppm off; the 3 µs window if any hop never settles |
| `hops_unsettled` | hops not settled within the window |

`model.step` locks at N (31 unless `--n` is given) after a full calibration, or from `--band` and `--code`
written into the table, moves the reference `--step-ps` earlier 4 µs later, and prints the detector error
(feedback edge minus reference edge, positive when the feedback lags) at each comparison from the first that
sees the step. Its sign and time base are those of the settling run of the loop bench.

## Testbench and test knobs

`hoatileclock_tb` reads a script (`+script=FILE`), one command a line: `write ADDR VALUE`, `read ADDR`,
`wait US`, `until SIGNAL VALUE US`, `expect SIGNAL VALUE`, `never SIGNAL VALUE US`,
`field ADDR LSB WIDTH LOW HIGH`, `knob NAME VALUE`, `shift PS` (reference phase), `trace on|off`, `mark NAME`
and `reset`. Signals are `locked`, `cal_fail`, `busy`, `slip` and `pfd_en`. Every failed check prints a line
beginning with `FAIL`, and the run ends with `done failures N`.

| Knob | Plusarg at start, or `knob` while running |
|---|---|
| `ring_offset_pct` | ring frequency scaled by 1 + X/100 |
| `ring_rail` | control seen by the ring held at the top (+1) or bottom (-1) of the fitted range |
| `ring_stuck` | control seen by the ring frozen where it is (knob only) |
| `drift_pct_per_us` | ring frequency drifting at X %/µs, the drift kept when it is set back to 0 |
| `krel_scale` | k1 and k2 scaled by X; 0 leaves calibration no fine tuning |
| `slip` (knob), `slip_at_us` and `slip_cycles` (plusargs) | the divider swallows that many whole output cycles |
| `knob_at_us` | time from which the plusarg ring knobs act |

## Logic bench

bench logic runs every case in tests/cases/logic_*.txt on the typical parameter set
tests/cases/logic_blocks_typ.txt, which bench model wrote at the typical corner. A case file holds its
description, then `param NAME VALUE`, `scale PREFIX FACTOR` and `plusarg NAME VALUE` lines and the script.
`trim N` expands to a check that the stored code of N is within one LSB of the code that puts the crossover
2·Icp·R·Krel·fref at the architecture's 4.8 MHz, with Krel taken where the nearest band holds N·fref. The
bench prints one line a case and `failures`, the count of missed checks; a case that crashes or does not finish
its script counts as one.

Two rules of the lock detector shape the cases. In lock the feedback edges sit on the reference edges that
close each count window, so a lost edge can be made up in the next window by the ring's recovery, and a slip
of two cycles may read as one. The forced-slip case therefore swallows three cycles, and a case with one
swallowed cycle checks that no slip is flagged. Lock is declared after 1 µs within ±1, so a ring up to about
1.6 % off can lock for a while before its slip is flagged; the drift case waits for the retries and the new
calibration rather than the first lock.

## Limits of the model

- The ring follows its control with a time constant of about 0.45 ns and drifts by about 0.3 % over the first
  few nanoseconds of a run as its devices heat. The model has neither; the first is 1° at the crossover.
- The pump switch windows follow their pulses exactly. Charge injection, the pump's common-mode loop and the
  up/dn mismatch of transient pulses are not modelled; the mismatch of the DC currents is.
- The restart count of 24 is the divider's structure (a first division of 16, then the 8 cycles to the
  feedback edge), seen at N = 16 and 31 on transistors; only its delay is measured at each corner.
- The output common mode is an observation. It does not act on the ring.
