# Design failures

Each note gives what failed, why, and what changed. Figures come from schematic simulations with estimated wire loads.

## Closed loop

- The behavioural stand-in of the detector would not load, because a digital inverter in ngspice takes scalar connections only. Each output now has its own inverter.
- ngspice could not find the operating point of the whole transistor loop at the typical corner. The VBIC self-heating of an npn13G2 received NaN on the first iteration, and gmin stepping, source stepping and the transient operating point all failed. Removing any single block did not help, and neither did rshunt or looser tolerances. A power-up from zero with ramped supplies, with the ring held still, reached a clean state in 3 µs.
- The first power-up ended with the opamp outputs and inputs near 0 V and cmc at 0.08 V, a stuck state of the active filter. The power-up now holds C1 shorted with the PFD disabled, as the start-up sequence does during its common-mode settle, and the filter comes up at vrep.
- The ring fit failed to find its operating point at ±0.4 V control while the control was taken from the replica through a controlled source. The fit now applies fixed controls about the vrep of the power-up run.
- Starting the loop runs with uic from the carried node voltages failed at the first time point, because ngspice starts every bipolar junction from zero under uic whatever the node voltages are. Clamping every node with .ic for the operating point did not converge either. Each settling run therefore powers up from zero inside its own transient, and the run on transistors alone, which the ring makes too slow to power up the same way, is not built yet.
- The operating point of the divider chain with the ring and clkout attached failed at most control points, so the ring fit powers the ring, divider and clkout up from zero and sweeps the control slowly in one transient. A 1 mA burst charges the ring's PTAT line, which 20 µA alone took 15 ns to charge.
- The first settling run spent 50 ps steps on a 2.5 µs power-up. The step limit is now 100 ps, which the PFD and pump edges tighten where they need to.
- Presetting cmc, the filter nodes or the pump's CM node under uic did not hold. The pump node stopped the run at its first time step, and cmc was pulled to zero while the supplies ramped. After power-up the CMFB takes about 2 µs to bring the filter output from the rail to vrep, because its hold capacitor is charged by 1 µA tails. This is longer than the 1 µs common-mode settle step of the sequencer and is listed as open.
- Open: the loop settles into a period-2 limit cycle at every corner. At typical the phase error alternates between about -70 ps and +50 ps, and the control between about 50 mV and 210 mV, from one reference cycle to the next, with the opamp inputs moving by ±140 mV during each pump event. The spur is -22 dBc at typical and -12 dBc at slow. In the last four cycles at typical only one of up and dn rises in each cycle, for about 190 ps starting 0.7 ns after the reference edge, and the other stays low. The pump stretches that lone pulse into about 1.5 ns of one-sided current, so every cycle overcorrects. The detector bench did not show this because it drives ref and fb with its own edges and reads the pulse width with the inputs aligned. Not fixed yet.
- The loop's check that idle stays low while up or dn is high compared idle with the detector outputs, not with the pump switches. idle falls 65 ps before a switch conducts but about 300 ps after the detector output rises, because the pump's level shifters take that long, so the check failed while the pump behaved as designed. The row was removed, and the pump bench keeps the check against the switches (idle_lead_ps, idle_lag_ps).

## bias

- The core stayed at about 1 nA after a supply ramp at typical. The first start-up leg kicked only the PMOS mirror gate, but the cascode bias comes from the core and was still off, so no current could pass the cascodes, and the PMOS kicker reached only 1.7 V against its body effect. An inverter now drives two NMOS kickers that pull both the mirror gate and the cascode gate to ground.
- The start-up leg then stayed half on and the outputs settled at 26 µA instead of 20 µA. A quarter-unit sense copy against a 20 µm keeper left the sense node at 1.0 V, so the kick never fully released. The sense copy is now half a unit against a 50 µm keeper.
- ngspice could not solve the operating point from cold at -40 °C, at 125 °C or with en low. VBIC self-heating reported NaN and gmin and source stepping failed. The bench now reads every static figure as a 100 ns mean late in a transient that starts from a supply ramp or from an .ic state.

## opamp, lpf_net and cmfb

- With hold closed the opamp had a second operating point with both outputs near 0 V and the input pair off, because the output sinks were mirrored from ibias and R tied the low outputs back to the inputs. The fixed sinks now copy the first-stage load current, so they turn off with the pair.
- With idle held low the output common mode drifted 21 mV/µs, because the ibias-mirrored sinks did not follow the tail current as the input common mode moved it. The same change to the sinks brought the drift to 0.01 to 0.05 mV/µs.
- At vrep = 1.7 V the CMFB amplifier sat in triode with cmc at 0.93 V, the CM loop gain fell to 37 dB and the error reached -6.6 mV. The cmc device in the opamp became 6/2 µm, so cmc now sits at 1.15 to 1.45 V.
- The degenerated CMFB amplifier had a -4.8 mV systematic offset from unequal drain voltages on its pair. It now runs 1 µA tails with a 4 µm pair length.
- GBW at the slow corner was 192 MHz. The Miller capacitor went from 0.49 pF to 0.24 pF.
- The output swing at vrep = 1.7 V, slow corner, was 0.31 V a side. The output PMOS went from 28 µm to 48 µm a unit.
- The hold switch on the input side of C1 left a 2.9 % error on R. It moved to the output side and was widened to 100/200 µm, which gives 0.6 to 1.3 %.
- The CM loop settled in 1.15 µs with 10 pF and 200 kΩ. 3.3 pF and 100 kΩ give 0.45 to 0.62 µs with at least 59° of CM phase margin.

## pump
- A code source was written without its second node, so the MSB floated and code 16 read 0 µA. The ground node was added.
- A latch level shifter with a 4 µm thick-oxide NMOS at 1.2 V gate drive could not flip within 200 ps, because that NMOS is too weak against the latch PMOS. The pull-down was widened and the PMOS weakened.
- A current-mirror level shifter was tried and dropped. Its diode node swung 1.7 V at 0.5 mA because the thick-oxide PMOS is weak, and the pulse was lost.
- An inverter chain with a fanout of 3 or more swallowed 200 ps pulses. The early idle tap moved onto its own inverter, and a weak latch recovery now stretches the switch window by 0.9 to 1.6 ns.
- At the slow corner the 150 ps pulse was lost, because the 54 fF thick-oxide input gate slowed the pin edge and 1.14 V drive was weak. The input is now a thin-oxide NMOS under a thick-oxide cascode biased at vdd (10 fF a pin).
- About 9 ps of up/dn skew after an unbalanced event came from charge left on the cascode source. A thin-oxide PMOS now resets that node to vdd between pulses.
- The idle NOR's single series stack loaded up and dn differently, which gave 2 to 4 ps of skew. It is now two stacks in opposite order.
- The idle NOR's tall series stack lagged 1.4 ns. The stack was made stronger.
- Resetting the cascode took part of the stretch away (down to 0.65 ns) and 150 ps pulses failed again at slow. The latch PMOS was lengthened to 0.9 µm.

## clkout
- Weak cross-coupled keepers on the small first inverters latched, because the 0.35 V coupled swing could not flip them. The first stage was widened to 6/12 µm with 216 fF coupling, and the keepers moved to the full-swing second stage.
- A replica-biased input gave 54 to 59 % duty, because small-swing inverters fall fast and rise slowly. Each first inverter is now self-biased through its own feedback resistor.
- At slow the driver chain shrank or stretched pulses by 3 to 4 % a stage. It now has a stronger taper (fanout at most 2.5, driver 36/18 µm).
- A charge-pump duty correction settled at 58 to 60 % duty, because switching charge on its source nodes equalled the pumped charge. It was dropped.
- With the enable flops on the falling edge of clkp, their clock-to-output time changed the NAND input after clkp rose, which cut pulses. The flops now run on a delayed copy of clkp, followed by a latch open only while clkp is low.
- Clocking the flops from clkp cut its swing to 0.16 to 0.90 V. The flops moved to an inverter driven from clkn, with a dummy load on clkn.
- A TSPC output driving the latch directly drooped to 0.5 to 0.7 V at 125 °C. A static inverter now sits between them.
- At slow the first pulse after enable was a 44 ps runt. The 0.5 µm precharge PMOS of the enable flops charged their dynamic node to only 0.7 to 0.86 V in the 120 ps low phase, so enableb rested near 0.5 V for a cycle and the latch passed a half level. Both are now 1.5 µm, and the shortest pulse at slow is 102 ps.
- The 5 GHz duty check lay beyond the ring's top at slow (4.48 GHz), and its failed measure voided the whole slow run. The check now runs at 4.48 GHz and counts edges first, so a front end that stops prints 0.
- Open: at slow the front end does not follow 4.48 GHz (duty_top_pct 0). At slow and cold (ss, 1.14 V, -40 °C) the output stays low at 3.875 GHz, because clkp swings only 0.07 to 0.72 V. Half-size keepers, no keepers and a third inverter pair gave no output in hand runs. At slow the driver chain is near its limit: 2 µm more on pre1's PMOS moved the duty from 47 to 57 %.

## pfd, tspc_div2 and cml2cmos
- The first PFD gave a 505 ps reset pulse, because a plain RC drove a weak gate and the nodes had a fanout of 5 to 7. The loop was made leaner and the RC detector upsized.
- A reset delay made of gates alone spread 1.84 times over the corners, against the 1.67 times that 150 to 250 ps allows. An RC now sets most of the pulse, and a rise-only delay chain takes the gate part out of the output pulse.
- A small RC detector inverter made the RC path track the transistors. It was upsized to 1.6/0.8 µm.
- The PFD slope near zero phase was 1.2, because the output path shared an inverter with the reset gate. A separate output inverter brought typical to 1.07. The slow corner still reads 1.22.
- The masters stayed reset until the end of the reset, so the flops were blind for about 1 ns and edges at ±7 ns were missed. Masters are now cleared only while their own slave is set. This fixed typical and fast. Open: the slow corner still misses an edge at ±7 ns, and the reset pulse is 284 ps at the slow-cold crossing.
- Clearing the master from the delayed reset left only 55 ps, the master set the slave again and up stayed high for 4.45 ns. The master is now cleared from the undelayed both-high signal.
- In the mismatch bench at slow, one sample in ten set the up flop again 700 ps after the reset with ref still high. The 0.5 µm master clear had brought au only to 0.3 V when the reset began. The reset turns XMU3 on, its inner node mu2 shared its charge with au, and au sat at 0.56 V, where the slave's set stack conducts. The clear is now 1.5 µm and its inverter twice the size, so au is at 0 V before the reset.
- The TSPC bench timed its reset delay on the last falling edge of q, so a divider stuck low voided the divide figure with a failed measure. The bench now counts the falling edges after reset first.

## div23
- A dummy npn with collector and emitter on vddhv and its base on mip made the kit's thermal node NaN, and the operating point aborted. The dummy was removed.
- One hv NMOS finger 40 µm wide gave 266 µA where 20 parallel 2 µm units gave 409 µA. Every tail is now m copies of the 20 µA unit.
- In the 0.5 mA cells the modulus-out arrived 1.5 input cycles after its clock and missed the sampling edge, so p0 and p1 had no effect. The clock followers, latches and the modulus-in gate now have current floors.
- The weak cross-coupled reset and p level shifters take about 1.3 ns to settle, so a 0.3 ns reset never asserted. The reset must be held for at least 2 ns.

- After a reset, N = 17, 21, 25 and 29 divided by N - 1. This was a setup race rather than a reset state: the modulus output of cell 1 crossed zero only 0.6 input cycles after the clock edge, so cell 0 caught it by luck. Every modulus latch now runs at 0.25 mA and the clock followers have a 0.25 mA floor.
- The cross-coupled reset and p level shifters took about 1.3 ns to settle and had more than one DC state. They are now resistor-load shifters.
- With a 50 kΩ rst shifter the release after power-up took 41 cycles against 38.5 after a reset pulse. 20 kΩ makes them equal.
- A p bit falling from 1 to 0 during reset recovered through 80 kΩ with about a 3 ns time constant, so N = 18 divided as 19 and N = 20 as 23. The p node now hangs from the supply on 20 kΩ alone.
- Open: the operating point of the divider bench does not converge at the slow corner, with the old and the new cell alike.

## ring and tune_replica

- The first sizing ran far too fast, because the bare npn13G2 stage has little capacitance. A 10 fF capacitor now sits across each stage and the band units are 9 fF.
- Krel was 0.29 /V with 10 kΩ of steering degeneration, above the 0.2 /V target. The degeneration is now 15 kΩ and Krel reads 0.20 to 0.28 /V over the corners.
- The top-band swing was 0.28 V at typical because the stage is bandwidth-limited there. The loads went from 330 Ω to 420 Ω with less fixed capacitance.
- An .ic on the inner ring nodes made the starting solution fail (NaN) once clkout was attached. The bench starts the ring with a 40 ps, 1 mA current kick on oscp.
- The divider stand-in in the oscillator bench hung floating because its wire was written as a four-node capacitor, so the first typical figures read about 9 % fast. The wire is now a series resistor with a capacitor to ground.
- The fine-margin figure first charged the whole gap below the lowest band centre against the smallest half-span of any band, and read -0.8 % at the fast corner. It now takes the reach of each pair of adjacent bands against that pair's residual.
- With the bias's own currents and the real div23 and clkout loads, the swing was 0.30 V at slow (bands 0 and 1, +0.5 V) and 0.26 V at fast (band 0), because the stage is bandwidth-limited in the fastest bands. Stage and steered currents went up about 20 %, and the smallest swing is now 0.35, 0.34 and 0.32 V (typ, slow, fast), with fmax 1 to 2 % higher.
- The oscillator bench's operating point fails with the div23 cell attached. The cell now starts unpowered behind a smooth connection and joins after 0.6 ns.
- An unpowered bias in the same circuit made the ring's operating point fail at random points. The bias and replica now run as a separate circuit, selected by `.if`, before the sweep.
- Stepping the control inside one transient read 1.4 % low, because the steering chain settles with a time constant of about 1 ns. Every control point now has its own operating point.
- The noise estimate was 6.38 ps at typical against 6 ps. The ring's bias and steering network gave 226 Hz/√Hz of white frequency noise at 1 MHz, about 6 ps of the total. At 1 MHz the cross line diode gave 21 % of it, the splitter 34 %, the PMOS turnarounds 24 % and the steering tails 10 %. The steering chain and splitter now run at twice the current with the steering degeneration halved (7.4 kΩ, so Krel keeps its design and reads 0.22 to 0.34 /V over the corners), each line diode carries half a stage tail's current, and the splitter turnarounds have 0.15 V of source degeneration. The estimate is 4.88 ps at typical, and the ring takes about 0.6 mA more.
- Emitter degeneration of 0.25 V on the line diodes and stage tails gave 4.1 ps, but Krel fell 4 to 6 %. The fine range at fast then read 1.7 % against 2 %, and the ring's supply sensitivity at slow rose from 400 to 700 MHz/V. With the 0.34 pF line capacitors it also put a pole near 80 MHz into the control path. The larger line current replaced it.

## bias ring enable
- Cutting the two ring currents with series switches let the cascode drains rise to the rail, and their gate charge moved the other outputs by 7 to 15 % at each ring_en edge. While off, the currents are now steered into an 18 kΩ resistor.
- The weak cross-coupled shifter takes about 10 ns to rise, which left both the pin and dump switches off at once. Two hv inverters now drive the switches with sharp edges.

## pump, second design
- The latch shifters stretched every switch window by 0.7 to 1.6 ns, so a lone 190 ps pulse gave about 1.5 ns of one-sided current and the loop limit-cycled. The drive is now a thin-oxide steering pair under hv cascodes into rppd loads, with no latch, and windows follow their input within 13 ps.
- The off side's cascode source drifted up during a pulse and had to discharge on the next edge, so 150 ps pulses narrowed by about 10 ps more than long ones. A thin-oxide PMOS now pulls it to vdd.
- A 150 ps pulse narrowed by 25 ps at slow, 4 ps in the first inverter, about 0.6 ps a stage and 9 ps in the drive. The last inverters are skewed to widen every window by 6 to 12 ps, which centres the error.
- The idle cascode shared vcas with the drive cascodes. Every idle edge kicked vcas by 100 mV and a code 5 top charge read 5 % low. The idle cascode has its own divider.
- A 960 µm top source put about 1 pF on top_up, and the code 5 top charge read 2.9 % low at slow. Two-finger devices of half the width fixed that, and a replica switch ahead of the top reference recovered the static accuracy at code 31.
- The DAC read 2.9 % high at code 5 from drain-voltage mismatch in its mirrors. Units are now 8 µm long, the select gates go high only to vcas, and a level diode sits in the bottom-mirror copy.
- Holding legs on a separate cascode left idle at 0.5 V during 150 ps pulses, and the cmfb switch opened 100 ps late. All legs now share one node.
- A late idle leg gated from the drive's 0.6 V low level conducted at slow. It is now two devices in series.
- The dn side's late idle leg had only its lower device (XDL2), so nothing held idle low from dn_gn and the dn drive carried less load than the up drive. XDL1 is added, as XUL1 on the up side. The pump bench's up/dn edge skew fell from 1.36 to 0.02 ps at typical, and idle lags the switches by 820 ps.
- Open: the detector and pump gain near lock is 1.25 to 1.27 times Icp. Both switches of each pair are off through the crossing of their gates, and the NMOS conducts only within its overdrive of the 2 V high level, which the drive reaches late in a 200 ps pulse. A 200 ps pulse in lock delivers 60 % of its charge through the PMOS switch and 40 % through the NMOS. The rest drains from top_up and bot_up to the dump over about 1 ns, so short pulses lose more than long ones. hv inverters, two-stage buffers, latches and NOR/NAND non-overlap gates between shifter and switches were each too slow or ratioed on the 0.44 to 1.98 V, 150 ps shifter edges. An NMOS gate tap at 55 % of the load raised the NMOS share to 62 % but left the gain error at 25 %.

- Linearity, second attempt (run on a copy of the pump, not yet taken into ip/pump.sp). On the full 0.44 to 1.98 V swing both NMOS switches of a pair were off from mid-swing until the rising gate came within its overdrive of the high level, because each NMOS switch works as a follower and bot_up cannot follow the falling gate. Taking the NMOS switch gates from taps 45 % of the way down the rppd loads (each 13.2 µm load split 5.94 + 7.26 µm) makes them cross near 1.64 V, where both conduct. The NMOS half of a lone 200 ps up pulse then delivered 142 ps of charge instead of 85 ps, and the detector and pump gain error fell from 26.8, 26.0 and 24.9 % to 22.1, 18.7 and 24.3 % (typical, slow, fast), with every pump row and the static phase error still met. The off NMOS leaks 45 nA at slow on this tap, and a 40 % tap let it leak about 1.3 µA.
- The PMOS pair has the same fault, and its gates could not be moved far enough. Dividers to 0.7 of up_gp and up_gn gave a gain error of 14.6 % at typical, but the off PMOS then leaked 0.64 µA at slow (code 5 charge error 9 %), and at an output of 1.8 V the dump switch took 12 % of the current. A separate PMOS shifter with twice the load resistance improved the PMOS half only from 1.23 to 1.17 Icp, and switches three times as wide slowed the shifter so much that a 200 ps pulse delivered 33 ps of charge. The PMOS pair needs timing-based make-before-break, with the falling gate about 50 ps ahead of the rising gate at both edges.

## cmfb start mode
- After power-up the CMFB's 1 µA tails took 1.7 to 2.8 µs to bring the output common mode to vrep. A start mode with a second amplifier on 20 µA tails now does it in 0.19 to 0.32 µs while pfd_en is low.
- Raising the CMFB's own tails to 20 µA in start mode kicked cmc by 18 mV and the output common mode by 55 mV when they fell back to 1 µA, because the mirror's gate charge flowed into cmc. Start mode now has its own amplifier, which a switch disconnects before its tails turn off.
- Sharing the sense divider, the start pair's channel charge at turn-off held the sampled amplifier's input 0.14 V high for 40 ns and moved cmc by 5 mV. The start amplifier has its own divider.
- With 10 to 20 µA tails the start loop rang at about 3 MHz with 50 to 90 mV overshoot, because the opamp's common-mode response has poles near 3 to 5 MHz. A 10 kΩ resistor under the hold capacitor, shorted in sampled mode, gives a zero near 5 MHz.
- With a 4 µm switch shorting that resistor the sampled common-mode step doubled (0.23 to 0.54 mV). The switch is now 40 µm (0.25 mV).
- With the start tails off, the start amplifier's nodes floated and the operating point failed. Pull-ups now park them at vddhv in sampled mode.
- The filter bench's operating point failed at fast, and at typical with hold high, once the cmfb changed. Its reference filter (a whole lpf_net around a 114 dB amplifier) went to NaN during gmin and source stepping. The reference is now R, C1 and C2 fed by copies of the pump sources with a 1 GΩ DC path, and the ring stand-in has self-heating off.
- Open: at slow with vrep forced to 1.25 V the start loop has 28° of phase margin and settles in 0.58 µs. The replica gives 1.42 V at that corner.

## Control logic
- The first reset test showed every output unknown. The testbench started rst_n low through its declaration, which gives no falling edge, so no asynchronous reset acted. The test now asserts reset after time zero, as the reset net does at power-up.
- At a hop, band, code and p changed one cycle before the PFD was disabled, so the pump ran for one cycle with the new band. They are now registered with the other control outputs and change on the same edge as hold, div_rst and pfd_en.
- The trim formula of the plan, code = round(A·N·512/(W·D)), had the window inverted. With the divider at 31 during the trim D grows as W·N, so the logic computes round(A·N·W/(512·D)).
- At the fast corner the slowest band sits 11 % above 2.0 GHz at zero control, and a 10 % limit on the kept band's error made every calibration at N = 16 fail. The limit is now 15 %, inside that corner's fine range of about ±17 %.

## Model
- A ring fit by a 2 ns triangle sweep of the control was 6 to 9 % off, because the ring follows its control with about 0.45 ns of lag. The fit uses a staircase of five levels, each held 1.8 ns.
- With the hold switch closed the filter's operating point did not converge at typical with gmin = 1e-15, nor at slow at all. The hold is raised inside the transient, and the switch resistance and output swing come from a ±300 µA ramp.
- Model phase errors came out in whole picoseconds under Verilator, because `$realtime` in always blocks is rounded to the time unit. All model time runs in femtoseconds.
- The model's first register write after reset was lost in the logic's reset synchroniser. The testbench waits 100 ns.
- The model bench stopped at the slow corner with two ring edges in band 1's window. The windows were sized from a frequency guess that the slow ring runs up to 30 % below. Each window is now sized for a ring 40 % slower than the guess.
- The longer band run then stopped with "timestep too small" in a VBIC device of the ring at a band change. The change fell a few femtoseconds off the 5 ps step and left a step of about 1e-22 s. Band changes are now placed on a 10 ps grid.
- The model settled more slowly than the transistor loop after a phase step (34.7 %), because its detector and pump gain was Icp. On transistors the pump loses more of a short pulse than of a long one, which gave 1.2 to 1.3 Icp near lock. The model bench now measures the charge per cycle against phase error, and the model carries it as a width-dependent loss on each side (26.5 % in an offline evaluation on the typical settling run).
- The model's single-pole opamp gave neither the wrong-way step through C2 nor the 370 MHz ringing after each pump pulse, because the loaded opamp keeps only 13° to 15° at its unity crossing. The filter model is now a two-pole opamp behind its output resistance and load, fitted at each corner to the measured response from pump current to control and summing node (within 0.07 Np rms). model_match stayed at 26.6 %, because the ring integrates the ringing to little area.
- In the typical settling run the pump delivered about 1.4 times the charge that the model's charge run measures for the same errors (48 against 34.4 fC at 284 ps). The real cmfb, a 100 ps time step and the loop's own error sequence each changed the charge run by under 0.5 %. With the pump currents scaled by 1.4 the gap fell to 8.6 % in the offline evaluation, so the difference lies in what only the loop bench has (the bias cell and tune_replica, the reference source and the feedback from cml2cmos).

## Noise bench
- The first kick run fitted one drift polynomial over 60 ns. Self-heating drift is not polynomial, so the residual was 223 fs and the ISF came out two to three times high. Each kick's step is now fitted locally on the settled edges around it (6 fs residual).
- At slow a per-kick phase step of 1/50 cycle was cancelled by a 0.48 % period error, so all 25 kicks on a node landed within 0.03 cycle. The step is now 0.08 cycle, and a run whose phase gap exceeds 0.15 is repeated once on the measured period.
- Fit plateaus of 1 to 3 ns read Krel 25 % low and the supply sensitivity two to three times high at slow, because the steering needs about 4 ns to settle and self-heating about 5 ns. Plateaus are now 6 ns, read over their last 1.5 ns.
- Cold operating points at the bias points need gmin stepping (1,000 to 3,000 iterations), and one point of 16 failed when all ran in one process. Each point now runs in its own process with fallback option sets.
- Open, first attempt at the jitter row: the estimate is 6.23 ps at typical against 6 ps. The ring's bias and steering network adds about 200 Hz/√Hz of white frequency noise (5.75 ps of the total), against 1.2 ps for the whole ring in the budget. About 70 % of it at 1 MHz comes from the splitter and steering-tail transistors, a quarter from the PMOS turnarounds.

## Logic flow
- Detailed routing of the control logic took 30 CPU-minutes, with 2,041 violations after the first pass and 881 after the third, nearly all on Metal2. Global routing had filled Metal2, which also carries the pin access, to 40 % and left Metal4 at 5 %. Adjustments of 0.75 on Metal2 and 0.5 on Metal3 move the vertical wires to Metal4, and detailed routing now takes 12 CPU-minutes.
- With the platform's routing tracks the router saw 1,390 distinct pin-access patterns. Tracks on the cell grid (0.48 µm across, 0.42 µm up) bring this to 91.
- Timing repair after global routing ran for six minutes on the failing sequencer path and gained 0.5 ns. The flow repairs timing once, after the clock tree, on the worst 5 % of endpoints. Placement stays timing driven, because without it the routed setup slack was 2.1 ns worse.
- Setup at the slow corner was -3.7 ns on the sequencer's end-of-window decision, about 45 cells deep from the edge synchronisers through the band error, the fine-range test and the trim D check to the state and table registers. The window count is now frozen when the window closes and judged over the next three reference cycles. The band error, the search comparison and D are registered in the first, the comparison with the best band and both fine-range tests in the second, and the decision is taken in the third. The trim divider also registers A·N before it starts. Routed setup slack is +0.64 ns at the slow corner, on the register read path from reg_addr to reg_rdata, and +1.1 ns between registers.
- With the cells abutting, pin access took about 85 s in global routing and again in detailed routing. One free site beside every cell in detailed placement cut it to 20 s. With the Metal2 adjustment also raised from 0.75 to 0.9, detailed routing finishes after four passes, and the flow takes about 8 minutes on two threads instead of 13.

## Closed loop, second round
- The settling run spent most of its CPU on a 2.5 µs power-up waiting for the common mode. With the cmfb start mode the power-up is 0.6 µs, and the typical settling run took 5 min of CPU (148 s up to PFD enable, 160 s of loop).
- The preset pulse, computed from the nominal C1 and Icp, left the frequency 0.04 % off at typical. The bench then measured the error before the PFD was enabled and trimmed the pulse in up to three passes (replaced, see the next section).
- ngspice's `stop when time > T` stays true after `resume`, so a second `resume` stopped again at once. The bench deletes each stop before it resumes.
- Ten-cycle run, first attempt: the whole deck from a 10 ns supply ramp stopped at 93 ns, when the bias core turned on, with "temperature limiting function received NaN" and a time step too small in a clkout npn13G2. The same happened with self-heating off in clkout (it moved to cml2cmos), with self-heating off everywhere (it moved to the bias core), with gear integration and with itl4 = 100. A 100 ns supply ramp passed the bias turn-on.
- Ten-cycle run, second attempt: with no input the divider chain oscillated on its own during the power-up, and the run stopped at the first converter edge. The divider and tspc_div2 are now held in reset while the ring is still, as the sequencer does.
- Ten-cycle run, third attempt: the power-up now completes (600 ns, 13,500 steps, 508 s of CPU at a 50 ps step limit), but the run stops with the same NaN within 0.4 ns of ring_en rising, before the start kick, with a 1 ns or a 50 ps step limit, and also with the divider released 5 ns after ring_en. Open: the ring start from ring_en in the whole deck.
- Ten-cycle run, fourth attempt: the NaN came from the divider chain leaving reset, not from ring_en. A deck of the bias and the divider chain with its clock held still stopped 0.46 ns after div_rst fell. A deck that also had the ring, converter, tspc_div2 and clkout passed ring_en and stopped after a later release, with the ring still or running. The clkout bias diode named in each stop is only the first npn13G2 to check its thermal node. With forced 5 ps steps the chain stopped 2 ns later, and at reltol = 1e-4 with the default trtol it stopped as well. At reltol = 1e-4 and trtol = 1, the settings of the divider bench, the chain leaves reset and divides by 31, so the ten-cycle deck runs at those settings.
- The start kick at ring_en + 5 ns came before the ring had any current. The bias shifter turns the ring currents on 8 to 10 ns after ring_en, and the PTAT line needs about 20 ns more. The kick is now at ring_en + 40 ns, and the divider is released 10 ns later, once the ring swings.
- The free run and the counted run each powered the deck up from zero. The bench (bench/loop_ten.py) now runs one transient. It stops after the first two feedback edges, times the next one, moves the reference and the PFD enable there with alter, and resumes.
- Open: at typical the ten-cycle run takes 2,289 s of CPU in 59,887 steps (39.5 minutes with the ring fit), against 25 minutes. At slow the free-running ring ran 12 % fast in the whole deck (feedback period 7.11 ns against 8.0 ns) and was still speeding up, so the feedback edge came 253 ps early and the run measured a pull-in.
- Settling run in the clean-clone CI run: at typical the loop settled to 16.9 ppm, 12.0 ps, 2.0 ps cycle to cycle and 2.3 mV of ripple. At slow and fast the preset passes diverged, leaving a frequency error of -37 % and +99 % at the step. Each pass scales the forced pulse by the ratio of the wanted to the reached control, with no bound, so a reading near zero control scales it far past the fit range. Open: the correction needs a clamp and a check that the reached control lies inside the fit.

## Closed loop, preset and common mode

- At slow and fast the C1 preset passes diverged. Each pass scaled the pulse by the ratio of wanted to reached control with no bound, so a reading near zero control scaled it by 50 and more. The trim is now a secant on the measured frequency error against the forced width, with the nominal slope after one check, at most 0.2 V of control per step and 0.5 V in all. The bench stops with the error, the reached control and the filter common mode when it cannot get within 0.1 %.
- The readings near zero control came from the filter, not from the ring fit. When hold fell at 0.6 µs the filter output common mode was 0.03 V at slow and 0.56 V at fast, against vrep 1.345 V and 1.484 V, and the forced pulse ran into its recovery. hold now stays high until the common mode has stayed within 10 mV of vrep for 30 ns, checked every 25 ns from 0.3 µs, and at most for the 1 µs of the sequencer's common-mode settle. It fell at 376 ns at typical and at 901 ns at fast.
- One long forced pulse puts 2·Icp·R, about 1.2 V, across the opamp outputs for its whole length. The rising output follows, but the falling one is held back by the fixed sinks, so the common mode rose by 0.3 V in 14 ns and rang below 1 V after the pulse. With a 21 ns pulse it fell into the opamp's stuck state near 0 V, and 1 mV of the 152 mV put on C1 was left. The preset charge now goes in as a train of pulses of at most 3 ns, 25 ns apart.
- Each extra preset pass repeated the power-up, 2 to 4 min of CPU. The run now stops in ngspice after each train, measures the frequency error from the phase-domain oscillator over 40 ns and adds a trimming train in the same transient, up to four times. Within 0.05 % it enables the PFD and runs on, so one transient holds the power-up, the preset and the loop. One trim was enough at typical and at fast.
- ngspice sets no breakpoints for a pulse source changed by alter. A reference placed that way had its edges up to 30 ps off, sampled between 100 ps steps, and the typical loop showed a 48 ps cycle-to-cycle phase jump and 27 mV of ripple. The reference now runs from 4 ns, and the bench moves the phase of the phase-domain divider through a source inside divider_phase_behav, with the PFD still off, so that a feedback edge falls 300 ps after a reference edge.
- At fast the phase error jumped by 12 ps every fourth reference cycle (phase_jump_ps 13.5). The cml2cmos output behind the phase-domain divider moved by up to 24 ps from edge to edge with the default truncation error limit and 100 ps steps, as a bench of the divider stand-in, cml2cmos and tspc_div2 alone showed (2.8 ps with 50 ps steps). The settling run now uses trtol = 1, which gives 1.9 ps there and 0.5 ps of phase jump in the loop at fast, for about 50 % more CPU in the settling run.
- At slow the filter common mode stalled near 0 V after power-up. While the outputs sat at the top, cmc wound up to 0.3 V above its settled value. The outputs then fell past vrep into the range where the opamp's NMOS input pair is off, and there every current in the output stage collapsed except the cmc sink. Each first-stage node now has a 10 µA bleed, so the output stage keeps pulling up when the pair is off. The cmc sinks are capped at 2.5 times their share by a copy of the sink bias, and the start amplifier's tails are 8 µA instead of 20 µA, which limits the wind-up. In the closed-loop power-up the common mode is now within 10 mV of vrep at 0.37 µs at fast, 0.47 µs at typical, 0.65 µs at slow-cold and 0.83 µs at slow, where it had stalled at slow and taken 0.85 µs at fast.
- The filter bench's power-up used an ideal vrep and ideal bias currents and passed at every corner while the closed loop failed. A second filter on its own ramped supplies inside the same deck stopped the operating-point search (NaN in an npn13G2 thermal node), so the closed-loop power-up has its own deck (filter_up) and row (cm_settle_loop).
- Open: in the closed-loop power-up the common mode is within 5 mV of vrep only at 0.52 µs at typical, and stays 8 to 9 mV off at slow. vrep rises only 250 to 300 ns after the supplies at slow, and cmc must then slew up to 1.64 V.

## Static phase error bench
- The first 30-sample run gave 3σ of 528 ps at typical, read as up and dn charge differing by 10 fC a pump event. Most of it came from the bench. Its 1 GΩ path across the integrator turned each sample's standing pump current (up to ±32 nA) into volts at the filter output, so several samples ran with the filter at a rail and the pump out of compliance. The path is now 1 MΩ (28 µs with C1). Thirty samples give -17 to +25 ps at 3σ, and the detector's own share is σ 5.8 ps.
- One sample in 30 found no operating point. The bench now has the pump bench's 10 GΩ shunt.
- Open: in the clean-clone CI run of 85fcb82 the filter common mode at slow settled (1.352 V against vrep 1.344 V when hold fell at 801 ns), but the C1 preset trims did not converge. The frequency error moved between -0.54 and +0.37 % from trim to trim and ended at +0.18 % after two runs of four trims, so the loop bench stopped before the step. The cause is not found yet.

## Planted faults
- A first circuit fault for the model halved the zero resistors. It moved no row, because the gain trim forces the pump through R alone and so measures R with the ring's gain: the code doubled and the bandwidth stayed at 9.1 MHz. The fault now drops the multiplier of C1, which the trim cannot see (peaking 4.15 dB at typical on the schematic).
