* ==============================================================================
* osc_trap.sp            trap nodes, trap resonances and coil Q
* ==============================================================================

* The trap nodes are measured small signal at the operating point of the
* core at rest, with each trap coil replaced by a 1 uH choke that carries the
* DC and is open at 8 GHz. Each coil model is measured alone beside the
* circuit, and a trap resonates where the two susceptances cancel.

.include osc_netlist.sp

lchokep  ptrap   vdd     1u
lchoken  ntrap   tail    1u
iacp     0       ptrap   dc 0 ac 0
iacn     0       ntrap   dc 0 ac 0

* coils alone, far end grounded as the supply and the tail MIM ground it
vcoilp   coilp   0       dc 0 ac 0
vcoiln   coiln   0       dc 0 ac 0
xcoilp   coilp   0       0       coil_trap_p
xcoiln   coiln   0       0       coil_trap_n

* tank coil alone, driven differentially
vcoila   coila   0       dc 0 ac 0
vcoilb   coilb   0       dc 0 ac 0
xcoilt   coila   coilb   0       coil_tank

.options method=trap

.control
set num_threads=1
let nfail = 0

* ------------------------------------------------------------------------------
* pMOS trap, ptrap to vdd
* ------------------------------------------------------------------------------

alter iacp ac = 1
alter vcoilp ac = 1
ac lin 601 4e9 16e9
let w = 2*pi*frequency
let ynode = 1/v(ptrap)
let ycoil = -i(vcoilp)
let btotal = imag(ynode + ycoil)
let cnode = imag(ynode)/w
let lcoil = imag(1/ycoil)/w
let qcoil = imag(1/ycoil)/real(1/ycoil)
meas ac cnode_p find cnode at=8e9
meas ac lcoil_p find lcoil at=8e9
meas ac qcoil_p find qcoil at=8e9
let ftrap_p = -1
meas ac ftrap_p when btotal=0 cross=1
if ftrap_p > 0
  echo "trap_p_cnode = $&cnode_p"
  echo "trap_p_lcoil = $&lcoil_p"
  echo "trap_p_qcoil = $&qcoil_p"
  echo "trap_p_fres = $&ftrap_p"
else
  let nfail = nfail + 1
end

* ------------------------------------------------------------------------------
* nMOS trap, ntrap to tail
* ------------------------------------------------------------------------------

alter iacp ac = 0
alter vcoilp ac = 0
alter iacn ac = 1
alter vcoiln ac = 1
ac lin 601 4e9 16e9
let w = 2*pi*frequency
let ynode = 1/v(ntrap)
let ycoil = -i(vcoiln)
let btotal = imag(ynode + ycoil)
let cnode = imag(ynode)/w
let lcoil = imag(1/ycoil)/w
let qcoil = imag(1/ycoil)/real(1/ycoil)
meas ac cnode_n find cnode at=8e9
meas ac lcoil_n find lcoil at=8e9
meas ac qcoil_n find qcoil at=8e9
let ftrap_n = -1
meas ac ftrap_n when btotal=0 cross=1
if ftrap_n > 0
  echo "trap_n_cnode = $&cnode_n"
  echo "trap_n_lcoil = $&lcoil_n"
  echo "trap_n_qcoil = $&qcoil_n"
  echo "trap_n_fres = $&ftrap_n"
else
  let nfail = nfail + 1
end

* ------------------------------------------------------------------------------
* Tank coil
* ------------------------------------------------------------------------------

alter iacn ac = 0
alter vcoiln ac = 0
alter vcoila ac = 0.5
alter vcoilb acmag = 0.5
alter vcoilb acphase = 180
ac lin 1 4e9 4e9
let zdiff = (v(coila) - v(coilb))/(-i(vcoila))
let ltank = imag(zdiff)/(2*pi*4e9)
let qtank = imag(zdiff)/real(zdiff)
echo "coil_tank_l = $&ltank"
echo "coil_tank_q = $&qtank"

echo "trap_failures = $&nfail"
.endc

.end
