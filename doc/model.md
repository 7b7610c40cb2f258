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
| `pfd_pump_model` | pfd, pump | Three-state detector. The up flip-flop sets `pfd_delay_up_ps` after a reference edge and the dn flip-flop `pfd_delay_dn_ps` after a feedback edge; once both are set, both clear `pfd_overlap_ps` later. An edge that arrives while the reset acts or with `en` low is lost. `frc_up` and `frc_dn` force an output. The pump steers `pump_up_ua_<code>` and `pump_dn_ua_<code>` while its output is high, less the shortening `pump_short_up_ps` or `pump_short_dn_ps` of that pulse, which is taken from the charge when the pulse ends. `idle` is low from the first pulse to `pump_idle_lag_ps` after the last. |
| `filter_model` | opamp, lpf_net, cmfb | Differential half circuit with the per-side values. The opamp is a gain `A0/((1 + s/p1)(1 + s/p2))` with `p1 = 2π·GBW/A0`, held at `±opamp_swing_v`, behind `Rout` into the output node, which has `Cout` to ground. Summing node `(Cin + C2) dx/dt - C2 do/dt = i - (x - m)/R`, output node `(Cout + C2) do/dt - C2 dx/dt = (v - o)/Rout + (x - m)/R`, and `dm/dt = do/dt + ((x - m)/R - hold (m - o)/Rhold)/C1`. A parameter file without `opamp_rout_ohm` gives the older single-pole opamp that drives the output itself. The pump's charge over each step is exact, and the states advance by fourth-order Runge-Kutta. The output common mode moves to `vrep_v` with `cmfb_tau_s` (or `cmfb_start_tau_s` with the PFD off) only while `idle` is high, and holds otherwise. |
| `ring_model` | ring | `f = f0[b] + k1[b] vc + k2[b] vc²`, with vc limited to the fitted range. The phase is integrated by the trapezoidal rule each step. |
| `divider_model` | divider chain | Counts the ring phase. After the reset is released the first feedback edge comes `div_restart_cycles` (24) ring cycles later, then one every N = 16 + p, with p taken at the end of each division. Each edge is placed by interpolation within the ring's step and sent out `div_delay_ps` later. |
| `cml2cmos_model` | cml2cmos | A delay of `c2c_delay_ps`. |
| `tspc_div2_model` | tspc_div2 | Toggles on each feedback edge, `qb` its complement, asynchronous reset. |

Time is kept in femtoseconds, because one of the two simulators rounds `$realtime` to the time unit. A fixed
50 ps step (`+step_ps`) serves the filter and the ring; the detector, pump, divider and logic act at the exact
times of their edges. In the clean-clone CI run of dc4d399 the hop run of bench model (about 0.9 ms of loop
time) took about 10 s of CPU in Verilator after an 11 s build. Icarus gave the same results about 40 times
slower in a run on the work tree before commit 3f32589.

## Parameters

bench model measures these at the corner, through the corner's netlist, and writes them as `name value`
lines. The same names may be given by hand in any parameter file.

| Parameter | Measured by |
|---|---|
| `ring_f0_<b>` | ring with the oscillator bench's loads (clkout real, first div23 input as a loaded pair), each band at zero control for at least four periods after 0.35 ns |
| `ring_k1_<b>`, `ring_k2_<b>`, `ring_fit_low_v`, `ring_fit_high_v` | a quadratic through five control levels from -0.5 to +0.5 V, each held 1.8 ns, at the bands nearest 3.875 and 2.0 GHz; k1/f and k2/f are interpolated in band between them |
| `pump_up_ua_<code>`, `pump_dn_ua_<code>` | operating points with one side on and the outputs held at vrep, codes 1, 2, 4, 8 and 16; every code is the sum of its bits, checked against code 31 (within 5 %) |
| `pump_short_x_ps_<k>`, `pump_short_up_ps_<k>`, `pump_short_dn_ps_<k>` | detector and pump at code 16 into the real opamp and lpf_net, one reference cycle at each phase error of 0, ±20, ±50, ±100, ±200, ±300, ±500, ±1000 and ±2000 ps, net charge of each cycle (see below) |
| `pfd_overlap_ps`, `pfd_delay_up_ps`, `pfd_delay_dn_ps` | detector with aligned inputs through two inverters and the detector bench's loads |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f` | AC admittance of lpf_net on ideal virtual grounds, fitted from 10 kHz to 300 MHz |
| `opamp_gain`, `opamp_gbw_hz`, `opamp_pole2_hz`, `opamp_rout_ohm`, `filter_cout_f`, `filter_cin_f` | AC of the whole filter with the idle pump on its inputs and the ring's control pair on its outputs, from 10 kHz to 3 GHz: the transimpedance from the pump current to the control and to the summing node, fitted together on log magnitude and phase with R, C1 and C2 held (see below) |
| `cmfb_tau_s`, `cmfb_start_tau_s` | unity crossing of the common-mode loop, opened at cmc, with pfd_en high and low |
| `filter_rhold_ohm`, `opamp_swing_v` | the filter held (C1 shorted) under a ±300 µA ramp: the slope near zero less R, and the output where the slope has fallen to 70 % |
| `div_delay_ps`, `c2c_delay_ps` | divider chain and converter at N = 31 from a 3.875 GHz source: release of the reset to the first feedback edge, less 24 cycles and the converter's own delay |
| `vrep_v` | tune_replica operating point |

### Detector and pump charge

The DC currents alone give a detector and pump gain of exactly Icp. On transistors the pump loses part of
every pulse, and it loses more of a short pulse than of a long one. Near lock both pulses are close to the
lock width, so a phase error adds charge faster than Icp. In the clean-clone CI run of dc4d399 (schematic)
the lock width is about 190 ps at typical (`pfd_overlap_ps`), and the gain at typical is 1.23 Icp over
±20 ps, 1.13 Icp over ±100 ps, 1.05 Icp over ±300 ps and 1.01 Icp over ±2 ns, with less than 0.01 fC a
cycle at zero error. At slow the gain over ±20 ps is 1.36 Icp. These figures are derived from that run's
charge measurement (its `pump_short` and pump current entries) with the equations below.

The charge run gives the net charge Q(p) of a cycle at phase error p (positive when the feedback lags). With
the shortening s(x) of a pulse that is x longer than the lock width, the bench sets

- s_up(p) = p + Q(0)/(2 Icp) - Q(p)/Icp,
- s_dn(p) = p - Q(0)/(2 Icp) + Q(-p)/Icp,

with Icp the DC current of code 16, so the model's pulses carry the measured charge at every point. The
model interpolates linearly in x and holds the last value beyond 2 ns. A negative value means that the
longer pulse carries more charge than its extra width. The table is in picoseconds, so it is applied
unchanged at every code.

### Opamp and filter

C2 couples the summing node straight into the opamp's output, whose resistance (about 0.42 kΩ in the fit
below) is of the same size as its load near the crossing. After each pump pulse the transistor filter output
first moves the wrong way and then rings at about 360 MHz (filter bench, clean-clone CI run of dc4d399,
schematic). A single pole at the unity crossing gives neither, so the bench fits the two-pole opamp behind
Rout instead. With the typical values of the work tree before commit 38a20e1 the model rang at 354 MHz after
a pulse and showed the same wrong-way step. The fit must stay within 0.15 Np rms, or the bench stops.

The phase left at the loaded opamp's unity crossing in the table below is the phase of the output over the
error in the closed filter. It carries the feedforward through C2 and is not a loop margin. The bench also
breaks the filter loop at the opamp outputs in the same AC run and measures its return ratio by double
injection (a series voltage and a shunt current), and it computes the fitted model's own loop gain at the same
point. It prints both margins (opamp_pm_filter_deg, opamp_pm_fit_deg), and the row opamp_fit_margin holds them
within 10° at every corner. On the opamp of the work tree of 12:38 UTC on 2026-12-21 they were 56.8° and 57.0°
at typical, schematic. In the clean-clone CI run of dc4d399 they are 49.3° and 50.2° at typical.

The table is from the clean-clone CI run of dc4d399 (schematic). The bench no longer prints the phase left,
so that column is derived from the same run's AC data of the filter as 180° plus the phase of the loaded gain
at its unity crossing.

| Corner | Loaded gain, unity crossing, phase left | A0 | GBW | p2 | Rout | Cout | Cin | rms misfit |
|---|---|---|---|---|---|---|---|---|
| typ | 1,735, 390 MHz, 19.6° | 1,638 | 320 MHz | 1,371 MHz | 421 Ω | 0.74 pF | 62 fF | 0.071 Np |
| slow | 1,395, 344 MHz, 21.5° | 1,310 | 259 MHz | 1,486 MHz | 442 Ω | 0.74 pF | 49 fF | 0.073 Np |
| fast | 1,800, 408 MHz, 18.5° | 1,706 | 363 MHz | 1,219 MHz | 421 Ω | 0.73 pF | 79 fF | 0.070 Np |

## Running it

```
signoff sim signoff/hoatileclock.toml model --corner typ      # measure, fit and run, about 5 min CPU
python3 bench/model.py --params FILE                           # the model alone on a parameter file
python3 -m model.step --params FILE --step-ps 300 --cycles 100 # phase step response at N = 31
python3 bench/model.py --loop-gain 0.8 1.2                     # loop-gain sweep (see below)
signoff sim signoff/hoatileclock.toml logic                    # logic bench, about 1 min
```

The time of bench model is from the clean-clone CI run of dc4d399 (285 to 330 s of CPU a corner), and that of
bench logic from the work tree before commit 3f32589.

bench model runs one script: a cold start at every N (run cleared between them, so each is a full start with
bias, settle, search and trim), a 30 ps reference step 4 µs after lock at N = 16 and 31, a warm start at N = 16 and
then all 240 ordered hops between the 16 calibrated settings, 2 µs apart, in one Euler circuit. It prints:

| Figure | Meaning |
|---|---|
| `coldstart_us` | slowest cold start, from the run bit to lock |
| `bw_n16_mhz`, `bw_n31_mhz` | -3 dB frequency of the closed-loop transfer from reference phase to feedback phase, from the step response sampled at each comparison |
| `peak_n16_db`, `peak_n31_db` | peak of that transfer |
| `hop_settle_us` | slowest hop, from the write of SETTING to the end of the last reference cycle whose mean output frequency is more than 100 ppm off; the 2 µs window if any hop never settles |
| `hops_unsettled` | hops not settled within the window |
| `start_bias_us`, `start_cm_us`, `start_band_us`, `start_trim_us`, `start_lock_us` | time of the slowest cold start spent in each sequencer step (see below) |

`model.step` locks at N (31 unless `--n` is given) after a full calibration, or from `--band` and `--code`
written into the table, moves the reference `--step-ps` earlier 4 µs later, and prints the detector error
(feedback edge minus reference edge, positive when the feedback lags) at each comparison from the first that
sees the step. Its sign and time base are those of the settling run of the loop bench.

## Start-up timing

The testbench prints the sequencer state (STATUS[10:6]) at every change, and bench model adds up the time
each cold start spends in each step, from the write of the run bit to lock. The state codes are read from the
RTL by name.

| Step | Sequencer states | Figure |
|---|---|---|
| Bias | OFF after the run bit, BIAS | `start_bias_us` |
| Common-mode settle | SETTLE | `start_cm_us` |
| Band search | RING, SEARCH, NEIGHBOUR | `start_band_us` |
| Gain trim | TRIM_UP, TRIM_DN, DIVIDE | `start_trim_us` |
| Lock | PRELOCK, LOCK | `start_lock_us` |

The slowest cold starts are below N = 24, where the trim windows are 1,024 reference cycles long. Results of
bench model on the schematic (`signoff sim` of the working tree on 2026-12-20, before commit 38a20e1), in µs:

| Step | typ | slow | fast |
|---|---|---|---|
| Bias | 1.03 | 1.03 | 1.03 |
| Common-mode settle | 1.00 | 1.00 | 1.00 |
| Band search | 8.34 | 8.34 | 8.34 |
| Gain trim | 16.74 | 16.74 | 16.74 |
| Lock | 1.10 | 1.10 | 1.10 |
| Cold start | 28.21 | 28.21 | 28.21 |

Every step but the lock is a count of reference cycles, so it does not move with the corner. The clean-clone
CI run of dc4d399 (schematic) gives the same table, and in it the trim takes 8.55 µs from N = 24 and the cold
start 20.0 to 20.5 µs. The trim is therefore what keeps the cold start above its 8 µs target.

## Loop-gain sweep

The trim aims at a loop gain of 1 and is budgeted to land within 0.8 to 1.2 of it. `--loop-gain 0.8 1.2`
checks the bandwidth and peaking rows at both ends of that budget. After a cold start at N = 16 and at N = 31
it scales both pump currents by each gain (knob `pump_scale`) and runs the 30 ps phase step, so the trim itself
runs at the measured currents. The option skips the hops and the other cold starts, prints
`bw_n16_g080_mhz`, `peak_n16_g080_db` and the like, and writes the table `loop_gain.txt` in its run folder.
`make model-gain` runs it as bench model_gain at the slow and fast corners, which carry the slow and fast
passives, and collects both tables in build/model_gain.txt.

Results on the schematic (`make model-gain` on the tree of commit 8949aeb on 2026-12-21; the loop gain of 1
is bench model in the clean-clone CI run of that commit), bandwidth in MHz and peaking in dB.

| Corner | Loop gain | Bandwidth, N = 16 | Peaking, N = 16 | Bandwidth, N = 31 | Peaking, N = 31 |
|---|---|---|---|---|---|
| typ | 1.0 | 7.86 | 1.24 | 8.00 | 1.23 |
| slow | 0.8 | 7.49 | 1.11 | 6.92 | 1.16 |
| slow | 1.0 | 9.61 | 0.97 | 8.89 | 1.01 |
| slow | 1.2 | 11.70 | 0.88 | 10.85 | 0.91 |
| fast | 0.8 | 6.28 | 1.69 | 6.78 | 1.61 |
| fast | 1.0 | 7.94 | 1.46 | 8.62 | 1.39 |
| fast | 1.2 | 9.74 | 1.30 | 10.62 | 1.24 |

In that sweep every corner meets the bandwidth and peaking rows at a loop gain of 1, since the detector and
pump became linear near lock (1.07 to 1.09 Icp over ±100 ps on the schematic of the work tree before commit
434fac7, Design failures, pump, third design). At a loop gain of 1.2 the slow corner and fast at N = 31 still
pass 10 MHz, so the bandwidth row holds only up to a loop gain of about 1.04 at slow (N = 16) and 1.14 at fast
(N = 31). The trim code steps by one LSB in about 11 (about 9 % of the loop gain), which takes up half of
that budget. Peaking stays under 2 dB everywhere, with 1.69 dB at fast and a loop gain of 0.8 the highest.

The sweep was not rerun on the output-side pump DAC of commit 6cfae1b. In the clean-clone CI run of dc4d399
(schematic) the detector and pump give 1.17 Icp over ±100 ps at slow (typical in Detector and pump charge),
the trim codes run from 9 to 14, and the slow corner misses the bandwidth rows at a loop gain of 1 (README,
Results).

## Model against the transistor loop

The loop bench runs the model on the same 300 ps reference step as its settling run at N = 31, from the
same band and code 16, and compares the detector error at each reference edge (row model_match, at most
20 % of the step). We evaluated the model's step run offline against a typical settling run of the working tree on
2026-12-20 (schematic), with the
typical parameters of this bench. The last three rows are what-if runs that show how much each remaining
cause explains.

| Model | Largest gap |
|---|---|
| Single-pole opamp, pump gain of exactly Icp | 34.7 % |
| Single-pole opamp, measured charge against phase error | 26.5 % |
| Two-pole opamp with Rout and Cout, measured charge | 26.6 % |
| The same, with the loop bench's ring at band 4 | 21.6 % |
| Two-pole opamp, pump currents scaled by 1.4 | 8.6 % |
| The same, with the loop bench's ring at band 4 | 6.6 % |

The two-pole opamp reproduces the wrong-way step and the ringing of the control after each pulse, but the
step response barely moves, because the ring integrates the control and the ringing carries little area.
The gap is largest in the second to fourth cycle, where the transistor loop moves faster. The causes found in
that evaluation are:

- In the settling run the pump delivers about 1.4 times the charge that the charge run measures for the same
  phase error. We integrated the half-circuit equations of the filter (R, C1, C2 and Cin of this bench) over
  the saved summing node and control of the settling run, which gives 48, 31.5 and 11.6 fC a side for the
  first three errors (284, 181 and 66 ps). The charge run gives 34.4, 22.1 and 7.9 fC for the same errors in
  the same order. The same integration applied to the charge run agrees with its measured current within 1 %.
  Neither the real cmfb in place of the ideal common-mode loop nor a 100 ps time step changes the charge run
  by more than 0.5 %. The difference therefore lies in what the settling run has and the charge run does
  not: the bias cell and tune_replica in place of ideal sources for the pump's reference current and vrep,
  the reference through 200 Ω, and the feedback from cml2cmos.
- The loop bench fitted its own ring stand-in at band 4 and found 3.78 GHz at zero control with 1.12 GHz/V.
  This bench and the oscillator bench found 3.57 and 3.56 GHz, and the model had 1.01 GHz/V there. This
  accounts for about 5 points of the gap.
- The first transistor error was 284 ps, against 304 ps in the model (the step on top of its 4 ps lock
  offset). In the settling run the reference starts at the step, and the first feedback edge is placed by
  the preset of C1 rather than by a locked loop. This 20 ps is most of what is left in the what-if runs.

The current model_match figures are in the README's results.

## Testbench and test knobs

`hoatileclock_tb` reads a script (`+script=FILE`), one command a line: `write ADDR VALUE`, `read ADDR`,
`wait US`, `until SIGNAL VALUE US`, `expect SIGNAL VALUE`, `never SIGNAL VALUE US`,
`field ADDR LSB WIDTH LOW HIGH`, `knob NAME VALUE`, `shift PS` (reference phase), `trace on|off`, `mark NAME`
`pfd_off MIN_US US` (every PFD enable within the next US must follow at least MIN_US with the PFD off, and
there must be one) and `reset`. Signals are `locked`, `cal_fail`, `busy`, `slip` and `pfd_en`. Every failed check prints a line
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
| `pump_scale` | both pump currents scaled by X, at once (also a plusarg) |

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
  few nanoseconds of a run as its devices heat (ring runs on the schematic of the work tree before commit
  3f32589). The model has neither; the first is 1° at the crossover.
- After a code change each side of the pump settles toward its new current with one time constant,
  `pump_code_tau_ns`, measured on a step from 5 to 12. The model does not show a top and bottom mismatch
  during that settling.
- The pump's loss of charge with pulse width is measured at code 16 only, on a virtual ground at vrep, and
  taken as the same time at every code. The pump's common-mode loop is not modelled.
- The opamp is linear up to its swing limit. On transistors the summing node swings about ±0.17 V after a
  300 ps step (settling run on the schematic of the work tree before commit 38a20e1), where the input pair is
  no longer linear.
- The restart count of 24 is the divider's structure (a first division of 16, then the 8 cycles to the
  feedback edge), seen at N = 16 and 31 on transistors; only its delay is measured at each corner.
- The output common mode is an observation. It does not act on the ring.
