* Written by captune_sizer from designs/dpccii.toml. Do not edit; rebuild with make.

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
