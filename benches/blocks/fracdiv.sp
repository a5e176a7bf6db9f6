* ==============================================================================
* fracdiv.sp             fractional divider from the tank to fbf
* ==============================================================================

.include ../../circuits/div23cml.sp
.include ../../circuits/cml2cmos.sp
.include ../../circuits/mmd.sp

.param fmhz   = 4000
.param fin    = {fmhz*1e6}
.param vamp   = 0.45
.param vcm    = 0.6
.param trel   = 3n
.param tfirst = {trel+0.5n+8/fin}

* ------------------------------------------------------------------------------
* Supplies, one per block
* ------------------------------------------------------------------------------

vsup   vdd     0  {vdd}
vdiv23 vdd_d23 0  {vdd}
vbuff  vdd_bf  0  {vdd}
vmmd   vdd_mmd 0  {vdd}
ibias  vdd     ib 20u
ven    en      0  {vdd}

* ------------------------------------------------------------------------------
* Tank stand-in, 0.9 V differential peak through 100 Ohm a side
* ------------------------------------------------------------------------------

vtkp   srcp    0  dc {vcm} ac 0.5     sin({vcm} {vamp} {fin} 0 0 0)
vtkn   srcn    0  dc {vcm} ac 0.5 180 sin({vcm} {vamp} {fin} 0 0 180)
rtkp   srcp    tankp  100
rtkn   srcn    tankn  100

* ------------------------------------------------------------------------------
* rst, 40 ps pulse edge through 1 kOhm and a two-inverter buffer
* ------------------------------------------------------------------------------

vrst   rsrc    0  pwl(0 {vdd} {trel} {vdd} {trel+40p} 0)
rrst   rsrc    rin 1k
xr1p   rb   rin  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1n   rb   rin  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2p   rst  rb   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr2n   rst  rb   0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Ratio words, each 2 ns after the fbf edge predicted from the ratios so far
* ------------------------------------------------------------------------------

* The word before the first edge is 0. Word 15 stands in the sequence once
* and is read as 8.
vr0    ratio0 0  pwl(0 0
+ {tfirst+28/fin+2n} 0 {tfirst+28/fin+2.04n} {vdd}
+ {tfirst+93/fin+2n} {vdd} {tfirst+93/fin+2.04n} 0
+ {tfirst+158/fin+2n} 0 {tfirst+158/fin+2.04n} {vdd}
+ {tfirst+223/fin+2n} {vdd} {tfirst+223/fin+2.04n} 0
+ {tfirst+324/fin+2n} 0 {tfirst+324/fin+2.04n} {vdd}
+ {tfirst+451/fin+2n} {vdd} {tfirst+451/fin+2.04n} 0
+ {tfirst+544/fin+2n} 0 {tfirst+544/fin+2.04n} {vdd}
+ {tfirst+576/fin+2n} {vdd} {tfirst+576/fin+2.04n} 0)
vr1    ratio1 0  pwl(0 0
+ {tfirst+64/fin+2n} 0 {tfirst+64/fin+2.04n} {vdd}
+ {tfirst+192/fin+2n} {vdd} {tfirst+192/fin+2.04n} 0
+ {tfirst+352/fin+2n} 0 {tfirst+352/fin+2.04n} {vdd}
+ {tfirst+416/fin+2n} {vdd} {tfirst+416/fin+2.04n} 0
+ {tfirst+451/fin+2n} 0 {tfirst+451/fin+2.04n} {vdd}
+ {tfirst+514/fin+2n} {vdd} {tfirst+514/fin+2.04n} 0
+ {tfirst+544/fin+2n} 0 {tfirst+544/fin+2.04n} {vdd}
+ {tfirst+576/fin+2n} {vdd} {tfirst+576/fin+2.04n} 0)
vr2    ratio2 0  pwl(0 0
+ {tfirst+64/fin+2n} 0 {tfirst+64/fin+2.04n} {vdd}
+ {tfirst+93/fin+2n} {vdd} {tfirst+93/fin+2.04n} 0
+ {tfirst+128/fin+2n} 0 {tfirst+128/fin+2.04n} {vdd}
+ {tfirst+158/fin+2n} {vdd} {tfirst+158/fin+2.04n} 0
+ {tfirst+192/fin+2n} 0 {tfirst+192/fin+2.04n} {vdd}
+ {tfirst+256/fin+2n} {vdd} {tfirst+256/fin+2.04n} 0
+ {tfirst+324/fin+2n} 0 {tfirst+324/fin+2.04n} {vdd}
+ {tfirst+352/fin+2n} {vdd} {tfirst+352/fin+2.04n} 0
+ {tfirst+385/fin+2n} 0 {tfirst+385/fin+2.04n} {vdd}
+ {tfirst+416/fin+2n} {vdd} {tfirst+416/fin+2.04n} 0
+ {tfirst+451/fin+2n} 0 {tfirst+451/fin+2.04n} {vdd}
+ {tfirst+480/fin+2n} {vdd} {tfirst+480/fin+2.04n} 0
+ {tfirst+514/fin+2n} 0 {tfirst+514/fin+2.04n} {vdd}
+ {tfirst+576/fin+2n} {vdd} {tfirst+576/fin+2.04n} 0)
vr3    ratio3 0  pwl(0 0
+ {tfirst+0/fin+2n} 0 {tfirst+0/fin+2.04n} {vdd}
+ {tfirst+28/fin+2n} {vdd} {tfirst+28/fin+2.04n} 0
+ {tfirst+256/fin+2n} 0 {tfirst+256/fin+2.04n} {vdd}
+ {tfirst+288/fin+2n} {vdd} {tfirst+288/fin+2.04n} 0
+ {tfirst+544/fin+2n} 0 {tfirst+544/fin+2.04n} {vdd}
+ {tfirst+576/fin+2n} {vdd} {tfirst+576/fin+2.04n} 0)

* ------------------------------------------------------------------------------
* Path
* ------------------------------------------------------------------------------

xdiv23 tankp tankn sw fp fn ib en vdd_d23 0 div23cml
xbuff  fp fn clkf vdd_bf 0 cml2cmos
xmmd   clkf ratio0 ratio1 ratio2 ratio3 rst fbf sw vdd_mmd 0 mmd

* fbmux input and the modulator clock, about 10 fF (the route is in mmd)
xlfp   lf  fbf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlfn   lf  fbf 0   0   sg13_lv_nmos w=1u l=0.13u ng=1
cload  fbf 0   7f

* The dynamic nodes of mmd have no DC path while the clock rests, so the
* operating point needs a shunt. 10 GOhm droops a 10 fF node by 10 mV in 1 ns.
.options method=trap rshunt=1e10

.control
set num_threads=1
let nfail = 0
let nwrong = 0
let nclear = 0
compose expect values 28 36 29 35 30 34 31 33 32 36 28 33 31 35 29 34 30 32 36 28
compose cum    values 0 28 64 93 128 158 192 223 256 288 324 352 385 416 451 480 514 544 576 612
let ndiv = 20

* ------------------------------------------------------------------------------
* Word sequence at three tank frequencies
* ------------------------------------------------------------------------------

foreach fmhz 3500 4000 4600
  alterparam fmhz = $fmhz
  reset
  let f0 = $fmhz*1e6
  let tstep = 1/(50*f0)
  let tstop = 3.5n + 8/f0 + 1n + 640/f0
  tran $&tstep $&tstop 0 $&tstep
  let vh = mean(v(vdd))/2
  let vt = v(tankp)-v(tankn)
  let vi = v(fp)-v(fn)
  let t0 = 3.5n + 8/f0

  * restart, tank cycles from rst falling to the first fbf edge
  let trf = -1
  let te = -1
  meas tran trf when v(rst)=$&vh fall=1
  meas tran te when v(fbf)=$&vh rise=1 from=$&trf
  if trf > 0 and te > 0
    let restart = (te-trf)*f0
    echo "fracdiv_restart_cycles_{$fmhz}mhz = $&restart"
  else
    let nfail = nfail + 1
  end

  * the same from the tank edge behind the counter clock edge that samples
  * rst low (the counter's first bit rises on it) to the tank edge behind fbf
  let ta = -1
  let ts2 = -1
  let ts1 = -1
  let tsq = -1
  let tsk = -1
  let tfs = -1
  let tff = -1
  let tfc = -1
  let tfq = -1
  let tfk = -1
  meas tran ta when v(xmmd.ca)=$&vh rise=1 from=$&trf
  meas tran ts2 when v(xmmd.ck2)=$&vh rise=last to=$&ta
  meas tran ts1 when v(clkf)=$&vh rise=last to=$&ts2
  meas tran tsq when vi=0 fall=last to=$&ts1
  meas tran tsk when vt=0 rise=last to=$&tsq
  meas tran tfs when v(xmmd.sp)=$&vh rise=last to=$&te
  meas tran tff when v(xmmd.ckf)=$&vh rise=last to=$&tfs
  meas tran tfc when v(clkf)=$&vh rise=last to=$&tff
  meas tran tfq when vi=0 fall=last to=$&tfc
  meas tran tfk when vt=0 rise=last to=$&tfq
  if ta > 0 and ts2 > 0 and ts1 > 0 and tsq > 0 and tsk > 0 and tfs > 0 and tff > 0 and tfc > 0 and tfq > 0 and tfk > 0
    let nrestart = floor((tfk-tsk)*f0 + 0.5)
    echo "fracdiv_restart_cycles_from_sampling_{$fmhz}mhz = $&nrestart"
  else
    let nfail = nfail + 1
  end

  * Each division is counted in tank periods, and each fbf edge is traced
  * back through mmd's set pulse and local clock, clkf and the converter
  * input to the tank edge that caused it (at slow fbf comes more than one
  * clkf period after its clkf edge).
  let nwrong0 = nwrong
  let nclear0 = nclear
  let k = 1
  let tprev = te
  let dmin = 1
  let dmax = 0
  let dsum = 0
  let dn = 0
  let tsecond = -1
  while k <= ndiv
    let te = -1
    let nk = k + 1
    meas tran te when v(fbf)=$&vh rise=$&nk from=$&trf
    if te < 0
      let nfail = nfail + 1
      break
    end
    if k = 1
      let tsecond = te
    end
    let cycles = (te-tprev)*f0
    let count = floor(cycles + 0.5)
    let ek = expect[k-1]
    if count <> ek or abs(cycles - count) > 0.1
      let nwrong = nwrong + 1
    end
    echo "fracdiv_count_{$fmhz}mhz_$&k = $&count"
    if k < ndiv
      let tword = t0 + cum[k-1]/f0 + 2n
      if tword < tprev + 1n or tword > te - 1n
        let nclear = nclear + 1
      end
    end
    let tp = -1
    let tb = -1
    let tc = -1
    let tq = -1
    let tk = -1
    meas tran tp when v(xmmd.sp)=$&vh rise=last to=$&te
    meas tran tb when v(xmmd.ckf)=$&vh rise=last to=$&tp
    meas tran tc when v(clkf)=$&vh rise=last to=$&tb
    meas tran tq when vi=0 fall=last to=$&tc
    meas tran tk when vt=0 rise=last to=$&tq
    if tp > 0 and tb > 0 and tc > 0 and tq > 0 and tk > 0
      let dly = te - tk
      let dsum = dsum + dly
      let dn = dn + 1
      if dly < dmin
        let dmin = dly
      end
      if dly > dmax
        let dmax = dly
      end
    else
      let nfail = nfail + 1
    end
    let tprev = te
    let k = k + 1
  end
  let nw = nwrong - nwrong0
  let nc = nclear - nclear0
  echo "fracdiv_ratio_errors_{$fmhz}mhz = $&nw"
  echo "fracdiv_word_clearance_errors_{$fmhz}mhz = $&nc"
  if dn > 0
    let dmean = dsum/dn
    let dspread = dmax - dmin
    echo "fracdiv_delay_{$fmhz}mhz = $&dmean"
    echo "fracdiv_delay_spread_{$fmhz}mhz = $&dspread"
  end

  * supply currents over whole divisions
  if tsecond > 0 and tprev > tsecond
    meas tran i_d23 avg i(vdiv23) from=$&tsecond to=$&tprev
    meas tran i_bf  avg i(vbuff)  from=$&tsecond to=$&tprev
    meas tran i_mmd avg i(vmmd)   from=$&tsecond to=$&tprev
    let i_d23 = -i_d23
    let i_bf = -i_bf
    let i_mmd = -i_mmd
    echo "fracdiv_idd_div23cml_{$fmhz}mhz = $&i_d23"
    echo "fracdiv_idd_cml2cmos_{$fmhz}mhz = $&i_bf"
    echo "fracdiv_idd_mmd_{$fmhz}mhz = $&i_mmd"
  else
    let nfail = nfail + 1
  end
end

* ------------------------------------------------------------------------------
* Tank load, small signal at the bias point with en high and low
* ------------------------------------------------------------------------------

* per side, as the divider chain gives it, and across the tank (half of it)
ac lin 1 4e9 4e9
let cin_on = -imag(i(vtkp)/v(tankp))/(2*pi*4e9)
let cdiff_on = -imag(i(vtkp)/(v(tankp)-v(tankn)))/(2*pi*4e9)
echo "fracdiv_cin_side_en_high = $&cin_on"
echo "fracdiv_cdiff_en_high = $&cdiff_on"
alter ven = 0
ac lin 1 4e9 4e9
let cin_off = -imag(i(vtkp)/v(tankp))/(2*pi*4e9)
let cdiff_off = -imag(i(vtkp)/(v(tankp)-v(tankn)))/(2*pi*4e9)
echo "fracdiv_cin_side_en_low = $&cin_off"
echo "fracdiv_cdiff_en_low = $&cdiff_off"
op
let idd_off = -i(vdiv23)
echo "fracdiv_idd_div23cml_en_low = $&idd_off"

echo "fracdiv_ratio_errors = $&nwrong"
echo "fracdiv_word_clearance_errors = $&nclear"
echo "fracdiv_bench_meas_failures = $&nfail"
.endc

.end
