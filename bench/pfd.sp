pfd reset pulse, matching, linearity, enable and force bench
.param dphi=0 en_on=1n frc_on=1u tstop=30n edge=40p
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REF AND FB THROUGH TWO INVERTERS EACH
* fb is high 0.3 ns less than ref. Falling edges a few ps apart stop ngspice with a too-small time step, and the PFD uses rising edges only.
vref rsrc 0 pulse(0 {vdd} 9n {edge} {edge} {4n-edge} 8n)
vfb fsrc 0 pulse(0 {vdd} {9n+dphi} {edge} {edge} {3.7n-edge} 8n)
XRP1 r1 rsrc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRN1 r1 rsrc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRP2 r2 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRN2 r2 r1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XFP1 f1 fsrc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XFN1 f1 fsrc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XFP2 f2 f1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XFN2 f2 f1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vrefi r2 ref 0
vfbi f2 fb 0

* CONTROLS
ven esrc 0 pwl(0 0 {en_on} 0 {en_on+50p} {vdd})
ren esrc en 1k
vfu usrc 0 pwl(0 0 {frc_on} 0 {frc_on+50p} {vdd} {frc_on+6n} {vdd} {frc_on+6.05n} 0)
rfu usrc frc_up 1k
vfd dsrc 0 pwl(0 0 {frc_on+10n} 0 {frc_on+10.05n} {vdd} {frc_on+16n} {vdd} {frc_on+16.05n} 0)
rfd dsrc frc_dn 1k

XDUT ref fb en frc_up frc_dn up upb dn dnb vdd vss pfd

* LEVEL SHIFTER INPUT LOADS
XL1P l1 up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XL1N l1 up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XL2P l2 upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XL2N l2 upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XL3P l3 dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XL3N l3 dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XL4P l4 dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XL4N l4 dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.control
set num_threads=1

* ALIGNED INPUTS
tran 2p 30n 0 2p
meas tran up_width trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn_width trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
meas tran upb_width trig v(upb) val=0.6 fall=3 targ v(upb) val=0.6 rise=3
meas tran up_rise when v(up)=0.6 rise=3
meas tran dn_rise when v(dn)=0.6 rise=3
meas tran ref_rise when v(ref)=0.6 rise=3
meas tran qref integ i(vrefi) from=24.9n to=25.4n
meas tran qfb integ i(vfbi) from=24.9n to=25.4n
meas tran up_edge trig v(up) val=0.24 rise=3 targ v(up) val=0.96 rise=3
let pulse_ps = 1e12*up_width
let dn_pulse_ps = 1e12*dn_width
let mismatch_ps = 1e12*(up_width - dn_width)
let skew_ps = 1e12*(up_rise - dn_rise)
let delay_ps = 1e12*(up_rise - ref_rise)
let upb_ps = 1e12*(upb_width - up_width)
let cin_ref_ff = 1e15*abs(qref)/v(vdd)[0]
let cin_fb_ff = 1e15*abs(qfb)/v(vdd)[0]
let edge_ps = 1e12*up_edge
echo "pulse_ps = $&pulse_ps"
echo "dn_pulse_ps = $&dn_pulse_ps"
echo "mismatch_ps = $&mismatch_ps"
echo "up_dn_skew_ps = $&skew_ps"
echo "ref_to_up_ps = $&delay_ps"
echo "upb_minus_up_ps = $&upb_ps"
echo "up_edge_ps = $&edge_ps"
echo "cin_ref_ff = $&cin_ref_ff"
echo "cin_fb_ff = $&cin_fb_ff"

* PHASE TO PULSE AT SMALL OFFSETS
foreach off -20 -10 -2 2 10 20
  alterparam dphi = {$off*1e-12}
  reset
  tran 5p 30n 0 5p
  meas tran wu trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
  meas tran wd trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
  let net = 1e12*(wu - wd)
  set net_$off = $&net
end
let gain_20 = ($net_20 - $net_-20)/40
let gain_10 = ($net_10 - $net_-10)/20
let gain_2 = ($net_2 - $net_-2)/4
echo "net_p20_ps = $net_20"
echo "net_m20_ps = $net_-20"
echo "net_p10_ps = $net_10"
echo "net_m10_ps = $net_-10"
echo "net_p2_ps = $net_2"
echo "net_m2_ps = $net_-2"
echo "gain_20ps = $&gain_20"
echo "gain_10ps = $&gain_10"
echo "gain_2ps = $&gain_2"

* LARGE OFFSETS, EVERY EDGE COUNTED
foreach off 7 -7
  alterparam dphi = {$off*1e-9}
  reset
  tran 10p 50n 0 10p
  meas tran wu3 trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
  meas tran wd3 trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
  meas tran wu5 trig v(up) val=0.6 rise=5 targ v(up) val=0.6 fall=5
  meas tran wd5 trig v(dn) val=0.6 rise=5 targ v(dn) val=0.6 fall=5
  let lead = 1e9*max(wu5 - wd5, wd5 - wu5)
  let drift = 1e12*max(abs(wu5 - wu3), abs(wd5 - wd3))
  set lead_$off = $&lead
  set drift_$off = $&drift
end
echo "lead_p7_ns = $lead_7"
echo "lead_m7_ns = $lead_-7"
echo "drift_p7_ps = $drift_7"
echo "drift_m7_ps = $drift_-7"

* ENABLE AND FORCE
alterparam dphi = 0
alterparam en_on = 40n
alterparam frc_on = 12n
reset
tran 10p 60n 0 10p
meas tran up_off max v(up) from=2n to=11n
meas tran dn_off max v(dn) from=2n to=21n
meas tran up_frc min v(up) from=13n to=18n
meas tran dn_frc_min min v(dn) from=23n to=28n
meas tran up_frc_off max v(up) from=23n to=28n
meas tran dn_frc_off max v(dn) from=13n to=18n
meas tran both_off max v(up) from=30n to=40n
meas tran w_on trig v(up) val=0.6 rise=2 targ v(up) val=0.6 fall=2
let idle_mv = 1000*max(max(up_off, dn_off), max(both_off, max(up_frc_off, dn_frc_off)))
let force_mv = 1000*min(up_frc, dn_frc_min)
let enabled_ps = 1e12*w_on
echo "disabled_max_mv = $&idle_mv"
echo "forced_min_mv = $&force_mv"
echo "pulse_after_enable_ps = $&enabled_ps"
.endc
.end
