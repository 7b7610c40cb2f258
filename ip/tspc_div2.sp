.subckt tspc_div2 clk rst_n q qb vdd vss

* INPUT LATCH
XM1 n1 s3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ stacked pull-up, twice the nmos for equal drive
XM2 x clk n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ small to keep the clock load low
XM3 x s3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum width, one gate load on the output

* PRECHARGE STAGE
XM4 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ precharges y within half of a 200 MHz cycle
XM5 y x n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ stacked pull-down, doubled
XM6 n2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ stacked pull-down, doubled

* OUTPUT STAGE WITH RESET
XM7 s3 y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ drives s3 and both output inverters
XM8 s3 y n3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ three in series, widened
XM9 n3 clk n4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ three in series, widened
XM10 n4 rst_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ opens the pull-down while reset is asserted
XM11 s3 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ holds s3 high in reset, no speed needed

* OUTPUTS
XM12 q s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ drives the counter clock inputs
XM13 q s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ half the pmos for a centred threshold
XM14 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ same drive as q
XM15 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ half the pmos for a centred threshold

* WIRES
cwx x 0 0.5f
cwy y 0 0.5f
cws3 s3 0 1f
cwq q 0 2f
cwqb qb 0 2f
.ends
