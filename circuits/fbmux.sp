* ==============================================================================
* fbmux.sp               feedback selector with a matched dummy on ref
* ==============================================================================

.subckt fbmux fbi fbf ref frac_en div_rst fb refd rsti rstf vdd vss

* ------------------------------------------------------------------------------
* Select
* ------------------------------------------------------------------------------

xSn1    sel_int   frac_en   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum logic, static in use
xSp1    sel_int   frac_en   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ 2.4x n
xSn2    sel_frac  sel_int   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ same as xSn1
xSp2    sel_frac  sel_int   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ same as xSp1

* ------------------------------------------------------------------------------
* Feedback mux
* ------------------------------------------------------------------------------

* fb = (fbi and sel_int) or (fbf and sel_frac), as two NANDs into a third.
* Each data input is the upper device of its nMOS stack, with the select
* below it. In the selected gate the stack node then rests at ground, and the
* deselected input only meets a gate output that its own select pMOS holds
* high, so it cannot reach fb.

* integer input
xIp1    gate_int  fbi       vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ 2.4x the stack's 0.5u, div8 sees 2.2 um of gate
xIp2    gate_int  sel_int   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ same as xIp1
xIn1    gate_int  fbi       st_int   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ stack of two at twice 0.5u
xIn2    st_int    sel_int   vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ same as xIn1

* fractional input
xFp1    gate_frac fbf       vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xIp1
xFp2    gate_frac sel_frac  vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xIp2
xFn1    gate_frac fbf       st_frac  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xIn1
xFn2    st_frac   sel_frac  vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xIn2

* output, the integer side on top so that its path matches the dummy's
xOp1    fb        gate_int  vdd      vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ about 17 fF, like div8's output stage
xOp2    fb        gate_frac vdd      vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ same as xOp1
xOn1    fb        gate_int  st_fb    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ stack of two at twice 1u
xOn2    st_fb     gate_frac vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ same as xOn1

* ------------------------------------------------------------------------------
* Dummy mux on ref
* ------------------------------------------------------------------------------

* A copy of the feedback mux, device for device, with ref on the integer
* input and the idle input at ground. Its select inverters take ground for
* frac_en, so the dummy stays in integer mode.

* The selects come from copies of xSn1 to xSp2, not from the rails, because
* gate_int kicks sel_int through xIp2 and a rail would hold its copy still
* (0.28 ps of skew at typ).

* select
xSn1d   sel_ref   vss       vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ copy of xSn1, off
xSp1d   sel_ref   vss       vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xSp1, on
xSn2d   sel_idle  sel_ref   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ copy of xSn2
xSp2d   sel_idle  sel_ref   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xSp2

* ref input, always selected
xRp1    gate_ref  ref       vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xIp1
xRp2    gate_ref  sel_ref   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xIp2
xRn1    gate_ref  ref       st_ref   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xIn1
xRn2    st_ref    sel_ref   vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xIn2

* idle input, never selected
xDp1    gate_idle vss       vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xFp1
xDp2    gate_idle sel_idle  vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ copy of xFp2
xDn1    gate_idle vss       st_idle  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xFn1
xDn2    st_idle   sel_idle  vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ copy of xFn2

* output
xQp1    refd      gate_ref  vdd      vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ copy of xOp1
xQp2    refd      gate_idle vdd      vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ copy of xOp2
xQn1    refd      gate_ref  st_refd  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ copy of xOn1
xQn2    st_refd   gate_idle vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ copy of xOn2

* fb also drives the controller's fb input and refd drives nothing else, so
* refd carries a copy of that input's load. 5 fF is the benches' estimate of a
* controller input (LOGIC_LOAD in benches/parts.py) and must follow it.
Cctl      refd      vss   5f

* ------------------------------------------------------------------------------
* Divider restarts
* ------------------------------------------------------------------------------

* rsti = div_rst or frac_en, rstf = div_rst or not frac_en. These gates take
* frac_en through their own inverter, so the select lines carry the mux gates
* alone, like their copies in the dummy.
xTn0    frac_enb  frac_en   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum logic
xTp0    frac_enb  frac_en   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ 2.4x n

* rsti
xTIp1   pu_int    div_rst   vdd      vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ two in series, twice 1.2u
xTIp2   nor_int   frac_en   pu_int   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ same as xTIp1
xTIn1   nor_int   div_rst   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ single pull-down
xTIn2   nor_int   frac_en   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ single pull-down
xTIn3   rsti      nor_int   vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ div8's four rst gates and 50 um
xTIp3   rsti      nor_int   vdd      vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ 2.4x n

* rstf
xTFp1   pu_frac   div_rst   vdd      vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ copy of xTIp1
xTFp2   nor_frac  frac_enb  pu_frac  vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ copy of xTIp2
xTFn1   nor_frac  div_rst   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ copy of xTIn1
xTFn2   nor_frac  frac_enb  vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ copy of xTIn2
xTFn3   rstf      nor_frac  vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ mmd's restart and 50 um
xTFp3   rstf      nor_frac  vdd      vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2  $ 2.4x n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* The block sits beside the pfd, so fb and refd run 20 um to its inputs.
Cwfbi     fbi       vss   1f
Cwfbf     fbf       vss   1f
Cwref     ref       vss   1f
Cwselint  sel_int   vss   1f
Cwselfrac sel_frac  vss   1f
Cwgint    gate_int  vss   1f
Cwgfrac   gate_frac vss   1f
Cwstint   st_int    vss   1f
Cwstfrac  st_frac   vss   1f
Cwstfb    st_fb     vss   1f
Cwfb      fb        vss   2f
Cwselref  sel_ref   vss   1f
Cwselidle sel_idle  vss   1f
Cwgref    gate_ref  vss   1f
Cwgidle   gate_idle vss   1f
Cwstref   st_ref    vss   1f
Cwstidle  st_idle   vss   1f
Cwstrefd  st_refd   vss   1f
Cwrefd    refd      vss   2f
Cwfen     frac_en   vss   2f                                    $ 20 um to six gates
Cwfenb    frac_enb  vss   1f
Cwdivrst  div_rst   vss   1f
Cwpuint   pu_int    vss   1f
Cwpufrac  pu_frac   vss   1f
Cwnorint  nor_int   vss   1f
Cwnorfrac nor_frac  vss   1f
Cwrsti    rsti      vss   5f                                    $ 50 um to div8
Cwrstf    rstf      vss   5f                                    $ 50 um to mmd

.ends fbmux
