* ==============================================================================
* osc_sweep.sp           tuning table over every band code and vctrl
* ==============================================================================

* Runs the osc.sp measurement at 16 codes and 5 control voltages, 80 runs of
* 15 ns. Kv is the slope between 0.55 and 0.65 V.

.include osc_netlist.sp

xltrapp  ptrap   vdd     0       coil_trap_p
xltrapn  ntrap   tail    0       coil_trap_n

ikick    tankp   tankn   pulse(0 1m 50p 10p 10p 50p 1)

.options method=trap

.control
set num_threads=1
let nfail = 0

compose vlist values 0.35 0.55 0.6 0.65 0.85
let fmat = vector(80)*0
let dmin = vector(16)*0 + 9
let dmax = -9
let n = 0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach vname 035 055 060 065 085
    let vcv = $vname/100
    alterparam code = $code
    alterparam vc = $&vcv
    reset
    tran 5p 15n 0 5p
    let vd = v(tankp) - v(tankn)

    * frequency, amplitude and supply current over 12 cycles from 7 ns
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=7n
    meas tran tb when vd=0 rise=13 td=7n
    if ta > 0 and tb > ta
      let f = 12/(tb - ta)
      meas tran vmax max vd from=ta to=tb
      meas tran vmin min vd from=ta to=tb
      meas tran isup avg i(vsupply) from=ta to=tb
      let amp = (vmax - vmin)/2
      let idd = -isup
      let fmat[n] = f
      echo "osc_f_c{$code}_v$vname = $&f"
      echo "osc_amp_c{$code}_v$vname = $&amp"
      if $vname = 60
        echo "osc_idd_c{$code} = $&idd"
      end
    else
      let nfail = nfail + 1
    end

    * vctrl capacitance, as in osc.sp
    let tr1 = -1
    let tr2 = -1
    meas tran tr1 when vd=0 rise=1 td=11.2n
    meas tran tr2 when vd=0 rise=13 td=11.2n
    if tr1 > 0 and tr2 > tr1 and tb > ta
      meas tran qflat integ i(vvctrl) from=ta to=tb
      meas tran qramp integ i(vvctrl) from=tr1 to=tr2
      meas tran vr1 find v(vctrl) at=tr1
      meas tran vr2 find v(vctrl) at=tr2
      let cvctrl = -(qramp - qflat*(tr2 - tr1)/(tb - ta))/(vr2 - vr1)
      echo "osc_cvctrl_c{$code}_v$vname = $&cvctrl"
    else
      let nfail = nfail + 1
    end

    * bank drains, off cells for the minimum
    let half = 0.5*v(vdd)[0]
    foreach bit 0 1 2 3
      meas tran dpmin min v(xbank.dp$bit) from=7n to=15n
      meas tran dnmin min v(xbank.dn$bit) from=7n to=15n
      meas tran dpmax max v(xbank.dp$bit) from=7n to=15n
      meas tran dnmax max v(xbank.dn$bit) from=7n to=15n
      if v(xbank.bitb$bit)[0] > half
        if dpmin < dmin[$code]
          let dmin[$code] = dpmin
        end
        if dnmin < dmin[$code]
          let dmin[$code] = dnmin
        end
      end
      if dpmax > dmax
        let dmax = dpmax
      end
      if dnmax > dmax
        let dmax = dnmax
      end
    end

    let n = n + 1
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Kv, band step, lock voltage at 4.0 GHz and drains, by code
* ------------------------------------------------------------------------------

let kvmin = 1e12
let kvmax = 0
let c = 0
while c < 16
  let i55 = 5*c + 1
  let i60 = 5*c + 2
  let i65 = 5*c + 3
  if fmat[i55] > 0 and fmat[i65] > 0
    let kv = (fmat[i65] - fmat[i55])/0.1
    echo "osc_kv_c$&c = $&kv"
    if kv < kvmin
      let kvmin = kv
    end
    if kv > kvmax
      let kvmax = kv
    end
  end

  if c > 0
    let iprev = i60 - 5
    if fmat[iprev] > 0 and fmat[i60] > 0
      let step = 100*(fmat[iprev] - fmat[i60])/fmat[i60]
      echo "osc_step_pct_c$&c = $&step"
    end
  end

  * vctrl at 4.0 GHz, linear between the five points
  let v4g = -1
  let k = 0
  while k < 4
    let ia = 5*c + k
    let ib = ia + 1
    let kn = k + 1
    if fmat[ia] > 0 and fmat[ia] <= 4e9 and fmat[ib] >= 4e9
      let v4g = vlist[k] + (4e9 - fmat[ia])/(fmat[ib] - fmat[ia])*(vlist[kn] - vlist[k])
    end
    let k = k + 1
  end
  if v4g > 0
    echo "osc_v4g_c$&c = $&v4g"
  end

  if dmin[c] < 9
    let dm = dmin[c]
    echo "osc_drain_min_off_c$&c = $&dm"
  end
  let c = c + 1
end
echo "osc_kv_min = $&kvmin"
echo "osc_kv_max = $&kvmax"
echo "osc_drain_max = $&dmax"

* ------------------------------------------------------------------------------
* Coverage and overlap
* ------------------------------------------------------------------------------

let fbottom = fmat[75]
let ftop = fmat[4]
echo "osc_f_lowest = $&fbottom"
echo "osc_f_highest = $&ftop"
let overlap = 1e12
let c = 0
while c < 15
  let ilow = 5*c
  let ihigh = 5*(c + 1) + 4
  let gap = fmat[ihigh] - fmat[ilow]
  if gap < overlap
    let overlap = gap
  end
  let c = c + 1
end
echo "osc_overlap_min = $&overlap"

* ------------------------------------------------------------------------------
* Band the search keeps, for thresholds 0 and 1 count below 4.0 GHz
* ------------------------------------------------------------------------------

* The search keeps the lowest-frequency band whose 0.6 V count reaches the
* threshold. One count in 128 reference cycles is 31.25 MHz at the oscillator.
foreach thr 4000 3969
  let fthr = $thr*1e6
  let chosen = -1
  let c = 0
  while c < 16
    let i60 = 5*c + 2
    if fmat[i60] >= fthr
      let chosen = c
    end
    let c = c + 1
  end
  echo "osc_search_code_t$thr = $&chosen"
  if chosen >= 0
    let vlock = -1
    let k = 0
    while k < 4
      let ia = 5*chosen + k
      let ib = ia + 1
      let kn = k + 1
      if fmat[ia] > 0 and fmat[ia] <= 4e9 and fmat[ib] >= 4e9
        let vlock = vlist[k] + (4e9 - fmat[ia])/(fmat[ib] - fmat[ia])*(vlist[kn] - vlist[k])
      end
      let k = k + 1
    end
    echo "osc_lock_vctrl_t$thr = $&vlock"
  end
end

echo "osc_failures = $&nfail"
.endc

.end
