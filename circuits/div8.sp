* ==============================================================================
* div8.sp                static CMOS divide-by-8 with synchronous restart
* ==============================================================================

.subckt div8 clk rst fb vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

xmpc1  ckb   clk   vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ small load on the div2tspc output
xmnc1  ckb   clk   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ half the pMOS
xmpc2  ck    ckb   vdd   vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ drives 16 pass gates and 3 fF of route
xmnc2  ck    ckb   vss   vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ half the pMOS

* ------------------------------------------------------------------------------
* Next state
* ------------------------------------------------------------------------------

* Johnson ring of four flops. The first input is gated with q1 and q3 so that
* a state off the ring returns to it within five cycles even without rst.
* d1 = not (q4 or rst or (q1b and q3))
xmpd1a p1a   q4    vdd   vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ three in series, three times the nMOS
xmpd1b p1b   rst   p1a   vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xmpd1a
xmpd1c d1    q1b   p1b   vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xmpd1a
xmpd1d d1    q3    p1b   vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xmpd1a
xmnd1a d1    q4    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down
xmnd1b d1    rst   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down
xmnd1c d1    q1b   n1c   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ series pair, fast enough at 1 GHz
xmnd1d n1c   q3    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmnd1c

* d2 = not (q1b or rst)
xmpd2a p2a   q1b   vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ two in series, twice the nMOS
xmpd2b d2    rst   p2a   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmpd2a
xmnd2a d2    q1b   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down
xmnd2b d2    rst   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down

* d3 = not (q2b or rst)
xmpd3a p3a   q2b   vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ two in series, twice the nMOS
xmpd3b d3    rst   p3a   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmpd3a
xmnd3a d3    q2b   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down
xmnd3b d3    rst   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down

* d4 = not (q3b or rst)
xmpd4a p4a   q3b   vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ two in series, twice the nMOS
xmpd4b d4    rst   p4a   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmpd4a
xmnd4a d4    q3b   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down
xmnd4b d4    rst   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down

* ------------------------------------------------------------------------------
* Flop 1
* ------------------------------------------------------------------------------

xtn1i  m1    ckb   d1    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ input pass gate, open while clk is low
xtp1i  m1    ck    d1    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xtn1i
xmp1m  mb1   m1    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ master inverter, drives the slave pass gate
xmn1m  mb1   m1    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ half the pMOS
xmp1k  mk1   mb1   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ weak master keeper
xmn1k  mk1   mb1   vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ weak master keeper
xtn1k  m1    ck    mk1   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate, open while clk is high
xtp1k  m1    ckb   mk1   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xtn1k
xtn1s  s1    ck    mb1   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ slave pass gate, open while clk is high
xtp1s  s1    ckb   mb1   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xtn1s
xmp1q  q1    s1    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ slave inverter, drives q and the next gate
xmn1q  q1    s1    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ half the pMOS
xmp1b  q1b   q1    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ slave keeper, also the q bar output
xmn1b  q1b   q1    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ slave keeper
xtn1b  s1    ckb   q1b   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate, open while clk is low
xtp1b  s1    ck    q1b   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xtn1b

* ------------------------------------------------------------------------------
* Flop 2
* ------------------------------------------------------------------------------

xtn2i  m2    ckb   d2    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xtn1i
xtp2i  m2    ck    d2    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xtp1i
xmp2m  mb2   m2    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmp1m
xmn2m  mb2   m2    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmn1m
xmp2k  mk2   mb2   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xmp1k
xmn2k  mk2   mb2   vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xmn1k
xtn2k  m2    ck    mk2   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xtn1k
xtp2k  m2    ckb   mk2   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xtp1k
xtn2s  s2    ck    mb2   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xtn1s
xtp2s  s2    ckb   mb2   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xtp1s
xmp2q  q2    s2    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmp1q
xmn2q  q2    s2    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmn1q
xmp2b  q2b   q2    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xmp1b
xmn2b  q2b   q2    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xmn1b
xtn2b  s2    ckb   q2b   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xtn1b
xtp2b  s2    ck    q2b   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xtp1b

* ------------------------------------------------------------------------------
* Flop 3
* ------------------------------------------------------------------------------

xtn3i  m3    ckb   d3    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xtn1i
xtp3i  m3    ck    d3    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xtp1i
xmp3m  mb3   m3    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmp1m
xmn3m  mb3   m3    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmn1m
xmp3k  mk3   mb3   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xmp1k
xmn3k  mk3   mb3   vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xmn1k
xtn3k  m3    ck    mk3   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xtn1k
xtp3k  m3    ckb   mk3   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xtp1k
xtn3s  s3    ck    mb3   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xtn1s
xtp3s  s3    ckb   mb3   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xtp1s
xmp3q  q3    s3    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmp1q
xmn3q  q3    s3    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmn1q
xmp3b  q3b   q3    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xmp1b
xmn3b  q3b   q3    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xmn1b
xtn3b  s3    ckb   q3b   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xtn1b
xtp3b  s3    ck    q3b   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xtp1b

* ------------------------------------------------------------------------------
* Flop 4
* ------------------------------------------------------------------------------

xtn4i  m4    ckb   d4    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xtn1i
xtp4i  m4    ck    d4    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xtp1i
xmp4m  mb4   m4    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmp1m
xmn4m  mb4   m4    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmn1m
xmp4k  mk4   mb4   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xmp1k
xmn4k  mk4   mb4   vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xmn1k
xtn4k  m4    ck    mk4   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xtn1k
xtp4k  m4    ckb   mk4   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xtp1k
xtn4s  s4    ck    mb4   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xtn1s
xtp4s  s4    ckb   mb4   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xtp1s
xmp4q  q4    s4    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xmp1q
xmn4q  q4    s4    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmn1q
xmp4b  q4b   q4    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xmp1b
xmn4b  q4b   q4    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xmn1b
xtn4b  s4    ckb   q4b   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xtn1b
xtp4b  s4    ck    q4b   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xtp1b

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

xmpo1  fbb   q4    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ light load on the flop output
xmno1  fbb   q4    vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ half the pMOS
xmpo2  fb    fbb   vdd   vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ drives the pfd input, the logic and their route
xmno2  fb    fbb   vss   vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ half the pMOS

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwck   ck    vss   3f                                           $ 30 um along the four flops
Cwckb  ckb   vss   3f                                           $ 30 um along the four flops
Cwrst  rst   vss   2f                                           $ 20 um to the four gates
Cwp1a  p1a   vss   1f
Cwp1b  p1b   vss   1f
Cwn1c  n1c   vss   1f
Cwp2a  p2a   vss   1f
Cwp3a  p3a   vss   1f
Cwp4a  p4a   vss   1f
Cwd1   d1    vss   1f
Cwd2   d2    vss   1f
Cwd3   d3    vss   1f
Cwd4   d4    vss   1f
Cwm1   m1    vss   1f
Cwmb1  mb1   vss   1f
Cwmk1  mk1   vss   1f
Cws1   s1    vss   1f
Cwq1   q1    vss   1f
Cwq1b  q1b   vss   1f
Cwm2   m2    vss   1f
Cwmb2  mb2   vss   1f
Cwmk2  mk2   vss   1f
Cws2   s2    vss   1f
Cwq2   q2    vss   1f
Cwq2b  q2b   vss   1f
Cwm3   m3    vss   1f
Cwmb3  mb3   vss   1f
Cwmk3  mk3   vss   1f
Cws3   s3    vss   1f
Cwq3   q3    vss   1f
Cwq3b  q3b   vss   1f
Cwm4   m4    vss   1f
Cwmb4  mb4   vss   1f
Cwmk4  mk4   vss   1f
Cws4   s4    vss   1f
Cwq4   q4    vss   1f
Cwq4b  q4b   vss   1f
Cwfbb  fbb   vss   1f
Cwfb   fb    vss   5f                                           $ 50 um to the pfd

.ends div8
