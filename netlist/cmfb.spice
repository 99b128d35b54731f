* Written by captune_sizer from designs/dpccii.toml. Do not edit; rebuild with make.

.subckt cmfb zp zn vcm vbp vdd vss
Xtail_p tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.035 nf=1 ad=0.88015 as=0.88015 pd=6.65 ps=6.65 nrd=0.095552 nrs=0.095552 sa=0 sb=0 sd=0 mult=1 m=1
Xsense_p sense zp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xreference_p control vcm tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xcorrection_p zp control vss vss sky130_fd_pr__nfet_01v8 L=8 W=5.32 nf=2 ad=0.7714 as=1.5428 pd=5.9 ps=11.8 nrd=0.054511 nrs=0.054511 sa=0 sb=0 sd=0 mult=1 m=1
Xstanding_p zp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=144.855 nf=29 ad=21.72825 as=21.72825 pd=158.55 ps=158.55 nrd=0.002002 nrs=0.002002 sa=0 sb=0 sd=0 mult=1 m=1
Xcompensation_p control zp sky130_fd_pr__cap_mim_m3_1 W=31.475 L=31.475 mult=1 m=1
Xtail_n tail_n vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.035 nf=1 ad=0.88015 as=0.88015 pd=6.65 ps=6.65 nrd=0.095552 nrs=0.095552 sa=0 sb=0 sd=0 mult=1 m=1
Xsense_n sense zn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xreference_n control vcm tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xcorrection_n zn control vss vss sky130_fd_pr__nfet_01v8 L=8 W=5.32 nf=2 ad=0.7714 as=1.5428 pd=5.9 ps=11.8 nrd=0.054511 nrs=0.054511 sa=0 sb=0 sd=0 mult=1 m=1
Xstanding_n zn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=144.855 nf=29 ad=21.72825 as=21.72825 pd=158.55 ps=158.55 nrd=0.002002 nrs=0.002002 sa=0 sb=0 sd=0 mult=1 m=1
Xcompensation_n control zn sky130_fd_pr__cap_mim_m3_1 W=31.475 L=31.475 mult=1 m=1
Xdiode sense sense vss vss sky130_fd_pr__nfet_01v8 L=8 W=2.66 nf=1 ad=0.7714 as=0.7714 pd=5.9 ps=5.9 nrd=0.109023 nrs=0.109023 sa=0 sb=0 sd=0 mult=1 m=1
Xmirror control sense vss vss sky130_fd_pr__nfet_01v8 L=8 W=2.66 nf=1 ad=0.7714 as=0.7714 pd=5.9 ps=5.9 nrd=0.109023 nrs=0.109023 sa=0 sb=0 sd=0 mult=1 m=1
.ends cmfb
