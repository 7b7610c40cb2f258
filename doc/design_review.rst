Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases
through it by hand and with small loop calculations, and no circuit was simulated for the review. A second
reading of the plan added cases 9 to 12. The table keeps each failing case, its severity, the fix and the test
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
       bias_flat project row. The model's trim is pending.
   * - 2
     - A four-step binary band search only learns the side of the target, so at N = 29 it can keep a band
       9 % away, and the sequencer then recalibrates to the same band for ever.
     - Breaks lock and hop settling, and the sequencer has no exit
     - Count both neighbours of the search result for 256 cycles and keep the nearest. Raise cal_fail when
       the first lock after a fresh calibration fails, with a 4 µs lock time-out.
     - Logic bench cases at N = 29 and on a band boundary (pending, the logic is not built)
   * - 3
     - Windows of 16 cycles read 16 or 17 with the ring railed 3 % fast, so lock never drops while cycles slip.
     - Breaks loss-of-lock detection
     - A running sum of counted minus expected edges from PFD enable. Slip at ±2, lock within ±1 for 1 µs.
     - Logic bench with the ring 0.5 % and 3 % off and a forced slip (pending)
   * - 4
     - The trim formula had no window length, so N = 16 with W = 1,024 halves the loop gain.
     - Breaks bandwidth and peaking at N = 16
     - code = round(A·N·512/(W·D))
     - Logic bench cases at N = 23 and 24, model bandwidth rows (pending)
   * - 5
     - At power-up the counters on the TSPC outputs see no clock, so a synchronous reset never acts.
     - Breaks the reset test and the logic bench
     - Every flop in the counted domains resets asynchronously, released through a two-flop synchroniser.
     - Icarus reset test with no counted clock (pending)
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
     - filter bench opamp_gbw project row. Model bandwidth rows and the loop-gain sweep are pending.
   * - 8
     - Bias, settle, search and lock leave about 140 reference cycles for the trim inside 8 µs.
     - Stretch row only
     - None within counting at f/31. The row is measured and printed.
     - Model cold_start row (pending)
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
     - filter bench cmfb_droop project row (droop of cmc with idle held low). The trim logic and a transistor
       trim window are pending.
   * - 11
     - A slow drift past the fine range trips loss of lock, the retry succeeds within the 1 µs window, and
       the retry count restarts, so the tile never recalibrates.
     - Keeps an off-frequency clock with lock mostly asserted
     - Clear the retry count only after a calibration or a hop, never on lock.
     - Logic bench case with the ring 0.5 % beyond the fine range (pending)
   * - 12
     - A hop restarts the divider on a reference edge, but div23 had no reset and ctrl no restart output,
       so the first feedback edge lands anywhere in the 8 ns cycle and the filter clips.
     - Breaks hop settling on silicon while the model still passes
     - div23 has a reset input, level-shifted and released in step with the ring clock. ctrl gets a restart
       output.
     - divider bench restart figures (restart_cycles, restart_spread_cycles). The restart output in the logic
       and the model's fitted restart are pending.
