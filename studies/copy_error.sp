* X-to-Z copy error from the X swing, one output stage at ss, 125 C, 1.62 V
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
Vdd vdd 0 1.62

* NMOS sink and PMOS source at 30 uA each, gates from diode copies, drains at X
.subckt stage x vdd l=1 wn=6 wp=20
Irefn vdd gn 30u
XMND gn gn 0 0 sky130_fd_pr__nfet_01v8 L={l} W={wn}
XMN x gn 0 0 sky130_fd_pr__nfet_01v8 L={l} W={wn}
Irefp gp 0 30u
XMPD gp gp vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={wp}
XMP x gp vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={wp}
.ends stage

Xshort x05 vdd stage l=0.5 wn=3 wp=10
Xunit x10 vdd stage l=1 wn=6 wp=20
Xlong x20 vdd stage l=2 wn=12 wp=40
Vx05 x05 0 0.30
Vx10 x10 0 0.30
Vx20 x20 0 0.30

.control
set num_threads=1
op
let gm_id_n = @m.xunit.xmn.msky130_fd_pr__nfet_01v8[gm] / @m.xunit.xmn.msky130_fd_pr__nfet_01v8[id]
let gm_id_p = @m.xunit.xmp.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xunit.xmp.msky130_fd_pr__pfet_01v8[id])
echo "gm_id_n_unit = $&gm_id_n"
echo "gm_id_p_unit = $&gm_id_p"
* the same output resistance from the operating point's gds, as a second reading
let r_out_gds = 1 / (@m.xunit.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xunit.xmp.msky130_fd_pr__pfet_01v8[gds])
echo "r_out_unit_gds = $&r_out_gds"
* X moves 50 mV each way at 200 mVpp; Z stays at the ladder input
dc vx05 0.25 0.35 0.05
let r_out = 0.1 / abs(i(vx05)[2] - i(vx05)[0])
* copy error (rx/2 - R_u) / r_out with rx = 8 kOhm and R_u = 0.5 kOhm
let copy_error = 3500 / r_out
echo "r_out_short = $&r_out"
echo "copy_error_short = $&copy_error"
dc vx10 0.25 0.35 0.05
let r_out = 0.1 / abs(i(vx10)[2] - i(vx10)[0])
let copy_error = 3500 / r_out
echo "r_out_unit = $&r_out"
echo "copy_error_unit = $&copy_error"
dc vx20 0.25 0.35 0.05
let r_out = 0.1 / abs(i(vx20)[2] - i(vx20)[0])
let copy_error = 3500 / r_out
echo "r_out_long = $&r_out"
echo "copy_error_long = $&copy_error"
.endc
.end
