* DPCCII alpha drift: differential alpha at -40, 27 and 125 C at codes 001 to 111, largest change from 27 C, with the X current read across the poly of rx, the poly measured at each temperature in the same run

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 0.30
Vyn yn 0 0.30
Vzp zp vcm 0
Vzn zn vcm 0
Itest xdut.rx_n xdut.rx_p dc 0

* code bits as 0 or 1, turned into CMOS levels from vdd
Vbit2 bit2 0 0
Vbit1 bit1 0 0
Vbit0 bit0 0 0
Bc2 c2 0 V = v(vdd) * v(bit2)
Bc1 c1 0 V = v(vdd) * v(bit1)
Bc0 c0 0 V = v(vdd) * v(bit0)

.option klu

.control
* Every point sets its own temperature, so the corner's temperature is not
* used and is not restored. The run ends at 125 C.
op
set supply = "$&v(vdd)"

* POLY OF RX AT EACH TEMPERATURE
* The block unpowered, the test source carries +-12 uA between the ends of
* the poly of rx, as in the alpha bench.
alter vdd dc = 0
alter ibias dc = 0
foreach celsius 27 -40 125
  option temp = $celsius
  alter itest dc = 12u
  op
  let across = v(xdut.rx_p) - v(xdut.rx_n)
  set across = "$&across"
  alter itest dc = -12u
  op
  let rx = (($across) - (v(xdut.rx_p) - v(xdut.rx_n))) / 24u
  if rx < 100 | rx > 1e6
    echo "error: the poly of rx measured as $&rx Ohm at $celsius C, outside 100 Ohm to 1 MOhm"
    quit 1
  end
  if $celsius = 27
    set rx_reference = "$&rx"
  end
  if $celsius = -40
    set rx_cold = "$&rx"
  end
  if $celsius = 125
    set rx_hot = "$&rx"
  end
end
alter itest dc = 0
alter vdd dc = $supply
alter ibias dc = 10u

* ALPHA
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
    set rx = $rx_reference
    if $celsius = -40
      set rx = $rx_cold
    end
    if $celsius = 125
      set rx = $rx_hot
    end

    * Y up by 100 mV differential
    alter vyp dc = 0.35
    alter vyn dc = 0.25
    op
    let iz = (i(vzn) - i(vzp)) / 2
    let vx = v(xdut.rx_p) - v(xdut.rx_n)
    set vx_up = "$&vx"
    set iz_up = "$&iz"

    * Y down by 100 mV differential
    alter vyp dc = 0.25
    alter vyn dc = 0.35
    op
    let vx = ($vx_up) - (v(xdut.rx_p) - v(xdut.rx_n))
    if abs(vx) < 10m
      echo "error: the poly of rx moved by $&vx V at $celsius C, too little X current to read alpha"
      quit 1
    end
    let ix = vx / $rx
    let alpha = (($iz_up) - (i(vzn) - i(vzp)) / 2) / ix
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
