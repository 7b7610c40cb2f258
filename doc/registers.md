# Control logic and registers

The control logic (rtl/hoatileclock_ctrl.sv) runs on the 125 MHz reference. It starts the tile up, finds a ring band and a pump code for each setting of N, closes the loop and watches it for slips. It counts the divider output through tspc_div2, one counter on q and one on qb, so that every feedback edge is counted. The two counters run in their own clock domains and are read into the reference domain in Gray code through two-flop synchronisers.

## Registers

Registers are 16 bits wide on a simple strobe bus. A write is taken on the reference edge at which reg_write is high, and reg_rdata follows reg_addr without a clock. The register block leaves reset through a two-flop synchroniser, so a write in the first two reference cycles after rst_n rises is lost. Bits not listed read as zero and are ignored on write.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | RW | [0] run | 0 | 1 starts up and calibrates or locks the current setting, 0 parks everything |
| | | | [1] recal | 0 | write 1 to recalibrate the current setting; reads 0 |
| | | | [2] clk_en | 0 | output clock buffer enable while running |
| 0x01 | SETTING | RW | [3:0] | 15 | target N - 16; a write while running is a hop |
| 0x02 | TRIM | RW | [9:0] A | 35 | gain trim constant |
| 0x03 | STATUS | RO | [0] locked | 0 | lock declared |
| | | | [1] cal_fail | 0 | calibration failed, sequencer parked with the PFD off |
| | | | [2] busy | 0 | sequencer working (not off, locked or parked) |
| | | | [3] slip | 0 | a slip was seen; sticky, cleared by any write to CONTROL |
| | | | [5:4] retries | 0 | lock retries since the last calibration or hop |
| | | | [10:6] state | 0 | sequencer state, table below |
| 0x04 | TRIM_D | RO | [15:0] | 0 | D of the last gain trim, two's complement |
| 0x10 + k | TABLE[k] | RW | [3:0] band | 0 | ring band for N = 16 + k |
| | | | [8:4] code | 0 | pump code |
| | | | [15] valid | 0 | band and code may be used for a hop |

A calibration writes the band, the code and the valid bit of its setting when the trim ends, and clears the valid bit when it fails. Software can preload TABLE entries, and a valid entry is then used at start-up and at hops with no search. If software and a calibration write the same entry in the same cycle, the calibration wins.

| State | Code | Outputs |
|---|---|---|
| OFF | 0 | everything off, hold and div_rst high, tspc_div2 in reset |
| BIAS | 1 | bias_en |
| SETTLE | 2 | ring still, hold high, PFD off |
| RING | 3 | ring_en, divider and tspc_div2 released, p = 15 |
| SEARCH | 4 | band search windows |
| NEIGHBOUR | 5 | neighbour counts |
| TRIM_UP | 6 | frc_up, code 5 |
| TRIM_DN | 7 | frc_dn, code 5 |
| DIVIDE | 8 | code computed |
| PRELOCK | 9 | hold and div_rst high, p, band and code of the target |
| LOCK | 10 | hold low, PFD on, lock not yet declared |
| LOCKED | 11 | locked |
| FAIL | 12 | cal_fail, PFD off, hold high, ring running |

## Start-up and calibration

Writing run = 1 starts the sequence below. Every control output is decoded from the state and registered, so none of them glitches, and each follows its state by one reference cycle.

1. Bias. bias_en rises and the sequencer waits 1 µs.
2. Common-mode settle. The ring stays off with hold high and the PFD disabled for 1 µs, so the cmfb runs in its start mode. ring_en then rises, and the divider (p = 15) and tspc_div2 are released. After 8 cycles for the ring to start, a valid TABLE entry for the setting goes straight to step 5 with its stored codes, and otherwise steps 3 to 5 run.
3. Band search. With p = 15 and hold high the search sets one band bit per step, MSB first, with windows of 32, 64, 128 and 256 reference cycles. Each window's count C is compared with W·N/31 as 31·C > W·N, and a count above the target means the band is too fast, so the bit is kept (band 0 is the fastest). The two neighbours of the band counted in the last step are then counted for 256 cycles each, and the band whose count lies nearest 256·N/31 is kept. Each window opens 4 cycles after its step begins, which covers the output register and the synchroniser delay. The count is frozen when the window closes and judged over the next 3 cycles, because the comparisons do not fit one reference cycle at the slow corner, so the band changes 3 cycles after the window. The search takes 1,034 cycles (8.3 µs).
4. Gain trim. With the kept band, hold high, p = 15 and code 5, frc_up is high for 7 of every 8 reference cycles, then frc_dn the same way. The idle cycle lets the cmfb sample once every 64 ns. Each direction settles for 16 cycles, is counted for W cycles (W = 1,024 below N = 24 and 512 from N = 24) and is judged in 3 more. D = C(up) - C(down) and the code is round(A·N·W/(512·D)), clamped to 1..31, worked out by a five-step restoring divider.
5. Lock. The new codes and p = N - 16 are loaded with hold and div_rst high for 8 cycles, which brings the control back to zero after the trim. div_rst falls and pfd_en rises on the same reference edge, and hold falls with them.

Cold start takes about 20 µs from N = 24 to 31 and 26 to 28 µs below N = 24, where the trim windows are twice as long (bench model at every corner, clean-clone CI run of dc4d399). Most of it is spent in the search and the trim.

## Lock detection

From PFD enable the sequencer keeps a running sum of counted feedback edges minus one per reference cycle. While the lock is being acquired, a sum that reaches ±2 is cleared to zero and the qualifying time starts again, because the PFD can drop cycles during pull-in. Lock is declared when the sum has stayed within ±1 for 125 cycles (1 µs). Once locked, a sum of ±2 is a slip: locked falls, the sticky slip bit is set, and the sequencer retries.

In lock the feedback edges sit at a fixed place in the reference cycle, so the sum stays constant or toggles between two neighbouring values. A slip of two edges is therefore always flagged, and a slip of one edge only when the sum already sits at the matching end of ±1. A frequency error that appears in lock is caught when the sum has drifted two counts from zero, after 0.53 µs at 3 % and 3.2 µs at 0.5 %, or up to half as long again when the sum sits at the far end of ±1. Note that an error of 0.5 % present from the start lets the lock qualify first and then drop.

## Retries, hops and failure

- A slip, or a lock time-out (4 µs from PFD enable) that does not follow a fresh calibration, counts as a retry while fewer than three have been used. A retry keeps the codes, holds the PFD off with hold and div_rst high for RETRY_HOLD cycles (504 ns, longer than the cmfb start-mode settle), then restarts the divider on a reference edge and enables the PFD. A hop requested during that hold waits a whole retry hold. After the third retry the setting is recalibrated.
- The retry count clears only when a calibration ends or a hop starts, never on lock, so a slow drift that keeps slipping ends in a recalibration.
- A write to SETTING while running is a hop. A valid entry loads its band and code with p, pulses hold and div_rst for one reference cycle and enables the PFD on the next edge, with no search. An entry that is not valid runs steps 3 to 5. A hop during a calibration abandons it.
- Writing recal = 1 while running recalibrates the current setting at once. During steps 1 and 2 it is remembered until step 2 ends.
- Calibration fails when the kept band's count lies more than 15 % from the target (outside the fine range), when D is under 20 or over 400, or when lock is not declared within 4 µs after a fresh calibration. The 15 % limit leaves room for the fast corner, where the slowest band sits 11 % above 2.0 GHz at zero control, inside that corner's fine range of about ±17 % (schematic run on the work tree before commit 3f32589). The sequencer then parks in FAIL with the PFD off, hold high and the ring running, clears the entry's valid bit and raises cal_fail. It leaves FAIL on recal, on a write to SETTING or on run = 0.
- run = 0 parks the sequencer in OFF from any state.

## Gain trim constant

The trim holds C1 shorted, so the forced pump current flows through R alone and the control steps by ±2·Icp5·R, where Icp5 = 5 · 6.25 µA. The two directions are 4·Icp5·R = 0.75 V apart. Because the pump is forced in 7 of every 8 cycles and the control follows through R and C2 (6.6 ns), the average over a whole window is 7/8 of that. Counting at N = 31 over W cycles gives

    D = (W·N/31) · Krel · 4·Icp5·R · 7/8 = 17.5 · (W·N/31) · G

with G = Iu·R·Krel and Iu = 6.25 µA. The loop gain goes as code·G, and the design crossover of 4.8 MHz is met at code 16 with Krel = 0.2 /V, that is code·G = 16 · G0 with G0 = 6.25 µA · 6 kΩ · 0.2 /V = 0.0075. Solving for the code gives

    code = 16 · G0 · 17.5 · (512/31) · N·W/(512·D) = A · N·W/(512·D),   A = 34.7

so the default is A = 35. At typical (Krel about 0.27 /V) D is about 92 at N = 31 with W = 512, and the code is round(35·31/92) = 12, a loop gain of 1.03 (model on block parameters of the schematic, work tree before commit 3f32589). In the clean-clone CI run of dc4d399 the model's trim picks code 11 or 12 at typical, 11 at N = 31. The code does not depend on N or W for a given G, because D grows with both. At N = 23 (W = 1,024) and N = 24 (W = 512) D is about 136 and 71 at typical and both give code 12. With Krel = 0.2 /V at N = 24, D falls to about 52, where one count is 2 % of the loop gain.

## Counters and reset

Each counter is a 4-bit binary counter clocked by q or qb, with a Gray copy registered in the same domain. The reference domain synchronises the Gray copy with two flops, converts it to binary and takes the difference from the previous cycle, which holds the edges of that cycle.

- Every flop resets asynchronously on rst_n. The q and qb domains release their reset through a two-flop synchroniser clocked by q or qb, because those clocks are stopped while the ring is off and a synchronous reset would never act. The reference domain has its own reset synchroniser.
- While a counted clock is stopped its counter stays at zero and reads no edges. The first two edges after the clock starts are spent releasing the reset, which the guard cycles before each window absorb.
- The Icarus reset test (bench/reset) holds rst_n low with q and qb stopped, releases it, runs about 320 reference cycles before the counted clock starts, and checks every output for X or Z at every reference edge. It does this twice, and it fails unless the sequencer has left OFF and the band search has moved the band.

## Parameters

The timing constants are parameters of hoatileclock_ctrl, in reference cycles unless a unit is given.

| Parameter | Default | Meaning |
|---|---|---|
| T_BIAS, T_SETTLE | 125, 125 | bias wait and common-mode settle |
| T_RING | 8 | ring start before the first count |
| SEARCH_W | 32 | first search window; the last and the neighbour windows are 8 times longer |
| GUARD_BAND, GUARD_TRIM | 4, 16 | cycles before a window counts |
| TRIM_W_LOW, TRIM_W_HIGH, TRIM_N_SPLIT | 1024, 512, 24 | trim window below and from N = 24 |
| TRIM_CODE | 5 | pump code during the trim |
| FORCE_PERIOD | 8 | frc_up or frc_dn is low in one cycle of this many |
| D_MIN, D_MAX | 20, 400 | accepted D |
| FINE_PCT | 15 | largest error of the kept band, % |
| CAL_HOLD, HOP_HOLD | 8, 2 | hold and div_rst cycles before lock after a calibration, after a hop |
| RETRY_HOLD | 63 | PFD-off cycles before a retry |
| T_LOCK | 125 | cycles within ±1 to declare lock |
| LOCK_TIMEOUT | 500 | cycles from PFD enable |
| MAX_RETRIES | 3 | retries before a recalibration |
| A_DEFAULT | 35 | reset value of TRIM |
