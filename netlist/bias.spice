* Written by captune_sizer from designs/dpccii.toml. Do not edit; rebuild with make.

.subckt bias ibias vbnc vbp vbpc vdd vss
Xreference ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.475 nf=1 ad=1.00775 as=1.00775 pd=7.53 ps=7.53 nrd=0.083453 nrs=0.083453 sa=0 sb=0 sd=0 mult=1 m=1
Xfeed_vbp vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.475 nf=1 ad=1.00775 as=1.00775 pd=7.53 ps=7.53 nrd=0.083453 nrs=0.083453 sa=0 sb=0 sd=0 mult=1 m=1
Xdiode_vbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30.345 nf=7 ad=5.0286 as=5.0286 pd=37 ps=37 nrd=0.009557 nrs=0.009557 sa=0 sb=0 sd=0 mult=1 m=1
Xfeed_vbnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30.345 nf=7 ad=5.0286 as=5.0286 pd=37 ps=37 nrd=0.009557 nrs=0.009557 sa=0 sb=0 sd=0 mult=1 m=1
Xdiode_vbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.035 nf=1 ad=0.30015 as=0.30015 pd=2.65 ps=2.65 nrd=0.280193 nrs=0.280193 sa=0 sb=0 sd=0 mult=1 m=1
Xfeed_vbpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.475 nf=1 ad=1.00775 as=1.00775 pd=7.53 ps=7.53 nrd=0.083453 nrs=0.083453 sa=0 sb=0 sd=0 mult=1 m=1
Xdiode_vbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.93 nf=1 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 nrd=0.150259 nrs=0.150259 sa=0 sb=0 sd=0 mult=1 m=1
.ends bias
