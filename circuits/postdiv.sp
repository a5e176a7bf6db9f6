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

* small inverter for the d1 delay chain
.subckt postdiv_invs a y vdd vss
xp      y  a  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1    $ 2x n, equal rise and fall
xn      y  a  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ 0.6x unit, the chain's power over its delay
Cwy     y  vss 0.5f
.ends postdiv_invs

* output inverter for the flip-flops
.subckt postdiv_inv2 a y vdd vss
xp      y  a  vdd  vdd  sg13_lv_pmos  w=1.4u  l=0.13u  ng=1    $ 2x n, equal rise and fall
xn      y  a  vss  vss  sg13_lv_nmos  w=0.7u  l=0.13u  ng=1    $ fan-out of 4 um of gates in the counter
Cwy     y  vss 1f
.ends postdiv_inv2

* clock inverter for the select register
.subckt postdiv_inv4 a y vdd vss
xp      y  a  vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1    $ 2x n, equal rise and fall
xn      y  a  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1    $ seven flip-flops, about 12 um of clock gates
Cwy     y  vss 2f
.ends postdiv_inv4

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

* two-input NAND for the select decode
.subckt postdiv_nand2l a b y vdd vss
xpa     y   a   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  $ static decode, minimum load on the register
xpb     y   b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  $ static decode, minimum load on the register
xnb     y   b   x    vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  $ 2x for the stack of two
xna     x   a   vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  $ 2x for the stack of two
Cwy     y   vss 1f
.ends postdiv_nand2l

* two-input NOR for the select decode
.subckt postdiv_nor2l a b y vdd vss
xpa     x   a   vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ 2x for the stack of two
xpb     y   b   x    vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  $ 2x for the stack of two
xna     y   a   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static decode, minimum load
xnb     y   b   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static decode, minimum load
Cwy     y   vss 1f
.ends postdiv_nor2l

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

* clock buffers for the counter
xckbp   ckb  clk  vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1  $ two counter cells, 7 fF of gates and wire
xckbn   ckb  clk  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1  $ two counter cells, 7 fF of gates and wire
xckp    ck   ckb  vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1  $ two counter cells, 7 fF of gates and wire
xckn    ck   ckb  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1  $ two counter cells, 7 fF of gates and wire
Cwckb   ckb  vss  2f
Cwck    ck   vss  2f
Cwclk   clk  vss  2f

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
xc2a    p0b  c2a  vdd  vss  postdiv_inv
xc2b    c2a  c2b  vdd  vss  postdiv_inv
xc2     c2b  c2   vdd  vss  postdiv_inv
xc4a    p1b  c4a  vdd  vss  postdiv_inv
xc4b    c4a  c4b  vdd  vss  postdiv_inv
xc4     c4b  c4   vdd  vss  postdiv_inv
Cwc2    c2   vss  3f
Cwc4    c4   vss  3f

* select register clock, a copy of c4
xk4     c4b  k4   vdd  vss  postdiv_inv4
xk4b    k4   k4b  vdd  vss  postdiv_inv4
Cwk4    k4   vss  3f
Cwk4b   k4b  vss  3f

* select register

* The synchroniser takes out_sel on the fall of k4 and again on its rise,
* 1 ns later, and the stage after it takes the result at the next wrap.
xs0a    out_sel0 k4b k4 a0   a0b  vdd vss  postdiv_dff
xs0b    a0   k4   k4b  b0   b0b  vdd vss  postdiv_dff
xs1a    out_sel1 k4b k4 a1   a1b  vdd vss  postdiv_dff
xs1b    a1   k4   k4b  b1   b1b  vdd vss  postdiv_dff
xl0     b0   k4   k4b  l0   l0b  vdd vss  postdiv_dff
xl1     b1   k4   k4b  l1   l1b  vdd vss  postdiv_dff
Cws0    out_sel0 vss 2f
Cws1    out_sel1 vss 2f

* decode, code 10 falls to divide by 4

* A candidate is on only while the synchroniser and the stage after it hold
* the same ratio, so a change turns every candidate off for one wrap. The old
* candidate's last pulse ends 1.5 ns after the wrap at the latest (c2, with
* its retiming), and the new one's first pulse starts 2.5 ns after it at the
* earliest (d1).
xna     b0b  l0b  na   vdd vss  postdiv_nand2l
xnb     b0   l0   nb   vdd vss  postdiv_nand2l
xnz     b1b  l1b  nz   vdd vss  postdiv_nand2l
xon1    na   nz   on1  vdd vss  postdiv_nor2l
xon2    nb   nz   on2  vdd vss  postdiv_nor2l
xon4    b1b  l1b  on4  vdd vss  postdiv_nor2l

* divide by 1 path

* d1 follows clk by about as long as on1 follows the wrap (counter, c4 buffer,
* select register and decode), so the enable flip-flop samples on1 half a clk
* cycle after it settles at every corner. Small inverters keep the chain's
* current down.
xd1a    clk  d1a  vdd  vss  postdiv_invs
xd1b    d1a  d1b  vdd  vss  postdiv_invs
xd1c    d1b  d1c  vdd  vss  postdiv_invs
xd1d    d1c  d1d  vdd  vss  postdiv_invs
xd1e    d1d  d1e  vdd  vss  postdiv_invs
xd1f    d1e  d1f  vdd  vss  postdiv_invs
xd1g    d1f  d1g  vdd  vss  postdiv_invs
xd1h    d1g  d1h  vdd  vss  postdiv_invs
xd1i    d1h  d1i  vdd  vss  postdiv_invs
xd1j    d1i  d1j  vdd  vss  postdiv_invs
xd1k    d1j  d1k  vdd  vss  postdiv_invs
xd1l    d1k  d1l  vdd  vss  postdiv_invs
xd1m    d1l  d1m  vdd  vss  postdiv_invs
xd1n    d1m  d1n  vdd  vss  postdiv_invs
xd1o    d1n  d1o  vdd  vss  postdiv_invs
xd1p    d1o  d1p  vdd  vss  postdiv_invs
xd1q    d1p  d1q  vdd  vss  postdiv_invs
xd1     d1q  d1   vdd  vss  postdiv_invs
xd1r    d1   d1r  vdd  vss  postdiv_inv

* The gated candidate d1x is a copy of d1 two stages later, one stage behind
* the enable flip-flop's clock. en1 changes 49 to 157 ps after d1x falls, in
* its low half, from fast to slow and cold.
xd1x    d1r  d1x  vdd  vss  postdiv_inv2
Cwd1x   d1x  vss  1f

* on2 settles up to 450 ps after the wrap, too near the fall of c2 500 ps
* after it, so a flip-flop on the rise of c2 retimes it first.
xr2     on2  c2   c2b  on2r on2rb vdd vss  postdiv_dff

* enable flip-flops, each on the fall of its own candidate
xe1ck   d1   e1ck  vdd  vss  postdiv_inv2
xe1ckb  e1ck e1ckb vdd  vss  postdiv_inv2
xe1     on1  e1ck e1ckb en1  en1b  vdd vss  postdiv_dff
xe2ck   c2   e2ck  vdd  vss  postdiv_inv2
xe2     on2r e2ck c2   en2  en2b  vdd vss  postdiv_dff
xe4     on4  k4b  k4   en4  en4b  vdd vss  postdiv_dff

* output mux
xm1     d1x  en1  m1   vdd vss  postdiv_nand2
xm2     c2   en2  m2   vdd vss  postdiv_nand2
xm4     c4   en4  m4   vdd vss  postdiv_nand2
xmo     m1   m2   m4   y    vdd vss  postdiv_nand3
Cwy     y    vss  2f

* output driver

* Three stages at a fan-out of about 3 keep the edges short enough that the
* switching thresholds move the duty cycle little. clk_out is therefore the
* complement of the selected candidate, and it rests high while no candidate
* is on.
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
