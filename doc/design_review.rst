Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases
through it by hand and with small loop calculations, and no circuit was simulated for the review. A second
reading of the plan added cases 9 to 12. After the first transistor loop its netlists and settling runs
were read against the plan, which added cases 13 to 21. After the logic, model and corners landed, the
netlists, benches, sequencer and model were read again, the whole sign-off was run on a clean clone and the
ten-cycle runs' waveforms were read at typical and slow, which added cases 22 to 30 (cases 23, 26 and 27 are
taken up with the hop runs and the bias cell's noise). Their figures are from the schematic, the failing cases
from the runs that were read, the fixes from the clean-clone CI run of 6cfae1b unless a run is named. The table keeps each failing case, its severity, the fix and the test
or run that covers it now. Where the part is not built yet, the run is named as pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At slow and 125 °C a PTAT steering current lowers Krel to about 0.075 /V. The top bands then overlap by
       8 %, a 7.5 % hop residual needs nearly the whole control range, and the trim offset clips.
     - Breaks band overlap, hop settling and lock at the slow corner
     - The pump DAC and the steering pairs take a temperature-flat current. Ring stage tails stay PTAT.
       Trim at code 5.
     - vco bench rows at every corner, the vco bench's fine_range project row, the bias bench's
       bias_flat project row, and the model's trim at every corner (bench model).
   * - 2
     - A four-step binary band search only learns the side of the target, so at N = 29 it can keep a band
       9 % away, and the sequencer then recalibrates to the same band for ever.
     - Breaks lock and hop settling, and the sequencer has no exit
     - Count both neighbours of the search result for 256 cycles and keep the nearest. Raise cal_fail when
       the first lock after a fresh calibration fails, with a 4 µs lock time-out.
     - Logic bench cases cold_n29 and band_boundary, and cal_fail for a calibration that cannot succeed
   * - 3
     - Windows of 16 cycles read 16 or 17 with the ring railed 3 % fast, so lock never drops while cycles slip.
     - Breaks loss-of-lock detection
     - A running sum of counted minus expected edges from PFD enable. Slip at ±2, lock within ±1 for 1 µs.
     - Logic bench cases railed_0p5, railed_3, slip and slip_single. A forced slip must swallow at least two
       feedback edges, because one swallowed output cycle is a 1/N phase step that no edge count sees.
   * - 4
     - The trim formula had no window length, so N = 16 with W = 1,024 halves the loop gain.
     - Breaks bandwidth and peaking at N = 16
     - code = round(A·N·W/(512·D)). The divider stays at 31 during the trim, so D grows as W·N·Krel·R, and
       the plan's form A·N·512/(W·D) had the window inverted, which gives a code four times too small at
       W = 1,024.
     - Logic bench cases cold_n23 and cold_n24 (codes within one LSB), model bandwidth and peaking rows
   * - 5
     - At power-up the counters on the TSPC outputs see no clock, so a synchronous reset never acts.
     - Breaks the reset test and the logic bench
     - Every flop in the counted domains resets asynchronously, released through a two-flop synchroniser.
     - Icarus reset test with no counted clock (bench reset, row logic_reset), and the planted fault
       counter_sync_reset, which the reset test catches
   * - 6
     - A 0.8 µs transistor loop run takes 21 to 41 minutes a corner.
     - Breaks the CI time budget
     - Run 0.5 µs after a 300 ps step, time the typical deck at once, and take the two-run form for a corner
       over 25 minutes.
     - The loop bench's CPU time a corner and the CI wall time, recorded in the README
   * - 7
     - Loop gain 1.33 with a 100 MHz opamp and the kit's asymmetric R·C1 spread gives 10.04 MHz and 1.88 dB.
     - Breaks the bandwidth rows at the edge of the tolerance
     - Trim to loop gain 0.8 to 1.2, opamp GBW at least 200 MHz, D at least 70 counts.
     - filter bench opamp_gbw project row, the model's bandwidth and peaking rows at every corner, and
       ``make model-gain`` (the model at loop gain 0.8 and 1.2 at the slow and fast corners).
   * - 8
     - Bias, settle, search and lock leave about 140 reference cycles for the trim inside 8 µs.
     - Stretch row only
     - None within counting at f/31. The row is measured and printed.
     - Model cold_start row (stretch). The model measures 19.8 µs from N = 24 and 28.0 µs below.
   * - 9
     - At 2.375 V and -40 °C a ±1 V control puts the steering pair's upper input 0.2 V under the supply,
       so the pair saturates against its PMOS mirror and the fine range is lost.
     - Breaks fine range and lock at the cold, low-supply crossing
     - The control swing is halved to ±0.5 V differential with Krel near 0.2 /V. R is halved to 6 kΩ and
       C1 and C2 doubled to 27.6 pF and 1.1 pF, so the crossover is unchanged. The ring lists its
       sg13_hv_pmos mirrors.
     - vco bench at the fast corner (-40 °C), and one run of the vco bench at the slow-cold crossing (ss,
       -40 °C, 2.375 V) outside CI, in which every control point oscillated and the upper steering device was
       forward-biased base to collector by at most 0.46 V
   * - 10
     - During gain trim the pump is forced for 1,024 cycles, idle stays low and the CMFB is open for 8 µs,
       so a 1 mV error at cmc walks the output common mode into the rails.
     - Breaks the gain trim and so the bandwidth rows
     - Force the pump for only part of each reference cycle so that idle recurs, and scale the trim for
       that duty. cmfb keeps its droop small.
     - filter bench cmfb_droop project row (droop of cmc with idle held low). The logic forces the pump for
       7 of every 8 reference cycles. The trim bench runs that window on transistors (bias cell, replica,
       PFD, pump at code 5, opamp, lpf_net and cmfb) with rows trim_cm and trim_idle.
   * - 11
     - A slow drift past the fine range trips loss of lock, the retry succeeds within the 1 µs window, and
       the retry count restarts, so the tile never recalibrates.
     - Keeps an off-frequency clock with lock mostly asserted
     - Clear the retry count only after a calibration or a hop, never on lock.
     - Logic bench case drift (the ring drifts past the fine range and the logic recalibrates)
   * - 12
     - A hop restarts the divider on a reference edge, but div23 had no reset and ctrl no restart output,
       so the first feedback edge lands anywhere in the 8 ns cycle and the filter clips.
     - Breaks hop settling on silicon while the model still passes
     - div23 has a reset input, level-shifted and released in step with the ring clock. ctrl gets a restart
       output.
     - divider bench restart figures (restart_cycles, restart_spread_cycles), the logic's div_rst released on
       the reference edge that enables the PFD, and the model's divider restart (24 input cycles to the first
       edge, delay measured at each corner)
   * - 13
     - Near lock the PFD's rise-only reset chain removed about 400 ps from every output pulse, so the lagging
       pulse of about 200 ps never rose.
     - Dead zone, and with case 14 a bang-bang loop
     - After the later edge both outputs stay high together for 150 to 250 ps, and no delay acts on one edge
       of an output only.
     - pfd_pump bench: every 10 ps step within ±100 ps moves the charge by 50 to 150 % of Icp·10 ps, at every
       corner
   * - 14
     - The pump's latch shifters stretched each switch window by 0.7 to 1.6 ns, so a lone 190 ps pulse gave
       about 1.5 ns of one-sided current. The loop limit-cycled with 0.58 to 0.88 V of control ripple and a
       -22 dBc spur at typical.
     - Breaks lock, lock_phase, ref_spur and every figure read from the loop
     - A linear switch drive with all four switches behind a matched delay, each window within ±20 ps of its
       PFD pulse from 150 ps to 2 ns
     - pump bench window-fidelity rows, pfd_pump gain and on-time rows, and the loop rows of case 15
   * - 15
     - The typical settling run read 93 ppm over its last 10 cycles while the excess phase over the same window
       gave 245 ppm, because the phase swung ±60 ps from cycle to cycle.
     - lock_typ reads met while the loop is not settled
     - Rows that make locked mean settled
     - loop project rows loop_settled_phase (largest cycle-to-cycle change of the phase error over the last 10
       cycles, at most 10 ps) and loop_ripple (control ripple, at most 20 mV peak to peak) at every corner
   * - 16
     - No loop run held the transistor ring, divider or clkout, because the whole deck's operating point did not
       converge and a ring running through a 2.5 µs power-up cost hours.
     - The lock on transistors is not shown
     - ring_en keeps the ring still through the common-mode settle, and the ten-cycle run is its own bench,
       started 200 to 300 ps off lock
     - loop_ten bench rows loop_ten_count and loop_ten_sign at every corner, with CPU and steps logged for each
       phase
   * - 17
     - After power-up the cmfb's 1 µA tails took 2.2 to 2.8 µs to bring the filter output CM to vrep, against
       a 1 µs sequencer step.
     - Breaks start-up timing and the CI time
     - cmfb start mode with larger tails while the PFD is disabled
     - filter bench row cm_settle, within 5 mV of vrep in at most 0.5 µs at every corner, and the same in the
       closed-loop power-up with the bias cell and tune_replica (bench filter_up, row cm_settle_loop)
   * - 18
     - With the NMOS switches driven straight from up and dn, idle reached the cmfb switch 125 to 225 ps after
       the switches conducted at slow, and a forced pulse would have left idle high.
     - The feedback is connected during pump events
     - A matched delay ahead of all four switches, longer than idle's path to the cmfb switch gates by at
       least 30 ps, and idle follows frc_up and frc_dn
     - pump bench with the cmfb attached: lead and lag at the cmfb switch gates for 150 ps and 2 ns pulses
       and for a forced pulse
   * - 19
     - An AC-coupled PMOS drive left about 0.3 V of overdrive at slow, so above code 7 to 10 the top source left
       saturation.
     - Breaks bandwidth at slow and top/bottom match
     - A current-steering shifter sized for slow and cold, time constant at most 90 ps
     - pump bench at codes 5, 16 and 31, top and bottom charge within 2 %, with the drive's current reported
   * - 20
     - A band 1 to 2 % off at zero control left a frequency error when the step was applied, and 0.5 µs was
       too short to settle at loop gain 0.8.
     - Loop rows judged on a loop still settling
     - C1 preset to the fitted control before the step, trimmed until the error is under 0.05 %
     - loop project row loop_preset (frequency error at the step within ±0.1 %), and the printed times to
       100 ppm and to 10 ps
   * - 21
     - The top of the range at slow is 4.07 GHz on the schematic, 5 % above 3.875 GHz, and a drawn ring loses
       more than its wire estimate.
     - Risks range_high at slow once the ring is drawn
     - Measure the extracted ring and resize bands or loads from the measured figures
     - ring_range_high in the ring's own configuration (not built yet, the ring is not drawn)
   * - 22
     - Slow corner, ten-cycle run. A forced dn train with hold open and the cmfb in start mode, a state the
       sequencer never enters, lifted the output common mode by 167 mV. The outputs and the summing nodes
       then fell together until the opamp's input pair turned off, and the filter stayed near 0 V, which
       stopped the ring.
     - A second stable state of the filter, so no lock on transistors at slow
     - The opamp has a tail clamp, so the output common mode cannot run away with the input common mode. The
       cmfb start amplifier keeps running in sampled mode and only its output switch opens, so it never drives
       cmc while pfd_en is high and wakes with its mirror on. After a slip or a lock time-out the PFD stays off
       for 504 ns before each retry. The ten-cycle run enters only sequencer states (no C1 preset).
     - cm_trains deck rows cm_trains_cm, cm_trains_range and cm_trains_rail at every corner (the trim windows,
       lock entries at ±8 % and ±5 %, hops from lock with code steps, release from either rail), the logic
       bench cases retry_hold and retry_hop, and loop_ten_count and loop_ten_sign at every corner
   * - 24
     - A code change at typical took 320 ns to settle within 2 % on the bottom side, because the bottom mirror
       gate was fed by one copy of code × 1.25 µA, while the sequencer enables the PFD 64 ns after a
       calibration and 8 ns after a hop.
     - Pump gain and top/bottom match wrong for the first few hundred ns of every first lock and hop
     - The DAC is on the output side. Fixed gate lines carry 25 µA at every code and 31 units a side steer their
       current to the switches or to the dump, so a code step settles in 1.6 to 7.0 ns at typical and fast and
       25.4 ns at slow (pump bench, schematic, clean-clone CI run of 6cfae1b). The hop hold is two
       reference cycles. The model's pump carries the measured settling (pump_code_tau_ns).
     - pump bench rows pump_code_cal (step 5 to 12 within the calibration hold) and pump_code_hop (steps 12 to
       9, 9 to 1, 1 to 31 and 31 to 1 within the hop hold) at every corner
   * - 25
     - Every bench but vco fed its blocks an ideal 20 µA, and the ring fit and vrep used ideal inputs, while
       the bias cell's outputs move with temperature and rppd (14.1 to 29.4 µA PTAT in bias bench runs on the schematic over the corners
       and crossings).
     - Block rows and model fits judged currents the circuit never sees
     - Every deck bench, the ring fit and vrep of the loop benches and the model's block measurements carry
       ip/bias.sp, and a row that judges a block against its own reference reads it in the same run
     - Every bench with ip/bias.sp in its deck, clkout_top at every corner, clkout at slow and cold (Corner
       crossings)
   * - 28
     - At the crossings pump_charge reached 4.17 % at slow and cold, 3.61 % at ss with bcs passives and
       2.49 % at fast, hot and low supply, and pfd_pulse was 256 ps at slow and cold.
     - Project rows missed at legal operating points
     - The pump's dump buffer runs 80 µA and its cascode lines sit lower. The PFD's reset resistor is 7 µm.
     - make crossings on the final commit, with cm_trains among its benches (Corner crossings)
   * - 29
     - The clean-clone CI took 88 minutes of wall time, and the ten-cycle runs alone 154 minutes of CPU at
       reltol 1e-4, because the divider chain stopped with a NaN on leaving reset at looser tolerances.
     - Any further bench pushes CI past its limit
     - The ten-cycle run no longer presets C1, and its ring start has fixed times. The NaN on release is not
       explained, so the run stays at reltol 1e-4.
     - CI wall and CPU time printed by .ci/run and recorded in the README, each loop bench's CPU by phase in
       its log
   * - 30
     - The model's opamp fit gave 13 to 15° at the loaded opamp's unity crossing, the filter bench's AC loop
       61 to 67°, and the transistor filter rang at about 400 MHz after each pump pulse.
     - Ringing on every pulse feeds the spur and the common-mode excursions of case 22
     - Both figures were wrong. The AC figure came from one voltage injection where the opamp's output
       resistance matches its load, and the fit's figure included the feedforward through C2. Double injection
       gives 41° at typical (hand run on the schematic of 2026-12-21, 11:00 UTC). The Miller capacitors are
       0.30 pF with 810 Ω.
     - filter bench rows filter_pulse_margin (one 200 ps pulse at code 12) and filter_loop_margin (double
       injection), and the model bench row opamp_fit_margin (fit against double injection within 10°), at
       every corner
   * - 31
     - No document named clk_out's load. By C·V²·f on 58.5 mW (schematic, CI run of 6cfae1b), 420 fF passes
       60 mW.
     - Power row missed
     - README rows and clkout note name 150 fF
     - vco, clkout and loop benches load 150 fF
