* DPCCII step: 20 mV differential Y step with a 0.2 ns edge, peak-to-peak of the differential Z current from 1.9 to 2 us over the settled step at code 111

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 dc 0.30 pwl(0 0.30 10n 0.30 10.2n 0.31)
Vyn yn 0 dc 0.30 pwl(0 0.30 10n 0.30 10.2n 0.29)
Vzp zp vcm 0
Vzn zn vcm 0

.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vc2 c2 0 {vdd * bit2}
Vc1 c1 0 {vdd * bit1}
Vc0 c0 0 {vdd * bit0}

.control
tran 1n 2u 0 1n
let iz = (i(vzn) - i(vzp)) / 2
let window = time ge 1.9u
let top = vecmax(iz * window + (1 - window) * vecmin(iz))
let bottom = vecmin(iz * window + (1 - window) * vecmax(iz))
let swing = top - bottom
let supply = v(vdd)[0]
set swing = "$&swing"
set supply = "$&supply"

* settled step at code 111, Y at vcm and at the step's end
alter vc2 dc = $supply
alter vc1 dc = $supply
alter vc0 dc = $supply
op
let rest = (i(vzn) - i(vzp)) / 2
set rest = "$&rest"
alter vyp dc = 0.31
alter vyn dc = 0.29
op
let ringing = $swing / ((i(vzn) - i(vzp)) / 2 - $rest)
print ringing
.endc
.end
