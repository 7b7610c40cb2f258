pump bench: DAC, up/dn match, compliance, drive timing, common-mode loop

.param vrep_v = 1.5
* Nodes between off devices float in some static states. The shunt lets the operating point
* converge without stepping and moves the measured currents by under 1 nA.
.options method=trap rshunt=1e10

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
vss vss 0 0
vdrive vdd_drive 0 {vdd}
iref 0 iref dc 20u
vrep vrep 0 {vrep_v}

* PUMP
xdut up upb dn dnb code0 code1 code2 code3 code4 iref vrep idle outp_pin outn_pin vdd vddhv vss pump
cidle idle 0 20f

* OUTPUTS
* Ammeters sit between the pins and the bench nodes, so the holder and the load capacitors
* never enter the measured current. The switches release the outputs for the loop test.
vip outp outp_pin 0
vin outn outn_pin 0
sholdp outp holdp release 0 hold
sholdn outn holdn release 0 hold
.model hold sw(vt=0.5 vh=0.1 ron=1m roff=1e12)
vrelease release 0 pulse(1 1 1 1n 1n 1 2)
voutp holdp hold_cm 0
voutn holdn hold_cm 0
vcm hold_cm 0 {vrep_v}
cloadp outp 0 30p
cloadn outn 0 30p
gdiff outp outn outp outn 1m

* CODES
vcode code_value 0 16
bc0 code0_src 0 v = 1.2*(floor(v(code_value)+0.5) - 2*floor(floor(v(code_value)+0.5)/2))
bc1 code1_src 0 v = 1.2*(floor(v(code_value)/2+0.25) - 2*floor(v(code_value)/4+0.125))
bc2 code2_src 0 v = 1.2*(floor(v(code_value)/4+0.125) - 2*floor(v(code_value)/8+0.0625))
bc3 code3_src 0 v = 1.2*(floor(v(code_value)/8+0.0625) - 2*floor(v(code_value)/16+0.03125))
bc4 code4_src 0 v = 1.2*(floor(v(code_value)/16+0.03125) - 2*floor(v(code_value)/32+0.015625))
rc0 code0_src code0 1k
rc1 code1_src code1 1k
rc2 code2_src code2 1k
rc3 code3_src code3 1k
rc4 code4_src code4 1k

* PFD STAND-IN
* Each pump input is a 30 ps ramp through two 1.2 V inverters.
vupe up_src 0 pwl(0 0)
vupbe upb_src 0 pwl(0 1.2)
vdne dn_src 0 pwl(0 0)
vdnbe dnb_src 0 pwl(0 1.2)

xd1n up_mid up_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd1p up_mid up_src vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd2n up up_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd2p up up_mid vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd3n upb_mid upb_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd3p upb_mid upb_src vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd4n upb upb_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd4p upb upb_mid vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd5n dn_mid dn_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd5p dn_mid dn_src vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd6n dn dn_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd6p dn dn_mid vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd7n dnb_mid dnb_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd7p dnb_mid dnb_src vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd8n dnb dnb_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd8p dnb dnb_mid vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1


.control
set num_threads=1

op
set base = $curplot
setplot const
let hv = {$base}.v(vddhv)
let half = hv/2
let vr = {$base}.v(vrep)
let vrep_lo = 1.2
let vrep_hi = 1.75
setplot $base

* STATES
* The event sources set idle, up or dn at t = 0, and each state is one sweep.
alter @vupe[pwl] = [ 0 0 ]
alter @vupbe[pwl] = [ 0 1.2 ]
alter @vdne[pwl] = [ 0 0 ]
alter @vdnbe[pwl] = [ 0 1.2 ]
dc voutp -0.2 0.2 0.2 voutn -0.2 0.2 0.2
let d = (i(vip) - i(vin))/2
set idle_grid = $curplot
alter vcm = $&vrep_lo
alter vrep = $&vrep_lo
op
let d = (i(vip) - i(vin))/2
set idle_vlo = $curplot
alter vcm = $&vrep_hi
alter vrep = $&vrep_hi
op
let d = (i(vip) - i(vin))/2
set idle_vhi = $curplot
alter vcm = $&vr
alter vrep = $&vr

alter @vupe[pwl] = [ 0 1.2 ]
alter @vupbe[pwl] = [ 0 0 ]
dc vcode 1 31 1
let d = (i(vip) - i(vin))/2
set up_dac = $curplot
dc voutp -0.2 0.2 0.2 voutn -0.2 0.2 0.2
let d = (i(vip) - i(vin))/2
set up_grid = $curplot
dc vcm 0.5 2.3 0.025
let d = (i(vip) - i(vin))/2
set up_cm = $curplot
alter vcm = $&vrep_lo
alter vrep = $&vrep_lo
op
let d = (i(vip) - i(vin))/2
set up_vlo = $curplot
alter vcm = $&vrep_hi
alter vrep = $&vrep_hi
op
let d = (i(vip) - i(vin))/2
set up_vhi = $curplot
alter vcm = $&vr
alter vrep = $&vr
alter iref = 18u
op
let d = (i(vip) - i(vin))/2
set up_ilo = $curplot
alter iref = 22u
op
let d = (i(vip) - i(vin))/2
set up_ihi = $curplot
alter iref = 20u

alter @vupe[pwl] = [ 0 0 ]
alter @vupbe[pwl] = [ 0 1.2 ]
alter @vdne[pwl] = [ 0 1.2 ]
alter @vdnbe[pwl] = [ 0 0 ]
dc vcode 1 31 1
let d = (i(vip) - i(vin))/2
set dn_dac = $curplot
dc voutp -0.2 0.2 0.2 voutn -0.2 0.2 0.2
let d = (i(vip) - i(vin))/2
set dn_grid = $curplot
dc vcm 0.5 2.3 0.025
let d = (i(vip) - i(vin))/2
set dn_cm = $curplot
alter vcm = $&vrep_lo
alter vrep = $&vrep_lo
op
let d = (i(vip) - i(vin))/2
set dn_vlo = $curplot
alter vcm = $&vrep_hi
alter vrep = $&vrep_hi
op
let d = (i(vip) - i(vin))/2
set dn_vhi = $curplot
alter vcm = $&vr
alter vrep = $&vr
alter @vdne[pwl] = [ 0 0 ]
alter @vdnbe[pwl] = [ 0 1.2 ]

* DAC
setplot const
* Between pulses only the keepers drive the outputs, and they cancel in the difference.
let iup = {$up_dac}.d
let idn = -{$dn_dac}.d
let icode = (iup + idn)/2
let lsb = (icode[30] - icode[0])/30
let steps = (icode[1,30] - icode[0,29])/lsb
let dnl_lsb = vecmax(abs(steps - 1))
let step_min_lsb = vecmin(steps)
let i_code1_ua = icode[0]*1e6
let i_code5_ua = icode[4]*1e6
let i_code16_ua = icode[15]*1e6
let i_code31_ua = icode[30]*1e6
echo "i_code1_ua = $&i_code1_ua"
echo "i_code5_ua = $&i_code5_ua"
echo "i_code16_ua = $&i_code16_ua"
echo "i_code31_ua = $&i_code31_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "step_min_lsb = $&step_min_lsb"

* MATCH
* Each output anywhere in vrep +/- 0.2 V, code 16.
let gu = {$up_grid}.d - {$idle_grid}.d
let gd = {$idle_grid}.d - {$dn_grid}.d
let match = 200*abs(gu - gd)/(gu + gd)
let match_pct = vecmax(match)
let match_cm_pct = match[4]
echo "match_pct = $&match_pct"
echo "match_cm_pct = $&match_cm_pct"
let mu = {$up_vlo}.d - {$idle_vlo}.d
let md = {$idle_vlo}.d - {$dn_vlo}.d
let match_vrep_lo_pct = 200*abs(mu - md)/(mu + md)
let i_vrep_lo_ua = 1e6*(mu + md)/2
let mu = {$up_vhi}.d - {$idle_vhi}.d
let md = {$idle_vhi}.d - {$dn_vhi}.d
let match_vrep_hi_pct = 200*abs(mu - md)/(mu + md)
let i_vrep_hi_ua = 1e6*(mu + md)/2
echo "match_vrep_lo_pct = $&match_vrep_lo_pct"
echo "match_vrep_hi_pct = $&match_vrep_hi_pct"
echo "i_vrep_lo_ua = $&i_vrep_lo_ua"
echo "i_vrep_hi_ua = $&i_vrep_hi_ua"
let i_iref_lo_ua = 1e6*({$up_ilo}.d - {$idle_vlo}.d*0)
let i_iref_hi_ua = 1e6*({$up_ihi}.d - {$idle_vlo}.d*0)
echo "i_code16_iref18_ua = $&i_iref_lo_ua"
echo "i_code16_iref22_ua = $&i_iref_hi_ua"

* COMPLIANCE
* Both outputs are swept together. The keepers cancel in the difference, so no idle sweep is needed.
let vsweep = {$up_cm}.v(hold_cm)
let cu = {$up_cm}.d
let cd = -{$dn_cm}.d
let nref = 40
let cu0 = cu[nref]
let cd0 = cd[nref]
let bad = (abs(cu/cu0 - 1) gt 0.02) or (abs(cd/cd0 - 1) gt 0.02)
let compliance_lo_v = vsweep[0]
let compliance_hi_v = vsweep[length(vsweep)-1]
let n = nref
while n > 0
  if bad[n-1] > 0.5
    let compliance_lo_v = vsweep[n]
    break
  end
  let n = n - 1
end
let n = nref
while n < length(vsweep) - 1
  if bad[n+1] > 0.5
    let compliance_hi_v = vsweep[n]
    break
  end
  let n = n + 1
end
echo "compliance_lo_v = $&compliance_lo_v"
echo "compliance_hi_v = $&compliance_hi_v"

* DRIVE TIMING
* Four events at code 16, 6 ns apart: both 200 ps, both 150 ps, up leading by 2 ns and
* dn leading by 2 ns. Skew is read on the first two, whose history is the same for up and dn.
alter vcode = 16
alter @vupe[pwl] = [ 0 0 1n 0 1.03n 1.2 1.2n 1.2 1.23n 0 7n 0 7.03n 1.2 7.15n 1.2 7.18n 0 13n 0 13.03n 1.2 15.2n 1.2 15.23n 0 23n 0 23.03n 1.2 23.2n 1.2 23.23n 0 ]
alter @vupbe[pwl] = [ 0 1.2 1n 1.2 1.03n 0 1.2n 0 1.23n 1.2 7n 1.2 7.03n 0 7.15n 0 7.18n 1.2 13n 1.2 13.03n 0 15.2n 0 15.23n 1.2 23n 1.2 23.03n 0 23.2n 0 23.23n 1.2 ]
alter @vdne[pwl] = [ 0 0 1n 0 1.03n 1.2 1.2n 1.2 1.23n 0 7n 0 7.03n 1.2 7.15n 1.2 7.18n 0 15n 0 15.03n 1.2 15.2n 1.2 15.23n 0 21n 0 21.03n 1.2 23.2n 1.2 23.23n 0 ]
alter @vdnbe[pwl] = [ 0 1.2 1n 1.2 1.03n 0 1.2n 0 1.23n 1.2 7n 1.2 7.03n 0 7.15n 0 7.18n 1.2 15n 1.2 15.03n 0 15.2n 0 15.23n 1.2 21n 1.2 21.03n 0 23.2n 0 23.23n 1.2 ]
tran 1p 27n 0 2p

* skew from pin to switch gate, up against dn
let skew = 0
let e = 1
while e < 3
  meas tran tu_in when v(up)=0.6 rise=$&e > /dev/null
  meas tran td_in when v(dn)=0.6 rise=$&e > /dev/null
  meas tran tu_n when v(xdut.up_no)=$&half rise=$&e > /dev/null
  meas tran td_n when v(xdut.dn_no)=$&half rise=$&e > /dev/null
  meas tran tu_p when v(xdut.up_po)=$&half fall=$&e > /dev/null
  meas tran td_p when v(xdut.dn_po)=$&half fall=$&e > /dev/null
  meas tran tu_in_off when v(up)=0.6 fall=$&e > /dev/null
  meas tran td_in_off when v(dn)=0.6 fall=$&e > /dev/null
  meas tran tu_n_off when v(xdut.up_no)=$&half fall=$&e > /dev/null
  meas tran td_n_off when v(xdut.dn_no)=$&half fall=$&e > /dev/null
  meas tran tu_p_off when v(xdut.up_po)=$&half rise=$&e > /dev/null
  meas tran td_p_off when v(xdut.dn_po)=$&half rise=$&e > /dev/null
  let s1 = abs((tu_n - tu_in) - (td_n - td_in))
  let s2 = abs((tu_p - tu_in) - (td_p - td_in))
  let s3 = abs((tu_n_off - tu_in_off) - (td_n_off - td_in_off))
  let s4 = abs((tu_p_off - tu_in_off) - (td_p_off - td_in_off))
  if s1 > skew
    let skew = s1
  end
  if s2 > skew
    let skew = s2
  end
  if s3 > skew
    let skew = s3
  end
  if s4 > skew
    let skew = s4
  end
  if e = 1
    let delay_ps = (tu_n - tu_in)*1e12
    let stretch_ps = ((tu_n_off - tu_n) - (tu_in_off - tu_in))*1e12
  end
  let e = e + 1
end
let skew_ps = skew*1e12
echo "skew_ps = $&skew_ps"
echo "delay_ps = $&delay_ps"
echo "stretch_ps = $&stretch_ps"

* IDLE MARGINS
* A switch counts as conducting once its gate is within 0.3 V of its own source, well
* below threshold at every corner. Each idle edge is looked for after the previous window.
let von = 0.3
let on_up = ((v(xdut.up_no) - v(xdut.bot_up)) gt von) or ((v(xdut.top_up) - v(xdut.up_po)) gt von)
let on_dn = ((v(xdut.dn_no) - v(xdut.bot_dn)) gt von) or ((v(xdut.top_dn) - v(xdut.dn_po)) gt von)
let conducting = on_up or on_dn
let lead = 1
let lag = 1
let t_prev = 0
let e = 1
while e < 5
  meas tran t_on when conducting=0.5 rise=$&e > /dev/null
  meas tran t_off when conducting=0.5 fall=$&e > /dev/null
  meas tran t_idle_fall when v(idle)=$&half fall=1 td=$&t_prev > /dev/null
  meas tran t_idle_rise when v(idle)=$&half rise=1 td=$&t_off > /dev/null
  if t_on - t_idle_fall < lead
    let lead = t_on - t_idle_fall
  end
  if t_idle_rise - t_off < lag
    let lag = t_idle_rise - t_off
  end
  let t_prev = t_off
  let e = e + 1
end
let overlap = conducting and (v(idle) gt half)
meas tran overlap_time integ overlap from=0 to=27n > /dev/null
let idle_lead_ps = lead*1e12
let idle_lag_ps = lag*1e12
let idle_overlap_ps = overlap_time*1e12
echo "idle_lead_ps = $&idle_lead_ps"
echo "idle_lag_ps = $&idle_lag_ps"
echo "idle_overlap_ps = $&idle_overlap_ps"

* RESET CHARGE
* Net differential charge of the 200 ps event, which a locked loop sees every cycle.
let idiff = (i(vip) - i(vin))/2
meas tran q_reset integ idiff from=0.9n to=4.9n > /dev/null
meas tran q_base integ idiff from=0.1n to=0.9n > /dev/null
let q_reset_fc = (q_reset - q_base*5)*1e15
echo "q_reset_fc = $&q_reset_fc"

* COMMON-MODE LOOP
* Outputs released at 20 ns from 0.2 V below vrep onto the 30 pF loads, with the
* differential held by gdiff and the PFD quiet.
setplot const
let vstart = vr - 0.2
alter @vupe[pwl] = [ 0 0 ]
alter @vupbe[pwl] = [ 0 1.2 ]
alter @vdne[pwl] = [ 0 0 ]
alter @vdnbe[pwl] = [ 0 1.2 ]
alter vcm = $&vstart
alter @vrelease[pulse] = [ 1 0 20n 1n 1n 1 2 ]
tran 2n 6u 0 20n
let cm = (v(outp) + v(outn))/2 - vr
meas tran cm_final avg cm from=5.5u to=6u > /dev/null
let cm_dev = abs(cm - cm_final)
meas tran t_settle when cm_dev=4m fall=last > /dev/null
let cm_err_mv = cm_final*1e3
let cm_settle_us = (t_settle - 20n)*1e6
echo "cm_err_mv = $&cm_err_mv"
echo "cm_settle_us = $&cm_settle_us"
meas tran i_hv avg i(vhv) from=5.5u to=6u > /dev/null
meas tran i_lv avg i(vdd) from=5.5u to=6u > /dev/null
let power_idle_uw = -(i_hv*hv + i_lv*1.2)*1e6
echo "power_idle_uw = $&power_idle_uw"
.endc
.end
