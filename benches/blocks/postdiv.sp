* ==============================================================================
* postdiv.sp             post-divider ratio changes, pulses and duty
* ==============================================================================

.include ../../circuits/postdiv.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The block has its own source so that its current is measured alone.
Vdut    vdd   0  {vdd}
Vbench  vddb  0  {vdd}

* ------------------------------------------------------------------------------
* Clock, 2 GHz through a two-stage CMOS buffer like the cml2cmos output
* ------------------------------------------------------------------------------

Vclk    cksrc 0  pulse(0 {vdd} 100p 40p 40p 210p 500p)
xck1p   ckmid cksrc vddb vddb sg13_lv_pmos w=2.0u l=0.13u ng=1
xck1n   ckmid cksrc 0    0    sg13_lv_nmos w=1.0u l=0.13u ng=1
xck2p   clk   ckmid vddb vddb sg13_lv_pmos w=4.0u l=0.13u ng=2
xck2n   clk   ckmid 0    0    sg13_lv_nmos w=2.0u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Selects
* ------------------------------------------------------------------------------

* Sequence 00 01 00 11 01 11 00, every ordered change among the codes the
* postdiv can see, run three times. Each pass starts 2 ns after the last
* window of the one before and moves the pin changes by 0.58 ns against the
* clock, so that the synchroniser takes them at three phases of the wrap.
* Each change leaves 9 ns for the select latency and 2.5 periods of the new
* setting. In the last 00 to 11, sel1 follows sel0 by 250 ps.
Vsel0   selsrc0 0 pwl(
+ 0 0   8.121n 0   8.161n {vdd}   19.621n {vdd}
+ 19.661n 0   29.871n 0   29.911n {vdd}   69.371n {vdd}
+ 69.411n 0   82.201n 0   82.241n {vdd}   93.701n {vdd}
+ 93.741n 0   103.951n 0   103.991n {vdd}   143.451n {vdd}
+ 143.491n 0   156.336n 0   156.376n {vdd}   167.836n {vdd}
+ 167.876n 0   178.086n 0   178.126n {vdd}   217.586n {vdd}
+ 217.626n 0)
Vsel1   selsrc1 0 pwl(
+ 0 0   29.871n 0   29.911n {vdd}   43.871n {vdd}
+ 43.911n 0   55.371n 0   55.411n {vdd}   69.371n {vdd}
+ 69.411n 0   103.951n 0   103.991n {vdd}   117.951n {vdd}
+ 117.991n 0   129.451n 0   129.491n {vdd}   143.451n {vdd}
+ 143.491n 0   178.336n 0   178.376n {vdd}   192.086n {vdd}
+ 192.126n 0   203.586n 0   203.626n {vdd}   217.586n {vdd}
+ 217.626n 0)

xs0ap   selmid0 selsrc0 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs0an   selmid0 selsrc0 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs0bp   sel0    selmid0 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs0bn   sel0    selmid0 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1ap   selmid1 selsrc1 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs1an   selmid1 selsrc1 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1bp   sel1    selmid1 vddb vddb sg13_lv_pmos w=1.0u l=0.13u ng=1
xs1bn   sel1    selmid1 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

x1      clk sel0 sel1 clk_out vdd 0 postdiv

* clock tree estimate
Cwtree  clk_out 0 100f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* benches/postdiv.py --block measures postdiv.txt: steady windows from the
* first edge of each setting after its measured latency, and every change.
* The operating point of the flip-flop loops failed to converge at ss,
* 1.14 V, -40 C, so the run starts from zero.
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(sel0) v(sel1) v(vdd) i(vdut)
tran 5p 228.6n 0 5p uic
wrdata postdiv.txt v(clk_out) v(sel0) v(sel1) v(vdd) i(vdut)
rusage all
.endc

.end
