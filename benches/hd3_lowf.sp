* DPCCII HD3 at 20 kHz: 200 mVpp differential on Y at code 111, Z into 0 V sources at vcm, third harmonic of the differential Z current over its fundamental

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 sin(0.30 0.05 20k)
Vyn yn 0 sin(0.30 -0.05 20k)
Vzp zp vcm 0
Vzn zn vcm 0

* code 111
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}

.control
* fixed step of T/128, two settling periods, four measured periods
set samples = 128
let step = 50u / $samples
let first = 2 * $samples
let last = 6 * $samples - 1
set step = "$&step"
set first = "$&first"
set last = "$&last"

tran $step 300u 0 $step
let iz = (i(vzn) - i(vzp)) / 2
linearize iz
let phase = 2 * pi * 20e3 * time[$first,$last]
let x = iz[$first,$last]
let a1 = 2 * sqrt(mean(x * cos(phase))^2 + mean(x * sin(phase))^2)
let a3 = 2 * sqrt(mean(x * cos(3 * phase))^2 + mean(x * sin(3 * phase))^2)
let hd3_dbc = db(a3 / a1)
print hd3_dbc
.endc
.end
