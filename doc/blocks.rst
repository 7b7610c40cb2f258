Blocks
======

Each leaf block is one subcircuit in one file under ``ip/``. ``ip/hoatileclock.sp`` and ``ip/divider.sp``
only connect leaves. Every bias input takes 20 µA sourced into the pin by the bias block and ends in the
block's own diode. Inputs from the 1.2 V domain into a 2.5 V block pass a level shifter inside that block.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Supplies, devices
   * - pfd
     - ref fb en frc_up frc_dn up upb dn dnb vdd vss
     - 1.2 V, sg13_lv
   * - pump
     - up upb dn dnb code0 code1 code2 code3 code4 iref vrep idle outp outn vdd vddhv vss
     - 2.5 V with 1.2 V inputs, sg13_hv and sg13_lv
   * - opamp
     - inp inn outp outn cmc ibias vddhv vss
     - 2.5 V, sg13_hv
   * - lpf_net
     - inp inn outp outn hold vdd vddhv vss
     - rppd, cap_cmim, sg13_hv switches
   * - cmfb
     - outp outn vrep idle cmc ibias vdd vddhv vss
     - 2.5 V, sg13_hv, cap_cmim
   * - tune_replica
     - ibias vrep vddhv vss
     - 2.5 V, npn13G2, sg13_hv_pmos
   * - ring
     - ctlp ctln band0 band1 band2 band3 iptat iflat oscp oscn vdd vddhv vss
     - 2.5 V, npn13G2, rppd, cap_cmim, sg13_hv_pmos mirrors, sg13_lv band switches
   * - div23
     - inp inn mip min p rst outp outn mop mon ibias vdd vddhv vss
     - 2.5 V, npn13G2 CML, sg13_hv tails and shifters
   * - cml2cmos
     - inp inn ibias out vdd vddhv vss
     - npn13G2 and sg13_lv
   * - clkout
     - inp inn en ibias clk_out vdd vddhv vss
     - npn13G2 and sg13_lv
   * - tspc_div2
     - clk rst_n q qb vdd vss
     - 1.2 V, sg13_lv
   * - bias
     - en ib_ring if_ring if_rep if_pump ib_opamp ib_cmfb ib_div0 ib_div1 ib_div2 ib_div3 ib_c2c ib_clk vdd
       vddhv vss
     - 2.5 V, npn13G2 ΔVBE core, rppd

Three ports differ from the first plan. The ring has two bias inputs, because its stage tails take the PTAT
current (iptat) and its steering pairs the temperature-flat one (iflat). div23 and the divider chain have a
reset input (rst), so that a hop can restart the divider on a reference edge. The bias block has one named
output for each consumer, and outputs named ``if_`` are temperature-flat while ``ib_`` outputs are PTAT.

Notes
-----

- The ring stage is a signal pair and a cross-coupled pair on shared rppd loads. A fixed PTAT share of about
  0.7 mA runs the signal pair, and a further 0.48 mA is split between the two pairs by a degenerated npn
  steering pair (7.4 kΩ, two 200 µA flat tails) through sg13_hv_pmos mirrors and a translinear splitter. The
  steering pair is not stacked under the stage, so its common mode is free and set by vrep. Each ring node
  carries four binary cmim units of 9 fF switched by sg13_lv NMOS from the band bits. Band 0 is the fastest.
- tune_replica puts vrep one steering VBE above a 0.65 V rppd drop, so it tracks the steering pair.
- The pump steers 6.25 µA units (codes 1 to 31) between the outputs and a dump path. Its sources and sinks
  sit behind cascodes, so the switch nodes carry little capacitance, and a thin-oxide steering shifter with
  rppd loads drives the switches behind a matched delay. The NMOS switches take their gates from taps of the
  loads, so their pair crosses where both conduct. Its common-mode loop drives 2.5 µA keepers on each output,
  not the main sources, because the main sources only reach the outputs during pulses.
- The opamp is a two-stage Miller amplifier with an NMOS input pair. cmc gates part of the output sinks, and
  a higher cmc lowers the output common mode.
- lpf_net is R, then C1, from each input to the output of the same name, with C2 across both. The hold
  switch is a transmission gate across C1 on the output side.
- cmfb senses the output common mode on two 240 kΩ rppd resistors, compares it with vrep in an NMOS pair and
  drives the 3.3 pF hold capacitor on cmc through a transmission gate with half-size dummies, closed while
  idle is high.
- div23 is a CML 2/3 cell with single-ended ECL gating against a mid-swing reference, so no gate needs a third
  stacked level. Reset takes each latch's tail current through an NMOS switch and forces a known state, and
  the release is retimed by two latches on the cell's own input clock. The p bit is captured at the end of
  each division cycle. The chain's feedback edge is the last cell's falling output, eight input cycles after
  the end of a division cycle, so its delay is the same for every N.
- cml2cmos divides each input by 0.42 on compensated rppd dividers, so no sg13_lv gate sees more than
  1.1 V, then runs an sg13_lv pair on an npn tail and a symmetrical OTA stage into three inverters.
- clkout couples the ring through npn followers and 216 fF cmim capacitors into self-biased sg13_lv
  inverters. en is retimed by two TSPC flops and a latch that is open only while the clock is low.
  clk_out is sized for a load of 150 fF, and the output and power figures hold at that load.
- The PFD is a static three-state detector. An RC sets most of the reset delay, and a rise-only delay chain
  takes the gate part out of the output pulse, so the pulse follows the RC over the corners.
- The bias core is a ΔVBE cell with an 8:1 emitter ratio. A VBE/R leg is added to one PTAT unit for the
  flat outputs. A start-up leg pulls the mirror and cascode gates low until the core runs, and then draws
  nothing.
