* DC current through a ladder when o1 sits 5 mV above o2, input open, ss, 125 C, 1.62 V
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.include ../netlist/cdn.spice

Xdut in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd 0 cdn
Vdd vdd 0 1.62
Iin 0 in 0
Vo1 o1 0 0.305
Vo2 o2 0 0.30
Vc2 c2 0 0
Vc1 c1 0 1.62
Vc0 c0 0 0
Vcb2 cb2 0 1.62
Vcb1 cb1 0 0
Vcb0 cb0 0 1.62

.control
set num_threads=1
* code 010
op
let offset_current = -i(vo1)
let r_o1_o2 = 0.005 / offset_current
* Y offset that a biquad loop needs to cancel it, rx = 8 kOhm, alpha = 0.25
let y_offset = offset_current * 8k / 0.25
echo "offset_current = $&offset_current"
echo "o1_to_o2_resistance = $&r_o1_o2"
echo "y_offset = $&y_offset"
* unit on-resistance as the ladder's input resistance
alter vo1 dc = 0.30
alter iin dc = 10u
op
let unit_resistance = (v(in) - 0.30) / 10u
echo "unit_resistance = $&unit_resistance"
.endc
.end
