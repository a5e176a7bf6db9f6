==================================
Oscillator block: design failures
==================================

Each entry gives the symptom, its cause, the fix and the run that showed it.
The runs are benches/blocks/osc.sp, osc_sweep.sp and osc_trap.sp, or earlier
cuts of them, at the named corner. Slow and cold is ss 1.14 V -40 C.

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
