* ==============================================================================
* pll.sp                 lugtank-pll top level, leaves and coils
* ==============================================================================
* The leaf subcircuits and the coil models are included by the deck that uses
* this file, so that a drawn leaf can replace its schematic.

.subckt pll ref fb clk_out enable amp_fast band0 band1 band2 band3 hold pump_en
+ div_rst out_sel0 out_sel1 slip slip_clr vlow vhigh frac_en ratio0 ratio1 ratio2 ratio3
+ fbf vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias     enable ib_vco ib_cml ib_cp ib_frac vhold vamp vgate vdd vss bias

* ------------------------------------------------------------------------------
* Oscillator and bank
* ------------------------------------------------------------------------------
xvco      tankp tankn vctrl vgate ptrap ntrap tail ib_vco enable amp_fast
+         vhold vamp vdd vss                                          vco
xbank     tankp tankn band0 band1 band2 band3 vdd vss                 bank
xltank    tankp tankn vss                                             coil_tank
xltrapp   ptrap vdd vss                                               coil_trap_p
xltrapn   ntrap tail vss                                              coil_trap_n

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------
xdiv2     tankp tankn ip in qp qn ib_cml vdd vss                      div2cml
xbufi     ip in clk2g vdd vss                                         cml2cmos
xtspc     clk2g clk1g vdd vss                                         div2tspc
xdiv8     clk1g rsti fbi vdd vss                                      div8

* ------------------------------------------------------------------------------
* Fractional divider and feedback selector
* ------------------------------------------------------------------------------
xdiv23    tankp tankn sw fp fn ib_frac frac_en vdd vss                div23cml
xbuff     fp fn clkf vdd vss                                          cml2cmos
xmmd      clkf ratio0 ratio1 ratio2 ratio3 rstf fbf sw vdd vss        mmd
xfbmux    fbi fbf ref frac_en div_rst fb refd rsti rstf vdd vss       fbmux

* ------------------------------------------------------------------------------
* Phase detector, pump, filter and vctrl window
* ------------------------------------------------------------------------------
xpfd      refd fb up upb dn dnb slip slip_clr vdd vss                 pfd
xcp       up upb dn dnb vctrl c1 vhold pump_en hold ib_cp vdd vss     cp
xlf       vctrl c1 vss                                                lf
xvmon     vctrl vlow vhigh enable vdd vss                             vmon

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xbufq     qp qn clkq vdd vss                                          cml2cmos
xpost     clkq out_sel0 out_sel1 clk_out vdd vss                      postdiv

.ends pll
