* ==============================================================================
* pump.sp                feedback selector, phase detector, pump and filter
* ==============================================================================

.include ../../circuits/fbmux.sp
.include ../../circuits/pfd.sp
.include ../../circuits/cp.sp
.include ../../circuits/lf.sp

.param period=8n  edge=40p
.param tdref=2n   tdfb=2n
.param vforce=0.6 rforce=1m  vinit=0.6
.param holdon=0   penon=1

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* separate supplies, so that each block's current can be read
Vdd     vdd   0     {vdd}
Vddpfd  vddpfd 0    {vdd}
Vddmux  vddmux 0    {vdd}
Vddcp   vddcp 0     {vdd}

* ibias and vhold stand in for the bias block
Ibias   vddcp ibias 20u
Vhs     vhs   0     {vdd/2}
Rhs     vhs   vhold 1k

Ven     pump_en 0   {vdd*penon}
Vclr    slip_clr 0  0
Cslip   slip  0     5f
Vhold   hold  0     PULSE(0 {vdd*holdon} 1n 50p 50p 1 2)

* ------------------------------------------------------------------------------
* Clock sources
* ------------------------------------------------------------------------------

* Each clock passes a two-inverter buffer of kit devices, which gives the pfd
* real edges and a real source impedance. A delay of 1 s keeps a clock low.
Vrefs   refs  0     PULSE(0 {vdd} {tdref} {edge} {edge} {period/2-edge} {period})
xRBn1   refa  refs  0     0    sg13_lv_nmos  w=1u    l=0.13u ng=1
xRBp1   refa  refs  vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=2
xRBn2   ref   refa  0     0    sg13_lv_nmos  w=1u    l=0.13u ng=1
xRBp2   ref   refa  vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=2

Vfbs    fbs   0     PULSE(0 {vdd} {tdfb} {edge} {edge} {period/2-edge} {period})
xFBn1   fba   fbs   0     0    sg13_lv_nmos  w=1u    l=0.13u ng=1
xFBp1   fba   fbs   vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=2
xFBn2   fb    fba   0     0    sg13_lv_nmos  w=1u    l=0.13u ng=1
xFBp2   fb    fba   vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=2

* ------------------------------------------------------------------------------
* Feedback selector, phase detector, pump and filter
* ------------------------------------------------------------------------------

* fbmux in integer mode with fb on its fbi input, and the controller's fb
* input on its output
xmux    fb 0 ref 0 0 fbsel refd rsti rstf vddmux 0  fbmux
Cfbc    fbsel 0     5f

xpfd    refd fbsel up upb dn dnb slip slip_clr vddpfd 0  pfd
xcp     up upb dn dnb vctrl c1 vhold pump_en hold ibias vddcp 0  cp
xlf     vctrl c1 0  lf

* varactor load, 0.40 pF from the middle of its 0.25 to 0.6 pF
xCvar   vctrl 0     cap_cmim  w=16.3u l=16.3u

* vctrl is forced through rforce, or left to the filter with rforce=1T
Vfs     vfs   0     {vforce}
Rfs     vfs   vctrl {rforce}

* R1 measured on a copy of the filter
xlfr    r1p r1m 0  lf
Vr1p    r1p   0     1
Vr1m    r1m   0     0

.ic v(vctrl)={vinit} v(c1)={vinit}

.options method=trap

.control
set num_threads=1

* Results live in the const plot, which every later analysis can read.
setplot const
let vh     = 0.5*@Vdd[dc]
let tper   = 8e-9
let tref0  = 2e-9
let nfail  = 0
let k      = 0
let vlist  = vector(3)*0
let iup    = vector(3)*0
let idn    = vector(3)*0
let olist  = vector(3)*0
let qlist  = vector(3)*0
let vlist[0] = 0.35
let vlist[1] = 0.6
let vlist[2] = 0.85
let olist[0] = -40e-12
let olist[2] = 40e-12
let tq0 = tref0 + 3*tper - tper/2
let tq1 = tq0 + tper
let tr0 = tref0 + 10*tper - tper/2
let tr1 = tr0 + tper
let vf = 0
let tf = 0
let r1 = 0
let icp_supply = 0
let reset_up = 0
let reset_dn = 0
let ipfd_supply = 0
let ripple_pp = 0
let ripple_h1 = 0
let q_disabled = 0
let hold_vctrl = 0
let hold_c1 = 0

* ------------------------------------------------------------------------------
* Filter resistor and quiescent current
* ------------------------------------------------------------------------------

op
let const.r1 = 1/i(Vr1m)
let const.icp_supply = -i(Vddcp)
print r1 icp_supply

* ------------------------------------------------------------------------------
* Pump current against vctrl
* ------------------------------------------------------------------------------

* up held: ref runs, fb stays low. dn held: the other way round. The replica
* loop needs about 60 ns to recover from the start, so the mean is taken late.
let const.k = 0
while k < 3
  setplot const
  let vf = vlist[k]
  alterparam vforce = $&vf
  alterparam vinit = $&vf
  alterparam tdref = 2n
  alterparam tdfb = 1
  reset
  tran 10p 100n 0 50p
  let iavg = 1e99
  meas tran iavg avg i(Vfs) from=70n to=100n
  if iavg > 1e90
    let const.nfail = nfail + 1
  end
  let const.iup[k] = iavg
  alterparam tdref = 1
  alterparam tdfb = 2n
  reset
  tran 10p 100n 0 50p
  let iavg = 1e99
  meas tran iavg avg i(Vfs) from=70n to=100n
  if iavg > 1e90
    let const.nfail = nfail + 1
  end
  let const.idn[k] = -iavg
  let const.k = k + 1
end
setplot const
let iup_035 = iup[0]
let iup_060 = iup[1]
let iup_085 = iup[2]
let idn_035 = idn[0]
let idn_060 = idn[1]
let idn_085 = idn[2]
let mismatch_035_pct = 200*(iup_035-idn_035)/(iup_035+idn_035)
let mismatch_060_pct = 200*(iup_060-idn_060)/(iup_060+idn_060)
let mismatch_085_pct = 200*(iup_085-idn_085)/(iup_085+idn_085)
let icp = 0.5*(iup_060+idn_060)
let icp_r1 = icp*r1
print iup_035 idn_035 mismatch_035_pct
print iup_060 idn_060 mismatch_060_pct
print iup_085 idn_085 mismatch_085_pct
print icp icp_r1

* ------------------------------------------------------------------------------
* Static phase error and reset pulse
* ------------------------------------------------------------------------------

* Net charge into vctrl over the fourth cycle, at three fb delays (positive:
* ref leads). The zero of the fitted line is the static phase error. The
* reset pulse is the time for which each pump current is steered to vctrl.
alterparam vforce = 0.6
alterparam vinit = 0.6
let const.k = 0
while k < 3
  setplot const
  let tf = tref0 + olist[k]
  alterparam tdref = 2n
  alterparam tdfb = $&tf
  reset
  tran 2p 34n 0 10p
  let q = 1e99
  meas tran q integ i(Vfs) from=$&const.tq0 to=$&const.tq1
  if q > 1e90
    let const.nfail = nfail + 1
  end
  let const.qlist[k] = q
  if k = 1
    let wu = 1e99
    let wd = 1e99
    let ia = 1e99
    meas tran wu trig v(upb) val=$&const.vh fall=1 td=$&const.tq0 targ v(up) val=$&const.vh fall=1 td=$&const.tq0
    meas tran wd trig v(dn) val=$&const.vh rise=1 td=$&const.tq0 targ v(dnb) val=$&const.vh rise=1 td=$&const.tq0
    meas tran ia avg i(Vddpfd) from=$&const.tq0 to=$&const.tq1
    if wu > 1e90
      let const.nfail = nfail + 1
    end
    if wd > 1e90
      let const.nfail = nfail + 1
    end
    let const.reset_up = wu
    let const.reset_dn = wd
    let const.ipfd_supply = -ia
  end
  let const.k = k + 1
end
setplot const
let obar  = mean(olist)
let qbar  = mean(qlist)
let slope = mean((olist-obar)*(qlist-qbar))/mean((olist-obar)*(olist-obar))
let spe   = obar - qbar/slope
let q_m40p = qlist[0]
let q_0p   = qlist[1]
let q_p40p = qlist[2]
print q_m40p q_0p q_p40p slope spe
print reset_up reset_dn ipfd_supply

* ------------------------------------------------------------------------------
* Ripple in lock
* ------------------------------------------------------------------------------

* The filter alone holds vctrl, fb is delayed by the static phase error.
* The 125 MHz part of the ripple is taken over the eleventh cycle.
alterparam rforce = 1T
let tf = tref0 + spe
alterparam tdfb = $&tf
reset
tran 2p 90n 0 10p
let vmax = 1e99
let vmin = 1e99
meas tran vmax max v(vctrl) from=$&const.tr0 to=$&const.tr1
meas tran vmin min v(vctrl) from=$&const.tr0 to=$&const.tr1
if vmax > 1e90
  let const.nfail = nfail + 1
end
if vmin > 1e90
  let const.nfail = nfail + 1
end
let const.ripple_pp = vmax - vmin
linearize v(vctrl)
let tt  = time
let win = (tt ge tr0) and (tt lt tr1)
let vw  = v(vctrl)*win
let dt  = tt[1] - tt[0]
let a1  = 2*mean(vw*cos(2*pi*tt/tper))*length(tt)*dt/tper
let b1  = 2*mean(vw*sin(2*pi*tt/tper))*length(tt)*dt/tper
let const.ripple_h1 = sqrt(a1*a1 + b1*b1)
setplot const
let spur_dbc = 20*log10(300e6*ripple_h1/(2/tper))
print ripple_pp ripple_h1 spur_dbc

* ------------------------------------------------------------------------------
* Pump disabled
* ------------------------------------------------------------------------------

* 1 ns of phase error with pump_en low must move no charge
alterparam rforce = 1m
alterparam penon = 0
setplot const
let tf = tref0 + 1e-9
alterparam tdfb = $&tf
reset
tran 5p 34n 0 20p
let q = 1e99
meas tran q integ i(Vfs) from=$&const.tq0 to=$&const.tq1
if q > 1e90
  let const.nfail = nfail + 1
end
let const.q_disabled = q
print q_disabled

* ------------------------------------------------------------------------------
* Hold from 0 V
* ------------------------------------------------------------------------------

* hold rises at 1 ns, vctrl and c1 start at 0 V
alterparam rforce = 1T
alterparam vinit = 0
alterparam holdon = 1
alterparam tdref = 1
alterparam tdfb = 1
reset
tran 100p 600n 0 500p
let dvv = v(vhs) - v(vctrl)
let dvc = v(vhs) - v(c1)
let tv = 1e99
let tc = 1e99
meas tran tv when dvv=5m fall=1
meas tran tc when dvc=5m fall=1
if tv > 1e90
  let const.nfail = nfail + 1
end
if tc > 1e90
  let const.nfail = nfail + 1
end
let const.hold_vctrl = tv - 1e-9
let const.hold_c1 = tc - 1e-9
print hold_vctrl hold_c1

setplot const
print nfail
.endc

.end
