.subckt pump up upb dn dnb code0 code1 code2 code3 code4 iref vrep idle outp outn vdd vddhv vss

* REFERENCE AND DAC
* One unit is 2u/4u and carries iref/16 = 1.25 uA. The DAC sums code x 1.25 uA into a PMOS
* diode, and the output sources copy it five times, so one code step is 6.25 uA a side.
XMref iref iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=16              $ 16 units take the 20 uA reference
XMdac0 dac0 iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1               $ LSB, one unit, long for matching
XMdac1 dac1 iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=2               $ binary weight 2
XMdac2 dac2 iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=4               $ binary weight 4
XMdac3 dac3 iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=8               $ binary weight 8
XMdac4 dac4 iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=16              $ binary weight 16
XMsel0 psum code_hv0 dac0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ at most 1.25 uA, small drop
XMsel1 psum code_hv1 dac1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ at most 2.5 uA
XMsel2 psum code_hv2 dac2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ at most 5 uA
XMsel3 psum code_hv3 dac3 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1       $ at most 10 uA
XMsel4 psum code_hv4 dac4 vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1       $ at most 20 uA
XMpref psum psum vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 m=4           $ a fifth of the top source
XMpcopy nbias psum vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 m=4         $ equal to the diode, feeds the bottom mirror
XMnref nbias nbias vss vss sg13_hv_nmos w=4u l=4u ng=1 m=2             $ a fifth of the bottom sink
cwpsum psum 0 8f
cwnbias nbias 0 8f
cwiref iref 0 6f
cwdac0 dac0 0 2f
cwdac1 dac1 0 2f
cwdac2 dac2 0 2f
cwdac3 dac3 0 2f
cwdac4 dac4 0 2f

* CODE LEVEL SHIFTERS
* Static bits, so the latches are small and slow.
XIc0n code_b0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       $ minimum logic, static
XIc0p code_b0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1           $ twice the NMOS width for even edges
XLc0a code_hvb0 code0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ beats the latch PMOS at 1.14 V gate drive
XLc0b code_hv0 code_b0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        $ same as XLc0a
XLc0c code_hvb0 code_hv0 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1  $ weak keeper side of the latch
XLc0d code_hv0 code_hvb0 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1   $ same as XLc0c
XIc1n code_b1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       $ minimum logic, static
XIc1p code_b1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1           $ twice the NMOS width for even edges
XLc1a code_hvb1 code1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ beats the latch PMOS at 1.14 V gate drive
XLc1b code_hv1 code_b1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        $ same as XLc1a
XLc1c code_hvb1 code_hv1 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1  $ weak keeper side of the latch
XLc1d code_hv1 code_hvb1 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1   $ same as XLc1c
XIc2n code_b2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       $ minimum logic, static
XIc2p code_b2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1           $ twice the NMOS width for even edges
XLc2a code_hvb2 code2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ beats the latch PMOS at 1.14 V gate drive
XLc2b code_hv2 code_b2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        $ same as XLc2a
XLc2c code_hvb2 code_hv2 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1  $ weak keeper side of the latch
XLc2d code_hv2 code_hvb2 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1   $ same as XLc2c
XIc3n code_b3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       $ minimum logic, static
XIc3p code_b3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1           $ twice the NMOS width for even edges
XLc3a code_hvb3 code3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ beats the latch PMOS at 1.14 V gate drive
XLc3b code_hv3 code_b3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        $ same as XLc3a
XLc3c code_hvb3 code_hv3 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1  $ weak keeper side of the latch
XLc3d code_hv3 code_hvb3 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1   $ same as XLc3c
XIc4n code_b4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       $ minimum logic, static
XIc4p code_b4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1           $ twice the NMOS width for even edges
XLc4a code_hvb4 code4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ beats the latch PMOS at 1.14 V gate drive
XLc4b code_hv4 code_b4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        $ same as XLc4a
XLc4c code_hvb4 code_hv4 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1  $ weak keeper side of the latch
XLc4d code_hv4 code_hvb4 vddhv vddhv sg13_hv_pmos w=0.5u l=1u ng=1 m=1   $ same as XLc4c
cwcode0 code0 0 6f
cwcode1 code1 0 6f
cwcode2 code2 0 6f
cwcode3 code3 0 6f
cwcode4 code4 0 6f
cwcode_b0 code_b0 0 2f
cwcode_b1 code_b1 0 2f
cwcode_b2 code_b2 0 2f
cwcode_b3 code_b3 0 2f
cwcode_b4 code_b4 0 2f
cwcode_hv0 code_hv0 0 4f
cwcode_hv1 code_hv1 0 4f
cwcode_hv2 code_hv2 0 4f
cwcode_hv3 code_hv3 0 4f
cwcode_hv4 code_hv4 0 4f
cwcode_hvb0 code_hvb0 0 1f
cwcode_hvb1 code_hvb1 0 1f
cwcode_hvb2 code_hvb2 0 1f
cwcode_hvb3 code_hvb3 0 1f
cwcode_hvb4 code_hvb4 0 1f

* UP DRIVE
* The switch window is the time up_lsb sits low. It falls through the cascode on assert and
* comes back through the weak latch PMOS after release, which stretches the window by 0.7 to
* 1.6 ns and lets a 150 ps pulse through at 125 C. The NMOS pair is driven one stage ahead of
* the PMOS pair, and the skewed drivers make each pair close its new path before it opens
* the old one.
XLU1 up_lsb vdd up_casb vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1    $ cascode at vdd, wide to win the latch within 150 ps at 125 C
XLU5 up_casb up vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1        $ thin-oxide input, light load on the PFD, sees at most vdd - Vth
XLU2 up_ls vdd up_cas vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1     $ same as XLU1, pulls the other side on release
XLU6 up_cas upb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1         $ same as XLU5
* The cascode sources are driven to vdd between pulses, so each pulse starts from the same
* state whatever the pulse before it was.
XLU7 up_casb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1          $ only resets the node, no speed needed
XLU8 up_cas upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1          $ same as XLU7
XLU3 up_lsb up_ls vddhv vddhv sg13_hv_pmos w=1u l=0.9u ng=1 m=1     $ weak lift stretches a 150 ps pulse enough for the chain
XLU4 up_ls up_lsb vddhv vddhv sg13_hv_pmos w=1u l=0.9u ng=1 m=1          $ same as XLU3
XU0n up_early up_lsb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1      $ early idle tap, off the switch path
XU0p up_early up_lsb vddhv vddhv sg13_hv_pmos w=3u l=0.45u ng=1 m=1      $ near three times the NMOS for even edges
XU1n up_n1 up_lsb vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1         $ drives the next stage only
XU1p up_n1 up_lsb vddhv vddhv sg13_hv_pmos w=6u l=0.45u ng=1 m=1         $ near three times the NMOS for even edges
XU2n up_n2 up_n1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ drives two gate drivers
XU2p up_n2 up_n1 vddhv vddhv sg13_hv_pmos w=8u l=0.45u ng=1 m=1          $ near three times the NMOS for even edges
XU3n up_n3 up_n2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ drives two gate drivers
XU3p up_n3 up_n2 vddhv vddhv sg13_hv_pmos w=8u l=0.45u ng=1 m=1          $ near three times the NMOS for even edges
XU4n up_no up_n2 vss vss sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1        $ weak pull-down, so the NMOS pair crosses high
XU4p up_no up_n2 vddhv vddhv sg13_hv_pmos w=5u l=0.45u ng=1 m=1          $ strong pull-up turns the NMOS switch on fast
XU5n up_nd up_n3 vss vss sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1        $ weak pull-down, so the NMOS pair crosses high
XU5p up_nd up_n3 vddhv vddhv sg13_hv_pmos w=5u l=0.45u ng=1 m=1          $ strong pull-up turns the NMOS switch on fast
XU6n up_pd up_n2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ strong pull-down turns the PMOS switch on fast
XU6p up_pd up_n2 vddhv vddhv sg13_hv_pmos w=4u l=0.45u ng=1 m=1          $ weak pull-up, so the PMOS pair crosses low
XU7n up_po up_n3 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ strong pull-down turns the PMOS switch on fast
XU7p up_po up_n3 vddhv vddhv sg13_hv_pmos w=4u l=0.45u ng=1 m=1          $ weak pull-up, so the PMOS pair crosses low
XU8n up_late up_po vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        $ late idle tap, after the slowest switch edge
XU8p up_late up_po vddhv vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1        $ twice the NMOS, this edge only sets lag
cwup up 0 6f
cwupb upb 0 6f
cwup_ls up_ls 0 2f
cwup_cas up_cas 0 1f
cwup_casb up_casb 0 1f
cwup_lsb up_lsb 0 2f
cwup_early up_early 0 3f
cwup_n1 up_n1 0 2f
cwup_n2 up_n2 0 2f
cwup_n3 up_n3 0 3f
cwup_no up_no 0 4f
cwup_nd up_nd 0 4f
cwup_pd up_pd 0 4f
cwup_po up_po 0 4f
cwup_late up_late 0 3f

* DOWN DRIVE
* Same cell as the up drive, device for device, to keep the two paths matched.
XLD1 dn_lsb vdd dn_casb vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1    $ cascode at vdd, wide to win the latch within 150 ps at 125 C
XLD5 dn_casb dn vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1        $ thin-oxide input, light load on the PFD, sees at most vdd - Vth
XLD2 dn_ls vdd dn_cas vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1     $ same as XLD1, pulls the other side on release
XLD6 dn_cas dnb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1         $ same as XLD5
XLD7 dn_casb dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1          $ only resets the node, no speed needed
XLD8 dn_cas dnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1          $ same as XLD7
XLD3 dn_lsb dn_ls vddhv vddhv sg13_hv_pmos w=1u l=0.9u ng=1 m=1     $ weak lift stretches a 150 ps pulse enough for the chain
XLD4 dn_ls dn_lsb vddhv vddhv sg13_hv_pmos w=1u l=0.9u ng=1 m=1          $ same as XLD3
XD0n dn_early dn_lsb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1      $ early idle tap, off the switch path
XD0p dn_early dn_lsb vddhv vddhv sg13_hv_pmos w=3u l=0.45u ng=1 m=1      $ near three times the NMOS for even edges
XD1n dn_n1 dn_lsb vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1         $ drives the next stage only
XD1p dn_n1 dn_lsb vddhv vddhv sg13_hv_pmos w=6u l=0.45u ng=1 m=1         $ near three times the NMOS for even edges
XD2n dn_n2 dn_n1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ drives two gate drivers
XD2p dn_n2 dn_n1 vddhv vddhv sg13_hv_pmos w=8u l=0.45u ng=1 m=1          $ near three times the NMOS for even edges
XD3n dn_n3 dn_n2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ drives two gate drivers
XD3p dn_n3 dn_n2 vddhv vddhv sg13_hv_pmos w=8u l=0.45u ng=1 m=1          $ near three times the NMOS for even edges
XD4n dn_no dn_n2 vss vss sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1        $ weak pull-down, so the NMOS pair crosses high
XD4p dn_no dn_n2 vddhv vddhv sg13_hv_pmos w=5u l=0.45u ng=1 m=1          $ strong pull-up turns the NMOS switch on fast
XD5n dn_nd dn_n3 vss vss sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1        $ weak pull-down, so the NMOS pair crosses high
XD5p dn_nd dn_n3 vddhv vddhv sg13_hv_pmos w=5u l=0.45u ng=1 m=1          $ strong pull-up turns the NMOS switch on fast
XD6n dn_pd dn_n2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ strong pull-down turns the PMOS switch on fast
XD6p dn_pd dn_n2 vddhv vddhv sg13_hv_pmos w=4u l=0.45u ng=1 m=1          $ weak pull-up, so the PMOS pair crosses low
XD7n dn_po dn_n3 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ strong pull-down turns the PMOS switch on fast
XD7p dn_po dn_n3 vddhv vddhv sg13_hv_pmos w=4u l=0.45u ng=1 m=1          $ weak pull-up, so the PMOS pair crosses low
XD8n dn_late dn_po vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        $ late idle tap, after the slowest switch edge
XD8p dn_late dn_po vddhv vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1        $ twice the NMOS, this edge only sets lag
cwdn dn 0 6f
cwdnb dnb 0 6f
cwdn_ls dn_ls 0 2f
cwdn_cas dn_cas 0 1f
cwdn_casb dn_casb 0 1f
cwdn_lsb dn_lsb 0 2f
cwdn_early dn_early 0 3f
cwdn_n1 dn_n1 0 2f
cwdn_n2 dn_n2 0 2f
cwdn_n3 dn_n3 0 3f
cwdn_no dn_no 0 4f
cwdn_nd dn_nd 0 4f
cwdn_pd dn_pd 0 4f
cwdn_po dn_po 0 4f
cwdn_late dn_late 0 3f

* IDLE
* A four-input NOR of the early and late taps of both drives. The early tap stays high
* through the stretched latch window, so it overlaps the late tap even for 150 ps pulses.
XIdn1 idle up_early vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1           $ early tap, wide for a fast fall ahead of the switches
XIdn2 idle up_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1            $ late tap needs no speed
XIdn3 idle dn_early vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1           $ as XIdn1
XIdn4 idle dn_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1            $ as XIdn2
* Two series stacks in opposite order, so up and dn taps see the same loading.
XIdp1 idle_s1 up_early vddhv vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1    $ a slow rise only adds lag margin
XIdp2 idle_s2 up_late idle_s1 vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1   $ stack member, as XIdp1
XIdp3 idle_s3 dn_early idle_s2 vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1  $ stack member, as XIdp1
XIdp4 idle dn_late idle_s3 vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1      $ stack member, as XIdp1
XIdq1 idle_r1 dn_early vddhv vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1    $ mirror stack of XIdp1 to XIdp4
XIdq2 idle_r2 dn_late idle_r1 vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1   $ stack member, as XIdp1
XIdq3 idle_r3 up_early idle_r2 vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1  $ stack member, as XIdp1
XIdq4 idle up_late idle_r3 vddhv sg13_hv_pmos w=2u l=0.45u ng=1 m=1      $ stack member, as XIdp1
cwidle idle 0 8f
cwidle_s1 idle_s1 0 0.5f
cwidle_s2 idle_s2 0 0.5f
cwidle_s3 idle_s3 0 0.5f
cwidle_r1 idle_r1 0 0.5f
cwidle_r2 idle_r2 0 0.5f
cwidle_r3 idle_r3 0 0.5f

* OUTPUT SOURCES
XMtopup top_up psum vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 m=20       $ 194 uA at code 31 with under 0.3 V overdrive
XMtopdn top_dn psum vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 m=20       $ same as the up source
XMbotup bot_up nbias vss vss sg13_hv_nmos w=4u l=4u ng=1 m=10          $ long, large overdrive for low noise, headroom is ample
XMbotdn bot_dn nbias vss vss sg13_hv_nmos w=4u l=4u ng=1 m=10          $ same as the up sink
cwtop_up top_up 0 5f
cwtop_dn top_dn 0 5f
cwbot_up bot_up 0 5f
cwbot_dn bot_dn 0 5f

* STEERING SWITCHES
XSpo top_up up_po outn vddhv sg13_hv_pmos w=10u l=0.45u ng=2 m=1       $ 0.3 V drop at 194 uA, sized against gate load
XSpd top_up up_pd dump vddhv sg13_hv_pmos w=10u l=0.45u ng=2 m=1       $ equal to the output switch
XSno outp up_no bot_up vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1          $ under 0.1 V drop at 194 uA
XSnd dump up_nd bot_up vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1          $ equal to the output switch
XSqo top_dn dn_po outp vddhv sg13_hv_pmos w=10u l=0.45u ng=2 m=1       $ 0.3 V drop at 194 uA, sized against gate load
XSqd top_dn dn_pd dump vddhv sg13_hv_pmos w=10u l=0.45u ng=2 m=1       $ equal to the output switch
XSmo outn dn_no bot_dn vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1          $ under 0.1 V drop at 194 uA
XSmd dump dn_nd bot_dn vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1          $ equal to the output switch
cwoutp outp 0 10f
cwoutn outn 0 10f

* DUMP BUFFER
* Follows vrep, so the sources see the same drain voltage in and out of a pulse. It carries only
* the top/bottom difference, and the capacitor takes the edges.
XBt dump_tail iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=16             $ 20 uA, sources or sinks the top/bottom difference
XBi1 dump_mir vrep dump_tail vss sg13_hv_nmos w=4u l=1u ng=1 m=1        $ input pair, modest gm
XBi2 dump dump dump_tail vss sg13_hv_nmos w=4u l=1u ng=1 m=1             $ matched to XBi1
XBl1 dump_mir dump_mir vddhv vddhv sg13_hv_pmos w=16u l=1u ng=1 m=1    $ low Vsg keeps the pair saturated at vrep 1.75 V
XBl2 dump dump_mir vddhv vddhv sg13_hv_pmos w=16u l=1u ng=1 m=1          $ matched to XBl1
XCdump dump vss cap_cmim w=30u l=30u m=1                                $ about 1.3 pF, holds the dump node through the edges
cwdump dump 0 10f
cwdump_tail dump_tail 0 2f
cwdump_mir dump_mir 0 2f

* COMMON-MODE LOOP
* Two pairs compare each output with vrep. The vrep side sets the top keepers and the
* output side sets the bottom keepers, each 2.5 uA at balance, about 70 uS in all a side.
XCt1 cm_tail1 iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=2             $ 2.5 uA tail
XCt2 cm_tail2 iref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=2             $ 2.5 uA tail
XCi1 cm_out outp cm_tail1 vss sg13_hv_nmos w=8u l=1u ng=1 m=1          $ weak inversion for the most gm per uA
XCi2 cm_ref vrep cm_tail1 vss sg13_hv_nmos w=8u l=1u ng=1 m=1            $ matched to XCi1
XCi3 cm_out outn cm_tail2 vss sg13_hv_nmos w=8u l=1u ng=1 m=1            $ matched to XCi1
XCi4 cm_ref vrep cm_tail2 vss sg13_hv_nmos w=8u l=1u ng=1 m=1            $ matched to XCi1
XCl1 cm_out cm_out vddhv vddhv sg13_hv_pmos w=16u l=4u ng=1 m=1        $ same unit as the keepers
XCl2 cm_ref cm_ref vddhv vddhv sg13_hv_pmos w=16u l=4u ng=1 m=1        $ same unit as the keepers
XCm1 cm_sink cm_out vddhv vddhv sg13_hv_pmos w=16u l=4u ng=1 m=1       $ copies the output side to the bottom keepers
XCm2 cm_sink cm_sink vss vss sg13_hv_nmos w=4u l=8u ng=1 m=1           $ same unit as the bottom keepers
* Keepers are the only devices on the outputs between pulses. Their mismatch is a standing
* differential current, so they are small in current and large in area.
XKpp outp cm_ref vddhv vddhv sg13_hv_pmos w=16u l=4u ng=1 m=1          $ 2.5 uA, 64 um2 for matching
XKpn outn cm_ref vddhv vddhv sg13_hv_pmos w=16u l=4u ng=1 m=1            $ matched to XKpp
XKnp outp cm_sink vss vss sg13_hv_nmos w=4u l=8u ng=1 m=1              $ 2.5 uA, 32 um2 for matching
XKnn outn cm_sink vss vss sg13_hv_nmos w=4u l=8u ng=1 m=1                $ matched to XKnp
cwvrep vrep 0 10f
cwcm_tail1 cm_tail1 0 1f
cwcm_tail2 cm_tail2 0 1f
cwcm_out cm_out 0 4f
cwcm_ref cm_ref 0 6f
cwcm_sink cm_sink 0 4f
.ends pump
