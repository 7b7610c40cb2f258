filter common mode through the closed-loop power-up

* SUPPLIES AND CONTROLS
* Both supplies ramp from zero over 10 ns as in the closed-loop bench. hold stays high and
* pfd_en low, so the pump is idle and cmfb runs in start mode throughout.
Vhv vddhv 0 pwl(0 0 10n {vddhv})
Vlv vdd 0 pwl(0 0 10n {vdd})
Ren vdd en 1k
Rhold vdd hold 1k
Rpfd pfd_en 0 1k
Rup up 0 1k
Rdn dn 0 1k
Rupb vdd upb 1k
Rdnb vdd dnb 1k
Rcodehigh vdd codehigh 1k
Rcodelow codelow 0 1k

* BIAS, REPLICA AND PUMP
xbias en en ib_ring if_ring if_rep if_pump ib_opamp ib_cmfb ib_div0 ib_div1 ib_div2 ib_div3
+ ib_c2c ib_clk vdd vddhv 0 bias
xreplica if_rep vrep vddhv 0 tune_replica
xpump up upb dn dnb codelow codelow codelow codelow codehigh if_pump vrep idle ip in vdd vddhv 0 pump

* FILTER UNDER TEST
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
save v(ctlp) v(ctln) v(vrep) v(cmc)
tran 100p 0.9u 0 100p uic
let deviation = (v(ctlp)+v(ctln))/2 - v(vrep)
let offset = abs(deviation)
let t_inside = 1
let t_inside_10mv = 1
meas tran t_inside when offset=5m fall=last from=10n to=0.9u
meas tran t_inside_10mv when offset=10m fall=last from=10n to=0.9u
meas tran worst_end max offset from=0.8u to=0.9u
let cm_settle_us = (t_inside - 10n)*1e6
let cm_settle_10mv_us = (t_inside_10mv - 10n)*1e6
if worst_end > 5m
  let cm_settle_us = 99
end
if worst_end > 10m
  let cm_settle_10mv_us = 99
end
echo "cm_settle_us = $&cm_settle_us"
echo "cm_settle_10mv_us = $&cm_settle_10mv_us"
foreach moment 0.2u 0.3u 0.4u 0.5u 0.6u 0.7u 0.8u 0.9u
  meas tran level find deviation at=$moment
  let level_mv = level*1e3
  echo "common mode against vrep at $moment: $&level_mv mV"
end
.endc
.end
