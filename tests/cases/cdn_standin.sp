* Behavioural stand-in of the ladder cell: alpha = code/8 + e<code>.
* The input sits at o2 through a sense source; a controlled source moves alpha of its current to o1.
.subckt cdn in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd vss
+ params: e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0
Vsense in o2 0
Bcode code vss V = 4 * u(v(c2) - v(vdd) / 2) + 2 * u(v(c1) - v(vdd) / 2) + u(v(c0) - v(vdd) / 2)
Rcode code vss 1meg
Bdiv o2 o1 I = i(vsense) * (v(code) / 8 + (v(code) < 0.5 ? e0 : v(code) < 1.5 ? e1 : v(code) < 2.5 ? e2 : v(code) < 3.5 ? e3 : v(code) < 4.5 ? e4 : v(code) < 5.5 ? e5 : v(code) < 6.5 ? e6 : e7))
.ends cdn
