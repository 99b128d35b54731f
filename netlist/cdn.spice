* Written by captune_sizer from designs/dpccii.toml. Do not edit; rebuild with make.

.subckt cdn in o1 o2 c2 c1 c0 cb2 cb1 cb0 vdd vss
Xseries2 in vdd node1 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg2_upper in vdd leg2 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg2_o1 o1 c2 leg2 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg2_o2 o2 cb2 leg2 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xseries1 node1 vdd node0 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg1_upper node1 vdd leg1 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg1_o1 o1 c1 leg1 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg1_o2 o2 cb1 leg1 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg0_upper node0 vdd leg0 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg0_o1 o1 c0 leg0 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xleg0_o2 o2 cb0 leg0 vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xterm_upper node0 vdd term vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xterm_lower o2 vdd term vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
.ends cdn
