* Broken stand-in of the ladder cell: a source across o1 and o2 closes a loop of sources, so ngspice finds no operating point.
.subckt cdn in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd vss
+ params: e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0
Vsense in o2 0
Vshort o1 o2 0.1
.ends cdn
