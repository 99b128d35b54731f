* DPCCII X resistance: +1 A and -1 A AC into xp and xn at 1 kHz, half the differential X voltage, Y at vcm, code 111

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
Ixp 0 xp dc 0 ac 1
Ixn 0 xn dc 0 ac -1

.control
ac lin 1 1k 1k
let rx = abs(v(xp) - v(xn)) / 2
echo "rx = $&rx"
.endc
.end
