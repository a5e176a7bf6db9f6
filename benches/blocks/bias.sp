* ==============================================================================
* bias.sp                bias testbench, start-up, off state, compliance
* ==============================================================================

.include ../../circuits/bias.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply  vdd     0  {vdd}
vlogic   logic   0  {vdd}
vcopy    vcopy   0  {vdd}

* ------------------------------------------------------------------------------
* Enable buffer
* ------------------------------------------------------------------------------

* on from 1 to 4 us
vstim    stim    0  pulse(0 {vdd} 1u 50p 50p 3u 10u)

xbuf1n   enb     stim    0     0     sg13_lv_nmos w=1u l=0.13u ng=1
xbuf1p   enb     stim    logic logic sg13_lv_pmos w=2u l=0.13u ng=1
xbuf2n   enable  enb     0     0     sg13_lv_nmos w=2u l=0.13u ng=1
xbuf2p   enable  enb     logic logic sg13_lv_pmos w=4u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Bias under test with receiver loads
* ------------------------------------------------------------------------------

xbias    enable  ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd 0 bias

vmvco    ib_vco  dvco    0
vmcml    ib_cml  dcml    0
vmcp     ib_cp   dcp     0
vmfrac   ib_frac dfrac   0
xdvco    dvco    dvco    0 0 sg13_lv_nmos w=10u l=0.5u ng=1
xdcml    dcml    dcml    0 0 sg13_lv_nmos w=10u l=0.5u ng=1
xdcp     dcp     dcp     0 0 sg13_lv_nmos w=2u  l=0.5u ng=1
xdfrac   dfrac   dfrac   0 0 sg13_lv_nmos w=2u  l=0.5u ng=1

* hold switch and C1 stand-in, varactor gate network stand-in (two 2 kOhm
* gate resistors and two 2.1 pF coupling MIMs to the tank)
rhold    vhold   c1      1k
chold    c1      0       19p
rgate    vgate   gates   1k
cgates   gates   0       4.2p

* ------------------------------------------------------------------------------
* Copy for compliance, supply and divider resistance
* ------------------------------------------------------------------------------

xcopy    vcopy   cvco cml ccp cfrac chold camp cgate vcopy 0 bias

vout     out     0       0.6
vcvco    cvco    out     0
vccml    cml     out     0
vccp     ccp     out     0
vcfrac   cfrac   out     0
itest    0       chold   dc 0 ac 1

.options method=trap

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point, bias under test held off, copy on
* ------------------------------------------------------------------------------

op
let ib_vco_off   = i(vmvco)
let ib_cml_off   = i(vmcml)
let ib_cp_off    = i(vmcp)
let vhold_off    = v(vhold)
let vgate_off    = v(vgate)
let supply_off   = -i(vsupply)
print ib_vco_off ib_cml_off ib_cp_off vhold_off vgate_off supply_off

let core_current = @n.xcopy.xm4.nsg13_lv_pmos[ids]
let vhold_ratio  = v(chold)/v(vcopy)
let vgate_copy   = v(cgate)
print core_current vhold_ratio vgate_copy
let half = v(vdd)/2
set half = "$&half"

ac lin 1 1 1
let vhold_resistance = mag(v(chold))
print vhold_resistance

* ------------------------------------------------------------------------------
* Output compliance, 0.4 to 0.9 V
* ------------------------------------------------------------------------------

* points 0, 20 and 50 are 0.4, 0.6 and 0.9 V
dc vout 0.4 0.9 0.01
foreach name vco cml cp
  let current = i(vc$name)
  let ib_{$name}_at_0v4_percent = 100*(current[0]/current[20] - 1)
  let ib_{$name}_at_0v9_percent = 100*(current[50]/current[20] - 1)
  print ib_{$name}_at_0v4_percent ib_{$name}_at_0v9_percent
end

* ------------------------------------------------------------------------------
* Supply, 1.14 to 1.26 V at 0.6 V out
* ------------------------------------------------------------------------------

dc vcopy 1.14 1.26 0.06
let ib_vco_supply_percent_per_100mv = 100*(i(vcvco)[2]/i(vcvco)[0] - 1)/1.2
print ib_vco_supply_percent_per_100mv

* ------------------------------------------------------------------------------
* Enable off, on, off
* ------------------------------------------------------------------------------

tran 1n 6u
let supply = -i(vsupply)
linearize supply i(vmvco) i(vmcml) i(vmcp) v(vhold) v(vgate) v(c1) v(enable)

* Averages over 0.1 us on (points 3800-3900 at 1 ns) and 0.9 us after enable
* falls (5000-5900), because trap leaves capacitor currents alternating from
* step to step after an edge.
let ib_vco_on    = mean(i(vmvco)[3800,3900])
let ib_cml_on    = mean(i(vmcml)[3800,3900])
let ib_cp_on     = mean(i(vmcp)[3800,3900])
let vhold_on     = mean(v(vhold)[3800,3900])
let vgate_on     = mean(v(vgate)[3800,3900])
let supply_on    = mean(supply[3800,3900])
print ib_vco_on ib_cml_on ib_cp_on vhold_on vgate_on supply_on

let ib_vco_after = mean(i(vmvco)[5000,5900])
let ib_cml_after = mean(i(vmcml)[5000,5900])
let ib_cp_after  = mean(i(vmcp)[5000,5900])
let vhold_after  = mean(v(vhold)[5000,5900])
let vgate_after  = mean(v(vgate)[5000,5900])
let supply_after = mean(supply[5000,5900])
print ib_vco_after ib_cml_after ib_cp_after vhold_after vgate_after supply_after

* start-up, last entry into a 2 % band after enable rises
let enable_rise = -1
meas tran enable_rise when v(enable)=$half rise=1
if enable_rise < 0
  echo error: enable edge not found
end

let error_vco   = abs(i(vmvco)/ib_vco_on - 1)
let error_cml   = abs(i(vmcml)/ib_cml_on - 1)
let error_cp    = abs(i(vmcp)/ib_cp_on - 1)
let error_vhold = abs(v(vhold)/vhold_on - 1)
let error_vgate = abs(v(vgate)/vgate_on - 1)
let error_c1    = abs(v(c1)/vhold_on - 1)
foreach name vco cml cp vhold vgate c1
  let settled_$name = -1
  meas tran settled_$name when error_$name=0.02 fall=last from=1u to=3.9u
  if settled_$name > 0
    let start_$name = settled_$name - enable_rise
    print start_$name
  else
    echo error: start-up of $name not measured
  end
end
.endc

.end
