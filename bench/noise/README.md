# Noise bench

ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure of
this bench is an estimate. It is built from simulated sensitivities and the kit's device noise, and
the bench prints it as such. A noiseless run never stands in for random jitter here.

The bench (`bench/noise.py`, bench `noise`) runs at each corner in about 3 to 4 minutes of one
ngspice thread. It closes a numpy budget around the trimmed loop at N = 31 and prints the integrated
jitter from 100 kHz to 62.5 MHz at 3.875 GHz (`noise.rj_ps`), the jitter added by 20 mV peak to
peak at 800 kHz on the 2.5 V supply (`noise.ripple_ps`) and one line for each source. It also
writes `phase_noise.csv` in its run folder, from which `plot_phase_noise.py` draws
`doc/phase_noise.png` (the plot needs matplotlib).

## Ring

The ring is simulated with its output loads, which are the first divider follower and the output
buffer follower on each side (`loads.sp`).

- A short fit holds the control on plateaus of 0, +0.3 and -0.3 V, and then raises the supply by
  50 mV for 10 ns. It picks the band that holds 3.875 GHz nearest zero control, and it gives Krel
  and the ring's supply sensitivity with self-heating settled.
- One transient at that setting, with 200 steps a cycle, puts 25 charge kicks of 1 fC each into
  s2p and into oscp at phases spread over the cycle. The step in edge timing at each kick, fitted
  on the settled edges on both sides, gives the impulse sensitivity function (ISF) of that node.
  Stages 1 and 3 take the stage 2 result shifted by their measured delay, and each n node takes
  its p node shifted by half a cycle.
- At 16 bias points through one unkicked cycle, the ring nodes and the three bias lines (vbs,
  vbx, iptat) are held by sources. The `.noise` of the ISF-weighted sum of the node currents is
  the phase drive at that point, and its mean over the cycle gives the phase noise of the
  stages. This is exact for white noise in the quasi-static sense, and for flicker it is an
  upper bound.
- The bias network that sets the steering (steering pair, mirrors, splitter, line diodes) feeds
  the stages only through the three lines. Its noise is referred to the control with the lines
  weighted by their frequency pull, and it goes through the measured oscillator gain. The gain
  that the ISF predicts through the same weighting is printed against the measured one
  (`noise.kvco_isf_ratio`) as a check of the ISF scale.

`.noise` runs on the sparse solver, because KLU gives wrong noise results.

## Loop

The pump current, the filter transimpedance and the filter's noise come from the corner's
transistors. The pump code is set as the gain trim would set it, for a crossover of 4.8 MHz with
the measured Krel and filter resistor.

- Pump. `.noise` of the differential output current with up and dn both on (the reset overlap in
  lock) and with both off, at code 16 and at the trimmed code. The idle part flows all the time,
  and what the sources add while on is gated by the on-time.
- Filter. `.noise` of the opamp, lpf_net and the CMFB, referred to the pump current and split into
  the opamp, the filter resistors and the rest.
- Converter. The cml2cmos noise at its switching point over the divider's edge slope gives its
  edge jitter, which enters at the reference like the PFD.

Each source is shaped by its transfer to the output through the loop gain built from these
figures.

## Results

Estimates from `signoff sim` of this bench on the schematic with estimated wire loads, with the
pump and PFD as they stood in the tree at the time. The jitter row is set at the typical corner
only, and the ripple row is a stretch row.

| Figure | typ | slow | fast |
|---|---|---|---|
| Band, control for 3.875 GHz | 3, -47 mV | 0, +10 mV | 6, +100 mV |
| Krel (/V) | 0.273 | 0.198 | 0.331 |
| ISF gain against measured KVCO | 1.00 | 1.06 | 0.99 |
| Free-running ring at 1 MHz (dBc/Hz) | -75.2 | -75.6 | -75.2 |
| Trimmed code, crossover (MHz) | 12, 4.8 | 14, 4.8 | 11, 4.9 |
| Ring stages (ps rms) | 2.33 | 2.63 | 2.13 |
| Ring bias and steering (ps rms) | 5.75 | 5.61 | 5.69 |
| Pump (ps rms) | 0.23 | 0.21 | 0.24 |
| Opamp, filter resistors (ps rms) | 0.25, 0.35 | 0.25, 0.32 | 0.25, 0.35 |
| Converter, divider, PFD, reference (ps rms) | 0.02, 0.04, 0.08, 0.18 | 0.02, 0.04, 0.07, 0.17 | 0.02, 0.04, 0.08, 0.18 |
| Integrated jitter, `noise.rj_ps` (limit 6) | **6.23** | 6.22 | 6.10 |
| Ring supply sensitivity (MHz/V) | 180 | 390 | 186 |
| Supply ripple, `noise.ripple_ps` (stretch, 3) | **7.6** | **19.7** | **6.7** |

The ring's bias and steering network sets the jitter. Its noise reaches the stage tails through
the vbs and vbx lines as white frequency noise, about 200 Hz/√Hz at typical, and the loop passes
it above the crossover. At 1 MHz about 70 % of it comes from the bipolar devices of the
splitter and the steering tails (collector shot noise and base resistance), a quarter from the
PMOS turnarounds and the rest from the PTAT resistor. At 100 kHz the PMOS flicker noise brings
the turnarounds to half.

## Stated figures

These are not simulated and are printed as stated.

| Figure | Value |
|---|---|
| Reference floor | -150 dBc/Hz at 125 MHz |
| Divider edge jitter (four retimed CML cells) | 0.1 ps rms |
| PFD edge jitter | 0.2 ps rms |
| Pump on-time a cycle in lock | 250 ps (top of the PFD pulse row) |
| Divider edge into the converter | 0.6 V differential in 40 ps |

## Not included

The bias block's own output noise and supply rejection are not included, since the ring, pump
and filter get ideal reference currents here. The ripple estimate covers the ring with a fixed
control, so the replica, the filter and the bias block do not move with the supply in it.
