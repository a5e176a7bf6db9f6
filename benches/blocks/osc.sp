* ==============================================================================
* osc.sp                 oscillator testbench at one band code and vctrl
* ==============================================================================

* The band code and control voltage are the parameters code and vc of
* osc_netlist.sp (7 and 0.6 V unless changed here).

.include osc_netlist.sp

xltrapp  ptrap   vdd     0       coil_trap_p
xltrapn  ntrap   tail    0       coil_trap_n

* one kick of 50 fC across the tank at enable
ikick    tankp   tankn   pulse(0 1m 1.05n 10p 10p 50p 1)

.options method=trap

.control
set num_threads=1
let nfail = 0

* 5 ps steps, 50 a cycle at 4 GHz, to the end of the vctrl ramp
tran 5p 255n 0 5p
let vd = v(tankp) - v(tankn)

* ------------------------------------------------------------------------------
* Frequency, amplitude and currents over 12 cycles from 8 ns before tset
* ------------------------------------------------------------------------------

let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=242n
meas tran tb when vd=0 rise=13 td=242n
if ta > 0 and tb > ta
  let f = 12/(tb - ta)
  meas tran vmax max vd from=ta to=tb
  meas tran vmin min vd from=ta to=tb
  meas tran isup avg i(vsupply) from=ta to=tb
  meas tran itail avg l.xltrapn.l1#branch from=ta to=tb
  let amp = (vmax - vmin)/2
  let idd = -isup
  echo "osc_f = $&f"
  echo "osc_amp = $&amp"
  echo "osc_idd = $&idd"
  echo "osc_itail = $&itail"
else
  let nfail = nfail + 1
  let amp = 0
end

* time from enable to 90 % and to 98 % of the final amplitude
let tstart = -1
let tnear = -1
if amp > 0.1
  let v90 = 0.9*amp
  let v98 = 0.98*amp
  meas tran tstart when vd=$&v90 rise=1
  meas tran tnear when vd=$&v98 rise=1
end
if tstart > 0 and tnear > 0
  let tstart = tstart - 1n
  let tnear = tnear - 1n
  echo "osc_tstart = $&tstart"
  echo "osc_tnear = $&tnear"
else
  let nfail = nfail + 1
end

* divider on the tank, output period over 4 cycles against the tank
let tq1 = -1
let tq2 = -1
let vi = v(ip) - v(in)
meas tran tq1 when vi=0 rise=1 td=242n
meas tran tq2 when vi=0 rise=5 td=242n
if tq1 > 0 and tq2 > tq1 and tb > ta
  let ratio = f*(tq2 - tq1)/4
  echo "osc_div_ratio = $&ratio"
else
  let nfail = nfail + 1
end

* ------------------------------------------------------------------------------
* vctrl capacitance
* ------------------------------------------------------------------------------

* Charge from the vctrl source over 12 whole cycles of the ramp, less the
* drift over 12 cycles at constant vctrl, over the voltage step. Whole cycles
* cancel the large ripple current at twice the oscillation frequency.
let tr1 = -1
let tr2 = -1
meas tran tr1 when vd=0 rise=1 td=251.2n
meas tran tr2 when vd=0 rise=13 td=251.2n
if tr1 > 0 and tr2 > tr1 and tb > ta
  meas tran qflat integ i(vvctrl) from=ta to=tb
  meas tran qramp integ i(vvctrl) from=tr1 to=tr2
  meas tran vr1 find v(vctrl) at=tr1
  meas tran vr2 find v(vctrl) at=tr2
  let cvctrl = -(qramp - qflat*(tr2 - tr1)/(tb - ta))/(vr2 - vr1)
  echo "osc_cvctrl = $&cvctrl"
else
  let nfail = nfail + 1
end

* ------------------------------------------------------------------------------
* Bank drains
* ------------------------------------------------------------------------------

* lowest drain of an off cell and highest drain of any cell, over the last 13 ns
let dmin = 9
let dmax = -9
let half = 0.5*v(vdd)[0]
foreach bit 0 1 2 3
  meas tran dpmin min v(xbank.dp$bit) from=242n to=255n
  meas tran dnmin min v(xbank.dn$bit) from=242n to=255n
  meas tran dpmax max v(xbank.dp$bit) from=242n to=255n
  meas tran dnmax max v(xbank.dn$bit) from=242n to=255n
  if v(xbank.bitb$bit)[0] > half
    if dpmin < dmin
      let dmin = dpmin
    end
    if dnmin < dmin
      let dmin = dnmin
    end
  end
  if dpmax > dmax
    let dmax = dpmax
  end
  if dnmax > dmax
    let dmax = dnmax
  end
end
if dmin < 9
  echo "osc_drain_min_off = $&dmin"
end
echo "osc_drain_max = $&dmax"

echo "osc_failures = $&nfail"
.endc

.end
