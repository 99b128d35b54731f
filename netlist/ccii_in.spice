* Written by captune_sizer from designs/dpccii.toml. Do not edit; rebuild with make.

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
