.subckt cml2cmos inp inn ibias out vdd vddhv vss

* INPUT DIVIDERS
* The CML levels sit near vddhv, so each input is scaled by 0.42 before it reaches an sg13_lv gate (1.10 V at 2.625 V).
* The capacitors keep the division ratio up to the edge rate, which the resistors alone would not.
XR1 inp gp vss rppd w=0.5u l=112u b=0 m=1  $ 58 kohm top, 25 uA at most from the divider output
XR2 gp vss vss rppd w=0.5u l=81u b=0 m=1  $ 42 kohm bottom, sets the 0.42 ratio
XC1 inp gp cap_cmim w=5u l=5u m=1  $ 37 fF across the top resistor
XC2 gp vss cap_cmim w=5.6u l=5.6u m=1  $ with the pair gate, 58/42 of the top capacitor
XR3 inn gn vss rppd w=0.5u l=112u b=0 m=1  $ same as the inp side
XR4 gn vss vss rppd w=0.5u l=81u b=0 m=1  $ same as the inp side
XC3 inn gn cap_cmim w=5u l=5u m=1  $ same as the inp side
XC4 gn vss cap_cmim w=5.6u l=5.6u m=1  $ same as the inp side

* BIAS
* Self-heating is off in both devices. They dissipate under 0.1 mW, and at slow and cold the tail sits
* in soft saturation, where the thermal node stopped a transient with a time step too small.
XQ1 ibias ibias vss vss npn13G2 Nx=1 selft=0  $ terminates the 20 uA PTAT input
XQ2 tail ibias vss vss npn13G2 Nx=4 selft=0  $ 80 uA tail, four times the input

* INPUT PAIR
XM1 dp gp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ steers the whole tail with 0.13 V of input
XM2 dn gn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ steers the whole tail with 0.13 V of input
XM3 dp dp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ diode load, low swing keeps the pair fast
XM4 dn dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ diode load, low swing keeps the pair fast

* SINGLE-ENDED OUTPUT
XM5 pre dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ 1:1 copy of the inn branch pulls up
XM6 fold dp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ 1:1 copy of the inp branch
XM7 fold fold vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ diode of the pull-down mirror
XM8 pre fold vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ 1:1 copy pulls down

* OUTPUT INVERTERS
XM9 s1 pre vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ light load on the slow node
XM10 s1 pre vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ light load on the slow node
XM11 s2 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ fan-out of about three
XM12 s2 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ fan-out of about three
XM13 out s2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1  $ PFD and TSPC clock inputs with wire, near 15 fF
XM14 out s2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1  $ PFD and TSPC clock inputs with wire, near 15 fF

* WIRES
cwgp gp 0 1f
cwgn gn 0 1f
cwtail tail 0 1f
cwdp dp 0 1f
cwdn dn 0 1f
cwfold fold 0 0.5f
cwpre pre 0 0.5f
cwout out 0 7f
.ends
