* ==============================================================================
* bank_wires.sp          estimated wire loads of the undrawn bank
* ==============================================================================

.subckt bank_wires tankp tankn band0 band1 band2 band3 vss

* tank rails along the four cells, about 120 um a side
Cwtankp tankp   vss     12f
Cwtankn tankn   vss     12f

* band lines from the logic, about 150 um each
Cwband0 band0   vss     15f
Cwband1 band1   vss     15f
Cwband2 band2   vss     15f
Cwband3 band3   vss     15f

.ends bank_wires
