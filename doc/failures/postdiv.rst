Post-divider design failures
============================

Each note gives the symptom, the cause, the fix and the run that showed it.
Probe runs are transients of the block bench deck with the analysis replaced by
a waveform dump of internal nodes, run from the designer's run folder.

1. Counter bit 0 toggled every third cycle at slow
--------------------------------------------------

Symptom: in the first probe at slow (ss, 1.14 V, 125 C) p0 had a period of
1.5 ns instead of 1 ns, and the divide-by-4 bit never toggled.

Cause: p0 drove about 12 fF (keeper, complement inverter, exclusive NOR, mux
NAND, decode NOR, wire) from a 0.5/1.0 um inverter, and the 2/4 um clock
buffers put ck 148 ps after clk. The complement p0b reached the master 210 ps
after ck and the master did not settle before the next edge.

Fix: 0.7/1.4 um output inverters in the flip-flops, 3/6 um clock buffers, and
the mux candidates c2 and c4 taken through their own inverters off the counter
loop.

2. Divide-by-4 bit stuck at slow
--------------------------------

Symptom: after fix 1, p1 still never toggled in the probe at slow. The output
of the static exclusive NOR in front of its master took about 250 ps to fall,
and the master node had reached only 0.63 V when ck rose.

Cause: clock to q, the complement inverter and a two-high stack gate left no
setup time within 500 ps at slow. Feeding the gate from the slave storage
nodes, one stage earlier, was tried next and also failed: the gate load and its
coupling held the weakly kept node s0 at 0.8 to 0.88 V, so the gate fought
itself and the master node stayed near 0.43 V.

Fix: the next value of p1 is chosen by a pair of pass gates ahead of the master
(p1 when p0 is high, p1b when p0 is low), with 1.0/1.2 um pass gates in that
loop. Probe runs then counted correctly at 2.0 and 2.22 GHz at slow and at slow
and cold (ss, 1.14 V, -40 C). At 2.38 GHz slow and cold the count fails again,
so the loop has 10 to 19 % of frequency margin at its worst corner.

3. Select switched on the wrap edge
-----------------------------------

Symptom: the first short bench run at typ (first change only) gave
c01_margin_late = 3.75 ps. s1 fell 4 ps before d1 rose.

Cause: the static flip-flops and the half-cycle latch are slow (about 260 ps
from the clk pin at typ), so the select lines changed about 300 ps after the
falling edge, past the end of the low half-cycle of a two-stage d1.

Fix: d1 runs through eight inverters, which aligns it with the counter outputs
to within about 15 ps. In the next probe s1 then fell only 17 to 40 ps after
d1 at every corner. Two inverters after each latch were added and the full
typ bench gave c04_margin_early = 33 ps: for 01 to 00 the latch passes a low
one stage earlier than a high, because the nMOS of its pass gate opens on ckb
one stage before the pMOS opens on ck. Four inverters after each latch gave
margins of 88 to 151 ps at typ, but see note 8 for slow.

4. Load strobe never rose at slow
---------------------------------

Symptom: in the probe at slow the select bits were never loaded and the output
stayed at its power-up ratio.

Cause: the strobe was decoded from the delayed candidate c2 through a small
NOR, so its input rose only 78 ps before the clock edge and the registering
flip-flop never captured it.

Fix: decode from p0, straight off the counter, with the normal NOR.

5. Duty cycle shifted by the output stages
------------------------------------------

Symptom: with a two-stage driver behind the three-input NAND, the output was
high for 243 ps of 500 at typ and 237 ps at slow for a 253 ps high input (48.7
and 47.4 %). Upsizing the NAND pMOS from 1.5 to 2.4 um and the predriver nMOS
from 3 to 4 um moved it to 298 ps at typ and 332 ps at slow.

Cause: the NAND drove the 9 um predriver and the predriver the 36 um driver at
large fan-out, so slow edges let the switching thresholds set the duty cycle.

Fix: three inverters at a fan-out of about 3 after the NAND. clk_out is now
the complement of the selected candidate. The output was high 253 to 254 ps
at all three corners for 251 to 253 ps of input high time.

6. Alternating periods at divide by 2
-------------------------------------

Symptom: in the first run at typ the divide-by-2 output alternated between
989 and 1011 ps periods.

Cause: the divide-by-4 candidate coupled through the mux NAND into its output
node. With the select moved to the output side of the NAND stack the pattern
fell to 991 and 1009 ps. In later runs it comes mainly from the candidate c2,
whose source p0b also drives the gates of the counter pass gates, whose charge
depends on p1.

Status: not removed. The bench reports the shortest period of every setting.

7. Bench limit from the mean period
-----------------------------------

Symptom: the first full typ bench flagged 9 of 21 changes, all for a shortest
period of 988 ps against a limit of 995 ps.

Cause: the period limit was taken from the mean frequency, while the divide-by-2
output alternates as in note 6 in steady operation too.

Fix: the limits now come from the shortest steady pulse and period of each
setting.

8. Selects switched 27 ps before the wrap at slow
-------------------------------------------------

Symptom: the full bench at slow, with the select latch clocked from ck and
four inverters behind it, gave c01_margin_late = 27 ps and c05_margin_late =
45 ps, against 88 ps and more at typ.

Cause: the select path (clock buffers, latch, four inverters, NOR) and d1 are
both chains of gates, but the window between them is the fixed 250 ps
half-cycle. At slow the select path grew by more than d1 did.

Fix: the select register is a flip-flop clocked from a branch of the d1 chain,
so the selects follow the fall of d1 by a few gates at every corner. Probes at
slow, typ and fast went through these forms:

- clocked by d1g and d1f, the register's master lost the new value at slow,
  because its keeper closed while the input was still settling; s2 then
  switched one cycle late, while c2 was high;
- clocked by d1g and a copy of d1, selects turned off about 70 ps later than
  they turned on (the pass gates again), and c2 and c4 rose 22 to 37 ps before
  d1; the divide-by-4 select turned off 41 ps before c4 rose at slow;
- storing active-low selects made the turn-off the early transition and the
  turn-on the late one, and three stages ahead of c2 and c4 put them behind
  d1. The narrow pulses then shrank at slow (note 10), and the register clocks
  moved to their own branch from d1d. That branch samples earlier, and with
  the decode gates between the load register and the select register the
  select register missed its setup at slow again (a select changed one cycle
  late, while its candidate was high);
- with the decode moved ahead of the load register, the last probe gave at
  least 74 ps from the fall of d1 to a select turning on (fast), at least
  141 ps from a select turning off to the next rise of its candidate (slow),
  at least 40 ps from the fall of d1 to a select turning off (fast) and at
  least 101 ps from a select turning on to the next rise (slow).

9. Steady windows held the ratio change at slow
-----------------------------------------------

Symptom: the same slow run reported a divide-by-4 high time of 300 ps and a
shortest divide-by-2 period of 843 ps in steady operation, yet no change
failed, since the change limits were taken from those steady figures.

Cause: a full transient at slow showed that the new ratio reached clk_out up
to about 4.3 ns after the select pin changed, while the steady windows started
3.9 ns after it. The short pulses were the last old pulse and the first new
one (313 ps for 00 to 01, longer than the 250 ps half period). The bench limit
was circular.

Fix: steady windows start 4.5 ns after a change and end 1 ns after the next
one, and every steady segment is checked against fixed limits (shortest period
at least 97 % of nominal, duty cycle 40 to 60 %), printed as steady_failures.

10. Narrow pulses shortened at slow
-----------------------------------

Symptom: the full bench at slow gave div1_duty_hi = 0.3955 for a clk duty
cycle of 0.5562, below the 40 % limit, against 0.4445 at typ. A probe at slow
with that input showed d1g reaching only 1.09 V, d1 high 14 ps longer and the
first mux NAND output high 12 ps shorter than their inputs implied.

Cause: d1g drove d1, the copy d1k and the clocks of three select flip-flops,
about 10 um of gates, so its edges were slow against a 222 ps pulse.

Fix: the select register clocks come from their own branch (d1q and d1k,
taken from d1d), and the NAND2 grew from 1.0 to 1.4 um. The same probe then
gave clk_out high for 215 ps against 222 ps of clk low, a duty cycle of 42.9 %.

11. Divide-by-4 candidate ahead of divide by 2
----------------------------------------------

Symptom: the same slow run failed 01 to 11 three times. The pulse across the
change was 472 ps, against 484 ps for the shortest steady divide-by-2 pulse.

Cause: that pulse runs from the fall of c2 to the rise of c4, and c4 led c2 by
23 ps at slow (8 ps at typ, 5 ps at fast) because p0 carries the pass-gate
and strobe loads.

Fix: giving bit 0 a matching pass-gate pair in front of its master and a
matching unused NOR was tried first. It broke the count at slow in the next
probe, because the extra loads and the second pass gate slowed both loops.
It was removed, and an unused inverter on c4a now holds c4 back instead. The
probe then gave c4 0 to 9 ps behind c2.

12. Ratio change raced at slow and cold
---------------------------------------

Symptom: in run X2 of the block benches at the crossings, at ss, 1.14 V,
-40 C, each change from 01 to 11 gave a 431 ps pulse against the bench's
limit of 476 ps, and a divide-by-1 window held a 442 ps period with a 172 ps
pulse, while the mean duty stayed near 49 %.

Cause: the select register switched all three selects inside one 250 ps
half-cycle of d1, placed there by the relative delays of the counter, the
candidate buffers, the d1 chain and the load register, paths of different
depth. Notes 3, 8, 10 and 11 moved that balance at one corner after another.

Fix: each candidate has its own enable flip-flop on its own falling edge, so
an enable changes only while its candidate is low, and the select register
runs once a wrap on a copy of c4. A candidate is on only while the
synchroniser and the stage after it agree, which turns every candidate off for
a wrap at each change. The divide-by-1 flip-flop samples its select half a clk
cycle away from where it settles, through a chain of 18 small inverters as
long as the path from the wrap to the decode, and it gates a copy of d1 two
stages later, so its output changes inside the low half of that copy.

13. Bench limit taken from a glitch
-----------------------------------

Symptom: the same run flagged the changes, but the change limit was the
shorter steady pulse less 5 ps, from steady windows that started 4.5 ns after
the pin change, about the select latency, so a glitch inside such a window set
its own limit. Only the worst figure of each setting was printed.

Fix: the limits are fixed rules (no pulse across a change under 0.95 of the
shorter steady pulse of the two settings, no steady period under 0.97 of
nominal, duty 40 to 60 %, latency at most 9 ns). Each steady window starts at
the first edge from which every period lies within 3 % of nominal, so the
select latency is measured in the run, and a glitch after it moves the window
past it into the change, where it fails. Every window and change is printed.

14. Operating point at slow and cold
------------------------------------

Symptom: the first probe of the new design at ss, 1.14 V, -40 C stopped with
"source stepping failed" and "Transient op failed, timestep too small".

Cause: the operating point of the flip-flop loops and keepers.

Fix: both benches start the transient from zero (uic). The counter divides
from the first wrap, and the first steady window starts 1.3 to 2.5 ns into
the run.

15. Divide-by-2 select settled at the sampling edge
---------------------------------------------------

Symptom: a probe at slow and cold showed on2 settling 15 ps before the rise
of the divide-by-2 flip-flop's clock (128 ps at typ).

Cause: the select register and its decode settle 370 to 450 ps after the wrap
(decode alone about 180 ps), and c2 falls 500 ps after it.

Fix: a flip-flop on the rise of c2 retimes on2, which then settles at least
448 ps from either sampling edge at slow and cold and at fast.

16. Divide-by-2 enable switched just after the fall of c2
---------------------------------------------------------

Symptom: with its clock taken from c2b, the stage before c2, en2 rose 24 ps
after c2 fell at fast (probe at ff, 1.26 V, -40 C).

Fix: the flip-flop has its own clock inverter after c2. en2 now switches 101
to 237 ps after the fall of c2 and at least 233 ps before its next rise at
slow and cold and at fast.

17. Divide-by-1 enable near the edges of d1x
--------------------------------------------

Symptom: in probes at slow and cold and at fast, en1 changed 38 ps after the
fall of d1x at fast with the flip-flop clocked one stage after d1 and d1x
taken through a small inverter. With the clock three stages after d1, en1 fell
18 ps before d1x rose at slow and cold.

Cause: the flip-flop's clock to output grows from 77 to 219 ps between fast
and slow and cold, more than the inverters between d1 and d1x.

Fix: d1x is taken through a unit inverter and the flip-flop is clocked one
stage after d1. en1 then changes 49 to 157 ps after the fall of d1x and at
least 89 ps before its rise at both corners, and on1 settles at least 236 ps
from either sampling edge.

18. Select latency longer than the bench windows
------------------------------------------------

Symptom: the first sign-off run at slow found no steady divide-by-4 window,
because the new setting reached clk_out 8.4 ns after the pin change and the
changes were 12 ns apart.

Fix: the synchroniser's first stage takes out_sel on the fall of k4, and each
change leaves 9 ns plus 2.5 periods of the new setting.

19. Divide-by-2 retiming shortened the gap
------------------------------------------

Symptom: with the stage after the synchroniser on the fall of k4, 1 ns after
the synchroniser, the sign-off run at typ gave a high pulse of only 270 ps
between the last divide-by-2 pulse and the first divide-by-1 pulse (01 to
00), and the window search took it into a 519 ps period.

Cause: the retiming of note 15 turns the divide-by-2 enable off 1 ns later
than the others, so it overlapped the 1 ns in which every candidate was off.

Fix: the stage after the synchroniser runs on the rise of k4, a full wrap
later. The sign-off runs at typ, slow and fast then gave 1.19 to 3.55 ns
between the last pulse of the old setting and the first of the new.
