* hoatileclock top level

.subckt hoatileclock ref en ring_en pfd_en frc_up frc_dn code0 code1 code2 code3 code4 hold
+ band0 band1 band2 band3 p0 p1 p2 p3 div_rst tspc_rst_n clk_en clk_out fb q qb vdd vddhv vss

* BIAS AND REPLICA
xbias en ring_en ib_ring if_ring if_rep if_pump ib_opamp ib_cmfb ib_div0 ib_div1 ib_div2 ib_div3
+ ib_c2c ib_clk vdd vddhv vss bias
xreplica if_rep vrep vddhv vss tune_replica

* DETECTOR AND PUMP
xpfd ref fb pfd_en frc_up frc_dn up upb dn dnb vdd vss pfd
xpump up upb dn dnb code0 code1 code2 code3 code4 if_pump vrep idle ip in vdd vddhv vss pump

* ACTIVE FILTER
xopamp ip in ctlp ctln cmc ib_opamp vddhv vss opamp
xlpf ip in ctlp ctln hold vdd vddhv vss lpf_net
xcmfb ctlp ctln vrep idle pfd_en cmc ib_cmfb vdd vddhv vss cmfb

* OSCILLATOR
xring ctlp ctln band0 band1 band2 band3 ib_ring if_ring oscp oscn vdd vddhv vss ring

* FEEDBACK PATH
xdiv oscp oscn p0 p1 p2 p3 div_rst ib_div0 ib_div1 ib_div2 ib_div3 fbp fbn vdd vddhv vss divider
xc2c fbp fbn ib_c2c fb vdd vddhv vss cml2cmos
xtspc fb tspc_rst_n q qb vdd vss tspc_div2

* OUTPUT
xclk oscp oscn clk_en ib_clk clk_out vdd vddhv vss clkout

* WIRING BETWEEN BLOCKS
cwup up vss 8f
cwupb upb vss 8f
cwdn dn vss 8f
cwdnb dnb vss 8f
cwip ip vss 6f
cwin in vss 6f
cwctlp ctlp vss 15f
cwctln ctln vss 15f
cwcmc cmc vss 3f
cwidle idle vss 8f
cwvrep vrep vss 15f
cwoscp oscp vss 12f
cwoscn oscn vss 12f
cwfbp fbp vss 6f
cwfbn fbn vss 6f
cwfb fb vss 8f
.ends hoatileclock
