# Design failures

Each note gives what failed, why, and what changed. Figures come from schematic simulations with estimated wire loads,
and those of the logic from its own benches and the flow. Each heading is followed by the commit before which its
notes' runs were made on the work tree, where the section or a note does not name its run.

## Closed loop

Runs on the work tree before commits 1f7bdde (notes 1 to 5) and fdc7b49 (notes 6 to 10).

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

Runs on the work tree before commit 1f7bdde.

- The core stayed at about 1 nA after a supply ramp at typical. The first start-up leg kicked only the PMOS mirror gate, but the cascode bias comes from the core and was still off, so no current could pass the cascodes, and the PMOS kicker reached only 1.7 V against its body effect. An inverter now drives two NMOS kickers that pull both the mirror gate and the cascode gate to ground.
- The start-up leg then stayed half on and the outputs settled at 26 µA instead of 20 µA. A quarter-unit sense copy against a 20 µm keeper left the sense node at 1.0 V, so the kick never fully released. The sense copy is now half a unit against a 50 µm keeper.
- ngspice could not solve the operating point from cold at -40 °C, at 125 °C or with en low. VBIC self-heating reported NaN and gmin and source stepping failed. The bench now reads every static figure as a 100 ns mean late in a transient that starts from a supply ramp or from an .ic state.

## opamp, lpf_net and cmfb

Runs on the work tree before commit 1f7bdde.

- With hold closed the opamp had a second operating point with both outputs near 0 V and the input pair off, because the output sinks were mirrored from ibias and R tied the low outputs back to the inputs. The fixed sinks now copy the first-stage load current, so they turn off with the pair.
- With idle held low the output common mode drifted 21 mV/µs, because the ibias-mirrored sinks did not follow the tail current as the input common mode moved it. The same change to the sinks brought the drift to 0.01 to 0.05 mV/µs.
- At vrep = 1.7 V the CMFB amplifier sat in triode with cmc at 0.93 V, the CM loop gain fell to 37 dB and the error reached -6.6 mV. The cmc device in the opamp became 6/2 µm, so cmc now sits at 1.15 to 1.45 V.
- The degenerated CMFB amplifier had a -4.8 mV systematic offset from unequal drain voltages on its pair. It now runs 1 µA tails with a 4 µm pair length.
- GBW at the slow corner was 192 MHz. The Miller capacitor went from 0.49 pF to 0.24 pF.
- The output swing at vrep = 1.7 V, slow corner, was 0.31 V a side. The output PMOS went from 28 µm to 48 µm a unit.
- The hold switch on the input side of C1 left a 2.9 % error on R. It moved to the output side and was widened to 100/200 µm, which gives 0.6 to 1.3 %.
- The CM loop settled in 1.15 µs with 10 pF and 200 kΩ. 3.3 pF and 100 kΩ give 0.45 to 0.62 µs with at least 59° of CM phase margin.

## pump

Runs on the work tree before commit 1f7bdde.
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

Runs on the work tree before commits 1f7bdde (notes 1 to 7) and 38a20e1 (notes 8 to 10).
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

Runs on the work tree before commits 1f7bdde (notes 1 to 6) and 38a20e1 (notes 7 to 8).
- The first PFD gave a 505 ps reset pulse, because a plain RC drove a weak gate and the nodes had a fanout of 5 to 7. The loop was made leaner and the RC detector upsized.
- A reset delay made of gates alone spread 1.84 times over the corners, against the 1.67 times that 150 to 250 ps allows. An RC now sets most of the pulse, and a rise-only delay chain takes the gate part out of the output pulse.
- A small RC detector inverter made the RC path track the transistors. It was upsized to 1.6/0.8 µm.
- The PFD slope near zero phase was 1.2, because the output path shared an inverter with the reset gate. A separate output inverter brought typical to 1.07. The slow corner still reads 1.22.
- The masters stayed reset until the end of the reset, so the flops were blind for about 1 ns and edges at ±7 ns were missed. Masters are now cleared only while their own slave is set. This fixed typical and fast. Open: the slow corner still misses an edge at ±7 ns, and the reset pulse is 284 ps at the slow-cold crossing.
- Clearing the master from the delayed reset left only 55 ps, the master set the slave again and up stayed high for 4.45 ns. The master is now cleared from the undelayed both-high signal.
- In the mismatch bench at slow, one sample in ten set the up flop again 700 ps after the reset with ref still high. The 0.5 µm master clear had brought au only to 0.3 V when the reset began. The reset turns XMU3 on, its inner node mu2 shared its charge with au, and au sat at 0.56 V, where the slave's set stack conducts. The clear is now 1.5 µm and its inverter twice the size, so au is at 0 V before the reset.
- The TSPC bench timed its reset delay on the last falling edge of q, so a divider stuck low voided the divide figure with a failed measure. The bench now counts the falling edges after reset first.

## div23

Runs on the work tree before commits 1f7bdde (notes 1 to 4) and bfe4a0b (notes 5 to 9).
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

Runs on the work tree before commits 1f7bdde (notes 1 to 6), b78225a (notes 7 to 10) and 38a20e1 (notes 11 to 12).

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

Runs on the work tree before commit b78225a.
- Cutting the two ring currents with series switches let the cascode drains rise to the rail, and their gate charge moved the other outputs by 7 to 15 % at each ring_en edge. While off, the currents are now steered into an 18 kΩ resistor.
- The weak cross-coupled shifter takes about 10 ns to rise, which left both the pin and dump switches off at once. Two hv inverters now drive the switches with sharp edges.

## pump, second design

Runs on the work tree before commits 3f32589 (notes 1 to 8), 38a20e1 (notes 9 to 10) and 6a2dc44 (notes 11 to 12).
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

## pump, third design

Runs on the work tree before commits 8949aeb (notes 1 to 8), 434fac7 (note 9) and 8949aeb (note 10).
- The gain near lock of 1.25 Icp came from top_up and bot_up. Both switches of a pair are off around the crossing, so these nodes take up the source current, and the drains of the large source and sink put about 0.1 pF on each. With the on switch's low conductance that charge came back over about 300 ps. A 200 ps pulse therefore delivered half its charge, and the loss shrank as the pulse grew. Cascodes (40 µm PMOS, 48 µm NMOS, gates from taps of the vcas divider) now keep those drains off top_up and bot_up, which leaves 34 fF on top_up. On the pump alone, the secant from a 180 ps to a 280 ps pulse fell from 1.25 to 1.08 Icp at typical.
- With the cascodes the top sources keep only 0.05 V at code 31 at the slow corner, and the bottom read 6.3 % high there, because the bottom copy (XMpcopy with the level diode XMlvl) no longer sat at the drain voltage of the reference. The copy now repeats the reference stack (cascode replica and switch replica XMpcrep), and code 31 reads within 0.7 %. A fixed pcasc cannot shield top_up at code 16 and keep the sources saturated at code 31 at slow.
- The NMOS switches take their gates from the 45 % taps of the second attempt, and the drive has 1.4 times the tail current with 1.4 times lower load resistors (57 ps instead of 71 ps).
- The first idle legs sat on the pins. A pin leg loaded its pin less once the other side had pulled idle_f low, so the later of two close detector outputs rose up to 4 ps late at slow. They moved to up2 and dn2. Separate idle_f nodes for up and dn removed the rest of this effect, but idle then led the switches by -10 ps at slow, so they were dropped.
- The detector's reset stack (XBP1 to XBP4) loads qbu and qbd differently depending on which slave set first, which made the later output up to 2 ps late at slow. The stack devices are now 2 µm instead of 4 µm, with XDR 8 µm instead of 8.6 µm. The pulse in lock is 204, 247 and 170 ps (typical, slow, fast), and the detector's own gain at ±10 ps fell from 1.12, 1.18 and 1.10 to 1.05, 1.09 and 1.03.
- Tried and dropped, each worse at slow: PMOS switches 1.5 times wider, 60 µm top cascodes, twice the tail current, and NMOS pass devices between the loads and the PMOS gates (high level held near vddhv less one threshold).
- The detector and pump gain error is now 6.99, 8.30 and 9.56 % (typical, slow, fast), from 26.1, 26.2 and 23.7 %. The drive takes 6.5 mW at typical instead of 4.8 mW, and idle leads the switches by 50, 30 and 50 ps instead of 140, 130 and 110 ps.
- The pump bench judged an output switch as conducting once its gate was within 0.3 V of its source. On the load taps the off NMOS sits near that level, so the rule read late and gave an idle lead of 30 ps at slow. The bench now reads each output switch's channel current against 1 µA, and idle then led the switches by only 20 ps at slow, at the limit. Two more inverters in each of the four delay chains (fourteen instead of twelve, idle still taken from the second) give 120, 100 and 106 ps (typical, slow, fast), with the window error at 10.5, 14.3 and 8.1 ps and the detector and pump gain error at 9.11 % at slow and 9.73 % at fast.
- In the clean-clone CI run of 8949aeb the on-time run of the pfd_pump bench found no initial operating point at typical (time step too small at node iref) once one pump half was held off through its 1 Ω and 1 TΩ pin resistors, so ontime_ps had no value. The bench now runs with gmin 1e-15, rshunt 1e10 and itl1 1000, as the other block benches do, and gives 199, 234 and 157 ps (typical, slow, fast) with every other figure unchanged.
- Open: the PMOS pair still has no make-before-break. At slow the output PMOS conducts only below about 1.0 V on its 1.93 V gate swing, and the PMOS half of a pulse gains 1.12 Icp near the lock width, against 1.02 for the NMOS half.

## cmfb start mode

Runs on the work tree before commit 3f32589.
- After power-up the CMFB's 1 µA tails took 1.7 to 2.8 µs to bring the output common mode to vrep. A start mode with a second amplifier on 20 µA tails now does it in 0.19 to 0.32 µs while pfd_en is low.
- Raising the CMFB's own tails to 20 µA in start mode kicked cmc by 18 mV and the output common mode by 55 mV when they fell back to 1 µA, because the mirror's gate charge flowed into cmc. Start mode now has its own amplifier, which a switch disconnects before its tails turn off.
- Sharing the sense divider, the start pair's channel charge at turn-off held the sampled amplifier's input 0.14 V high for 40 ns and moved cmc by 5 mV. The start amplifier has its own divider.
- With 10 to 20 µA tails the start loop rang at about 3 MHz with 50 to 90 mV overshoot, because the opamp's common-mode response has poles near 3 to 5 MHz. A 10 kΩ resistor under the hold capacitor, shorted in sampled mode, gives a zero near 5 MHz.
- With a 4 µm switch shorting that resistor the sampled common-mode step doubled (0.23 to 0.54 mV). The switch is now 40 µm (0.25 mV).
- With the start tails off, the start amplifier's nodes floated and the operating point failed. Pull-ups now park them at vddhv in sampled mode.
- The filter bench's operating point failed at fast, and at typical with hold high, once the cmfb changed. Its reference filter (a whole lpf_net around a 114 dB amplifier) went to NaN during gmin and source stepping. The reference is now R, C1 and C2 fed by copies of the pump sources with a 1 GΩ DC path, and the ring stand-in has self-heating off.
- Open: at slow with vrep forced to 1.25 V the start loop has 28° of phase margin and settles in 0.58 µs. The replica gives 1.42 V at that corner.

## Control logic

Runs on the work tree before commit 3f32589.
- The first reset test showed every output unknown. The testbench started rst_n low through its declaration, which gives no falling edge, so no asynchronous reset acted. The test now asserts reset after time zero, as the reset net does at power-up.
- At a hop, band, code and p changed one cycle before the PFD was disabled, so the pump ran for one cycle with the new band. They are now registered with the other control outputs and change on the same edge as hold, div_rst and pfd_en.
- The trim formula of the plan, code = round(A·N·512/(W·D)), had the window inverted. With the divider at 31 during the trim D grows as W·N, so the logic computes round(A·N·W/(512·D)).
- At the fast corner the slowest band sits 11 % above 2.0 GHz at zero control, and a 10 % limit on the kept band's error made every calibration at N = 16 fail. The limit is now 15 %, inside that corner's fine range of about ±17 %.

## Model

Runs on the work tree before commits 3f32589 (notes 1 to 4), 38a20e1 (notes 5 to 9) and 8949aeb (notes 10 to 12).
- A ring fit by a 2 ns triangle sweep of the control was 6 to 9 % off, because the ring follows its control with about 0.45 ns of lag. The fit uses a staircase of five levels, each held 1.8 ns.
- With the hold switch closed the filter's operating point did not converge at typical with gmin = 1e-15, nor at slow at all. The hold is raised inside the transient, and the switch resistance and output swing come from a ±300 µA ramp.
- Model phase errors came out in whole picoseconds under Verilator, because `$realtime` in always blocks is rounded to the time unit. All model time runs in femtoseconds.
- The model's first register write after reset was lost in the logic's reset synchroniser. The testbench waits 100 ns.
- The model bench stopped at the slow corner with two ring edges in band 1's window. The windows were sized from a frequency guess that the slow ring runs up to 30 % below. Each window is now sized for a ring 40 % slower than the guess.
- The longer band run then stopped with "timestep too small" in a VBIC device of the ring at a band change. The change fell a few femtoseconds off the 5 ps step and left a step of about 1e-22 s. Band changes are now placed on a 10 ps grid.
- The model settled more slowly than the transistor loop after a phase step (34.7 %), because its detector and pump gain was Icp. On transistors the pump loses more of a short pulse than of a long one, which gave 1.2 to 1.3 Icp near lock. The model bench now measures the charge per cycle against phase error, and the model carries it as a width-dependent loss on each side (26.5 % in an offline evaluation on the typical settling run).
- The model's single-pole opamp gave neither the wrong-way step through C2 nor the 370 MHz ringing after each pump pulse, because the loaded opamp keeps only 13° to 15° at its unity crossing. The filter model is now a two-pole opamp behind its output resistance and load, fitted at each corner to the measured response from pump current to control and summing node (within 0.07 Np rms). model_match stayed at 26.6 %, because the ring integrates the ringing to little area.
- In the typical settling run the pump delivered about 1.4 times the charge that the model's charge run measures for the same errors (48 against 34.4 fC at 284 ps). The real cmfb, a 100 ps time step and the loop's own error sequence each changed the charge run by under 0.5 %. With the pump currents scaled by 1.4 the gap fell to 8.6 % in the offline evaluation, so the difference lies in what only the loop bench has (the bias cell and tune_replica, the reference source and the feedback from cml2cmos).
- Every op of the model bench spent up to 1,000 direct Newton iterations before gmin stepping (itl1 = 1000), and a cold VBIC start rarely converges directly. The pump's twelve ops took 41 s of CPU at typical. With the default of 100 they take 14 s and give the same currents.
- A DC sweep over the pump codes, meant to start each code from the last, fell back to gmin stepping at every code and took longer than one op a code. The bench keeps one op a code.
- Band windows sized for a ring 30 % slower than the guess instead of 40 % moved the band frequencies by up to 0.07 % and flipped the trim code at N = 27 (typical) and N = 26 (slow). The windows stay as they were.

## Noise bench

Runs on the work tree before commits 3f32589 (notes 1 to 5), 8949aeb (note 6) and 434fac7 (notes 7 to 8).
- The first kick run fitted one drift polynomial over 60 ns. Self-heating drift is not polynomial, so the residual was 223 fs and the ISF came out two to three times high. Each kick's step is now fitted locally on the settled edges around it (6 fs residual).
- At slow a per-kick phase step of 1/50 cycle was cancelled by a 0.48 % period error, so all 25 kicks on a node landed within 0.03 cycle. The step is now 0.08 cycle, and a run whose phase gap exceeds 0.15 is repeated once on the measured period.
- Fit plateaus of 1 to 3 ns read Krel 25 % low and the supply sensitivity two to three times high at slow, because the steering needs about 4 ns to settle and self-heating about 5 ns. Plateaus are now 6 ns, read over their last 1.5 ns.
- Cold operating points at the bias points need gmin stepping (1,000 to 3,000 iterations), and one point of 16 failed when all ran in one process. Each point now runs in its own process with fallback option sets.
- Open, first attempt at the jitter row: the estimate is 6.23 ps at typical against 6 ps. The ring's bias and steering network adds about 200 Hz/√Hz of white frequency noise (5.75 ps of the total), against 1.2 ps for the whole ring in the budget. About 70 % of it at 1 MHz comes from the splitter and steering-tail transistors, a quarter from the PMOS turnarounds.
- A kick run at 160 or 130 steps a cycle moved the bias-network shares by up to a third and the jitter by 3 % against 200 steps, more than shifting every kick by 0.02 cycle did. The step stays at 200 a cycle, and 20 kicks a node replace 25.
- In the clean-clone CI run of 8949aeb the noise bench stopped at typical and slow with no pump current at code 16. ngspice's notes on gmin stepping, on the error stream, had landed inside the printed line of the current, because the log took both streams as they came. The error stream now goes after the output in every log the benches write.
- With the opamp and cmfb of the second closed-loop power-up attempt, the filter run's cold operating point with hold high and 10 µA of pump current failed at slow. The current is now swept up from zero with hold high, which converges at every corner and gives the same R (6.83 kΩ at slow).

## Logic flow

Runs on the work tree before commits b78225a (notes 1 to 3) and 38a20e1 (notes 4 to 5).
- Detailed routing of the control logic took 30 CPU-minutes, with 2,041 violations after the first pass and 881 after the third, nearly all on Metal2. Global routing had filled Metal2, which also carries the pin access, to 40 % and left Metal4 at 5 %. Adjustments of 0.75 on Metal2 and 0.5 on Metal3 move the vertical wires to Metal4, and detailed routing now takes 12 CPU-minutes.
- With the platform's routing tracks the router saw 1,390 distinct pin-access patterns. Tracks on the cell grid (0.48 µm across, 0.42 µm up) bring this to 91.
- Timing repair after global routing ran for six minutes on the failing sequencer path and gained 0.5 ns. The flow repairs timing once, after the clock tree, on the worst 5 % of endpoints. Placement stays timing driven, because without it the routed setup slack was 2.1 ns worse.
- Setup at the slow corner was -3.7 ns on the sequencer's end-of-window decision, about 45 cells deep from the edge synchronisers through the band error, the fine-range test and the trim D check to the state and table registers. The window count is now frozen when the window closes and judged over the next three reference cycles. The band error, the search comparison and D are registered in the first, the comparison with the best band and both fine-range tests in the second, and the decision is taken in the third. The trim divider also registers A·N before it starts. Routed setup slack is +0.64 ns at the slow corner, on the register read path from reg_addr to reg_rdata, and +1.1 ns between registers.
- With the cells abutting, pin access took about 85 s in global routing and again in detailed routing. One free site beside every cell in detailed placement cut it to 20 s. With the Metal2 adjustment also raised from 0.75 to 0.9, detailed routing finishes after four passes, and the flow takes about 8 minutes on two threads instead of 13.

## Closed loop, second round

Runs on the work tree before commits 3f32589 (notes 1 to 6), 38a20e1 (notes 7 to 10), b78225a (note 11), 8949aeb (notes 12 to 18) and 434fac7 (notes 19 to 20).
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
- Ten-cycle run, fifth attempt: at slow the run measured a pull-in, but the fitted preset was not the cause. hold fell at a fixed 600 ns with the filter output common mode 210 mV above vrep, and 80 ns later the common mode was at 0.003 V (vrep 1.344 V). The ring ran at 3.94 GHz at an undefined control, and the divider gave 7.1 and 3.55 ns feedback periods. At typical one 14.9 ns preset pulse left 74.9 of the 107.7 mV wanted. The run now waits for the common-mode settle, presets with a train of pulses of at most 3 ns, raises ring_en once the common mode has been back within 10 mV for 20 ns, and stops if it is more than 100 mV off.
- With the opamp and cmfb before the second closed-loop power-up attempt, hold falling at slow with the PFD disabled, the ring still and no pulse sent the common mode from 1.354 V to 0.003 V in 85 ns. The opamp inputs followed it down, and the loop bench's settling run showed the same. With the current opamp and cmfb it stayed within 40 mV at slow.
- The ring fit uses ideal bias currents and controls with the divider in reset. The whole deck ran 1.0 to 1.8 % slow of it, and the fit read 2.5 % high at fast. The run now reads the first feedback period after the release and trims C1 once, beyond 0.1 %. At fast this left -0.03 %.
- The filter output swings by up to 0.7 V during a trim train and settles in about 15 ns. A feedback edge taken 2 ns after the train placed the reference 460 ps off at fast, so the edge is now taken 15 ns after it.
- At the default tolerances the divider chain stops with a NaN 0.46 ns after leaving reset, even with the ring input still. It stayed with ideal bias currents, without the converter, with self-heating off everywhere, with gmin 1e-12, xmu 0.45, reltol 3e-4 or a 2 ns reset edge. Gear stopped at a pump pulse instead. The run stays on trap at reltol 1e-4 and trtol 1, about 500 to 600 steps a ns with the ring running, and took 46 to 62 minutes of CPU a corner in its development runs.
- ngspice here uses the sparse solver unless klu is given. KLU cut a test deck from 105 s to 72 s of CPU.
- ngspice's stop messages on the error stream split the rusage lines of a combined log, so the bench now writes the error stream to a file of its own.
- Ten-cycle run in the clean-clone CI run of 8949aeb. At typical the free-running ring was 2.24 % slow, the in-run trim moved the control by +79 mV, and every feedback period then held 31 output cycles while the phase error fell from 144 to 8 ps. The reference edge was placed from a feedback edge taken 15 ns after the trim, but the ring was still speeding up, so the first error was 144 ps instead of 200 to 300 ps and the bench stopped on its own check. At fast it was 183 ps, with 31 cycles in every period and the error falling to -51 ps. Open: the placement needs a later or a repeated timing of the feedback edge.
- At slow the ring ran steadily at 3.87 to 3.92 GHz while the divider gave 31 output cycles for six reference cycles and then 30, 23, 20, 17 and 18 with p held at 15, so the phase error ran from +264 ps to -1792 ps (count error 14). The divider bench at slow counts every N with an ideal sine input. Open: the cause (ring swing into the first div23 cell at slow, its bias or its modulus path) is not found.

## Closed loop, preset and common mode

Runs on the work tree before commits 38a20e1 (notes 1 to 8) and 8949aeb (notes 9 to 11).

- At slow and fast the C1 preset passes diverged. Each pass scaled the pulse by the ratio of wanted to reached control with no bound, so a reading near zero control scaled it by 50 and more. The trim is now a secant on the measured frequency error against the forced width, with the nominal slope after one check, at most 0.2 V of control per step and 0.5 V in all. The bench stops with the error, the reached control and the filter common mode when it cannot get within 0.1 %.
- The readings near zero control came from the filter, not from the ring fit. When hold fell at 0.6 µs the filter output common mode was 0.03 V at slow and 0.56 V at fast, against vrep 1.345 V and 1.484 V, and the forced pulse ran into its recovery. hold now stays high until the common mode has stayed within 10 mV of vrep for 30 ns, checked every 25 ns from 0.3 µs, and at most for the 1 µs of the sequencer's common-mode settle. It fell at 376 ns at typical and at 901 ns at fast.
- One long forced pulse puts 2·Icp·R, about 1.2 V, across the opamp outputs for its whole length. The rising output follows, but the falling one is held back by the fixed sinks, so the common mode rose by 0.3 V in 14 ns and rang below 1 V after the pulse. With a 21 ns pulse it fell into the opamp's stuck state near 0 V, and 1 mV of the 152 mV put on C1 was left. The preset charge now goes in as a train of pulses of at most 3 ns, 25 ns apart.
- Each extra preset pass repeated the power-up, 2 to 4 min of CPU. The run now stops in ngspice after each train, measures the frequency error from the phase-domain oscillator over 40 ns and adds a trimming train in the same transient, up to four times. Within 0.05 % it enables the PFD and runs on, so one transient holds the power-up, the preset and the loop. One trim was enough at typical and at fast.
- ngspice sets no breakpoints for a pulse source changed by alter. A reference placed that way had its edges up to 30 ps off, sampled between 100 ps steps, and the typical loop showed a 48 ps cycle-to-cycle phase jump and 27 mV of ripple. The reference now runs from 4 ns, and the bench moves the phase of the phase-domain divider through a source inside divider_phase_behav, with the PFD still off, so that a feedback edge falls 300 ps after a reference edge.
- At fast the phase error jumped by 12 ps every fourth reference cycle (phase_jump_ps 13.5). The cml2cmos output behind the phase-domain divider moved by up to 24 ps from edge to edge with the default truncation error limit and 100 ps steps, as a bench of the divider stand-in, cml2cmos and tspc_div2 alone showed (2.8 ps with 50 ps steps). The settling run now uses trtol = 1, which gives 1.9 ps there and 0.5 ps of phase jump in the loop at fast, for about 50 % more CPU in the settling run.
- At slow the filter common mode stalled near 0 V after power-up. While the outputs sat at the top, cmc wound up to 0.3 V above its settled value. The outputs then fell past vrep into the range where the opamp's NMOS input pair is off, and there every current in the output stage collapsed except the cmc sink. Each first-stage node now has a 10 µA bleed, so the output stage keeps pulling up when the pair is off. The cmc sinks are capped at 2.5 times their share by a copy of the sink bias, and the start amplifier's tails are 8 µA instead of 20 µA, which limits the wind-up. In the closed-loop power-up the common mode is now within 10 mV of vrep at 0.37 µs at fast, 0.47 µs at typical, 0.65 µs at slow-cold and 0.83 µs at slow, where it had stalled at slow and taken 0.85 µs at fast.
- The filter bench's power-up used an ideal vrep and ideal bias currents and passed at every corner while the closed loop failed. A second filter on its own ramped supplies inside the same deck stopped the operating-point search (NaN in an npn13G2 thermal node), so the closed-loop power-up has its own deck (filter_up) and row (cm_settle_loop).
- Closed-loop power-up, second attempt. At slow the start loop did not settle but oscillated at about 11 MHz, ±9 mV around vrep. The opamp's 150 kΩ load-gate resistors and the load gates put a common-mode pole near 7 MHz, and with the slow bias currents the start loop crossed near 10 MHz with almost no margin. The resistors are now 75 kΩ (gain 64.4 dB at slow, was 66.8), which leaves 56° at 7 MHz. The slew of cmc from ground then set the time. The 8 µA start tails moved it at 5 V/µs, and at slow the bias came up 150 ns after the supplies. The start tails are now 24 µA, the zero resistor under the hold capacitor is 12.5 kΩ to hold the overshoot, and the bias enable shifter's loads are 0.5/2 µm instead of 0.5/4 µm, which starts the bias about 30 ns sooner at slow. The common mode is within 5 mV of vrep at 0.37 µs at typical, 0.46 µs at slow and 0.28 µs at fast (0.41 µs slow-cold, 0.47 µs fast-hot at low supply).
- At slow the last 100 ns are a tail of about 10 mV after the common mode first reaches vrep. While the outputs sit at the top rail after power-up, the pump's common-mode loop saturates, and as it recovers over about 200 ns its keeper current flows through R into the outputs. The start loop follows it with a lag, because the opamp's common-mode response holds its bandwidth near 7 MHz.
- A 1/1 µm start kicker in the bias cell brought vrep 120 ns sooner at slow, but it lengthened the start-up at fast from 260 to 1,040 ns, so only the shifter change was kept. Precharging cmc before vrep arrived, with the start amplifier held off until then, let cmc overshoot by 0.26 V when the amplifier woke with the outputs still at the rail. The outputs then stuck near ground for 250 ns, so the precharge was dropped.

## Closed loop, slow preset and start of the step

Runs on the work tree before commit 8949aeb.
- At slow the C1 preset trims did not converge (-0.54 to +0.37 % over two runs). The reached control matched the fitted gain at every check, so the filter common mode was at fault. hold fell with cmfb in its start mode, because its mode input is pfd_en and the PFD stays off for the preset, a state the sequencer never enters. The common mode then rose 85 mV within 20 ns and fell to 0 V 75 ns later, also with no pulse. It stayed there for 0.2 µs and rang for another 0.3 µs, and C1 lost its charge meanwhile. In the settling run cmfb now takes its mode from its own input (cm_mode), raised as hold falls.
- With cmfb sampled, 3 ns forced pump pulses (2·Icp·R across the opamp outputs) still lifted the common mode about 30 mV each, and the swing that followed took the opamp inputs below 1.2 V and the outputs to 0 V. A pump pulse of width t also delivered the charge of about t - 0.32 ns at slow (3.9 mV on the control for 1 ns, 15.4 mV for 3 ns). The preset charge now comes from an ideal differential source of 25 µA into the summing nodes, in one pulse and single-pulse trims. One pulse and one trim leave -0.014, -0.005 and -0.017 % at slow, typical and fast.
- With the opamp's first-stage common-mode resistors at 150 kΩ, the sampled common mode at slow rang ±85 mV at 8.7 MHz through the whole run with cmc within ±3 mV (cm_err_mv -26 mV). With 75 kΩ it settles within 0.1 µs of hold and of the step (-2.6 mV).
- With hold falling as soon as the common mode settled, the step came 0.76 µs after power-up at typical and the loop's first cycles differed from the model. Steps 0.76, 0.86 and 1.02 µs after power-up gave step_match_pct of 28.8, 24.6 and 9.1 %, and the third-edge phase error rose from 65 to 121 ps (the model gives 143 ps). The settling run now looks at the common mode from 0.7 µs on, and forces one 2 ns pump pulse each way under hold as the gain trim does. Typical now gives 8.4 % and fast 8.4 %. The node still settling after 0.8 µs was not found.
- The preset window is 50 to 70 ns after the pulse instead of 60 to 100 ns. The model's block measurements and step run go in their own process from the start of the bench, so a corner takes 11 to 14 min of wall time instead of 21.

## Gain trim window

Runs on the work tree before commits 8949aeb (notes 1 to 2) and 434fac7 (note 3).
- The first trim-window run started the forced pump 0.6 µs after power-up and read a control step of 0.47 V instead of 0.75 V, 17 % asymmetric, with the common mode 183 mV off. At code 5 the pump's bottom mirror gate (about 10 pF of sink gates on 6 µA) takes 1.6 µs to charge from power-up, so the sinks were still off and the top sources drove the dump buffer to the rail. The sequencer sets code 5 when the band search starts, several microseconds before the trim, so the bench now starts the trim at 2 µs. The step is then 0.756 V with 0.005 % asymmetry at typical.
- At slow the common mode swung ±25 to 29 mV at every forced edge, because the start-mode common-mode loop rang at about 9 MHz. The opamp and cmfb changes of the second closed-loop power-up attempt (see Closed loop, preset and common mode) bring it to 9.5 mV at slow, 6.1 mV at typical and 6.0 mV at fast.
- In the clean-clone CI run of 8949aeb, with the third pump design, the common mode at slow reached 12.3 mV in the first forced stretch (6.8 mV typical, 6.4 mV fast) against the ±10 mV of trim_cm. It rises with the differential step (0 to 12 mV as the control goes from 0 to 0.36 V), because the opamp's outputs shift their common mode with a large differential swing, and the start-mode loop takes it back to zero within about 40 ns. The shift is the same in the up and the down window, so it cancels in D to first order. Open, first attempt.

## Static phase error bench

Runs on the work tree before commit 38a20e1.
- The first 30-sample run gave 3σ of 528 ps at typical, read as up and dn charge differing by 10 fC a pump event. Most of it came from the bench. Its 1 GΩ path across the integrator turned each sample's standing pump current (up to ±32 nA) into volts at the filter output, so several samples ran with the filter at a rail and the pump out of compliance. The path is now 1 MΩ (28 µs with C1). Thirty samples give -17 to +25 ps at 3σ, and the detector's own share is σ 5.8 ps.
- One sample in 30 found no operating point. The bench now has the pump bench's 10 GΩ shunt.

## Block bench run time

Runs on the work tree before commit 8949aeb.
- At the slow corner the divider bench stopped at 6.8 ns with a time step too small in the last cell (x3.xqq6) when its step limit went from a 24th to a 12th of the 6 GHz input period with reltol at its default. With reltol 1e-4 the run went through but rejected a sixth of its steps and saved nothing. At a 24th the default reltol gives the old figures at every corner, so reltol 1e-4 was dropped and the step limit kept.
- At an 18th of the input period the first feedback edge after power-up (N = 31) came two input cycles earlier than at a 24th. The first restart depends on the time step, so restart_cycles is compared only between runs with the same step.
- A 10 ns step limit in the temperature runs of the bias bench stopped the -40 °C start-up at 144 ns with a time step too small in xqcb. The bias bench keeps its 1 ns limit.
- A 25 ps step limit through the whole detector bench moved net_p50_ps by 2.1 ps and cin_ref_ff by 3.5 %. The small-error runs now keep the step under 5 ps only through the read cycle, using a breakpoint grid, and take 40 ps elsewhere.
- A 20 ps step limit in the converter bench moved rise_ps by 4.6 ps and delay_ps by 1.4 ps. The step now stays fine only in 0.8 ns windows over the timed edges.
- In the static phase error bench a 20 ps step moved pfd_offset_ps by 0.17 ps, against 0.04 ps between 10 ps and 5 ps runs. The 10 ps step stays, and only the idle first 3 ns were cut.

## Planted faults

Runs on the work tree before commit 01e3d26.
- A first circuit fault for the model halved the zero resistors. It moved no row, because the gain trim forces the pump through R alone and so measures R with the ring's gain: the code doubled and the bandwidth stayed at 9.1 MHz. The fault now drops the multiplier of C1, which the trim cannot see (peaking 4.15 dB at typical on the schematic).

## Filter common mode in the sequencer's own sequences
Figures in this section come from `signoff sim` and hand runs of the benches named, on the work tree of 2026-12-21 between 11:00 and 13:35 UTC (schematic), unless the clean-clone CI run of 6cfae1b is named.
- The ten-cycle run at slow stopped with the filter in a second stable state. A forced dn train with hold open and the cmfb in start mode, a state the sequencer never enters, lifted the output common mode by 167 mV. The outputs and the summing nodes then fell together until the opamp's NMOS input pair turned off, the outputs latched near 0 V and the ring lost its steering drive. What read as a divider miscount was the filter.
- The cm_trains deck (bias cell, tune_replica, pfd, pump, opamp, lpf_net, cmfb and a copy of the ring's control input) runs the sequencer's trim windows, four lock entries at ±8 % and ±5 % of frequency error, four hops from lock and the release from either rail. Its first run at slow, on the circuit as it stood, showed the output common mode rising by 262 mV at every lock entry. The parked start amplifier woke with its mirror off and pulled cmc down by 0.25 V in about 15 ns. The start amplifier now keeps running in sampled mode, and only its output switch opens.
- In the same run, released from vddhv, the outputs fell to near 0 V (common mode -1.29 V) with the summing nodes at 0.29 V and the tail node at 0 V. This is the second stable state. The opamp now has a tail clamp (XM19 and XM20 on a divider at 0.45 vddhv), which takes the tail current when the summing nodes fall, so the output common mode can no longer run away with the input common mode. From either rail the common mode is back within 5 mV in 0.38 and 0.32 µs at slow.
- Open, attempts 1 and 2, best 183.7 mV at slow: cm_trains_cm. The largest excursions are glitches of +170 and -110 mV lasting about 1 ns at every hold edge, with the outputs and the summing nodes moving together in step with the hold switch drive and the mode switch. Dummy switches on the opamp outputs (XM17 and XM18 in lpf_net) cut the level that follows from +52 to +36 mV. The hops reach +145 and -89 mV.
- Open, attempts 1 and 2, best -19 mV at slow: cm_trains_range. The summing nodes dip to 1.21 V in those glitches, while the clamp already lowers the pair's gain by 10 % at 1.229 V. The pair needs 0.97 V of gate-source voltage at slow, which leaves 0.37 V of headroom below vrep (1.344 V).
- The cm_trains lock entries keep the full frequency offset on the feedback until one cycle has slipped (0.10 µs at 8 %, 0.16 µs at 5 %), so the differential control reaches ±1.0 to ±1.15 V. A real pull-in moves it less, so these entries are a stress case.
- The deck takes 16 to 17 minutes of CPU at slow, most of it in the active PFD cycles (about 2.5 s each).
- Open: in the clean-clone CI run of 6cfae1b the deck stopped at fast at 2.674 µs with a time step too small in an npn13G2 of the copy of the ring's control input (xqt2), so the three rows have no value at fast.

## Filter phase margin
Figures in this section come from `signoff sim` and hand runs of the benches named, on the work tree of 2026-12-21 between 11:00 and 13:35 UTC (schematic), unless the clean-clone CI run of 6cfae1b is named.
- The filter rang at about 400 MHz after every pump pulse while the filter bench read 61 to 67° of loop margin. That figure came from one voltage injection at the opamp outputs, where the opamp's output resistance (420 to 460 Ω) is of the same size as its load near the crossing, so the ratio read high. The model note's 13 to 15° was the phase of the output over the error in the closed filter, which carries the feedforward through C2, and is not a loop margin either. Double injection at the opamp outputs gives 41.1° at 308 MHz at typical, 45.1° at slow and 37.5° at fast on the old compensation, and breaking the loop at the opamp inputs gives the same. The fitted model's own loop gain agrees within 2.1°.
- The wrong-way step after each pulse is the pump charge lifting the summing node, carried to the outputs through C2, which the opamp's output resistance holds too weakly for the first nanosecond.
- Attempts at the pulse margin row (equivalent margin from the overshoot and decay after one 200 ps pulse at code 12), at fast unless noted: a nulling resistor alone from 400 Ω to 1.6 kΩ with 0.24 pF (best 48° of loop margin at typical), 0.36 pF with 1.2 kΩ (43.6°), 0.44 pF with 1.4 kΩ (44.5°, a second mode near 600 MHz), 0.6 pF from each output to ground (33°), a differential capacitor across the inputs (about 5° more, GBW lower), 0.44 pF with 810 Ω (52.6°, GBW 182 MHz at slow), 0.36 pF with 810 Ω (41.6° with the lpf_net dummies, GBW 184.8 MHz at slow). The Miller capacitors are now 0.30 pF with 810 Ω, the largest that keeps the 200 MHz GBW row at slow (204 MHz), which gives 39.5° at typical, 43.4° at slow and 35.6° at fast. Open: the pulse margin needs more transconductance in the output devices against their gate and output capacitance.
- With the bias cell in the filter bench, the operating point with hold closed does not converge at fast, so hold closes at 10 ns inside the transient.
- cm_settle at slow is 0.53 µs with the bias cell in the bench. The bias cell's mirror gate stays off until about 100 ns and its outputs settle by 300 to 400 ns, while the output common mode rises to +860 mV at 150 ns. The same bench fed an ideal bias current reads 0.40 µs. Open: in the sequencer the bias step comes first, but the row counts from the supply ramp.

## Pump code change
Figures in this section come from `signoff sim` and hand runs of the benches named, on the work tree of 2026-12-21 between 11:00 and 13:35 UTC (schematic), unless the clean-clone CI run of 6cfae1b is named.
- A code change took about 300 ns to settle within 2 % at typical, because the DAC current of code × 1.25 µA also recharged psum (about 5 pF) and nbias (about 20 pF), while the sequencer enables the PFD 64 ns after a calibration and 8 ns after a hop. At 32 ns after a step from 5 to 12 the top and bottom carried 62.9 and 34.6 µA against 74.9 and 73.1 µA final. The DAC moved to the output side: the gate lines carry a fixed 25 µA at every code, and each side has 31 units of 6.25 µA whose cascode pairs steer them to the output switches or to the dump node. The gates never move, and a code step settles in 1.6 to 7.0 ns at typical and fast and 25.4 ns at slow (clean-clone CI run of 6cfae1b).
- The first output-side version left the top sources only 0.13 V under 1.3 µm unit cascodes, and the units ran 1 to 3 % high. Since every unit's current passes the dump node, 2 to 4 µA of top and bottom difference held the dump 52 mV above vrep, and the top charge at code 5 was 3.9 % off. Unit cascodes of 2.6 µm from one common finger give 1.0 %.
- At slow and cold the charge was 6.3 % off. The dump sat 81 mV above vrep (6.7 µA of unit mismatch into a 20 µA buffer), so top_up moved at every pulse. The dump buffer now runs 80 µA, pcasc sits at 0.50 vddhv and the top line drivers are transmission gates, which gives 0.91 %.
- The detector and pump gain error reached 12.5 % at typical, because single-finger unit cascodes doubled the drain capacitance on top_up and more charge was shared at each crossing. Two-finger units with a shared drain give 9.51 %.
- Attempts at the hop settling (against the hop hold): 3.6 ns at typical and 25.4 ns at slow and cold with the first output-side version, separate dividers for the cascode lines of the off units (83 ns, reverted), 4.8 pF on pcasc and ncasc (10.9 ns, reverted), and the final design with 2.7 pF (7.0 ns at typical, 10.3 ns at slow and cold, on the step from 31 to 1, top side). The sequencer's hop hold is now two reference cycles (16 ns).

## Sequencer retries
The logic bench and the unit tests ran on the work tree of 2026-12-21 at 11:08 UTC (RTL and model).
- The sequencer retried after a slip or a lock time-out with the PFD off for one cycle, so the cmfb start mode had no time to bring the common mode back. The PFD now stays off with hold high for RETRY_HOLD = 63 cycles (504 ns) before each retry, and a hop requested during that hold waits a whole hold.
- The logic bench's hops case checked nothing when it hopped back and forth on stored codes. Its wait for lock came straight after the hop write and read the previous setting's lock, met after 4 ns. Each hop now waits for locked to fall before it waits for lock.

## Bias cell in every bench
Figures in this section come from `signoff sim` and hand runs of the benches named, on the work tree of 2026-12-21 between 11:00 and 13:35 UTC (schematic), unless the clean-clone CI run of 6cfae1b is named.
- The bias bench stopped at fast, hot and low supply with a time step too small at 2.01 µs, reported in the core's xq1. The core was steady then. At the rising edge of ring_en the dump switches opened about 0.4 ns before the series switches closed, so ring_p and ring_f were left on the cascode drains alone and ring_p rose from 0.79 to 1.40 V within 0.7 ns. The dump switches now take the NAND of ring_go and ring_on, which makes the switching make-before-break on both edges, and ring_p peaks at 0.88 V.
- With the bias cell in the vco deck and the old 0.2 ns div23 supply ramp, 3 of 14 runs stopped at about 0.17 ns. The div23 tails were already biased by the bias cell, so the ramp turned them on while the supply was still rising. A 0.4 ns ramp with a corner every 2 ps passes at every corner. It limits the step rather than removing the cause. div23 powered from the start failed its operating point at slow and fast. The vco bench now takes 7 to 9 minutes of CPU a corner, against 3.
- The divider bench at slow with the bias cell missed by one count (N = 31 counted 32, N = 17 counted 18), because the chain current rose from 4.9 to 8.8 mA while the bias cell came up. Reset is now held until 500 ns.
- The model bench's divider and charge decks failed their operating points at gmin 1e-15 with the bias cell in them. They now take .nodeset values from the replica's operating point, use the default gmin and retry two more option sets.
- clkout with the bias cell gets 14.1 µA at slow and cold and 23.9 µA at slow. The output at slow and cold stayed low, so the bias current was not the cause there.
- The bias cell's outputs measured in the bias bench, each into a copy of its consumer's input device: PTAT 20.0 µA at typical, 23.9 at slow, 17.3 at fast, 14.1 at slow and cold, 29.4 at fast, hot and low supply. The flat outputs stay within 18.0 to 22.3 µA.

## Ten-cycle run, fifth attempt
Figures in this section come from `signoff sim` and hand runs of the benches named, on the work tree of 2026-12-21 between 11:00 and 13:35 UTC (schematic), unless the clean-clone CI run of 6cfae1b is named.
- The ring never started and the run ended in a NaN at release. The script moved pulse sources with alter, and ngspice sets no breakpoint for a pulse delay changed after time zero. With the ring still the steps were 0.6 to 0.7 ns, so the 40 ps kick fell between time points and the release edge fell inside one step. The ring start sources now have fixed times in the deck.
- The release NaN is still not explained. With the ring running and 4 to 20 ps steps the whole deck ends in a NaN 0.5 to 0.8 ns after release at reltol 1e-3 and 3e-4, and gear at 1e-3 stops 2 ns after the kick. The divider alone stops 0.85 ns after release at slow. Self-heating off, KLU, gmin 1e-12, abstol, vntol, itl4 and xmu do not move the failing time point, and resistors from the clock-pair collectors to the tail move it unpredictably (100 kΩ and 1 MΩ pass, 300 kΩ fails). The run stays at reltol 1e-4.
- The run no longer presets C1. Hold stays high through the ring start and the free-running measurement, the reference period is set from the free-running feedback period at zero differential control, and hold falls and pfd_en rises together 2 ns before the target feedback edge, as the sequencer's lock step does. With the reference at exactly the free-running period the sign row failed at typical, because the control returns to zero by design and ended 4.4 mV low in the undershoot. The reference now runs 0.25 % faster than the free-running ring.
- The band comes from a table per corner. Its free-running ring is 4.3 % slow at typical and 5.8 % slow at fast, so the reference of the ten-cycle run is 119.9 MHz at typical and 118.1 MHz at fast, not 125 MHz.

## clkout at slow and cold
Figures in this section come from `signoff sim` and hand runs of the benches named, on the work tree of 2026-12-21 between 11:00 and 13:35 UTC (schematic), unless the clean-clone CI run of 6cfae1b is named.
- At slow the front end did not follow 4.48 GHz. The coupled gate swing was 0.26 V at slow and cold and the first inverters gained about 1.7, so clkp sat at 0.03 to 0.43 V and clkn at 0.66 to 1.08 V, held apart by the keepers. A bipolar preamplifier (320 µA pair, 2.8 kΩ loads), 320 µA output followers and a third inverter pair now follow 4.48 GHz at slow (53.3 %). The buffer takes 6.5 mW at typical, over the 5 mW budget for clkout and cml2cmos together.
- Follower tails of Nx = 24 stopped the transient at 15 to 18 ps, also with selft = 0. The kit's npn13G2 is valid only for Nx 1 to 10, so larger tails are parallel Nx = 8 devices.
- After the front-end change the enable test at slow gave a 71 ps pulse. enableb dipped by up to 0.5 V at each sampling edge and was still recovering when the latch opened. The second flop's output stage is now clocked two inverters later, and the shortest pulse at slow is 144 ps.
- Open, seven attempts, best 47.6 % in the 6 to 8 ns window with no settled output: at slow and cold each CMOS stage takes 45 to 60 ps with 55 to 100 ps edges against a 129 ps half period, midn swings only 0.13 to 0.84 V and each stage stretches the pulse a little more (34 ps over six stages) until the NAND stops switching. The attempts were the real bias current, Nx = 16 followers, small first inverters, three follower units, larger preamplifier loads, a smaller second stage, a passive duty feedback from pre2 (stuck low), and no keepers or a stronger third stage (stuck high).

## pfd at slow and cold
Figures in this section come from `signoff sim` and hand runs of the benches named, on the work tree of 2026-12-21 between 11:00 and 13:35 UTC (schematic), unless the clean-clone CI run of 6cfae1b is named.
- The reset pulse was 256 ps at slow and cold and 170 ps at fast. A 7 µm reset resistor (about 3.9 kΩ) gives 159 to 241 ps over every corner and crossing, and the ±7 ns lead holds at slow (6.989 ns).

## Model and loop benches on the bias cell
Figures in this section come from `signoff sim` and hand runs of the benches named, on the work tree of 2026-12-21 between 11:00 and 13:35 UTC (schematic), unless the clean-clone CI run of 6cfae1b is named.
- The model bench's divider deck at fast found no operating point with the bias cell in it (NaN in the npn13G2 self-heating at xbias.xq1 with every option set), so the bench gave no figures at fast. The chain and converter now have their own rails, ramped over 5 ns, while the bias cell starts from its operating point. Reset is released at 9 ns, which keeps its phase against the input. Divider and converter delays move by under 2 ps at typical.
- The loop bench's ring fit at fast stopped with the same NaN in band 7, so every fast loop row was lost. The ring, divider and clkout rails now ramp over 2 ns, and the kick follows the ramp.
- The noise bench spent about 7 minutes of its first run with the bias cell on filter operating points that failed before the option set that converges was tried. The bench now tries that set first. In the clean-clone CI run of 6cfae1b it took 6.3 to 7.7 minutes of CPU a corner.
- Open, first attempt: the model's bandwidth at slow is 10.13 and 10.26 MHz at N = 16 and 31 against at most 10. The trim sets a loop gain of 1.01 to 1.03 from forced currents, while the detector and pump deliver 1.36 Icp over ±20 ps and 1.17 Icp over ±100 ps at slow (1.19 and 1.11 at fast), which the trim cannot see. With a linear detector and pump the model gives 7.26 and 7.36 MHz. At slow the -2000 ps cycle also carries -181.1 fC against +185.9 fC at +2000 ps. The circuit mechanism of the extra charge at small phase errors is not found yet. It rose with the output-side DAC and the shorter PFD reset pulse.
