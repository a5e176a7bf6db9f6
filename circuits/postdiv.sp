* ==============================================================================
* postdiv.sp             glitch-free divide by 1, 2 or 4 with driver
* ==============================================================================

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

* unit inverter
.subckt postdiv_inv a y vdd vss
xp      y  a  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1    $ 2x n, equal rise and fall
xn      y  a  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ unit, fans out to two gates
Cwy     y  vss 1f
.ends postdiv_inv

* output inverter for the flip-flops
.subckt postdiv_inv2 a y vdd vss
xp      y  a  vdd  vdd  sg13_lv_pmos  w=1.4u  l=0.13u  ng=1    $ 2x n, equal rise and fall
xn      y  a  vss  vss  sg13_lv_nmos  w=0.7u  l=0.13u  ng=1    $ fan-out of 4 um of gates in the counter
Cwy     y  vss 1f
.ends postdiv_inv2

* latch keeper, weak so that the input gate overrides it
.subckt postdiv_keep a y vdd vss
xp      y  a  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1    $ weak keeper, input gate wins
xn      y  a  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ weak keeper, input gate wins
.ends postdiv_keep

* transmission gate, on when n is high and p is low
.subckt postdiv_tg a b n p vdd vss
xn      a  n  b    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ passes the low, light on the clocks
xp      a  p  b    vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1    $ passes the high, light on the clocks
.ends postdiv_tg

* wide transmission gate for the counter loop
.subckt postdiv_tgw a b n p vdd vss
xn      a  n  b    vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1    $ 2x, two in series in the counter loop
xp      a  p  b    vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1    $ 2x, two in series in the counter loop
.ends postdiv_tgw

* keeper gate, on when n is high and p is low
.subckt postdiv_tgk a b n p vdd vss
xn      a  n  b    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ keeper path, minimum load on the clocks
xp      a  p  b    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1    $ keeper path, minimum load on the clocks
.ends postdiv_tgk

* master half, transparent while ck is low, mb = not d
.subckt postdiv_latch_m d mb ck ckb vdd vss
xpass   d   m   ckb  ck   vdd vss  postdiv_tg
xfwd    m   mb  vdd  vss  postdiv_inv
xkeep   mb  mk  vdd  vss  postdiv_keep
xclose  mk  m   ck   ckb  vdd vss  postdiv_tgk
Cwm     m   vss 1f
Cwmk    mk  vss 1f
.ends postdiv_latch_m

* master half with a wide pass gate, for the counter
.subckt postdiv_latch_mw d mb ck ckb vdd vss
xpass   d   m   ckb  ck   vdd vss  postdiv_tgw
xfwd    m   mb  vdd  vss  postdiv_inv
xkeep   mb  mk  vdd  vss  postdiv_keep
xclose  mk  m   ck   ckb  vdd vss  postdiv_tgk
Cwm     m   vss 1f
Cwmk    mk  vss 1f
.ends postdiv_latch_mw

* slave half, transparent while ck is high, q = not mb, s = mb
.subckt postdiv_latch_s mb q qb s ck ckb vdd vss
xpass   mb  s   ck   ckb  vdd vss  postdiv_tg
xfwd    s   q   vdd  vss  postdiv_inv2
xkeep   q   sk  vdd  vss  postdiv_keep
xclose  sk  s   ckb  ck   vdd vss  postdiv_tgk
xout    q   qb  vdd  vss  postdiv_inv2
Cws     s   vss 1f
Cwsk    sk  vss 1f
.ends postdiv_latch_s

* slave half with a wide pass gate and no complement, for the select register
.subckt postdiv_latch_sw mb q ck ckb vdd vss
xpass   mb  s   ck   ckb  vdd vss  postdiv_tgw
xfwd    s   q   vdd  vss  postdiv_inv2
xkeep   q   sk  vdd  vss  postdiv_keep
xclose  sk  s   ckb  ck   vdd vss  postdiv_tgk
Cws     s   vss 1f
Cwsk    sk  vss 1f
.ends postdiv_latch_sw

* master-slave flip-flop, rising edge of ck
.subckt postdiv_dff d ck ckb q qb vdd vss
xmaster d   mb  ck   ckb  vdd vss  postdiv_latch_m
xslave  mb  q   qb   s    ck   ckb vdd vss  postdiv_latch_s
.ends postdiv_dff

* counter flip-flop
.subckt postdiv_dffw d ck ckb q qb vdd vss
xmaster d   mb  ck   ckb  vdd vss  postdiv_latch_mw
xslave  mb  q   qb   s    ck   ckb vdd vss  postdiv_latch_s
.ends postdiv_dffw

* select flip-flop, fast from clock to q
.subckt postdiv_dffs d ck ckb q vdd vss
xmaster d   mb  ck   ckb  vdd vss  postdiv_latch_m
xslave  mb  q   ck   ckb  vdd vss  postdiv_latch_sw
.ends postdiv_dffs

* two-input NAND, b on the output side of the stack

* In the mux, b is the select. With the select on the output side, a candidate
* that is not selected toggles only the inner node of the stack.
.subckt postdiv_nand2 a b y vdd vss
xpa     y   a   vdd  vdd  sg13_lv_pmos  w=1.4u  l=0.13u  ng=1  $ rise kept short into the 3.7u mux input
xpb     y   b   vdd  vdd  sg13_lv_pmos  w=1.4u  l=0.13u  ng=1  $ rise kept short into the 3.7u mux input
xnb     y   b   x    vss  sg13_lv_nmos  w=1.4u  l=0.13u  ng=1  $ 2x the inverter nMOS for the stack of two
xna     x   a   vss  vss  sg13_lv_nmos  w=1.4u  l=0.13u  ng=1  $ 2x the inverter nMOS for the stack of two
Cwy     y   vss 1f
.ends postdiv_nand2

* two-input NOR
.subckt postdiv_nor2 a b y vdd vss
xpa     x   a   vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1  $ 2x unit for the stack of two
xpb     y   b   x    vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1  $ 2x unit for the stack of two
xna     y   a   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ as the unit inverter nMOS
xnb     y   b   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ as the unit inverter nMOS
Cwy     y   vss 1f
.ends postdiv_nor2

* three-input NAND, output mux
.subckt postdiv_nand3 a b c y vdd vss
xpa     y   a   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ drives the 1.5u/3u buffer
xpb     y   b   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ drives the 1.5u/3u buffer
xpc     y   c   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ drives the 1.5u/3u buffer
xna     y   a   x1   vss  sg13_lv_nmos  w=2.2u  l=0.13u  ng=2  $ 3x stack of three, fall matched to rise
xnb     x1  b   x2   vss  sg13_lv_nmos  w=2.2u  l=0.13u  ng=2  $ 3x stack of three, fall matched to rise
xnc     x2  c   vss  vss  sg13_lv_nmos  w=2.2u  l=0.13u  ng=2  $ 3x stack of three, fall matched to rise
Cwy     y   vss 1f
.ends postdiv_nand3

* ------------------------------------------------------------------------------
* Post-divider
* ------------------------------------------------------------------------------

.subckt postdiv clk out_sel0 out_sel1 clk_out vdd vss

* clock buffers for the ten storage cells on ck
xckbp   ckb  clk  vdd  vdd  sg13_lv_pmos  w=6.0u  l=0.13u  ng=3  $ 10 cells, 22 fF of gates and wire
xckbn   ckb  clk  vss  vss  sg13_lv_nmos  w=3.0u  l=0.13u  ng=3  $ 10 cells, 22 fF of gates and wire
xckp    ck   ckb  vdd  vdd  sg13_lv_pmos  w=6.0u  l=0.13u  ng=3  $ 10 cells, 22 fF of gates and wire
xckn    ck   ckb  vss  vss  sg13_lv_nmos  w=3.0u  l=0.13u  ng=3  $ 10 cells, 22 fF of gates and wire
Cwckb   ckb  vss  6f
Cwck    ck   vss  6f
Cwclk   clk  vss  2f

* divide by 1 path, kept apart from the clock buffers

* Eight stages bring d1 close to the counter outputs. A parallel branch from
* d1d, d1q and d1k, clocks the select register, so the selects follow the
* fall of d1 by a few gate delays at every corner. The register's clock load
* stays off d1, where it shortened the narrow pulses at slow.
xd1a    clk  d1a  vdd  vss  postdiv_inv
xd1b    d1a  d1b  vdd  vss  postdiv_inv
xd1c    d1b  d1c  vdd  vss  postdiv_inv
xd1d    d1c  d1d  vdd  vss  postdiv_inv
xd1e    d1d  d1e  vdd  vss  postdiv_inv
xd1f    d1e  d1f  vdd  vss  postdiv_inv
xd1g    d1f  d1g  vdd  vss  postdiv_inv
xd1h    d1g  d1   vdd  vss  postdiv_inv
xd1q    d1d  d1q  vdd  vss  postdiv_inv2
xd1k    d1q  d1k  vdd  vss  postdiv_inv2
Cwd1d   d1d  vss  1f
Cwd1g   d1g  vss  1f
Cwd1    d1   vss  1f
Cwd1q   d1q  vss  2f
Cwd1k   d1k  vss  2f

* counter, c2 at 1/2 and c4 at 1/4 of clk, both high from the wrap
xcnt0   p0b  ck   ckb  p0   p0b  vdd vss  postdiv_dffw
xcnt1   n1   ck   ckb  p1   p1b  vdd vss  postdiv_dffw
Cwn1    n1   vss  1f

* The next p1 is p1 when p0 is high and its complement when p0 is low. A pair
* of pass gates does this in front of the master, where a static gate left no
* setup time at slow.
xcnxa   p1   n1   p0   p0b  vdd vss  postdiv_tgw
xcnxb   p1b  n1   p0b  p0   vdd vss  postdiv_tgw

* candidates, buffered off the counter loop

* Three stages put c2 and c4 16 to 50 ps behind d1, so d1 bounds the
* half-cycle in which the selects switch.
xc2a    p0b  c2a  vdd  vss  postdiv_inv
xc2b    c2a  c2b  vdd  vss  postdiv_inv
xc2     c2b  c2   vdd  vss  postdiv_inv
xc4a    p1b  c4a  vdd  vss  postdiv_inv
xc4b    c4a  c4b  vdd  vss  postdiv_inv
xc4     c4b  c4   vdd  vss  postdiv_inv

* p0 carries the pass-gate and strobe loads, so c4 led c2 by 5 to 23 ps. An
* unused inverter on c4a holds c4 back to c2.
xc4x    c4a  c4x  vdd  vss  postdiv_inv
Cwc2    c2   vss  3f
Cwc4    c4   vss  3f

* load strobe, registered, high through the count before the last
xldd    p1b  p0   ldn   vdd vss  postdiv_nor2
xldr    ldn  ck   ckb  load  loadb vdd vss  postdiv_dff
Cwldn   ldn  vss  1f
Cwld    load vss  2f
Cwldb   loadb vss 2f

* select synchronizers, two flip-flops a bit
xs0a    out_sel0  ck  ckb  r0a  r0ab  vdd vss  postdiv_dff
xs0b    r0a  ck   ckb  r0b  r0bb  vdd vss  postdiv_dff
xs1a    out_sel1  ck  ckb  r1a  r1ab  vdd vss  postdiv_dff
xs1b    r1a  ck   ckb  r1b  r1bb  vdd vss  postdiv_dff
Cws0    out_sel0 vss 2f
Cws1    out_sel1 vss 2f

* decode to active-low selects, code 10 falls to divide by 4
xdec1   r1bb r0bb n1s  vdd vss  postdiv_nand2
xdec2   r1bb r0b  n2s  vdd vss  postdiv_nand2
Cwn1s   n1s  vss  1f
Cwn2s   n2s  vss  1f

* load register, loaded at the start of the last count
xl1m    n1s  a1i  load loadb vdd vss  postdiv_tg
xl1h    a1   a1i  loadb load vdd vss  postdiv_tg
xl1r    a1i  ck   ckb  a1   a1b   vdd vss  postdiv_dff
xl2m    n2s  a2i  load loadb vdd vss  postdiv_tg
xl2h    a2   a2i  loadb load vdd vss  postdiv_tg
xl2r    a2i  ck   ckb  a2   a2b   vdd vss  postdiv_dff
xl4m    r1bb a4i  load loadb vdd vss  postdiv_tg
xl4h    a4   a4i  loadb load vdd vss  postdiv_tg
xl4r    a4i  ck   ckb  a4   a4b   vdd vss  postdiv_dff
Cwa1i   a1i  vss  1f
Cwa2i   a2i  vss  1f
Cwa4i   a4i  vss  1f

* select register

* The select register is clocked from the d1 branch in the half-cycle before
* the wrap, in which every candidate is low. The load register changed at the
* start of that cycle, so the new ratio is taken at exactly this edge. Both
* registers hold decoded active-low selects. No gate sits between them, which
* leaves setup time at slow, and the select register's pass gates let a low
* through one stage before a high, so a select turns off early in the
* half-cycle and turns on late, away from the edges of d1 in both cases.
xsel1   a1   d1q  d1k  s1n  vdd vss  postdiv_dffs
xsel2   a2   d1q  d1k  s2n  vdd vss  postdiv_dffs
xsel4   a4   d1q  d1k  s4n  vdd vss  postdiv_dffs
xsi1    s1n  s1   vdd  vss  postdiv_inv
xsi2    s2n  s2   vdd  vss  postdiv_inv
xsi4    s4n  s4   vdd  vss  postdiv_inv

* output mux
xm1     d1   s1   m1   vdd vss  postdiv_nand2
xm2     c2   s2   m2   vdd vss  postdiv_nand2
xm4     c4   s4   m4   vdd vss  postdiv_nand2
xmo     m1   m2   m4   y    vdd vss  postdiv_nand3
Cwy     y    vss  2f

* output driver

* Three stages at a fan-out of about 3 keep the edges short enough that the
* switching thresholds move the duty cycle little. clk_out is therefore the
* complement of the selected candidate, and all candidates are high, not low,
* at clk_out while the select lines switch.
xbufp   yb   y    vdd  vdd  sg13_lv_pmos  w=3.0u   l=0.13u  ng=1   $ fan-out 3 into the 12u predriver
xbufn   yb   y    vss  vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1   $ fan-out 3 into the 12u predriver
xprep   z    yb   vdd  vdd  sg13_lv_pmos  w=8.0u   l=0.13u  ng=4   $ fan-out 3 into the 36u driver
xpren   z    yb   vss  vss  sg13_lv_nmos  w=4.0u   l=0.13u  ng=4   $ fan-out 3 into the 36u driver
xdrvp   clk_out z vdd  vdd  sg13_lv_pmos  w=24.0u  l=0.13u  ng=12  $ 100 fF, edges under 40 ps at typ
xdrvn   clk_out z vss  vss  sg13_lv_nmos  w=12.0u  l=0.13u  ng=6   $ 100 fF, edges under 40 ps at typ
Cwyb    yb   vss  1f
Cwz     z    vss  3f
Cwout   clk_out vss 2f

.ends postdiv
