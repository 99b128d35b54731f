* DPCCII alpha: Y at +-100 mV differential around vcm, Z into 0 V sources at vcm, slope of Z current over rx current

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

* the code as a node, for the control block
Vcode code 0 {code}

.control
* Y up by 100 mV differential
alter vyp dc = 0.35
alter vyn dc = 0.25
op
set code = "$&v(code)"
set ix_up = "$&@r.xdut.xrx.x0.rbody[i]"
set zp_up = "$&i(vzp)"
set zn_up = "$&i(vzn)"

* Y down by 100 mV differential
alter vyp dc = 0.25
alter vyn dc = 0.35
op
let ix = $ix_up - @r.xdut.xrx.x0.rbody[i]
let alpha_p = -($zp_up - i(vzp)) / ix
let alpha_n = ($zn_up - i(vzn)) / ix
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
