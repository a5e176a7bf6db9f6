==============================
Bias block: design failures
==============================

Each entry gives the symptom, its cause, the fix and the run that showed it.
The runs are the block testbench (benches/blocks/bias.sp) or a short
operating-point deck on the block, at the named corner. Slow and cold is
ss 1.14 V -40 C, fast and hot is ff 1.14 V 125 C.

1. Divider switch too resistive
===============================

With a 20 um pMOS switch on top of six equal 1.07 kOhm rppd units, vhold came
out at 0.5906 V instead of 0.600 V at typical (operating point of the block
with 0.5 V on the outputs). The width of a kit transistor is the total over
all fingers, so the switch had about 100 Ohm. The switch was widened to 40 um
(50 Ohm, 10 mV drop) and the top unit shortened from 8 um to 7.6 um to absorb
it. vhold/vdd is now 0.4993 to 0.5009 at every corner run.

2. Slow start-up and poor compliance with the first mirror
==========================================================

The first cut used a 16/2 um pMOS unit and a 4/2 um nMOS pair with K = 4. The
testbench gave a start-up of 410 ns at slow, close to the 0.5 us limit, and an
output that fell 7.2 % at slow and 10.3 % at fast and hot when the output was
moved from 0.6 V to 0.9 V. The pMOS unit saturated only at about 0.23 V, while
1.14 V less 0.9 V leaves 0.24 V. The start-up tail was the pgate pole (about
420 um2 of gate) slowed by a loop gain of about 2/3 in the reference.

A 24/1.5 um unit (0.19 V saturation at typical) brought the drop at 0.9 V to
2.5 to 5.1 % but left the start-up at 368 ns at slow. Moving the pair near
weak inversion (8/1 um, K = 8) lowered the loop gain and cut the start-up to
180 to 252 ns over all corners, with the output drop at 0.9 V at 2.4 to 4.6 %.

3. Stronger start-up pull-up held the kick on
=============================================

Pull-ups of 1/10, 1/4 and 2/3 um on the kick node (instead of 0.3/10 um) cut
the start-up to 53 to 297 ns but did not let the kick turn off. With 1/10 um
the kick node stayed at 0.67 V at slow and cold, and with 2/3 um the reference
current rose from 20.9 to 30.6 uA at typical. The pull-up must stay well below
what xkickn sinks at the final current, which is a quarter of the reference
current. The 0.3/10 um pull-up (about 1 uA, a third of the sink at slow and
cold) was kept, and the kick transistor now carries under 10 pA when running.

4. Supply current read through trap ringing
===========================================

The first testbench read -17 uA of supply current 1.9 us after enable fell, at
typical. The capacitor currents alternated in sign from one time step to the
next after the enable edges, which trap integration does not damp. The
testbench now reads every current as a mean over a window of a linearized copy
of the transient (0.1 us when on, 0.9 us when off), and reads the off state
before the first edge from the operating point. The off supply current after
enable falls now matches the operating point (43 nA at typical).
