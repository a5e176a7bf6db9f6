* ==============================================================================
* postdiv.sp             post-divider settings, ratio changes and pulses
* ==============================================================================

.include ../../circuits/postdiv.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The block has its own source so that its current is measured alone.
Vdut    vdd   0  {vdd}
Vbench  vddb  0  {vdd}

* ------------------------------------------------------------------------------
* Clock, 2 GHz through a two-stage CMOS buffer like the cml2cmos output
* ------------------------------------------------------------------------------

Vclk    cksrc 0  pulse(0 {vdd} 100p 40p 40p 210p 500p)
xck1p   ckmid cksrc vddb vddb sg13_lv_pmos w=2.0u l=0.13u ng=1
xck1n   ckmid cksrc 0    0    sg13_lv_nmos w=1.0u l=0.13u ng=1
xck2p   clk   ckmid vddb vddb sg13_lv_pmos w=4.0u l=0.13u ng=2
xck2n   clk   ckmid 0    0    sg13_lv_nmos w=2.0u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Selects
* ------------------------------------------------------------------------------

* Sequence 00 01 11 01 00 11 01 00, run three times. Changes start 121 ps,
* 201 ps and 586 ps after a multiple of 8 ns. At typical the pin crossings
* fall about 20 ps after a rising clk edge, about 90 ps after it where the
* synchronizer samples, and about 15 ps before it. In the last 00 to 11, sel1
* follows sel0 by 250 ps, so the two bits are sampled on different edges.
Vsel0   selsrc0 0 pwl(0 0
+ 8.121n 0        8.161n {vdd}    32.121n {vdd}   32.161n 0
+ 40.121n 0       40.161n {vdd}   56.121n {vdd}   56.161n 0
+ 64.201n 0       64.241n {vdd}   88.201n {vdd}   88.241n 0
+ 96.201n 0       96.241n {vdd}   112.201n {vdd}  112.241n 0
+ 120.586n 0      120.626n {vdd}  144.586n {vdd}  144.626n 0
+ 152.586n 0      152.626n {vdd}  168.586n {vdd}  168.626n 0)
Vsel1   selsrc1 0 pwl(0 0
+ 16.121n 0       16.161n {vdd}   24.121n {vdd}   24.161n 0
+ 40.121n 0       40.161n {vdd}   48.121n {vdd}   48.161n 0
+ 72.201n 0       72.241n {vdd}   80.201n {vdd}   80.241n 0
+ 96.201n 0       96.241n {vdd}   104.201n {vdd}  104.241n 0
+ 128.586n 0      128.626n {vdd}  136.586n {vdd}  136.626n 0
+ 152.836n 0      152.876n {vdd}  160.586n {vdd}  160.626n 0)

xs0ap   selmid0 selsrc0 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs0an   selmid0 selsrc0 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs0bp   sel0    selmid0 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs0bn   sel0    selmid0 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1ap   selmid1 selsrc1 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs1an   selmid1 selsrc1 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1bp   sel1    selmid1 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs1bn   sel1    selmid1 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

x1      clk sel0 sel1 clk_out vdd 0 postdiv

* clock tree estimate
Cwtree  clk_out 0 100f

.options method=trap

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* segment starts, divide ratio of each segment, changed select pins
compose tb values 0 8.121n 16.121n 24.121n 32.121n 40.121n 48.121n 56.121n
+ 64.201n 72.201n 80.201n 88.201n 96.201n 104.201n 112.201n
+ 120.586n 128.586n 136.586n 144.586n 152.586n 160.586n 168.586n
+ 176n
compose segdiv values 1 2 4 2 1 4 2 1 2 4 2 1 4 2 1 2 4 2 1 4 2 1
compose chbit values 0 1 1 0 2 1 0 0 1 1 0 2 1 0 0 1 1 0 2 1 0

tran 2.5p 176n 0 2.5p
let vsup = v(vdd)[0]
let hv = 0.5 * vsup
set vs = "$&vsup"
let npt = length(time)

* edges of clk_out, signed: plus for a rise, minus for a fall
let vo = v(clk_out)
let hi = vo gt hv
let ed = hi[1,npt-1] - hi[0,npt-2]
let dv = vo[1,npt-1] - vo[0,npt-2]
let dt = time[1,npt-1] - time[0,npt-2]
let tx = time[0,npt-2] + (hv - vo[0,npt-2]) * dt / (dv + 1 - abs(ed))
let edges = vector(4000)
let nedge = 0
let i = 0
let last = npt - 1
while i < last
  if ed[i] ne 0
    let edges[nedge] = tx[i] * ed[i]
    let nedge = nedge + 1
  end
  let i = i + 1
end

* output edges, 20 to 80 %, divide by 1 before the first change
let v20 = 0.2 * vsup
let v80 = 0.8 * vsup
let ta = 0
let tz = 0
meas tran ta when v(clk_out)=$&v20 rise=1 from=4n
meas tran tz when v(clk_out)=$&v80 rise=1 from=$&ta
let edge = tz - ta
echo out_rise = $&edge
let ta = 0
let tz = 0
meas tran ta when v(clk_out)=$&v80 fall=1 from=4n
meas tran tz when v(clk_out)=$&v20 fall=1 from=$&ta
let edge = tz - ta
echo out_fall = $&edge

* steady segments, from 4.5 ns after each change, when the new ratio has
* reached clk_out at every corner, to 1 ns after the next change, before that
* one can reach it

* Frequency and duty cycle are taken over an even number of periods where
* there are two or more, since divide by 2 alternates its periods slightly.
let segf = vector(22)
let segd = vector(22)
let segi = vector(22)
let segh = vector(22)
let segl = vector(22)
let segp = vector(22)
let rr = vector(20)
let steadyfails = 0
let s = 0
while s < 22
  let w0 = tb[s] + 4.5n
  let w1 = min(tb[s+1] + 1n, 175.95n)
  let nr = 0
  let hmin = 1
  let lmin = 1
  let j = 1
  while j < nedge
    let ea = edges[j-1]
    let eb = edges[j]
    let ta = abs(ea)
    let tz = abs(eb)
    if (ea gt 0) and (ta gt w0) and (ta lt w1)
      let rr[nr] = ta
      let nr = nr + 1
    end
    if (ta gt w0) and (tz lt w1)
      if ea gt 0
        let hmin = min(hmin, tz - ta)
      else
        let lmin = min(lmin, tz - ta)
      end
    end
    let j = j + 1
  end
  let npair = 2 * floor((nr - 1) / 2)
  if npair lt 2
    let npair = 1
  end
  let ra = rr[0]
  let rb = rr[npair]
  let pmin = 1
  let j = 1
  while j < nr
    let pmin = min(pmin, rr[j] - rr[j-1])
    let j = j + 1
  end
  let hsum = 0
  let j = 1
  while j < nedge
    let ea = edges[j-1]
    let ta = abs(ea)
    let tz = abs(edges[j])
    if (ea gt 0) and (ta ge ra) and (ta lt rb)
      let hsum = hsum + tz - ta
    end
    let j = j + 1
  end
  let tnom = segdiv[s] * 500p
  if (pmin lt 0.97 * tnom) or (hsum / (rb - ra) lt 0.4) or (hsum / (rb - ra) gt 0.6)
    let steadyfails = steadyfails + 1
  end
  let segf[s] = npair / (rb - ra)
  let segd[s] = hsum / (rb - ra)
  let segh[s] = hmin
  let segl[s] = lmin
  let segp[s] = pmin
  let iseg = 0
  meas tran iseg avg i(vdut) from=$&ra to=$&rb
  let segi[s] = -iseg
  let s = s + 1
end

echo steady_failures = $&steadyfails

* settings, worst of their segments
foreach n 1 2 4
  let fmin = 1e12
  let fmax = 0
  let dmin = 1
  let dmax = 0
  let imax = 0
  let hmin = 1
  let lmin = 1
  let pmin = 1
  let s = 0
  while s < 22
    if segdiv[s] eq $n
      let fmin = min(fmin, segf[s])
      let fmax = max(fmax, segf[s])
      let dmin = min(dmin, segd[s])
      let dmax = max(dmax, segd[s])
      let imax = max(imax, segi[s])
      let hmin = min(hmin, segh[s])
      let lmin = min(lmin, segl[s])
      let pmin = min(pmin, segp[s])
    end
    let s = s + 1
  end
  echo div{$n}_freq_min = $&fmin
  echo div{$n}_freq_max = $&fmax
  echo div{$n}_duty_min = $&dmin
  echo div{$n}_duty_max = $&dmax
  echo div{$n}_idd_max = $&imax
  echo div{$n}_high_min = $&hmin
  echo div{$n}_low_min = $&lmin
  echo div{$n}_period_min = $&pmin
  let pulse_div$n = min(hmin, lmin)
  let period_div$n = pmin
end

* ratio changes
set lines = ( s1 s2 s4 )
set cands = ( d1 c2 c4 )
let fails = 0
let k = 1
foreach c 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21
  let t0 = tb[k] - 0.1n
  let ts = 1
  let t = 1
  if chbit[k-1] ne 1
    meas tran t when v(sel0)=$&hv cross=1 from=$&t0
    let ts = min(ts, t)
  end
  let t = 1
  if chbit[k-1] ne 0
    meas tran t when v(sel1)=$&hv cross=1 from=$&t0
    let ts = min(ts, t)
  end

  * select pin against clk at the pin
  let t0 = ts - 0.5n
  let trise = 0
  let tfall = 0
  let tnext = 1
  meas tran trise when v(clk)=$&hv rise=1 from=$&t0
  meas tran tfall when v(clk)=$&hv fall=1 from=$&t0
  meas tran tnext when v(clk)=$&hv rise=1 from=$&ts
  let phase = ts - trise
  let gap = min(abs(phase), min(abs(ts - tfall), abs(tnext - ts)))
  echo c{$c}_phase = $&phase
  echo c{$c}_edge_gap = $&gap

  * shortest pulses and period from 1 ns before to 6 ns after the select
  let w0 = ts - 1n
  let w1 = ts + 6n
  let hmin = 1
  let lmin = 1
  let pmin = 1
  let rprev = -1
  let j = 1
  while j < nedge
    let ea = edges[j-1]
    let eb = edges[j]
    let ta = abs(ea)
    let tz = abs(eb)
    if (ta ge w0) and (tz le w1)
      if ea gt 0
        let hmin = min(hmin, tz - ta)
        if rprev gt 0
          let pmin = min(pmin, ta - rprev)
        end
        let rprev = ta
      else
        let lmin = min(lmin, tz - ta)
      end
    end
    let j = j + 1
  end
  let dold = segdiv[k-1]
  let dnew = segdiv[k]
  let lim = min(pulse_div$&dold, pulse_div$&dnew) - 5p
  let plim = min(period_div$&dold, period_div$&dnew) - 5p
  let ok = (hmin ge lim) and (lmin ge lim) and (pmin ge plim)
  echo c{$c}_div_old = $&dold
  echo c{$c}_div_new = $&dnew
  echo c{$c}_high_min = $&hmin
  echo c{$c}_low_min = $&lmin
  echo c{$c}_period_min = $&pmin
  echo c{$c}_pulse_limit = $&lim
  echo c{$c}_ok = $&ok
  if ok eq 0
    let fails = fails + 1
  end

  * The select lines that switch must do so while their candidates are low.
  * early: time since the candidate fell, late: time until it rises again.
  let tfirst = 1
  foreach n s1 s2 s4
    let tl = -1
    meas tran tl when v(x1.$n)=$&hv cross=1 from=$&ts
    if (tl gt 0) and (tl lt ts + 5n)
      let tfirst = min(tfirst, tl)
    end
  end
  let early = 1
  let late = 1
  foreach m 1 2 3
    set n = $lines[$m]
    set cand = $cands[$m]
    let tl = -1
    meas tran tl when v(x1.$n)=$&hv cross=1 from=$&ts
    if (tl gt 0) and (tl lt tfirst + 0.4n)
      let t0 = tl - 2.2n
      let tc = 0
      let lv = 0
      let tr = 1
      meas tran tc when v(x1.$cand)=$&hv cross=last from=$&t0 to=$&tl
      meas tran lv find v(x1.$cand) at=$&tl
      meas tran tr when v(x1.$cand)=$&hv rise=1 from=$&tl
      if lv lt hv
        let early = min(early, tl - tc)
      else
        let early = min(early, tc - tl)
      end
      let late = min(late, tr - tl)
    end
  end
  echo c{$c}_margin_early = $&early
  echo c{$c}_margin_late = $&late
  if (early le 0) or (late le 0)
    let fails = fails + 1
  end
  let k = k + 1
end
echo change_failures = $&fails

* ------------------------------------------------------------------------------
* Divide by 1 with 45 % and 55 % input duty
* ------------------------------------------------------------------------------

foreach w lo hi
  strcmp low $w lo
  if $low = 0
    alter @vclk[pulse] = [ 0 $vs 100e-12 40e-12 40e-12 185e-12 500e-12 ]
  else
    alter @vclk[pulse] = [ 0 $vs 100e-12 40e-12 40e-12 235e-12 500e-12 ]
  end
  tran 2.5p 7.6n 0 2.5p
  let hv = 0.5 * v(vdd)[0]
  let r1 = 0
  let r2 = 0
  let f1 = 0
  let q1 = 0
  let q2 = 0
  let g1 = 0
  meas tran r1 when v(clk)=$&hv rise=1 from=4n
  meas tran f1 when v(clk)=$&hv fall=1 from=$&r1
  meas tran r2 when v(clk)=$&hv rise=7 from=4n
  meas tran q1 when v(clk_out)=$&hv rise=1 from=4n
  meas tran g1 when v(clk_out)=$&hv fall=1 from=$&q1
  meas tran q2 when v(clk_out)=$&hv rise=7 from=4n
  let din = (f1 - r1) / ((r2 - r1) / 6)
  let dout = (g1 - q1) / ((q2 - q1) / 6)
  echo clk_duty_{$w} = $&din
  let pout = (q2 - q1) / 6
  echo div1_duty_{$w} = $&dout
  echo div1_period_{$w} = $&pout
end
.endc

.end
