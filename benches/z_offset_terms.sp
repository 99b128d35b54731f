* DPCCII Z offset referred to Y as z_offset.sp, split into the shares of the cmfb loop, the two Z copies, ccii_out's X and ccii_in's X

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 0.30
Vyn yn 0 0.30
Vzp zp vcm 0
Vzn zn vcm 0

.param bit2 = {floor(code / 4)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vc2 c2 0 {vdd * bit2}
Vc1 c1 0 {vdd * bit1}
Vc0 c0 0 {vdd * bit0}

* the code as a node, for the control block
Vcode code 0 {code}

.control
* Y up by 10 mV differential
alter vyp dc = 0.305
alter vyn dc = 0.295
op
let iz = (i(vzn) - i(vzp)) / 2
set iz_up = "$&iz"

* Y down by 10 mV differential
alter vyp dc = 0.295
alter vyn dc = 0.305
op
let gm = ($iz_up - (i(vzn) - i(vzp)) / 2) / 0.02
set gm = "$&gm"

* Y at vcm
alter vyp dc = 0.30
alter vyn dc = 0.30
op
let vos_y = (i(vzn) - i(vzp)) / 2 / $gm
print vos_y

* DEVICE CURRENTS
* The kit's pfet reports id as the current out of its drain, so every
* source and sink below reads positive.
let standing_p = @m.xdut.xcmfb.xstanding_p.msky130_fd_pr__pfet_01v8[id]
let standing_n = @m.xdut.xcmfb.xstanding_n.msky130_fd_pr__pfet_01v8[id]
let correction_p = @m.xdut.xcmfb.xcorrection_p.msky130_fd_pr__nfet_01v8[id]
let correction_n = @m.xdut.xcmfb.xcorrection_n.msky130_fd_pr__nfet_01v8[id]
let out_z_p = @m.xdut.xccii_out.xsource_z_p.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xccii_out.xsink_z_p.msky130_fd_pr__nfet_01v8[id]
let out_z_n = @m.xdut.xccii_out.xsource_z_n.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xccii_out.xsink_z_n.msky130_fd_pr__nfet_01v8[id]
let out_x_p = @m.xdut.xccii_out.xsource_x_p.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xccii_out.xsink_x_p.msky130_fd_pr__nfet_01v8[id]
let out_x_n = @m.xdut.xccii_out.xsource_x_n.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xccii_out.xsink_x_n.msky130_fd_pr__nfet_01v8[id]
let in_z_p = @m.xdut.xccii_in.xsource_z_p.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xccii_in.xsink_z_p.msky130_fd_pr__nfet_01v8[id]
let in_z_n = @m.xdut.xccii_in.xsource_z_n.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xccii_in.xsink_z_n.msky130_fd_pr__nfet_01v8[id]
let in_x_p = @m.xdut.xccii_in.xsource_x_p.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xccii_in.xsink_x_p.msky130_fd_pr__nfet_01v8[id]
let in_x_n = @m.xdut.xccii_in.xsource_x_n.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xccii_in.xsink_x_n.msky130_fd_pr__nfet_01v8[id]

* TERMS
* Each term is its share of vos_y, a current taken in the sense that leaves
* the block's Z, half of n minus p, over gm. ccii_out's Z takes in what its
* X takes in from the ladder, so every current on ccii_in's side of the
* ladder enters with its sign turned.
let division = v(code) / 8
let term_cmfb = ((standing_n - correction_n) - (standing_p - correction_p)) / 2 / $gm
let term_copy_out = ((out_z_n - out_x_n) - (out_z_p - out_x_p)) / 2 / $gm
* term_x_out is what ccii_out's X current holds beyond code/8 of ccii_in's
* Z current, so it books ccii_out's X offset driving the ladder together
* with the ladder's own division error.
let term_x_out = ((out_x_n + division * in_z_n) - (out_x_p + division * in_z_p)) / 2 / $gm
let term_copy_in = -division * ((in_z_n - in_x_n) - (in_z_p - in_x_p)) / 2 / $gm
let term_x_in = -division * (in_x_n - in_x_p) / 2 / $gm
let term_residual = vos_y - term_cmfb - term_copy_out - term_x_out - term_copy_in - term_x_in
print term_cmfb
print term_copy_out
print term_x_out
print term_copy_in
print term_x_in
print term_residual
.endc
.end
