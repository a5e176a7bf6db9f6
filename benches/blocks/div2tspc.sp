* ==============================================================================
* div2tspc.sp            div2tspc testbench driving div8
* ==============================================================================

.include ../../circuits/div2tspc.sp
.include ../../circuits/div8.sp

.param fmhz = 2000
.param fck  = {fmhz*1e6}

* ------------------------------------------------------------------------------
* Supplies, one per block
* ------------------------------------------------------------------------------

vsup   vdd     0  {vdd}
vtspc  vdd_ts  0  {vdd}
vdiv8  vdd_d8  0  {vdd}

* ------------------------------------------------------------------------------
* Clock, 40 ps pulse edges through 1 kOhm and a two-inverter buffer
* ------------------------------------------------------------------------------

vck    cksrc   0  pulse(0 {vdd} 0.2n 40p 40p {0.5/fck-40p} {1/fck})
rck    cksrc   ckin 1k
xb1p   ckb  ckin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb1n   ckb  ckin 0   0   sg13_lv_nmos w=1u l=0.13u ng=1
xb2p   clk  ckb  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xb2n   clk  ckb  0   0   sg13_lv_nmos w=2u l=0.13u ng=1
cwck   clk  0    3f

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xtspc  clk   clk1g vdd_ts 0 div2tspc
xdiv8  clk1g rst   fb     vdd_d8 0 div8

* div8 starts in restart, which also gives its latches a defined operating
* point (with rst tied low the operating point fails at slow and cold)
vrst   rsrc    0  pwl(0 {vdd} 1n {vdd} 1.04n 0)
rrst   rsrc    rin 1k
xr1p   rb   rin  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1n   rb   rin  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2p   rst  rb   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr2n   rst  rb   0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1

* pfd input on fb
xlfp   lf  fb  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xlfn   lf  fb  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
cwfb   fb  0   5f

.options method=trap

.control
set num_threads=1
let nfail = 0

foreach fmhz 1000 1500 2000 2500 3000
  alterparam fmhz = $fmhz
  reset
  let tstep = 1/(200e6*$fmhz)
  tran $&tstep 14n 0 $&tstep
  let f0 = $fmhz*1e6
  let vh = mean(v(vdd))/2
  let t0 = 4n

  * output frequency over four output periods
  let ta = -1
  let tb = -1
  meas tran ta when v(clk1g)=$&vh rise=1 from=$&t0
  meas tran tb when v(clk1g)=$&vh rise=5 from=$&t0
  let toggles = 0
  if ta > 0 and tb > 0
    let fout = 4/(tb-ta)
    if abs(fout/(f0/2) - 1) < 1e-3
      let toggles = 1
    end
    echo "div2tspc_fout_{$fmhz}mhz = $&fout"
  else
    let nfail = nfail + 1
  end
  echo "div2tspc_toggles_{$fmhz}mhz = $&toggles"

  * delay from the rising clock edge to either output edge, and duty cycle
  let tor = -1
  let tof = -1
  let tcr = -1
  let tcf = -1
  let tor2 = -1
  meas tran tor when v(clk1g)=$&vh rise=2 from=$&t0
  meas tran tof when v(clk1g)=$&vh fall=1 from=$&tor
  meas tran tor2 when v(clk1g)=$&vh rise=3 from=$&t0
  meas tran tcr when v(clk)=$&vh rise=last to=$&tor
  meas tran tcf when v(clk)=$&vh rise=last to=$&tof
  if tor > 0 and tof > 0 and tor2 > 0 and tcr > 0 and tcf > 0
    let d_rise = tor-tcr
    let d_fall = tof-tcf
    let duty = (tof-tor)/(tor2-tor)
    echo "div2tspc_delay_rise_{$fmhz}mhz = $&d_rise"
    echo "div2tspc_delay_fall_{$fmhz}mhz = $&d_fall"
    echo "div2tspc_duty_{$fmhz}mhz = $&duty"
  else
    let nfail = nfail + 1
  end

  * output levels
  meas tran vlo min v(clk1g) from=$&t0 to=14n
  meas tran vhi max v(clk1g) from=$&t0 to=14n
  echo "div2tspc_out_min_{$fmhz}mhz = $&vlo"
  echo "div2tspc_out_max_{$fmhz}mhz = $&vhi"

  * supply current over whole output periods
  meas tran i_ts avg i(vtspc) from=$&ta to=$&tb
  meas tran i_d8 avg i(vdiv8) from=$&ta to=$&tb
  let i_ts = -i_ts
  let i_d8 = -i_d8
  echo "div2tspc_idd_{$fmhz}mhz = $&i_ts"
  echo "div8_idd_{$fmhz}mhz = $&i_d8"
end

echo "div2tspc_bench_meas_failures = $&nfail"
.endc

.end
