* ==============================================================================
* mmd.sp                 programmable divider after div23cml, 14 to 18
* ==============================================================================

.subckt mmd clk ratio0 ratio1 ratio2 ratio3 rst fbf sw vdd vss

* ------------------------------------------------------------------------------
* 2/3 cell on clk, q1 = nor(q1, q2), q2 = q1 and mc
* ------------------------------------------------------------------------------

xp1a1  a1u   q2    vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp1a2  a1v   clk   a1u   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp1a3  a1    q1    a1v   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1a1  a1    q1    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn1a2  a1    q2    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1b   b1    clk   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn1b1  b1    a1    x1    vss sg13_lv_nmos w=2u l=0.13u ng=1
xn1b2  x1    clk   vss   vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1c   q1    b1    vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn1c1  q1    clk   y1    vss sg13_lv_nmos w=2u l=0.13u ng=1
xn1c2  y1    b1    vss   vss sg13_lv_nmos w=2u l=0.13u ng=1

xp2a1  a2u   mcb   vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2a2  a2v   clk   a2u   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2a3  a2    q1b   a2v   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2a1  a2    q1b   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn2a2  a2    mcb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2b   b2    clk   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2b1  b2    a2    x2    vss sg13_lv_nmos w=1u l=0.13u ng=1
xn2b2  x2    clk   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2c   q2    b2    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn2c1  q2    clk   y2    vss sg13_lv_nmos w=1u l=0.13u ng=1
xn2c2  y2    b2    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1

xpq1b  q1b   q1    vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=1
xnq1b  q1b   q1    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpq1c  q1c   q1    vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnq1c  q1c   q1    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
xpck2  ck2   q1    vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnck2  ck2   q1    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Retimed pulses on clk: swallow request, fbf set and reset
* ------------------------------------------------------------------------------

xp3a1  a3u   r1b   vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=1
xp3a2  a3v   clk   a3u   vdd sg13_lv_pmos w=3u l=0.13u ng=1
xp3a3  a3    q1b   a3v   vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn3a1  a3    q1b   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn3a2  a3    r1b   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3b   b3    clk   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn3b1  b3    a3    x3    vss sg13_lv_nmos w=2u l=0.13u ng=1
xn3b2  x3    clk   vss   vss sg13_lv_nmos w=2u l=0.13u ng=1
xp3c   sw    b3    vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn3c1  sw    clk   y3    vss sg13_lv_nmos w=2u l=0.13u ng=1
xn3c2  y3    b3    vss   vss sg13_lv_nmos w=2u l=0.13u ng=1

* clock buffer for the fbf pulses, off the clk load
xpkf1  ckfb  clk   vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnkf1  ckfb  clk   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
xpkf2  ckf   ckfb  vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnkf2  ckf   ckfb  vss   vss sg13_lv_nmos w=2u l=0.13u ng=1

xp4a1  a4u   stb   vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp4a2  a4v   ckf   a4u   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp4a3  a4    q1c   a4v   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn4a1  a4    q1c   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn4a2  a4    stb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp4b   b4    ckf   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn4b1  b4    a4    x4    vss sg13_lv_nmos w=1u l=0.13u ng=1
xn4b2  x4    ckf   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
xp4c   sp    b4    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn4c1  sp    ckf   y4    vss sg13_lv_nmos w=1u l=0.13u ng=1
xn4c2  y4    b4    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1

xp5a1  a5u   rtb   vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp5a2  a5v   ckf   a5u   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp5a3  a5    q1c   a5v   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn5a1  a5    q1c   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn5a2  a5    rtb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp5b   b5    ckf   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn5b1  b5    a5    x5    vss sg13_lv_nmos w=1u l=0.13u ng=1
xn5b2  x5    ckf   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
xp5c   rp    b5    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn5c1  rp    ckf   y5    vss sg13_lv_nmos w=1u l=0.13u ng=1
xn5c2  y5    b5    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* fbf latch and output
* ------------------------------------------------------------------------------

xpl1a  l1u   sp    vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpl1b  y1l   y2l   l1u   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnl1a  y1l   sp    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
xnl1b  y1l   y2l   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpl2a  l2u   rp    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpl2b  l2v   rst   l2u   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpl2c  y2l   y1l   l2v   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnl2a  y2l   rp    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnl2b  y2l   rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnl2c  y2l   y1l   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xpfb   fbf   y1l   vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnfb   fbf   y1l   vss   vss sg13_lv_nmos w=2u l=0.13u ng=1
xpwk   wck   y1l   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnwk   wck   y1l   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpwkb  wckb  wck   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnwkb  wckb  wck   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Johnson counter of seven on ck2 (q1 falling)
* ------------------------------------------------------------------------------

* ca = nor(cc, cd, rst)
xpca1  cau   cc    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpca2  cav   cd    cau   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpca3  caw   rst   cav   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpca4  caa   ck2   caw   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnca1  caa   cc    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnca2  caa   cd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnca3  caa   rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpcab  cab   ck2   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xncab1 cab   caa   cax   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncab2 cax   ck2   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpcac  ca    cab   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xncac1 ca    ck2   cay   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncac2 cay   cab   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cb = ca, cc = cb, cd = cc, each nor(previous bit inverted, rst)
xpcb1  cbu   nca   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpcb2  cbv   rst   cbu   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpcb3  cba   ck2   cbv   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xncb1  cba   nca   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncb2  cba   rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpcbb  cbb   ck2   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xncbb1 cbb   cba   cbx   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncbb2 cbx   ck2   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpcbc  cb    cbb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xncbc1 cb    ck2   cby   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncbc2 cby   cbb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xpcc1  ccu   ncb   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpcc2  ccv   rst   ccu   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpcc3  cca   ck2   ccv   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xncc1  cca   ncb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncc2  cca   rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpccb  ccb   ck2   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnccb1 ccb   cca   ccx   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnccb2 ccx   ck2   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpccc  cc    ccb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnccc1 cc    ck2   ccy   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnccc2 ccy   ccb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xpcd1  cdu   ncc   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpcd2  cdv   rst   cdu   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpcd3  cda   ck2   cdv   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xncd1  cda   ncc   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncd2  cda   rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpcdb  cdb   ck2   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xncdb1 cdb   cda   cdx   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncdb2 cdx   ck2   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpcdc  cd    cdb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xncdc1 cd    ck2   cdy   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncdc2 cdy   cdb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* inverted state bits
xpia   nca   ca    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnia   nca   ca    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpib   ncb   cb    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnib   ncb   cb    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpic   ncc   cc    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnic   ncc   cc    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpid   ncd   cd    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnid   ncd   cd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* State decode
* ------------------------------------------------------------------------------

* stb = nand(ca, ncb), state 1000
xpst1  stb   ca    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpst2  stb   ncb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnst1  stb   ca    nst   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnst2  nst   ncb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* rtb = nand(nca, cb), state 0111
xprt1  rtb   nca   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xprt2  rtb   cb    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnrt1  rtb   nca   nrt   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnrt2  nrt   cb    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* r1b = nand(cc, ncd, s1), state 1110 with an odd word
xpr11  r1b   cc    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpr12  r1b   ncd   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpr13  r1b   s1    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnr11  r1b   cc    nr1u  vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnr12  nr1u  ncd   nr1v  vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnr13  nr1v  s1    vss   vss sg13_lv_nmos w=0.75u l=0.13u ng=1

* swallow in the next state: 0111, 0011, 0001, 0000 up to the count g1 to g4,
* decoded from the present state 1110, 0111, 0011, 0001
xpn11  n1    cc    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn12  n1    ncd   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn13  n1    g1    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnn11  n1    cc    n1u   vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnn12  n1u   ncd   n1v   vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnn13  n1v   g1    vss   vss sg13_lv_nmos w=0.75u l=0.13u ng=1

xpn21  n2    nca   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn22  n2    cb    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn23  n2    g2    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnn21  n2    nca   n2u   vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnn22  n2u   cb    n2v   vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnn23  n2v   g2    vss   vss sg13_lv_nmos w=0.75u l=0.13u ng=1

xpn31  n3    ncb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn32  n3    cc    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn33  n3    g3    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnn31  n3    ncb   n3u   vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnn32  n3u   cc    n3v   vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnn33  n3v   g3    vss   vss sg13_lv_nmos w=0.75u l=0.13u ng=1

xpn41  n4    ncc   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn42  n4    cd    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn43  n4    g4    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnn41  n4    ncc   n4u   vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnn42  n4u   cd    n4v   vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xnn43  n4v   g4    vss   vss sg13_lv_nmos w=0.75u l=0.13u ng=1

* mcx = nand(n1, n2, n3, n4), registered on ck2 as its inverse mcb
xpmc1  mcx    n1    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpmc2  mcx    n2    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpmc3  mcx    n3    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpmc4  mcx    n4    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnmc1  mcx    n1    nmcu  vss sg13_lv_nmos w=1u l=0.13u ng=1
xnmc2  nmcu  n2    nmcv  vss sg13_lv_nmos w=1u l=0.13u ng=1
xnmc3  nmcv  n3    nmcw  vss sg13_lv_nmos w=1u l=0.13u ng=1
xnmc4  nmcw  n4    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1

xp6a1  a6u   mcx   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp6a2  a6    ck2   a6u   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn6a1  a6    mcx   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp6b   b6    ck2   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn6b1  b6    a6    x6    vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6b2  x6    ck2   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
xp6c   mcb   b6    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn6c1  mcb   ck2   y6    vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6c2  y6    b6    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Word register, loaded on the fbf rising edge
* ------------------------------------------------------------------------------

xtn0i  wm0   wckb  ratio0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp0i  wm0   wck   ratio0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp0m  wmb0  wm0   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn0m  wmb0  wm0   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp0k  wmk0  wmb0  vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn0k  wmk0  wmb0  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn0k  wm0   wck   wmk0  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp0k  wm0   wckb  wmk0  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn0s  ws0   wck   wmb0  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp0s  ws0   wckb  wmb0  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp0q  w0    ws0   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn0q  w0    ws0   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp0b  w0b   w0    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn0b  w0b   w0    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn0b  ws0   wckb  w0b   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp0b  ws0   wck   w0b   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

xtn1i  wm1   wckb  ratio1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp1i  wm1   wck   ratio1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp1m  wmb1  wm1   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn1m  wmb1  wm1   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1k  wmk1  wmb1  vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn1k  wmk1  wmb1  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn1k  wm1   wck   wmk1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp1k  wm1   wckb  wmk1  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn1s  ws1   wck   wmb1  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp1s  ws1   wckb  wmb1  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp1q  w1    ws1   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn1q  w1    ws1   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1b  w1b   w1    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn1b  w1b   w1    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn1b  ws1   wckb  w1b   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp1b  ws1   wck   w1b   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

xtn2i  wm2   wckb  ratio2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp2i  wm2   wck   ratio2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp2m  wmb2  wm2   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn2m  wmb2  wm2   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2k  wmk2  wmb2  vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn2k  wmk2  wmb2  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn2k  wm2   wck   wmk2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp2k  wm2   wckb  wmk2  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn2s  ws2   wck   wmb2  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp2s  ws2   wckb  wmb2  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp2q  w2    ws2   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn2q  w2    ws2   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2b  w2b   w2    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn2b  w2b   w2    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn2b  ws2   wckb  w2b   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp2b  ws2   wck   w2b   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

xtn3i  wm3   wckb  ratio3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp3i  wm3   wck   ratio3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp3m  wmb3  wm3   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn3m  wmb3  wm3   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp3k  wmk3  wmb3  vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn3k  wmk3  wmb3  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn3k  wm3   wck   wmk3  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp3k  wm3   wckb  wmk3  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn3s  ws3   wck   wmb3  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp3s  ws3   wckb  wmb3  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp3q  w3    ws3   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn3q  w3    ws3   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp3b  w3b   w3    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn3b  w3b   w3    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn3b  ws3   wckb  w3b   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp3b  ws3   wck   w3b   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Swallow counts from the word, words above 8 read as 8
* ------------------------------------------------------------------------------

* s1 = nor(w0b, w3)
xps11  s1u   w0b   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xps12  s1    w3    s1u   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xns11  s1    w0b   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xns12  s1    w3    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* g1 = w3 or w2 or w1
xpg11  g1u   w3    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpg12  g1v   w2    g1u   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpg13  g1n   w1    g1v   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xng11  g1n   w3    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xng12  g1n   w2    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xng13  g1n   w1    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpg14  g1    g1n   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xng14  g1    g1n   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* g2 = w3 or w2
xpg21  g2u   w3    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpg22  g2n   w2    g2u   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xng21  g2n   w3    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xng22  g2n   w2    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpg23  g2    g2n   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xng23  g2    g2n   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* g3 = w3 or (w2 and w1) = nand(w3b, nand(w2, w1))
xpg31  g3n   w2    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpg32  g3n   w1    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xng31  g3n   w2    ng3   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xng32  ng3   w1    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpg33  g3    w3b   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpg34  g3    g3n   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xng33  g3    w3b   ng3b  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xng34  ng3b  g3n   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* g4 = w3
xpg41  g4    w3b   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xng41  g4    w3b   vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwa1u  a1u   vss   1f
Cwq1   q1    vss   2f
Cwa1v  a1v   vss   1f
Cwq2   q2    vss   1f
Cwa1   a1    vss   1f
Cwclk  clk   vss   2f                                           $ 20 um along the four flops on clk
Cwb1   b1    vss   1f
Cwx1   x1    vss   1f
Cwy1   y1    vss   1f
Cwa2u  a2u   vss   1f
Cwq1b  q1b   vss   2f
Cwq1c  q1c   vss   1f                                           $ to four flop inputs
Cwa2v  a2v   vss   1f
Cwmcb  mcb   vss   2f
Cwa6u  a6u   vss   1f
Cwa6   a6    vss   1f
Cwb6   b6    vss   1f
Cwx6   x6    vss   1f
Cwy6   y6    vss   1f
Cwa2   a2    vss   1f
Cwb2   b2    vss   1f
Cwx2   x2    vss   1f
Cwy2   y2    vss   1f
Cwck2  ck2   vss   3f                                           $ 30 um along the counter
Cwa3u  a3u   vss   1f
Cwa3v  a3v   vss   1f
Cwr1b  r1b   vss   1f
Cwa3   a3    vss   1f
Cwb3   b3    vss   1f
Cwx3   x3    vss   1f
Cwsw   sw    vss   5f                                           $ 50 um back to div23cml
Cwy3   y3    vss   1f
Cwckfb ckfb  vss   1f
Cwckf  ckf   vss   2f
Cwa4u  a4u   vss   1f
Cwa4v  a4v   vss   1f
Cwstb  stb   vss   1f
Cwa4   a4    vss   1f
Cwb4   b4    vss   1f
Cwx4   x4    vss   1f
Cwsp   sp    vss   1f
Cwy4   y4    vss   1f
Cwa5u  a5u   vss   1f
Cwa5v  a5v   vss   1f
Cwrtb  rtb   vss   1f
Cwa5   a5    vss   1f
Cwb5   b5    vss   1f
Cwx5   x5    vss   1f
Cwrp   rp    vss   1f
Cwy5   y5    vss   1f
Cwl1u  l1u   vss   1f
Cwy1l  y1l   vss   1f
Cwy2l  y2l   vss   1f
Cwl2u  l2u   vss   1f
Cwl2v  l2v   vss   1f
Cwrst  rst   vss   3f                                           $ 30 um to the counter and the latch
Cwfbf  fbf   vss   3f                                           $ 30 um to fbmux
Cwwck  wck   vss   2f                                           $ 20 um along the word register
Cwwckb wckb  vss   2f
Cwcau  cau   vss   1f
Cwcc   cc    vss   1f
Cwcav  cav   vss   1f
Cwcd   cd    vss   1f
Cwcaw  caw   vss   1f
Cwcaa  caa   vss   1f
Cwcab  cab   vss   1f
Cwcax  cax   vss   1f
Cwca   ca    vss   1f
Cwcay  cay   vss   1f
Cwcbu  cbu   vss   1f
Cwnca  nca   vss   1f
Cwcbv  cbv   vss   1f
Cwcba  cba   vss   1f
Cwcbb  cbb   vss   1f
Cwcbx  cbx   vss   1f
Cwcb   cb    vss   1f
Cwcby  cby   vss   1f
Cwccu  ccu   vss   1f
Cwncb  ncb   vss   1f
Cwccv  ccv   vss   1f
Cwcca  cca   vss   1f
Cwccb  ccb   vss   1f
Cwccx  ccx   vss   1f
Cwccy  ccy   vss   1f
Cwcdu  cdu   vss   1f
Cwncc  ncc   vss   1f
Cwcdv  cdv   vss   1f
Cwcda  cda   vss   1f
Cwcdb  cdb   vss   1f
Cwcdx  cdx   vss   1f
Cwcdy  cdy   vss   1f
Cwncd  ncd   vss   1f
Cwnst  nst   vss   1f
Cwnrt  nrt   vss   1f
Cws1   s1    vss   1f
Cwnr1u nr1u  vss   1f
Cwnr1v nr1v  vss   1f
Cwn1   n1    vss   1f
Cwg1   g1    vss   1f
Cwn1u  n1u   vss   1f
Cwn1v  n1v   vss   1f
Cwn2   n2    vss   1f
Cwg2   g2    vss   1f
Cwn2u  n2u   vss   1f
Cwn2v  n2v   vss   1f
Cwn3   n3    vss   1f
Cwg3   g3    vss   1f
Cwn3u  n3u   vss   1f
Cwn3v  n3v   vss   1f
Cwn4   n4    vss   1f
Cwg4   g4    vss   1f
Cwn4u  n4u   vss   1f
Cwn4v  n4v   vss   1f
Cwmcx  mcx   vss   1f
Cwnmcu nmcu  vss   1f
Cwnmcv nmcv  vss   1f
Cwnmcw nmcw  vss   1f
Cwwm0  wm0   vss   1f
Cwratio0 ratio0 vss   1f
Cwwmb0 wmb0  vss   1f
Cwwmk0 wmk0  vss   1f
Cwws0  ws0   vss   1f
Cww0   w0    vss   1f
Cww0b  w0b   vss   1f
Cwwm1  wm1   vss   1f
Cwratio1 ratio1 vss   1f
Cwwmb1 wmb1  vss   1f
Cwwmk1 wmk1  vss   1f
Cwws1  ws1   vss   1f
Cww1   w1    vss   1f
Cww1b  w1b   vss   1f
Cwwm2  wm2   vss   1f
Cwratio2 ratio2 vss   1f
Cwwmb2 wmb2  vss   1f
Cwwmk2 wmk2  vss   1f
Cwws2  ws2   vss   1f
Cww2   w2    vss   1f
Cww2b  w2b   vss   1f
Cwwm3  wm3   vss   1f
Cwratio3 ratio3 vss   1f
Cwwmb3 wmb3  vss   1f
Cwwmk3 wmk3  vss   1f
Cwws3  ws3   vss   1f
Cww3   w3    vss   1f
Cww3b  w3b   vss   1f
Cws1u  s1u   vss   1f
Cwg1u  g1u   vss   1f
Cwg1v  g1v   vss   1f
Cwg1n  g1n   vss   1f
Cwg2u  g2u   vss   1f
Cwg2n  g2n   vss   1f
Cwg3n  g3n   vss   1f
Cwng3  ng3   vss   1f
Cwng3b ng3b  vss   1f

.ends mmd
