* DPCCII alpha drift: differential alpha at -40, 27 and 125 C at codes 001 to 111, largest change from 27 C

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
* Every point sets its own temperature, so the corner's temperature is not
* used and is not restored. The run ends at 125 C.
set drift = 0
set code = 1
while $code < 8
  let bits = $code
  let b2 = floor(bits / 4)
  let b1 = floor((bits - 4 * b2) / 2)
  let b0 = bits - 4 * b2 - 2 * b1
  alter vbit2 dc = $&b2
  alter vbit1 dc = $&b1
  alter vbit0 dc = $&b0

  * 27 C first, as the reference
  foreach celsius 27 -40 125
    option temp = $celsius

    * Y up by 100 mV differential
    alter vyp dc = 0.35
    alter vyn dc = 0.25
    op
    let iz = (i(vzn) - i(vzp)) / 2
    set ix_up = "$&@r.xdut.xrx.x0.rbody[i]"
    set iz_up = "$&iz"

    * Y down by 100 mV differential
    alter vyp dc = 0.25
    alter vyn dc = 0.35
    op
    let ix = $ix_up - @r.xdut.xrx.x0.rbody[i]
    let alpha = ($iz_up - (i(vzn) - i(vzp)) / 2) / ix
    if $celsius = 27
      set alpha_27 = "$&alpha"
    else
      let change = abs(alpha - $alpha_27)
      if change > $drift
        set drift = "$&change"
      end
    end
  end

  let code_next = $code + 1
  set code = "$&code_next"
end
echo "drift = $drift"
.endc
.end
