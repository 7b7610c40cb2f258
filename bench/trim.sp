gain trim window: forced pump through R alone with the cmfb attached

* SUPPLIES AND CONTROLS
* Supplies ramp over 10 ns and the common mode settles in start mode as in filter_up. The trim
* then forces the pump up for 7 of every 8 reference cycles, then down, at code 5 with hold
* high and pfd_en low, as the sequencer drives it. The sequencer sets code 5 at the start of
* the band search, and at code 5 the pump's bottom mirror gate takes about 1.6 us to charge
* from power-up, so the trim starts at 2 us.
.param tcycle=8n tstart=2u nperiods=4
.param tperiod={8*tcycle} tforced={7*tcycle} tdown={tstart+nperiods*tperiod}
Vhv vddhv 0 pwl(0 0 10n {vddhv})
Vlv vdd 0 pwl(0 0 10n {vdd})
Ren vdd en 1k
Rhold vdd hold 1k
Rpfd pfd_en 0 1k
Rref ref 0 1k
Rfb fb 0 1k
Rcode0 vdd code0 1k
Rcode1 code1 0 1k
Rcode2 vdd code2 1k
Rcode3 code3 0 1k
Rcode4 code4 0 1k
Vfrcup frcupsrc 0 pulse(0 {vdd} {tstart} 50p 50p {tforced-50p} {tperiod} {nperiods})
Vfrcdn frcdnsrc 0 pulse(0 {vdd} {tdown} 50p 50p {tforced-50p} {tperiod} {nperiods})
Rfrcup frcupsrc frc_up 500
Rfrcdn frcdnsrc frc_dn 500

* BIAS, REPLICA, DETECTOR AND PUMP
xbias en en ib_ring if_ring if_rep if_pump ib_opamp ib_cmfb ib_div0 ib_div1 ib_div2 ib_div3
+ ib_c2c ib_clk vdd vddhv 0 bias
xreplica if_rep vrep vddhv 0 tune_replica
xpfd ref fb pfd_en frc_up frc_dn up upb dn dnb vdd 0 pfd
xpump up upb dn dnb code0 code1 code2 code3 code4 if_pump vrep idle ip in vdd vddhv 0 pump

* FILTER
xopamp ip in ctlp ctln cmc ib_opamp vddhv 0 opamp
xlpf ip in ctlp ctln hold vdd vddhv 0 lpf_net
xcmfb ctlp ctln vrep idle pfd_en cmc ib_cmfb vdd vddhv 0 cmfb

* LOADS
* The bias outputs that feed the ring, divider, converter and output buffer see the 40 kohm
* of the stand-ins used in the closed-loop settling run.
Rload1 ib_ring 0 40k
Rload2 if_ring 0 40k
Rload3 ib_div0 0 40k
Rload4 ib_div1 0 40k
Rload5 ib_div2 0 40k
Rload6 ib_div3 0 40k
Rload7 ib_c2c 0 40k
Rload8 ib_clk 0 40k
Cwctlp ctlp 0 15f
Cwctln ctln 0 15f
Cwip ip 0 6f
Cwin in 0 6f
Cwcmc cmc 0 3f
Cwidle idle 0 8f
Cwvrep vrep 0 15f

.options method=trap gmin=1e-15 rshunt=1e10 itl1=1000 trtol=1
.control
set num_threads=1
save v(ctlp) v(ctln) v(vrep) v(idle) v(vdd)
tran 100p 2.55u 0 1n uic

* COMMON MODE OVER THE WHOLE WINDOW
let tstart = 2u
let tperiod = 64n
let tdown = tstart + 4*tperiod
let tend = tdown + 4*tperiod
let deviation = (v(ctlp)+v(ctln))/2 - v(vrep)
let control = v(ctlp) - v(ctln)
meas tran cm_high max deviation from=$&tstart to=$&tend
meas tran cm_low min deviation from=$&tstart to=$&tend
let cm_err_mv = cm_high*1e3
if abs(cm_low) > abs(cm_high)
  let cm_err_mv = cm_low*1e3
end
echo "cm_err_mv = $&cm_err_mv"

* CONTROL STEP IN THE LAST FORCED STRETCH OF EACH DIRECTION
* The stretch ends 56 ns after its start, and R*C2 is under 7 ns, so the last 30 ns are flat.
let up_from = tdown - tperiod + 26n
let up_to = tdown - tperiod + 54n
let dn_from = tend - tperiod + 26n
let dn_to = tend - tperiod + 54n
meas tran ctl_up avg control from=$&up_from to=$&up_to
meas tran ctl_dn avg control from=$&dn_from to=$&dn_to
meas tran ctl_up_min min control from=$&up_from to=$&up_to
meas tran ctl_up_max max control from=$&up_from to=$&up_to
let step_v = ctl_up - ctl_dn
let asymmetry_pct = 100*(ctl_up + ctl_dn)/step_v
let flat_mv = (ctl_up_max - ctl_up_min)*1e3
echo "step_v = $&step_v"
echo "asymmetry_pct = $&asymmetry_pct"
echo "flat_mv = $&flat_mv"

* IDLE DURING THE FREE CYCLE
* idle must return in the eighth cycle so the cmfb samples once a period.
let free_from = tstart + 7*8n + 2n
let free_to = tstart + 8*8n - 1n
meas tran idle_free max v(idle) from=$&free_from to=$&free_to
meas tran vdd_level find v(vdd) at=$&free_to
let idle_free_ok = 0
if idle_free > 0.8*vdd_level
  let idle_free_ok = 1
end
echo "idle_free_ok = $&idle_free_ok"
.endc
.end
