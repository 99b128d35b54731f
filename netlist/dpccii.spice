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

.subckt ccii_in yp yn xp xn xsp xsn zp zn vbn vbnc vbp vbpc vdd vss
Xtail_p tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=121.375 nf=25 ad=18.30335 as=18.30335 pd=133.77 ps=133.77 nrd=0.002389 nrs=0.002389 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_y_p fold_y_p yp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_x_p fold_x_p xsp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_y_p fold_y_p vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10.725 nf=3 ad=2.0735 as=2.0735 pd=15.46 ps=15.46 nrd=0.02704 nrs=0.02704 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_x_p fold_x_p vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10.725 nf=3 ad=2.0735 as=2.0735 pd=15.46 ps=15.46 nrd=0.02704 nrs=0.02704 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_y_p out_p vbnc fold_y_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.46 nf=1 ad=1.0034 as=1.0034 pd=7.5 ps=7.5 nrd=0.083815 nrs=0.083815 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_x_p mirror_p vbnc fold_x_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.46 nf=1 ad=1.0034 as=1.0034 pd=7.5 ps=7.5 nrd=0.083815 nrs=0.083815 sa=0 sb=0 sd=0 mult=1 m=1
Xload_y_p load_y_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4.815 nf=1 ad=1.39635 as=1.39635 pd=10.21 ps=10.21 nrd=0.060228 nrs=0.060228 sa=0 sb=0 sd=0 mult=1 m=1
Xload_x_p load_x_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4.815 nf=1 ad=1.39635 as=1.39635 pd=10.21 ps=10.21 nrd=0.060228 nrs=0.060228 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_y_p out_p vbpc load_y_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.005 nf=3 ad=2.5143 as=2.5143 pd=18.5 ps=18.5 nrd=0.022299 nrs=0.022299 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_x_p mirror_p vbpc load_x_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.005 nf=3 ad=2.5143 as=2.5143 pd=18.5 ps=18.5 nrd=0.022299 nrs=0.022299 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_x_p xp out_p vss vss sky130_fd_pr__nfet_01v8 L=1 W=13.095 nf=3 ad=2.5317 as=2.5317 pd=18.62 ps=18.62 nrd=0.022146 nrs=0.022146 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_z_p zp out_p vss vss sky130_fd_pr__nfet_01v8 L=1 W=13.095 nf=3 ad=2.5317 as=2.5317 pd=18.62 ps=18.62 nrd=0.022146 nrs=0.022146 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_x_p source_x_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.11 nf=3 ad=2.5346 as=2.5346 pd=18.64 ps=18.64 nrd=0.022121 nrs=0.022121 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_z_p source_z_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.11 nf=3 ad=2.5346 as=2.5346 pd=18.64 ps=18.64 nrd=0.022121 nrs=0.022121 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_x_p xp vbpc source_x_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=55.44 nf=12 ad=8.0388 as=9.3786 pd=58.92 ps=68.74 nrd=0.005231 nrs=0.005231 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_z_p zp vbpc source_z_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=55.44 nf=12 ad=8.0388 as=9.3786 pd=58.92 ps=68.74 nrd=0.005231 nrs=0.005231 sa=0 sb=0 sd=0 mult=1 m=1
Xcoupling_p out_p gate_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 mult=1 m=1
Xbias_p_0 gate_p bias_p_joint1 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_1 bias_p_joint1 bias_p_joint2 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_2 bias_p_joint2 bias_p_joint3 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_3 bias_p_joint3 bias_p_joint4 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_4 bias_p_joint4 bias_p_joint5 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_5 bias_p_joint5 bias_p_joint6 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_6 bias_p_joint6 bias_p_joint7 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_7 bias_p_joint7 bias_p_joint8 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_8 bias_p_joint8 bias_p_joint9 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_9 bias_p_joint9 replica vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xcompensation_p out_p null_p sky130_fd_pr__cap_mim_m3_1 W=21.985 L=21.985 mult=1 m=1
Xnulling_p null_p xp vss sky130_fd_pr__res_high_po_0p69 L=1.445 mult=1 m=1
Xtail_n tail_n vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=121.375 nf=25 ad=18.30335 as=18.30335 pd=133.77 ps=133.77 nrd=0.002389 nrs=0.002389 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_y_n fold_y_n yn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_x_n fold_x_n xsn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_y_n fold_y_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10.725 nf=3 ad=2.0735 as=2.0735 pd=15.46 ps=15.46 nrd=0.02704 nrs=0.02704 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_x_n fold_x_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10.725 nf=3 ad=2.0735 as=2.0735 pd=15.46 ps=15.46 nrd=0.02704 nrs=0.02704 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_y_n out_n vbnc fold_y_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.46 nf=1 ad=1.0034 as=1.0034 pd=7.5 ps=7.5 nrd=0.083815 nrs=0.083815 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_x_n mirror_n vbnc fold_x_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.46 nf=1 ad=1.0034 as=1.0034 pd=7.5 ps=7.5 nrd=0.083815 nrs=0.083815 sa=0 sb=0 sd=0 mult=1 m=1
Xload_y_n load_y_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4.815 nf=1 ad=1.39635 as=1.39635 pd=10.21 ps=10.21 nrd=0.060228 nrs=0.060228 sa=0 sb=0 sd=0 mult=1 m=1
Xload_x_n load_x_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4.815 nf=1 ad=1.39635 as=1.39635 pd=10.21 ps=10.21 nrd=0.060228 nrs=0.060228 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_y_n out_n vbpc load_y_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.005 nf=3 ad=2.5143 as=2.5143 pd=18.5 ps=18.5 nrd=0.022299 nrs=0.022299 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_x_n mirror_n vbpc load_x_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.005 nf=3 ad=2.5143 as=2.5143 pd=18.5 ps=18.5 nrd=0.022299 nrs=0.022299 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_x_n xn out_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=13.095 nf=3 ad=2.5317 as=2.5317 pd=18.62 ps=18.62 nrd=0.022146 nrs=0.022146 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_z_n zn out_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=13.095 nf=3 ad=2.5317 as=2.5317 pd=18.62 ps=18.62 nrd=0.022146 nrs=0.022146 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_x_n source_x_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.11 nf=3 ad=2.5346 as=2.5346 pd=18.64 ps=18.64 nrd=0.022121 nrs=0.022121 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_z_n source_z_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.11 nf=3 ad=2.5346 as=2.5346 pd=18.64 ps=18.64 nrd=0.022121 nrs=0.022121 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_x_n xn vbpc source_x_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=55.44 nf=12 ad=8.0388 as=9.3786 pd=58.92 ps=68.74 nrd=0.005231 nrs=0.005231 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_z_n zn vbpc source_z_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=55.44 nf=12 ad=8.0388 as=9.3786 pd=58.92 ps=68.74 nrd=0.005231 nrs=0.005231 sa=0 sb=0 sd=0 mult=1 m=1
Xcoupling_n out_n gate_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 mult=1 m=1
Xbias_n_0 gate_n bias_n_joint1 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_1 bias_n_joint1 bias_n_joint2 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_2 bias_n_joint2 bias_n_joint3 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_3 bias_n_joint3 bias_n_joint4 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_4 bias_n_joint4 bias_n_joint5 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_5 bias_n_joint5 bias_n_joint6 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_6 bias_n_joint6 bias_n_joint7 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_7 bias_n_joint7 bias_n_joint8 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_8 bias_n_joint8 bias_n_joint9 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_9 bias_n_joint9 replica vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xcompensation_n out_n null_n sky130_fd_pr__cap_mim_m3_1 W=21.985 L=21.985 mult=1 m=1
Xnulling_n null_n xn vss sky130_fd_pr__res_high_po_0p69 L=1.445 mult=1 m=1
Xreplica replica_source replica vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.28 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14 nrd=0.088415 nrs=0.088415 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_cascode replica vbpc replica_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.86 nf=3 ad=2.6796 as=2.6796 pd=19.64 ps=19.64 nrd=0.020924 nrs=0.020924 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_feed replica vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.965 nf=1 ad=1.14985 as=1.14985 pd=8.51 ps=8.51 nrd=0.07314 nrs=0.07314 sa=0 sb=0 sd=0 mult=1 m=1
.ends ccii_in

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

.subckt ccii_out yp yn xp xn xsp xsn zp zn vbn vbnc vbp vbpc vdd vss
Xtail_p tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60.71 nf=13 ad=9.4801 as=9.4801 pd=69.44 ps=69.44 nrd=0.004777 nrs=0.004777 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_y_p fold_y_p yp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_x_p fold_x_p xsp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_y_p fold_y_p vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=32.9 nf=7 ad=5.452 as=5.452 pd=39.92 ps=39.92 nrd=0.008815 nrs=0.008815 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_x_p fold_x_p vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=32.9 nf=7 ad=5.452 as=5.452 pd=39.92 ps=39.92 nrd=0.008815 nrs=0.008815 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_y_p out_p vbnc fold_y_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.46 nf=1 ad=1.0034 as=1.0034 pd=7.5 ps=7.5 nrd=0.083815 nrs=0.083815 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_x_p mirror_p vbnc fold_x_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.46 nf=1 ad=1.0034 as=1.0034 pd=7.5 ps=7.5 nrd=0.083815 nrs=0.083815 sa=0 sb=0 sd=0 mult=1 m=1
Xload_y_p load_y_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.965 nf=3 ad=2.1199 as=2.1199 pd=15.78 ps=15.78 nrd=0.026448 nrs=0.026448 sa=0 sb=0 sd=0 mult=1 m=1
Xload_x_p load_x_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.965 nf=3 ad=2.1199 as=2.1199 pd=15.78 ps=15.78 nrd=0.026448 nrs=0.026448 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_y_p out_p vbpc load_y_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.005 nf=3 ad=2.5143 as=2.5143 pd=18.5 ps=18.5 nrd=0.022299 nrs=0.022299 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_x_p mirror_p vbpc load_x_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.005 nf=3 ad=2.5143 as=2.5143 pd=18.5 ps=18.5 nrd=0.022299 nrs=0.022299 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_x_p xp out_p vss vss sky130_fd_pr__nfet_01v8 L=4 W=42.975 nf=9 ad=6.92375 as=6.92375 pd=50.65 ps=50.65 nrd=0.006748 nrs=0.006748 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_z_p zp out_p vss vss sky130_fd_pr__nfet_01v8 L=4 W=42.975 nf=9 ad=6.92375 as=6.92375 pd=50.65 ps=50.65 nrd=0.006748 nrs=0.006748 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_x_p source_x_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80.155 nf=17 ad=12.30615 as=12.30615 pd=90.09 ps=90.09 nrd=0.003618 nrs=0.003618 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_z_p source_z_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80.155 nf=17 ad=12.30615 as=12.30615 pd=90.09 ps=90.09 nrd=0.003618 nrs=0.003618 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_x_p xp vbpc source_x_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=27.09 nf=6 ad=3.92805 as=5.2374 pd=28.83 ps=38.44 nrd=0.010705 nrs=0.010705 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_z_p zp vbpc source_z_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=27.09 nf=6 ad=3.92805 as=5.2374 pd=28.83 ps=38.44 nrd=0.010705 nrs=0.010705 sa=0 sb=0 sd=0 mult=1 m=1
Xcoupling_p out_p gate_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 mult=1 m=1
Xbias_p_0 gate_p bias_p_joint1 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_1 bias_p_joint1 bias_p_joint2 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_2 bias_p_joint2 bias_p_joint3 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_3 bias_p_joint3 bias_p_joint4 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_4 bias_p_joint4 bias_p_joint5 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_5 bias_p_joint5 bias_p_joint6 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_6 bias_p_joint6 bias_p_joint7 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_7 bias_p_joint7 bias_p_joint8 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_8 bias_p_joint8 bias_p_joint9 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_p_9 bias_p_joint9 replica vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xcompensation_p out_p null_p sky130_fd_pr__cap_mim_m3_1 W=46.97 L=46.97 mult=1 m=1
Xnulling_p null_p xp vss sky130_fd_pr__res_high_po_0p69 L=4.785 mult=1 m=1
Xtail_n tail_n vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60.71 nf=13 ad=9.4801 as=9.4801 pd=69.44 ps=69.44 nrd=0.004777 nrs=0.004777 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_y_n fold_y_n yn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_x_n fold_x_n xsn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_y_n fold_y_n vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=32.9 nf=7 ad=5.452 as=5.452 pd=39.92 ps=39.92 nrd=0.008815 nrs=0.008815 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_x_n fold_x_n vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=32.9 nf=7 ad=5.452 as=5.452 pd=39.92 ps=39.92 nrd=0.008815 nrs=0.008815 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_y_n out_n vbnc fold_y_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.46 nf=1 ad=1.0034 as=1.0034 pd=7.5 ps=7.5 nrd=0.083815 nrs=0.083815 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_x_n mirror_n vbnc fold_x_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.46 nf=1 ad=1.0034 as=1.0034 pd=7.5 ps=7.5 nrd=0.083815 nrs=0.083815 sa=0 sb=0 sd=0 mult=1 m=1
Xload_y_n load_y_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.965 nf=3 ad=2.1199 as=2.1199 pd=15.78 ps=15.78 nrd=0.026448 nrs=0.026448 sa=0 sb=0 sd=0 mult=1 m=1
Xload_x_n load_x_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.965 nf=3 ad=2.1199 as=2.1199 pd=15.78 ps=15.78 nrd=0.026448 nrs=0.026448 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_y_n out_n vbpc load_y_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.005 nf=3 ad=2.5143 as=2.5143 pd=18.5 ps=18.5 nrd=0.022299 nrs=0.022299 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_x_n mirror_n vbpc load_x_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.005 nf=3 ad=2.5143 as=2.5143 pd=18.5 ps=18.5 nrd=0.022299 nrs=0.022299 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_x_n xn out_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=42.975 nf=9 ad=6.92375 as=6.92375 pd=50.65 ps=50.65 nrd=0.006748 nrs=0.006748 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_z_n zn out_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=42.975 nf=9 ad=6.92375 as=6.92375 pd=50.65 ps=50.65 nrd=0.006748 nrs=0.006748 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_x_n source_x_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80.155 nf=17 ad=12.30615 as=12.30615 pd=90.09 ps=90.09 nrd=0.003618 nrs=0.003618 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_z_n source_z_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80.155 nf=17 ad=12.30615 as=12.30615 pd=90.09 ps=90.09 nrd=0.003618 nrs=0.003618 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_x_n xn vbpc source_x_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=27.09 nf=6 ad=3.92805 as=5.2374 pd=28.83 ps=38.44 nrd=0.010705 nrs=0.010705 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_z_n zn vbpc source_z_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=27.09 nf=6 ad=3.92805 as=5.2374 pd=28.83 ps=38.44 nrd=0.010705 nrs=0.010705 sa=0 sb=0 sd=0 mult=1 m=1
Xcoupling_n out_n gate_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 mult=1 m=1
Xbias_n_0 gate_n bias_n_joint1 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_1 bias_n_joint1 bias_n_joint2 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_2 bias_n_joint2 bias_n_joint3 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_3 bias_n_joint3 bias_n_joint4 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_4 bias_n_joint4 bias_n_joint5 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_5 bias_n_joint5 bias_n_joint6 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_6 bias_n_joint6 bias_n_joint7 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_7 bias_n_joint7 bias_n_joint8 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_8 bias_n_joint8 bias_n_joint9 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xbias_n_9 bias_n_joint9 replica vss sky130_fd_pr__res_xhigh_po_0p35 L=27.145 mult=1 m=1
Xcompensation_n out_n null_n sky130_fd_pr__cap_mim_m3_1 W=46.97 L=46.97 mult=1 m=1
Xnulling_n null_n xn vss sky130_fd_pr__res_high_po_0p69 L=4.785 mult=1 m=1
Xreplica replica_source replica vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=20.05 nf=5 ad=3.4887 as=3.4887 pd=25.8 ps=25.8 nrd=0.014464 nrs=0.014464 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_cascode replica vbpc replica_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6.77 nf=2 ad=0.98165 as=1.9633 pd=7.35 ps=14.7 nrd=0.042836 nrs=0.042836 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_feed replica vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.94 nf=1 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 nrd=0.149485 nrs=0.149485 sa=0 sb=0 sd=0 mult=1 m=1
.ends ccii_out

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

.subckt inverter a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends inverter

.subckt dpccii yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd vss
Xbias ibias vbnc vbp vbpc vdd vss bias
Xccii_in yp yn xp xn xp xn zin_p zin_n ibias vbnc vbp vbpc vdd vss ccii_in
Xrx_unit_p xp vdd rx_p vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xrx_unit_n xn vdd rx_n vss sky130_fd_pr__nfet_01v8 L=2 W=4.98 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54 nrd=0.058233 nrs=0.058233 sa=0 sb=0 sd=0 mult=1 m=1
Xrx_segment_p rx_p rx_middle vss sky130_fd_pr__res_high_po_1p41 L=11.82 mult=1 m=1
Xrx_segment_n rx_middle rx_n vss sky130_fd_pr__res_high_po_1p41 L=11.82 mult=1 m=1
Xrs_p zin_p ladder_p vss sky130_fd_pr__res_high_po_1p41 L=11.82 mult=1 m=1
Xcdn_p ladder_p o1p vcm c2 c1 c0 cb2 cb1 cb0 vdd vss cdn
Xrs_n zin_n ladder_n vss sky130_fd_pr__res_high_po_1p41 L=11.82 mult=1 m=1
Xcdn_n ladder_n o1n vcm c2 c1 c0 cb2 cb1 cb0 vdd vss cdn
Xccii_out vcm vcm o1p o1n o1p o1n zp zn ibias vbnc vbp vbpc vdd vss ccii_out
Xcmfb zp zn vcm vbp vdd vss cmfb
Xinverter0 c0 cb0 vdd vss inverter
Xinverter1 c1 cb1 vdd vss inverter
Xinverter2 c2 cb2 vdd vss inverter
.ends dpccii
