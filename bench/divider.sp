divider chain, every modulus from reset at the top ring frequency
.include $ROOT/ip/divider.sp
.param fin=6g tin={1/fin} ib=20u
.options method=trap reltol=1e-4 gmin=1e-15 rshunt=1e10 itl1=1000

* SUPPLIES
Vdiv vhvdiv 0 {vddhv}
Vdivl vddiv 0 {vdd}
Vhv vddhv 0 {vddhv}
Vdd vdd 0 {vdd}

* RING STAND-IN
* The ring output is a sine whose high level sits 50 mV under the supply with 0.3 V single-ended swing,
* the smallest the ring may give, behind a 250 ohm source. Both sides sit at the same level at the
* operating point, as they do in the closed loop before the ring starts.
Vinp ringp 0 dc {vddhv-0.2} sin({vddhv-0.2} 0.15 {fin} 0 0 0)
Vinn ringn 0 dc {vddhv-0.2} sin({vddhv-0.2} 0.15 {fin} 0 0 180)
Rinp ringp inp 250
Rinn ringn inn 250

* RESET AND PROGRAM BITS
* N = 31 runs first from the operating point with reset asserted, as in the closed loop. Every later
* segment asserts reset, changes p and releases 1 ns later. Segments are a fraction of a cycle
* off the grid, so every release meets the clock at another phase.
Vrst rsts 0 pwl(
+ 0 {vdd} {0.00*tin+1000p} {vdd} {0.00*tin+1050p} 0 {71.37*tin+1000p} 0
+ {71.37*tin+1050p} {vdd} {71.37*tin+2000p} {vdd} {71.37*tin+2050p} 0 {127.74*tin+2000p} 0
+ {127.74*tin+2050p} {vdd} {127.74*tin+3000p} {vdd} {127.74*tin+3050p} 0
+ {185.11*tin+3000p} 0 {185.11*tin+3050p} {vdd} {185.11*tin+4000p} {vdd}
+ {185.11*tin+4050p} 0 {243.48*tin+4000p} 0 {243.48*tin+4050p} {vdd}
+ {243.48*tin+5000p} {vdd} {243.48*tin+5050p} 0 {302.85*tin+5000p} 0
+ {302.85*tin+5050p} {vdd} {302.85*tin+6000p} {vdd} {302.85*tin+6050p} 0
+ {363.22*tin+6000p} 0 {363.22*tin+6050p} {vdd} {363.22*tin+7000p} {vdd}
+ {363.22*tin+7050p} 0 {424.59*tin+7000p} 0 {424.59*tin+7050p} {vdd}
+ {424.59*tin+8000p} {vdd} {424.59*tin+8050p} 0 {486.96*tin+8000p} 0
+ {486.96*tin+8050p} {vdd} {486.96*tin+9000p} {vdd} {486.96*tin+9050p} 0
+ {550.33*tin+9000p} 0 {550.33*tin+9050p} {vdd} {550.33*tin+10000p} {vdd}
+ {550.33*tin+10050p} 0 {614.70*tin+10000p} 0 {614.70*tin+10050p} {vdd}
+ {614.70*tin+11000p} {vdd} {614.70*tin+11050p} 0 {680.07*tin+11000p} 0
+ {680.07*tin+11050p} {vdd} {680.07*tin+12000p} {vdd} {680.07*tin+12050p} 0
+ {746.44*tin+12000p} 0 {746.44*tin+12050p} {vdd} {746.44*tin+13000p} {vdd}
+ {746.44*tin+13050p} 0 {813.81*tin+13000p} 0 {813.81*tin+13050p} {vdd}
+ {813.81*tin+14000p} {vdd} {813.81*tin+14050p} 0 {882.18*tin+14000p} 0
+ {882.18*tin+14050p} {vdd} {882.18*tin+15000p} {vdd} {882.18*tin+15050p} 0
+ {951.55*tin+15000p} 0 {951.55*tin+15050p} {vdd} {951.55*tin+16000p} {vdd}
+ {951.55*tin+16050p} 0)
Vp0 p0s 0 pwl(
+ 0 {vdd} {71.37*tin+1100p} {vdd} {71.37*tin+1150p} 0 {127.74*tin+2100p} 0
+ {127.74*tin+2150p} {vdd} {185.11*tin+3100p} {vdd} {185.11*tin+3150p} 0
+ {243.48*tin+4100p} 0 {243.48*tin+4150p} {vdd} {302.85*tin+5100p} {vdd}
+ {302.85*tin+5150p} 0 {363.22*tin+6100p} 0 {363.22*tin+6150p} {vdd}
+ {424.59*tin+7100p} {vdd} {424.59*tin+7150p} 0 {486.96*tin+8100p} 0
+ {486.96*tin+8150p} {vdd} {550.33*tin+9100p} {vdd} {550.33*tin+9150p} 0
+ {614.70*tin+10100p} 0 {614.70*tin+10150p} {vdd} {680.07*tin+11100p} {vdd}
+ {680.07*tin+11150p} 0 {746.44*tin+12100p} 0 {746.44*tin+12150p} {vdd}
+ {813.81*tin+13100p} {vdd} {813.81*tin+13150p} 0 {882.18*tin+14100p} 0
+ {882.18*tin+14150p} {vdd} {951.55*tin+15100p} {vdd} {951.55*tin+15150p} 0)
Vp1 p1s 0 pwl(
+ 0 {vdd} {71.37*tin+1100p} {vdd} {71.37*tin+1150p} 0 {185.11*tin+3100p} 0
+ {185.11*tin+3150p} {vdd} {302.85*tin+5100p} {vdd} {302.85*tin+5150p} 0
+ {424.59*tin+7100p} 0 {424.59*tin+7150p} {vdd} {550.33*tin+9100p} {vdd}
+ {550.33*tin+9150p} 0 {680.07*tin+11100p} 0 {680.07*tin+11150p} {vdd}
+ {813.81*tin+13100p} {vdd} {813.81*tin+13150p} 0 {951.55*tin+15100p} 0
+ {951.55*tin+15150p} {vdd})
Vp2 p2s 0 pwl(
+ 0 {vdd} {71.37*tin+1100p} {vdd} {71.37*tin+1150p} 0 {302.85*tin+5100p} 0
+ {302.85*tin+5150p} {vdd} {550.33*tin+9100p} {vdd} {550.33*tin+9150p} 0
+ {813.81*tin+13100p} 0 {813.81*tin+13150p} {vdd})
Vp3 p3s 0 pwl(
+ 0 {vdd} {71.37*tin+1100p} {vdd} {71.37*tin+1150p} 0 {550.33*tin+9100p} 0
+ {550.33*tin+9150p} {vdd})
Rrst rsts rst 1k
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rp2 p2s p2 1k
Rp3 p3s p3 1k

* BIAS
Iib0 vddhv ib0 {ib}
Iib1 vddhv ib1 {ib}
Iib2 vddhv ib2 {ib}
Iib3 vddhv ib3 {ib}
Iibc vddhv ibc {ib}

Xdut inp inn p0 p1 p2 p3 rst ib0 ib1 ib2 ib3 fbp fbn vddiv vhvdiv 0 divider

* CONVERTER
Xconv fbp fbn ibc fb vdd vddhv 0 cml2cmos
Cfb fb 0 15f

.control
set num_threads=1
let fin = 6e9
let tin = 1/fin
let tstop = 1021.92*tin + 16e-9
let tmax = tin/24
tran $&tmax $&tstop 0 $&tmax

let errmax = 0
let dutymin = 1
let dutymax = 0
let rmin = 1e6
let rmax = -1e6
let isum = 0
let runs = 0
let cyc = 0
let j = 0
let vhalf = 0.5*v(vdd)[0]
foreach n 31 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let trel = cyc*tin + (j*1 + 1 + 0.025)*1e-9
  let tnext = (cyc + $n + 40 + 0.37)*tin + (j + 1)*1e-9
  let t1 = -1
  let t2 = -1
  let tf = -1
  meas tran t1 when v(fb)=$&vhalf rise=1 td=$&trel
  meas tran t2 when v(fb)=$&vhalf rise=2 td=$&trel
  meas tran tf when v(fb)=$&vhalf fall=1 td=$&t1
  if t1 < trel or t2 <= t1 or t2 > tnext or tf <= t1
    echo "N = $n: fewer than two feedback edges before the next reset"
    let errmax = 99
  else
    let e = abs((t2 - t1)*fin - $n)
    if e > errmax
      let errmax = e
    end
    let duty = (tf - t1)/(t2 - t1)
    if duty < dutymin
      let dutymin = duty
    end
    if duty > dutymax
      let dutymax = duty
    end
    let r = (t1 - trel)*fin
    if r < rmin
      let rmin = r
    end
    if r > rmax
      let rmax = r
    end
    meas tran iavg avg i(Vdiv) from=$&t1 to=$&t2
    let isum = isum - iavg
    let runs = runs + 1
    echo "N = $n: period $&e off, duty $&duty, $&r cycles from release to the first edge"
  end
  let cyc = cyc + $n + 40 + 0.37
  let j = j + 1
end

* Interpolation leaves a few thousandths, so the count error is rounded to whole cycles.
let count_err = floor(errmax + 0.5)
let restart_cycles = rmax
let restart_spread_cycles = rmax - rmin
let idiv_ma = 0
if runs > 0
  let idiv_ma = 1e3*isum/runs
end
let duty_min_pct = 100*dutymin
let duty_max_pct = 100*dutymax
echo "count_err = $&count_err"
echo "restart_cycles = $&restart_cycles"
echo "restart_spread_cycles = $&restart_spread_cycles"
echo "idiv_ma = $&idiv_ma"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
.endc
.end
