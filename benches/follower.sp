* DPCCII follower: Y driven differentially in AC, 1 pF from each X to vss, -3 dB frequency of V(xp) - V(xn) and its peaking

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 dc 0.30 ac 0.5
Vyn yn 0 dc 0.30 ac 0.5 180
Cxp xp 0 1p
Cxn xn 0 1p
Vzp zp vcm 0
Vzn zn vcm 0

* code 111
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}

.control
ac dec 100 1k 10g
let gain = abs(v(xp) - v(xn))
let edge = gain[0] / sqrt(2)
set edge = "$&edge"
meas ac bw_hz when gain = $edge fall = 1
let peaking_db = 20 * log10(maximum(gain) / gain[0])
print peaking_db
.endc
.end
