.subckt div23 inp inn mip min p rst outp outn mop mon ibias vdd vddhv vss params: share=1

* Branch currents are share times those of the first cell (3 mA in all). The clock followers and the
* output latch keep a floor, and the modulus latch runs at 0.25 mA in every cell, because the modulus
* out of the second cell has one input cycle to reach the modulus master of the first. The reset and
* p registers keep a floor too, so that a 1 ns reset loads them at the slow corner.
* Tails are parallel copies of the bias unit, which keeps the ratio free of the width effect.
* Each CML load is 0.3 V over its branch current: rppd of w=1u is 60 ohm plus 257 ohm/um.
.param ick={max(350u*share,250u)} ilat={400u*share} iout={max(400u*share,120u)} ieoc={250u*share}
+ imod=250u ig1={300u*share} ig2={max(200u*share,60u)} ig3={150u*share}
+ isync={max(100u*share,50u)} ipff={max(50u*share,25u)} imef={40u*share}
.param llat={(0.3/ilat-60)/257*1u} lout={(0.3/iout-60)/257*1u} leoc={(0.3/ieoc-60)/257*1u}
+ lmod={(0.3/imod-60)/257*1u} lg1={(0.3/ig1-60)/257*1u} lg2={(0.3/ig2-60)/257*1u} lg3={(0.3/ig3-60)/257*1u}
+ lsync={(0.3/isync-60)/257*1u} lpff={(0.3/ipff-60)/257*1u}

* BIAS
XMB ibias ibias vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1  $ 20 uA unit, short and wide so the tails need little headroom
XMREF vref ibias vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1  $ one unit sets the reference drop
XRREF vddhv vref vss rppd w=1u l=28.9u b=0 m=1  $ 7.5 kohm x 20 uA = half the 0.3 V swing
XCREF vref vddhv cap_cmim w=8u l=8u m=1  $ 0.1 pF holds vref against gate kickback

* CLOCK FOLLOWERS
XQE1 vddhv inp ckp vss npn13G2 Nx=1  $ smallest device, keeps the load on the ring low
XQE2 vddhv inn ckn vss npn13G2 Nx=1  $ pair with XQE1
XME1 ckp ibias vss vss sg13_hv_nmos w={2u*ick/20u/max(1,floor(ick/20u))} l=0.5u ng=1 m={max(1,floor(ick/20u))}  $ falling edge into six clock bases within a quarter cycle
XME2 ckn ibias vss vss sg13_hv_nmos w={2u*ick/20u/max(1,floor(ick/20u))} l=0.5u ng=1 m={max(1,floor(ick/20u))}  $ pair with XME1

* TOGGLE MASTER (transparent while the clock is low)
XQA1 ta ckn ea vss npn13G2 Nx=1  $ clock pair, single emitter at this current
XQA2 ha ckp ea vss npn13G2 Nx=1  $ clock pair
XQA3 an yp ta vss npn13G2 Nx=1  $ track pair
XQA4 ap yn ta vss npn13G2 Nx=1  $ track pair
XQA5 an ap ha vss npn13G2 Nx=1  $ hold pair
XQA6 ap an ha vss npn13G2 Nx=1  $ hold pair
XRA1 vddhv ap vss rppd w=1u l={llat} b=0 m=1  $ 0.3 V swing
XRA2 vddhv an vss rppd w=1u l={llat} b=0 m=1  $ 0.3 V swing
XMA ea ibias vss vss sg13_hv_nmos w={2u*ilat/20u/max(1,floor(ilat/20u))} l=0.5u ng=1 m={max(1,floor(ilat/20u))}  $ 0.4 mA, the toggle loop sets the speed
XMAF ap fa ea vss sg13_hv_nmos w={max(8u*ilat/400u,0.5u)} l=0.45u ng=1 m=1  $ takes the whole tail with 1.2 V of gate drive

* TOGGLE SLAVE (transparent while the clock is high, drives the next cell)
XQB1 tb ckp eb vss npn13G2 Nx=1  $ clock pair
XQB2 hb ckn eb vss npn13G2 Nx=1  $ clock pair
XQB3 outn ap tb vss npn13G2 Nx=1  $ track pair
XQB4 outp an tb vss npn13G2 Nx=1  $ track pair
XQB5 outn outp hb vss npn13G2 Nx=1  $ hold pair
XQB6 outp outn hb vss npn13G2 Nx=1  $ hold pair
XRB1 vddhv outp vss rppd w=1u l={lout} b=0 m=1  $ 0.3 V swing
XRB2 vddhv outn vss rppd w=1u l={lout} b=0 m=1  $ 0.3 V swing
XMB1 eb ibias vss vss sg13_hv_nmos w={2u*iout/20u/max(1,floor(iout/20u))} l=0.5u ng=1 m={max(1,floor(iout/20u))}  $ 0.4 mA, also drives the next cell
XMBF outp fa eb vss sg13_hv_nmos w={max(8u*iout/400u,0.5u)} l=0.45u ng=1 m=1  $ holds the output low in reset

* NEXT STATE OF THE TOGGLE, NOR OF Q, SWALLOW AND RESET
XQG1 yp outp g1 vss npn13G2 Nx=1  $ single-ended ECL input against vref
XQG2 yp sp g1 vss npn13G2 Nx=1  $ swallow input
XQG3 yp rsp g1 vss npn13G2 Nx=1  $ retimed reset input
XQG4 yn vref g1 vss npn13G2 Nx=1  $ reference side
XRG1 vddhv yp vss rppd w=1u l={lg1} b=0 m=1  $ 0.3 V swing
XRG2 vddhv yn vss rppd w=1u l={lg1} b=0 m=1  $ 0.3 V swing
XMG1 g1 ibias vss vss sg13_hv_nmos w={2u*ig1/20u/max(1,floor(ig1/20u))} l=0.5u ng=1 m={max(1,floor(ig1/20u))}  $ 0.3 mA, inside the toggle loop

* MODULUS IN AND Q, NOR OF THE COMPLEMENTS
* The modulus input is used single-ended against vref, so mip carries only its wire load.
XQH1 gp min g2 vss npn13G2 Nx=1  $ modulus input against vref
XQH2 gp outn g2 vss npn13G2 Nx=1  $ Q input
XQH3 gn vref g2 vss npn13G2 Nx=1  $ reference side
XRH1 vddhv gp vss rppd w=1u l={lg2} b=0 m=1  $ 0.3 V swing
XRH2 vddhv gn vss rppd w=1u l={lg2} b=0 m=1  $ 0.3 V swing
XMH g2 ibias vss vss sg13_hv_nmos w={2u*ig2/20u/max(1,floor(ig2/20u))} l=0.5u ng=1 m={max(1,floor(ig2/20u))}  $ 0.2 mA, one cycle of setup budget

* MODULUS MASTER
XQC1 tc ckn ec vss npn13G2 Nx=1  $ clock pair
XQC2 hc ckp ec vss npn13G2 Nx=1  $ clock pair
XQC3 cn gp tc vss npn13G2 Nx=1  $ track pair
XQC4 cp gn tc vss npn13G2 Nx=1  $ track pair
XQC5 cn cp hc vss npn13G2 Nx=1  $ hold pair
XQC6 cp cn hc vss npn13G2 Nx=1  $ hold pair
XRC1 vddhv cp vss rppd w=1u l={leoc} b=0 m=1  $ 0.3 V swing
XRC2 vddhv cn vss rppd w=1u l={leoc} b=0 m=1  $ 0.3 V swing
XMC ec ibias vss vss sg13_hv_nmos w={2u*ieoc/20u/max(1,floor(ieoc/20u))} l=0.5u ng=1 m={max(1,floor(ieoc/20u))}  $ 0.25 mA, data moves once an output cycle
XMCF cp fa ec vss sg13_hv_nmos w={max(8u*ieoc/400u,0.5u)} l=0.45u ng=1 m=1  $ clears the modulus master in reset

* MODULUS SLAVE
XQD1 td ckp ed vss npn13G2 Nx=1  $ clock pair
XQD2 hd ckn ed vss npn13G2 Nx=1  $ clock pair
XQD3 mon cp td vss npn13G2 Nx=1  $ track pair
XQD4 mop cn td vss npn13G2 Nx=1  $ track pair
XQD5 mon mop hd vss npn13G2 Nx=1  $ hold pair
XQD6 mop mon hd vss npn13G2 Nx=1  $ hold pair
XRD1 vddhv mop vss rppd w=1u l={lmod} b=0 m=1  $ 0.3 V swing
XRD2 vddhv mon vss rppd w=1u l={lmod} b=0 m=1  $ 0.3 V swing
XMD ed ibias vss vss sg13_hv_nmos w={2u*imod/20u/max(1,floor(imod/20u))} l=0.5u ng=1 m={max(1,floor(imod/20u))}  $ 0.25 mA, its delay is the modulus path budget
XMDF mop fa ed vss sg13_hv_nmos w={max(8u*imod/400u,0.5u)} l=0.45u ng=1 m=1  $ clears modulus out in reset

* SWALLOW, AND OF MODULUS OUT AND THE RETIMED P
XQS1 sp mon g3 vss npn13G2 Nx=1  $ modulus input against vref
XQS2 sp pen g3 vss npn13G2 Nx=1  $ retimed p input
XQS3 sn vref g3 vss npn13G2 Nx=1  $ reference side
XRS1 vddhv sp vss rppd w=1u l={lg3} b=0 m=1  $ 0.3 V swing
XRS2 vddhv sn vss rppd w=1u l={lg3} b=0 m=1  $ 0.3 V swing
XMS g3 ibias vss vss sg13_hv_nmos w={2u*ig3/20u/max(1,floor(ig3/20u))} l=0.5u ng=1 m={max(1,floor(ig3/20u))}  $ 0.15 mA, one cycle to settle

* RESET RETIMING MASTER (data is a constant 0)
XQR1 tr ckn er vss npn13G2 Nx=1  $ clock pair
XQR2 hr ckp er vss npn13G2 Nx=1  $ clock pair
XQR3 rmp vddhv tr vss npn13G2 Nx=1  $ track side, always steers to 0
XQR5 rmn rmp hr vss npn13G2 Nx=1  $ hold pair
XQR6 rmp rmn hr vss npn13G2 Nx=1  $ hold pair
XRR1 vddhv rmp vss rppd w=1u l={lsync} b=0 m=1  $ 0.3 V swing
XRR2 vddhv rmn vss rppd w=1u l={lsync} b=0 m=1  $ 0.3 V swing
XMR er ibias vss vss sg13_hv_nmos w={2u*isync/20u/max(1,floor(isync/20u))} l=0.5u ng=1 m={max(1,floor(isync/20u))}  $ 0.1 mA resolves within one cycle
XMRF rmn fa er vss sg13_hv_nmos w={max(32u*isync/400u,0.5u)} l=0.45u ng=1 m=1  $ sets the master within a 1 ns reset at slow, against its body effect

* RESET RETIMING SLAVE
XQT1 tt ckp et vss npn13G2 Nx=1  $ clock pair
XQT2 ht ckn et vss npn13G2 Nx=1  $ clock pair
XQT3 rsn rmp tt vss npn13G2 Nx=1  $ track pair
XQT4 rsp rmn tt vss npn13G2 Nx=1  $ track pair
XQT5 rsn rsp ht vss npn13G2 Nx=1  $ hold pair
XQT6 rsp rsn ht vss npn13G2 Nx=1  $ hold pair
XRT1 vddhv rsp vss rppd w=1u l={lsync} b=0 m=1  $ 0.3 V swing
XRT2 vddhv rsn vss rppd w=1u l={lsync} b=0 m=1  $ 0.3 V swing
XMT et ibias vss vss sg13_hv_nmos w={2u*isync/20u/max(1,floor(isync/20u))} l=0.5u ng=1 m={max(1,floor(isync/20u))}  $ 0.1 mA
XMTF rsn fa et vss sg13_hv_nmos w={max(32u*isync/400u,0.5u)} l=0.45u ng=1 m=1  $ sets the slave within a 1 ns reset at slow

* MODULUS OUT FOLLOWERS, CLOCK OF THE P REGISTER
XQF1 vddhv mop mpl vss npn13G2 Nx=1  $ small follower, the p register is slow
XQF2 vddhv mon mnl vss npn13G2 Nx=1  $ pair with XQF1
XMF1 mpl ibias vss vss sg13_hv_nmos w={2u*imef/20u/max(1,floor(imef/20u))} l=0.5u ng=1 m={max(1,floor(imef/20u))}  $ 40 uA
XMF2 mnl ibias vss vss sg13_hv_nmos w={2u*imef/20u/max(1,floor(imef/20u))} l=0.5u ng=1 m={max(1,floor(imef/20u))}  $ 40 uA

* P MASTER (transparent while modulus out is high, and throughout reset)
XQP1 tp mpl ep vss npn13G2 Nx=1  $ clock pair
XQP2 hp mnl ep vss npn13G2 Nx=1  $ clock pair
XQP3 pmn vref tp vss npn13G2 Nx=1  $ reference side, wins while p is high
XQP4 pmp ph tp vss npn13G2 Nx=1  $ shifted p against vref
XQP5 pmn pmp hp vss npn13G2 Nx=1  $ hold pair
XQP6 pmp pmn hp vss npn13G2 Nx=1  $ hold pair
XRP1 vddhv pmp vss rppd w=1u l={lpff} b=0 m=1  $ 0.3 V swing
XRP2 vddhv pmn vss rppd w=1u l={lpff} b=0 m=1  $ 0.3 V swing
XMP ep ibias vss vss sg13_hv_nmos w={2u*ipff/20u/max(1,floor(ipff/20u))} l=0.5u ng=1 m={max(1,floor(ipff/20u))}  $ 50 uA, flips within one input cycle
XMPF tp fa ep vss sg13_hv_nmos w={max(32u*ipff/400u,0.5u)} l=0.45u ng=1 m=1  $ forces the track side in reset so a new p passes, wide because its source sits near 1 V

* P SLAVE (transparent while modulus out is low)
XQQ1 tq mnl eq vss npn13G2 Nx=1  $ clock pair
XQQ2 hq mpl eq vss npn13G2 Nx=1  $ clock pair
XQQ3 pen pmp tq vss npn13G2 Nx=1  $ track pair
XQQ4 pep pmn tq vss npn13G2 Nx=1  $ track pair
XQQ5 pen pep hq vss npn13G2 Nx=1  $ hold pair
XQQ6 pep pen hq vss npn13G2 Nx=1  $ hold pair
XRQ1 vddhv pep vss rppd w=1u l={lpff} b=0 m=1  $ 0.3 V swing
XRQ2 vddhv pen vss rppd w=1u l={lpff} b=0 m=1  $ 0.3 V swing
XMQ eq ibias vss vss sg13_hv_nmos w={2u*ipff/20u/max(1,floor(ipff/20u))} l=0.5u ng=1 m={max(1,floor(ipff/20u))}  $ 50 uA

* LEVEL SHIFTERS FROM THE 1.2 V DOMAIN
* Resistor loads give each shifter a single operating point. ph hangs from the supply on 20 kohm
* alone, so it returns within a fraction of a nanosecond when p falls. rst pulls rx down so that the
* inverter drives the force gates to the full 2.5 V.
XMPS ph p ps vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1  $ degenerated switch, about 30 uA while p is high
XRPS ps vss vss rppd w=1u l=38.7u b=0 m=1  $ 10 kohm sets the current from the 1.2 V level
XRPH vddhv ph vss rppd w=1u l=77.6u b=0 m=1  $ 20 kohm, p high sits about 0.6 V under the supply
XMRS rx rst vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1  $ pulls rx under 0.3 V against 10 kohm at the slow corner
XRRX vddhv rx vss rppd w=1u l=38.7u b=0 m=1  $ 10 kohm, 0.24 mA only during reset, fa falls about 0.3 ns after rst
XMRB3 fa rx vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1  $ drives the force gates
XMRB4 fa rx vddhv vddhv sg13_hv_pmos w=12u l=0.45u ng=1 m=1  $ about 80 fF of force gates to the full supply within 0.3 ns at slow

* WIRE LOADS
cwckp ckp vss 6f
cwckn ckn vss 6f
cwoutp outp vss 4f
cwoutn outn vss 4f
cwap ap vss 2f
cwan an vss 2f
cwyp yp vss 2f
cwyn yn vss 2f
cwgp gp vss 2f
cwgn gn vss 2f
cwcp cp vss 2f
cwcn cn vss 2f
cwmop mop vss 4f
cwmon mon vss 4f
cwsp sp vss 2f
cwsn sn vss 1f
cwrmp rmp vss 1f
cwrmn rmn vss 1f
cwrsp rsp vss 2f
cwrsn rsn vss 1f
cwmpl mpl vss 2f
cwmnl mnl vss 2f
cwpmp pmp vss 1f
cwpmn pmn vss 1f
cwpep pep vss 1f
cwpen pen vss 2f
cwph ph vss 2f
cwfa fa vss 6f
cwvref vref vss 4f
cwibias ibias vss 4f
cwp p vss 3f
cwmip mip vss 3f
cwmin min vss 3f
cwrst rst vss 3f
cwrx rx vss 2f
cwps ps vss 1f
.ends
