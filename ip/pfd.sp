.subckt pfd ref fb en frc_up frc_dn up upb dn dnb vdd vss

* The master, the slave and the reset gate are static, so en and the clocks can stop in any state.

* REF FLOP MASTER
* The master is cleared from the start of the reset while its own slave is set, and is free again once q falls.
* An edge that arrives during the rest of the reset is held in the master and passed on at release, not lost.
XMF1 mu rstnb nu vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ clears the master well within the reset pulse
XMF2 nu qu vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ clears the master well within the reset pulse
XMF3 mu enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ en low clears the master, static
XMF4 mu ref au vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ hold path only, minimum load on the input
XMF5 au mbu vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ hold path only
XMF6 bu rstnb tu vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ sets the master while the input is low, ns available
XMF7 bu qu tu vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ sets the master while the input is low, ns available
XMF8 tu enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ sets the master while the input is low, ns available
XMF9 mu ref bu vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ sets the master while the input is low, ns available
XMF10 mu mbu bu vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ hold path only
XMF11 mbu mu vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ feedback inverter, light load
XMF12 mbu mu vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ feedback inverter, light load

* REF FLOP SLAVE
XMF13 su rstd cu vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ three-high stack on the input to output path, widened
XMF14 cu ref eu vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ three-high stack on the input to output path, widened
XMF15 eu mu vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ three-high stack on the input to output path, widened
XMF16 cu qu vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ hold path only
XMF17 su rstd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ reset edge, part of the pulse width
XMF18 fu ref vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ hold path only
XMF19 fu mu vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ hold path only
XMF20 su qu fu vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ hold path only
XMF21 qu su vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ drives the reset gate and the hold devices
XMF22 qu su vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ half the pmos for a centred threshold
* The output path has its own inverter, because the load of the reset gate changes with the state of the other flop.
XMF23 ou su vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ drives the delay chain and the output gate
XMF24 ou su vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ half the pmos for a centred threshold

* FB FLOP MASTER
XMG1 md rstnb nd vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ same as the ref flop
XMG2 nd qd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ same as the ref flop
XMG3 md enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the ref flop
XMG4 md fb ad vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the ref flop
XMG5 ad mbd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the ref flop
XMG6 bd rstnb td vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the ref flop
XMG7 bd qd td vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the ref flop
XMG8 td enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the ref flop
XMG9 md fb bd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the ref flop
XMG10 md mbd bd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the ref flop
XMG11 mbd md vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ same as the ref flop
XMG12 mbd md vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the ref flop

* FB FLOP SLAVE
XMG13 sd rstd cd vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ same as the ref flop
XMG14 cd fb ed vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ same as the ref flop
XMG15 ed md vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ same as the ref flop
XMG16 cd qd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the ref flop
XMG17 sd rstd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ same as the ref flop
XMG18 fd fb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ same as the ref flop
XMG19 fd md vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ same as the ref flop
XMG20 sd qd fd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ same as the ref flop
XMG21 qd sd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ same as the ref flop
XMG22 qd sd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ same as the ref flop
XMG23 od sd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ same as the ref flop
XMG24 od sd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ same as the ref flop

* RESET GATE
* The both-high stack is split in two with the inputs in opposite order, so qu and qd see the same load.
XMR1 rstn qu g1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ half of the split two-high stack
XMR2 g1 qd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ half of the split two-high stack
XMR3 rstn qd g2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ other half, inputs swapped
XMR4 g2 qu vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ other half, inputs swapped
XMR5 rstn enb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ en low holds the reset, static
XMR6 g3 enb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ in series with the release devices
XMR7 rstn qu g3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ release edge, equal to the qd device
XMR8 rstn qd g3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ release edge, equal to the qu device
XMR9 enb en vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1  $ static control
XMR10 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static control

* RESET DELAY
XRD rstn late vss rppd w=0.5u l=19u b=0 m=1  $ with CD sets most of the pulse width, tracks no transistor
XCD late vss cap_cmim w=4u l=4u m=1  $ with RD sets most of the pulse width, tracks no transistor
XMD1 lateb late vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ strong enough to follow the RC edge
XMD2 lateb late vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ strong enough to follow the RC edge
XMD3 rstnb rstn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ release path
XMD4 rstnb rstn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ release path
* rstd waits for the delayed late but follows rstn at release, so the flops are blind for a short time only.
XMD5 rstd lateb k3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1  $ two-high stack, doubled, last to switch
XMD6 k3 rstnb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1  $ two-high stack, doubled
XMD7 rstd lateb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ recovers the RC side, ns available
XMD8 rstd rstnb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ release edge

* UP RISE DELAY
* The chain holds back the rising edge of up but not the falling edge. This removes the gate part of the reset loop
* from the output pulse, which then follows the RC and changes little over the corners.
XMCu1 ru1 ou vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu2 ru1 ou vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu3 ru2 ru1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu4 ru2 ru1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu5 ru3 ru2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu6 ru3 ru2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu7 ru4 ru3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu8 ru4 ru3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu9 ru5 ru4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu10 ru5 ru4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu11 ru6 ru5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu12 ru6 ru5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu13 ru7 ru6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu14 ru7 ru6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu15 ru8 ru7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu16 ru8 ru7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu17 ru9 ru8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu18 ru9 ru8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu19 ru10 ru9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu20 ru10 ru9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu21 ru11 ru10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu22 ru11 ru10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu23 lu ru11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps
XMCu24 lu ru11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum inverter, twelve of them give about 400 ps

* UP OUTPUT
XMOu1 xbu ou ju vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ two-high stack, doubled
XMOu2 ju lu vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ two-high stack, doubled, sets the rising edge
XMOu3 xbu frc_up vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ force path, timing not critical
XMOu4 ku frc_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ in series with the data devices
XMOu5 xbu ou ku vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ sets the falling edge, two-high
XMOu6 xbu lu ku vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ switches after ou, not on the timed path
XMOu7 yu xbu vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ fan-out of three
XMOu8 yu xbu vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ fan-out of three
XMOu9 vu yu vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ fan-out of three
XMOu10 vu yu vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ fan-out of three
XMOu11 up vu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  $ about 40 fF of level shifter and wire
XMOu12 up vu vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ about 40 fF of level shifter and wire
XMOu13 upb yu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  $ equal to the true branch
XMOu14 upb yu vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ equal to the true branch

* DN RISE DELAY
XMCd1 rd1 od vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd2 rd1 od vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd3 rd2 rd1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd4 rd2 rd1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd5 rd3 rd2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd6 rd3 rd2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd7 rd4 rd3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd8 rd4 rd3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd9 rd5 rd4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd10 rd5 rd4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd11 rd6 rd5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd12 rd6 rd5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd13 rd7 rd6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd14 rd7 rd6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd15 rd8 rd7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd16 rd8 rd7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd17 rd9 rd8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd18 rd9 rd8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd19 rd10 rd9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd20 rd10 rd9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd21 rd11 rd10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd22 rd11 rd10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side
XMCd23 ld rd11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMCd24 ld rd11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the up side

* DN OUTPUT
XMOd1 xbd od jd vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ same as the up side
XMOd2 jd ld vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ same as the up side
XMOd3 xbd frc_dn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMOd4 kd frc_dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ same as the up side
XMOd5 xbd od kd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ same as the up side
XMOd6 xbd ld kd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ same as the up side
XMOd7 yd xbd vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ same as the up side
XMOd8 yd xbd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ same as the up side
XMOd9 vd yd vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ same as the up side
XMOd10 vd yd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ same as the up side
XMOd11 dn vd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  $ same as the up side
XMOd12 dn vd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ same as the up side
XMOd13 dnb yd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  $ same as the up side
XMOd14 dnb yd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ same as the up side

* WIRES
cwmu mu 0 0.5f
cwmd md 0 0.5f
cwsu su 0 1f
cwsd sd 0 1f
cwqu qu 0 1f
cwqd qd 0 1f
cwou ou 0 0.5f
cwod od 0 0.5f
cwrstn rstn 0 1f
cwlate late 0 0.5f
cwrstd rstd 0 3f
cwrstnb rstnb 0 2f
cwxbu xbu 0 0.5f
cwxbd xbd 0 0.5f
cwyu yu 0 1f
cwyd yd 0 1f
cwvu vu 0 0.5f
cwvd vd 0 0.5f
cwup up 0 1.5f
cwupb upb 0 1.5f
cwdn dn 0 1.5f
cwdnb dnb 0 1.5f
.ends
