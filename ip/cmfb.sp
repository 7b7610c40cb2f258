.subckt cmfb outp outn vrep idle cmc ibias vdd vddhv vss

* SENSE DIVIDER
XR1 outp sense vss rppd w=0.5u l=460u b=0 m=1                  $ 240 kohm, loads each output by about 1 %
XR2 outn sense vss rppd w=0.5u l=460u b=0 m=1                  $ matches XR1

* BIAS
XM1 ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=20       $ twenty units, so each tail takes 1 uA

* ERROR AMPLIFIER
* Two tails with the degeneration resistor between the sources leave no DC drop under the pair.
XM2 srcs ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1         $ 1 uA tail, low enough that drain-voltage mismatch adds little offset
XM3 srcr ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1         $ matches XM2
XM4 mirror sense srcs vss sg13_hv_nmos w=4u l=4u ng=1 m=1      $ long against offset from the unequal drain voltages
XM5 error vrep srcr vss sg13_hv_nmos w=4u l=4u ng=1 m=1        $ matches XM4
XR3 srcs srcr vss rppd w=0.5u l=192u b=0 m=1                   $ 100 kohm, gm near 10 uS for a CM loop near 1 MHz
XM6 mirror mirror vddhv vddhv sg13_hv_pmos w=2u l=2u ng=1 m=1  $ long mirror for matching at 1 uA
XM7 error mirror vddhv vddhv sg13_hv_pmos w=2u l=2u ng=1 m=1   $ matches XM6

* SWITCH DRIVE
XM8 idleb idle vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1    $ small load on the pump's idle output
XM9 idleb idle vddhv vddhv sg13_hv_pmos w=1u l=0.45u ng=1 m=1  $ same
XM10 idlebuf idleb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1    $ second phase for the NMOS switch
XM11 idlebuf idleb vddhv vddhv sg13_hv_pmos w=1u l=0.45u ng=1 m=1  $ same

* SAMPLING SWITCH
* Half-size dummies on the cmc side, clocked in antiphase, take back most of the channel charge.
XM12 error idlebuf cmc vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ small channel charge, on-resistance is not critical
XM13 error idleb cmc vddhv sg13_hv_pmos w=1u l=0.45u ng=1 m=1       $ closes the gap near the top of the cmc range
XM14 cmc idleb cmc vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1         $ dummy for XM12
XM15 cmc idlebuf cmc vddhv sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1     $ dummy for XM13

* HOLD CAPACITOR
XC1 cmc vss cap_cmim w=46.9u l=46.9u m=1                       $ 3.3 pF, sized with XR3 for the loop bandwidth and the charge step

* WIRING
cwsense sense vss 4f
cwerror error vss 3f
cwidleb idleb vss 3f
cwidlebuf idlebuf vss 3f
.ends cmfb
