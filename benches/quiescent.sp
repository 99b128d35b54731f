* DPCCII quiescent current: current out of the Vdd source at every code, Y at vcm, Z into 0 V sources at vcm

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 0.30
Vyn yn 0 0.30
Vzp zp vcm 0
Vzn zn vcm 0

* code bits as 0 or 1, turned into CMOS levels from vdd
Vbit2 bit2 0 0
Vbit1 bit1 0 0
Vbit0 bit0 0 0
Bc2 c2 0 V = v(vdd) * v(bit2)
Bc1 c1 0 V = v(vdd) * v(bit1)
Bc0 c0 0 V = v(vdd) * v(bit0)

.control
* CURRENT AT EACH CODE
set code = 0
while $code < 8
  let bits = $code
  let b2 = floor(bits / 4)
  let b1 = floor((bits - 4 * b2) / 2)
  let b0 = bits - 4 * b2 - 2 * b1
  alter vbit2 dc = $&b2
  alter vbit1 dc = $&b1
  alter vbit0 dc = $&b0
  op
  let iq = -i(vdd)
  set iq_$code = "$&iq"
  echo "iq_$code = $&iq"
  let code_next = $code + 1
  set code = "$&code_next"
end

* LARGEST AND SPREAD
compose iq values $iq_0 $iq_1 $iq_2 $iq_3 $iq_4 $iq_5 $iq_6 $iq_7
let iq_max = vecmax(iq)
let spread = vecmax(abs(iq / mean(iq) - 1))
print iq_max
print spread
.endc
.end
