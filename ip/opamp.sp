.subckt opamp inp inn outp outn cmc ibias vddhv vss

* BIAS
XM1 ibias ibias vss vss sg13_hv_nmos w=8u l=1u ng=1 m=1        $ one tail unit, Vov near 0.17 V at 20 uA

* INPUT PAIR
* The gate on inp drives the outn half so that the outputs follow -A (inp - inn).
XM2 tail ibias vss vss sg13_hv_nmos w=8u l=1u ng=1 m=10        $ 200 uA tail, keeps 0.1 V margin at 1.2 V input CM
XM3 firstn inp tail vss sg13_hv_nmos w=40u l=1u ng=4 m=1       $ twice minimum length for flicker, gm near 1.2 mS
XM4 firstp inn tail vss sg13_hv_nmos w=40u l=1u ng=4 m=1       $ matches XM3

* START-UP BLEED
* The bleeds keep the loads, the output devices and the sinks on when the input common mode
* falls below the range of the pair. The outputs then climb back at one fifth of the output
* current instead of staying near ground for microseconds.
XM15 firstn ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1       $ 10 uA, half a tail unit
XM16 firstp ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1       $ matches XM15

* FIRST STAGE LOADS
* The load gates sit at the midpoint of two large resistors, which fixes the first-stage
* common mode locally while the differential gain stays high.
XM5 firstn loadcm vddhv vddhv sg13_hv_pmos w=48u l=0.45u ng=6 m=1   $ 100 uA, one fifth of the output device it sets
XM6 firstp loadcm vddhv vddhv sg13_hv_pmos w=48u l=0.45u ng=6 m=1   $ matches XM5
* The resistors and the load gates form a common-mode pole. At 150 kohm it sat near 7 MHz and
* the cmfb start loop oscillated at 11 MHz at the slow corner, so they are 75 kohm.
XR1 firstn loadcm vss rppd w=0.5u l=145u b=0 m=1               $ 75 kohm, costs about 2.5 dB of gain
XR2 firstp loadcm vss rppd w=0.5u l=145u b=0 m=1               $ matches XR1

* OUTPUT STAGE
XM7 outn firstn vddhv vddhv sg13_hv_pmos w=48u l=0.45u ng=6 m=5    $ 500 uA, wide enough to stay saturated at 0.34 V Vsd, the top of the swing
XM8 outp firstp vddhv vddhv sg13_hv_pmos w=48u l=0.45u ng=6 m=5    $ matches XM7
XM9 outn sinkbias vss vss sg13_hv_nmos w=8u l=1u ng=1 m=20     $ 400 uA, four fifths of the output current
XM10 outp sinkbias vss vss sg13_hv_nmos w=8u l=1u ng=1 m=20    $ matches XM9

* SINK BIAS
* The fixed sinks copy the first-stage load current rather than ibias. They then track the
* output devices over process, and they turn off with the input pair, which removes a stuck
* state with both outputs low when hold ties the outputs to the inputs through R.
XM13 sinkbias loadcm vddhv vddhv sg13_hv_pmos w=9.6u l=0.45u ng=1 m=1   $ one twentieth of XM7, 20 uA
XM14 sinkbias sinkbias vss vss sg13_hv_nmos w=8u l=1u ng=1 m=1          $ unit of the sinks

* COMMON-MODE CONTROL
* cmc sets the last fifth of the sink current, so a higher cmc lowers the output common mode.
* XM17 and XM18 copy the sink bias and cap that share at 2.5 times its nominal value. A cmc
* that overshoots at power-up then pulls the outputs down at a bounded rate, and the cap falls
* with the first-stage current when the input pair starves.
XM11 outn cmc limitn vss sg13_hv_nmos w=6u l=2u ng=1 m=1       $ 100 uA at cmc near 1.5 V, which leaves the cmfb amplifier its headroom
XM12 outp cmc limitp vss sg13_hv_nmos w=6u l=2u ng=1 m=1       $ matches XM11
XM17 limitn sinkbias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=25   $ caps XM11 at 2.5 times its share
XM18 limitp sinkbias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=25   $ matches XM17

* MILLER COMPENSATION
XC1 outn compn cap_cmim w=12.5u l=12.5u m=1                    $ 0.24 pF sets the unity-gain frequency
XC2 outp compp cap_cmim w=12.5u l=12.5u m=1                     $ matches XC1
XR3 compn firstn vss rppd w=2u l=3u b=0 m=1                    $ 400 ohm moves the zero into the left half plane
XR4 compp firstp vss rppd w=2u l=3u b=0 m=1                    $ matches XR3

* WIRING
cwfirstn firstn vss 5f
cwfirstp firstp vss 5f
cwtail tail vss 3f
cwloadcm loadcm vss 3f
cwoutp outp vss 12f
cwoutn outn vss 12f
cwcmc cmc vss 6f
cwsinkbias sinkbias vss 4f
cwlimitn limitn vss 2f
cwlimitp limitp vss 2f
.ends opamp
