* ==============================================================================
* div2tspc.sp            TSPC divide-by-2
* ==============================================================================

.subckt div2tspc clk out vdd vss

* ------------------------------------------------------------------------------
* Flop, positive edge, fed back from its own inverted output
* ------------------------------------------------------------------------------

* input stage, transparent while clk is low
xmp1   n1    d     vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ series pair, twice the nMOS
xmp2   a     clk   n1    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmp1
xmn1   a     d     vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single device

* precharged stage, evaluates while clk is high
xmp3   b     clk   vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ precharge, single device against two in series
xmn2   b     a     x     vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ series pair, twice the input-stage nMOS
xmn3   x     clk   vss   vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xmn2

* output stage
xmp4   d     b     vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ drives the feedback and the buffer
xmn4   d     clk   y     vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ series pair, as xmn2
xmn5   y     b     vss   vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xmn4

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

xmpo1  o1    d     vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ light load on the dynamic node d
xmno1  o1    d     vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ half the pMOS
xmpo2  out   o1    vdd   vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ drives the div8 clock input and 30 um
xmno2  out   o1    vss   vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ half the pMOS

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwn1   n1    vss   1f
Cwa    a     vss   1f
Cwb    b     vss   1f
Cwx    x     vss   1f
Cwd    d     vss   1f
Cwy    y     vss   1f
Cwo1   o1    vss   1f
Cwout  out   vss   3f                                           $ 30 um to div8

.ends div2tspc
