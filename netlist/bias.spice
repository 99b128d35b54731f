* Written by captune_sizer from designs/dpccii.toml. Do not edit; rebuild with make.

.subckt bias ibias vbnc vbp vbpc vdd vss
Xreference ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.476 nf=1 ad=1.00804 as=1.00804 pd=7.532 ps=7.532 nrd=0.083429 nrs=0.083429 sa=0 sb=0 sd=0 mult=1 m=1
Xfeed_vbp vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.476 nf=1 ad=1.00804 as=1.00804 pd=7.532 ps=7.532 nrd=0.083429 nrs=0.083429 sa=0 sb=0 sd=0 mult=1 m=1
Xdiode_vbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30.354 nf=7 ad=5.030091 as=5.030091 pd=37.010286 ps=37.010286 nrd=0.009554 nrs=0.009554 sa=0 sb=0 sd=0 mult=1 m=1
Xfeed_vbnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30.354 nf=7 ad=5.030091 as=5.030091 pd=37.010286 ps=37.010286 nrd=0.009554 nrs=0.009554 sa=0 sb=0 sd=0 mult=1 m=1
Xdiode_vbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.037 nf=1 ad=0.30073 as=0.30073 pd=2.654 ps=2.654 nrd=0.279653 nrs=0.279653 sa=0 sb=0 sd=0 mult=1 m=1
Xfeed_vbpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.476 nf=1 ad=1.00804 as=1.00804 pd=7.532 ps=7.532 nrd=0.083429 nrs=0.083429 sa=0 sb=0 sd=0 mult=1 m=1
Xdiode_vbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.932 nf=1 ad=0.56028 as=0.56028 pd=4.444 ps=4.444 nrd=0.150104 nrs=0.150104 sa=0 sb=0 sd=0 mult=1 m=1
.ends bias
