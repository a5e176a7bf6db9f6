* ==============================================================================
* osc_netlist.sp         oscillator, bank and tank loads for the osc testbenches
* ==============================================================================

.include ../../circuits/bias.sp
.include ../../circuits/vco.sp
.include ../../build/bank/bank_merged.spice
* the extracted bank's resistor bodies have no DC path of their own
.options rshunt=1e12
.include ../../circuits/coils.lib
.include ../../circuits/div2cml.sp

* band code, control voltage, and the vctrl ramp used for its capacitance
.param code = 7
.param vc   = 0.6
.param dv   = 0.1
* the boosted amplitude loop has settled by tset
.param tset = 250n
.param b0   = {code - 2*floor(code/2)}
.param b1   = {floor(code/2) - 2*floor(code/4)}
.param b2   = {floor(code/4) - 2*floor(code/8)}
.param b3   = {floor(code/8)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply  vdd     0       {vdd}
vbsup    vbsup   0       {vdd}
vdivsup  vdddiv  0       {vdd}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The bias block runs from its own source, so that vsupply carries the core
* and the bank alone. vgate comes from its varactor replica. The vco is
* enabled at 1 ns with amp_fast high, as the controller starts it, because
* the narrow amplitude loop alone would take microseconds to settle.
venable  enable  0       {vdd}
vvcoen   vcoen   0       pwl(0 0 1n 0 1.05n {vdd})
vfast    amp_fast 0      pwl(0 0 1n 0 1.05n {vdd})
xbias    enable  ibias   ibdiv   ibcp    ibfrac  vhold   vamp    vgate   vbsup   0   bias
xdcp     ibcp    ibcp    0       0       sg13_lv_nmos w=2u l=0.5u

* ------------------------------------------------------------------------------
* Control voltage and band code
* ------------------------------------------------------------------------------

* held until tset, then down by dv/2 and a slow ramp up through vc
vvctrl   vctrl   0       pwl(0 {vc} {tset} {vc} {tset+1n} {vc-dv/2} {tset+5n} {vc+dv/2})

vband0   bsrc0   0       {b0*vdd}
vband1   bsrc1   0       {b1*vdd}
vband2   bsrc2   0       {b2*vdd}
vband3   bsrc3   0       {b3*vdd}
rband0   bsrc0   band0   1k
rband1   bsrc1   band1   1k
rband2   bsrc2   band2   1k
rband3   bsrc3   band3   1k

* ------------------------------------------------------------------------------
* Oscillator, bank and tank coil
* ------------------------------------------------------------------------------

xvco     tankp tankn vctrl vgate ptrap ntrap tail ibias vcoen amp_fast vhold vamp vdd 0 vco
xbank    tankp tankn band0 band1 band2 band3 vdd 0              bank
xltank   tankp tankn 0                                          coil_tank

* ------------------------------------------------------------------------------
* Divide-by-2 on the tank
* ------------------------------------------------------------------------------

xdiv     tankp tankn ip in qp qn ibdiv vdddiv 0                 div2cml

* estimates of the two cml2cmos inputs behind their coupling MIMs
cloadip  ip      0       8f
cloadin  in      0       8f
cloadqp  qp      0       8f
cloadqn  qn      0       8f

* The symmetric state of the divider is metastable in a noiseless run, so
* the master starts from a defined state.
.ic v(ip)=1.1 v(in)=0.9
