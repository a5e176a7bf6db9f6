* ==============================================================================
* div8.sp                div8 testbench, restart count and retimed delay
* ==============================================================================

.include ../../circuits/div8.sp

.param fmhz = 1000
.param tck  = {1/(fmhz*1e6)}
.param rel1 = 6.5
.param set2 = 30.5
.param rel2 = 36.75

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsup   vdd     0  {vdd}
vdiv8  vdd_d8  0  {vdd}

* ------------------------------------------------------------------------------
* Clock and rst, 40 ps pulse edges through 1 kOhm and two-inverter buffers
* ------------------------------------------------------------------------------

vck    cksrc   0  pulse(0 {vdd} 0 40p 40p {0.5*tck-40p} {tck})
rck    cksrc   ckin 1k
xb1p   ckb  ckin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb1n   ckb  ckin 0   0   sg13_lv_nmos w=1u l=0.13u ng=1
xb2p   clk  ckb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb2n   clk  ckb  0   0   sg13_lv_nmos w=1u l=0.13u ng=1
cwck   clk  0    3f

* rst falls in mid-cycle first, then a quarter cycle before a clock edge
vrst   rsrc    0  pwl(0 {vdd} {rel1*tck} {vdd} {rel1*tck+40p} 0 {set2*tck} 0
+                     {set2*tck+40p} {vdd} {rel2*tck} {vdd} {rel2*tck+40p} 0)
rrst   rsrc    rin 1k
xr1p   rb   rin  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1n   rb   rin  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2p   rst  rb   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr2n   rst  rb   0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Block and load: pfd input, the logic input and its route
* ------------------------------------------------------------------------------

xdiv8  clk rst fb vdd_d8 0 div8
xlfp   lf  fb  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xlfn   lf  fb  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
cwfb   fb  0   5f

.options method=trap

.control
set num_threads=1
let nfail = 0

foreach fmhz 1000 1250
  alterparam fmhz = $fmhz
  reset
  let tstep = 1/(200e6*$fmhz)
  let tstop = 56/($fmhz*1e6)
  tran $&tstep $&tstop 0 $&tstep
  let tc = 1/($fmhz*1e6)
  let vh = mean(v(vdd))/2

  * held low while rst is high, from the second clock edge on
  let th0 = 2*tc
  let th1 = 6*tc
  let th2 = 32.5*tc
  let th3 = 36.5*tc
  meas tran fbmax1 max v(fb) from=$&th0 to=$&th1
  meas tran fbmax2 max v(fb) from=$&th2 to=$&th3
  let held = 0
  if fbmax1 < 0.1*vh and fbmax2 < 0.1*vh
    let held = 1
  end
  echo "div8_held_in_rst_{$fmhz}mhz = $&held"

  * first release: count clock edges from rst falling to fb rising
  let trf = -1
  let tfb = -1
  let te1 = -1
  let tel = -1
  meas tran trf when v(rst)=$&vh fall=1
  meas tran tfb when v(fb)=$&vh rise=1 from=$&trf
  meas tran te1 when v(clk)=$&vh rise=1 from=$&trf
  meas tran tel when v(clk)=$&vh rise=last to=$&tfb
  if trf > 0 and tfb > 0 and te1 > 0 and tel > 0
    let nedge = floor((tel-te1)/tc + 0.5) + 1
    let d_rise1 = tfb-tel
    echo "div8_restart_edges_{$fmhz}mhz = $&nedge"
    echo "div8_delay_rise_first_{$fmhz}mhz = $&d_rise1"
  else
    let nfail = nfail + 1
  end

  * running: period, duty and the delay of later edges
  let tfb2 = -1
  let tff = -1
  let tcf = -1
  let tc2 = -1
  meas tran tff when v(fb)=$&vh fall=1 from=$&tfb
  meas tran tfb2 when v(fb)=$&vh rise=1 from=$&tff
  meas tran tcf when v(clk)=$&vh rise=last to=$&tff
  meas tran tc2 when v(clk)=$&vh rise=last to=$&tfb2
  if tff > 0 and tfb2 > 0 and tcf > 0 and tc2 > 0
    let period_cycles = (tfb2-tfb)/tc
    let duty = (tff-tfb)/(tfb2-tfb)
    let d_fall = tff-tcf
    let d_rise2 = tfb2-tc2
    echo "div8_period_cycles_{$fmhz}mhz = $&period_cycles"
    echo "div8_duty_{$fmhz}mhz = $&duty"
    echo "div8_delay_fall_{$fmhz}mhz = $&d_fall"
    echo "div8_delay_rise_running_{$fmhz}mhz = $&d_rise2"
    meas tran i_d8 avg i(vdiv8) from=$&tfb to=$&tfb2
    let i_d8 = -i_d8
    echo "div8_idd_{$fmhz}mhz = $&i_d8"
  else
    let nfail = nfail + 1
  end

  * second release, a quarter cycle before an edge
  let trf2 = -1
  let tfb3 = -1
  let te3 = -1
  let tel3 = -1
  meas tran trf2 when v(rst)=$&vh fall=2
  meas tran tfb3 when v(fb)=$&vh rise=1 from=$&trf2
  meas tran te3 when v(clk)=$&vh rise=1 from=$&trf2
  meas tran tel3 when v(clk)=$&vh rise=last to=$&tfb3
  if trf2 > 0 and tfb3 > 0 and te3 > 0 and tel3 > 0
    let nedge2 = floor((tel3-te3)/tc + 0.5) + 1
    let d_rise3 = tfb3-tel3
    let setup2 = te3-trf2
    echo "div8_restart_edges_late_{$fmhz}mhz = $&nedge2"
    echo "div8_rst_to_edge_late_{$fmhz}mhz = $&setup2"
    echo "div8_delay_rise_late_{$fmhz}mhz = $&d_rise3"
  else
    let nfail = nfail + 1
  end
end

* ------------------------------------------------------------------------------
* rst setup at 1 GHz: second release 300 ps to 50 ps ahead of a clock edge
* ------------------------------------------------------------------------------

alterparam fmhz = 1000
alterparam set2 = 12.5
foreach late 300 250 200 150 100 50
  let rel = 19 - $late*1e-3
  alterparam rel2 = $&rel
  reset
  tran 5p 26n 0 5p
  let vh = mean(v(vdd))/2
  let trf2 = -1
  let tfb3 = -1
  let te3 = -1
  let tel3 = -1
  meas tran trf2 when v(rst)=$&vh fall=2
  meas tran tfb3 when v(fb)=$&vh rise=1 from=$&trf2
  meas tran te3 when v(clk)=$&vh rise=1 from=$&trf2
  meas tran tel3 when v(clk)=$&vh rise=last to=$&tfb3
  if trf2 > 0 and tfb3 > 0 and te3 > 0 and tel3 > 0
    let nedge = floor((tel3-te3)*1e9 + 0.5) + 1
    let setup = te3-trf2
    echo "div8_restart_edges_{$late}ps = $&nedge"
    echo "div8_rst_to_edge_{$late}ps = $&setup"
  else
    let nfail = nfail + 1
  end
end

echo "div8_bench_meas_failures = $&nfail"
.endc

.end
