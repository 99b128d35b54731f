* DPCCII X offset: V(xp) - V(xn) with Y at vcm at code 111, Z into 0 V sources at vcm

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 0.30
Vyn yn 0 0.30
Vzp zp vcm 0
Vzn zn vcm 0
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}

* On some mismatch samples the first Newton step overflows in the body model of a
* res_xhigh_po segment, and ngspice reports an error that voids the run, so each
* operating point starts with gmin stepping.
.option noopiter

.control
op
let vos = v(xp) - v(xn)
print vos
.endc
.end
