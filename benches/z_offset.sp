* DPCCII Z offset referred to Y: differential Z current with Y at vcm over the Y-to-Z transconductance at +-10 mV

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 0.30
Vyn yn 0 0.30
Vzp zp vcm 0
Vzn zn vcm 0

.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vc2 c2 0 {vdd * bit2}
Vc1 c1 0 {vdd * bit1}
Vc0 c0 0 {vdd * bit0}

* On some mismatch samples the first Newton step overflows in the body model of a
* res_xhigh_po segment, and ngspice reports an error that voids the run, so each
* operating point starts with gmin stepping.
.option noopiter

.control
* Y up by 10 mV differential
alter vyp dc = 0.305
alter vyn dc = 0.295
op
let iz = (i(vzn) - i(vzp)) / 2
set iz_up = "$&iz"

* Y down by 10 mV differential
alter vyp dc = 0.295
alter vyn dc = 0.305
op
let gm = ($iz_up - (i(vzn) - i(vzp)) / 2) / 0.02
set gm = "$&gm"

* Y at vcm
alter vyp dc = 0.30
alter vyn dc = 0.30
op
let vos_y = (i(vzn) - i(vzp)) / 2 / $gm
print vos_y
.endc
.end
