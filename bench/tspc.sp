tspc_div2 divide and reset bench
.param fclk=200e6 edge=40p tstop=300n
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK THROUGH TWO INVERTERS
vclk src 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fclk-edge} {1/fclk})
XP1 s1 src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1 s1 src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP2 clkd s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2 clkd s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vclki clkd clk 0

* RESET RELEASED AT 5 NS, ASSERTED AGAIN 10 NS BEFORE THE END
vrst rsrc 0 pwl(0 0 5n 0 5.05n {vdd} {tstop-10n} {vdd} {tstop-9.95n} 0)
rrst rsrc rst_n 2k

XDUT clk rst_n q qb vdd vss tspc_div2

* COUNTER CLOCK LOADS
XLP1 lq q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XLN1 lq q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP2 lqb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XLN2 lqb qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cq q 0 3f
cqb qb 0 3f

.control
set num_threads=1

* 200 MHZ RUN
tran 100p 300n 0 100p
let half = 0.5*v(vdd)
let n = length(time)
let tm = time[1,n-1]
let win = (tm gt 10n) * (tm lt 290n)
let a = v(clk) gt half[0]
let b = v(q) gt half[0]
let c = v(qb) gt half[0]
let clk_edges = mean(((a[1,n-1] - a[0,n-2]) gt 0.5) * win) * (n - 1)
let q_edges = mean(((b[1,n-1] - b[0,n-2]) gt 0.5) * win) * (n - 1)
let qb_edges = mean(((c[1,n-1] - c[0,n-2]) gt 0.5) * win) * (n - 1)
let pass = (abs(2*q_edges - clk_edges) lt 1.5) * (abs(2*qb_edges - clk_edges) lt 1.5)
echo "clk_edges = $&clk_edges"
echo "q_edges = $&q_edges"
echo "qb_edges = $&qb_edges"
echo "div_pass = $&pass"
meas tran qclk integ i(vclki) from=100.9n to=101.5n
let cin_clk_ff = 1e15*abs(qclk)/v(vdd)[0]
echo "cin_clk_ff = $&cin_clk_ff"

* RESET BEHAVIOUR
meas tran q_in_reset max v(q) from=0 to=5n
meas tran q_after_reset max v(q) from=291n to=300n
meas tran rst_fall when v(rst_n)=0.6 fall=1 from=280n
let reset_mv = 1000*max(q_in_reset, q_after_reset)

* A divider stuck with q low has no falling edge to time, so the edges are counted first
* and the delay prints as 1 us instead of voiding the divide figure.
let q_late = mean(((b[0,n-2] - b[1,n-1]) gt 0.5) * (tm gt rst_fall)) * (n - 1)
let reset_delay_ps = 1e6
if q_late > 0.5
  meas tran q_fall when v(q)=0.6 fall=last
  let reset_delay_ps = 1e12*(q_fall - rst_fall)
else
  echo "note: q has no falling edge after reset"
end
echo "reset_q_mv = $&reset_mv"
echo "reset_delay_ps = $&reset_delay_ps"

* FREQUENCY SWEEP
* Each run stops at 30 ns, just after the counting window and before reset returns.
set fmax = 0
set fail = 0
foreach f 0.4e9 0.8e9 1.2e9 1.6e9 2.0e9 2.4e9 2.8e9 3.2e9 3.6e9 4e9
  if $fail = 0
    alterparam fclk = $f
    alterparam tstop = 40n
    reset
    let tstep = 0.02/$f
    tran $&tstep 30n 0 $&tstep
    let half = 0.5*v(vdd)
    let n = length(time)
    let tm = time[1,n-1]
    let win = (tm gt 8n) * (tm lt 29n)
    let a = v(clk) gt half[0]
    let b = v(q) gt half[0]
    let c = v(qb) gt half[0]
    let ce = mean(((a[1,n-1] - a[0,n-2]) gt 0.5) * win) * (n - 1)
    let qe = mean(((b[1,n-1] - b[0,n-2]) gt 0.5) * win) * (n - 1)
    let qbe = mean(((c[1,n-1] - c[0,n-2]) gt 0.5) * win) * (n - 1)
    let ok = (abs(2*qe - ce) lt 1.5) * (abs(2*qbe - ce) lt 1.5) * (ce gt 6)
    if ok > 0.5
      set fmax = $f
    else
      set fail = 1
    end
  end
end
let fmax_ghz = $fmax/1e9
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
