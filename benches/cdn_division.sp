* cdn division: 10 uA into in, o1 and o2 held at 0.30 V, every code in one run

Xdut in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd 0 cdn
Vdd vdd 0 {vdd}
Iin 0 in 10u
Vo1 o1 0 0.30
Vo2 o2 0 0.30

* code bits as 0 or 1, turned into CMOS levels from vdd
Vbit2 bit2 0 0
Vbit1 bit1 0 0
Vbit0 bit0 0 0
Bc2 c2 0 V = v(vdd) * v(bit2)
Bc1 c1 0 V = v(vdd) * v(bit1)
Bc0 c0 0 V = v(vdd) * v(bit0)
Bcb2 cb2 0 V = v(vdd) * (1 - v(bit2))
Bcb1 cb1 0 V = v(vdd) * (1 - v(bit1))
Bcb0 cb0 0 V = v(vdd) * (1 - v(bit0))

.control
set worst = 0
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
  let alpha = i(vo1) / 10u
  let miss = abs(alpha - $code / 8)
  if $code = 0
    set leakage = "$&miss"
  else
    if miss > $worst
      set worst = "$&miss"
    end
  end
  echo "alpha_$code = $&alpha"
  let code_next = $code + 1
  set code = "$&code_next"
end
echo "error = $worst"
echo "leakage = $leakage"
.endc
.end
