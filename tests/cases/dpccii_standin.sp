* Behavioural stand-in of the DPCCII, of controlled sources with known figures.
* Each X follows its Y through one pole fp and an offset of half of vos, behind rxo. Unpowered, each X lets go and leaks 1 GOhm to vss.
* rx runs from xp through a unit, two poly segments and a unit to xn, 2 (unit + segment) in all. The units conduct only while the block is powered, as the ladder units with their gates on vdd do, and leak 1 TOhm otherwise.
* Each Z sinks alpha times the rx current plus a cubic term; alpha is code/8 + ep or en (leak at code 000) + tc (T - 27) + tq (T - 27)^2.
* Z also carries izos/2 and -izos/2. A common-mode loop of gcm pulls the Z mean to vcm + cmerr.
* The supply draws iq<code> from vdd; ibias goes to vss through a resistor.
.subckt dpccii yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd vss
+ params: unit=1000 segment=3000 rxo=1 fp=100e6 vos=0 ep=0 en=0 leak=0 k3=0 tc=0 tq=0 izos=0
+ gcm=1e-4 cmerr=0 iq0=400e-6 iq1=400e-6 iq2=400e-6 iq3=400e-6 iq4=400e-6 iq5=400e-6 iq6=400e-6 iq7=400e-6

* CODE
Bcode code vss V = 4 * u(v(c2) - v(vdd) / 2) + 2 * u(v(c1) - v(vdd) / 2) + u(v(c0) - v(vdd) / 2)
Rcode code vss 1meg

* FOLLOWER
Eyp yfp vss yp vss 1
Rfp yfp ypole_p 1k
Cfp ypole_p vss {1 / (2 * 3.141592653589793 * 1k * fp)}
Eyn yfn vss yn vss 1
Rfn yfn ypole_n 1k
Cfn ypole_n vss {1 / (2 * 3.141592653589793 * 1k * fp)}
Bxp xdrive_p vss V = v(ypole_p) + vos / 2
Bxn xdrive_n vss V = v(ypole_n) - vos / 2
Bxop xp vss I = (v(xp) - v(xdrive_p)) / rxo * u(v(vdd) - v(vss) - 0.5)
Bxon xn vss I = (v(xn) - v(xdrive_n)) / rxo * u(v(vdd) - v(vss) - 0.5)
Rleak_p xp vss 1g
Rleak_n xn vss 1g

* X RESISTOR
Brx_unit_p xp rx_p I = (v(xp) - v(rx_p)) * (u(v(vdd) - v(vss) - 0.5) / unit + 1e-12)
Rrx_segment_p rx_p rx_middle {segment}
Rrx_segment_n rx_middle rx_n {segment}
Brx_unit_n xn rx_n I = (v(xn) - v(rx_n)) * (u(v(vdd) - v(vss) - 0.5) / unit + 1e-12)

* Z COPY
Bix ix vss V = (v(rx_p) - v(rx_n)) / (2 * segment)
Rix ix vss 1meg
Balpha_p alpha_p vss V = (v(code) < 0.5 ? leak : v(code) / 8 + ep) + tc * (temper - 27) + tq * (temper - 27) * (temper - 27)
Ralpha_p alpha_p vss 1meg
Balpha_n alpha_n vss V = (v(code) < 0.5 ? leak : v(code) / 8 + en) + tc * (temper - 27) + tq * (temper - 27) * (temper - 27)
Ralpha_n alpha_n vss 1meg
Bzp zp vss I = v(alpha_p) * (v(ix) + k3 * v(ix) * v(ix) * v(ix)) + izos / 2 - gcm * (v(vcm) + cmerr - (v(zp) + v(zn)) / 2)
Bzn zn vss I = -v(alpha_n) * (v(ix) + k3 * v(ix) * v(ix) * v(ix)) - izos / 2 - gcm * (v(vcm) + cmerr - (v(zp) + v(zn)) / 2)

* SUPPLY
Biq vdd vss I = v(code) < 0.5 ? iq0 : v(code) < 1.5 ? iq1 : v(code) < 2.5 ? iq2 : v(code) < 3.5 ? iq3 : v(code) < 4.5 ? iq4 : v(code) < 5.5 ? iq5 : v(code) < 6.5 ? iq6 : iq7
Rbias ibias vss 10k
.ends dpccii
