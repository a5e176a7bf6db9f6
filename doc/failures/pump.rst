Phase detector, charge pump and loop filter: design failures
============================================================

Each note gives the symptom, its cause, the fix and the run that showed it.
Runs are transients of pfd, cp and lf with ref and fb from two-inverter kit
buffers, as in the pump bench (benches/blocks/pump.sp), unless stated.

1. Reset stuck high
-------------------

The first reset path held rst high from the operating point on, so up and dn
never rose (typ, zero offset). The NOR of yu and yd was followed by three
inverters, an odd count, so rst was the inverse of the AND of up and dn and
latched the flip-flops in reset. The inverter count was corrected, and the
path was later cut down to the NOR alone (note 2).

2. Reset pulse too wide and too corner dependent
------------------------------------------------

With a NAND, three inverters and a 4.7 kOhm, 14 fF RC in the reset loop, the
up pulse at zero offset was 509 ps at typ, 700 ps at slow and 370 ps at fast.
Gate delays dominated the loop, and they spread 1.9 to 1 between slow and fast
(the gate-only loop measured 180, 249 and 127 ps), while the window of 150 to
250 ps allows 1.67 to 1. With the NOR driving the reset gates through a
1.6 kOhm resistor, a 14 fF cap_cmim on the reset node made the spread worse
(263, 371 and 187 ps), because the slow ramp on the reset gates stretched the
discharge of xu. The loop was reduced to the NOR, the resistor
and the reset gates, with a strong NOR so that the RC carries most of the
delay, and without the capacitor. The spread fell to about 1.5 to 1.

3. Enable devices in series with the pump output
------------------------------------------------

With pump_en as series pMOS and nMOS devices between the switches and vctrl,
and 4 um and 2 um switches, pu rose to 1.03 V during a pulse at typ, the up
source left saturation and its gate was kicked by 9 mV. The net charge at
zero offset was -4.8 fC, a static phase error of about 31 ps. The enable
devices were taken out of the output path (note 11 gives their final place),
the switches were widened to 12 um and 6 um, and the dummy path got the same
resistance as the vctrl path. The charge at zero offset fell to -2.4 fC.

4. Break-before-make steering
-----------------------------

With symmetric output drivers the steering pairs crossed near mid-supply,
where both switches of a pair are off. pu jumped by 0.24 V and nd by 0.18 V at
every edge, and the charge at zero offset was -2.4 fC at typ, -6.7 fC at slow
and -1.3 fC at fast. The last driver stages were skewed, falling fast for the
pMOS pair and rising fast for the nMOS pair, so that every pump current is
steered by a fast edge with make before break. The jumps fell below 60 mV and
the charge at zero offset to 0.1 to 0.7 fC at the three corners.

5. Pump gain near lock above the pump current
---------------------------------------------

The charge per cycle rose by 206 uA x offset within 10 ps of lock at typ, but
by 155 uA x offset beyond 200 ps, a gain 1.3 to 1.5 times higher near lock at
the three corners. The pump driven by ideal pulses gave 149 uA and 147 uA, so
the cause was in the pfd. The NOR output coupled back into whichever of yu and
yd fell last and delayed the output of that side, and the small pre-drivers
made the output widths depend on the pulse width. The output drivers now
take a copy of yu (yo) that carries no NOR, and the pre-drivers were doubled.
The ratio is 1.09 to 1.19 at the five corners run.

6. Pump current above 150 uA at typ
-----------------------------------

After the switches were widened, Icp was 155 uA at typ (cp_dc.sp), because nd
now sits 0.1 to 0.4 V above the drain of the sink reference diode and the
long-channel sink still has about 30 uS of output conductance. The diode was
widened by 3 % (15.5 um), which gives 149 uA.

7. Slow hold at slow and cold
-----------------------------

From 0 V, C1 took 277 ns to come within 5 mV of vhold at ss, 1.14 V, -40 C
with 1 kOhm behind vhold (pump bench). Both halves of a transmission gate are
weak at mid-supply there. The C1 switch was widened three times (30 um nMOS,
60 um pMOS), and C1 now settles in 155 ns.

8. Reset pulse over 250 ps at slow and cold
-------------------------------------------

With a 6.3 kOhm reset resistor the dn pulse was 260 ps at ss, 1.14 V, -40 C,
while typ, slow and fast were inside the window (pump bench). The resistor
was shortened to 5.8 kOhm, and to 5.3 kOhm once the pre-drivers of note 5 were
doubled. The pulse is now 236 to 248 ps there, 2 ps inside the window, and
153 to 156 ps at fast, 3 ps inside.

9. Static phase error under mismatch
------------------------------------

Four mismatch samples at typ (seeds 2 to 5) gave 7.8, -7.7, 12.3 and 2.8 ps
with 0.5 um pre-drivers. A 5 mV offset forced into the dummy follower or the
replica amplifier moved the error by under 1 ps, so the spread came from the
timing of the small pfd devices. The pre-drivers and the transmission gates
were doubled (note 5). The same seeds with this change and larger input
buffers gave 6.8, -2.0, 8.6 and 5.8 ps. The input buffers were then returned
to their first size to keep the divider load at 4 fF.

10. Pump current read before the loops had settled
--------------------------------------------------

The first bench read Icp from 25 to 40 ns and gave 141.3 uA for up at
vctrl 0.35 V, where the DC bench gave 142.9 uA. The replica loop and the
filtered source gate take about 60 ns to recover from the start, and the
dummy follower saturates while one pulse is held. The bench now averages
from 70 to 100 ns and agrees with the DC bench within 0.1 uA.

11. Disturbance when the pump is enabled
----------------------------------------

With pump_en turning the sources off at their gates, enabling the pump in
lock at typ (vctrl held at 0.6 V, pump_en rising at 100 ns) put -18 to -27 fC
a cycle into vctrl for about 80 ns, some 200 fC in all. The up source gate
shared its charge with vbu, which jumped from 0.57 V to 1.04 V, and the
replica loop took that long to recover. The source gates now stay on vbu and
vsink, and pump_en opens a switch between each source and its steering pair,
where the drain sits near a rail and the switch costs 35 to 40 mV. In the
same run the error is now under 1.8 fC in the first cycle and settles within
four cycles. The charge at zero offset moved from -0.5 fC to -0.7 fC at typ.
