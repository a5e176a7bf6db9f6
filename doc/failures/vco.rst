==================================
Oscillator block: design failures
==================================

Each entry gives the symptom, its cause, the fix and the run that showed it.
The runs are benches/blocks/osc.sp, osc_sweep.sp and osc_trap.sp (the last
two removed with note 17), or earlier cuts of them, at the named corner.
Slow and cold is ss 1.14 V -40 C.

1. Core too narrow to start
===========================

The first core had 20 um nMOS and 40 um pMOS (0.13 um) with a 140/0.5 um
tail. At typical the tail drain sat at 30 mV and the supply current stayed
at its operating-point value of 0.84 mA over the whole 15 ns, so the core
never built up. The lv thresholds are near 0.5 V, so the two gate drives and
the tail do not fit in 1.2 V at 1.75 mA a side unless the pairs run near weak
inversion. Widening to 60/120 um started the core (3.87 GHz), but the supply
current was only 2.9 mA with 0.15 V on the tail drain. The pairs are now
100/200 um.

2. Single wide RF varactor with a Q of 2 to 5
=============================================

A varactor drawn as one sg13_lv_nmos of 100/0.5 um with 50 fingers and
rfmode=1 gave an amplitude that fell from 1.13 V at vctrl 0.85 V to 0.72 V
at 0.35 V (typical, band 0). An AC check of the device alone showed a Q of
2.3 to 5.9 at 4 GHz and a series resistance that did not fall with width:
the RF model lumps a fixed gate resistance (rgo, 40 Ohm) into every
instance, and more fingers made it worse. Splitting the varactor into
separate small devices with the instance multiplier m divides that
resistance, and 2/0.5 um units with m = 10 reached a Q of 30 in depletion
and 5 to 15 through the C-V step. The varactor is now 15 units of 2/1 um a
side.

3. Varactor capacitance on vctrl twice the filter allowance
===========================================================

With 65 units of 2/0.3 um a side and the gates at vgate (1.0 V), Kv at
0.6 V was about 360 MHz/V but the vctrl capacitance was 1.15 pF at 0.6 V and
1.24 pF at 0.35 V (typical, band 7), against the 0.25 to 0.6 pF that the
loop filter allows for. With a tank swing near 0.45 V a side the gate sweeps
the whole C-V step each cycle, so Kv per picofarad on vctrl is set by the
swing, and the overlap capacitance of short channels adds to vctrl without
tuning. Longer
channels raise the tuning part against the overlap. Near 4.06 GHz in band 7,
2/0.5 um units gave 0.85 pF at 400 MHz/V, 2/0.7 um units 0.74 pF at
420 MHz/V and 2/1 um units 0.71 pF at 450 MHz/V. The 2/1 um unit was kept. The vctrl capacitance at 0.6 V is now 0.54 to
0.69 pF over the bands at typical, 0.48 to 0.62 pF at slow and 0.59 to
0.78 pF at fast, so it still exceeds 0.6 pF in the upper bands and at fast.
At 0.35 V it reaches 1.1 pF. This is not fixed and must be carried into the
loop filter.

A run with the bench gate source at 0.667 vdd (0.8 V) instead of 0.833 vdd
gave 0.51 pF at 310 MHz/V with 2/0.5 um units, because the gate then spends
less of each cycle above threshold. That gate level is the bias block's
divider tap below vgate, so it was not adopted here.

4. Slow gate and tail bias after start-up
=========================================

With 20 kOhm gate resistors and 4.5 pF coupling MIMs (a 100 ns time
constant), the varactor gates were still moving 10 ns after the kick, and
vctrl drew 2.4 uA at constant voltage between 7 and 10 ns, which spoils the
capacitance reading. The tail bias filter of 20 kOhm had the same fault:
nbias sat 10 mV above the diode at 15 ns and the tail carried 3.68 mA
instead of 3.5 mA. Both resistors are now 2 kOhm and the coupling MIMs
2.1 pF, and the capacitance reading subtracts the residual drift measured
over the same number of cycles at constant vctrl.

5. Tail below 3.5 mA with a 35:1 mirror
=======================================

With the diode and the tail drawn from equal 4 um fingers at 35:1, the tail
carried 3.21 mA and the amplitude was 0.81 V at typical, band 7, because the
tail drain sits near 0.2 V when oscillating while the diode sits at 0.47 V.
The ratio is now 39:1, and the tail carries 3.48 mA at typical, band 7, in
the final testbench.

6. Start-up at slow and cold in the top band
============================================

With 0.13 um pairs the core at ss 1.14 V -40 C, band 15, took 11.6 ns to
reach 90 % of its final amplitude of 0.51 V, with 2.3 mA in the tail (a
40 ns run). At 0.2 um the nMOS reaches 1 uA/um with 60 to 70 mV less gate
voltage than at 0.13 um (the pMOS is within 20 mV), and moving both pairs to
0.2 um gave 0.62 V, 3.0 mA and 5.9 ns in the 15 ns testbench. A 0.25 um
channel gave less (0.57 V), because it adds capacitance and lowers the tank
impedance.

7. Trap resonance read from an impedance peak
=============================================

The first trap check took the peak of the trap node impedance with the
coils in place. With 2 nH coils the peak sat at 4.4 GHz, and with 0.66 nH at
9.4 to 10.4 GHz. The transistors load each node with about 25 mS, so the
node Q is near 1 and the peak says little about the resonance. The testbench
now reads the node susceptance at 8 GHz with the coil replaced by a choke,
reads the coil model alone, and reports where the two cancel.

8. Kv outside 280 to 400 MHz/V in the end bands
===============================================

The final sweeps give Kv at 0.6 V of 294 to 374 MHz/V over the 16 bands at
typical, 263 to 316 MHz/V at slow (bands 11 to 15 below 280) and 302 to
403 MHz/V at fast (band 0 above 400). At a fixed varactor swing Kv would
follow the cube of the frequency. The lower amplitude of the low-frequency
bands steepens the varactor and makes up part of that, and Kv follows about
the 1.4th power here, so the bank alone spreads it by 1.27 at typical. The
corners move it by -15 to +8 %, and the window of 280 to 400 MHz/V (a ratio
of 1.43) cannot hold every band at every corner without a narrower bank. The
varactor was cut from 16 to 15 units after a fast sweep of the earlier
0.13 um core reached 429 MHz/V in band 0. The bands the search keeps now sit
at 292 to 345 MHz/V at the three corners, and the end bands are left outside
the window.

9. Trap resonance spread over the corners
=========================================

With the coils sized for 8.0 GHz at typical (0.49 pF at ptrap, 0.39 pF at
ntrap), the rest-point node capacitance drops at slow (0.46 and 0.32 pF) and
rises at fast (0.53 and 0.45 pF), so the traps resonate at 8.3 and 9.2 GHz at
slow and at 7.6 and 7.2 GHz at fast. The transistors load each node to a Q
near 1, so the filter is broad, and this spread is left as it is. The
capacitance is taken at the operating point of the core at rest. Over a
cycle the pairs switch, and the average capacitance differs from it.

10. Oscillator frequency read during the start transient
========================================================

The first runs of the oscillator bench (benches/osc.py) started the tank
with .ic v(tankp)=0.9 and v(tankn)=0.3 V, as the loop bench does. At the
operating point this drives 0.26 A through the 2.3 Ohm of the tank coil, so
the tank swings to -3.3 V differential in the first 100 ps. The varactor
gates and the off bank drains are thrown off their running levels and
recover through their 2 kOhm and 20 kOhm resistors. In a 36 ns run at
typical, band 7 and 0.6 V, the frequency rose from 4.0069 GHz at 2 ns to
4.0225 GHz at 14 ns and 4.0276 GHz at 34 ns (5 ps steps, without the
correction of note 11).

The oscillator bench now starts the coil at the peak current of the swing of
the run before, with the tank at its running common mode, the tail capacitor
at its running level and the varactor gates centred on the level that brings
their mean over a cycle to vgate. The same point then reads 4.0278 to 4.0280
GHz from 2 ns to 28 ns. Each run is checked for a change of frequency
between the two halves of its window, and repeated from the levels it ended
with when the change exceeds 0.5 MHz.

11. Oscillator frequency read 0.13 % low with 5 ps steps
========================================================

The trapezoidal rule runs an LC tank at (2/h) atan(w h / 2), which at 5 ps
steps and 4 GHz is 0.13 % (5.2 MHz) below the circuit's frequency. An ideal
1 nH and 1.5831 pF tank (4.000055 GHz) read 3.99480 GHz at 5 ps,
3.99874 GHz at 2.5 ps and 3.99984 GHz at 1 ps. The oscillator bench keeps
its 5 ps steps and raises each reading by the time-weighted mean of
(w h)^2 / 12 over the steps in its window. At typical, band 7 and 0.6 V the
core read 4.02956, 4.03345 and 4.03444 GHz at 5, 2.5 and 1.25 ps, which this
correction turns into 4.03494, 4.03480 and 4.03477 GHz. Other runs with 5 ps
steps read every band 5 MHz low, which moves a lock voltage up by about
17 mV at 300 MHz/V.

12. Coil temperature coefficient alone
======================================

The coil library now gives the series resistance of every coil the
temperature coefficient of the aluminium top metal (tc1 = 0.0039), and the
core, bias and bank are unchanged. The figures below come from the
oscillator bench at the three corners, on the schematic with the extracted
bank, in the tree of commit 6aab3cb with and without tc1 in the coil
library. The amplitude is the tank's differential peak at vctrl 0.6 V in
each band that the search can select at the corner.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 14 22

   * - Corner and band
     - tc1
     - -40 C (V)
     - 27 C (V)
     - 125 C (V)
     - Farthest from 27 C (%)
   * - typ, band 7
     - none
     - 0.675
     - 0.834
     - 0.971
     - -19.1 at -40 C
   * - typ, band 7
     - 0.0039
     - 0.822
     - 0.834
     - 0.809
     - -3.1 at 125 C
   * - typ, band 8
     - none
     - 0.652
     - 0.817
     - 0.961
     - -20.2 at -40 C
   * - typ, band 8
     - 0.0039
     - 0.800
     - 0.817
     - 0.797
     - -2.4 at 125 C
   * - slow, band 6
     - none
     - 0.494
     - 0.641
     - 0.774
     - -22.9 at -40 C
   * - slow, band 6
     - 0.0039
     - 0.612
     - 0.645
     - 0.588
     - -8.8 at 125 C
   * - fast, band 9
     - none
     - 0.848
     - 1.010
     - 1.137
     - -16.0 at -40 C
   * - fast, band 9
     - 0.0039
     - 1.009
     - 1.013
     - 0.978
     - -3.4 at 125 C
   * - fast, band 10
     - none
     - 0.838
     - 1.005
     - 1.135
     - -16.6 at -40 C
   * - fast, band 10
     - 0.0039
     - 0.998
     - 1.005
     - 0.973
     - -3.2 at 125 C

Without tc1 the amplitude grew with temperature at every corner, by 13 to
21 % from 27 to 125 C, and fell by 16 to 23 % from 27 to -40 C. The tail
current is PTAT and the coil loss was flat over temperature, so the swing
followed the current. With tc1 the tank loss at 125 C is 1.38 times that
at 27 C, which more than cancels the rise in current. The amplitude then
falls by 2 to 9 % from 27 to 125 C and by 0.4 to 5.1 % from 27 to
-40 C. The largest change left is band 6 at slow, -8.8 % at 125 C.

The lock voltages of the bands chosen at one end of the temperature range
and run at the other are given below. The worst band is given first and the
other chosen bands in brackets.

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 36

   * - Corner
     - tc1
     - Chosen at -40 C, run at 125 C (V)
     - Chosen at 125 C, run at -40 C (V)
   * - typ
     - none
     - 0.762, band 8 (band 7 at 0.539)
     - 0.499, band 7 (band 8 at 0.650)
   * - typ
     - 0.0039
     - 0.732, band 8 (band 7 at 0.532)
     - 0.511, band 7 (band 8 at 0.676)
   * - slow
     - none
     - 0.390, band 5 (band 6 at 0.560)
     - 0.571, band 6
   * - slow
     - 0.0039
     - 0.537, band 6
     - 0.527, band 6
   * - fast
     - none
     - 1.070, band 10 (band 9 at 0.658)
     - 0.427, band 8 (band 9 at 0.547)
   * - fast
     - 0.0039
     - 1.26, railed, band 10 (band 9 at 0.647)
     - 0.441, band 8 (band 9 at 0.581)

No other lock voltage railed. At typical and slow both cases stay inside
0.35 to 0.85 V with and without tc1. At fast, band 10 chosen at -40 C
reaches 4.0002 GHz at 1.083 V at 125 C without tc1. With tc1 it reaches
only 3.9967 GHz at 1.16 V, the highest point the bench runs, so vctrl goes
to the supply. The coefficient alone therefore leaves the fast corner
outside the lock window after calibration.

Every lock voltage is now interpolated between simulated vctrl points. A
band that does not reach 4.0 GHz between 0.35 and 0.85 V is run at further
points about 0.1 V apart, out to 0.1 V from the rail, and a band that
reaches it at none of them is reported at the rail and flagged. In the fast
run without tc1, a quadratic through the three window points would have put
band 10 at 0.975 V instead of 1.070 V.

The bench's quiet start (note 10) set the coil current through the 27 C
resistance at first. With tc1 that current is 1.35 times too high at
-40 C, and runs at -40 C still drifted by up to 1.90 MHz across the window
after three attempts (slow, band 6 at 0.85 V). Band 7 at typical read
0.845 V at -40 C, against 0.822 V from a start at the right current. The
bench now takes the tank coil's resistance at the run's temperature from
the coil library, and no run in the table drifted by more than 0.69 MHz.

Amplitude regulation is in progress, and the figures of the regulated core
follow.

13. Amplitude loop: replica current and the temperature slope
=============================================================

The first amplitude loop had the replica follower's sink at twice the
detector's (four units against two). In trial runs of the core with the
bias block, the bank and the divider's input stage (250 ns from a warm
start, band 7, 6 and 10 at 0.6 V, not kept as a bench) the amplitude fell
with temperature by 4.4 to 6.4 % from 27 to 125 C and rose by 2.0 to 2.4 %
from 27 to -40 C. With equal sinks it rose with temperature instead, by 1.7
to 2.5 % at 125 C, at 0.56 to 0.66 V. The followers rectify the swing, and
their mean gate-source voltage falls below that of a follower at DC by a
term that grows with the thermal voltage, so a larger replica current
moves the slope one way and a smaller one the other. A replica sink of 1.5
times the detector's (three units against two) left 0.545, 0.545 and
0.535 V at typ, 0.511, 0.509 and 0.498 V at slow and 0.580, 0.578 and
0.572 V at fast, at -40, 27 and 125 C, within 2.2 % of 27 C. It was kept.
A sink of four times (eight units) gave -20 to -31 % at 125 C.

In the same trial runs the loop held the swing in bands 0 and 15 at 0.35
and 0.85 V with ss devices at 1.14 V (-40 and 125 C), with ff devices at
1.26 V and -40 C, and at ff, wcs passives, 1.14 V and 125 C, at 0.49 to
0.56 V. Band 15 at 0.35 V with ss devices at 125 C is the exception. Its
tail drain is down to 81 mV and the swing is 0.473 V, 5 % under band 6.
Band 15 is not a band the search keeps at slow.

14. Amplitude loop: warm starts of the benches
==============================================

With the loop in place the oscillator bench failed at typ and fast at the
first run at 0.85 V ("frequency still moving by -7.39 MHz across the window
after 3 runs"), and a first model bench failed its runs at the other
temperature end. Each run started from the tail gate level of another
vctrl point or temperature, which differs by 10 to 40 mV, and the loop
rings for about 15 ns after a start that misses by 10 mV, twice the
oscillator bench's 7 ns run. At slow the amplifier's pair is in moderate
inversion, so with 70 mV between pk and rep it sinks only about 11 uA of
its 34 uA, and the tail gate falls at 5 mV/ns. A cold start from the
operating point, where the amplifier sits at the rail, was still moving
after 80 ns.

The benches now start every oscillator run from a settled state that
carries the tail gate, the amplifier output and pk (HELD_NODES in
benches/parts.py) with the tank coil's current at the swing's peak. A cold
start sets the tail gate to 0.45 V and runs 80 ns. A warm run whose tail
gate moved by more than 2 mV is repeated from where it ended, as a long run
after a short one or when it moved by more than 5 mV, and each band starts
along the trend of the two bands before it. The oscillator bench settles
each new vctrl point and temperature this way before its short runs, and
takes the amplitude over temperature from such settled runs. At slow the
tail gate still creeps by about 2 mV in the last 100 ns of a 150 ns run
(0.4765 to 0.4784 V, band 6 at 0.6 V), which moves the swing by under 1 %.

15. Amplitude loop noise in the phase noise
===========================================

The jitter budget with the amplitude loop in the oscillator's noise (budget
bench at typ, schematic with the extracted bank, an estimate) put the free
running phase noise at -103.4 dBc/Hz at 1 MHz, against -120.0 dBc/Hz before
the loop and the stretch row's -110 dBc/Hz. The loop alone gives -103.6
dBc/Hz and every other source together -116.7 dBc/Hz. The loop holds pk at
rep, so the noise of the detector, the replica, the amplifier and the
divider taps, 34.8 nV/rtHz at pk at 1 MHz, becomes noise of the amplitude
set point within the loop's 19 MHz bandwidth, and the frequency moves with
the amplitude by about 110 MHz/V of swing. The pair and the loads of the
amplifier gave half of that noise, the replica, the followers, their sinks
and the 20 kOhm gate resistors the rest. The jitter at slow stays at
0.479 ps, against 0.387 ps before, because the pump and the reference set
most of it.

Two attempts were made in trial decks (the budget bench's loop deck with
the vco swapped, and 400 ns oscillator runs at -40, 27 and 125 C, not kept
as benches). Scaling every device of the loop up in area and current (pair
256/2 um at 41 uA a side, loads 16/4 um, followers 16/2 um at 27 uA, replica
32/4 um at 41 uA, sinks 4/11.2 um, gate resistors 3 kOhm, coupling 0.8 pF,
filter 7.2 pF) brought the noise at pk down to 13.9 nV/rtHz at 1 MHz, about
-8 dB, which would give near -111 dBc/Hz in all. With the replica sink at
1.5 times the detector's the amplitude then fell by 6.7 % from 27 to 125 C
at typ. With the replica sink at 1.0 and 1.25 times it, the loop no longer
settled at -40 C at typ and slow (pk against rep still swinging by 10 to
30 mV after 400 ns), because the pair's 3 pF of gate capacitance on pk and
rep slowed the detector. Neither was adopted, and the core stays as in
notes 13 and 14. The phase noise row is a stretch row and gates nothing, and
it stays listed as missed.

The conversion itself does not come from the varactor. At typ, band 8 and
vctrl 0.55 V, with the tail gate forced to 0.415 and 0.435 V in 40 ns
trial runs, the swing moved from 0.472 to 0.606 V and the frequency by
-101 MHz/V of swing. With the varactor replaced by two fixed 0.45 pF
capacitors it moved by -153 MHz/V, so the core's own capacitance turns
amplitude into frequency, and the varactor takes back part of it. The levers left are a lower loop bandwidth with a
fast start-up mode, and a detector with more signal per unit of noise.

16. Oscillator runs that waited for the amplitude loop
======================================================

With the amplitude loop in the core, every oscillator run of the benches
had to wait for the loop to settle. A run that started 10 mV off its tail
gate rang for about 15 ns, and each new band, vctrl point or temperature
was first run for 40 to 150 ns until the tail gate moved by under 2 mV
(note 14). In the clean-clone CI run of 4ac2b2d these runs took 60 to
75 % of the ngspice time of the oscillator and model benches, and CI took
131 minutes.

The benches now break the loop for each run. A bench source holds the tail
gate (xvco.nbias) for the length of one run, and a secant over such runs
(find_tail_gate in benches/parts.py) moves it to where the closed loop
rests. The error is the amplifier's output less the tail gate, the drop
across the 2 kOhm filter resistor, which is zero only where the amplifier
drives no current into the tail gate. pk less rep was tried first as the
error. At typ, band 9, 0.6 V its zero lay at a tail gate of 0.4248 V, while
a 40 ns run of the closed loop came to rest at 0.4265 V with pk 3.3 mV
above rep, the amplifier's own offset. The swing at the first level is 2 %
smaller. The held source's current was tried as well, but it rings from
time step to time step by about 1.5 uA, against 0.4 uA for each millivolt
of tail gate.

A run whose start lies more than 3 mV of tail gate from its level, or
comes from a guess or from another temperature, has not settled by its
window, so it never ends a search, and the run after it confirms or
corrects it. The error of a settled run still scatters by 0.2 to 0.3 mV,
which is about 0.6 mV of tail gate at 125 C, where the loop gain is lower.
A search therefore also ends at two settled runs close to either side of
the zero. The vctrl ramp of a capacitance run then runs closed from the
level found, because the loop follows the swing's change with vctrl faster
than the PLL moves vctrl. With the tail gate held through the ramp, band 9
at typ read 0.493 pF of vctrl capacitance at 0.6 V, against 0.474 pF closed.
A closed ramp started 2 mV above the level read 0.416 pF, the value before
the change, because the loop still settled during the ramp.

The detector gates and the bank's drains are AC-coupled nodes whose DC
level settles through their resistors over tens of nanoseconds. The
oscillator bench starts each at its running mean plus its share of the tank
side's imbalance at the start. A bank drain's level carries over only
within its band, because another code switches other bits. A start that
carried them from band 3 to band 4 at typ left a search that had not
closed after six runs.

A band whose frequency at vhold lies within 1 MHz of either end of the
count boundary is taken to end the search either way, because a 7 ns run
reads a frequency only to about that. At typ, band 9 at 125 C read
3.9686 GHz, 0.15 MHz under the boundary of 3.96875 GHz, so without this
rule the band chosen hot and run cold became band 8 alone (0.591 V) where
the bench before had also taken band 9 (0.706 V).

A search takes no step longer than 20 mV, because far from its zero the
amplifier's output sits at a rail and the error no longer tells the
distance. An 8 mV bound took ten runs from the cold guess at fast, and
without a bound a secant through two unsettled runs at -40 C threw the
search at slow out of the tail gate's range.

At the other end of the temperature range the oscillator bench now runs
only the search's own trial bands at 0.6 V, with the band below the one
chosen, instead of the bands that decide the search at all three vctrl
points, and then the three points of the bands that the drift rows use.
The model bench runs the search's trial bands at vhold there instead of all
16 bands. The start-up figure takes a 120 ns growth run where the swing's
last 20 ns lie within 1 % of their mean, and the 300 ns run otherwise. At
slow the loop brings the swing down from 0.77 V at full tail current to
0.50 V over some 250 ns, at about 1.5 mV/ns near 100 ns. settled_at's own
test passed a 120 ns run there and gave 65.5 ns of growth against 163.5 ns
from the 300 ns run.

Frequencies of a 7 ns run still read high against longer runs. At typ,
band 0 at 0.6 V fell by 1.9 MHz over a 30 ns run from the same start, held
or closed, as vgate and the varactor gates settled over tens of
nanoseconds after the tank started. Starting the bank drains and the
varactor gates at their running levels did not change it. The bench
before the change read the same way, so frequencies agree between the two
only to 1 to 2 MHz.

The figures of the oscillator and model benches before and after the change
are compared in the tables that follow. The model bench's figures agree
within 1.1 mV of lock voltage and 0.4 MHz of frequency at every corner. The
oscillator bench's lock voltages at typ and slow agree within 9.1 mV, its
band edges within 4.2 MHz, and its amplitudes within 0.8 % at typ and fast
and 1.7 % at slow. Several figures moved further, for reasons that were run
down:

- Lock voltages at fast. vctrl_lock fell from 0.630 to 0.524 V, and the
  lowest lock voltage of the band chosen cold and run hot from 0.681 to
  0.524 V. Band 11 at vhold lies within 1 MHz of the count boundary there
  (4.0036 GHz in the model bench's run at vhold, about 4.000 GHz from the
  oscillator bench's points), so by the 1 MHz rule the search can also end
  on band 10, which locks at 0.524 V.
- Vctrl capacitance. Band 10 at fast read 0.588 pF at its lock point
  against 0.499 pF before, and band 9 at typ 0.370 against 0.321 pF, so the
  phase margin at fast fell from 63.2 to 61.9 degrees. The ramp before
  started from a loop that was still settling, which reads low, as the
  run 2 mV above the level shows.
- Amplitudes at slow. The lowest amplitude rose from 0.463 to 0.484 V
  (band 15 at 0.35 V), and amplitude_temperature went from -0.75 to
  -2.45 %. An 80 ns closed-loop run of band 15 from the level found held
  its tail gate within 0.8 mV and the swing at 0.483 V, where the tail
  drain is down to 79 mV, so the figure before came from a loop still
  slewing toward it. The 27 C amplitude of band 6 reads 1.2 % higher.
- Bank drains. The highest off-drain voltage rose by 29 mV at typ and
  64 mV at fast (1.305 V against the 1.6 V limit), because the drains now
  start at their running level, where before they carried a DC step from
  the operating point (10 to 15 mV at typ) through the whole window.

A change of a search's path alone moves the oscillator bench's figures by
as much: with the largest step raised from 8 to 20 mV, the fast corner's
lock voltages moved by up to 1.2 mV, its band edges by 0.75 MHz, its
amplitudes by 0.45 % and its highest bank drain by 19 mV.


.. include:: vco_held_runs.rst

17. Narrow amplitude loop: transconductor, boost and start
=========================================================

The amplifier and its 2 kOhm, 2.4 pF filter gave way to a weak-inversion
transconductor into 61 pF at the tail gate (xcg 44 pF, xcpre 17 pF), with a
boost transconductor that amp_fast enables, so that the loop's own noise is
integrated on the capacitor above a crossover near 20 kHz. The benches
start the tail gate at a level by .ic and put no source on it. The first
cuts failed in the ways below, each found in trial runs of the bench parts
(the transconductor deck and the start-up deck of benches/parts.py, and
oscillator runs at band 9, 0.6 V, schematic with the extracted bank, not
kept as benches) unless a bench run is named.

- Searches that did not end. With a 20/8 um pair on pk and rep and the old
  two-unit detector sink, rep less pk still drifted by 0.08 mV/ns at the end
  of an 8 ns run at slow, because the pair's gates tripled pk's capacitance,
  and the slow corner's search failed after 12 runs. The sinks are now six
  and seven units and the pair 8/2 um, and searches end in one to five runs.
- Leakage of the boost outputs. A boost pair and mirror tied to the gate
  while off put 72 nA into it at slow, against the narrow pair's 60 nA a
  side, which is 54 mV of pk. Each boost output now reaches the gate through
  a switch whose far side is pulled past the gate's level. xoff, 1/1 um,
  leaked 25 nA at ff, 1.14 V, 125 C (4.4 mV of pk, the boosted rest 8 % of
  swing above the narrow one in the start-up run there) and is now
  0.5/10 um, 1.5 nA.
- Offset of the narrow transconductor. Its output conductance moves the
  current-zero away from pk = rep as the gate moves from the mirror's own
  level, 1.2 to 3.5 mV of pk over 0.35 to 0.55 V of gate at slow with a
  2/4 um mirror, which would leave the loop up to 2 mV of gate from where a
  pk = rep search ends. The mirror is now 1/40 um, and the benches add the
  transconductor's rest offset, from an operating-point sweep of the vco at
  each temperature, to rep less pk.
- Crossover spread. With the pair's tail a fixed share of ibias, the
  transconductance fell with temperature (2.7, 1.7 and 1.25 uS at fast, typ
  and slow) while the plant also fell (2.67, 1.96 and 0.85 V/V at band 9),
  and the crossover spread from 6.9 kHz at slow to 44.6 kHz at fast. The
  tail now comes from a degenerated replica of the tail device (xmnr with
  42 kOhm), whose current grows with the gate, which brought the
  transconductance ratio of fast to slow from 1.68 to 1.26. The plant
  (3.1 to 1) and the MIM corners (1.22 to 1) leave the rest of the spread.
- Boost headroom. A boost pair whose pk-side drain drove the gate could not
  raise it past pk plus a gate-source voltage, and at enable pk sits 70 to
  120 mV below rep, so at slow the tank started 320 ns after enable. The
  pair's currents are now folded into nMOS diodes, with the pull-up through
  a pMOS mirror.
- Boost offset. With simple mirrors the boosted loop rested 10 to 15 mV of
  pk above the narrow one (a swing 6 % high at typ). A diode-connected
  cascode on the pull-up copy and a cascode gated from pu on the pull-down
  copy brought it to 1 mV at typ. Below 0.4 V of gate the pull-down's
  cascode nears triode, and at fast the boosted rest sat 3 mV of pk above
  the narrow one, a step of -2.10 % when amp_fast fell (oscillator bench at
  fast). Input cascodes on pu as well did not change it, because pu lay too
  high for them and they ran in triode. A pull-up copy drawn 2 % small
  split the error between the corners, -1.29 % at fast and +2.65 % at slow
  (the first clean-clone CI run of this design, stopped there), because the
  boost's transconductance is lower at slow. Halving the pMOS mirror's
  width lowers pu, and with it both cascodes' sources, by about 0.08 V,
  which leaves the pull-down's cascode more room and brings the pull-up's
  copy to its diode's level. The boosted rest then lies within 0.5 mV of pk
  of the narrow one at typ and slow and 1.8 mV above it at fast in the
  operating-point sweeps, with no trim.
- Start from a gate at zero. The boost raised the gate from zero at 2 V/us
  at slow, so the tank started 230 ns after enable and settled at 0.25 us.
  xcpre now charges to vdd while the vco is off and shares its charge with
  xcg at enable, which puts the gate at 0.28 of vdd within nanoseconds. The
  plan had the core start from full tail current. A tail held on while the
  vco is off would draw the core's current then, and a capacitor charged to
  vdd would need a switch in series with the whole integrator, so the core
  starts below its running level and the swing approaches it from below.
- Start-up run too short. With amp_fast falling 0.3 us after enable the
  oscillator bench at slow read a step of 2.88 %, because the boosted swing
  was still rising: from 0.549 V at 0.3 us it reached 0.558 V at 0.5 us in a
  trial run of the start-up deck (slow, band 8), against 0.564 V at the
  narrow loop's rest. The controller holds amp_fast for about 4.5 us, so the
  run now boosts for 0.5 us. At slow the swing then stays within 2 % of its
  boosted rest from 0.287 us after enable, and the step is 1.06 %.
- Noise of the precharge switch. xmcon, 10/0.13 um, sits in series with
  xcpre in the integrator, and its thermal noise reaches the gate through
  the divider that xcpre forms with xcg: 0.51 nV/rtHz at 1 MHz at typ,
  against 0.86 nV/rtHz from the narrow transconductor. With the larger
  swing the pushing by the tail gate also rose, from -672 to -888 MHz/V, and
  the first clean-clone CI run with the 0.5 us start-up (commit c2377ce)
  gave a noise margin of 9.38 dB at typ, against 10. xmcon is now 80/0.13 um
  (0.18 nV/rtHz) and the narrow pair's tail an eleventh of its reference
  instead of a tenth, and a budget run at typ then gave 10.9 dB with the
  crossover at 21.5 kHz.
- Temperature slope after the sink change. With six and nine units (the
  old ratio of 1.5) the oscillator bench at slow gave -5.40 % at 125 C
  against 27 C in band 6. Trial searches with seven units (7/6) gave
  -0.4 % at slow and -0.5 % at fast (band 10, -40 C), eight units -2.7 %
  and +0.7 %. Seven were kept.

The lower replica current also raises the regulated swing, which the core's
phase noise wants, and the swing was left raised because both drift rows
keep more than 50 mV inside 0.35 to 0.85 V at every corner with it. In the
oscillator bench of the clean-clone CI run of c9bce60 (schematic with the
extracted bank) the swing over the window bands and points spans 0.584 to
0.607 V at typ, 0.541 to 0.570 V at slow and 0.609 to 0.641 V at fast,
against 0.533 to 0.562, 0.484 to 0.514 and 0.564 to 0.601 V with the wide
loop (clean-clone CI run of 98be868). The lock voltage of the band chosen
cold and run hot is 0.447 / 0.561 / 0.765 V at typ / slow / fast (0.541 /
0.535 / 0.682 V before), and of the band chosen hot and run cold 0.605 /
0.552 / 0.657 V (0.708 / 0.549 / 0.524 V before). The closest to an edge
is fast's 0.765 V, 85 mV under 0.85 V. amplitude_temperature reads
-0.69 / +0.32 / -0.75 % (-2.09 / -2.45 / -1.00 % before). L(1 MHz) at typ
is -116.5 dBc/Hz in that run's budget bench, against -116.4 dBc/Hz at the
smaller swing (budget bench at typ on the first cut of this loop), because
the pushing by the tail gate rose with the swing as much as the core's own
noise fell. The divider on the tank also needed the larger swing at ff,
1.14 V, 125 C (block benches at the crossings, section 4.6).

The oscillator's block decks osc_sweep.sp and osc_trap.sp ran 80 and 20
runs of 15 ns from the operating point, which the narrow loop cannot serve.
They were removed. The sign-off oscillator bench gives the tuning table, and
the budget bench the core with and without the traps. osc.sp now enables
the vco at 1 ns with amp_fast high and reads its figures from 242 ns.
