loop filter: opamp, lpf_net and sampled cmfb with an ideal pump

.param vrepv=1.5 ibv=20u holdv=0 acinj=0 acpump=0
.param tforce=1u tfree=2u tstep=2.2u istep=0 iup=0 ialt=0
.param powerup=0 tramp=10n ttrain=19.91n pfdv={vdd} tpfd=1
.options method=trap

* SUPPLIES AND REFERENCES
* With powerup=1 the supplies, the bias currents and vrep ramp from zero over tramp.
Vhv vddhv 0 pwl(0 {vddhv*(1-powerup)} {tramp} {vddhv})
Vlv vdd 0 pwl(0 {vdd*(1-powerup)} {tramp} {vdd})
Vload vload 0 pwl(0 {vddhv*(1-powerup)} {tramp} {vddhv})
Vrep vrep 0 pwl(0 {vrepv*(1-powerup)} {tramp} {vrepv} {tstep} {vrepv} {tstep+1n} {vrepv+0.1})
Vrepin vrepin 0 pwl(0 {vrepv*(1-powerup)} {tramp} {vrepv})
Iop vddhv ibop pwl(0 {ibv*(1-powerup)} {tramp} {ibv})
Icm vddhv ibcm pwl(0 {ibv*(1-powerup)} {tramp} {ibv})

* FILTER UNDER TEST
xop ip in oap oan cmc ibop vddhv 0 opamp
xlpf ip in ctlp ctln hold vdd vddhv 0 lpf_net
xcm ctlp ctln vrep idle pfd_en cmchold ibcm vdd vddhv 0 cmfb

* LOOP-GAIN INJECTION
* The differential sources sit at the opamp outputs, where the opamp's closed-loop output
* impedance is about a tenth of the load impedance near the crossover. The common-mode
* source sits between the hold capacitor and the opamp's cmc gates, and the symmetry
* keeps the two loops apart in one run.
Vinjp ctlp oap dc 0 ac {acinj}
Vinjn ctln oan dc 0 ac {acinj} 180
Vinjcm cmc cmchold dc 0 ac {acinj}

* RING CONTROL INPUTS
* A resistive tail (about 400 uA at vrep = 1.5 V) rather than a current source keeps the
* operating point search away from a reverse-biased base-emitter junction.
XQ1 vload ctlp ringe1 0 npn13G2 Nx=1 selft=0   $ 0.4 mW, self-heating off so the operating point converges
XQ2 vload ctln ringe2 0 npn13G2 Nx=1 selft=0   $ same
Rring1 ringe1 ringtail 1k
Rring2 ringe2 ringtail 1k
Rringtail ringtail 0 1.5k
Cwire1 ctlp 0 15f
Cwire2 ctln 0 15f

* PUMP
* Every pump source sits between pumpp and pumpn, so the current is purely differential.
* Positive current leaves ip and enters in, as an up pulse does.
Vmeasp ip pumpp 0
Vmeasn pumpn in 0
Ipump pumpp pumpn dc 0 ac {acpump}
Iupburst pumpp pumpn pulse(0 {iup} 20n 40p 40p 460p 8n 16)
Ialtup pumpp pumpn pulse(0 {ialt} 300n 40p 40p 460p 16n)
Ialtdn pumpn pumpp pulse(0 {ialt} 308n 40p 40p 460p 16n)
Istep pumpp pumpn pwl(0 0 20n 0 20.04n {istep})
Cpumpp ip 0 100f
Cpumpn in 0 100f

* PUMP COMMON-MODE LOOP
* The pump trims its own output common mode to vrep. Here a weak transconductance does it,
* and a 1 Gohm path across the filter fixes the integrator's DC point.
Bcmp ip 0 I = 5u*((v(ip)+v(in))/2 - v(vrepin))
Bcmn in 0 I = 5u*((v(ip)+v(in))/2 - v(vrepin))
Rdcp ip ctlp 1g
Rdcn in ctln 1g

* IDLE, HOLD AND PFD ENABLE
* idle falls 50 ps before each pump pulse and rises 100 ps after it, and is forced low
* from tforce to tfree as in a gain trim. It follows vddhv, as the pump's output does with
* the PFD off. pfd_en rises at tpfd.
Vtrain train 0 pulse({vddhv} 0 {ttrain} 40p 40p 650p 8n)
Vforce force 0 pwl(0 0 {tforce} 0 {tforce+40p} 1 {tfree} 1 {tfree+40p} 0)
Bidle idlesrc 0 V = v(train)*(1-v(force))*v(vddhv)/{vddhv}
Ridle idlesrc idle 300
Vholdsrc holdsrc 0 pwl(0 {holdv*(1-powerup)} {tramp} {holdv})
Rhold holdsrc hold 500
Vpfdsrc pfdsrc 0 pwl(0 {pfdv} {tpfd} {pfdv} {tpfd+100p} {vdd})
Rpfd pfdsrc pfd_en 500

* REFERENCE FILTER
* The R, C1 and C2 devices of lpf_net around a near-ideal amplifier (8 GHz unity gain,
* 114 dB at DC) give 2 i Zf with this corner's R and C. Copies of the pump sources drive
* it, and 1 Gohm closes its DC loop as Rdcp does for the filter. With a whole lpf_net and a
* current-controlled copy of the pump current here the operating point search failed (NaN)
* after small changes elsewhere in the deck.
Ipumpref refp refn dc 0 ac {acpump}
Iupburstref refp refn pulse(0 {iup} 20n 40p 40p 460p 8n 16)
Ialtupref refp refn pulse(0 {ialt} 300n 40p 40p 460p 16n)
Ialtdnref refn refp pulse(0 {ialt} 308n 40p 40p 460p 16n)
Istepref refp refn pwl(0 0 20n 0 20.04n {istep})
Cpumprp refp 0 100f
Cpumprn refn 0 100f
Rcmrefp refp vrepin 1g
Rcmrefn refn vrepin 1g
Rdcrefp refp refoutp 1g
Rdcrefn refn refoutn 1g
Grefp refoutp vrepin refp refn 0.05
Grefn refoutn vrepin refn refp 0.05
Crefp refoutp vrepin 1p
Crefn refoutn vrepin 1p
Rrefp refoutp vrepin 10meg
Rrefn refoutn vrepin 10meg
XRrefp refp refmidp 0 rppd w=2u l=46.12u b=0 m=1
XC1refp refmidp refoutp cap_cmim w=67.8u l=67.8u m=4
XC2refp refp refoutp cap_cmim w=27.03u l=27.03u m=1
XRrefn refn refmidn 0 rppd w=2u l=46.12u b=0 m=1
XC1refn refmidn refoutn cap_cmim w=67.8u l=67.8u m=4
XC2refn refn refoutn cap_cmim w=27.03u l=27.03u m=1

* HOLD LEAKAGE
* Two spare cmfb cells with idle low hold their cmc at a fixed voltage, one with its error
* amplifier driven to the top and one to the bottom, so the sources read the switch leakage.
xleakhi leakhi leakhi vrepin 0 vdd leakcmchi ibleakhi vdd vload 0 cmfb
xleaklo leaklo leaklo vrepin 0 vdd leakcmclo ibleaklo vdd vload 0 cmfb
Vleakhi leakhi 0 pwl(0 {(vrepv+0.3)*(1-powerup)} {tramp} {vrepv+0.3})
Vleaklo leaklo 0 pwl(0 {(vrepv-0.3)*(1-powerup)} {tramp} {vrepv-0.3})
Vleakcmchi leakcmchi 0 pwl(0 {1.3*(1-powerup)} {tramp} 1.3)
Vleakcmclo leakcmclo 0 pwl(0 {1.3*(1-powerup)} {tramp} 1.3)
Ileakhi vload ibleakhi pwl(0 {ibv*(1-powerup)} {tramp} {ibv})
Ileaklo vload ibleaklo pwl(0 {ibv*(1-powerup)} {tramp} {ibv})

* RESISTOR OF THIS CORNER
XRcal rcal 0 0 rppd w=2u l=46.12u b=0 m=1
Vrcal rcal 0 1

* Without these the operating point search at slow fails for vrep = 1.7 V. The power-up
* starts from zero, where they would stop the first time point.
.nodeset v(ctlp)={vrepv*(1-powerup)} v(ctln)={vrepv*(1-powerup)} v(ip)={vrepv*(1-powerup)}
+ v(in)={vrepv*(1-powerup)} v(ringtail)={(vrepv-0.9)*(1-powerup)}

.control
set num_threads=1

* HOLD LEAKAGE, SUPPLY CURRENT, RESISTOR
op
let r_corner = -1/i(vrcal)
set rcorner = "$&r_corner"
let ileak = abs(i(vleakcmchi))
if abs(i(vleakcmclo)) > ileak
  let ileak = abs(i(vleakcmclo))
end
let droop_mv_us = ileak/3.3e-12*1e-3
let i_filter_ma = -(i(vhv) + i(vlv))*1e3
echo "droop_mv_us = $&droop_mv_us"
echo "i_filter_ma = $&i_filter_ma"

* STATIC COMMON MODE, LOOP GAINS AND SWING AT THREE VREP
foreach vr 1.5 1.25 1.7
  set sfx = ""
  if $vr < 1.4
    set sfx = "_vrep_lo"
  end
  if $vr > 1.6
    set sfx = "_vrep_hi"
  end
  alterparam vrepv=$vr
  alterparam acinj=0.5
  alterparam holdv=0
  reset
  op
  let cm_err_dc_mv = ((v(ctlp)+v(ctln))/2 - v(vrep))*1e3
  let cmc_v = v(cmc)
  echo "cm_err_dc_mv$sfx = $&cm_err_dc_mv"
  echo "cmc_v$sfx = $&cmc_v"

  ac dec 40 1k 2g
  let loopgain = -(v(oap)-v(oan))/(v(ctlp)-v(ctln))
  let opgain = -(v(oap)-v(oan))/(v(ip)-v(in))
  let cmloop = -v(cmchold)/v(cmc)
  meas ac gain_1k find vdb(opgain) at=1k
  meas ac gbw_hz when vdb(opgain)=0
  meas ac xover_hz when vdb(loopgain)=0
  meas ac xphase find vp(loopgain) at=xover_hz
  meas ac cm_dc_db find vdb(cmloop) at=1k
  meas ac cm_xover_hz when vdb(cmloop)=0
  meas ac cm_phase find vp(cmloop) at=cm_xover_hz
  let gbw_mhz = gbw_hz/1e6
  let xover_mhz = xover_hz/1e6
  let pm_deg = 180 + xphase*180/pi
  let cm_xover_mhz = cm_xover_hz/1e6
  let cm_pm_deg = 180 + cm_phase*180/pi
  let dc_gain_db = gain_1k
  echo "dc_gain_db$sfx = $&dc_gain_db"
  echo "gbw_mhz$sfx = $&gbw_mhz"
  echo "xover_mhz$sfx = $&xover_mhz"
  echo "pm_deg$sfx = $&pm_deg"
  echo "cm_loop_db$sfx = $&cm_dc_db"
  echo "cm_xover_mhz$sfx = $&cm_xover_mhz"
  echo "cm_pm_deg$sfx = $&cm_pm_deg"

* With C1 shorted the filter is R, so a DC pump current sweeps the outputs and the
* incremental opamp gain is read along the sweep.
  alterparam acinj=0
  alterparam holdv=1.2
  reset
  dc ipump -150u 150u 1u
  let vout = v(ctlp)-v(ctln)
  let vin = v(ip)-v(in)
  let gain = abs(deriv(vout)/deriv(vin))
  let npts = length(gain)
  let mid = floor(npts/2)
  let g0 = gain[mid]
  let k = mid
  let kk = k
  while kk < npts - 2
    let kk = k + 1
    if gain[kk] < g0/sqrt(2)
      break
    end
    let k = kk
  end
  let swing_pos = vout[k]/2
  let k = mid
  let kk = k
  while kk > 1
    let kk = k - 1
    if gain[kk] < g0/sqrt(2)
      break
    end
    let k = kk
  end
  let swing_neg = -vout[k]/2
  let swing_v = swing_pos
  if swing_neg < swing_v
    let swing_v = swing_neg
  end
  echo "swing_v$sfx = $&swing_v"
end
alterparam vrepv=1.5
alterparam holdv=0

* TRANSIMPEDANCE AGAINST THE IDEAL
alterparam acinj=0
alterparam acpump=1
reset
ac dec 20 10k 10meg
let ratio = (v(ctlp)-v(ctln))/(v(refoutp)-v(refoutn))
let magerr = abs(mag(ratio) - 1)*100
let pherr = abs(ph(ratio))*180/pi
meas ac zf_err_pct max magerr
meas ac zf_phase_deg max pherr
let zf_1meg = mag(v(refoutp)-v(refoutn))
meas ac zref_1meg_kohm find zf_1meg at=1meg
let zref_1meg_kohm = zref_1meg_kohm/1e3
echo "zf_err_pct = $&zf_err_pct"
echo "zf_phase_deg = $&zf_phase_deg"
echo "zref_1meg_kohm = $&zref_1meg_kohm"

* HOLD FUNCTION
* A trim-sized current (code 5) steps in with idle low, so cmc is held throughout.
alterparam holdv=1.2
alterparam istep=31.25u
alterparam tforce=10n
alterparam tfree=1
reset
tran 20p 400n 0 200p
let vc = v(ctlp)-v(ctln)
meas tran vc_390n find vc at=390n
let vc_hold_v = vc_390n
let r_hold_kohm = vc_hold_v/(2*31.25e-6)/1e3
let hold_err_pct = (vc_hold_v/(2*31.25e-6*$rcorner) - 1)*100
echo "vc_hold_v = $&vc_hold_v"
echo "r_hold_kohm = $&r_hold_kohm"
echo "hold_err_pct = $&hold_err_pct"

* SAMPLED OPERATION
* 16 up pulses of 50 fC, alternating 10 fC pulses from 300 ns, idle forced low from 1 us
* to 2 us, and a 100 mV step of vrep at 2.2 us.
alterparam istep=0
alterparam holdv=0
alterparam tforce=1u
alterparam tfree=2u
alterparam iup=100u
alterparam ialt=20u
reset
tran 20p 3.6u 0 200p
let vc = v(ctlp)-v(ctln)
let vcref = v(refoutp)-v(refoutn)
meas tran vc0 find vc at=18n
meas tran vc1 find vc at=290n
meas tran vcr0 find vcref at=18n
meas tran vcr1 find vcref at=290n
let q_err_pct = ((vc1-vc0)/(vcr1-vcr0) - 1)*100
let dvc_burst_mv = (vc1-vc0)*1e3
echo "dvc_burst_mv = $&dvc_burst_mv"
echo "q_err_pct = $&q_err_pct"

let cmdev = (v(ctlp)+v(ctln))/2 - v(vrep)
meas tran cm_err avg cmdev from=0.8u to=0.99u
meas tran cm_hi max cmdev from=0.9u to=0.98u
meas tran cm_lo min cmdev from=0.9u to=0.98u
let cm_err_mv = cm_err*1e3
let cm_step_mv = (cm_hi-cm_lo)*1e3
echo "cm_err_mv = $&cm_err_mv"
echo "cm_step_mv = $&cm_step_mv"

meas tran cmo_a find cmdev at=1.1u
meas tran cmo_b find cmdev at=1.9u
let cm_drift_mv_us = abs(cmo_b - cmo_a)*1e3/0.8
echo "cm_drift_mv_us = $&cm_drift_mv_us"

meas tran cm_final avg cmdev from=3.5u to=3.6u
let settle_dev = abs(cmdev - cm_final)
meas tran t_settled when settle_dev=1m fall=last from=2.201u to=3.6u
let cm_settle_ns = (t_settled - 2.2u)*1e9
echo "cm_settle_ns = $&cm_settle_ns"

* START-MODE COMMON-MODE LOOP
alterparam istep=0
alterparam iup=0
alterparam ialt=0
alterparam pfdv=0
alterparam acinj=0.5
alterparam acpump=0
reset
op
ac dec 40 1k 2g
let cmloop = -v(cmchold)/v(cmc)
let cm_xover_hz = 0
let cm_phase = -pi
meas ac cm_xover_hz when vdb(cmloop)=0
meas ac cm_phase find vp(cmloop) at=cm_xover_hz
let cm_xover_mhz_start = cm_xover_hz/1e6
let cm_pm_deg_start = 180 + cm_phase*180/pi
echo "cm_xover_mhz_start = $&cm_xover_mhz_start"
echo "cm_pm_deg_start = $&cm_pm_deg_start"

* POWER-UP
* Supplies, bias and vrep ramp from zero over 10 ns with hold high, idle high and pfd_en low,
* as in the common-mode settle step, and pfd_en rises at 0.7 us. The measures below are
* written for these two times.
alterparam powerup=1
alterparam ttrain=1
alterparam acinj=0
alterparam tforce=1
alterparam tfree=2
alterparam tstep=1
alterparam holdv=1.2
alterparam pfdv=0
alterparam tpfd=0.7u
reset
tran 0.1n 1.2u 0 0.5n uic
let cmdev = (v(ctlp)+v(ctln))/2 - v(vrep)
let cmabs = abs(cmdev)
let t_inside = 1
meas tran t_inside when cmabs=5m fall=last from=10n to=0.7u
meas tran cm_at_enable find cmabs at=0.699u
let cm_settle_us = (t_inside - 10n)*1e6
if cm_at_enable > 5m
  let cm_settle_us = 99
end
if t_inside > 0.7u
  let cm_settle_us = 99
end
echo "cm_settle_us = $&cm_settle_us"

* Mode change: the step in cmc 20 ns after pfd_en rises, and the largest common-mode
* excursion over the next 0.5 us.
meas tran cmc_before find v(cmc) at=0.699u
meas tran cmc_after find v(cmc) at=0.72u
meas tran cm_before find cmdev at=0.699u
meas tran cm_high max cmdev from=0.7u to=1.2u
meas tran cm_low min cmdev from=0.7u to=1.2u
let cmc_kick_mv = (cmc_after - cmc_before)*1e3
let cm_mode_step_mv = (cm_high - cm_before)*1e3
if cm_before - cm_low > cm_high - cm_before
  let cm_mode_step_mv = (cm_low - cm_before)*1e3
end
echo "cmc_kick_mv = $&cmc_kick_mv"
echo "cm_mode_step_mv = $&cm_mode_step_mv"
.endc
.end
