* ==============================================================================
* div23cml.sp            CML divide-by-2/3 prescaler on the tank
* ==============================================================================

.subckt div23cml tankp tankn sw outp outn ibias en vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xmpe   enb   en    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmne   enb   en    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmpass ibias en    tg    vss sg13_lv_nmos w=1u    l=0.13u ng=1
xmoff  tg    enb   vss   vss sg13_lv_nmos w=1u    l=0.13u ng=1
xctg   tg    vss             cap_cmim w=8u l=8u

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

xccp   tankp ckp             cap_cmim w=5u l=5u
xccn   tankn ckn             cap_cmim w=5u l=5u

xmbt   vbt   enb   vdd   vdd sg13_lv_pmos w=4u    l=0.13u ng=2
xrbt   vbt   vb    vss       rppd w=0.5u l=8u b=0
xrbb   vb    vss   vss       rppd w=0.5u l=52u b=0
xcvb   vb    vss             cap_cmim w=10u l=10u
xrbp   vb    ckp   vss       rppd w=0.5u l=20u b=0
xrbn   vb    ckn   vss       rppd w=0.5u l=20u b=0

* ------------------------------------------------------------------------------
* Tail mirror and gate reference
* ------------------------------------------------------------------------------

xmd    ibias ibias vss   vss sg13_lv_nmos w=2u    l=0.2u  ng=1
xmtm1  tm1   tg    vss   vss sg13_lv_nmos w=46u   l=0.2u  ng=23
xmts1  ts1   tg    vss   vss sg13_lv_nmos w=200u  l=0.2u  ng=100
xmtm2  tm2   tg    vss   vss sg13_lv_nmos w=38u   l=0.2u  ng=19
xmts2  ts2   tg    vss   vss sg13_lv_nmos w=38u   l=0.2u  ng=19
xmtl   tl    tg    vss   vss sg13_lv_nmos w=20u   l=0.2u  ng=10

xmtr   tr    tg    vss   vss sg13_lv_nmos w=8u    l=0.2u  ng=4
xmcr   cr    vb    tr    vss sg13_lv_nmos w=0.32u l=0.13u ng=1
xmdr   vref  vdd   cr    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1
xrr    vdd   vref  vss       rppd w=0.5u l=13u b=0
xcr    vref  vdd             cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Master 1, tracks nor(Q1, Q2) while the clock is low
* ------------------------------------------------------------------------------

xmc1t  m1tr  ckn   tm1   vss sg13_lv_nmos w=2u  l=0.13u ng=2
xmc1h  m1ho  ckp   tm1   vss sg13_lv_nmos w=2u  l=0.13u ng=2
xmm1a  m1p   outn  m1tr  vss sg13_lv_nmos w=4u    l=0.13u ng=2
xmm1b  m1p   q2p   m1tr  vss sg13_lv_nmos w=4u    l=0.13u ng=2
xmm1r  m1n   vref  m1tr  vss sg13_lv_nmos w=4u    l=0.13u ng=2
xmm1h1 m1p   m1n   m1ho  vss sg13_lv_nmos w=6u    l=0.13u ng=3
xmm1h2 m1n   m1p   m1ho  vss sg13_lv_nmos w=6u    l=0.13u ng=3
xrm1p  vdd   m1p   vss       rppd w=1u l=5.9u b=0
xrm1n  vdd   m1n   vss       rppd w=1u l=5.9u b=0

* ------------------------------------------------------------------------------
* Slave 1, Q1 on outn and its inverse on outp
* ------------------------------------------------------------------------------

xmc2t  s1tr  ckp   ts1   vss sg13_lv_nmos w=6u    l=0.13u ng=3
xmc2h  s1ho  ckn   ts1   vss sg13_lv_nmos w=6u    l=0.13u ng=3
xms1a  outp  m1p   s1tr  vss sg13_lv_nmos w=10u    l=0.13u ng=5
xms1b  outn  m1n   s1tr  vss sg13_lv_nmos w=10u    l=0.13u ng=5
xms1h1 outp  outn  s1ho  vss sg13_lv_nmos w=16u   l=0.13u ng=8
xms1h2 outn  outp  s1ho  vss sg13_lv_nmos w=16u   l=0.13u ng=8
xrs1p  vdd   outp  vss       rppd w=2u l=4.2u b=0
xrs1n  vdd   outn  vss       rppd w=2u l=4.2u b=0

* ------------------------------------------------------------------------------
* Master 2, tracks Q1 and MC while the clock is low
* ------------------------------------------------------------------------------

xmc3t  m2tr  ckn   tm2   vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
xmc3h  m2ho  ckp   tm2   vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
xmm2a  m2p   outp  m2tr  vss sg13_lv_nmos w=3u    l=0.13u ng=2
xmm2b  m2p   mcn   m2tr  vss sg13_lv_nmos w=3u    l=0.13u ng=2
xmm2r  m2n   vref  m2tr  vss sg13_lv_nmos w=3u    l=0.13u ng=2
xmm2h1 m2p   m2n   m2ho  vss sg13_lv_nmos w=5u    l=0.13u ng=2
xmm2h2 m2n   m2p   m2ho  vss sg13_lv_nmos w=5u    l=0.13u ng=2
xrm2p  vdd   m2p   vss       rppd w=1u l=7.6u b=0
xrm2n  vdd   m2n   vss       rppd w=1u l=7.6u b=0

* ------------------------------------------------------------------------------
* Slave 2, Q2
* ------------------------------------------------------------------------------

xmc4t  s2tr  ckp   ts2   vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
xmc4h  s2ho  ckn   ts2   vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
xms2a  q2n   m2p   s2tr  vss sg13_lv_nmos w=3u    l=0.13u ng=2
xms2b  q2p   m2n   s2tr  vss sg13_lv_nmos w=3u    l=0.13u ng=2
xms2h1 q2n   q2p   s2ho  vss sg13_lv_nmos w=5u    l=0.13u ng=2
xms2h2 q2p   q2n   s2ho  vss sg13_lv_nmos w=5u    l=0.13u ng=2
xrs2p  vdd   q2p   vss       rppd w=1u l=7.6u b=0
xrs2n  vdd   q2n   vss       rppd w=1u l=7.6u b=0

* ------------------------------------------------------------------------------
* Swallow latch, samples sw while the clock is high
* ------------------------------------------------------------------------------

xmpsw  swb   sw    vdd   vdd sg13_lv_pmos w=2u    l=0.13u ng=1
xmnsw  swb   sw    vss   vss sg13_lv_nmos w=1u    l=0.13u ng=1

xmc5t  ltr   ckp   tl    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1
xmc5h  lho   ckn   tl    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1
xmla   mcn   sw    ltr   vss sg13_lv_nmos w=1.5u    l=0.13u ng=1
xmlb   mcp   swb   ltr   vss sg13_lv_nmos w=1.5u    l=0.13u ng=1
xmlh1  mcn   mcp   lho   vss sg13_lv_nmos w=3u    l=0.13u ng=2
xmlh2  mcp   mcn   lho   vss sg13_lv_nmos w=3u    l=0.13u ng=2
xrlp   vdd   mcp   vss       rppd w=1u l=14.6u b=0
xrln   vdd   mcn   vss       rppd w=1u l=14.6u b=0

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwckp  ckp   vss   3f
Cwckn  ckn   vss   3f
Cwvb   vb    vss   2f
Cwtg   tg    vss   2f
Cwib   ibias vss   1f
Cwvref vref  vss   2f
Cwm1p  m1p   vss   2f
Cwm1n  m1n   vss   2f
Cwm2p  m2p   vss   2f
Cwm2n  m2n   vss   2f
Cwq2p  q2p   vss   2f
Cwq2n  q2n   vss   2f
Cwmcp  mcp   vss   1f
Cwmcn  mcn   vss   2f
Cwop   outp  vss   4f
Cwon   outn  vss   4f
Cwsw   sw    vss   1f
Cwswb  swb   vss   1f

Cwen   en    vss   1f
Cwenb  enb   vss   1f
Cwvbt  vbt   vss   1f
Cwtm1  tm1   vss   1f
Cwts1  ts1   vss   1f
Cwtm2  tm2   vss   1f
Cwts2  ts2   vss   1f
Cwtl   tl    vss   1f
Cwtr   tr    vss   1f
Cwcr   cr    vss   1f
Cwm1tr m1tr  vss   1f
Cwm1ho m1ho  vss   1f
Cws1tr s1tr  vss   1f
Cws1ho s1ho  vss   1f
Cwm2tr m2tr  vss   1f
Cwm2ho m2ho  vss   1f
Cws2tr s2tr  vss   1f
Cws2ho s2ho  vss   1f
Cwltr  ltr   vss   1f
Cwlho  lho   vss   1f

.ends div23cml
