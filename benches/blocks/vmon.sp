* ==============================================================================
* vmon.sp                window comparator thresholds, kick and current
* ==============================================================================

.include ../../circuits/vmon.sp

.param rate=5e6
.param ton=1

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Ven     en    0     {vdd*ton}
Ren     en    enable 1k

* ------------------------------------------------------------------------------
* Window comparator
* ------------------------------------------------------------------------------

* vctrl ramps from 0.2 to 1.1 V and back at 5 mV/ns, far faster than the loop
* moves it, through the filter's own C2 and varactor load.
Vct     vs    0     pwl(0 0.2 20n 0.2 200n 1.1 220n 1.1 400n 0.2)
Rct     vs    vctrl 1
xC2     vctrl 0     cap_cmim  w=14.1u l=14.1u
Cvar    vctrl 0     0.57p
xvmon   vctrl vlow vhigh enable vdd 0 vmon
Clow    vlow  0     5f
Chigh   vhigh 0     5f

.options method=trap

.control
set num_threads=1
setplot const
let vh = 0.5*@Vdd[dc]
let k = 0

* ------------------------------------------------------------------------------
* Quiescent current and output levels
* ------------------------------------------------------------------------------

alter Vct pwl = [ 0 0.6 1 0.6 ]
op
let idd_ua = -i(Vdd)*1e6
let vlow_060 = v(vlow)
let vhigh_060 = v(vhigh)
print idd_ua vlow_060 vhigh_060

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------

alter Vct pwl = [ 0 0.2 1 0.2 ]
dc Vct 0.2 1.0 0.5m
meas dc low_v when v(vlow)=vh fall=1
meas dc high_v when v(vhigh)=vh rise=1
let low_mv = 1000*low_v
let high_mv = 1000*high_v

let vlow_020 = v(vlow)[0]
let vhigh_100 = v(vhigh)[length(v(vhigh))-1]
print low_mv high_mv vlow_020 vhigh_100

* ------------------------------------------------------------------------------
* Delay and kick on the ramp
* ------------------------------------------------------------------------------

* The crossings on the ramp lag the static thresholds by the response time.
* The kick is the charge drawn from the ramp within 5 ns of a crossing, less
* the mean of the 10 ns on either side.
alter Vct pwl = [ 0 0.2 20n 0.2 200n 1.1 220n 1.1 400n 0.2 ]
tran 20p 400n 0 100p
meas tran tlu when v(vlow)=vh fall=1
meas tran thu when v(vhigh)=vh rise=1
meas tran tld when v(vlow)=vh rise=1
meas tran thd when v(vhigh)=vh fall=1
meas tran low_up find v(vctrl) at=tlu
meas tran high_up find v(vctrl) at=thu
let low_delay_ns = 1e9*(low_up - dc1.low_v)/5e6
let high_delay_ns = 1e9*(high_up - dc1.high_v)/5e6
print low_delay_ns high_delay_ns

let tc = tlu
let ta = tc - 5n
let tb = tc + 5n
let tp = tc - 15n
let tq = tc + 15n
meas tran qc integ i(Vct) from=$&ta to=$&tb
meas tran qa integ i(Vct) from=$&tp to=$&ta
meas tran qb integ i(Vct) from=$&tb to=$&tq
let kick_low_fc = -1e15*(qc - 0.5*(qa + qb))
let tc = thu
let ta = tc - 5n
let tb = tc + 5n
let tp = tc - 15n
let tq = tc + 15n
meas tran qc integ i(Vct) from=$&ta to=$&tb
meas tran qa integ i(Vct) from=$&tp to=$&ta
meas tran qb integ i(Vct) from=$&tb to=$&tq
let kick_high_fc = -1e15*(qc - 0.5*(qa + qb))
let ramp_fc = -1e15*qc
print kick_low_fc kick_high_fc ramp_fc

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------

alterparam ton=0
reset
alter Vct pwl = [ 0 0.2 1 0.2 ]
op
let off_vlow = v(vlow)
let off_idd_ua = -i(Vdd)*1e6
print off_vlow off_idd_ua
.endc

.end
