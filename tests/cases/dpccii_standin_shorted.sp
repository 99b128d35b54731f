* Broken stand-in of the DPCCII: two sources of different value across the X ports, so ngspice finds no operating point.
.subckt dpccii yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd vss
Vfollow xp xn 0.1
Vshort xp xn 0
Rzp zp vss 1k
Rzn zn vss 1k
.ends dpccii
