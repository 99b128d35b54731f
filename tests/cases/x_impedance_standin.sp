* Each X follows its Y through the loop gain a0 and rx in series with lx, so the X impedance is (rx + j w lx) / (1 + a0).
.subckt ccii_out yp yn xp xn xsp xsn zp zn vbn vbnc vbp vbpc vdd vss
+ params: a0=1 rx_p=40 lx_p=6.3662u rx_n=40 lx_n=6.3662u
Bdrive_p drive_p vss V = v(yp) + a0 * (v(yp) - v(xsp))
Rx_p drive_p series_p {rx_p}
Lx_p series_p xp {lx_p}
Bdrive_n drive_n vss V = v(yn) + a0 * (v(yn) - v(xsn))
Rx_n drive_n series_n {rx_n}
Lx_n series_n xn {lx_n}
Rzp zp vss 1meg
Rzn zn vss 1meg
Rvbn vbn vss 1meg
.ends ccii_out

.subckt bias ibias vbnc vbp vbpc vdd vss
Ribias ibias vss 10k
Rvbnc vbnc vss 1meg
Rvbp vbp vss 1meg
Rvbpc vbpc vss 1meg
.ends bias

.subckt cdn in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd vss params: rladder=500
Rladder o1 o2 {rladder}
Rin in o2 1g
.ends cdn
