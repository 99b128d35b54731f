* DPCCII HD3: 1 MHz at 200 mVpp differential on Y, Z into 0 V sources at vcm, third harmonic of the differential Z current over its fundamental

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 sin(0.30 0.05 1meg)
Vyn yn 0 sin(0.30 -0.05 1meg)
Vzp zp vcm 0
Vzn zn vcm 0

.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vc2 c2 0 {vdd * bit2}
Vc1 c1 0 {vdd * bit1}
Vc0 c0 0 {vdd * bit0}

* the code as a node, for the control block
Vcode code 0 {code}

.control
* fixed step of T/128, two settling periods, four measured periods
* run of 2026-12-22 on the schematic at tt, code 111: T/128 gave -53.58 dBc and T/512 gave -53.57 dBc
set samples = 128
let step = 1u / $samples
let first = 2 * $samples
let last = 6 * $samples - 1
set step = "$&step"
set first = "$&first"
set last = "$&last"

op
set code = "$&v(code)"
set supply = "$&v(vdd)"

* code 000 has no carrier, so its third harmonic is taken against the fundamental at code 111
if $code < 0.5
  alter vc2 dc = $supply
  alter vc1 dc = $supply
  alter vc0 dc = $supply
end
tran $step 6u 0 $step
let iz = (i(vzn) - i(vzp)) / 2
linearize iz
let phase = 2 * pi * 1e6 * time[$first,$last]
let x = iz[$first,$last]
let a1 = 2 * sqrt(mean(x * cos(phase))^2 + mean(x * sin(phase))^2)
let a3 = 2 * sqrt(mean(x * cos(3 * phase))^2 + mean(x * sin(3 * phase))^2)

if $code < 0.5
  set fundamental = "$&a1"
  alter vc2 dc = 0
  alter vc1 dc = 0
  alter vc0 dc = 0
  tran $step 6u 0 $step
  let iz = (i(vzn) - i(vzp)) / 2
  linearize iz
  let phase = 2 * pi * 1e6 * time[$first,$last]
  let x = iz[$first,$last]
  let a3 = 2 * sqrt(mean(x * cos(3 * phase))^2 + mean(x * sin(3 * phase))^2)
  let hd3_off_dbc = db(a3 / $fundamental)
  print hd3_off_dbc
else
  let hd3_dbc = db(a3 / a1)
  print hd3_dbc
end
.endc
.end
