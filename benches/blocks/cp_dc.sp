* ==============================================================================
* cp_dc.sp               charge pump currents and matching against vctrl
* ==============================================================================

.include ../../circuits/cp.sp
.include ../../circuits/lf.sp

.param vup=0 vdn=0

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Ibias   vdd   ibias 20u
Vhs     vhs   0     {vdd/2}
Rhs     vhs   vhold 1k
Ven     pump_en 0   {vdd}
Vhold   hold  0     0

* pump inputs held at logic levels
Vup     up    0     {vup}
Vupb    upb   0     {vdd-vup}
Vdn     dn    0     {vdn}
Vdnb    dnb   0     {vdd-vdn}

* ------------------------------------------------------------------------------
* Pump and filter
* ------------------------------------------------------------------------------

xcp     up upb dn dnb vctrl c1 vhold pump_en hold ibias vdd 0  cp
xlf     vctrl c1 0  lf
Vct     vctrl 0     0.6

.options method=trap

.control
set num_threads=1

* up alone, dn alone, and both at once, at vctrl 0.35, 0.6 and 0.85 V
setplot const
let iup = vector(3)*0
let idn = vector(3)*0
let inet = vector(3)*0

alterparam vup={vdd}
alterparam vdn=0
reset
dc Vct 0.35 0.85 0.25
let const.iup = i(Vct)

alterparam vup=0
alterparam vdn={vdd}
reset
dc Vct 0.35 0.85 0.25
let const.idn = -i(Vct)

alterparam vup={vdd}
alterparam vdn={vdd}
reset
dc Vct 0.35 0.85 0.25
let const.inet = i(Vct)

setplot const
let iup_035 = iup[0]
let iup_060 = iup[1]
let iup_085 = iup[2]
let idn_035 = idn[0]
let idn_060 = idn[1]
let idn_085 = idn[2]
let inet_035 = inet[0]
let inet_060 = inet[1]
let inet_085 = inet[2]
let mismatch_035_pct = 100*inet_035/(0.5*(iup_035+idn_035))
let mismatch_060_pct = 100*inet_060/(0.5*(iup_060+idn_060))
let mismatch_085_pct = 100*inet_085/(0.5*(iup_085+idn_085))
print iup_035 idn_035 inet_035 mismatch_035_pct
print iup_060 idn_060 inet_060 mismatch_060_pct
print iup_085 idn_085 inet_085 mismatch_085_pct
.endc

.end
