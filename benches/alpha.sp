* DPCCII alpha: Y at +-100 mV differential around vcm, Z into 0 V sources at vcm, slope of Z current over the X current, read across the poly of rx, the poly measured in the same run

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 0.30
Vyn yn 0 0.30
Vzp zp vcm 0
Vzn zn vcm 0
Itest xdut.rx_n xdut.rx_p dc 0

.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vc2 c2 0 {vdd * bit2}
Vc1 c1 0 {vdd * bit1}
Vc0 c0 0 {vdd * bit0}

* the code as a node, for the control block
Vcode code 0 {code}

.option klu

.control
* Y up by 100 mV differential
alter vyp dc = 0.35
alter vyn dc = 0.25
op
set code = "$&v(code)"
let vx = v(xdut.rx_p) - v(xdut.rx_n)
set vx_up = "$&vx"
set zp_up = "$&i(vzp)"
set zn_up = "$&i(vzn)"

* Y down by 100 mV differential
alter vyp dc = 0.25
alter vyn dc = 0.35
op
let vx = ($vx_up) - (v(xdut.rx_p) - v(xdut.rx_n))
set vx = "$&vx"
* A working rx takes more than half of the 200 mV step of X across its poly.
if abs(vx) < 10m
  echo "error: the poly of rx moved by $&vx V, too little X current to read alpha"
  quit 1
end
set zp_down = "$&i(vzp)"
set zn_down = "$&i(vzn)"

* POLY OF RX IN THE SAME RUN
* The X current is read across the res_high_po segments of rx, between its
* ladder units. The block unpowered lets go of every node, and the test
* source carries +-12 uA between the ends of the poly, about the 60 mV of
* the driven points across it.
alter vdd dc = 0
alter ibias dc = 0
alter itest dc = 12u
op
let across = v(xdut.rx_p) - v(xdut.rx_n)
set across = "$&across"
alter itest dc = -12u
op
let rx = (($across) - (v(xdut.rx_p) - v(xdut.rx_n))) / 24u
if rx < 100 | rx > 1e6
  echo "error: the poly of rx measured as $&rx Ohm, outside 100 Ohm to 1 MOhm"
  quit 1
end
let ix = ($vx) / rx
let alpha_p = -(($zp_up) - ($zp_down)) / ix
let alpha_n = (($zn_up) - ($zn_down)) / ix
let alpha = (alpha_p + alpha_n) / 2
if $code < 0.5
  let leakage = abs(alpha)
  print leakage
else
  let error = abs(alpha - $code / 8)
  print error
  let error = abs(alpha_p - $code / 8)
  print error
  let error = abs(alpha_n - $code / 8)
  print error
end
.endc
.end
