.. ==============================================================================
.. fracdiv.rst            design failures of the fractional divider
.. ==============================================================================

Fractional divider: design failures
===================================

Each note gives the symptom, its cause, the fix and the run that showed it.
The fractional path is div23cml, the second cml2cmos and mmd on the
schematic. Notes 1 and 2 come from the fractional divider's bench
(benches/fracdiv.py) at the named corner or crossing. Notes 3 to 9 come from
sizing decks with the tank stand-in of benches/blocks/fracdiv.sp (0.9 V
differential peak through 100 Ohm a side) and a sequence of nine divisions
(28, 36, 29, 35, 30, 34, 31, 33, 32), or from that testbench, at the named
corner. Slow and cold is ss 1.14 V -40 C, ss_bcs is ss with bcs passives at
1.14 V and 125 C, and ff_wcs is ff with wcs passives at 1.26 V and -40 C. The
failures of the bench itself are notes 5 and 6 of the fractional mode's
failures.

The structure held from the first deck: div23cml swallows at most one tank
cycle a division, a TSPC 2/3 cell at the head of mmd swallows up to four
cycles of clkf, and a Johnson counter of seven on the falling edge of that
cell's output places both and the fbf edge (ratio = 28 + 2 S2 + S1). The
notes are timing and sizing failures inside it.

1. Odd ratios counted long at ss with bcs passives
--------------------------------------------------

Run X5 of the crossings document at ss_bcs miscounted every trial of the
highest-tank bisection from 4.175 to 5.4 GHz. At 4.175 GHz the even ratios
counted right, and every odd ratio, the ratios in which div23cml divides by
3 once, counted two tank cycles long. The sign-off corner slow, which differs
only in its passives, counts right up to 4.62 GHz.

The sizing deck at ss_bcs and 4.2 GHz showed the same counts. div23cml
divided by 3 once as asked, but its output had a duty cycle of 42 % and
peaks of +0.25 and -0.45 V, and after the three-cycle period cml2cmos gave
a clkf pulse that fell only to 0.73 V, which the 2/3 cell in mmd missed
(two tank cycles more). The first master's swing at ss_bcs was only 0.2 V:
it ran at 0.28 mA, and vref, then set by a replica half-circuit, sat 0.18 V
below the high level of Q1 and 0.35 V above its low level, so the master
fell more slowly than it rose. vref is now the common mode of the output
latch (two 20 kOhm resistors across its outputs), which follows Q1's swing
at every corner, and the first master runs at 0.45 mA into 1.3 kOhm with a
3 um clock pair. The duty cycle at 4.2 GHz is 53 % at ss_bcs and 58 % at
ff_wcs, and the sequence counts right at 4.6 GHz at all three corners and
five crossings. The crossing bench has not been rerun.

2. mmd's stage delay against the slow corner's margin
-----------------------------------------------------

A revision of mmd that raised its stage delay at slow from 261 to 397 ps
counted the word sequence wrong at 4.624 GHz, 0.3 GHz above band 1 at
0.6 V, and right only at band 1's own frequency, so the margin row stood at
0. The revision of mmd that was committed counts the sequence right at
4.624 GHz at slow again (fractional divider bench at slow, 3.7 core-minutes),
with 682 ps from the tank to fbf in its restart run at 4.0 GHz.

3. Swallows decoded before the word arrived
-------------------------------------------

At slow and 4.6 GHz the first deck counted 34 for a word of 8 and 30 for a
word of 1 after it. The first word-dependent swallow of the 2/3 cell was
decoded in the counter state that starts as fbf rises. The word register,
the count gates and three levels of decode took about 0.4 ns after fbf at
slow, and the decode settled 30 ps after the q2 flop had sampled it, so that
slot still used the previous word. The word-dependent slots moved one counter
state later (note 9 moved them once more).

4. Swallow request too slow for div23cml
----------------------------------------

In the same run the div23cml swallow was lost in most divisions. The request
left the sw flop through two inverters, 218 to 268 ps after clkf, and reached
div23cml 505 to 555 ps after the tank edge behind it, against the 543 ps
(two and a half tank periods at 4.6 GHz) by which the swallow latch must
have it. The flop's output stage now drives sw directly with a 3 um pull-up,
and the inverter for the latch's other side is twice as wide. The request
then arrived after 387 to 403 ps. The flop's output is high for one clk
period only, so it never holds a high level across a clock edge and shows no
TSPC output glitch.

5. clkf runt after a three-cycle output period
----------------------------------------------

With the request in time, a word of 1 counted 31 at slow and 4.6 GHz. After
the long output period of a div23cml swallow, cml2cmos turned the next
one-period low into a runt that reached only 0.49 V, and the 2/3 cell
swallowed one extra cycle of clkf. The output latch ran at 0.45 mA into
1.5 kOhm, and its one-period pulses did not reach full swing through the
converter's 74 fF coupling capacitors. At 0.7 mA and 940 Ohm it passed at
slow, but slow and cold failed at 4.3 GHz (the design review's case, DR-19)
with the same runt. The output latch now runs at div2cml's latch current
(1.2 mA at typical into 580 Ohm), and master 2, slave 2 and the swallow
latch were lowered to 0.27, 0.27 and 0.14 mA to keep the block near 2.5 mA.

6. fbf stuck high
-----------------

At slow and 4.75 GHz fbf rose once and never fell. The reset-pulse flop had
been sized at half the set-pulse flop and gave a runt of 0.72 V, which did
not flip the fbf latch. It now has the set flop's sizes.

7. Five flops on clkf
---------------------

With both pulse flops on clk at full size, clkf carried about 35 fF and at
slow and 4.7 GHz its low phase shrank to about 120 ps, so the reset flop's
first stage charged to only 0.67 V. The two fbf pulse flops moved to a local
two-inverter buffer (ckf). The first buffer (1/0.5 and 3/1.5 um) lagged clk
by 130 ps at slow, so the pulse flops sampled q1b after it had moved and fbf
never rose. The buffer is now 2/1 and 4/2 um.

8. Operating point and restart
------------------------------

At slow and cold every solver step of the operating point failed ("Transient
op failed, timestep too small"). With clk at rest the outputs of the TSPC
flops have no DC path, and the kit's devices add no conductance there. The
decks that include mmd now set rshunt to 10 GOhm, which droops a 10 fF node
by 10 mV in a nanosecond. A shunt of 1 TOhm failed at typical and one of
100 TOhm at slow and cold.

In the same runs the first fbf edge came 5.5 ns after rst fell. rst cleared
only the counter's first bit, and a counter that started in state 0111 from
the operating point had not shifted to 0000 within the 2 ns that rst was
high. Each counter bit now takes rst in its input gate, so one falling edge
of the 2/3 cell's output under rst clears the counter.

9. Wire loads slowed the clkf loop
----------------------------------

Adding the wire loads (0.1 fF/um, at least 1 fF a net, 50 um of sw route)
lost swallows of both kinds at slow and 4.6 GHz. q1b then fell about 200 ps
after the clk edge, and the three-high pMOS stacks of the q2 and sw flops
charged their first node to 0.75 V before the next edge, so sw reached only
0.7 V. The stacks were reordered with the latest input next to the first
node, the 2/3 cell's output stage was doubled, the pulse flops got an
inverter of their own (q1c), and the sw flop's stack went to 3 um.

The mc decode (counter, inverse bits, a three-input and a four-input NAND
and an inverter) then took 564 ps from the counter clock at slow, and the q2
flop sampled it 116 ps after it settled, at the edge of its setup. The
decode now works on the next state and a TSPC flop on the counter clock
registers it, so mcb changes one flop delay after that clock. This needs the
word one counter state earlier, and a word of 8 followed by a word of 1
counted 31 at slow and cold, so the 2/3 cell's swallow slots moved to states
0111 to 0000.
