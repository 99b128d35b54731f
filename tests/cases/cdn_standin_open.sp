* Broken stand-in of the ladder cell: the input reaches nothing, so no operating point exists.
.subckt cdn in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd vss
+ params: e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0
Rload o1 o2 1k
.ends cdn
