* coils with known values for the budget bench's coil reader

.subckt coil_plain a b vss
l1      a       m       1.2n
r1      m       b       2.0
.ends coil_plain

.subckt coil_metal a b vss
l1      a       m       0.8n
r1      m       b       3.0 tc1=0.004 tc2=1e-5
coxa    a       sa      15f
rsuba   sa      vss     800
.ends coil_metal

.subckt coil_old_form a b vss
l1      a       m       1.0n
r1      m       b       2.3 tc=0.0039
.ends coil_old_form

.subckt coil_no_resistor a b vss
l1      a       b       1.0n
.ends coil_no_resistor
