Architecture
============

hoatileclock multiplies a 125 MHz reference by N = 16 to 31 in a fully differential, wideband charge-pump
loop. A four-stage npn13G2 ECL ring runs at the output frequency (2.0 to 3.875 GHz), so there is no output
divider. The loop bandwidth is about 7 MHz by design, one eighteenth of the reference, so the reference path
and not the ring sets the noise inside it.

Loop
----

The loop is fixed by ratios so that process and temperature move it little before trim. The bias block makes
a PTAT current (ΔVBE/R) and a temperature-flat one (ΔVBE/R plus VBE/R). The pump DAC and the ring's steering
pairs take the flat current, and the filter resistor and the steering degeneration are the same rppd. Icp·R
and the fine-tuning gain Krel (Δf/f per volt) are then both set by resistor ratios and a flat voltage. Since
KVCO is proportional to f, KVCO/N equals Krel·fref when locked, and the crossover ωc = 2·Icp·R·Krel·fref does
not depend on N. The table gives design values from hand calculation, and the measured figures are in the
README.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value (per side where it applies)
   * - Fine tuning Krel
     - about 0.2 /V differential, over ±0.5 V differential (about ±10 % of f)
   * - Control common mode
     - vrep from tune_replica, ±0.25 V a side about it
   * - Pump unit current, codes
     - 6.25 µA, codes 1 to 31, code 16 (100 µA) nominal
   * - R, C1, C2
     - 6 kΩ rppd, 27.6 pF cmim, 1.1 pF cmim
   * - Crossover, zero, third pole
     - 4.8 MHz, 0.96 MHz, 24 MHz
   * - Opamp
     - GBW at least 200 MHz with its loads, DC gain at least 60 dB

The differential control is Vc = 2·i·Zf. We halved the control swing of the first plan (±1 V at 0.1 /V),
because at 2.375 V and -40 °C the steering pair's upper input then came within 0.2 V of the supply and the
pair saturated against its PMOS mirror. Doubling Krel and halving R keeps the crossover, and C1 and C2 double
to keep the zero and the third pole. The 0.2 V is the design review's hand calculation (case 9).

Sign convention
---------------

With up asserted, the pump draws Icp from the filter into its outp pin and pushes Icp out of its outn pin. The
opamp is inverting (Vout_diff = -A·Vin_diff) with the filter network from each input to the output of the same
name, so up raises ctlp against ctln, and a higher control makes the ring faster.

Sampled common-mode feedback
----------------------------

The opamp has no common-mode loop of its own. The voltage on cmc sets its output common mode. cmfb senses
the filter's output common mode, compares it with vrep and drives cmc through a switch that is closed only
while the pump reports idle (no steering switch conducts, with margin on both edges). A hold capacitor keeps
cmc between samples. With the PFD disabled idle stays high and the feedback acts continuously. The opamp's
inputs are the pump's outputs, and nothing else defines their common mode, so the pump has a slow continuous
loop that trims its top sources until the input common mode sits at vrep.

Start-up, calibration and hops
------------------------------

The sequencer runs on the reference clock and counts the divider output through tspc_div2 on both edges.
Every flop in the counted domains resets asynchronously and is released through a two-flop synchroniser.

1. Bias. en raises the bias, then 1 µs wait.
2. Common-mode settle. hold = 1, the PFD is disabled and ring_en is low while cmfb, in its start mode, and
   the pump's CM loop settle for 1 µs. ring_en then rises and the divider and tspc_div2 leave reset.
3. Band search at N = 31 with hold = 1, so the control is at zero differential. A binary search, MSB first,
   with windows of 32, 64, 128 and 256 reference cycles, is followed by a count of both neighbours of its
   result for 256 cycles each, and the band nearest the target is kept.
4. Gain trim. The pump is forced up, then down, at code 5 with hold = 1, so ±2·Icp·R sits on the control.
   The force covers 7 of every 8 reference cycles, so that idle recurs and the CMFB refreshes. With the
   divider at 31, D = C(up) - C(down) over W cycles grows as W·N·Krel·R, so
   code = round(A·N·W/(512·D)), clamped to 1..31, with W = 1,024 below N = 24 and 512 from N = 24.
5. Lock. hold = 0, p set for the target, the divider restarted on a reference edge through its reset input,
   PFD enabled. A running sum of counted minus expected edges is kept. Lock is declared when the sum stays
   within ±1 for 1 µs, and cal_fail is raised if lock does not come within 4 µs of a fresh calibration.
6. Locked. A sum that reaches ±2 is a slip and a loss of lock. The sequencer retries lock three times and
   then recalibrates. The retry count is cleared only after a calibration or a hop, never on lock, so that
   a slow drift past the fine range ends in a recalibration rather than in endless relocks.

Registers hold N and, for each of the 16 settings, a band, a pump code and a valid bit. A hop to a valid
setting loads the codes, pulses hold for one reference cycle, restarts the divider on a reference edge and
enables the PFD, with no search.

The logic (``rtl/``) and its registers are described in the note Control logic and registers, and the
real-number model around it in the note Loop model.

Loop bench
----------

The loop bench (``bench/loop.py``) runs at N = 31 at each corner in three steps.

1. The transistor ring is fitted at the corner. One transient powers the ring, the divider and clkout up from
   zero and sweeps the control slowly over ±0.4 V, and a quadratic f(Vc) is fitted to the measured periods.
   The bench starts from the corner's preset band and moves to the neighbour that needs less control, as the
   band search would. The same run gives the power of the ring, the divider and clkout.
2. The settling run powers the rest of the loop up from zero on transistors, with the ring, the divider and
   clkout replaced by a phase-domain oscillator with the fitted f(Vc), an exact divide by N and a load. The
   reference runs from the start of the run. C1 stays shorted and the PFD disabled until the filter output
   common mode has stayed within 10 mV of vrep for 30 ns, looked at from 0.7 µs on. The pump is then forced
   each way for 2 ns, as in the gain trim, and hold falls once the common mode has settled again, at most
   after 1 µs. cmfb enters its sampled mode as hold falls, from a mode input the bench separates from
   pfd_en. An ideal differential current of 25 µA into the opamp summing nodes then puts the fitted control
   on C1 in one pulse. With the PFD still off, the run measures the frequency from 50 to 70 ns after the
   pulse and adds trimming pulses, sized by a secant on the measured errors, until the error is under
   0.05 %. The divider phase is then moved so that a
   feedback edge falls 300 ps after a reference edge, the PFD is enabled, and the run continues 0.5 µs after
   the step. The model, fitted to the corner's blocks, runs
   the same step from the same band and code, and the largest gap between the two phase errors at each
   reference edge is step_match_pct. The model's block measurements run in a process of their own beside
   the settling run.
3. The ten-cycle run (bench loop_ten, ``bench/loop_ten.py``) powers the whole transistor deck up from zero
   in one transient with a 100 ns supply ramp, hold high, the PFD disabled, ring_en low and the divider in
   reset. The pump is never forced, so the control stays at zero differential. ring_en rises after 1 µs, as
   in the sequencer's common-mode settle, and the run stops there if the filter common mode is more than
   100 mV off vrep. The start kick follows 35 ns later and the divider is released 40 ns after ring_en. The
   run times the free-running feedback period and sets the reference 0.25 % faster than that period, so its
   reference is the band's free-running rate and not 125 MHz. With alter it places the reference 250 ps
   ahead of a feedback edge, and hold falls and the PFD is enabled 2 ns ahead of that edge. It then runs ten
   reference cycles on trap at reltol 1e-4 with KLU. Its rows are the output cycles counted in each feedback
   period against N and the sign of the correction against the starting phase error. It also prints the
   free-running error against 125 MHz and the reference it used, and logs its CPU time and steps for each
   phase.

Lock, phase error, its largest cycle-to-cycle change, the control ripple, spur, the filter's output common
mode against vrep and the CMFB switch's share of each reference period come from the last 10 (spur 16)
reference cycles of the settling run. Power is the settling
run's supply power plus the fit run's power of the ring, divider and clkout.
