.subckt ring ctlp ctln band0 band1 band2 band3 iptat iflat oscp oscn vdd vddhv vss

* PTAT REFERENCE
XQptat iptat iptat eptat vss npn13G2 Nx=1  $ 20 uA input diode, density shared with the pair tail
XRptat eptat vss vss rppd w=1u l=35.88u b=0 m=1  $ 0.16 V drop sets the ratio into the degenerated tails
cwiptat iptat vss 20f

* FLAT REFERENCE
XQflat iflat iflat vss vss npn13G2 Nx=1  $ 20 uA input diode
cwiflat iflat vss 20f

* STEERING PAIR
* The steering chain runs at twice the current it needs for Krel, with the degeneration halved,
* because the shot noise of these devices sets the relative noise of the steered tails.
XQs1 ca ctlp e1 vss npn13G2 Nx=2  $ 200 uA, same density as the replica device, so vrep still holds
XQs2 cb ctln e2 vss npn13G2 Nx=2  $ matches XQs1
XRe e1 e2 vss rppd w=1u l=57.42u b=0 m=2  $ 7.4 kohm, the same drop at 200 uA as 15 kohm at 100 uA, so Krel is unchanged
XQt1 e1 iflat vss vss npn13G2 Nx=10  $ 200 uA, same density as XQflat
XQt2 e2 iflat vss vss npn13G2 Nx=10  $ 200 uA, same density as XQflat
cwctlp ctlp vss 10f
cwctln ctln vss 10f

* STEERING TURNAROUND
XMa ca ca vddhv vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=2  $ wide, so the diode drops only about 0.9 V
XMb cb cb vddhv vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=2  $ matches XMa
XMa2 va ca vddhv vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=2  $ 1:1 copy of the steering current
XMb2 vb cb vddhv vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=2  $ 1:1 copy of the steering current

* CURRENT SPLITTER
XQda va va ec vss npn13G2 Nx=2  $ translinear diode, matches XQm1
XQdb vb vb ec vss npn13G2 Nx=2  $ translinear diode, matches XQm2
XRc ec vss vss rppd w=1u l=9.35u b=0 m=2  $ lifts the splitter 0.5 V so its tail has headroom
XQm1 ds va em vss npn13G2 Nx=2  $ copies the steering ratio onto the PTAT current
XQm2 dx vb em vss npn13G2 Nx=2  $ matches XQm1
XQmt em iptat emt vss npn13G2 Nx=12  $ PTAT steered current, 0.5 mA a stage after the x2 tails
XRmt emt vss vss rppd w=1u l=4.3u b=0 m=2  $ 0.15 V, 250 uA at typical, in step with the stage tails
XMs ds ds sds vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=2  $ turnaround of the signal share
XRsd vddhv sds vss rppd w=1u l=9.07u b=0 m=2  $ 1.2 kohm, 0.15 V cuts the channel noise and keeps XQm1 out of saturation
XMx dx dx sdx vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=2  $ turnaround of the cross share
XRxd vddhv sdx vss rppd w=1u l=9.07u b=0 m=2  $ matches XRsd
XMs2 vbs ds scs vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=2  $ 1:1
XRsc vddhv scs vss rppd w=1u l=9.07u b=0 m=2  $ matches XRsd
XMx2 vbx dx scx vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=2  $ 1:1
XRxc vddhv scx vss rppd w=1u l=9.07u b=0 m=2  $ matches XRsd

* TAIL LINES
* Each line diode carries half the current of one stage tail, because its noise reaches all four
* tails of its line.
* Emitter degeneration of the tails would also cut this noise, but it lowered Krel by 4 to 6 % at
* slow and put a pole near 100 MHz into the control path.
XQds vbs vbs vss vss npn13G2 Nx=2  $ 125 uA line diode for the signal tails
XQdx vbx vbx vss vss npn13G2 Nx=2  $ 125 uA line diode for the cross tails
XCbs vbs vss cap_cmim w=15u l=15u m=1  $ 0.34 pF keeps ring kicks off the tail line
XCbx vbx vss cap_cmim w=15u l=15u m=1  $ 0.34 pF keeps ring kicks off the tail line
XCbf iptat vss cap_cmim w=15u l=15u m=1  $ 0.34 pF keeps ring kicks off the tail line
cwvbs vbs vss 30f
cwvbx vbx vss 30f

* STAGE 1
XRl1p vddhv s1p vss rppd w=2u l=2.96u b=0 m=1  $ 0.5 V swing at DC, about 0.35 V left at the top band
XRl1n vddhv s1n vss rppd w=2u l=2.96u b=0 m=1  $ matches the other load
XQ1a s1n oscn t1s vss npn13G2 Nx=1  $ up to 1.4 mA, near peak fT
XQ1b s1p oscp t1s vss npn13G2 Nx=1  $ matches the other signal device
XQ1c s1n s1p t1x vss npn13G2 Nx=1  $ cross pair, same device as the signal pair
XQ1d s1p s1n t1x vss npn13G2 Nx=1  $ matches the other cross device
XQ1f t1s iptat t1e vss npn13G2 Nx=8  $ fixed PTAT share of the signal tail, about 0.7 mA
XR1f t1e vss vss rppd w=2u l=0.95u b=0 m=1  $ 0.11 V degeneration sets the ratio to XQptat, sized for 0.3 V swing at the top band at slow
XQ1s t1s vbs vss vss npn13G2 Nx=4  $ steered share, twice the line diode
XQ1x t1x vbx vss vss npn13G2 Nx=4  $ cross tail, twice the line diode
XCd1 s1p s1n cap_cmim w=2.5u l=2.5u m=1  $ 10 fF across the pair, sets the top band
cws1p s1p vss 6f
cws1n s1n vss 6f

* STAGE 2
XRl2p vddhv s2p vss rppd w=2u l=2.96u b=0 m=1  $ as in stage 1
XRl2n vddhv s2n vss rppd w=2u l=2.96u b=0 m=1  $ as in stage 1
XQ2a s2n s1p t2s vss npn13G2 Nx=1  $ as in stage 1
XQ2b s2p s1n t2s vss npn13G2 Nx=1  $ as in stage 1
XQ2c s2n s2p t2x vss npn13G2 Nx=1  $ as in stage 1
XQ2d s2p s2n t2x vss npn13G2 Nx=1  $ as in stage 1
XQ2f t2s iptat t2e vss npn13G2 Nx=8  $ as in stage 1
XR2f t2e vss vss rppd w=2u l=0.95u b=0 m=1  $ as in stage 1
XQ2s t2s vbs vss vss npn13G2 Nx=4  $ as in stage 1
XQ2x t2x vbx vss vss npn13G2 Nx=4  $ as in stage 1
XCd2 s2p s2n cap_cmim w=2.5u l=2.5u m=1  $ as in stage 1
cws2p s2p vss 6f
cws2n s2n vss 6f

* STAGE 3
XRl3p vddhv s3p vss rppd w=2u l=2.96u b=0 m=1  $ as in stage 1
XRl3n vddhv s3n vss rppd w=2u l=2.96u b=0 m=1  $ as in stage 1
XQ3a s3n s2p t3s vss npn13G2 Nx=1  $ as in stage 1
XQ3b s3p s2n t3s vss npn13G2 Nx=1  $ as in stage 1
XQ3c s3n s3p t3x vss npn13G2 Nx=1  $ as in stage 1
XQ3d s3p s3n t3x vss npn13G2 Nx=1  $ as in stage 1
XQ3f t3s iptat t3e vss npn13G2 Nx=8  $ as in stage 1
XR3f t3e vss vss rppd w=2u l=0.95u b=0 m=1  $ as in stage 1
XQ3s t3s vbs vss vss npn13G2 Nx=4  $ as in stage 1
XQ3x t3x vbx vss vss npn13G2 Nx=4  $ as in stage 1
XCd3 s3p s3n cap_cmim w=2.5u l=2.5u m=1  $ as in stage 1
cws3p s3p vss 6f
cws3n s3n vss 6f

* STAGE 4
XRl4p vddhv oscp vss rppd w=2u l=2.96u b=0 m=1  $ as in stage 1
XRl4n vddhv oscn vss rppd w=2u l=2.96u b=0 m=1  $ as in stage 1
XQ4a oscn s3p t4s vss npn13G2 Nx=1  $ as in stage 1
XQ4b oscp s3n t4s vss npn13G2 Nx=1  $ as in stage 1
XQ4c oscn oscp t4x vss npn13G2 Nx=1  $ as in stage 1
XQ4d oscp oscn t4x vss npn13G2 Nx=1  $ as in stage 1
XQ4f t4s iptat t4e vss npn13G2 Nx=8  $ as in stage 1
XR4f t4e vss vss rppd w=2u l=0.95u b=0 m=1  $ as in stage 1
XQ4s t4s vbs vss vss npn13G2 Nx=4  $ as in stage 1
XQ4x t4x vbx vss vss npn13G2 Nx=4  $ as in stage 1
XCd4 oscp oscn cap_cmim w=2.5u l=2.5u m=1  $ as in stage 1
cwoscp oscp vss 6f
cwoscn oscn vss 6f

* BAND CAPACITORS
* Each ring node carries 1, 2, 4 and 8 cmim units of 2.45 um square. The large rppd holds an off plate at
* ground, so the off switch never floats up into its junction.
XCs1p0 s1p pls1p0 cap_cmim w=2.45u l=2.45u m=1  $ 1 x 9 fF, binary weight
XMs1p0 pls1p0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ on resistance near a fifteenth of the capacitor reactance at 1.6 GHz
XRs1p0 pls1p0 vss vss rppd w=0.5u l=60u b=0 m=1  $ 31 kohm, far above the off reactance
XCs1n0 s1n pls1n0 cap_cmim w=2.45u l=2.45u m=1  $ as for s1p
XMs1n0 pls1n0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as for s1p
XRs1n0 pls1n0 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs2p0 s2p pls2p0 cap_cmim w=2.45u l=2.45u m=1  $ as for s1p
XMs2p0 pls2p0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as for s1p
XRs2p0 pls2p0 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs2n0 s2n pls2n0 cap_cmim w=2.45u l=2.45u m=1  $ as for s1p
XMs2n0 pls2n0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as for s1p
XRs2n0 pls2n0 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs3p0 s3p pls3p0 cap_cmim w=2.45u l=2.45u m=1  $ as for s1p
XMs3p0 pls3p0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as for s1p
XRs3p0 pls3p0 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs3n0 s3n pls3n0 cap_cmim w=2.45u l=2.45u m=1  $ as for s1p
XMs3n0 pls3n0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as for s1p
XRs3n0 pls3n0 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCoscp0 oscp ploscp0 cap_cmim w=2.45u l=2.45u m=1  $ as for s1p
XMoscp0 ploscp0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as for s1p
XRoscp0 ploscp0 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCoscn0 oscn ploscn0 cap_cmim w=2.45u l=2.45u m=1  $ as for s1p
XMoscn0 ploscn0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as for s1p
XRoscn0 ploscn0 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs1p1 s1p pls1p1 cap_cmim w=2.45u l=2.45u m=2  $ 2 x 9 fF, binary weight
XMs1p1 pls1p1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1  $ on resistance near a fifteenth of the capacitor reactance at 1.6 GHz
XRs1p1 pls1p1 vss vss rppd w=0.5u l=60u b=0 m=1  $ 31 kohm, far above the off reactance
XCs1n1 s1n pls1n1 cap_cmim w=2.45u l=2.45u m=2  $ as for s1p
XMs1n1 pls1n1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1  $ as for s1p
XRs1n1 pls1n1 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs2p1 s2p pls2p1 cap_cmim w=2.45u l=2.45u m=2  $ as for s1p
XMs2p1 pls2p1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1  $ as for s1p
XRs2p1 pls2p1 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs2n1 s2n pls2n1 cap_cmim w=2.45u l=2.45u m=2  $ as for s1p
XMs2n1 pls2n1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1  $ as for s1p
XRs2n1 pls2n1 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs3p1 s3p pls3p1 cap_cmim w=2.45u l=2.45u m=2  $ as for s1p
XMs3p1 pls3p1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1  $ as for s1p
XRs3p1 pls3p1 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs3n1 s3n pls3n1 cap_cmim w=2.45u l=2.45u m=2  $ as for s1p
XMs3n1 pls3n1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1  $ as for s1p
XRs3n1 pls3n1 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCoscp1 oscp ploscp1 cap_cmim w=2.45u l=2.45u m=2  $ as for s1p
XMoscp1 ploscp1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1  $ as for s1p
XRoscp1 ploscp1 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCoscn1 oscn ploscn1 cap_cmim w=2.45u l=2.45u m=2  $ as for s1p
XMoscn1 ploscn1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1  $ as for s1p
XRoscn1 ploscn1 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs1p2 s1p pls1p2 cap_cmim w=2.45u l=2.45u m=4  $ 4 x 9 fF, binary weight
XMs1p2 pls1p2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1  $ on resistance near a fifteenth of the capacitor reactance at 1.6 GHz
XRs1p2 pls1p2 vss vss rppd w=0.5u l=60u b=0 m=1  $ 31 kohm, far above the off reactance
XCs1n2 s1n pls1n2 cap_cmim w=2.45u l=2.45u m=4  $ as for s1p
XMs1n2 pls1n2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1  $ as for s1p
XRs1n2 pls1n2 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs2p2 s2p pls2p2 cap_cmim w=2.45u l=2.45u m=4  $ as for s1p
XMs2p2 pls2p2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1  $ as for s1p
XRs2p2 pls2p2 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs2n2 s2n pls2n2 cap_cmim w=2.45u l=2.45u m=4  $ as for s1p
XMs2n2 pls2n2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1  $ as for s1p
XRs2n2 pls2n2 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs3p2 s3p pls3p2 cap_cmim w=2.45u l=2.45u m=4  $ as for s1p
XMs3p2 pls3p2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1  $ as for s1p
XRs3p2 pls3p2 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs3n2 s3n pls3n2 cap_cmim w=2.45u l=2.45u m=4  $ as for s1p
XMs3n2 pls3n2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1  $ as for s1p
XRs3n2 pls3n2 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCoscp2 oscp ploscp2 cap_cmim w=2.45u l=2.45u m=4  $ as for s1p
XMoscp2 ploscp2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1  $ as for s1p
XRoscp2 ploscp2 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCoscn2 oscn ploscn2 cap_cmim w=2.45u l=2.45u m=4  $ as for s1p
XMoscn2 ploscn2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1  $ as for s1p
XRoscn2 ploscn2 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs1p3 s1p pls1p3 cap_cmim w=2.45u l=2.45u m=8  $ 8 x 9 fF, binary weight
XMs1p3 pls1p3 band3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1  $ on resistance near a fifteenth of the capacitor reactance at 1.6 GHz
XRs1p3 pls1p3 vss vss rppd w=0.5u l=60u b=0 m=1  $ 31 kohm, far above the off reactance
XCs1n3 s1n pls1n3 cap_cmim w=2.45u l=2.45u m=8  $ as for s1p
XMs1n3 pls1n3 band3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1  $ as for s1p
XRs1n3 pls1n3 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs2p3 s2p pls2p3 cap_cmim w=2.45u l=2.45u m=8  $ as for s1p
XMs2p3 pls2p3 band3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1  $ as for s1p
XRs2p3 pls2p3 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs2n3 s2n pls2n3 cap_cmim w=2.45u l=2.45u m=8  $ as for s1p
XMs2n3 pls2n3 band3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1  $ as for s1p
XRs2n3 pls2n3 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs3p3 s3p pls3p3 cap_cmim w=2.45u l=2.45u m=8  $ as for s1p
XMs3p3 pls3p3 band3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1  $ as for s1p
XRs3p3 pls3p3 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCs3n3 s3n pls3n3 cap_cmim w=2.45u l=2.45u m=8  $ as for s1p
XMs3n3 pls3n3 band3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1  $ as for s1p
XRs3n3 pls3n3 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCoscp3 oscp ploscp3 cap_cmim w=2.45u l=2.45u m=8  $ as for s1p
XMoscp3 ploscp3 band3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1  $ as for s1p
XRoscp3 ploscp3 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
XCoscn3 oscn ploscn3 cap_cmim w=2.45u l=2.45u m=8  $ as for s1p
XMoscn3 ploscn3 band3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1  $ as for s1p
XRoscn3 ploscn3 vss vss rppd w=0.5u l=60u b=0 m=1  $ as for s1p
cwband0 band0 vss 20f
cwband1 band1 vss 20f
cwband2 band2 vss 20f
cwband3 band3 vss 20f
.ends ring
