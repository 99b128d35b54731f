* cdn signed division error at one code: 10 uA into in, o1 and o2 held at 0.30 V

Xdut in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd 0 cdn
Vdd vdd 0 {vdd}
Iin 0 in 10u
Vo1 o1 0 0.30
Vo2 o2 0 0.30

.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vc2 c2 0 {vdd * bit2}
Vc1 c1 0 {vdd * bit1}
Vc0 c0 0 {vdd * bit0}
Vcb2 cb2 0 {vdd * (1 - bit2)}
Vcb1 cb1 0 {vdd * (1 - bit1)}
Vcb0 cb0 0 {vdd * (1 - bit0)}

* the code as a node, for the control block
Vcode code 0 {code}

.control
op
let deviation = i(vo1) / 10u - v(code) / 8
print deviation
.endc
.end
