* ccii_in alone as a follower: Y driven differentially in AC, rx of 10 kOhm between the X, 1 pF from each X to vss, each Z into 5 kOhm to vcm for rs and the ladder, -3 dB frequency of V(xp) - V(xn)

* KLU solves the extracted cell four times faster than the default solver. The first Newton step
* on the extracted cell overflows in a resistor body model, so the operating point starts with gmin
* stepping. Both give the same figures.
.option klu noopiter

Xin yp yn xp xn xp xn zp zn ibias vbnc vbp vbpc vdd 0 ccii_in
Xbias ibias vbnc vbp vbpc vdd 0 bias
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 dc 0.30 ac 0.5
Vyn yn 0 dc 0.30 ac 0.5 180
Rx xp xn 10k
Cxp xp 0 1p
Cxn xn 0 1p
Rzp zp vcm 5k
Rzn zn vcm 5k

.control
ac dec 100 1k 10g
let gain = abs(v(xp) - v(xn))
let edge = gain[0] / sqrt(2)
set edge = "$&edge"
meas ac bw_hz when gain = $edge fall = 1
let peak = vecmax(gain) / gain[0]
let peaking_db = 20 * log10(peak)
print peaking_db
.endc
.end
