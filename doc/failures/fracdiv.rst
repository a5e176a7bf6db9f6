.. ==============================================================================
.. fracdiv.rst            design failures of the fractional divider
.. ==============================================================================

Fractional divider: design failures
===================================

Each note gives the symptom, its cause, the fix and the run that showed it.
The fractional path is div23cml, the second cml2cmos and mmd on the
schematic. The runs are those of the fractional divider's bench
(benches/fracdiv.py) at the named corner or crossing. The failures of the
bench itself are notes 5 and 6 of the fractional mode's failures.

1. Odd ratios counted long at ss with bcs passives (open)
---------------------------------------------------------

Run X5 of the crossings document at ss_bcs (ss, bcs passives, 1.14 V,
125 C) miscounted every trial of the highest-tank bisection from 4.175 to
5.4 GHz. At 4.175 GHz the even ratios counted right, and every odd ratio,
the ratios in which div23cml divides by 3 once, counted two tank cycles
long. The sign-off corner slow, which differs only in its passives, counts
right up to 4.62 GHz. The cause is not isolated and no fix has been run
(crossings document, section 4.7).

2. mmd's stage delay against the slow corner's margin
-----------------------------------------------------

A revision of mmd that raised its stage delay at slow from 261 to 397 ps
counted the word sequence wrong at 4.624 GHz, 0.3 GHz above band 1 at
0.6 V, and right only at band 1's own frequency, so the margin row stood at
0. The revision of mmd that was committed counts the sequence right at
4.624 GHz at slow again (fractional divider bench at slow, 3.7 core-minutes),
with 682 ps from the tank to fbf in its restart run at 4.0 GHz.
