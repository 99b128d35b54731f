* Behavioural stand-in of the DPCCII whose X outputs hold their Y voltages even unpowered, so that no bench can measure rx.
.subckt dpccii yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd vss params: rx=8000 alpha=0.875 iq=400e-6

* FOLLOWER
Exp xp vss yp vss 1
Exn xn vss yn vss 1
Rrx xp xn {rx}

* Z COPY
Bzp zp vss I = alpha * (v(xp) - v(xn)) / rx
Bzn zn vss I = -alpha * (v(xp) - v(xn)) / rx

* SUPPLY
Biq vdd vss I = iq
Rbias ibias vss 10k
.ends dpccii
