* Behavioural stand-in of the DPCCII whose X outputs hold their Y voltages and whose rx units conduct even unpowered, so that the held X short the poly of rx through the units and no bench can measure it.
.subckt dpccii yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd vss params: unit=1 segment=3999 alpha=0.875 iq=400e-6

* FOLLOWER
Exp xp vss yp vss 1
Exn xn vss yn vss 1

* X RESISTOR
Rrx_unit_p xp rx_p {unit}
Rrx_segment_p rx_p rx_middle {segment}
Rrx_segment_n rx_middle rx_n {segment}
Rrx_unit_n rx_n xn {unit}

* Z COPY
Bzp zp vss I = alpha * (v(rx_p) - v(rx_n)) / (2 * segment)
Bzn zn vss I = -alpha * (v(rx_p) - v(rx_n)) / (2 * segment)

* SUPPLY
Biq vdd vss I = iq
Rbias ibias vss 10k
.ends dpccii
