* ccii_out loop gain with X loaded by the ladder at the code, probed between xp and its sense input, phase margin of the p half

* KLU solves the extracted cell four times faster than the default solver. The first Newton step
* on the extracted cell overflows in a resistor body model, so the operating point starts with gmin
* stepping. Both give the same figures.
.option klu noopiter

Xout vcm vcm xp xn xsp xn zp zn ibias vbnc vbp vbpc vdd 0 ccii_out
Xbias ibias vbnc vbp vbpc vdd 0 bias
Xcdn_p ladder_p xp vcm c2 c1 c0 cb2 cb1 cb0 vdd 0 cdn
Xcdn_n ladder_n xn vcm c2 c1 c0 cb2 cb1 cb0 vdd 0 cdn
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vzp zp vcm 0
Vzn zn vcm 0

.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vc2 c2 0 {vdd * bit2}
Vc1 c1 0 {vdd * bit1}
Vc0 c0 0 {vdd * bit0}
Vcb2 cb2 0 {vdd * (1 - bit2)}
Vcb1 cb1 0 {vdd * (1 - bit1)}
Vcb0 cb0 0 {vdd * (1 - bit0)}

* PROBE
* V(xsp) - V(xp) is the injected voltage; the current goes into the sense side.
Vinj xsp xp DC 0 AC 0
Iinj 0 xsp DC 0 AC 0

.control
* voltage injection: the sense voltage and the current into the sense side
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1e3 1e10
let sense_voltage = v(xsp)
let sense_current = -i(vinj)
set voltage_run = "$curplot"

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1e3 1e10
let node_voltage = v(xsp)

* The driver has an open-circuit gain H and output impedance Zo, the sense side an input
* impedance Zi; the two runs give all three, and the loop gain is T = H Zi / (Zi + Zo).
let vb = {$voltage_run}.sense_voltage
let ib = {$voltage_run}.sense_current
let loop_gain = vb / (vb * vb + node_voltage * ib) - 1
let magnitude = abs(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac crossover when magnitude = 1 fall = 1
meas ac phase_at_crossover find loop_phase at = crossover
* The phase is counted from the multiple of 180 degrees nearest its low-frequency value, and a
* loop gain negative there already has 180 degrees, so positive feedback reads as a negative margin.
let phase_low = 180 * floor(loop_phase[0] / 180 + 0.5)
let low_gain = real(loop_gain)
let phase_shift = 180 * (low_gain[0] lt 0)
let phase_margin = 180 + phase_at_crossover - phase_low - phase_shift
print phase_margin
.endc
.end
