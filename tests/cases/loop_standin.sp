* Behavioural stand-in of the cells that the loop bench uses, with a loop gain known in closed form.
* Each X is driven through ro by -a0 times its sense voltage behind two poles f1 and f2; each sense input is ri to vss.
* The loop gain at the probe is a0 ri / (ri + ro) / ((1 + j f / f1) (1 + j f / f2)).
.subckt ccii_out yp yn xp xn xsp xsn zp zn vbn vbnc vbp vbpc vdd vss
+ params: a0=1000 f1=10k f2=20meg ro=100 ri=1meg
Bamp_p amp_p vss V = a0 * (v(yp) - v(xsp))
Rpole1_p amp_p pole1_p 1k
Cpole1_p pole1_p vss {1 / (2 * 3.141592653589793 * 1k * f1)}
Ebuffer1_p buffer1_p vss pole1_p vss 1
Rpole2_p buffer1_p pole2_p 1k
Cpole2_p pole2_p vss {1 / (2 * 3.141592653589793 * 1k * f2)}
Ebuffer2_p buffer2_p vss pole2_p vss 1
Rout_p buffer2_p xp {ro}
Rin_p xsp vss {ri}
Bamp_n amp_n vss V = a0 * (v(yn) - v(xsn))
Rpole1_n amp_n pole1_n 1k
Cpole1_n pole1_n vss {1 / (2 * 3.141592653589793 * 1k * f1)}
Ebuffer1_n buffer1_n vss pole1_n vss 1
Rpole2_n buffer1_n pole2_n 1k
Cpole2_n pole2_n vss {1 / (2 * 3.141592653589793 * 1k * f2)}
Ebuffer2_n buffer2_n vss pole2_n vss 1
Rout_n buffer2_n xn {ro}
Rin_n xsn vss {ri}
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

* An open ladder: 1 GOhm from o1 and from in to o2.
.subckt cdn in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd vss
Rout o1 o2 1g
Rin in o2 1g
.ends cdn
