* ccii_out X impedance at 1 MHz with +1 A and -1 A AC into xp and xn, X loaded by the ladders at the code and their current taken out, half the differential figure

Xout vcm vcm xp xn xp xn zp zn ibias vbnc vbp vbpc vdd 0 ccii_out
Xbias ibias vbnc vbp vbpc vdd 0 bias
Xcdn_p ladder_p o1p vcm c2 c1 c0 cb2 cb1 cb0 vdd 0 cdn
Xcdn_n ladder_n o1n vcm c2 c1 c0 cb2 cb1 cb0 vdd 0 cdn
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vzp zp vcm 0
Vzn zn vcm 0

.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vc2 c2 0 {vdd * bit2}
Vc1 c1 0 {vdd * bit1}
Vc0 c0 0 {vdd * bit0}
Vcb2 cb2 0 {vdd * (1 - bit2)}
Vcb1 cb1 0 {vdd * (1 - bit1)}
Vcb0 cb0 0 {vdd * (1 - bit0)}

* PROBE
Vladder_p xp o1p 0
Vladder_n xn o1n 0
Ixp 0 xp dc 0 ac 1
Ixn 0 xn dc 0 ac -1

.control
ac lin 1 1meg 1meg
* injected current less the ladders' share
let x_current = (1 - i(vladder_p)) - (-1 - i(vladder_n))
let x_impedance = abs((v(xp) - v(xn)) / x_current)
echo "x_impedance = $&x_impedance"
.endc
.end
