* ==============================================================================
* div2cml.sp             div2cml testbench with both CML to CMOS converters
* ==============================================================================

.include ../../circuits/div2cml.sp
.include ../../circuits/cml2cmos.sp
.include ../../circuits/div2tspc.sp

.param fmhz = 4000
.param fin  = {fmhz*1e6}
.param vamp = 0.45
.param vcm  = 0.6

* ------------------------------------------------------------------------------
* Supplies, one per block
* ------------------------------------------------------------------------------

vsup   vdd     0  {vdd}
vcml   vdd_cml 0  {vdd}
vbci   vdd_ci  0  {vdd}
vbcq   vdd_cq  0  {vdd}
vtspc  vdd_ts  0  {vdd}
ibias  vdd     ib 100u

* ------------------------------------------------------------------------------
* Tank stand-in, 0.9 V differential peak through 100 Ohm a side
* ------------------------------------------------------------------------------

vtkp   srcp    0  dc {vcm} ac 0.5     sin({vcm} {vamp} {fin} 0 0 0)
vtkn   srcn    0  dc {vcm} ac 0.5 180 sin({vcm} {vamp} {fin} 0 0 180)
rtkp   srcp    tankp  100
rtkn   srcn    tankn  100

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------

xdiv   tankp tankn ip in qp qn ib vdd_cml 0 div2cml
xbufi  ip in clk2g vdd_ci 0 cml2cmos
xbufq  qp qn clkq  vdd_cq 0 cml2cmos
xtspc  clk2g clk1g vdd_ts 0 div2tspc

* div8 clock input
xl8p   l8  clk1g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xl8n   l8  clk1g 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1

* postdiv clock input (4/2 um and 1/0.5 um inverters, about 11 fF) and 50 um of route
xlqp1  lq1 clkq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xlqn1  lq1 clkq 0   0   sg13_lv_nmos w=2u l=0.13u ng=2
xlqp2  lq2 clkq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlqn2  lq2 clkq 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
cwq    clkq 0 5f

* The balanced operating point of the divider is an equilibrium that a
* noiseless simulation may never leave, so the master starts from a defined
* state.
.ic v(ip)=1.1 v(in)=0.9

.options method=trap

.control
set num_threads=1
let nfail = 0

* ------------------------------------------------------------------------------
* Input capacitance, small signal at the bias point
* ------------------------------------------------------------------------------

ac lin 1 4e9 4e9
let cin_ac = -imag(i(vtkp)/v(tankp))/(2*pi*4e9)
echo "div2cml_cin_ac_4g = $&cin_ac"

* ------------------------------------------------------------------------------
* Toggle, swing, duty and delay at three input frequencies
* ------------------------------------------------------------------------------

foreach fmhz 3500 4000 4600
  alterparam fmhz = $fmhz
  reset
  let tstep = 1/(200e6*$fmhz)
  tran $&tstep 8.2n 0 $&tstep
  let f0 = $fmhz*1e6
  let t0 = 4n
  let nper = floor(4n*f0)
  let t1 = t0 + nper/f0
  let vh = mean(v(vdd))/2
  let vi = v(ip)-v(in)
  let vq = v(qp)-v(qn)
  let vt = v(tankp)-v(tankn)

  * output frequency over four periods of I
  let ta = -1
  let tb = -1
  meas tran ta when vi=0 rise=1 from=$&t0
  meas tran tb when vi=0 rise=5 from=$&t0
  let toggles = 0
  if ta > 0 and tb > 0
    let fout = 4/(tb-ta)
    if abs(fout/(f0/2) - 1) < 1e-3
      let toggles = 1
    end
    echo "div2cml_fout_{$fmhz}mhz = $&fout"
  else
    let nfail = nfail + 1
  end
  echo "div2cml_toggles_{$fmhz}mhz = $&toggles"

  * swing and quadrature
  meas tran ipp pp vi from=$&t0 to=$&t1
  meas tran qpp pp vq from=$&t0 to=$&t1
  echo "div2cml_i_swing_pp_{$fmhz}mhz = $&ipp"
  echo "div2cml_q_swing_pp_{$fmhz}mhz = $&qpp"
  let tq = -1
  meas tran tq when vq=0 rise=1 from=$&ta
  if tq > 0 and toggles > 0
    let iq_phase = (tq-ta)*fout*360
    echo "div2cml_iq_phase_{$fmhz}mhz = $&iq_phase"
  else
    let nfail = nfail + 1
  end

  * div2cml delay, tank crossing to output crossing (master on the rising
  * tank edge, slave on the falling one), averaged over both output edges
  let tir = -1
  let tif = -1
  let tkr = -1
  let tkf = -1
  meas tran tir when vi=0 rise=2 from=$&t0
  meas tran tif when vi=0 fall=2 from=$&t0
  meas tran tkr when vt=0 rise=last to=$&tir
  meas tran tkf when vt=0 rise=last to=$&tif
  if tir > 0 and tif > 0 and tkr > 0 and tkf > 0
    let d_cml_i = (tir-tkr+tif-tkf)/2
    echo "div2cml_delay_i_{$fmhz}mhz = $&d_cml_i"
  else
    let nfail = nfail + 1
  end
  let tqr = -1
  let tqk = -1
  meas tran tqr when vq=0 rise=2 from=$&t0
  meas tran tqk when vt=0 fall=last to=$&tqr
  if tqr > 0 and tqk > 0
    let d_cml_q = tqr-tqk
    echo "div2cml_delay_q_{$fmhz}mhz = $&d_cml_q"
  else
    let nfail = nfail + 1
  end

  * converter duty cycle and delay, I path into div2tspc (the converter
  * inverts, so a rising output follows a falling input)
  let cr1 = -1
  let cf1 = -1
  let cr2 = -1
  meas tran cr1 when v(clk2g)=$&vh rise=2 from=$&t0
  meas tran cf1 when v(clk2g)=$&vh fall=1 from=$&cr1
  meas tran cr2 when v(clk2g)=$&vh rise=3 from=$&t0
  if cr1 > 0 and cf1 > 0 and cr2 > 0
    let duty_i = (cf1-cr1)/(cr2-cr1)
    echo "cml2cmos_i_duty_{$fmhz}mhz = $&duty_i"
  else
    let nfail = nfail + 1
  end
  let sr = -1
  let sf = -1
  meas tran sr when vi=0 fall=last to=$&cr1
  meas tran sf when vi=0 rise=last to=$&cf1
  if sr > 0 and sf > 0
    let d_c2c_r = cr1-sr
    let d_c2c_f = cf1-sf
    echo "cml2cmos_delay_rise_{$fmhz}mhz = $&d_c2c_r"
    echo "cml2cmos_delay_fall_{$fmhz}mhz = $&d_c2c_f"
  else
    let nfail = nfail + 1
  end

  * converter duty cycle, Q path into the postdiv load
  let qr1 = -1
  let qf1 = -1
  let qr2 = -1
  meas tran qr1 when v(clkq)=$&vh rise=2 from=$&t0
  meas tran qf1 when v(clkq)=$&vh fall=1 from=$&qr1
  meas tran qr2 when v(clkq)=$&vh rise=3 from=$&t0
  if qr1 > 0 and qf1 > 0 and qr2 > 0
    let duty_q = (qf1-qr1)/(qr2-qr1)
    echo "cml2cmos_q_duty_{$fmhz}mhz = $&duty_q"
  else
    let nfail = nfail + 1
  end

  * supply currents over whole input periods
  meas tran i_cml avg i(vcml) from=$&t0 to=$&t1
  meas tran i_ci  avg i(vbci) from=$&t0 to=$&t1
  meas tran i_cq  avg i(vbcq) from=$&t0 to=$&t1
  let i_cml = -i_cml
  let i_ci = -i_ci
  let i_cq = -i_cq
  echo "div2cml_idd_{$fmhz}mhz = $&i_cml"
  echo "cml2cmos_i_idd_{$fmhz}mhz = $&i_ci"
  echo "cml2cmos_q_idd_{$fmhz}mhz = $&i_cq"

  * input capacitance from the fundamental of the tankp current
  let w0 = 2*pi*f0
  let pvc = v(tankp)*cos(w0*time)
  let pvs = v(tankp)*sin(w0*time)
  let pic = -i(vtkp)*cos(w0*time)
  let pis = -i(vtkp)*sin(w0*time)
  meas tran avc integ pvc from=$&t0 to=$&t1
  meas tran avs integ pvs from=$&t0 to=$&t1
  meas tran aic integ pic from=$&t0 to=$&t1
  meas tran ais integ pis from=$&t0 to=$&t1
  let cin_tr = (-ais*avc + aic*avs)/(avc*avc + avs*avs)/w0
  echo "div2cml_cin_tran_{$fmhz}mhz = $&cin_tr"
end

echo "div2cml_bench_meas_failures = $&nfail"
.endc

.end
