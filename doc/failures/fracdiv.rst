.. ==============================================================================
.. fracdiv.rst            design failures of div23cml and mmd
.. ==============================================================================

Fractional divider: design failures
===================================

Each note gives the symptom, its cause, the fix and the run that showed it.
The runs are sizing decks of div23cml, cml2cmos and mmd with the tank
stand-in of benches/blocks/fracdiv.sp (0.9 V differential peak through
100 Ohm a side) and a nine-division word sequence (28, 36, 29, 35, 30, 34,
31, 33, 32), or that testbench itself, on the schematic at the named corner.
Slow and cold is ss 1.14 V -40 C, fast and hot is ff 1.14 V 125 C.

The structure held from the first deck: div23cml swallows at most one tank
cycle a division, a TSPC 2/3 cell in mmd swallows up to four cycles of clkf,
and a Johnson counter of seven on the falling edge of that cell's output
sets both and the fbf edge (ratio = 28 + 2 S2 + S1). The notes below are
timing and sizing failures inside it.

1. Swallows decoded before the word arrived
===========================================

At slow and 4.6 GHz the first deck counted 34 for a word of 8 and 30 for a
word of 1 after it. The first word-dependent swallow of q1 was decoded in
the counter state that starts just as fbf rises. The word register, the
count gates and three levels of decode took about 0.4 ns after fbf at slow,
and the decode settled 30 ps after the q2 flop had sampled it, so that slot
still used the previous word. The word-dependent slots moved one counter
state later (note 7 moved them once more).

2. Swallow request too slow for div23cml
========================================

In the same run the div23cml swallow was lost in most divisions. The request
left the sw flop through two inverters, 218 to 268 ps after clkf, and reached
div23cml 505 to 555 ps after the tank edge behind it, against the 543 ps
(two and a half tank periods at 4.6 GHz) by which the swallow latch must
have it. The flop's output stage now drives sw directly with a 3 um pull-up,
and the inverter for the latch's other side is twice as wide. The request
then arrived after 387 to 403 ps. Because the flop's output is high for one
clk period only, it never holds a high level across a clock edge and shows
no TSPC output glitch.

3. clkf runt after a three-cycle output period
==============================================

With the swallow request in time, a word of 1 counted 31 at slow and
4.6 GHz. After the long output period of a div23cml swallow, cml2cmos
turned the next one-period low into a runt that reached only 0.49 V, and the
2/3 cell in mmd swallowed one extra cycle of clkf. The output latch ran at
0.45 mA into 1.5 kOhm, and its one-period pulses did not reach full swing
through the converter's 74 fF coupling capacitors. At 0.7 mA and 940 Ohm it
passed at slow, but slow and cold failed at 4.3 GHz (the design review's
case, DR-19) with the same runt. The output latch now runs at div2cml's
latch current (1.2 mA at typical into 580 Ohm), and the other latches were
lowered (the first master to 0.32 mA, master 2 and slave 2 to 0.27 mA, the
swallow latch to 0.14 mA) to keep the block at 2.4 mA. vref, the reference
of the gated masters, was moved to half the new swing (0.29 V below vdd at
typical).

4. fbf stuck high
=================

At slow and 4.75 GHz fbf rose once and never fell. The reset-pulse flop had
been sized at half the set-pulse flop and gave a runt of 0.72 V, which did
not flip the fbf latch. It now has the set flop's sizes.

5. Five flops on clkf
=====================

With both pulse flops on clk at full size, clkf carried about 35 fF and at
slow and 4.7 GHz its low phase shrank to about 120 ps, so the reset flop's
first stage charged to only 0.67 V. The two fbf pulse flops moved to a local
two-inverter buffer (ckf). The first buffer (1/0.5 and 3/1.5 um) lagged clk
by 130 ps at slow, so the pulse flops sampled q1b after it had moved and fbf
never rose. The buffer is now 2/1 and 4/2 um.

6. Operating point and restart
==============================

At slow and cold every solver step of the operating point failed ("Transient
op failed, timestep too small"). With clk at rest, the outputs of the TSPC
flops have no DC path, and the kit's devices add no conductance there. The
decks that include mmd now set rshunt to 10 GOhm, which droops a 10 fF node
by 10 mV in a nanosecond. A shunt of 1 TOhm failed at typical and one of
100 TOhm at slow and cold.

In the same runs the first fbf edge came 5.5 ns after rst fell. rst cleared
only the counter's first bit, and a counter that started in state 0111 from
the operating point had not shifted to 0000 within the 2 ns that rst was
high. Each counter bit now takes rst in its input gate, so one falling edge
of the 2/3 cell's output under rst clears the counter.

7. Wire loads slowed the clkf loop
==================================

Adding the wire loads (0.1 fF/um, at least 1 fF a net, 50 um of sw route)
lost swallows of both kinds at slow and 4.6 GHz. q1b now fell about 200 ps
after the clk edge, and the three-high pMOS stacks of the q2 and sw flops
charged their first node to 0.75 V before the next edge, so sw reached only
0.7 V. The stacks were reordered with the latest input next to the first
node, the 2/3 cell's output stage doubled, the pulse flops got an inverter
of their own (q1c), and the sw flop's stack went to 3 um.

The mc decode (counter, inverse bits, a three-input and a four-input NAND
and an inverter) then took 564 ps from the counter clock at slow, and the q2
flop sampled it 116 ps after it settled, at the edge of its setup. The
decode now works on the next state and a TSPC flop on the counter clock
registers it, so mcb changes one flop delay after that clock. This takes the
word one counter state earlier, and a word of 8 followed by a word of 1
counted 31 at slow and cold, so the q1 swallow slots moved to states 0111 to
0000.
