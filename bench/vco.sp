ring oscillator range, band overlap and fine tuning

.options method=trap

* SUPPLIES
Vhv vddhv 0 {vddhv}
Vlv vdd 0 {vdd}
Vring vddring 0 {vddhv}

* BIAS, 20 UA INTO EACH PIN
Iptat vddhv iptat 20u
Iflat vddhv iflat 20u
Irep vddhv irep 20u
Iclk vddhv iclk 20u

* REPLICA AND CONTROL
* The control rides on the replica output, each side through 2 kohm to stand for the opamp output.
xreplica irep vrep vddhv 0 tune_replica
Ecp cpa 0 vrep 0 1
Ecn cna 0 vrep 0 1
Vcp cpb cpa dc 0
Vcn cna cnb dc 0
Rcp cpb ctlp 2k
Rcn cnb ctln 2k

* BAND BITS, 1 KOHM SOURCE
Vb0 b0s 0 dc 0
Vb1 b1s 0 dc 0
Vb2 b2s 0 dc 0
Vb3 b3s 0 dc 0
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k

* RING
xring ctlp ctln band0 band1 band2 band3 iptat iflat oscp oscn vdd vddring 0 ring

* LOADS
* The first div23 clock input is modelled by a pair with a 3 mA resistor tail, and clkout is the real cell.
* Each is reached through 100 um of wire. The real div23 cell made the operating point fail at some
* control points, so it is not used here yet.
Rwdp oscp dvinp 10
Rwdn oscn dvinn 10
cwdivp dvinp 0 15f
cwdivn dvinn 0 15f
XQdp dvcn dvinp dvt 0 npn13G2 Nx=2
XQdn dvcp dvinn dvt 0 npn13G2 Nx=2
Rdlp vddhv dvcp 130
Rdln vddhv dvcn 130
Cdlp dvcp 0 20f
Cdln dvcn 0 20f
Rdt dvt 0 470
cwclk oscp 0 15f
cwclkn oscn 0 15f
xclk oscp oscn vdd iclk clk_out vdd vddhv 0 clkout
Cout clk_out 0 150f

* START-UP KICK
* A 40 ps pull on oscp starts the ring. An .ic on the ring's inner nodes made the operating point fail
* once clkout was attached, so it is not used.
Ikick oscp 0 pulse(0 1m 0 10p 10p 40p 1)

.control
set num_threads=1
let nb = 16
let nv = 7
let mid = (nv-1)/2
let fr = vector(nb*nv)*0
let vcs = vector(nv)
let k = 0
while k < nv
  let vcs[k] = -0.5 + k/(nv-1)
  let k = k + 1
end

* SWEEP
let fest = 4e9
let iring_ma = 0
let vrep_v = 0
let vhi_v = 0
let vlo_v = 0
let swing_slow_v = 0
let b = 0
while b < nb
  let bits = b
  let d0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let d1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let d2 = bits - 2*floor(bits/2)
  let d3 = floor(bits/2)
  let vbit = @vlv[dc]
  let v0 = d0*vbit
  let v1 = d1*vbit
  let v2 = d2*vbit
  let v3 = d3*vbit
  alter Vb0 dc = $&v0
  alter Vb1 dc = $&v1
  alter Vb2 dc = $&v2
  alter Vb3 dc = $&v3
  let k = 0
  while k < nv
    let half = vcs[k]/2
    alter Vcp dc = $&half
    alter Vcn dc = $&half
    if k = 0
      let fest = fest*0.75
    end
    let tstop = 7/fest
    let tmax = 1/(50*fest)
    tran $&tmax $&tstop 0 $&tmax
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(oscp)=v(oscn) rise=3
    meas tran t2 when v(oscp)=v(oscn) rise=5
    let idx = b*nv + k
    if t2 > t1
      if t1 > 0
        let fr[idx] = 2/(t2-t1)
      end
    end
    if b = 0
      if k = mid
        let iring_ma = -1e3*mean(i(Vring))
        meas tran vhi max v(oscp) from=$&t1 to=$&t2
        meas tran vlo min v(oscp) from=$&t1 to=$&t2
        let vhi_v = vhi
        let vlo_v = vlo
        let vrep_v = v(vrep)[length(v(vrep))-1]
      end
    end
    if b = nb - 1
      if k = mid
        meas tran vhi max v(oscp) from=$&t1 to=$&t2
        meas tran vlo min v(oscp) from=$&t1 to=$&t2
        let swing_slow_v = vhi - vlo
      end
    end
    if fr[idx] > 0
      let fest = fr[idx]*0.95
    end
    let k = k + 1
  end
  let b = b + 1
end

* RANGE
let fmin_ghz = 1e-9*fr[(nb-1)*nv]
let fmax_ghz = 1e-9*fr[nv-1]
let nfail = 0
let i = 0
while i < nb*nv
  if fr[i] <= 0
    let nfail = nfail + 1
  end
  let i = i + 1
end

* FINE TUNING PER BAND
let krel_min = 10
let half_min = 100
let b = 0
while b < nb
  let flo = fr[b*nv]
  let fmid = fr[b*nv + mid]
  let fhi = fr[b*nv + nv - 1]
  let krel = (fhi - flo)/fmid
  if krel < krel_min
    let krel_min = krel
  end
  let up = 100*(fhi - fmid)/fmid
  let down = 100*(fmid - flo)/fmid
  if up < half_min
    let half_min = up
  end
  if down < half_min
    let half_min = down
  end
  let b = b + 1
end

* OVERLAP OF NEIGHBOURS
let overlap_pct = 1000
let b = 0
while b < nb - 1
  let spanfast = fr[b*nv + nv - 1] - fr[b*nv]
  let spanslow = fr[(b+1)*nv + nv - 1] - fr[(b+1)*nv]
  let narrow = spanfast
  if spanslow < narrow
    let narrow = spanslow
  end
  let shared = 100*(fr[(b+1)*nv + nv - 1] - fr[b*nv])/narrow
  if shared < overlap_pct
    let overlap_pct = shared
  end
  let b = b + 1
end

* RESIDUAL AFTER THE BAND SEARCH
* A target between two band centres (zero control) is left at most half their gap from the nearer one,
* plus one count of the 256-cycle window at f/31, which is 100*31*fref/(256*f) percent with fref = 125 MHz.
* The faster band must reach down and the slower band up by that much. A target beyond the outer centres
* is left its whole distance from the nearer centre.
let resid_max = 0
let fine_margin_pct = 100
let b = 0
while b < nb - 1
  let cfast = fr[b*nv + mid]
  let cslow = fr[(b+1)*nv + mid]
  if cslow < 3.875e9
    if cfast > 2.0e9
      let fpair = (cfast + cslow)/2
      let resid = 100*(cfast - cslow)/(cfast + cslow) + 100*31*125e6/(256*fpair)
      if resid > resid_max
        let resid_max = resid
      end
      let reach = 100*(cfast - fr[b*nv])/cfast
      let upslow = 100*(fr[(b+1)*nv + nv - 1] - cslow)/cslow
      if upslow < reach
        let reach = upslow
      end
      if reach - resid < fine_margin_pct
        let fine_margin_pct = reach - resid
      end
    end
  end
  let b = b + 1
end
if fr[mid] < 3.875e9
  let resid = 100*(3.875e9 - fr[mid])/3.875e9 + 100*31*125e6/(256*3.875e9)
  let reach = 100*(fr[nv - 1] - fr[mid])/fr[mid]
  if reach - resid < fine_margin_pct
    let fine_margin_pct = reach - resid
  end
end
let clow = fr[(nb-1)*nv + mid]
if clow > 2.0e9
  let resid = 100*(clow - 2.0e9)/2.0e9 + 100*31*125e6/(256*2.0e9)
  let reach = 100*(clow - fr[(nb-1)*nv])/clow
  if reach - resid < fine_margin_pct
    let fine_margin_pct = reach - resid
  end
end

* SETTING FOR 3.875 GHZ
* The band whose fine range holds 3.875 GHz nearest zero control, with the control by linear interpolation.
let band_3g875 = -1
let vc_3g875 = 10
let b = 0
while b < nb
  let k = 0
  while k < nv - 1
    let fa = fr[b*nv + k]
    let fb = fr[b*nv + k + 1]
    if fa <= 3.875e9
      if fb > 3.875e9
        let vx = vcs[k] + (vcs[k+1] - vcs[k])*(3.875e9 - fa)/(fb - fa)
        if abs(vx) < abs(vc_3g875)
          let vc_3g875 = vx
          let band_3g875 = b
        end
      end
    end
    let k = k + 1
  end
  let b = b + 1
end

* REPORT
let swing_v = vhi_v - vlo_v
let vhigh_drop_v = @vhv[dc] - vhi_v
let fine_half_pct = half_min
let residual_pct = resid_max
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "krel_min = $&krel_min"
echo "fine_half_pct = $&fine_half_pct"
echo "residual_pct = $&residual_pct"
echo "fine_margin_pct = $&fine_margin_pct"
echo "vrep = $&vrep_v"
echo "iring_ma = $&iring_ma"
echo "swing_v = $&swing_v"
echo "vhigh_drop_v = $&vhigh_drop_v"
echo "swing_slow_v = $&swing_slow_v"
echo "band_3g875 = $&band_3g875"
echo "vc_3g875 = $&vc_3g875"
echo "failed_points = $&nfail"
let b = 0
while b < nb
  let fl = 1e-9*fr[b*nv]
  let fc = 1e-9*fr[b*nv + mid]
  let fh = 1e-9*fr[b*nv + nv - 1]
  echo "band $&b: $&fl $&fc $&fh GHz"
  let b = b + 1
end
.endc

.end
