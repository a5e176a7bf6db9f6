* ==============================================================================
* divchain.sp            divider chain from the tank to fb
* ==============================================================================

.include ../../circuits/div2cml.sp
.include ../../circuits/cml2cmos.sp
.include ../../circuits/div2tspc.sp
.include ../../circuits/div8.sp

.param fin  = 4e9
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
vdiv8  vdd_d8  0  {vdd}
ibias  vdd     ib 100u

* ------------------------------------------------------------------------------
* Tank stand-in, 0.9 V differential peak through 100 Ohm a side
* ------------------------------------------------------------------------------

vtkp   srcp    0  dc {vcm} sin({vcm} {vamp} {fin} 0 0 0)
vtkn   srcn    0  dc {vcm} sin({vcm} {vamp} {fin} 0 0 180)
rtkp   srcp    tankp  100
rtkn   srcn    tankn  100

* ------------------------------------------------------------------------------
* rst, 40 ps pulse edge through 1 kOhm and a two-inverter buffer
* ------------------------------------------------------------------------------

vrst   rsrc    0  pwl(0 {vdd} 3n {vdd} 3.04n 0)
rrst   rsrc    rin 1k
xr1p   rb   rin  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1n   rb   rin  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2p   rst  rb   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr2n   rst  rb   0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

xdiv   tankp tankn ip in qp qn ib vdd_cml 0 div2cml
xbufi  ip in clk2g vdd_ci 0 cml2cmos
xbufq  qp qn clkq  vdd_cq 0 cml2cmos
xtspc  clk2g clk1g vdd_ts 0 div2tspc
xdiv8  clk1g rst fb vdd_d8 0 div8

* postdiv clock input (4/2 um and 1/0.5 um inverters, about 11 fF) and 50 um of route
xlqp1  lq1 clkq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xlqn1  lq1 clkq 0   0   sg13_lv_nmos w=2u l=0.13u ng=2
xlqp2  lq2 clkq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlqn2  lq2 clkq 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
cwq    clkq 0 5f

* pfd input, the logic input and its route on fb
xlfp   lf  fb  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xlfn   lf  fb  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
cwfb   fb  0   5f

* The balanced operating point of the divider is an equilibrium that a
* noiseless simulation may never leave, so the master starts from a defined
* state.
.ic v(ip)=1.1 v(in)=0.9

.options method=trap

.control
set num_threads=1
let nfail = 0

tran 1.25p 16n 0 1.25p
let vh = mean(v(vdd))/2
let vt = v(tankp)-v(tankn)
let vi = v(ip)-v(in)

* ------------------------------------------------------------------------------
* Restart: div8 clock edges from rst falling to the first fb edge
* ------------------------------------------------------------------------------

let trf = -1
let tfb1 = -1
let te1 = -1
let tel = -1
meas tran trf when v(rst)=$&vh fall=1
meas tran tfb1 when v(fb)=$&vh rise=1 from=$&trf
meas tran te1 when v(clk1g)=$&vh rise=1 from=$&trf
meas tran tel when v(clk1g)=$&vh rise=last to=$&tfb1
if trf > 0 and tfb1 > 0 and te1 > 0 and tel > 0
  let nedge = floor((tel-te1)*1e9 + 0.5) + 1
  echo "divchain_restart_edges = $&nedge"
else
  let nfail = nfail + 1
end

* ------------------------------------------------------------------------------
* Delay of each stage along the path of the second fb rising edge
* ------------------------------------------------------------------------------

* Each stage is traced back to the input edge that caused it. div8 and
* div2tspc act on rising clock edges, the converter inverts, and the master
* latch that drives I follows the rising tank edge.
let tfb2 = -1
let t4 = -1
let t3 = -1
let t2 = -1
let t1 = -1
meas tran tfb2 when v(fb)=$&vh rise=2 from=$&trf
meas tran t4 when v(clk1g)=$&vh rise=last to=$&tfb2
meas tran t3 when v(clk2g)=$&vh rise=last to=$&t4
meas tran t2 when vi=0 fall=last to=$&t3
meas tran t1 when vt=0 rise=last to=$&t2
if tfb2 > 0 and t4 > 0 and t3 > 0 and t2 > 0 and t1 > 0
  let d_cml = t2-t1
  let d_c2c = t3-t2
  let d_tspc = t4-t3
  let d_div8 = tfb2-t4
  let d_total = tfb2-t1
  let fb_period = tfb2-tfb1
  echo "divchain_delay_div2cml = $&d_cml"
  echo "divchain_delay_cml2cmos = $&d_c2c"
  echo "divchain_delay_div2tspc = $&d_tspc"
  echo "divchain_delay_div8 = $&d_div8"
  echo "divchain_delay_total = $&d_total"
  echo "divchain_fb_period = $&fb_period"
else
  let nfail = nfail + 1
end

* the same for the first fb edge after the restart
let u4 = -1
let u3 = -1
let u2 = -1
let u1 = -1
meas tran u4 when v(clk1g)=$&vh rise=last to=$&tfb1
meas tran u3 when v(clk2g)=$&vh rise=last to=$&u4
meas tran u2 when vi=0 fall=last to=$&u3
meas tran u1 when vt=0 rise=last to=$&u2
if u4 > 0 and u3 > 0 and u2 > 0 and u1 > 0
  let d_total1 = tfb1-u1
  echo "divchain_delay_total_first = $&d_total1"
else
  let nfail = nfail + 1
end

* ------------------------------------------------------------------------------
* Duty cycles and supply currents over one fb period
* ------------------------------------------------------------------------------

let cr1 = -1
let cf1 = -1
let cr2 = -1
meas tran cr1 when v(clk2g)=$&vh rise=1 from=$&tfb1
meas tran cf1 when v(clk2g)=$&vh fall=1 from=$&cr1
meas tran cr2 when v(clk2g)=$&vh rise=2 from=$&tfb1
let qr1 = -1
let qf1 = -1
let qr2 = -1
meas tran qr1 when v(clkq)=$&vh rise=1 from=$&tfb1
meas tran qf1 when v(clkq)=$&vh fall=1 from=$&qr1
meas tran qr2 when v(clkq)=$&vh rise=2 from=$&tfb1
if cr1 > 0 and cf1 > 0 and cr2 > 0 and qr1 > 0 and qf1 > 0 and qr2 > 0
  let duty_i = (cf1-cr1)/(cr2-cr1)
  let duty_q = (qf1-qr1)/(qr2-qr1)
  echo "divchain_cml2cmos_i_duty = $&duty_i"
  echo "divchain_cml2cmos_q_duty = $&duty_q"
else
  let nfail = nfail + 1
end

if tfb1 > 0 and tfb2 > 0
  meas tran i_cml avg i(vcml)  from=$&tfb1 to=$&tfb2
  meas tran i_ci  avg i(vbci)  from=$&tfb1 to=$&tfb2
  meas tran i_cq  avg i(vbcq)  from=$&tfb1 to=$&tfb2
  meas tran i_ts  avg i(vtspc) from=$&tfb1 to=$&tfb2
  meas tran i_d8  avg i(vdiv8) from=$&tfb1 to=$&tfb2
  let i_cml = -i_cml
  let i_ci = -i_ci
  let i_cq = -i_cq
  let i_ts = -i_ts
  let i_d8 = -i_d8
  let i_sum = i_cml + i_ci + i_cq + i_ts + i_d8
  echo "divchain_idd_div2cml = $&i_cml"
  echo "divchain_idd_cml2cmos_i = $&i_ci"
  echo "divchain_idd_cml2cmos_q = $&i_cq"
  echo "divchain_idd_div2tspc = $&i_ts"
  echo "divchain_idd_div8 = $&i_d8"
  echo "divchain_idd_total = $&i_sum"
end

echo "divchain_bench_meas_failures = $&nfail"
.endc

.end
